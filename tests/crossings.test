# ------------------------------------------------------------------------
# crossings.test    Crossings configuration and report writer
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]

set cases   [file join $root tests cases]
set scratch [file join $root build tests crossings]
set asked   {tt_m40c_1v71_rlow tt_m40c_1v71_rhigh}
proc caseFile {name} {
    file join $::cases $name
}
proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A sim folder and a run folder under SCRATCH, from the good cases
proc makeRun {values} {
    file delete -force $::scratch
    file mkdir [file join $::scratch sim spec] [file join $::scratch run]
    if {$values ne ""} {
        file copy [caseFile $values] [file join $::scratch sim spec values.csv]
    }
    file copy [caseFile crossings_good.md] [file join $::scratch sim spec table.md]
    file copy [caseFile crossings_good.log] [file join $::scratch run sim.log]
    set channel [open [file join $::scratch run names] w]
    puts $channel [join $::asked ,]
    close $channel
    set channel [open [file join $::scratch run sim.status] w]
    puts $channel 1
    close $channel
}

proc runReport {} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches crossings.tcl] report \
            [caseFile crossings_good.toml] [file join $::scratch sim] \
            [file join $::scratch run] [file join $::scratch report.rst] 2>@1
    } output]
    list $status $output
}

# ------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------

test crossings-1.1 {values are read by row and crossing, as written} -body {
    set values [crossings::values [caseFile crossings_good.csv] $asked]
    list [dict get $values rows] [dict get $values units window_high] \
        [dict get $values values startup tt_m40c_1v71_rlow]
} -result {{gm_trimmed window_high startup} uS 100.0}

test crossings-1.2 {a missing values file fails} -body {
    crossings::values [caseFile crossings_absent.csv] $asked
} -returnCodes error -match glob -result {values file *crossings_absent.csv not found}

test crossings-1.3 {a garbled line fails with its number} -body {
    crossings::values [caseFile crossings_garbled.csv] $asked
} -returnCodes error -match glob \
    -result {*crossings_garbled.csv:3: cannot read line: gm_trimmed;tt_m40c_1v71_rlow;0.8317;%;layout}

test crossings-1.4 {a header without the where column fails} -body {
    crossings::values [caseFile crossings_nocolumn.csv] $asked
} -returnCodes error -match glob -result {*crossings_nocolumn.csv: no column where in the header: *}

test crossings-1.5 {a file with no crossing fails} -body {
    crossings::values [caseFile crossings_none.csv] $asked
} -returnCodes error -match glob -result {*crossings_none.csv holds no value at any crossing;*}

test crossings-1.6 {a value at a crossing not asked for fails} -body {
    crossings::values [caseFile crossings_good.csv] tt_m40c_1v71_rlow
} -returnCodes error -match glob \
    -result {*crossings_good.csv:2: gm_trimmed has a value at tt_m40c_1v71_rhigh, which is not a crossing asked for}

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

test crossings-2.1 {the figures table gives each crossing's values as written} -body {
    set corners [crossings::corners [caseFile crossings_good.toml]]
    set values [crossings::values [caseFile crossings_good.csv] $asked]
    crossings::figures $corners $values
} -result {.. list-table::
   :header-rows: 1
   :widths: 20 6 6 6 6 9 9 9

   * - Crossing
     - Process
     - Temp (C)
     - Supply (V)
     - Passives
     - gm_trimmed (%)
     - window_high (uS)
     - startup (%)
   * - tt_m40c_1v71_rlow
     - tt
     - -40
     - 1.71
     - low
     - 0.8317
     - 45.2692
     - 100.0
   * - tt_m40c_1v71_rhigh
     - tt
     - -40
     - 1.71
     - high
     - -4.7963
     - 31.8202
     - 100.0
   * - ff_85c_1v89_rhigh
     - ff
     - 85
     - 1.89
     - high
     - no value
     - no value
     - no value}

test crossings-2.2 {the verdict table is read cell by cell} -body {
    set table [crossings::verdicts [caseFile crossings_good.md]]
    list [llength $table] [lindex $table 1 4] [lindex $table 1 7] [lindex $table 3 2]
} -result {5 tt_m40c_1v71_rhigh missed {}}

test crossings-2.3 {the printed lines give each crossing and the missed statements} -body {
    set printed [crossings::printed [caseFile crossings_good.log] $asked]
    list [dict keys [dict get $printed benches]] \
        [crossings::missedStatements [dict get $printed statements]]
} -result {{tt_m40c_1v71_rhigh tt_m40c_1v71_rlow} {{row gm_trimmed, missed: -4.7963 % (at least -3, at most 3) at tt_m40c_1v71_rhigh; 2 values from -4.7963 to 0.8317, 1 outside}}}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

test crossings-3.1 {a good run gives the report with the missed statement} -body {
    makeRun crossings_good.csv
    lassign [runReport] status output
    set text [readFile [file join $scratch report.rst]]
    list $status [regexp {\* - Crossings\n     - 2 of 3} $text] \
        [regexp {not\s+run:\s+ff_85c_1v89_rhigh\.} $text] \
        [regexp {\n    row gm_trimmed, missed: -4\.7963 %[^\n]*1 outside\n} $text]
} -result {0 1 1 1}

test crossings-3.2 {a run without values.csv fails and writes no report} -body {
    makeRun ""
    lassign [runReport] status output
    list $status [file exists [file join $scratch report.rst]] [lindex [split $output \n] 0]
} -match glob -result {1 0 {crossings: values file *values.csv not found}}

test crossings-3.3 {table.md and the printed lines must agree on the misses} -body {
    makeRun crossings_good.csv
    set log [file join $scratch run sim.log]
    set lines [lsearch -all -inline -not [split [readFile $log] \n] {row gm_trimmed, missed:*}]
    set channel [open $log w]
    puts $channel [join $lines \n]
    close $channel
    lassign [runReport] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {crossings: table.md and the sim log disagree on the rows missed (1 against 0)}}

test crossings-3.4 {the committed configuration names the 34 crossings} -body {
    set names [split [exec [info nameofexecutable] [file join $root benches crossings.tcl] \
        names [file join $root signoff vct_sky130_crossings.toml]] ,]
    list [llength $names] [lindex $names 0] [lindex $names end]
} -result {34 tt_m40c_1v71_rlow fs_85c_1v89_rhigh}

test crossings-3.5 {the committed configuration is what its generator writes} -body {
    file mkdir $scratch
    set written [file join $scratch vct_sky130_crossings.toml]
    exec [info nameofexecutable] [file join $root signoff crossings.tcl] $written
    expr {[readFile $written] eq [readFile [file join $root signoff vct_sky130_crossings.toml]]}
} -result 1

cleanupTests

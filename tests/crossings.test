# ------------------------------------------------------------------------
# crossings.test    Crossings configuration, runs and report writer
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]

set cases   [file join $root tests cases]
set scratch [file join $root build tests crossings]
set config  [file join $cases crossings_good.toml]
set rundir  [file join $scratch run]

proc caseFile {name} {
    file join $::cases $name
}
proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder with NAMES asked and the driver record
proc makeRun {names} {
    file delete -force $::scratch
    file mkdir $::rundir
    writeFile [file join $::rundir names] [join $names \n]\n
    writeFile [file join $::rundir driver] "jobs 2\nseconds 61\n"
}

# One crossing's folder from case files; "" leaves a file out
proc makeCrossing {name status csv md log} {
    set folder [file join $::rundir $name]
    file mkdir $folder
    if {$status ne ""} {
        writeFile [file join $folder status] $status\n
    }
    foreach {case target} [list $csv spec/values.csv $md spec/table.md $log sim.log] {
        if {$case ne ""} {
            file mkdir [file dirname [file join $folder $target]]
            file copy -force [caseFile $case] [file join $folder $target]
        }
    }
}

proc goodCrossings {} {
    makeCrossing tt_m40c_1v71_rlow 1 crossings_rlow.csv crossings_rlow.md crossings_rlow.printed
    makeCrossing tt_m40c_1v71_rhigh 1 crossings_rhigh.csv crossings_rhigh.md crossings_rhigh.printed
    makeCrossing ff_85c_1v89_rhigh 1 crossings_ff.csv crossings_ff.md crossings_ff.printed
}

proc crossingOf {name} {
    crossings::crossing $::rundir $name [crossings::rows $::config]
}

proc runReport {} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches crossings.tcl] report \
            $::config $::rundir [file join $::scratch report.rst] 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# ------------------------------------------------------------------------
# Configuration rows
# ------------------------------------------------------------------------

test crossings-1.1 {rows are found by the text of table.md through the include} -body {
    set rows [crossings::rows $config]
    list [dict size $rows] [dict get $rows "Gm after trim against 20 uS"] \
        [dict get $rows "highest Gm over the 16 trim codes"]
} -result {5 gm_trimmed window_high}

test crossings-1.2 {a missing include fails} -body {
    writeFile [file join $scratch lost.toml] "include = \"tests/cases/crossings_lost.toml\"\n"
    crossings::rows [file join $scratch lost.toml]
} -returnCodes error -match glob -result {configuration *crossings_lost.toml not found}

# ------------------------------------------------------------------------
# values.csv and table.md
# ------------------------------------------------------------------------

test crossings-2.1 {values are read by row, as written} -body {
    set values [crossings::values [caseFile crossings_rhigh.csv] tt_m40c_1v71_rhigh]
    list [dict get $values rows] [dict get $values units window_high] \
        [dict get $values values startup]
} -result {{gm_trimmed window_high startup gm_common_mode} uS 100.0}

test crossings-2.2 {a missing values file fails} -body {
    crossings::values [caseFile crossings_absent.csv] tt_m40c_1v71_rhigh
} -returnCodes error -match glob -result {values file *crossings_absent.csv not found}

test crossings-2.3 {a garbled line fails with its number} -body {
    crossings::values [caseFile crossings_garbled.csv] tt_m40c_1v71_rhigh
} -returnCodes error -match glob \
    -result {*crossings_garbled.csv:3: cannot read line: window_high;tt_m40c_1v71_rhigh;31.8146;uS;layout}

test crossings-2.4 {a header without the where column fails} -body {
    crossings::values [caseFile crossings_nocolumn.csv] tt_m40c_1v71_rhigh
} -returnCodes error -match glob -result {*crossings_nocolumn.csv: no column where in the header: *}

test crossings-2.5 {a file with no value fails} -body {
    crossings::values [caseFile crossings_none.csv] tt_m40c_1v71_rhigh
} -returnCodes error -match glob -result {*crossings_none.csv holds no value, so the bench run gave none}

test crossings-2.6 {a value at another crossing fails} -body {
    crossings::values [caseFile crossings_rhigh.csv] tt_m40c_1v71_rlow
} -returnCodes error -match glob \
    -result {*crossings_rhigh.csv:2: gm_trimmed has a value at tt_m40c_1v71_rhigh, not at tt_m40c_1v71_rlow}

test crossings-2.7 {the verdict table is read by column} -body {
    set table [crossings::verdicts [caseFile crossings_rhigh.md]]
    list [llength $table] [dict get [lindex $table 0] Worst] [dict get [lindex $table 0] Status] \
        [dict get [lindex $table 2] Status]
} -result {5 -4.8256 missed {not measured}}

test crossings-2.8 {a garbled verdict table fails with its line number} -body {
    crossings::verdicts [caseFile crossings_garbled.md]
} -returnCodes error -match glob \
    -result {*crossings_garbled.md:4: cannot read line: | highest Gm over the 16 trim codes | *}

# ------------------------------------------------------------------------
# One crossing's folder
# ------------------------------------------------------------------------

test crossings-3.1 {a good folder gives its values, testbench line and no miss} -body {
    makeRun tt_m40c_1v71_rlow
    goodCrossings
    set crossing [crossingOf tt_m40c_1v71_rlow]
    list [dict get $crossing failed] [dict get $crossing status] [dict get $crossing bench] \
        [dict get $crossing values values gm_common_mode] [dict get $crossing missed] \
        [dict get $crossing statuses]
} -result {{} 1 {code=7, gm_err_pct=0.8317, gm_cm_err_pct=2.9774, gm_hi_us=45.269, startup_pct=100} 2.9774 {} {met 4 {not measured} 1}}

test crossings-3.2 {missed rows are read from table.md with its worst value and limit} -body {
    makeRun tt_m40c_1v71_rhigh
    goodCrossings
    dict get [crossingOf tt_m40c_1v71_rhigh] missed
} -result {{gm_trimmed -4.8256 {at least -3, at most 3} % -4.8256 %} {gm_common_mode -6.6159 {at least -3, at most 3} % -6.6159 %}}

test crossings-3.3 {a failed run is a failed crossing with the first lines it printed} -body {
    makeRun ff_85c_1v89_rhigh
    makeCrossing ff_85c_1v89_rhigh 2 "" "" crossings_failed.printed
    set crossing [crossingOf ff_85c_1v89_rhigh]
    list [dict get $crossing failed] [dict get $crossing output]
} -result {{signoff sim exited with status 2} {{SIGNOFF ERROR: build/crossings/ff_85c_1v89_rhigh holds files that signoff did not write; give another --out}}}

test crossings-3.4 {a garbled table.md fails the crossing} -body {
    makeRun tt_m40c_1v71_rhigh
    makeCrossing tt_m40c_1v71_rhigh 1 crossings_rhigh.csv crossings_garbled.md crossings_rhigh.printed
    dict get [crossingOf tt_m40c_1v71_rhigh] failed
} -match glob -result {*table.md:4: cannot read line: *}

test crossings-3.5 {a missing values.csv fails the crossing} -body {
    makeRun tt_m40c_1v71_rhigh
    makeCrossing tt_m40c_1v71_rhigh 1 "" crossings_rhigh.md crossings_rhigh.printed
    dict get [crossingOf tt_m40c_1v71_rhigh] failed
} -match glob -result {values file *tt_m40c_1v71_rhigh/spec/values.csv not found}

test crossings-3.6 {a missing folder fails the crossing} -body {
    makeRun tt_m40c_1v71_rhigh
    dict get [crossingOf tt_m40c_1v71_rhigh] failed
} -result {no run folder build/tests/crossings/run/tt_m40c_1v71_rhigh}

test crossings-3.7 {an exit status that cannot be read fails the crossing} -body {
    makeRun tt_m40c_1v71_rhigh
    makeCrossing tt_m40c_1v71_rhigh "killed by SIGTERM" crossings_rhigh.csv crossings_rhigh.md \
        crossings_rhigh.printed
    dict get [crossingOf tt_m40c_1v71_rhigh] failed
} -match glob -result {*tt_m40c_1v71_rhigh/status holds no exit status: killed by SIGTERM}

test crossings-3.8 {a run that gave no value fails the crossing} -body {
    makeRun tt_m40c_1v71_rhigh
    makeCrossing tt_m40c_1v71_rhigh 1 crossings_none.csv crossings_rhigh.md crossings_rhigh.printed
    dict get [crossingOf tt_m40c_1v71_rhigh] failed
} -match glob -result {*values.csv holds no value, so the bench run gave none}

test crossings-3.9 {a table.md row that the configuration lacks fails the crossing} -body {
    makeRun tt_m40c_1v71_rhigh
    makeCrossing tt_m40c_1v71_rhigh 1 crossings_rhigh.csv crossings_rhigh.md crossings_rhigh.printed
    set path [file join $rundir tt_m40c_1v71_rhigh spec table.md]
    writeFile $path [string map {"Gm after trim" "Gm before trim"} [readFile $path]]
    dict get [crossingOf tt_m40c_1v71_rhigh] failed
} -match glob -result {*table.md: "Gm before trim against 20 uS" is not a row of the configuration}

test crossings-3.10 {a log without the testbench line fails the crossing} -body {
    makeRun tt_m40c_1v71_rhigh
    makeCrossing tt_m40c_1v71_rhigh 1 crossings_rhigh.csv crossings_rhigh.md crossings_rlow.printed
    dict get [crossingOf tt_m40c_1v71_rhigh] failed
} -match glob -result {*sim.log holds 0 testbench lines for tt_m40c_1v71_rhigh, not one}

# ------------------------------------------------------------------------
# Open-list rows
# ------------------------------------------------------------------------

test crossings-4.1 {each crossing's row keeps the order of its own table.md} -body {
    makeRun {tt_m40c_1v71_rhigh ff_85c_1v89_rhigh}
    goodCrossings
    list [crossings::openRow [crossingOf tt_m40c_1v71_rhigh]] \
        [crossings::openRow [crossingOf ff_85c_1v89_rhigh]]
} -result {{tonic:crossing:tt_m40c_1v71_rhigh  gm_trimmed -4.8256 %, gm_common_mode -6.6159 %} {tonic:crossing:ff_85c_1v89_rhigh  gm_common_mode -4.73 %, gm_trimmed -4.04 %}}

test crossings-4.2 {a crossing without a missed row gives no row} -body {
    makeRun tt_m40c_1v71_rlow
    goodCrossings
    crossings::openRow [crossingOf tt_m40c_1v71_rlow]
} -result {}

# header of the figures table over CROSSINGS, in that order
proc figureColumns {names} {
    set all [crossings::corners $::config]
    set corners [lmap name $names {tonic::corners::find $all $name}]
    set crossings {}
    foreach name $names {
        dict set crossings $name [crossingOf $name]
    }
    set lines [split [crossings::figures $corners $crossings] \n]
    set header {}
    foreach line [lrange $lines 5 end] {
        if {[string match {   \* - *} $line]} {
            break
        }
        lappend header [string range $line 7 end]
    }
    return $header
}

test crossings-4.3 {figure columns follow the rows of the crossings in turn} -body {
    makeRun {tt_m40c_1v71_rhigh ff_85c_1v89_rhigh}
    goodCrossings
    list [figureColumns {tt_m40c_1v71_rhigh ff_85c_1v89_rhigh}] \
        [figureColumns {ff_85c_1v89_rhigh tt_m40c_1v71_rhigh}]
} -result {{{gm_trimmed (%)} {window_high (uS)} {startup (%)} {gm_common_mode (%)}} {{gm_common_mode (%)} {gm_trimmed (%)} {startup (%)} {window_high (uS)}}}

test crossings-4.4 {a row given in two units fails} -body {
    makeRun {tt_m40c_1v71_rhigh ff_85c_1v89_rhigh}
    goodCrossings
    set path [file join $rundir ff_85c_1v89_rhigh spec values.csv]
    writeFile $path [string map {100.0,% 100.0,ppm} [readFile $path]]
    figureColumns {tt_m40c_1v71_rhigh ff_85c_1v89_rhigh}
} -returnCodes error -result {startup is given in % and in ppm at ff_85c_1v89_rhigh}

test crossings-4.5 {statuses are counted in one order whatever the order of table.md} -body {
    makeRun {tt_m40c_1v71_rhigh ff_85c_1v89_rhigh}
    goodCrossings
    set all [crossings::corners $config]
    set corners [lrange $all 1 2]
    set crossings [dict create \
        tt_m40c_1v71_rhigh [crossingOf tt_m40c_1v71_rhigh] \
        ff_85c_1v89_rhigh [crossingOf ff_85c_1v89_rhigh]]
    lsearch -all -inline [split [crossings::overview $corners $crossings] \n] {*met*}
} -result {{     - 2 met, 2 missed, 1 not measured} {     - 1 met, 2 missed}}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

test crossings-5.1 {every crossing gets its folder with exit status and printed lines} -setup {
    set saved $crossings::signoff
    set crossings::signoff [list [info nameofexecutable] [caseFile crossings_fake.tcl]]
    file delete -force $scratch
    writeFile [file join $rundir tt_m40c_1v71_rhigh stale] "from an earlier run\n"
} -body {
    crossings::run $config $rundir 2 {}
    list [readFile [file join $rundir names]] \
        [lmap name {tt_m40c_1v71_rlow tt_m40c_1v71_rhigh ff_85c_1v89_rhigh} {
            string trim [readFile [file join $rundir $name status]]
        }] \
        [readFile [file join $rundir tt_m40c_1v71_rhigh sim.log]] \
        [readFile [file join $rundir ff_85c_1v89_rhigh sim.log]] \
        [readFile [file join $rundir tt_m40c_1v71_rhigh spec args]] \
        [lindex [split [readFile [file join $rundir driver]] \n] 0]
} -cleanup {
    set crossings::signoff $saved
} -match glob -result [list "tt_m40c_1v71_rlow\ntt_m40c_1v71_rhigh\nff_85c_1v89_rhigh\n" {1 1 2} \
    "vct tt_m40c_1v71_rhigh: code=7, gm_err_pct=0.8317\n" \
    "SIGNOFF ERROR: stand-in failure at ff_85c_1v89_rhigh\n" \
    "*crossings_good.toml vct --samples 0 --corner tt_m40c_1v71_rhigh -j 1 --out *run/tt_m40c_1v71_rhigh\n" \
    "jobs 2"]

test crossings-5.2 {a crossing that the configuration lacks is refused} -body {
    crossings::run $config $rundir 2 ss_cold
} -returnCodes error -match glob -result {ss_cold is not a crossing of *crossings_good.toml}

test crossings-5.3 {jobs must be a whole number} -body {
    crossings::run $config $rundir 0 {}
} -returnCodes error -result {jobs must be a whole number of at least 1, not "0"}

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

test crossings-6.1 {a report of all crossings, one failed, lists each as found} -body {
    makeRun {ff_85c_1v89_rhigh tt_m40c_1v71_rhigh tt_m40c_1v71_rlow}
    goodCrossings
    file delete -force [file join $rundir ff_85c_1v89_rhigh]
    makeCrossing ff_85c_1v89_rhigh 2 "" "" crossings_failed.printed
    lassign [runReport] status output
    set text [readFile [file join $scratch report.rst]]
    list $status [lrange [split $output \n] 1 end] \
        [regexp {\* - Crossings\n     - 3 of 3 run, 1 failed} $text] \
        [regexp {Every crossing of the configuration was run\.} $text] \
        [regexp {ff_85c_1v89_rhigh: signoff sim exited with status 2\n\n::\n\n    SIGNOFF ERROR: } $text] \
        [regexp {\* - tt_m40c_1v71_rhigh\n     - gm_common_mode\n     - -6\.6159\n     - %\n     - at least -3, at most 3} $text]
} -result {1 {{tonic:crossing:tt_m40c_1v71_rhigh  gm_trimmed -4.8256 %, gm_common_mode -6.6159 %} {crossings: runs failed at ff_85c_1v89_rhigh}} 1 1 1 1}

test crossings-6.2 {open-list rows follow the configuration's crossings} -body {
    makeRun {ff_85c_1v89_rhigh tt_m40c_1v71_rhigh}
    goodCrossings
    file delete -force [file join $rundir tt_m40c_1v71_rlow]
    lassign [runReport] status output
    set text [readFile [file join $scratch report.rst]]
    list $status [regexp {not\s+run:\s+tt_m40c_1v71_rlow\.} $text] \
        [regexp {\n    tonic:crossing:tt_m40c_1v71_rhigh  [^\n]*\n    tonic:crossing:ff_85c_1v89_rhigh  gm_common_mode -4\.73 %, gm_trimmed -4\.04 %\n} $text]
} -result {0 1 1}

test crossings-6.3 {a crossing asked for without a folder is listed as failed} -body {
    makeRun {tt_m40c_1v71_rlow tt_m40c_1v71_rhigh}
    makeCrossing tt_m40c_1v71_rlow 1 crossings_rlow.csv crossings_rlow.md crossings_rlow.printed
    lassign [runReport] status output
    set text [readFile [file join $scratch report.rst]]
    list $status [lindex [split $output \n] end] \
        [regexp {tt_m40c_1v71_rhigh: no run folder build/tests/crossings/run/tt_m40c_1v71_rhigh} $text]
} -result {1 {crossings: runs failed at tt_m40c_1v71_rhigh} 1}

test crossings-6.4 {a run folder without the driver record writes no report} -body {
    makeRun tt_m40c_1v71_rlow
    goodCrossings
    file delete [file join $rundir driver]
    lassign [runReport] status output
    list $status [file exists [file join $scratch report.rst]] $output
} -match glob -result {1 0 {crossings: driver record *run/driver not found}}

test crossings-6.5 {a missing run folder writes no report} -body {
    file delete -force $scratch
    lassign [runReport] status output
    list $status [file exists [file join $scratch report.rst]] $output
} -match glob -result {1 0 {crossings: run folder *run not found}}

test crossings-6.6 {a crossing list that names another corner writes no report} -body {
    makeRun {tt_m40c_1v71_rlow ss_cold}
    goodCrossings
    lassign [runReport] status output
    list $status [file exists [file join $scratch report.rst]] $output
} -match glob -result {1 0 {crossings: *names:2: "ss_cold" is not a crossing of the configuration}}

# ------------------------------------------------------------------------
# Committed configuration
# ------------------------------------------------------------------------

test crossings-7.1 {the committed configuration names the 34 crossings} -body {
    set names [split [exec [info nameofexecutable] [file join $root benches crossings.tcl] \
        names [file join $root signoff vct_sky130_crossings.toml]] ,]
    list [llength $names] [lindex $names 0] [lindex $names end]
} -result {34 tt_m40c_1v71_rlow fs_85c_1v89_rhigh}

test crossings-7.2 {the committed configuration is what its generator writes} -body {
    file mkdir $scratch
    set written [file join $scratch vct_sky130_crossings.toml]
    exec [info nameofexecutable] [file join $root signoff crossings.tcl] $written
    expr {[readFile $written] eq [readFile [file join $root signoff vct_sky130_crossings.toml]]}
} -result 1

test crossings-7.3 {every row that the committed configuration judges has a table text} -body {
    set rows [crossings::rows [file join $root signoff vct_sky130_crossings.toml]]
    list [dict exists $rows "Gm after trim against 20 uS"] \
        [expr {"gm_common_mode" in [dict values $rows]}]
} -result {1 1}

cleanupTests

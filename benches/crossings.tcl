# ------------------------------------------------------------------------
# crossings.tcl    Crossing runs of signoff sim and their report
# ------------------------------------------------------------------------

# tclsh benches/crossings.tcl names CONFIG
# tclsh benches/crossings.tcl run CONFIG RUNDIR JOBS ?CROSSING ...?
# tclsh benches/crossings.tcl report CONFIG RUNDIR REPORT

namespace eval crossings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable signoff {signoff sim}
    variable bench vct
    variable columns {row where value unit}
    variable verdictColumns {Row Limit Worst Unit Where Status}
    variable headLines 12
}
lappend auto_path [file join $crossings::root tcl]
package require tonic
source [file join $crossings::here report.tcl]

proc crossings::Fail {message} {
    return -code error -level 2 -errorcode {TONIC CROSSINGS} $message
}

proc crossings::ReadText {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        Fail "$what $path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::WriteText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc crossings::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# ------------------------------------------------------------------------
# Crossings and rows of the configuration
# ------------------------------------------------------------------------

proc crossings::corners {config} {
    if {[catch {tonic::corners::read $config} corners]} {
        Fail $corners
    }
    return $corners
}

proc crossings::names {corners} {
    lmap corner $corners {dict get $corner name}
}

# Row names of the [[spec]] tables in CONFIG and its includes, by the
# text that table.md shows for them (about, or else the name). Include
# paths are taken from the project's root, as signoff takes them.
proc crossings::rows {config} {
    set rows {}
    Rows $config rows {}
    if {![dict size $rows]} {
        Fail "$config and its includes hold no \[\[spec\]\] row"
    }
    return $rows
}

proc crossings::Rows {path rowsName chain} {
    variable root
    upvar 1 $rowsName rows
    if {$path in $chain} {
        Fail "$path includes itself"
    }
    set text [ReadText $path "configuration"]
    set table ""
    set spec {}
    set number 0
    set lines [split $text \n]
    lappend lines {[end]}
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$table eq "spec"} {
                AddRow $spec $path rows
            }
            set table [expr {[regexp {^\[\[(\w+)\]\]} $line -> name] ? $name : ""}]
            set spec {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$table eq "" && $key eq "include"} {
            set included [regexp -all -inline {"[^"]*"} $value]
            if {![llength $included]} {
                Fail "$path:$number: cannot read include: $line"
            }
            foreach name $included {
                set name [string trim $name \"]
                if {[file pathtype $name] eq "relative"} {
                    set name [file join $root $name]
                }
                Rows $name rows [concat $chain [list $path]]
            }
        } elseif {$table eq "spec" && $key in {name about}} {
            if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $value -> text]} {
                Fail "$path:$number: cannot read $key: $line"
            }
            dict set spec $key [subst -nocommands -novariables $text]
        }
    }
}

proc crossings::AddRow {spec path rowsName} {
    upvar 1 $rowsName rows
    if {![dict exists $spec name]} {
        Fail "$path: a \[\[spec\]\] row has no name"
    }
    set name [dict get $spec name]
    set text [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
    if {[dict exists $rows $text]} {
        Fail "$path: rows [dict get $rows $text] and $name are both shown as \"$text\""
    }
    dict set rows $text $name
}

# ------------------------------------------------------------------------
# Runs, one signoff sim a crossing
# ------------------------------------------------------------------------

# Every crossing gets the folder RUNDIR/NAME, which signoff sim writes
# through --out. Its printed lines go to RUNDIR/NAME.log while it runs and
# are moved to NAME/sim.log with its exit status in NAME/status after it
# ends, because signoff refuses a folder that holds files of others.
proc crossings::run {config rundir jobs asked} {
    variable state
    set all [names [corners $config]]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        Fail "jobs must be a whole number of at least 1, not \"$jobs\""
    }
    if {![llength $asked]} {
        set asked $all
    }
    set seen {}
    foreach name $asked {
        if {$name ni $all} {
            Fail "$name is not a crossing of $config"
        }
        if {$name in $seen} {
            Fail "$name is asked for twice"
        }
        lappend seen $name
    }

    # fresh folders
    file mkdir $rundir
    foreach name $asked {
        file delete -force [file join $rundir $name] [file join $rundir $name.log]
    }
    file delete -force [file join $rundir driver]
    WriteText [file join $rundir names] [join $asked \n]\n

    array unset state
    array set state [list config $config rundir $rundir queue $asked \
        running 0 done 0 total [llength $asked] start [clock seconds] finished 0]
    for {set count 0} {$count < $jobs && [llength $state(queue)]} {incr count} {
        Next
    }
    if {!$state(finished)} {
        vwait ::crossings::state(finished)
    }

    set seconds [expr {[clock seconds] - $state(start)}]
    WriteText [file join $rundir driver] "jobs $jobs\nseconds $seconds\n"
    return "$state(total) runs in $seconds s, at most $jobs at a time"
}

proc crossings::Next {} {
    variable state
    variable signoff
    variable bench
    set name [lindex $state(queue) 0]
    set state(queue) [lrange $state(queue) 1 end]
    set folder [file join $state(rundir) $name]
    set log [open [file join $state(rundir) $name.log] w]
    set command [list {*}$signoff $state(config) $bench --samples 0 --corner $name \
        -j 1 --out $folder]
    puts stdout "crossings: $name started"
    incr state(running)
    if {[catch {open |[concat $command {2>@1}] r} pipe]} {
        puts $log "crossings: cannot start [join $command]: $pipe"
        close $log
        Done $name "not started"
        return
    }
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list crossings::Read $name $pipe $log [clock seconds]]
}

proc crossings::Read {name pipe log start} {
    puts -nonewline $log [read $pipe]
    flush $log
    if {![eof $pipe]} {
        return
    }

    # a blocking close waits for the child and gives its exit status
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default     {set status "no exit status: $message"}
        }
    }
    close $log
    Done $name $status [expr {[clock seconds] - $start}]
}

proc crossings::Done {name status {seconds 0}} {
    variable state
    set folder [file join $state(rundir) $name]
    file mkdir $folder
    file rename -force [file join $state(rundir) $name.log] [file join $folder sim.log]
    WriteText [file join $folder status] $status\n
    incr state(running) -1
    incr state(done)
    puts stdout "crossings: $name exit $status after $seconds s, $state(done) of $state(total) done"
    if {[llength $state(queue)]} {
        Next
    } elseif {!$state(running)} {
        set state(finished) 1
    }
}

# ------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------

# Fields of one CSV line. Quoted fields may hold commas and doubled quotes.
proc crossings::Fields {line} {
    set fields {}
    set rest $line
    while {1} {
        if {[regexp {^"((?:[^"]|"")*)"(.*)$} $rest -> field rest]} {
            set field [string map {{""} {"}} $field]
        } elseif {![regexp {^([^,"]*)(.*)$} $rest -> field rest]} {
            return -code error "cannot read"
        }
        lappend fields $field
        if {$rest eq ""} {
            return $fields
        }
        if {[string index $rest 0] ne ","} {
            return -code error "cannot read"
        }
        set rest [string range $rest 1 end]
    }
}

# Values of one crossing's values.csv as a dict of rows (row names in file
# order), units and values, both by row.
proc crossings::values {path name} {
    variable columns
    set text [ReadText $path "values file"]
    set lines [split [string trimright $text \n] \n]
    if {[catch {Fields [lindex $lines 0]} header] || ![llength $header]} {
        Fail "$path:1: cannot read the header: [lindex $lines 0]"
    }
    foreach column $columns {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            Fail "$path: no column $column in the header: [lindex $lines 0]"
        }
    }

    set rows {}
    set units {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {Fields $line} fields] || [llength $fields] != [llength $header]} {
            Fail "$path:$number: cannot read line: $line"
        }
        foreach column $columns {
            set $column [lindex $fields $index($column)]
        }
        if {$row eq "" || ![tonic::isnumber $value]} {
            Fail "$path:$number: cannot read line: $line"
        }
        if {$where ne $name} {
            Fail "$path:$number: $row has a value at $where, not at $name"
        }
        if {[dict exists $values $row]} {
            Fail "$path:$number: $row is given twice"
        }
        lappend rows $row
        dict set units $row $unit
        dict set values $row $value
    }
    if {![llength $rows]} {
        Fail "$path holds no value, so the bench run gave none"
    }
    return [dict create rows $rows units $units values $values]
}

# ------------------------------------------------------------------------
# table.md and the printed lines
# ------------------------------------------------------------------------

# Cells of the table that signoff writes, one dict a row by column name
proc crossings::verdicts {path} {
    variable verdictColumns
    set text [ReadText $path "verdict table"]
    set table {}
    set number 0
    set width 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            Fail "$path:$number: cannot read line: $line"
        }
        if {[regexp {^[-|\s:]+$} $inner]} {
            continue
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {$width && [llength $cells] != $width} {
            Fail "$path:$number: [llength $cells] cells where the header has $width: $line"
        }
        set width [llength $cells]
        lappend table $cells
    }
    if {[llength $table] < 2} {
        Fail "$path holds no row"
    }
    set header [lindex $table 0]
    foreach column $verdictColumns {
        if {$column ni $header} {
            Fail "$path: no column $column in the header"
        }
    }
    lmap cells [lrange $table 1 end] {
        set row {}
        foreach column $header cell $cells {
            dict set row $column $cell
        }
        if {[dict get $row Status] eq ""} {
            Fail "$path: row \"[dict get $row Row]\" has no status"
        }
        set row
    }
}

# The testbench line that signoff sim printed for crossing NAME
proc crossings::benchLine {path name} {
    variable bench
    set lines {}
    foreach line [split [ReadText $path "sim log"] \n] {
        if {[string first "$bench $name: " $line] == 0} {
            lappend lines [string range $line [string length "$bench $name: "] end]
        }
    }
    if {[llength $lines] != 1} {
        Fail "$path holds [llength $lines] testbench lines for $name, not one"
    }
    return [lindex $lines 0]
}

proc crossings::head {path} {
    variable headLines
    if {[catch {ReadText $path "sim log"} text]} {
        return [list $text]
    }
    set lines [split [string trimright $text \n] \n]
    if {![llength $lines]} {
        return [list "(the run printed nothing)"]
    }
    lrange $lines 0 [expr {$headLines - 1}]
}

# ------------------------------------------------------------------------
# One crossing's folder
# ------------------------------------------------------------------------

# A dict of the crossing: failed holds the reason when its run failed or
# its folder cannot be read, else bench, values, statuses and missed (each
# as {row worst limit unit value}) are filled.
proc crossings::crossing {rundir name rows} {
    set folder [file join $rundir $name]
    set result [dict create name $name failed "" status "" output {} bench "" \
        values {} statuses {} missed {}]
    if {![file isdirectory $folder]} {
        dict set result failed "no run folder [relative $folder]"
        return $result
    }
    dict set result output [head [file join $folder sim.log]]
    catch {dict set result status [string trim [ReadText [file join $folder status] ""]]}
    if {[catch {Judged $folder $name $rows} judged]} {
        dict set result failed $judged
    } else {
        set result [dict merge $result $judged]
    }
    return $result
}

proc crossings::Judged {folder name rows} {
    set path [file join $folder status]
    set status [string trim [ReadText $path "exit status"]]
    if {![string is integer -strict $status]} {
        Fail "[relative $path] holds no exit status: $status"
    }
    if {$status ni {0 1}} {
        Fail "signoff sim exited with status $status"
    }

    set values [values [file join $folder spec values.csv] $name]
    set bench [benchLine [file join $folder sim.log] $name]
    set path [file join $folder spec table.md]
    set statuses {}
    set missed {}
    foreach verdict [verdicts $path] {
        set text [dict get $verdict Row]
        if {![dict exists $rows $text]} {
            Fail "$path: \"$text\" is not a row of the configuration"
        }
        set row [dict get $rows $text]
        dict incr statuses [dict get $verdict Status]
        if {[dict get $verdict Status] ne "missed"} {
            continue
        }
        if {[dict get $verdict Where] ne $name} {
            Fail "$path: $row is missed at \"[dict get $verdict Where]\", not at $name"
        }
        if {![dict exists $values values $row]} {
            Fail "$path gives $row missed, but values.csv holds no value of it"
        }
        lappend missed [list $row [dict get $verdict Worst] [dict get $verdict Limit] \
            [dict get $verdict Unit] [dict get $values values $row] [dict get $values units $row]]
    }
    dict create status $status bench $bench values $values statuses $statuses missed $missed
}

# Open-list row of a crossing, or "" when none of its rows is missed
proc crossings::openRow {crossing} {
    set missed [dict get $crossing missed]
    if {![llength $missed]} {
        return ""
    }
    set items [lmap miss $missed {
        lassign $miss row - - - value unit
        string trim "$row $value $unit"
    }]
    return "tonic:crossing:[dict get $crossing name]  [join $items {, }]"
}

# ------------------------------------------------------------------------
# Tables of the report
# ------------------------------------------------------------------------

proc crossings::overview {corners crossings} {
    set table {}
    foreach corner $corners {
        set crossing [dict get $crossings [dict get $corner name]]
        set line [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner temp] [dict get $corner vdd] [dict get $corner res]]
        if {[dict get $crossing failed] ne ""} {
            set status [dict get $crossing status]
            lappend line [expr {$status eq "" ? "none" : $status}] "run failed"
        } else {
            set statuses [dict get $crossing statuses]
            set counts [lmap status [lsort [dict keys $statuses]] {
                string cat [dict get $statuses $status] " " $status
            }]
            lappend line [dict get $crossing status] [join $counts ", "]
        }
        lappend table $line
    }
    ::report::table "20 6 6 6 6 8 30" \
        [list Crossing Process "Temp (C)" "Supply (V)" Passives "Exit status" "Rows by status"] \
        $table
}

proc crossings::figures {corners crossings} {
    set rows {}
    set units {}
    foreach corner $corners {
        set crossing [dict get $crossings [dict get $corner name]]
        if {[dict get $crossing failed] ne ""} {
            continue
        }
        set values [dict get $crossing values]
        foreach row [dict get $values rows] {
            set unit [dict get $values units $row]
            if {[dict exists $units $row] && [dict get $units $row] ne $unit} {
                Fail "$row is given in [dict get $units $row] and in $unit at\
                    [dict get $corner name]"
            }
            if {$row ni $rows} {
                lappend rows $row
            }
            dict set units $row $unit
        }
    }

    set header [list Crossing]
    foreach row $rows {
        lappend header "$row ([dict get $units $row])"
    }
    set table {}
    foreach corner $corners {
        set name [dict get $corner name]
        set crossing [dict get $crossings $name]
        set line [list $name]
        foreach row $rows {
            if {[dict get $crossing failed] ne ""} {
                lappend line "run failed"
            } elseif {[dict exists $crossing values values $row]} {
                lappend line [dict get $crossing values values $row]
            } else {
                lappend line "no value"
            }
        }
        lappend table $line
    }
    ::report::table "20[string repeat { 10} [llength $rows]]" $header $table
}

proc crossings::outputs {corners crossings} {
    set table {}
    foreach corner $corners {
        set crossing [dict get $crossings [dict get $corner name]]
        if {[dict get $crossing failed] eq ""} {
            lappend table [list [dict get $crossing name] [dict get $crossing bench]]
        }
    }
    ::report::table "20 70" {Crossing "Printed by signoff sim"} $table
}

proc crossings::misses {corners crossings} {
    set table {}
    foreach corner $corners {
        set crossing [dict get $crossings [dict get $corner name]]
        foreach miss [dict get $crossing missed] {
            lassign $miss row worst limit unit
            lappend table [list [dict get $crossing name] $row $worst $unit $limit]
        }
    }
    ::report::table "20 18 10 6 24" {Crossing Row Worst Unit Limit} $table
}

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

# text flowed to 72 columns, as one list element a line
proc crossings::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 72} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line ""
    return $lines
}

proc crossings::heading {number title} {
    set text "$number $title"
    list $text [string repeat = [string length $text]] ""
}

proc crossings::asked {rundir all} {
    set path [file join $rundir names]
    set asked {}
    set number 0
    foreach line [split [string trimright [ReadText $path "crossing list"] \n] \n] {
        incr number
        set name [string trim $line]
        if {$name ni $all} {
            Fail "$path:$number: \"$name\" is not a crossing of the configuration"
        }
        if {$name in $asked} {
            Fail "$path:$number: $name is listed twice"
        }
        lappend asked $name
    }
    if {![llength $asked]} {
        Fail "$path names no crossing"
    }
    return $asked
}

proc crossings::driver {rundir} {
    set path [file join $rundir driver]
    set text [ReadText $path "driver record"]
    set record {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^(jobs|seconds) (\d+)$} [string trim $line] -> key value]} {
            Fail "$path: cannot read line: $line"
        }
        dict set record $key $value
    }
    foreach key {jobs seconds} {
        if {![dict exists $record $key]} {
            Fail "$path gives no $key, so the runs did not finish"
        }
    }
    return $record
}

# The report text, with the crossings that failed and the open-list rows
proc crossings::report {config rundir} {
    variable root
    if {![file isdirectory $rundir]} {
        Fail "run folder $rundir not found"
    }
    set all [corners $config]
    set rows [rows $config]
    set asked [asked $rundir [names $all]]
    set driver [driver $rundir]

    # crossings in the configuration's order
    set corners {}
    set left {}
    set crossings {}
    foreach corner $all {
        set name [dict get $corner name]
        if {$name ni $asked} {
            lappend left $name
            continue
        }
        lappend corners $corner
        dict set crossings $name [crossing $rundir $name $rows]
    }
    set failed {}
    set openRows {}
    foreach name [dict keys $crossings] {
        set crossing [dict get $crossings $name]
        if {[dict get $crossing failed] ne ""} {
            lappend failed $name
        } elseif {[set line [openRow $crossing]] ne ""} {
            lappend openRows $line
        }
    }

    set configPath [relative $config]
    set runPath [relative $rundir]
    set text {}
    lappend text "============================" "SKY130 VCT crossings report" \
        "============================" ""
    lappend text "This file is generated by benches/crossings.tcl (make crossings) and is" \
        "not edited by hand." ""

    lappend text {*}[heading 1 Run]
    lappend text {*}[paragraph "The VCT testbench benches/vct.tcl is run by ``signoff
        sim`` without mismatch at each crossing of the specification's ranges
        that is not a sign-off corner, on the netlist extracted from the drawn
        layout. The crossings are the corners of $configPath, which
        signoff/crossings.tcl writes. Each crossing is a run of its own, with
        its own output folder, exit status and printed lines, so a failed run
        leaves the other crossings whole. Every figure, status and limit
        below is copied from signoff's output (values.csv, table.md and the
        testbench line), and no figure is compared with a limit by this
        report. The runs are identified in the following table."]
    lappend text [::report::table "24 60" {Item Value} [list \
        [list Commit [::report::commit $root]] \
        [list Configuration $configPath] \
        [list Command "signoff sim $configPath vct --samples 0 --corner NAME -j 1 --out $runPath/NAME"] \
        [list Crossings "[llength $asked] of [llength $all] run, [llength $failed] failed"] \
        [list "Runs at a time" [dict get $driver jobs]] \
        [list "Wall time" "[dict get $driver seconds] s"] \
        [list Date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]]] ""
    if {[llength $left]} {
        lappend text {*}[paragraph "The following crossings of the configuration were
            not run: [join $left {, }]."]
    } else {
        lappend text "Every crossing of the configuration was run." ""
    }

    lappend text {*}[heading 2 Crossings]
    lappend text {*}[paragraph "Each crossing run is listed in the following table
        with the exit status of signoff sim and the number of rows that its
        table.md gives each status."]
    lappend text [overview $corners $crossings] ""

    lappend text {*}[heading 3 Figures]
    lappend text {*}[paragraph "The value of every row that signoff wrote to
        values.csv is given for each crossing in the following table, as
        written."]
    lappend text [figures $corners $crossings] ""
    if {[llength $failed] < [llength $corners]} {
        lappend text {*}[paragraph "The testbench's own figures, the trim code among
            them, are given in the following table as signoff sim printed them."]
        lappend text [outputs $corners $crossings] ""
    }

    lappend text {*}[heading 4 "Missed rows"]
    if {[llength $openRows]} {
        lappend text {*}[paragraph "Every row that table.md gives the status missed
            is listed in the following table with the worst value and the
            limit as signoff wrote them."]
        lappend text [misses $corners $crossings] ""
    } else {
        lappend text "No row is given the status missed at a crossing that ran." ""
    }

    lappend text {*}[heading 5 "Failed runs"]
    if {[llength $failed]} {
        lappend text {*}[paragraph "The following runs gave no figures. Each is
            listed with the reason and the first lines that it printed, and
            must be run again before its crossing counts as measured."]
        foreach name $failed {
            set crossing [dict get $crossings $name]
            lappend text "$name: [dict get $crossing failed]" "" "::" ""
            foreach line [dict get $crossing output] {
                lappend text [string trimright "    $line"]
            }
            lappend text ""
        }
    } else {
        lappend text "No run failed." ""
    }

    lappend text {*}[heading 6 "Open list"]
    if {[llength $openRows]} {
        lappend text {*}[paragraph "Each crossing with a missed row gives the
            following row for signoff/pending, with the values of values.csv in
            the order of table.md."]
        lappend text "::" ""
        foreach line $openRows {
            lappend text "    $line"
        }
        lappend text ""
    } else {
        lappend text "No crossing that ran gives a row for signoff/pending." ""
    }
    if {[llength $failed]} {
        lappend text {*}[paragraph "Failed runs give no row here: [join $failed {, }]."]
    }

    dict create text [join $text \n] failed $failed openRows $openRows left $left
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/crossings.tcl names CONFIG\n\
       tclsh benches/crossings.tcl run CONFIG RUNDIR JOBS ?CROSSING ...?\n\
       tclsh benches/crossings.tcl report CONFIG RUNDIR REPORT"
    set command [lindex $argv 0]
    set exit 0
    if {$command eq "names" && $argc == 2} {
        set status [catch {join [crossings::names [crossings::corners [lindex $argv 1]]] ,} result]
    } elseif {$command eq "run" && $argc >= 4} {
        lassign $argv - config rundir jobs
        set status [catch {crossings::run $config $rundir $jobs [lrange $argv 4 end]} result]
        if {!$status} {
            set result "crossings: $result"
        }
    } elseif {$command eq "report" && $argc == 4} {
        lassign $argv - config rundir output
        set status [catch {crossings::report $config $rundir} report]
        if {$status} {
            set result $report
        } else {
            file mkdir [file dirname $output]
            crossings::WriteText $output [dict get $report text]\n
            set failed [dict get $report failed]
            set result "crossings: report written to $output"
            foreach line [dict get $report openRows] {
                append result "\n$line"
            }
            set left [dict get $report left]
            if {[llength $left]} {
                append result "\ncrossings: [llength $left] crossings not run"
            }
            if {[llength $failed]} {
                append result "\ncrossings: runs failed at [join $failed {, }]"
                set exit 1
            }
        }
    } else {
        set status 1
        set result $usage
    }
    if {$status} {
        puts stderr "crossings: $result"
        exit 1
    }
    puts $result
    exit $exit
}

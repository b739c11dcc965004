# ------------------------------------------------------------------------
# crossings.tcl    Crossings report from signoff sim output
# ------------------------------------------------------------------------

# tclsh benches/crossings.tcl names CONFIG
# tclsh benches/crossings.tcl report CONFIG SIMDIR RUNDIR REPORT

namespace eval crossings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable columns {row where value unit}
    variable verdictColumns {Row Limit Worst Unit Where Status}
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

# ------------------------------------------------------------------------
# Crossings of the configuration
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

# Values of values.csv at the crossings NAMES, as a dict of rows (row
# names in file order), units (by row) and values (by row and crossing).
proc crossings::values {path names} {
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
        if {$where ni $names} {
            Fail "$path:$number: $row has a value at $where, which is not a crossing asked for"
        }
        if {[dict exists $values $row $where]} {
            Fail "$path:$number: $row is given twice at $where"
        }
        if {[dict exists $units $row] && [dict get $units $row] ne $unit} {
            Fail "$path:$number: $row is given in [dict get $units $row] and in $unit"
        }
        if {$row ni $rows} {
            lappend rows $row
        }
        dict set units $row $unit
        dict set values $row $where $value
    }
    if {![llength $rows]} {
        Fail "$path holds no value at any crossing; signoff leaves out every\
            value of a row when a run gave none, and its printed lines say which"
    }
    return [dict create rows $rows units $units values $values]
}

# ------------------------------------------------------------------------
# table.md and the printed lines
# ------------------------------------------------------------------------

# Cells of the table that signoff writes, one list a row, header first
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
    foreach column $verdictColumns {
        if {$column ni [lindex $table 0]} {
            Fail "$path: no column $column in the header"
        }
    }
    return $table
}

# Lines signoff sim printed: each crossing's testbench line by name, and
# every row statement as {row status text}.
proc crossings::printed {path names} {
    set text [ReadText $path "sim log"]
    set benches {}
    set statements {}
    foreach line [split $text \n] {
        if {[regexp {^\S+ (\S+): (.*)$} $line -> name rest] && $name in $names} {
            if {[dict exists $benches $name]} {
                Fail "$path: two lines for $name"
            }
            dict set benches $name $rest
        } elseif {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status rest]} {
            lappend statements [list $row $status $line]
        }
    }
    return [dict create benches $benches statements $statements]
}

proc crossings::missedStatements {statements} {
    lmap statement $statements {
        if {![string match missed* [lindex $statement 1]]} {
            continue
        }
        lindex $statement 2
    }
}

# ------------------------------------------------------------------------
# Tables of the report
# ------------------------------------------------------------------------

proc crossings::figures {corners values} {
    set rows [dict get $values rows]
    set header [list Crossing Process "Temp (C)" "Supply (V)" Passives]
    foreach row $rows {
        lappend header "$row ([dict get $values units $row])"
    }
    set table {}
    foreach corner $corners {
        set name [dict get $corner name]
        set line [list $name [dict get $corner process] [dict get $corner temp] \
            [dict get $corner vdd] [dict get $corner res]]
        foreach row $rows {
            if {[dict exists $values values $row $name]} {
                lappend line [dict get $values values $row $name]
            } else {
                lappend line "no value"
            }
        }
        lappend table $line
    }
    ::report::table "20 6 6 6 6[string repeat { 9} [llength $rows]]" $header $table
}

proc crossings::outputs {corners benches} {
    set table {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {[dict exists $benches $name]} {
            lappend table [list $name [dict get $benches $name]]
        } else {
            lappend table [list $name "no line printed"]
        }
    }
    ::report::table "20 70" {Crossing "Printed by signoff sim"} $table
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

proc crossings::report {config simdir rundir} {
    set all [corners $config]

    # crossings asked for
    set asked [split [string trim [ReadText [file join $rundir names] "crossing list"]] ,]
    if {![llength $asked]} {
        Fail "[file join $rundir names] names no crossing"
    }
    foreach name $asked {
        if {$name ni [names $all]} {
            Fail "$name is not a crossing of $config"
        }
    }
    set corners [lmap corner $all {
        if {[dict get $corner name] ni $asked} {
            continue
        }
        set corner
    }]
    set left [lmap name [names $all] {
        if {$name in $asked} {
            continue
        }
        set name
    }]
    set status [string trim [ReadText [file join $rundir sim.status] "exit status"]]
    if {![string is integer -strict $status]} {
        Fail "[file join $rundir sim.status] holds no exit status"
    }
    if {$status ni {0 1}} {
        Fail "signoff sim exited with status $status"
    }

    # signoff output
    set values   [values [file join $simdir spec values.csv] $asked]
    set verdicts [verdicts [file join $simdir spec table.md]]
    set printed  [printed [file join $rundir sim.log] $asked]
    set missed   [missedStatements [dict get $printed statements]]
    set header   [lindex $verdicts 0]
    set column   [lsearch -exact $header Status]
    set flagged  0
    foreach cells [lrange $verdicts 1 end] {
        if {[string match missed* [lindex $cells $column]]} {
            incr flagged
        }
    }
    if {$flagged != [llength $missed]} {
        Fail "table.md and the sim log disagree on the rows missed ($flagged against [llength $missed])"
    }

    set text {}
    lappend text "============================" "SKY130 VCT crossings report" \
        "============================" ""
    lappend text "This file is generated by benches/crossings.tcl (make crossings) and is" \
        "not edited by hand." ""

    lappend text "1 Run" "=====" ""
    lappend text {*}[paragraph "The VCT testbench benches/vct.tcl is run by ``signoff
        sim`` once, without mismatch, at each crossing of the specification's
        ranges that is not a sign-off corner, on the netlist that signoff
        extracts from the drawn layout. The crossings are the corners of
        [file tail $config], which signoff/crossings.tcl writes. Every figure
        and verdict below is copied from signoff's own output (values.csv,
        table.md and its printed lines), and no figure is compared with a
        limit by this report. The run is identified in the following table."]
    set simfolder [string map [list $crossings::root/ ""] [file normalize $simdir]]
    set configPath [string map [list $crossings::root/ ""] [file normalize $config]]
    lappend text [::report::table "24 60" {Item Value} [list \
        [list Commit [::report::commit $crossings::root]] \
        [list Configuration $configPath] \
        [list Command "signoff sim $configPath vct --samples 0 --corner CROSSINGS"] \
        [list Crossings "[llength $asked] of [llength $all]"] \
        [list "Exit status" $status] \
        [list "Output folder" $simfolder] \
        [list Date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]]] ""
    if {[llength $left]} {
        lappend text {*}[paragraph "The following crossings of the configuration were
            not run: [join $left {, }]."]
    }

    lappend text "2 Figures" "=========" ""
    lappend text "Each crossing run is listed in the following table with the value of" \
        "every row that signoff wrote to values.csv, as written." ""
    lappend text [figures $corners $values] ""
    lappend text "The testbench's own figures at each crossing, the trim code among them," \
        "are given in the following table as signoff sim printed them." ""
    lappend text [outputs $corners [dict get $printed benches]] ""

    lappend text "3 Verdicts" "==========" ""
    lappend text "The verdict of signoff on each row over the crossings run is given in" \
        "the following table, copied from table.md." ""
    set indexes [lmap name $crossings::verdictColumns {lsearch -exact $header $name}]
    set table [lmap cells [lrange $verdicts 1 end] {
        lmap index $indexes {lindex $cells $index}
    }]
    lappend text [::report::table "36 14 9 7 20 10" $crossings::verdictColumns $table] ""

    lappend text "4 Misses" "========" ""
    if {[llength $missed]} {
        lappend text "For each row that it found missed, signoff printed the following" \
            "statement." ""
        lappend text "::" ""
        foreach line $missed {
            lappend text "    $line"
        }
        lappend text ""
        lappend text {*}[paragraph "A statement names only the crossing with the worst
            value and counts the values outside the limits. It does not say at
            which other crossings the row was missed, and this report does not
            work that out. The value at each crossing is given in section 2."]
    } else {
        lappend text "signoff found no row missed at the crossings run." ""
    }

    return [join $text \n]
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/crossings.tcl names CONFIG\n\
       tclsh benches/crossings.tcl report CONFIG SIMDIR RUNDIR REPORT"
    set command [lindex $argv 0]
    if {$command eq "names" && $argc == 2} {
        set status [catch {join [crossings::names [crossings::corners [lindex $argv 1]]] ,} result]
    } elseif {$command eq "report" && $argc == 5} {
        lassign $argv - config simdir rundir output
        set status [catch {crossings::report $config $simdir $rundir} result]
        if {!$status} {
            file mkdir [file dirname $output]
            set channel [open $output w]
            puts -nonewline $channel $result
            close $channel
            set result "crossings: report written to $output"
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
}

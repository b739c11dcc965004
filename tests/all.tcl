# ------------------------------------------------------------------------
# all.tcl    Test runner for the tcltest suites
# ------------------------------------------------------------------------

package require Tcl 8.6

# ------------------------------------------------------------------------
# One test file, in a child tclsh
# ------------------------------------------------------------------------

# The child writes tcltest results to their own file so that anything the
# tests print cannot be taken for a result.
if {[lindex $argv 0] eq "-one"} {
    lassign $argv flag testfile resultfile
    set argv {}
    set argc 0
    package require tcltest
    tcltest::configure -verbose ps -outfile $resultfile
    source [file normalize $testfile]
    flush [tcltest::outputChannel]
    exit 0
}

# ------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------

proc readMisses {path} {
    set misses {}
    set broken {}
    if {![file exists $path]} {
        return [list $misses $broken]
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*\S)$} $line -> name reason]} {
            lappend broken "misses: no reason given for \"$line\""
            continue
        }
        dict set misses $name $reason
    }
    return [list $misses $broken]
}

# ------------------------------------------------------------------------
# Results of one file
# ------------------------------------------------------------------------

proc readResults {text} {
    set result [dict create passed {} skipped {} failed {} blocks {} total {}]
    set open  ""
    set block ""

    foreach line [split $text \n] {
        if {$open ne ""} {
            append block "$line\n"
            if {$line eq "==== $open FAILED"} {
                dict set result blocks $open $block
                dict lappend result failed $open
                set open ""
            }
            continue
        }
        if {[regexp {^\+\+\+\+ (.+) PASSED$} $line -> name]} {
            dict lappend result passed $name
        } elseif {[regexp {^\+\+\+\+ (.+) SKIPPED: (.*)$} $line -> name reason]} {
            dict lappend result skipped [list $name $reason]
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set open  $name
            set block "$line\n"
        } elseif {[regexp {:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total passed skipped failed]} {
            dict set result total [list $total $passed $skipped $failed]
        }
    }
    return $result
}

proc runFile {path} {
    set handle [file tempfile resultfile]
    close $handle

    set status [catch {
        exec [info nameofexecutable] $::runner -one $path $resultfile 2>@1
    } output]

    set channel [open $resultfile]
    set text [read $channel]
    close $channel
    file delete $resultfile

    set result [readResults $text]
    dict set result status $status
    dict set result output $output
    return $result
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

set runner [file normalize [info script]]
set folder [file normalize [expr {$argc ? [lindex $argv 0] : [file dirname $runner]}]]
lassign [readMisses [file join $folder misses]] misses problems

set passed 0
set failed 0
set seen   {}
set reports {}

foreach problem $problems {
    lappend reports $problem
    incr failed
}

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    lappend reports "no test files in $folder"
    incr failed
}

foreach path $files {
    set file   [file tail $path]
    set result [runFile $path]
    set total  [dict get $result total]

    # Tests of this file
    foreach name [dict get $result passed] {
        lappend seen $name
        if {[dict exists $misses $name]} {
            lappend reports "listed miss now passes: $name"
            incr failed
        } else {
            incr passed
        }
    }
    foreach entry [dict get $result skipped] {
        lassign $entry name reason
        lappend seen $name
        if {[dict exists $misses $name]} {
            lappend reports "miss: $name  [dict get $misses $name]"
        } else {
            lappend reports "skipped: $name  ($reason)"
            incr failed
        }
    }
    foreach name [dict get $result failed] {
        lappend seen $name
        if {[dict exists $misses $name]} {
            lappend reports "miss: $name  [dict get $misses $name]"
        } else {
            lappend reports "failed: $name" [string trimright [dict get $result blocks $name]]
            incr failed
        }
    }

    # The file as a whole
    set counted [expr {[llength [dict get $result passed]]
                       + [llength [dict get $result skipped]]
                       + [llength [dict get $result failed]]}]
    set crashed ""
    if {[dict get $result status]} {
        set crashed "stopped with an error"
    } elseif {$total eq ""} {
        set crashed "gave no tcltest summary"
    } elseif {[lindex $total 0] == 0} {
        set crashed "ran no test"
    } elseif {[lindex $total 0] != $counted} {
        set crashed "reported [lindex $total 0] tests, $counted were read"
    }
    if {$crashed ne ""} {
        set tail [lrange [split [string trimright [dict get $result output]] \n] end-19 end]
        lappend reports "failed: $file $crashed" {*}$tail
        incr failed
    }
    puts [format "%-20s %3d tests" $file $counted]
}

foreach name [dict keys $misses] {
    if {$name ni $seen} {
        lappend reports "listed miss names no test that ran: $name"
        incr failed
    }
}

foreach report $reports {
    puts $report
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

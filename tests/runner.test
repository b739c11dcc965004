# ------------------------------------------------------------------------
# runner.test    Counting rules of all.tcl
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set runner [file join $here all.tcl]
set scratch [file join [file dirname $here] build tests runner]

set head {package require tcltest
namespace import ::tcltest::*
}
set pass {test good-1 {passes} {expr {1 + 1}} 2
}
set fail {test bad-1 {fails} {expr {1 + 1}} 3
}
set skip {test skipped-1 {never runs} {neverTrue} {expr {1 + 1}} 2
}
set tail {cleanupTests
}

# Writes a suite folder (file name, then text) and runs the runner on it.
# Returns the exit status, the last line and the whole output.
proc runSuite {files} {
    file delete -force $::scratch
    file mkdir $::scratch
    foreach {name text} $files {
        set channel [open [file join $::scratch $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set log [file join $::scratch runner.log]
    set status [catch {exec [info nameofexecutable] $::runner $::scratch >& $log}]
    set channel [open $log]
    set output [string trimright [read $channel] \n]
    close $channel
    list $status [lindex [split $output \n] end] $output
}

proc hasLine {output pattern} {
    expr {[lsearch -glob [split $output \n] $pattern] >= 0}
}

# ------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------

test runner-1.1 {all passing exits 0} -body {
    lrange [runSuite [list one.test "$head$pass$tail"]] 0 1
} -result {0 {1 passed, 0 failed}}

test runner-1.2 {a failing case fails the run} -body {
    lassign [runSuite [list one.test "$head$pass$fail$tail"]] status last output
    list $status $last [hasLine $output "failed: bad-1"]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.3 {a skipped case counts as failed} -body {
    lassign [runSuite [list one.test "$head$pass$skip$tail"]] status last output
    list $status $last [hasLine $output "skipped: skipped-1*"]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.4 {files are counted together} -body {
    lrange [runSuite [list one.test "$head$pass$fail$tail" \
                          two.test "$head$skip$tail"]] 0 1
} -result {1 {1 passed, 2 failed}}

# ------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------

test runner-2.1 {a listed miss does not fail the run} -body {
    lassign [runSuite [list one.test "$head$pass$fail$tail" \
                          misses "# known\nbad-1  waits for a model fix\n"]] \
        status last output
    list $status $last [hasLine $output "miss: bad-1  waits for a model fix"]
} -result {0 {1 passed, 0 failed} 1}

test runner-2.2 {a listed miss may be a skipped case} -body {
    lrange [runSuite [list one.test "$head$pass$skip$tail" \
                          misses "skipped-1  needs a second kit\n"]] 0 1
} -result {0 {1 passed, 0 failed}}

test runner-2.3 {a listed miss that passes fails the run} -body {
    lassign [runSuite [list one.test "$head$pass$tail" \
                          misses "good-1  thought broken\n"]] status last output
    list $status $last [hasLine $output "listed miss now passes: good-1"]
} -result {1 {0 passed, 1 failed} 1}

test runner-2.4 {a listed miss naming no test fails the run} -body {
    lrange [runSuite [list one.test "$head$pass$tail" \
                          misses "gone-1  removed long ago\n"]] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-2.5 {a listed miss without a reason fails the run} -body {
    lrange [runSuite [list one.test "$head$pass$fail$tail" misses "bad-1\n"]] 0 1
} -result {1 {1 passed, 2 failed}}

# ------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------

test runner-3.1 {a file that stops with an error fails} -body {
    lrange [runSuite [list one.test "$head$pass$tail" \
                          two.test "${head}error {broken setup}\n$pass$tail"]] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-3.2 {a file that cannot be parsed fails} -body {
    lrange [runSuite [list one.test "$head$pass$tail" \
                          two.test "${head}test open-1 \{never closed\n"]] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-3.3 {a file without cleanupTests fails} -body {
    lrange [runSuite [list one.test "$head$pass"]] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-3.4 {a file with no test fails} -body {
    lrange [runSuite [list one.test "$head$pass$tail" two.test "$head$tail"]] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-3.5 {a folder without test files fails} -body {
    lrange [runSuite {}] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-3.6 {printed text cannot pose as a result} -body {
    lrange [runSuite [list one.test \
        "$head$pass$fail[list puts {++++ bad-1 PASSED}]\n$tail"]] 0 1
} -result {1 {1 passed, 1 failed}}

file delete -force $scratch
cleanupTests

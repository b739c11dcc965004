# ------------------------------------------------------------------------
# sizing.test    Sizing report command line
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch

# Runs benches/sizing.tcl with ARGS and returns its exit status and the
# first line it wrote on standard error.
proc sizing {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root benches sizing.tcl] \
        {*}$args 2>@1} output]
    list $status [lindex [split $output \n] 0]
}

test sizing-1.1 {no part fails with the usage} -body {
    sizing a.spice b.rst
} -result {1 {sizing: usage: tclsh benches/sizing.tcl ?-jobs N? check NETLIST REPORT}}

test sizing-1.2 {an unknown part fails with the usage} -body {
    sizing nopart a.spice b.rst
} -result {1 {sizing: usage: tclsh benches/sizing.tcl ?-jobs N? check NETLIST REPORT}}

test sizing-1.3 {the check takes no full extraction} -body {
    sizing check a.spice b.spice c.rst
} -result {1 {sizing: usage: tclsh benches/sizing.tcl ?-jobs N? check NETLIST REPORT}}

test sizing-1.4 {the study needs the full extraction} -body {
    sizing study a.spice c.rst
} -result {1 {sizing: usage: tclsh benches/sizing.tcl ?-jobs N? check NETLIST REPORT}}

test sizing-1.5 {a job count of zero fails} -body {
    sizing -jobs 0 check a.spice b.rst
} -result {1 {sizing: -jobs takes a count of one or more, not "0"}}

test sizing-1.6 {a missing netlist fails before any run} -body {
    set missing [file join $scratch missing.spice]
    lassign [sizing check $missing [file join $scratch check.rst]] status line
    list $status $line [file exists [file join $scratch check.rst]]
} -result [list 1 "sizing: netlist [file join $scratch missing.spice] not found" 0]

test sizing-1.7 {a missing full extraction fails before any run} -body {
    set missing [file join $scratch full.spice]
    lassign [sizing study [file join $root tests cases extracted_good.spice] $missing \
        [file join $scratch study.rst]] status line
    list $status $line
} -result [list 1 "sizing: netlist [file join $scratch full.spice] not found"]

cleanupTests

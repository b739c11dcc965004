# ------------------------------------------------------------------------
# run.tcl    Runs TONIC commands given on the command line
# ------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require tonic

if {[catch {uplevel #0 [join $argv " "]} message]} {
    puts stderr $message
    exit 1
}

# ------------------------------------------------------------------------
# tonic.tcl    Bulk-driven VCT sizing and characterisation
# ------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::tonic {
    variable here [file dirname [file normalize [info script]]]
    variable top  [file dirname [file dirname $here]]
}

proc ::tonic::root {} {
    variable top
    return $top
}

# ------------------------------------------------------------------------
# Shared checks
# ------------------------------------------------------------------------

# Tcl takes NaN and Inf as doubles, so accept plain decimal text only.
proc ::tonic::isnumber {text} {
    regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $text
}

proc ::tonic::numbers {what args} {
    foreach value $args {
        if {![isnumber $value]} {
            return -code error -errorcode {TONIC NUMBER} \
                "$what: \"$value\" is not a number"
        }
    }
}

# The value farthest from REFERENCE, the first of them on a tie.
proc ::tonic::farthest {reference values} {
    numbers "reference" $reference
    if {[catch {llength $values} count] || $count == 0} {
        return -code error -errorcode {TONIC NUMBER} "no values to compare"
    }
    numbers "values" {*}$values
    set worst [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value - $reference) > abs($worst - $reference)} {
            set worst $value
        }
    }
    return $worst
}

# ------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------

source [file join $::tonic::here kit.tcl]
source [file join $::tonic::here spice.tcl]
source [file join $::tonic::here trim.tcl]
source [file join $::tonic::here hand.tcl]
source [file join $::tonic::here spread.tcl]
source [file join $::tonic::here sizes.tcl]
source [file join $::tonic::here emit.tcl]
source [file join $::tonic::here corners.tcl]
source [file join $::tonic::here extracted.tcl]
source [file join $::tonic::here pex.tcl]

package provide tonic 0.1

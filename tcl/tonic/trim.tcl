# ------------------------------------------------------------------------
# trim.tcl    Trim code search
# ------------------------------------------------------------------------

namespace eval ::tonic::trim {
    variable codes 16
}

proc ::tonic::trim::Check {gmlist} {
    variable codes
    if {[catch {llength $gmlist} count] || $count != $codes} {
        return -code error -errorcode {TONIC TRIM} \
            "trim table must hold exactly $codes Gm values, got \"$gmlist\""
    }
    ::tonic::numbers "trim table" {*}$gmlist
}

# Every code is compared, so the law may rise, fall or fold. On a tie the
# lowest code wins.
proc ::tonic::trim::pick {gmlist target} {
    Check $gmlist
    ::tonic::numbers "trim target" $target

    set best 0
    set error [expr {abs([lindex $gmlist 0] - $target)}]
    for {set code 1} {$code < [llength $gmlist]} {incr code} {
        set distance [expr {abs([lindex $gmlist $code] - $target)}]
        if {$distance < $error} {
            set best  $code
            set error $distance
        }
    }
    return $best
}

proc ::tonic::trim::window {gmlist} {
    Check $gmlist
    set sorted [lsort -real $gmlist]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Code c selects tap 15 - c, so segment k of the string lies between
# codes 15 - k and 14 - k.
proc ::tonic::trim::largestStep {gmlist segments} {
    variable codes
    Check $gmlist
    if {[llength $segments] == 0} {
        return -code error -errorcode {TONIC TRIM} "no segments to compare"
    }
    set largest 0.0
    foreach k $segments {
        if {![string is integer -strict $k] || $k < 0 || $k > $codes - 2} {
            return -code error -errorcode {TONIC TRIM} \
                "segment \"$k\" is not one of 0 to [expr {$codes - 2}]"
        }
        set upper [lindex $gmlist [expr {$codes - 1 - $k}]]
        set lower [lindex $gmlist [expr {$codes - 2 - $k}]]
        if {$lower == 0} {
            return -code error -errorcode {TONIC TRIM} "Gm is zero at code [expr {$codes - 2 - $k}]"
        }
        set largest [expr {max($largest, 100.0 * abs($upper / double($lower) - 1.0))}]
    }
    return $largest
}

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

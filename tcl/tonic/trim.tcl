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
    set codes {}
    for {set code 0} {$code < [llength $gmlist]} {incr code} {
        lappend codes $code
    }
    Nearest $codes $gmlist $target
}

# walk CODES GMS TARGET
#
# Picks the code from a walk that started at one code and stepped one
# code at a time toward the target, on a law whose Gm rises with the
# code. The walk must end where the target lies between its last two
# codes, or at an end code, so that no code outside it can be nearer.
proc ::tonic::trim::walk {codes gms target} {
    set top [expr {$::tonic::trim::codes - 1}]
    ::tonic::numbers "trim target" $target
    if {[catch {llength $codes} count] || $count == 0 || [catch {llength $gms} other]
            || $other != $count} {
        return -code error -errorcode {TONIC TRIM} \
            "a walk needs one Gm for each code, got codes \"$codes\" and Gm \"$gms\""
    }
    ::tonic::numbers "walk Gm" {*}$gms
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            return -code error -errorcode {TONIC TRIM} \
                "walk code \"$code\" is not one of 0 to $top"
        }
    }

    set first [lindex $gms 0]
    set step [expr {$first < $target ? 1 : -1}]
    for {set k 1} {$k < $count} {incr k} {
        set code [lindex $codes $k]
        set gm   [lindex $gms $k]
        set before [lindex $gms $k-1]
        if {$code != [lindex $codes $k-1] + $step} {
            return -code error -errorcode {TONIC TRIM} \
                "walk steps from code [lindex $codes $k-1] to $code, away from the target"
        }
        if {($gm - $before) * $step <= 0} {
            return -code error -errorcode {TONIC TRIM} \
                "Gm does not rise with the code between codes [lindex $codes $k-1] and $code"
        }
        if {$k < $count - 1 && ($gm - $target) * $step >= 0} {
            return -code error -errorcode {TONIC TRIM} \
                "walk goes on past code $code, where it reached the target"
        }
    }

    set last [lindex $codes end]
    set reached [expr {$count > 1 && ([lindex $gms end] - $target) * $step >= 0}]
    if {!$reached && !($last == 0 && $step < 0) && !($last == $top && $step > 0)} {
        return -code error -errorcode {TONIC TRIM} \
            "walk ends at code $last short of the target and of the end code"
    }
    Nearest $codes $gms $target
}

# The code whose Gm lies nearest the target, the lowest on a tie.
proc ::tonic::trim::Nearest {codes gms target} {
    set best  [lindex $codes 0]
    set error [expr {abs([lindex $gms 0] - $target)}]
    foreach code [lrange $codes 1 end] gm [lrange $gms 1 end] {
        set distance [expr {abs($gm - $target)}]
        if {$distance < $error || ($distance == $error && $code < $best)} {
            set best  $code
            set error $distance
        }
    }
    return $best
}

# The drawn law rises with the code at every corner, so a table that does
# not rise holds a false operating point or a broken switch.
proc ::tonic::trim::rises {gmlist} {
    Check $gmlist
    for {set code 1} {$code < [llength $gmlist]} {incr code} {
        if {[lindex $gmlist $code] <= [lindex $gmlist $code-1]} {
            return -code error -errorcode {TONIC TRIM} \
                "Gm does not rise from code [expr {$code - 1}] to $code:\
                 [lindex $gmlist $code-1] then [lindex $gmlist $code]"
        }
    }
    if {[lindex $gmlist 0] <= 0} {
        return -code error -errorcode {TONIC TRIM} "Gm at code 0 is [lindex $gmlist 0]"
    }
    return $gmlist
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

# ------------------------------------------------------------------------
# hand.tcl    Hand equations of the bulk-driven stage
# ------------------------------------------------------------------------

namespace eval ::tonic::hand {}

# Under forward bias vsb is negative, which raises gmb.
proc ::tonic::hand::gmb {gm gamma phiF vsb} {
    ::tonic::numbers "tonic::hand::gmb" $gm $gamma $phiF $vsb
    set potential [expr {2.0 * $phiF + $vsb}]
    if {$potential <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::gmb: 2*phiF+vsb = $potential, must be positive"
    }
    return [expr {$gm * $gamma / (2.0 * sqrt($potential))}]
}

proc ::tonic::hand::g1 {gm3 gmb3 gds3 gm1 gmb1 gds1} {
    ::tonic::numbers "tonic::hand::g1" $gm3 $gmb3 $gds3 $gm1 $gmb1 $gds1
    return [expr {double($gm3) + $gmb3 + $gds3 + $gm1 + $gmb1 + $gds1}]
}

proc ::tonic::hand::gm {gm3 gmb3 gds3 gm1 gmb1 gds1} {
    set total [g1 $gm3 $gmb3 $gds3 $gm1 $gmb1 $gds1]
    if {$total <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::gm: g1 = $total, must be positive"
    }
    return [expr {($gm3 + $gmb3) * $gmb1 / $total}]
}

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

# Small-signal conductance that the flipped voltage follower presents at
# s1: M3 as a common-gate stage into x1, where MB1's output conductance
# gdsb loads it and the shunt's gate takes its voltage.
proc ::tonic::hand::sourceConductance {gm3 gds3 gmsh gdssh gdsb} {
    ::tonic::numbers "tonic::hand::sourceConductance" $gm3 $gds3 $gmsh $gdssh $gdsb
    set load [expr {double($gdsb) + $gds3}]
    if {$load <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::sourceConductance: gdsb+gds3 = $load, must be positive"
    }
    return [expr {($gm3 + $gds3) * ($gdsb + $gmsh) / $load + $gdssh}]
}

proc ::tonic::hand::g1 {gs gm1 gmb1 gds1} {
    ::tonic::numbers "tonic::hand::g1" $gs $gm1 $gmb1 $gds1
    return [expr {double($gs) + $gm1 + $gmb1 + $gds1}]
}

# Gm of one column: the share of gmb1 that s1's conductance GS keeps off
# the source.
proc ::tonic::hand::gm {gs gm1 gmb1 gds1} {
    set total [g1 $gs $gm1 $gmb1 $gds1]
    if {$total <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::gm: g1 = $total, must be positive"
    }
    return [expr {double($gs) * $gmb1 / $total}]
}

# Low-frequency return ratio of the loop broken at the shunt's gate.
proc ::tonic::hand::loopGain {gmsh gm3 gds3 gdsb gdssh gm1 gmb1 gds1} {
    ::tonic::numbers "tonic::hand::loopGain" $gmsh $gm3 $gds3 $gdsb $gdssh $gm1 $gmb1 $gds1
    set follower [expr {double($gm3) + $gds3}]
    set source [expr {double($gm1) + $gmb1 + $gds1 + $gdssh}]
    set total [expr {($gdsb + $gds3) * $source + $follower * $gdsb}]
    if {$total <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::loopGain: denominator $total, must be positive"
    }
    return [expr {$gmsh * $follower / $total}]
}

# Resistance at TEMP over that at TNOM, from a model card's tc1 and tc2.
proc ::tonic::hand::resistorFactor {tc1 tc2 tnom temp} {
    ::tonic::numbers "tonic::hand::resistorFactor" $tc1 $tc2 $tnom $temp
    set delta  [expr {double($temp) - $tnom}]
    set factor [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
    if {$factor <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::resistorFactor: factor $factor at $temp C, must be positive"
    }
    return $factor
}

# The untrimmed Gm goes as one over the bias resistor, and every step
# keeps its ratio because the string is of the same unit, so the whole
# table scales by one over the resistance factor.
proc ::tonic::hand::scaleGm {gmlist factor} {
    ::tonic::numbers "tonic::hand::scaleGm" $factor {*}$gmlist
    if {$factor <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::scaleGm: factor $factor, must be positive"
    }
    lmap gm $gmlist {expr {$gm / double($factor)}}
}

# Step overshoot in percent of a second-order loop (an integrator and one
# pole) with phase margin PM in degrees. Its damping is found by
# bisection, because the margin has no closed inverse; from a damping of
# 1 up (76.3 degrees) there is no overshoot.
proc ::tonic::hand::overshoot {pm} {
    ::tonic::numbers "tonic::hand::overshoot" $pm
    if {$pm <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::overshoot: phase margin $pm degrees, must be positive"
    }
    set target [expr {$pm * acos(-1) / 180.0}]
    if {$target >= [Margin 1.0]} {
        return 0.0
    }
    set low 0.0
    set high 1.0
    for {set k 0} {$k < 60} {incr k} {
        set zeta [expr {($low + $high) / 2.0}]
        if {[Margin $zeta] < $target} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    set zeta [expr {($low + $high) / 2.0}]
    expr {100.0 * exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta * $zeta))}
}

# phase margin in radians of the second-order loop with damping ZETA
proc ::tonic::hand::Margin {zeta} {
    set crossing [expr {sqrt(sqrt(1.0 + 4.0 * $zeta ** 4) - 2.0 * $zeta ** 2)}]
    expr {atan2(2.0 * $zeta, $crossing)}
}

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
# pole) with phase margin PM in degrees. From a damping of 1 up
# (76.3 degrees) there is no overshoot.
proc ::tonic::hand::overshoot {pm} {
    ::tonic::numbers "tonic::hand::overshoot" $pm
    if {$pm <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::overshoot: phase margin $pm degrees, must be positive"
    }
    if {$pm * acos(-1) / 180.0 >= [Margin 1.0]} {
        return 0.0
    }
    set zeta [Damping $pm]
    expr {100.0 * exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta * $zeta))}
}

# 10-90 % rise time in seconds of the closed second-order loop whose
# loop gain falls through 1 at FU in Hz with phase margin PM in degrees
proc ::tonic::hand::riseTime {pm fu} {
    ::tonic::numbers "tonic::hand::riseTime" $pm $fu
    if {$pm <= 0 || $pm >= 90} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::riseTime: phase margin $pm degrees, must lie between 0 and 90"
    }
    if {$fu <= 0} {
        return -code error -errorcode {TONIC HAND} \
            "tonic::hand::riseTime: unity-gain frequency $fu, must be positive"
    }
    set zeta [Damping $pm]
    set natural [expr {2.0 * acos(-1) * $fu / [Crossing $zeta]}]

    # Times are in units of one over the natural frequency. The search
    # ends at the first peak, up to which the response only rises.
    set times {}
    foreach level {0.1 0.9} {
        set low 0.0
        if {$zeta < 1.0} {
            set high [expr {acos(-1) / sqrt(1.0 - $zeta * $zeta)}]
        } else {
            set high 1.0
            while {[Step $zeta $high] < $level} {
                set high [expr {2.0 * $high}]
            }
        }
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {($low + $high) / 2.0}]
            if {[Step $zeta $middle] < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend times [expr {($low + $high) / 2.0 / $natural}]
    }
    expr {[lindex $times 1] - [lindex $times 0]}
}

# The margin has no closed inverse, so the damping is found by bisection.
proc ::tonic::hand::Damping {pm} {
    set target [expr {$pm * acos(-1) / 180.0}]
    set low 0.0
    set high 1e3
    for {set k 0} {$k < 100} {incr k} {
        set zeta [expr {($low + $high) / 2.0}]
        if {[Margin $zeta] < $target} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    expr {($low + $high) / 2.0}
}

# unity-gain frequency of the second-order loop over its natural frequency
proc ::tonic::hand::Crossing {zeta} {
    expr {1.0 / sqrt(sqrt(1.0 + 4.0 * $zeta ** 4) + 2.0 * $zeta ** 2)}
}

# phase margin in radians of the second-order loop with damping ZETA
proc ::tonic::hand::Margin {zeta} {
    expr {atan2(2.0 * $zeta, [Crossing $zeta])}
}

# closed-loop step response at TIME
proc ::tonic::hand::Step {zeta time} {
    if {$zeta < 1.0} {
        set damped [expr {sqrt(1.0 - $zeta * $zeta)}]
        return [expr {1.0 - exp(-$zeta * $time) * (cos($damped * $time)
            + $zeta / $damped * sin($damped * $time))}]
    }
    if {$zeta == 1.0} {
        return [expr {1.0 - exp(-$time) * (1.0 + $time)}]
    }
    set root [expr {sqrt($zeta * $zeta - 1.0)}]
    set fast [expr {-($zeta + $root)}]
    set slow [expr {-($zeta - $root)}]
    expr {1.0 - ($fast * exp($slow * $time) - $slow * exp($fast * $time)) / ($fast - $slow)}
}

# ------------------------------------------------------------------------
# hand.test    Hand equations of the bulk-driven stage
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 \
    [file join [file dirname [file dirname [file normalize [info script]]]] tcl]]
package require tonic

# A relative error of 1e-6 catches a factor of 2 and any dropped term.
proc nearMatch {expected actual} {
    expr {abs($actual - $expected) <= 1e-6 * abs($expected)}
}
customMatch near nearMatch

# ------------------------------------------------------------------------
# g1 and Gm
# ------------------------------------------------------------------------

# Case A: gm3 = 14u, gds3 = 0.1u, gmsh = 50u, gdssh = 2u, gdsb = 0.02u
#   Gs = (14 + 0.1) * (0.02 + 50) / (0.02 + 0.1) + 2
#      = 14.1 * 50.02 / 0.12 + 2 = 5877.35 + 2 = 5879.35 uS
#   with gm1 = 62u, gmb1 = 20u, gds1 = 0.7u:
#   g1 = 5879.35 + 62 + 20 + 0.7 = 5962.05 uS
#   Gm = 5879.35 * 20 / 5962.05 = 19.722579 uS
test hand-1.1 {source conductance, case A} -body {
    tonic::hand::sourceConductance 14e-6 0.1e-6 50e-6 2e-6 0.02e-6
} -match near -result 5879.35e-6

test hand-1.2 {g1, case A} -body {
    tonic::hand::g1 5879.35e-6 62e-6 20e-6 0.7e-6
} -match near -result 5962.05e-6

test hand-1.3 {Gm, case A} -body {
    tonic::hand::gm 5879.35e-6 62e-6 20e-6 0.7e-6
} -match near -result 19.722579e-6

# Case B, the plain follower: M3's drain on the supply is a gdsb of 1 S,
# and without a shunt Gs = 20.5u * 1 / (1 + 0.5u) = 20.499990 uS. With
# gm1 = 12u, gmb1 = 4u, gds1 = 0.3u and Gs taken as 20.5 uS,
#   Gm = 20.5 * 4 / (20.5 + 12 + 4 + 0.3) = 2.2282609 uS
test hand-1.4 {source conductance of a plain follower} -body {
    tonic::hand::sourceConductance 20e-6 0.5e-6 0 0 1
} -match near -result 20.499990e-6

test hand-1.5 {Gm of a plain follower} -body {
    tonic::hand::gm 20.5e-6 12e-6 4e-6 0.3e-6
} -match near -result 2.2282609e-6

# Integers: g1 = 20 + 12 + 4 + 2 = 38, Gm = 20 * 4 / 38 = 2.1052632
test hand-1.6 {Gm of integers avoids integer division} -body {
    tonic::hand::gm 20 12 4 2
} -match near -result 2.1052632

# Loop gain, case A with gdssh = 2u:
#   follower = 14.1u, source = 62 + 20 + 0.7 + 2 = 84.7u
#   denominator = 0.12u * 84.7u + 14.1u * 0.02u = 10.164e-12 + 0.282e-12
#               = 10.446e-12
#   T0 = 50u * 14.1u / 10.446e-12 = 67.48995
test hand-1.7 {loop gain, case A} -body {
    tonic::hand::loopGain 50e-6 14e-6 0.1e-6 0.02e-6 2e-6 62e-6 20e-6 0.7e-6
} -match near -result 67.48995

# Swapping gm3 and gmsh, both in the numerator, changes only the
# follower term: 50.1u * 0.02u = 1.002e-12, denominator 11.166e-12,
#   T0 = 14u * 50.1u / 11.166e-12 = 62.81569
test hand-1.8 {loop gain with gm3 and gmsh swapped} -body {
    tonic::hand::loopGain 14e-6 50e-6 0.1e-6 0.02e-6 2e-6 62e-6 20e-6 0.7e-6
} -match near -result 62.81569

# ------------------------------------------------------------------------
# Bulk transconductance
# ------------------------------------------------------------------------

# gm = 20u, gamma = 0.4, phiF = 0.35, vsb = -0.2 (forward bias)
#   2*phiF + vsb = 0.5, sqrt(0.5) = 0.7071068
#   gmb = 20u * 0.4 / (2 * 0.7071068) = 5.656854 uS
test hand-2.1 {gmb under forward bias} -body {
    tonic::hand::gmb 20e-6 0.4 0.35 -0.2
} -match near -result 5.6568542e-6

# Same device at vsb = 0.3 (reverse bias)
#   2*phiF + vsb = 1.0, gmb = 20u * 0.4 / 2 = 4.0 uS
test hand-2.2 {gmb under reverse bias} -body {
    tonic::hand::gmb 20e-6 0.4 0.35 0.3
} -match near -result 4.0e-6

test hand-2.3 {gmb fails where 2*phiF + vsb is zero} -body {
    tonic::hand::gmb 20e-6 0.4 0.35 -0.7
} -returnCodes error -match glob -result {*must be positive*}

test hand-2.4 {gmb fails where 2*phiF + vsb is negative} -body {
    tonic::hand::gmb 20e-6 0.4 0.35 -0.9
} -returnCodes error -match glob -result {*must be positive*}

# ------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------

test hand-3.1 {gmb rejects text} -body {
    tonic::hand::gmb 20u 0.4 0.35 -0.2
} -returnCodes error -match glob -result {*not a number*}

test hand-3.2 {g1 rejects an empty value} -body {
    tonic::hand::g1 20e-6 {} 4e-6 0.3e-6
} -returnCodes error -match glob -result {*not a number*}

test hand-3.3 {gm rejects text} -body {
    tonic::hand::gm 20e-6 12e-6 four 0.3e-6
} -returnCodes error -match glob -result {*not a number*}

test hand-3.4 {gm fails where g1 is zero} -body {
    tonic::hand::gm 0 0 0 0
} -returnCodes error -match glob -result {*must be positive*}

test hand-3.5 {source conductance fails without a load at x1} -body {
    tonic::hand::sourceConductance 14e-6 0 50e-6 2e-6 0
} -returnCodes error -match glob -result {*must be positive*}

test hand-3.6 {loop gain rejects text} -body {
    tonic::hand::loopGain 50e-6 14e-6 0.1e-6 small 2e-6 62e-6 20e-6 0.7e-6
} -returnCodes error -match glob -result {*not a number*}

test hand-3.7 {loop gain fails on an all-zero denominator} -body {
    tonic::hand::loopGain 50e-6 0 0 0 0 0 0 0
} -returnCodes error -match glob -result {*must be positive*}

# ------------------------------------------------------------------------
# Resistor coefficient by hand
# ------------------------------------------------------------------------

# Card of res_xhigh_po's body: tc1 = -2.47e-3/K, tc2 = 2.7e-6/K2, tnom 25 C
#   -40 C: dT = -65, 1 + 0.160550 + 0.0114075 = 1.1719575
#    85 C: dT =  60, 1 - 0.148200 + 0.0097200 = 0.8615200
#    25 C: 1
test hand-4.1 {resistance factor at -40 C} -body {
    tonic::hand::resistorFactor -2.47e-3 2.7e-6 25 -40
} -match near -result 1.1719575

test hand-4.2 {resistance factor at 85 C} -body {
    tonic::hand::resistorFactor -2.47e-3 2.7e-6 25 85
} -match near -result 0.86152

test hand-4.3 {resistance factor at its own tnom} -body {
    tonic::hand::resistorFactor -2.47e-3 2.7e-6 25 25
} -match near -result 1.0

# A falling resistance raises Gm: 20 uS / 0.86152 = 23.214783 uS at 85 C,
# and 20 uS / 1.1719575 = 17.065465 uS at -40 C.
test hand-4.4 {Gm table scaled by hand at 85 C} -body {
    lmap gm [tonic::hand::scaleGm {20e-6 10e-6} 0.86152] {format %.6e $gm}
} -result {2.321478e-05 1.160739e-05}

test hand-4.5 {Gm table scaled by hand at -40 C} -body {
    format %.6e [lindex [tonic::hand::scaleGm {20e-6} 1.1719575] 0]
} -result 1.706547e-05

test hand-4.6 {a factor that is not positive fails} -body {
    tonic::hand::resistorFactor -2e-2 0 25 85
} -returnCodes error -match glob -result {*must be positive*}

test hand-4.7 {a garbled coefficient fails} -body {
    tonic::hand::resistorFactor -2.47e-3x 2.7e-6 25 85
} -returnCodes error -match glob -result {*not a number*}

test hand-4.8 {a garbled Gm value fails} -body {
    tonic::hand::scaleGm {20e-6 {}} 0.9
} -returnCodes error -match glob -result {*not a number*}

test hand-4.9 {a zero factor in the scaling fails} -body {
    tonic::hand::scaleGm {20e-6} 0
} -returnCodes error -match glob -result {*must be positive*}

# ------------------------------------------------------------------------
# Overshoot of a second-order loop
# ------------------------------------------------------------------------

# A damping of 0.5 gives a phase margin of
# atan(2 x 0.5 / sqrt(sqrt(1 + 4 x 0.5^4) - 2 x 0.5^2)) = 51.8273 degrees
# and an overshoot of exp(-pi 0.5 / sqrt(1 - 0.25)) = 16.3034 %; a damping
# of 0.7 gives 65.1564 degrees and 4.5988 %.
test hand-5.1 {overshoot at a damping of 0.5} -body {
    tonic::hand::overshoot 51.827292372987756
} -match near -result 16.303353482158048

test hand-5.2 {overshoot at a damping of 0.7} -body {
    tonic::hand::overshoot 65.15639347496258
} -match near -result 4.598791026026775

test hand-5.3 {less margin overshoots more} -body {
    expr {[tonic::hand::overshoot 40] > [tonic::hand::overshoot 50]}
} -result 1

test hand-5.4 {no overshoot from a damping of 1 up} -body {
    list [tonic::hand::overshoot 76.35] [tonic::hand::overshoot 89]
} -result {0.0 0.0}

test hand-5.5 {a margin that is not positive fails} -body {
    tonic::hand::overshoot -5
} -returnCodes error -result {tonic::hand::overshoot: phase margin -5 degrees, must be positive}

test hand-5.6 {a missing margin fails} -body {
    tonic::hand::overshoot {}
} -returnCodes error -result {tonic::hand::overshoot: "" is not a number}

test hand-5.7 {a garbled margin fails} -body {
    tonic::hand::overshoot 6O
} -returnCodes error -result {tonic::hand::overshoot: "6O" is not a number}

# With a damping of 0.5 the closed loop rises from 10 to 90 % in
# 1.6375 / wn, and its loop gain falls through 1 at 0.78615 wn, so a
# unity gain of 1 MHz gives wn = 7.9925 Mrad/s and 204.893 ns. A damping
# of 2 (86.4306 degrees) rises in 5.3166 / wn with the unity gain at
# 0.24254 wn, which gives 326.796 ns.
test hand-5.8 {rise time at a damping of 0.5} -body {
    tonic::hand::riseTime 51.827292372987756 1e6
} -match near -result 2.0489292703963678e-07

test hand-5.9 {rise time of an overdamped loop} -body {
    tonic::hand::riseTime 86.43058538510034 1e6
} -match near -result 3.267956827215451e-07

test hand-5.10 {a faster loop rises sooner in proportion} -body {
    expr {[tonic::hand::riseTime 60 1e6] / [tonic::hand::riseTime 60 2e6]}
} -match near -result 2.0

test hand-5.11 {a margin of 90 degrees or more fails} -body {
    tonic::hand::riseTime 90 1e6
} -returnCodes error -result {tonic::hand::riseTime: phase margin 90 degrees, must lie between 0 and 90}

test hand-5.12 {a unity gain that is not positive fails} -body {
    tonic::hand::riseTime 60 0
} -returnCodes error -result {tonic::hand::riseTime: unity-gain frequency 0, must be positive}

test hand-5.13 {a missing unity gain fails} -body {
    tonic::hand::riseTime 60 {}
} -returnCodes error -result {tonic::hand::riseTime: "" is not a number}

test hand-5.14 {a garbled margin fails} -body {
    tonic::hand::riseTime 6O 1e6
} -returnCodes error -result {tonic::hand::riseTime: "6O" is not a number}

cleanupTests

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

# Case A: gm3 = 20u, gmb3 = 0, gds3 = 0.5u, gm1 = 12u, gmb1 = 4u, gds1 = 0.3u
#   g1 = 20 + 0 + 0.5 + 12 + 4 + 0.3 = 36.8 uS
#   Gm = (20 + 0) * 4 / 36.8       = 2.173913 uS
test hand-1.1 {g1, case A} -body {
    tonic::hand::g1 20e-6 0 0.5e-6 12e-6 4e-6 0.3e-6
} -match near -result 36.8e-6

test hand-1.2 {Gm, case A} -body {
    tonic::hand::gm 20e-6 0 0.5e-6 12e-6 4e-6 0.3e-6
} -match near -result 2.1739130e-6

# Case B: gm3 = 20u, gmb3 = 5u, gds3 = 1u, gm1 = 10u, gmb1 = 3u, gds1 = 0.5u
#   g1 = 20 + 5 + 1 + 10 + 3 + 0.5 = 39.5 uS
#   Gm = (20 + 5) * 3 / 39.5       = 1.898734 uS
test hand-1.3 {g1, case B} -body {
    tonic::hand::g1 20e-6 5e-6 1e-6 10e-6 3e-6 0.5e-6
} -match near -result 39.5e-6

test hand-1.4 {Gm, case B} -body {
    tonic::hand::gm 20e-6 5e-6 1e-6 10e-6 3e-6 0.5e-6
} -match near -result 1.8987342e-6

# Integers: g1 = 20 + 0 + 1 + 12 + 4 + 2 = 39, Gm = 20 * 4 / 39 = 2.051282
test hand-1.5 {Gm of integers avoids integer division} -body {
    tonic::hand::gm 20 0 1 12 4 2
} -match near -result 2.0512821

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
    tonic::hand::g1 20e-6 {} 0.5e-6 12e-6 4e-6 0.3e-6
} -returnCodes error -match glob -result {*not a number*}

test hand-3.3 {gm rejects text} -body {
    tonic::hand::gm 20e-6 0 0.5e-6 12e-6 four 0.3e-6
} -returnCodes error -match glob -result {*not a number*}

test hand-3.4 {gm fails where g1 is zero} -body {
    tonic::hand::gm 0 0 0 0 0 0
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

cleanupTests

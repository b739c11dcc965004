# ------------------------------------------------------------------------
# spread.test    Budget of the untrimmed Gm's spread
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 \
    [file join [file dirname [file dirname [file normalize [info script]]]] tcl]]
package require tonic

proc nearMatch {expected actual} {
    expr {abs($actual - $expected) <= 1e-6 * abs($expected)}
}
customMatch near nearMatch

# ------------------------------------------------------------------------
# Ratio, codes and steps
# ------------------------------------------------------------------------

test spread-1.1 {ratio, largest last} -body {
    tonic::spread::ratio {10 12 15}
} -match near -result 1.5

test spread-1.2 {ratio, largest first} -body {
    tonic::spread::ratio {15 12 10}
} -match near -result 1.5

test spread-1.3 {ratio of one value} -body {
    tonic::spread::ratio {7}
} -match near -result 1.0

test spread-1.4 {ratio of nothing fails} -body {
    tonic::spread::ratio {}
} -returnCodes error -result {tonic::spread::ratio: no values}

test spread-1.5 {ratio of a garbled value fails} -body {
    tonic::spread::ratio {10 1.2x}
} -returnCodes error -match glob -result {*is not a number}

test spread-1.6 {ratio with a zero fails} -body {
    tonic::spread::ratio {10 0}
} -returnCodes error -match glob -result {*not positive}

# 1.05^13 = 1.885649: thirteen steps of 5 %
test spread-2.1 {codes of thirteen 5 % steps} -body {
    tonic::spread::codes 1.885649 1.05
} -match near -result 13.0

# ln 1.35 / ln 1.05 = 0.300105 / 0.048790 = 6.151
test spread-2.2 {codes of the resistor corner} -body {
    tonic::spread::codes 1.35 1.05
} -match near -result [expr {log(1.35) / log(1.05)}]

test spread-2.3 {a ratio just under 1 fails} -body {
    tonic::spread::codes 0.999 1.05
} -returnCodes error -match glob -result {*under 1}

test spread-2.4 {a step of 1 fails} -body {
    tonic::spread::codes 1.2 1.0
} -returnCodes error -match glob -result {*not over 1}

test spread-2.5 {a garbled step fails} -body {
    tonic::spread::codes 1.2 five
} -returnCodes error -match glob -result {*is not a number}

# 10 * 1.05^k for k = 0..4: the mean step is 1.05
test spread-3.1 {mean step of a geometric table} -body {
    tonic::spread::meanStep {10 10.5 11.025 11.57625 12.1550625} 0 4
} -match near -result 1.05

test spread-3.2 {mean step of a table that falls fails} -body {
    tonic::spread::meanStep {12 11 10} 0 2
} -returnCodes error -match glob -result {*does not rise*}

test spread-3.3 {mean step past the table fails} -body {
    tonic::spread::meanStep {10 11 12} 0 3
} -returnCodes error -match glob -result {*not in a table of 3}

# ------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------

# 3-4-5: sqrt(9 + 16) = 5, in either order
test spread-4.1 {root sum of squares} -body {
    list [tonic::spread::rss {3 4}] [tonic::spread::rss {4 3}]
} -result {5.0 5.0}

test spread-4.2 {root sum of squares of nothing fails} -body {
    tonic::spread::rss {}
} -returnCodes error -result {tonic::spread::rss: no values}

# mean 20, deviations -2 0 2: variance 8 / 2 = 4, sigma 2, relative 0.1
test spread-5.1 {relative sigma of three samples} -body {
    tonic::spread::relativeSigma {18 20 22}
} -match near -result 0.1

test spread-5.2 {relative sigma of one sample fails} -body {
    tonic::spread::relativeSigma {20}
} -returnCodes error -match glob -result {*one value has no spread}

# the same samples: sigma 2, in either order
test spread-5.4 {sigma of three samples} -body {
    list [tonic::spread::sigma {18 20 22}] [tonic::spread::sigma {22 18 20}]
} -result {2.0 2.0}

test spread-5.5 {relative sigma about a zero mean fails} -body {
    tonic::spread::relativeSigma {-1 1}
} -returnCodes error -match glob -result {*mean is 0}

test spread-5.3 {relative sigma of a garbled sample fails} -body {
    tonic::spread::relativeSigma {18 2O 22}
} -returnCodes error -match glob -result {*is not a number}

# 20 uS moves to 20.3 and 19.7 for +-1 mV: 0.6 / (2e-3 * 20) = 15 /V,
# 1.5 % a mV
test spread-6.1 {sensitivity, rising} -body {
    tonic::spread::sensitivity 20.3e-6 19.7e-6 20e-6 1e-3
} -match near -result 15.0

test spread-6.2 {sensitivity, falling} -body {
    tonic::spread::sensitivity 19.7e-6 20.3e-6 20e-6 1e-3
} -match near -result -15.0

# up 0.3, down 0.22: 0.08 apart against 0.075 allowed
test spread-6.3 {halves just past a quarter apart fail} -body {
    tonic::spread::sensitivity 20.3e-6 19.78e-6 20e-6 1e-3
} -returnCodes error -match glob -result {*not in proportion}

# up 0.3, down 0.23: 0.07 apart, under 0.075
test spread-6.4 {halves just inside a quarter apart pass} -body {
    tonic::spread::sensitivity 20.3e-6 19.77e-6 20e-6 1e-3
} -match near -result 13.25

test spread-6.5 {a nominal Gm of zero fails} -body {
    tonic::spread::sensitivity 1e-6 -1e-6 0 1e-3
} -returnCodes error -match glob -result {*must be positive}

# ------------------------------------------------------------------------
# Hand coefficient
# ------------------------------------------------------------------------

# tc1 = -1.47e-3 from 27 C: at -40 C 1 + 0.09849 = 1.09849, at 85 C
# 1 - 0.08526 = 0.91474, ratio 1.200877
test spread-7.1 {ratio of the resistor over -40 to 85 C} -body {
    tonic::spread::coefficientRatio -1.47e-3 0 27 -40 85
} -match near -result [expr {1.09849 / 0.91474}]

test spread-7.2 {the ends given the other way round} -body {
    tonic::spread::coefficientRatio -1.47e-3 0 27 85 -40
} -match near -result [expr {1.09849 / 0.91474}]

# the card: tc1 = -2.47e-3, tc2 = 2.7e-6 from 25 C. At -40 C
# 1 + 0.16055 + 0.0114075 = 1.1719575, at 85 C 1 - 0.1482 + 0.00972 =
# 0.86152, ratio 1.360337
test spread-7.4 {ratio with a second-order term} -body {
    tonic::spread::coefficientRatio -2.47e-3 2.7e-6 25 -40 85
} -match near -result [expr {1.1719575 / 0.86152}]

test spread-7.3 {a garbled coefficient fails} -body {
    tonic::spread::coefficientRatio -1.47e-3x 0 27 -40 85
} -returnCodes error -match glob -result {*is not a number}

# ------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------

set header "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include a.spice\n.temp 27"

test spread-8.1 {mismatch switched on, seed ahead of the models} -body {
    tonic::spread::mismatchHeader $header 3
} -result "* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n.include a.spice\n.temp 27"

test spread-8.2 {a header without the switch fails} -body {
    tonic::spread::mismatchHeader "* tt\n.include a.spice" 3
} -returnCodes error -match glob -result {*0 lines set MC_MM_SWITCH=0*}

test spread-8.3 {a seed of zero fails} -body {
    tonic::spread::mismatchHeader $header 0
} -returnCodes error -match glob -result {*is not a count}

cleanupTests

# ------------------------------------------------------------------------
# deck.test    Bench deck pieces: start-up figure and supply check
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root tcl]]
package require tonic
source [file join $root benches deck.tcl]

set scratch [file join [tonic::root] build tests deck]
file delete -force $scratch
file mkdir $scratch

# A node of Xdut that ramps to END / 2 at 100 us through a divider to the
# grounded port, checked at 40 and 99 us against a 1.8 V supply.
proc ramped {end tag} {
    set deck [join [list "* supply check" \
        "Xdut 0 ramp" \
        ".subckt ramp a" \
        "V1 node 0 pwl(0 0 100u $end)" \
        "R1 node middle 1k" \
        "R2 middle a 1k" \
        ".ends" \
        ".control" \
        "tran 1u 100u" \
        [deck::inside {middle} 1.8 {40u 99u}] \
        "print outside" \
        ".endc" ".end"] \n]
    dict get [tonic::spice::run $deck -dir [file join $::scratch $tag] -expect outside] outside
}

# ------------------------------------------------------------------------
# Start-up figure
# ------------------------------------------------------------------------

test deck-1.1 {the ramp farthest from the operating point counts, low one} -body {
    deck::startup {bias 0.1 bias_fast 0.1 bias_enable 0.09 bias_slow 0.102}
} -result 90.0

test deck-1.2 {the ramp farthest from the operating point counts, high one} -body {
    deck::startup {bias 0.1 bias_fast 0.1 bias_enable 0.098 bias_slow 0.112}
} -result 112.0

test deck-1.3 {a dead operating point fails} -body {
    deck::startup {bias 0 bias_fast 0.1 bias_enable 0.1 bias_slow 0.1}
} -returnCodes error -result {bias resistor voltage 0 at the operating point}

# ------------------------------------------------------------------------
# Supply check of the ramps
# ------------------------------------------------------------------------

test deck-2.1 {steps ten times shorter keep their unit} -body {
    list [deck::Shorter 0.5u] [deck::Shorter 5u] [deck::Shorter 20n]
} -result {0.05u 0.5u 2.0n}

test deck-2.2 {a step without a number fails} -body {
    deck::Shorter fast
} -returnCodes error -result {step fast is not a number and a unit}

test deck-2.3 {every net is checked at every time} -body {
    set lines [split [deck::inside {vc2r sbot} 1.8 {40u 99u}] \n]
    list [llength $lines] [lindex $lines 2]
} -result {7 {let outside = outside + (v(xdut.vc2r)[at1] gt 1.9) + (v(xdut.vc2r)[at1] lt -0.1)}}

test deck-2.4 {no net to check fails} -body {
    deck::inside {} 1.8 {40u}
} -returnCodes error -result {no net to hold within the supply}

test deck-2.5 {nets of a nodeset} -body {
    deck::nets ".nodeset v(xdut.vc2r)=1.4 v(xdut.p1)=0.9\n+ v(xdut.sbot)=1.2"
} -result {vc2r p1 sbot}

# The node reads half of the source, so a source of 3.86 V leaves 1.911 V
# at 99 us and 3.82 V leaves 1.891 V. At -0.3 V the node is at -0.06 V at
# 40 us and -0.149 V at 99 us.
test deck-2.6 {a node just above the supply's 0.1 V margin counts} -body {
    ramped 3.86 above
} -result 1.0

test deck-2.7 {a node just inside the margin does not} -body {
    ramped 3.82 inside
} -result 0.0

test deck-2.8 {a node below ground counts} -body {
    ramped -0.3 below
} -result 1.0

cleanupTests

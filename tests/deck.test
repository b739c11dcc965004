# ------------------------------------------------------------------------
# deck.test    Bench deck pieces, figures and limits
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

set cases [file join $root tests cases]
proc readCase {name} {
    deck::readFile [file join $::cases $name]
}

proc within {expected tolerance actual} {
    expr {abs($actual - $expected) <= $tolerance}
}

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

# ------------------------------------------------------------------------
# Output range and least values
# ------------------------------------------------------------------------

test deck-3.1 {every held output at both common-mode ends, outputs first} -body {
    deck::rangePoints
} -result {{0.35 0.60} {0.35 0.70} {0.50 0.60} {0.50 0.70} {0.65 0.60} {0.65 0.70}}

test deck-3.2 {the nominal output is one of the held outputs} -body {
    expr {$deck::vout in $deck::outputs}
} -result 1

test deck-3.3 {least value, least one last} -body {
    deck::least {{3 a} {2 b} {1 c}}
} -result {1 c}

test deck-3.4 {least value, least one first} -body {
    deck::least {{1 c} {2 b} {3 a}}
} -result {1 c}

test deck-3.5 {a tie keeps the first} -body {
    deck::least {{2 first} {2 second}}
} -result {2 first}

test deck-3.6 {no value fails} -body {
    deck::least {}
} -returnCodes error -result {no value to compare}

test deck-3.7 {a garbled value fails} -body {
    deck::least {{1 a} {2x b}}
} -returnCodes error -result {value: "2x" is not a number}

# ------------------------------------------------------------------------
# CMRR and port capacitance
# ------------------------------------------------------------------------

# Differential Gm of 20 uS at every point, common-mode Gm of 20 nS
# (60 dB) but for one point of 200 nS (40 dB).
proc cmrrFigures {worst} {
    set figures {}
    for {set k 1} {$k <= 6} {incr k} {
        dict set figures gdm_$k 20e-6
        dict set figures gcm_$k [expr {$k == $worst ? 200e-9 : 20e-9}]
    }
    return $figures
}

test deck-4.1 {least CMRR at the last point} -body {
    lassign [deck::cmrr [cmrrFigures 6]] db vout vcm
    list [format %.3f $db] $vout $vcm
} -result {40.000 0.65 0.70}

test deck-4.2 {least CMRR at the first point} -body {
    lassign [deck::cmrr [cmrrFigures 1]] db vout vcm
    list [format %.3f $db] $vout $vcm
} -result {40.000 0.35 0.60}

test deck-4.3 {a missing common-mode Gm fails} -body {
    deck::cmrr [dict remove [cmrrFigures 1] gcm_4]
} -returnCodes error -result {CMRR: gcm_4 is missing}

test deck-4.4 {a garbled Gm fails} -body {
    deck::cmrr [dict replace [cmrrFigures 1] gdm_2 2e-5e]
} -returnCodes error -result {CMRR: gdm_2 is "2e-5e", not a positive number}

test deck-4.5 {a zero common-mode Gm fails rather than reading infinite} -body {
    deck::cmrr [dict replace [cmrrFigures 1] gcm_3 0]
} -returnCodes error -result {CMRR: gcm_3 is "0", not a positive number}

test deck-4.6 {every point takes a differential and a common-mode run} -body {
    set lines [split [deck::cmrrLines] \n]
    list [llength [lsearch -all $lines {ac lin 1 1e3 1e3}]] [lrange $lines 0 1] [lindex $lines end-7]
} -result {12 {{alter Vo dc = 0.35} {alter Vcm dc = 0.60}} {print gdm_6}}

# 20 log10(20u / (2n x vout x vcm)) is 86.84 dB at 0.65 and 0.70 V, the
# least of the six points.
test deck-4.7 {CMRR lines in ngspice find the least point} -body {
    set deck "[readCase deck_cmrr.cir]\n.control\n[deck::cmrrLines]\n.endc\n.end"
    set figures [tonic::spice::run $deck -dir [file join $scratch cmrr]]
    lassign [deck::cmrr $figures] db vout vcm
    list [format %.2f $db] $vout $vcm
} -result {86.84 0.65 0.70}

test deck-4.8 {port lines drive each port alone after the CMRR points} -body {
    set lines [split [deck::portLines 0.65] \n]
    list [lrange $lines 72 75] [lsearch -all -inline $lines {let c*}] [lindex $lines end]
} -result {{{alter Vo dc = 0.50} {alter Vcm dc = 0.65} {alter @vid[acmag]=0} {alter @vinp[acmag]=1}} {{let cin = -imag(i(vinp)) / (2 * pi * 1e4)} {let cout = -imag(i(vo)) / (2 * pi * 1e4)}} {alter @vid[acmag]=1}}

test deck-4.9 {capacitance in pF} -body {
    deck::capacitance {cin 4.5e-13} cin
} -match glob -result 0.45*

test deck-4.10 {a missing capacitance fails} -body {
    deck::capacitance {cin 4.5e-13} cout
} -returnCodes error -result {capacitance cout is missing}

test deck-4.11 {a garbled capacitance fails} -body {
    deck::capacitance {cin 4.5e-1e} cin
} -returnCodes error -result {capacitance cin is "4.5e-1e", not a positive number}

test deck-4.12 {a negative capacitance, from a swapped sign, fails} -body {
    deck::capacitance {cout -6e-14} cout
} -returnCodes error -result {capacitance cout is "-6e-14", not a positive number}

# The resistors add to the real part alone.
test deck-4.13 {port lines in ngspice read each capacitance with its sign} -body {
    set deck "[readCase deck_ports.cir]\n.control\n[deck::portLines 0.65]\n.endc\n.end"
    set figures [tonic::spice::run $deck -dir [file join $scratch ports]]
    list [format %.4f [deck::capacitance $figures cin]] [format %.4f [deck::capacitance $figures cout]]
} -result {0.3000 0.0500}

cleanupTests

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

test deck-2.9 {nets left free are named after the nodeset and counted as nets} -body {
    set text [deck::nodeset {vc2r 1.4 p1 0.9} {trimb0 trimb3}]
    list $text [deck::nets $text]
} -result [list ".nodeset\n+ v(xdut.vc2r)=1.4 v(xdut.p1)=0.9\n* left free, set by the trim code: trimb0 trimb3" \
    {vc2r p1 trimb0 trimb3}]

test deck-2.10 {a nodeset without free nets has no comment} -body {
    deck::nodeset {vc2r 1.4}
} -result ".nodeset\n+ v(xdut.vc2r)=1.4"

# At 1.8 V a net that moves by more than 0.9 V between the two codes is
# trim logic.
test deck-2.11 {a net just over half the supply apart is logic, rising} -body {
    deck::logic {a 0.0 b 0.5 c 1.2} {a 0.901 b 0.52 c 1.19} 1.8
} -result a

test deck-2.12 {a net just over half the supply apart is logic, falling} -body {
    deck::logic {a 0.901 b 0.52 c 1.19} {a 0.0 b 0.5 c 1.2} 1.8
} -result a

test deck-2.13 {a net just under half the supply apart is not} -body {
    deck::logic {a 0.0 b 1.8} {a 0.899 b 0.901} 1.8
} -result {}

test deck-2.14 {every flipped net is named} -body {
    deck::logic {t0 1.8 t1 0.0 g 0.3} {t0 0.0 t1 1.8 g 0.31} 1.8
} -result {t0 t1}

test deck-2.15 {operating points of different nets fail} -body {
    deck::logic {a 0.0 b 1.8} {a 1.8 c 0.0} 1.8
} -returnCodes error -result {the two codes' operating points hold different nets: a b and a c}

test deck-2.16 {a garbled voltage fails} -body {
    deck::logic {a 0.0 b 1.8} {a 1.8 b 1.8v} 1.8
} -returnCodes error -result {voltage of b: "1.8v" is not a number}

test deck-2.17 {a missing supply fails} -body {
    deck::logic {a 0.0} {a 1.8} {}
} -returnCodes error -result {supply: "" is not a number}

# Line number of the first line of TEXT that matches PATTERN, or -1
proc firstLine {text pattern} {
    set k 0
    foreach line [split $text \n] {
        if {[regexp $pattern [string trim $line]]} {
            return $k
        }
        incr k
    }
    return -1
}

test deck-2.18 {every control script tightens Newton before its first analysis} -body {
    lmap name {vct_table.ctl vct_walk.ctl vct_point.ctl vct_loop.ctl} {
        set text [deck::read $name]
        set tight [firstLine $text {^option reltol=1e-5$}]
        expr {$tight >= 0 && $tight < [firstLine $text {^(op|ac|dc|tran)( |$)}]}
    }
} -result {1 1 1 1}

test deck-2.19 {the point deck's ramps run at ngspice's default tolerance} -body {
    set text [deck::read vct_point.ctl]
    set default [firstLine $text {^option reltol=1e-3$}]
    list [expr {$default > [firstLine $text {^op$}]}] [expr {$default < [firstLine $text {^tran }]}] \
        [regexp {@NEWTON@|@TRANSIENT@} $text]
} -result {1 1 0}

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
} -result {{0.35 0.60} {0.35 0.70} {0.485 0.60} {0.485 0.70} {0.62 0.60} {0.62 0.70}}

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
} -result {40.000 0.62 0.70}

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

# 20 log10(20u / (2n x vout x vcm)) is 87.25 dB at 0.62 and 0.70 V, the
# least of the six points.
test deck-4.7 {CMRR lines in ngspice find the least point} -body {
    set deck "[readCase deck_cmrr.cir]\n.control\n[deck::cmrrLines]\n.endc\n.end"
    set figures [tonic::spice::run $deck -dir [file join $scratch cmrr]]
    lassign [deck::cmrr $figures] db vout vcm
    list [format %.2f $db] $vout $vcm
} -result {87.25 0.62 0.70}

test deck-4.8 {port lines drive each port alone after the CMRR points} -body {
    set lines [split [deck::portLines 0.65] \n]
    list [lrange $lines 72 75] [lsearch -all -inline $lines {let c*}] [lindex $lines end]
} -result {{{alter Vo dc = 0.485} {alter Vcm dc = 0.65} {alter @vid[acmag]=0} {alter @vinp[acmag]=1}} {{let cin = -imag(i(vinp)) / (2 * pi * 1e4)} {let cout = -imag(i(vo)) / (2 * pi * 1e4)}} {alter @vid[acmag]=1}}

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

# ------------------------------------------------------------------------
# Loop figures and phase margin
# ------------------------------------------------------------------------

set loopFigures {dm_dc_db 36.7 dm_fu 3.1e6 dm_phase -119.5 cm_dc_db 36.6 cm_fu 1.6e6 cm_phase -98.4}

test deck-5.1 {phase margin of each mode} -body {
    set figures [deck::margins $loopFigures]
    list [format %.1f [dict get $figures dm_pm]] [format %.1f [dict get $figures cm_pm]]
} -result {60.5 81.6}

test deck-5.2 {a missing loop figure fails} -body {
    deck::margins [dict remove $loopFigures cm_phase]
} -returnCodes error -result {loop: cm_phase is missing}

test deck-5.3 {a garbled loop figure fails} -body {
    deck::margins [dict replace $loopFigures dm_fu 3.1e6x]
} -returnCodes error -result {loop: dm_fu: "3.1e6x" is not a number}

test deck-5.4 {a margin just under 60 degrees in antiphase fails} -body {
    deck::phaseMargins {dm_pm 59.9 cm_pm 80} ss_cold 60
} -returnCodes error -result {phase margin 59.9 degrees antiphase at ss_cold, at least 60 needed}

test deck-5.5 {a margin just under 60 degrees in phase fails} -body {
    deck::phaseMargins {dm_pm 70 cm_pm 59.9} tt 60
} -returnCodes error -result {phase margin 59.9 degrees in phase at tt, at least 60 needed}

test deck-5.6 {margins just over 60 degrees pass} -body {
    deck::phaseMargins {dm_pm 60.1 cm_pm 60.1} tt 60
} -result {}

test deck-5.7 {a missing margin fails} -body {
    deck::phaseMargins {dm_pm 70} tt 60
} -returnCodes error -result {loop: cm_pm is missing}

test deck-5.8 {a garbled margin fails} -body {
    deck::phaseMargins {dm_pm 7O cm_pm 70} tt 60
} -returnCodes error -result {loop: dm_pm: "7O" is not a number}

# ------------------------------------------------------------------------
# Gm's phase
# ------------------------------------------------------------------------

# 20 uS at 1 Hz; 20 degrees behind at 1 MHz, 200 degrees at 2 MHz
proc phaseFigures {} {
    set radians [expr {acos(-1) / 180.0}]
    dict create gm_re_1hz 2e-5 gm_im_1hz 0.0 \
        gm_re_1meg [expr {1.8e-5 * cos(-20 * $radians)}] gm_im_1meg [expr {1.8e-5 * sin(-20 * $radians)}] \
        gm_re_2meg [expr {1e-5 * cos(-200 * $radians)}] gm_im_2meg [expr {1e-5 * sin(-200 * $radians)}]
}

test deck-6.1 {lag behind the phase at 1 Hz} -body {
    format %.3f [deck::lag [phaseFigures] 1meg]
} -result 20.000

test deck-6.2 {a lag past 180 degrees wraps} -body {
    format %.3f [deck::lag [phaseFigures] 2meg]
} -result -160.000

test deck-6.3 {a negative Gm at 1 Hz is the reference, not a lag} -body {
    set figures [dict replace [phaseFigures] gm_re_1hz -2e-5 \
        gm_re_1meg [expr {-[dict get [phaseFigures] gm_re_1meg]}] \
        gm_im_1meg [expr {-[dict get [phaseFigures] gm_im_1meg]}]]
    format %.3f [deck::lag $figures 1meg]
} -result 20.000

test deck-6.4 {a missing part fails} -body {
    deck::lag [dict remove [phaseFigures] gm_im_1meg] 1meg
} -returnCodes error -result {Gm phase: gm_im_1meg is missing}

test deck-6.5 {a garbled part fails} -body {
    deck::lag [dict replace [phaseFigures] gm_re_1hz nan] 1meg
} -returnCodes error -result {Gm phase: gm_re_1hz: "nan" is not a number}

test deck-6.6 {Gm of zero has no phase} -body {
    deck::lag [dict replace [phaseFigures] gm_re_1meg 0 gm_im_1meg 0] 1meg
} -returnCodes error -result {Gm phase: Gm is zero at 1meg}

test deck-6.7 {the phase lines take each frequency} -body {
    lsearch -all -inline [split [deck::phaseLines] \n] {ac *}
} -result {{ac lin 1 1 1} {ac lin 1 1e6 1e6} {ac lin 1 2e6 2e6}}

# ------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------

test deck-7.1 {step figures} -body {
    set step [deck::stepFigures {step_final 4e-7 step_peak 1.1 step_t10 1.2e-7 step_t90 1.8e-7}]
    list [format %.2f [dict get $step overshoot]] [format %.1f [expr {[dict get $step rise] * 1e9}]] \
        [dict get $step final]
} -result {10.00 60.0 4e-7}

test deck-7.2 {a missing step figure fails} -body {
    deck::stepFigures {step_final 4e-7 step_peak 1.1 step_t10 1.2e-7}
} -returnCodes error -result {step: step_t90 is missing}

test deck-7.3 {a garbled step figure fails} -body {
    deck::stepFigures {step_final 4e-7 step_peak 1.1.0 step_t10 1.2e-7 step_t90 1.8e-7}
} -returnCodes error -result {step: step_peak: "1.1.0" is not a number}

test deck-7.4 {90 % before 10 % fails} -body {
    deck::stepFigures {step_final 4e-7 step_peak 1.1 step_t10 1.8e-7 step_t90 1.2e-7}
} -returnCodes error -result {step: 90 % reached before 10 %}

# Gm x 20 mV is 400 nA, so 5 % is 20 nA.
test deck-7.5 {a final current just over 5 % high fails} -body {
    deck::stepFinal 420.4e-9 20e-6 ss_cold 0.05
} -returnCodes error -result {step at ss_cold ends at 4.204e-07 A, Gm x 0.02 V gives 4e-07 A, more than 5 % apart}

test deck-7.6 {a final current just over 5 % low fails} -body {
    deck::stepFinal 379.6e-9 20e-6 ff_hot 0.05
} -returnCodes error -match glob -result {step at ff_hot ends at 3.796e-07 A*}

test deck-7.7 {a final current just inside 5 % passes} -body {
    list [deck::stepFinal 419.6e-9 20e-6 ss_cold 0.05] [deck::stepFinal 380.4e-9 20e-6 ss_cold 0.05]
} -result {{} {}}

test deck-7.8 {a step of the wrong sign fails} -body {
    deck::stepFinal -400e-9 20e-6 ss_cold 0.05
} -returnCodes error -match glob -result {step at ss_cold ends at -4e-07 A*}

test deck-7.9 {a missing final current fails} -body {
    deck::stepFinal {} 20e-6 ss_cold 0.05
} -returnCodes error -result {step: final current and Gm: "" is not a number}

test deck-7.10 {a garbled Gm fails} -body {
    deck::stepFinal 400e-9 2O-6 ss_cold 0.05
} -returnCodes error -result {step: final current and Gm: "2O-6" is not a number}

test deck-7.11 {the step starts from the operating point with steady supplies} -body {
    set lines [split [deck::stepLines 1.71] \n]
    list [deck::stepDrive] [lrange $lines 0 3] [lindex $lines end]
} -result {{pwl(0 0 1e-07 0 1.01e-07 0.02)} {{option reltol=1e-3} {alter @vdd[pwl] = [ 0 1.71 1 1.71 ]} {alter @ven[pwl] = [ 0 1.71 1 1.71 ]} {tran 1n 8e-07 0 2n}} {option reltol=1e-5}}

# One pole of 50 ns: no overshoot and a rise time of ln 9 x 50 ns.
test deck-7.12 {step lines in ngspice, one pole} -body {
    set deck "[string map [list @DRIVE@ [deck::stepDrive] @GM@ 20u] [readCase deck_rc.cir]]\n.control\n[deck::stepLines 1.8]\n.endc\n.end"
    set step [deck::stepFigures [tonic::spice::run $deck -dir [file join $scratch step_rc]]]
    list [within 0 0.05 [dict get $step overshoot]] [within 109.86 1.0 [expr {[dict get $step rise] * 1e9}]] \
        [deck::stepFinal [dict get $step final] 20e-6 rc 0.001]
} -result {1 1 {}}

# Damping of 0.5 overshoots by 16.30 %.
test deck-7.13 {step lines in ngspice, second order} -body {
    set deck "[string map [list @DRIVE@ [deck::stepDrive]] [readCase deck_rlc.cir]]\n.control\n[deck::stepLines 1.8]\n.endc\n.end"
    set step [deck::stepFigures [tonic::spice::run $deck -dir [file join $scratch step_rlc]]]
    list [within 16.30 0.3 [dict get $step overshoot]] [deck::stepFinal [dict get $step final] 20e-6 rlc 0.001]
} -result {1 {}}

# ------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------

set sineFigures {sine_in_rise 2e-6 sine_in_fall 2.5e-6 sine_out_rise 2.05e-6 sine_out_fall 2.55e-6}

test deck-8.1 {lag from the crossings} -body {
    format %.2f [deck::sineLag $sineFigures]
} -result 18.00

test deck-8.2 {an offset that moves the crossings apart drops out} -body {
    format %.2f [deck::sineLag [dict replace $sineFigures sine_out_rise 2.04e-6 sine_out_fall 2.56e-6]]
} -result 18.00

test deck-8.3 {a missing crossing fails} -body {
    deck::sineLag [dict remove $sineFigures sine_in_fall]
} -returnCodes error -result {sine: sine_in_fall is missing}

test deck-8.4 {a garbled crossing fails} -body {
    deck::sineLag [dict replace $sineFigures sine_out_rise 2.05u]
} -returnCodes error -result {sine: sine_out_rise: "2.05u" is not a number}

# atan(2 pi x 1 MHz x 50 ns) is 17.44 degrees.
test deck-8.5 {sine lines in ngspice, one pole} -body {
    set deck "[string map [list @DRIVE@ [deck::sineDrive] @GM@ 20u] [readCase deck_rc.cir]]\n.control\n[deck::sineLines 1.8]\n.endc\n.end"
    within 17.44 0.1 [deck::sineLag [tonic::spice::run $deck -dir [file join $scratch sine_rc]]]
} -result 1

test deck-8.6 {sine lines in ngspice, swapped sign} -body {
    set deck "[string map [list @DRIVE@ [deck::sineDrive] @GM@ -20u] [readCase deck_rc.cir]]\n.control\n[deck::sineLines 1.8]\n.endc\n.end"
    within -162.56 0.1 [deck::sineLag [tonic::spice::run $deck -dir [file join $scratch sine_swapped]]]
} -result 1

test deck-8.7 {lags 2 degrees apart pass} -body {
    deck::lagAgrees 20.0 18.0 tt 2
} -result {}

test deck-8.8 {lags just over 2 degrees apart fail} -body {
    deck::lagAgrees 20.0 17.9 tt 2
} -returnCodes error -result {Gm lags 20.00 degrees at 1 MHz in .ac and 17.90 by the sine at tt, more than 2 apart}

test deck-8.9 {a swapped sign fails} -body {
    deck::lagAgrees 20.0 -160.0 tt 2
} -returnCodes error -match glob -result {Gm lags 20.00 degrees*}

test deck-8.10 {a missing lag fails} -body {
    deck::lagAgrees 20.0 {} tt 2
} -returnCodes error -result {Gm lag: "" is not a number}

test deck-8.11 {a garbled lag fails} -body {
    deck::lagAgrees 2O.0 18 tt 2
} -returnCodes error -result {Gm lag: "2O.0" is not a number}

# ------------------------------------------------------------------------
# Rise time against a second-order loop
# ------------------------------------------------------------------------

test deck-9.8 {rise times just inside a factor of 1.5 pass} -body {
    list [deck::riseAgrees 89.9e-9 60e-9 ss_cold 1.5] [deck::riseAgrees 40.1e-9 60e-9 ss_cold 1.5]
} -result {{} {}}

test deck-9.9 {rise times just over a factor of 1.5 apart fail} -body {
    deck::riseAgrees 91e-9 60e-9 ss_cold 1.5
} -returnCodes error -result {step at ss_cold rises in 91.0 ns, a second-order loop with its unity gain and phase margin in 60.0 ns}

test deck-9.10 {a rise time half the loop's fails} -body {
    deck::riseAgrees 30e-9 60e-9 ss_cold 1.5
} -returnCodes error -match glob -result {step at ss_cold rises in 30.0 ns*}

test deck-9.11 {a missing rise time fails} -body {
    deck::riseAgrees 60e-9 {} ss_cold 1.5
} -returnCodes error -result {rise time: "" is not a number}

test deck-9.12 {a garbled rise time fails} -body {
    deck::riseAgrees 6Oe-9 60e-9 ss_cold 1.5
} -returnCodes error -result {rise time: "6Oe-9" is not a number}

# ------------------------------------------------------------------------
# Headroom at the trimmed code
# ------------------------------------------------------------------------

# VDS and VDSAT of M1 and MC2 at the six range points, MC2's margin
# least at point WORST
proc headroomFigures {worst} {
    set figures {}
    for {set k 1} {$k <= 6} {incr k} {
        dict set figures vds_m1_trim$k 0.30
        dict set figures vdsat_m1_trim$k 0.05
        dict set figures vds_mc2_trim$k [expr {$k == $worst ? 0.09 : 0.20}]
        dict set figures vdsat_mc2_trim$k 0.05
    }
    return $figures
}

proc rounded {headroom} {
    dict map {device entry} $headroom {
        lreplace $entry 0 0 [format %.3f [lindex $entry 0]]
    }
}

test deck-10.1 {least margin of each device, at the last point} -body {
    rounded [deck::headroom [headroomFigures 6] {M1 MC2}]
} -result {M1 {0.250 0.35 0.60} MC2 {0.040 0.62 0.70}}

test deck-10.2 {least margin of each device, at the first point} -body {
    rounded [deck::headroom [headroomFigures 1] {M1 MC2}]
} -result {M1 {0.250 0.35 0.60} MC2 {0.040 0.35 0.60}}

test deck-10.3 {a missing VDSAT fails} -body {
    deck::headroom [dict remove [headroomFigures 6] vdsat_mc2_trim3] {M1 MC2}
} -returnCodes error -result {headroom: vdsat_mc2_trim3 is missing}

test deck-10.4 {a garbled VDS fails} -body {
    deck::headroom [dict replace [headroomFigures 6] vds_m1_trim2 0,3] {M1 MC2}
} -returnCodes error -result {headroom: vds_m1_trim2: "0,3" is not a number}

test deck-10.5 {a device just under 50 mV fails, named with its point} -body {
    deck::saturation {M1 {0.25 0.35 0.60} MC2 {0.0499 0.65 0.70}} ff_hot 0.05
} -returnCodes error -result {MC2 at ff_hot keeps 49.9 mV above VDSAT with the output at 0.65 V and the input common mode at 0.70 V, 50 mV needed}

test deck-10.6 {a device just over 50 mV passes} -body {
    deck::saturation {M1 {0.25 0.35 0.60} MC2 {0.0501 0.65 0.70}} ff_hot 0.05
} -result {}

test deck-10.7 {every device under the limit is named} -body {
    llength [split [lindex [list [catch {
        deck::saturation {M1 {0.01 0.35 0.60} MC2 {-0.02 0.65 0.70}} ss_hot 0.05
    } message] $message] 1] \n]
} -result 2

test deck-10.8 {a missing margin fails} -body {
    deck::saturation {M1 {{} 0.35 0.60}} tt 0.05
} -returnCodes error -result {headroom of M1: "" is not a number}

test deck-10.9 {a garbled margin fails} -body {
    deck::saturation {M1 {O.1 0.35 0.60}} tt 0.05
} -returnCodes error -result {headroom of M1: "O.1" is not a number}

# ------------------------------------------------------------------------
# Open list
# ------------------------------------------------------------------------

test deck-11.1 {a row on the open list is found} -body {
    deck::pending [file join $root tests cases deck_pending.txt] vct_sky130:spec:cmrr
} -result 1

test deck-11.2 {a row named only inside a reason is not found} -body {
    deck::pending [file join $root tests cases deck_pending.txt] tonic:check:wells
} -result 0

test deck-11.3 {a commented row is not found} -body {
    deck::pending [file join $root tests cases deck_pending.txt] tonic:check:latchup
} -result 0

test deck-11.4 {a missing open list fails} -body {
    deck::pending [file join $root tests cases no_such_pending.txt] vct_sky130:spec:cmrr
} -returnCodes error -match glob -result {open list * not found}

cleanupTests

# ------------------------------------------------------------------------
# deck.tcl    Circuit text, figures and limits of the VCT benches
# ------------------------------------------------------------------------

namespace eval deck {
    variable here [file dirname [file normalize [info script]]]

    # The constant-gm bias also has a dead operating point. These values
    # start the schematic's operating point on the live one.
    variable live {.nodeset v(xdut.vc2r)=1.4 v(xdut.p1)=0.9 v(xdut.n1)=0.6 v(xdut.s1)=0.9 v(xdut.s2)=0.9 v(xdut.sr)=0.9 v(xdut.x1)=1.3 v(xdut.x2)=1.3}

    # code of the operating point that seeds the extracted runs
    variable seedcode 8

    # Operating points behind Gm are solved to a tighter tolerance than
    # ngspice's reltol of 1e-3, at which Gm moved by 2e-4 with the path
    # that Newton took from the nodeset, enough to swap the trimmed code
    # at a near tie. It costs about one iteration. Transients keep the
    # default.
    variable newton {option reltol=1e-5}
    variable transient {option reltol=1e-3}

    # ends of the input common-mode range
    variable vcmrange {0.60 0.70}

    # held output voltages, the nominal one for every single-point run
    variable outputs {0.35 0.485 0.62}
    variable vout    0.485

    # Frequencies of Gm's phase by tag, the lag of each read against 1 Hz
    variable frequencies {1hz 1 1meg 1e6 2meg 2e6}

    # Differential step of the sizing report's transient, and the small
    # sine that reads Gm's phase a second way
    variable step          20e-3
    variable stepStart     100e-9
    variable stepEdge      1e-9
    variable stepStop      0.8e-6
    variable sine          5e-3
    variable sineFrequency 1e6
    variable sineSettle    2

    # Print steps of the 1 us and 1 ms supply ramps, which also bound
    # ngspice's own step. They stay this short because a 20 us step on the
    # 1 ms ramp ended at ss_cold with the bias resistor at -26 mV, a false
    # solution, on signoff's full extraction.
    variable faststep 0.5u
    variable slowstep 5u
}

# A control script or circuit of this folder, with its Newton lines
proc deck::read {name} {
    variable here
    variable newton
    variable transient
    string map [list @NEWTON@ $newton @TRANSIENT@ $transient] [readFile [file join $here $name]]
}

proc deck::readFile {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Testbench circuit around the cell, from vct.cir. DRIVE is a transient
# waveform of the differential input, such as pwl(...).
proc deck::circuit {header netlist vcm sizes nodeset {drive ""}} {
    variable vout
    string map [list \
        @HEADER@  $header \
        @VCM@     $vcm \
        @VOUT@    $vout \
        @DRIVE@   $drive \
        @NETLIST@ $netlist \
        @NODESET@ $nodeset \
        @RUNIT@   [unit $sizes]] [read vct.cir]
}

# one unit of the trim string, sized as the netlist sizes RS1
proc deck::unit {sizes} {
    set model [tonic::kitfact trim_resistor]
    set symbol [string map {sky130_fd_pr__ ""} $model]
    set line $model
    foreach {key value} [tonic::emit::size $sizes RS1 $symbol] {
        append line " $key=$value"
    }
    return $line
}

# Codes that a table run solved again by source stepping, and the option
# line that makes a later deck solve CODE the same way.
proc deck::opmode {figures code} {
    if {![dict exists $figures code]} {
        return ""
    }
    set retried [lmap value [dict get $figures code] {expr {int(round($value))}}]
    if {$code in $retried} {
        return "option noopiter gminsteps=0"
    }
    return ""
}

# ------------------------------------------------------------------------
# Trimmed code
# ------------------------------------------------------------------------

# Operating point, Gm at three common modes, CMRR, the port capacitances
# and the start-up ramps at CODE, run from vct_point.ctl in DIR. NETS are
# the inner nets that must lie within the supply where each ramp's bias
# is read. PORTS 0 leaves out CMRR and the capacitances, whose 14
# operating points take about two minutes on signoff's full extraction.
proc deck::point {circuit units vcm code vdd opmode nets dir {ports 1}} {
    variable vcmrange
    variable faststep
    variable slowstep
    set map [list @UNITS@ $units @VCM@ $vcm @VCMLO@ [lindex $vcmrange 0] \
        @VCMHI@ [lindex $vcmrange 1] @BITS@ [bits $code $vdd] \
        @PORTS@ [expr {$ports ? [portLines $vcm] : ""}] \
        @FASTSTEP@ $faststep @SLOWSTEP@ $slowstep \
        @FASTRETRY@ [Shorter $faststep] @SLOWRETRY@ [Shorter $slowstep] \
        @FASTCHECK@ [inside $nets $vdd {40u 99u}] @SLOWCHECK@ [inside $nets $vdd {1.03m}] \
        @OPMODE@ $opmode]
    set expect {idd istring bias gm gm_cmlo gm_cmhi bias_fast bias_enable bias_slow ramp_retries}
    if {$ports} {
        lappend expect cin cout
        for {set k 1} {$k <= [llength [rangePoints]]} {incr k} {
            lappend expect gdm_$k gcm_$k
        }
    }
    tonic::spice::run "$circuit\n[string map $map [read vct_point.ctl]]" -dir $dir -expect $expect
}

# A step ten times shorter, in the unit given
proc deck::Shorter {step} {
    if {![regexp {^([0-9.]+)([a-z]*)$} $step -> number unit]} {
        return -code error "step $step is not a number and a unit"
    }
    return [expr {$number / 10.0}]$unit
}

# Control lines that count, as the vector outside, the nets of NETS that
# lie more than 0.1 V outside 0 to VDD at the transient times TIMES.
proc deck::inside {nets vdd times} {
    if {![llength $nets]} {
        return -code error "no net to hold within the supply"
    }
    set top [format %.6g [expr {$vdd + 0.1}]]
    set lines {{let outside = 0}}
    set k 0
    foreach time $times {
        incr k
        lappend lines "let at$k = floor(length(time) - mean(time ge $time) * length(time) + 0.5)"
        foreach net $nets {
            set value "v(xdut.$net)\[at$k\]"
            lappend lines "let outside = outside + ($value gt $top) + ($value lt -0.1)"
        }
    }
    join $lines \n
}

# inner nets of a .nodeset written by seed, the free ones last
proc deck::nets {nodeset} {
    set nets [dict keys [values $nodeset]]
    if {[regexp -line {^\* left free, set by the trim code: (.*)$} $nodeset -> free]} {
        lappend nets {*}$free
    }
    return $nets
}

# Start-up in percent of the operating point's bias, judged by the case
# farthest from it.
proc deck::startup {point} {
    set bias [dict get $point bias]
    if {$bias <= 0} {
        return -code error "bias resistor voltage $bias at the operating point"
    }
    set ratios {}
    foreach name {bias_fast bias_enable bias_slow} {
        lappend ratios [expr {100.0 * [dict get $point $name] / $bias}]
    }
    tonic::farthest 100 $ratios
}

# ------------------------------------------------------------------------
# Common-mode rejection and port capacitance
# ------------------------------------------------------------------------

# held output and input common mode over both ranges, in print order
proc deck::rangePoints {} {
    variable outputs
    variable vcmrange
    set points {}
    foreach vout $outputs {
        foreach vcm $vcmrange {
            lappend points [list $vout $vcm]
        }
    }
    return $points
}

# Control lines that print, for each point k, Gm to a differential input
# (gdm_k) and to the input common mode (gcm_k) at 1 kHz.
proc deck::cmrrLines {} {
    set lines {}
    set k 0
    foreach point [rangePoints] {
        lassign $point vout vcm
        incr k
        lappend lines "alter Vo dc = $vout" "alter Vcm dc = $vcm" \
            "ac lin 1 1e3 1e3" "let gdm_$k = mag(i(vo))" "print gdm_$k" \
            "alter @vid\[acmag\]=0" "alter @vcm\[acmag\]=1" \
            "ac lin 1 1e3 1e3" "let gcm_$k = mag(i(vo))" "print gcm_$k" \
            "alter @vcm\[acmag\]=0" "alter @vid\[acmag\]=1"
    }
    join $lines \n
}

# CMRR lines, then the capacitance at inp and at out at 10 kHz, each port
# driven alone through its 0 V source, with the output nominal and the
# input common mode at VCM
proc deck::portLines {vcm} {
    variable vout
    set lines [list [cmrrLines] "alter Vo dc = $vout" "alter Vcm dc = $vcm" "alter @vid\[acmag\]=0"]
    foreach {name source} {cin vinp cout vo} {
        lappend lines "alter @$source\[acmag\]=1" "ac lin 1 1e4 1e4" \
            "let $name = -imag(i($source)) / (2 * pi * 1e4)" "print $name" \
            "alter @$source\[acmag\]=0"
    }
    lappend lines "alter @vid\[acmag\]=1"
    join $lines \n
}

# Least CMRR over the points of FIGURES, as {dB output common-mode}
proc deck::cmrr {figures} {
    set entries {}
    set k 0
    foreach point [rangePoints] {
        incr k
        set gains {}
        foreach name [list gdm_$k gcm_$k] {
            if {![dict exists $figures $name]} {
                return -code error "CMRR: $name is missing"
            }
            set value [dict get $figures $name]
            if {![tonic::isnumber $value] || $value <= 0} {
                return -code error "CMRR: $name is \"$value\", not a positive number"
            }
            lappend gains $value
        }
        lassign $gains differential common
        lappend entries [list [expr {20.0 * log10($differential / $common)}] {*}$point]
    }
    least $entries
}

# capacitance NAME of FIGURES in pF
proc deck::capacitance {figures name} {
    if {![dict exists $figures $name]} {
        return -code error "capacitance $name is missing"
    }
    set value [dict get $figures $name]
    if {![tonic::isnumber $value] || $value <= 0} {
        return -code error "capacitance $name is \"$value\", not a positive number"
    }
    expr {$value * 1e12}
}

# The entry of ENTRIES whose first element is least, the first on a tie.
proc deck::least {entries} {
    if {![llength $entries]} {
        return -code error "no value to compare"
    }
    set worst {}
    foreach entry $entries {
        set value [lindex $entry 0]
        tonic::numbers "value" $value
        if {![llength $worst] || $value < [lindex $worst 0]} {
            set worst $entry
        }
    }
    return $worst
}

# Values of NAMES in FIGURES, each of which must be there and a number.
# LABEL starts every error.
proc deck::require {figures label names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "$label: $name is missing"
        }
        tonic::numbers "$label: $name" [dict get $figures $name]
        lappend values [dict get $figures $name]
    }
    return $values
}

# ------------------------------------------------------------------------
# Gm over frequency and in time
# ------------------------------------------------------------------------

# Control lines that print Gm's real and imaginary part at each of the
# frequencies, as gm_re_TAG and gm_im_TAG
proc deck::phaseLines {} {
    variable frequencies
    set lines {}
    foreach {tag frequency} $frequencies {
        lappend lines "ac lin 1 $frequency $frequency" \
            "let gm_re_$tag = real(i(vo))" "print gm_re_$tag" \
            "let gm_im_$tag = imag(i(vo))" "print gm_im_$tag"
    }
    join $lines \n
}

# Phase of Gm at TAG behind its phase at 1 Hz, in degrees from -180 to 180
proc deck::lag {figures tag} {
    set phases {}
    foreach at [list 1hz $tag] {
        lassign [require $figures "Gm phase" [list gm_re_$at gm_im_$at]] real imaginary
        if {$real == 0 && $imaginary == 0} {
            return -code error "Gm phase: Gm is zero at $at"
        }
        lappend phases [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    }
    wrap [expr {[lindex $phases 0] - [lindex $phases 1]}]
}

proc deck::wrap {degrees} {
    set degrees [expr {fmod($degrees, 360.0)}]
    if {$degrees > 180.0} {
        set degrees [expr {$degrees - 360.0}]
    } elseif {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# The supply and enable sources ramp in the bench's own transients, so a
# transient from the operating point first holds both at VDD.
proc deck::steady {vdd} {
    join [list "alter @vdd\[pwl\] = \[ 0 $vdd 1 $vdd \]" \
        "alter @ven\[pwl\] = \[ 0 $vdd 1 $vdd \]"] \n
}

# waveform of the differential input for the step
proc deck::stepDrive {} {
    variable step
    variable stepStart
    variable stepEdge
    format "pwl(0 0 %g 0 %g %g)" $stepStart [expr {$stepStart + $stepEdge}] $step
}

# Control lines of the step from the operating point. The output current
# is taken from its value before the step and scaled by its final value,
# which is printed as step_final in A.
proc deck::stepLines {vdd} {
    variable stepStop
    variable newton
    variable transient
    join [list $transient [steady $vdd] \
        "tran 1n [format %g $stepStop] 0 2n" \
        "let rise = i(vo) - i(vo)\[0\]" \
        "let step_final = rise\[length(rise) - 1\]" \
        "let ratio = rise / step_final" \
        "print step_final" \
        "meas tran step_peak max ratio" \
        "meas tran step_t10 when ratio=0.1 cross=1" \
        "meas tran step_t90 when ratio=0.9 cross=1" $newton] \n
}

# Overshoot in percent of the final value, 10-90 % rise time and final
# output current of the step
proc deck::stepFigures {figures} {
    lassign [require $figures step {step_final step_peak step_t10 step_t90}] final peak t10 t90
    set rise [expr {$t90 - $t10}]
    if {$rise <= 0} {
        return -code error "step: 90 % reached before 10 %"
    }
    dict create overshoot [expr {100.0 * ($peak - 1.0)}] rise $rise final $final
}

proc deck::sineDrive {} {
    variable sine
    variable sineFrequency
    return "sin(0 $sine $sineFrequency)"
}

# Control lines of the sine from the operating point, whose input
# falls through zero after sineSettle - 0.5 periods and rises after
# sineSettle periods, by when the start has died away. Each output
# crossing is the first after its input crossing, so a swapped sign
# reads half a period late.
proc deck::sineLines {vdd} {
    variable sineFrequency
    variable sineSettle
    variable newton
    variable transient
    set period [expr {1.0 / $sineFrequency}]
    set fall [expr {($sineSettle - 0.5) * $period}]
    set rise [expr {$sineSettle * $period}]
    set step [format %.6g [expr {$period / 125}]]
    join [list $transient [steady $vdd] \
        "tran $step [format %.6g [expr {($sineSettle + 0.8) * $period}]] 0 $step" \
        "let output = i(vo) - i(vo)\[0\]" \
        "meas tran sine_in_fall when v(id)=0 fall=1 td=[format %.6g [expr {$fall - 0.05 * $period}]]" \
        "meas tran sine_in_rise when v(id)=0 rise=1 td=[format %.6g [expr {$rise - 0.05 * $period}]]" \
        "meas tran sine_out_fall when output=0 fall=1 td=[format %.6g $fall]" \
        "meas tran sine_out_rise when output=0 rise=1 td=[format %.6g $rise]" $newton] \n
}

# Lag of the output current behind the sine in degrees, from the mean of
# the rising and falling crossings, so that an offset of the current
# drops out
proc deck::sineLag {figures} {
    variable sineFrequency
    lassign [require $figures sine {sine_in_rise sine_in_fall sine_out_rise sine_out_fall}] \
        inRise inFall outRise outFall
    set delay [expr {(($outRise - $inRise) + ($outFall - $inFall)) / 2.0}]
    wrap [expr {360.0 * $delay * $sineFrequency}]
}

# resistor units in the trim string
proc deck::units {sizes} {
    tcl::mathop::+ {*}[tonic::sizes::of $sizes string]
}

# alter lines that set the trim code
proc deck::bits {code vdd} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alter V$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    join $lines \n
}

# ------------------------------------------------------------------------
# Starting point of the extracted netlist
# ------------------------------------------------------------------------

# With wire resistance the extracted netlist has about 2400 equations,
# and its operating point from zero takes some 400 Newton iterations at
# about 20 ms each. Started from the schematic's operating point at the
# same corner it takes some 30, so every extracted run gets a .nodeset on
# each net that both netlists hold.
proc deck::seed {header netlist vcm sizes vdd dir} {
    variable live
    variable seedcode

    set schematic [file join [::tonic::root] build xschem vct.spice]
    if {![file readable $schematic]} {
        return -code error "schematic netlist $schematic not found, run make build"
    }
    set drawn [readFile $netlist]
    set sheet [readFile $schematic]
    set ports [tonic::extracted::ports $sheet vct]
    set nets {}
    set extracted [tonic::extracted::nets $drawn vct]
    foreach net [tonic::extracted::nets $sheet vct] {
        if {$net ni $ports && $net in $extracted} {
            lappend nets $net
        }
    }
    if {![llength $nets]} {
        return -code error "no inner net of the schematic is in $netlist"
    }

    # Direct Newton from the live guess first, so that a cell without its
    # start-up device is still seeded live and judged by its ramps. Source
    # stepping second, for a false point outside the supply. The same run
    # solves the code with every bit flipped, to find the trim logic.
    set flipped [expr {$seedcode ^ 15}]
    set guess [nodeset [tonic::extracted::spread $sheet vct [values $live]]]
    foreach {attempt mode} {1 {} 2 {option noopiter gminsteps=0}} {
        set lines [list .control {set num_threads=1} {option noacct} $mode [bits $seedcode $vdd] op]
        foreach net $nets {
            lappend lines "print v(xdut.$net)"
        }
        lappend lines [bits $flipped $vdd] op
        set k 0
        foreach net $nets {
            incr k
            lappend lines "let flipped$k = v(xdut.$net)" "print flipped$k"
        }
        lappend lines .endc .end
        set deck "[circuit $header $schematic $vcm $sizes $guess]\n[join $lines \n]"
        set expect [lmap net $nets {string cat v(xdut. [string tolower $net] )}]
        for {set k 1} {$k <= [llength $nets]} {incr k} {
            lappend expect flipped$k
        }
        set figures [tonic::spice::run $deck -dir [file join $dir $attempt] -expect $expect]

        set seeds {}
        set others {}
        set outside {}
        set k 0
        foreach net $nets {
            incr k
            set value [dict get $figures v(xdut.[string tolower $net])]
            if {$value < -0.1 || $value > $vdd + 0.1} {
                set outside "$net at $value V"
            }
            dict set seeds $net $value
            dict set others $net [dict get $figures flipped$k]
        }
        if {$outside eq ""} {
            break
        }
    }
    if {$outside ne ""} {
        return -code error "seed operating point has $outside, outside the supply, both ways"
    }

    set logic [logic $seeds $others $vdd]
    nodeset [dict remove $seeds {*}$logic] $logic
}

# Nets of the trim logic: those that move by more than half the supply
# between two codes whose every bit differs. A .nodeset that holds them
# at the seed code's levels makes each later code of a run fight its own
# logic, and the extracted netlist then took up to 790 Newton
# iterations a code, most with gmin stepping, against about 12 without
# them.
proc deck::logic {seeds others vdd} {
    tonic::numbers "supply" $vdd
    if {[lsort [dict keys $seeds]] ne [lsort [dict keys $others]]} {
        return -code error "the two codes' operating points hold different nets:\
            [lsort [dict keys $seeds]] and [lsort [dict keys $others]]"
    }
    set nets {}
    dict for {net value} $seeds {
        set other [dict get $others $net]
        tonic::numbers "voltage of $net" $value $other
        if {abs($value - $other) > $vdd / 2.0} {
            lappend nets $net
        }
    }
    return $nets
}

# The schematic's guess is spread along its resistor chains, because an
# operating point that starts with a short res_xhigh_po unit's ends volts
# apart can end on a false solution with tens of volts across one unit.
proc deck::values {nodeset} {
    set values {}
    foreach {- net value} [regexp -all -inline {v\(xdut\.([^)]+)\)=(\S+)} $nodeset] {
        dict set values $net $value
    }
    return $values
}

# .nodeset of VALUES. The nets of FREE are named in a comment line, so
# that the checks of every inner net still find them.
proc deck::nodeset {values {free {}}} {
    set words {}
    dict for {net value} $values {
        lappend words "v(xdut.$net)=$value"
    }
    set text ".nodeset"
    for {set k 0} {$k < [llength $words]} {incr k 6} {
        append text "\n+ [join [lrange $words $k $k+5]]"
    }
    if {[llength $free]} {
        append text "\n* left free, set by the trim code: [join $free]"
    }
    return $text
}

# ------------------------------------------------------------------------
# Loop gain of the source regulation
# ------------------------------------------------------------------------

# Both columns' loops are broken at once in a copy of NETLIST written to
# DIR: the gates of SHUNTS1, the fingers of column 1's shunt, go onto one
# probe and those of SHUNTS2 onto another. Returns, for the antiphase
# (dm) and in-phase (cm) modes, the loop gain at 1 kHz in dB, the
# unity-gain frequency and the phase margin.
proc deck::loop {header netlist vcm sizes nodeset shunts1 shunts2 code vdd opmode dir} {
    file mkdir $dir
    lassign [tonic::extracted::breakGates [readFile $netlist] vct \
        [list loopgate1 $shunts1 loopgate2 $shunts2]] text drivers
    set broken [file join $dir vct_loop.spice]
    set channel [open $broken w]
    puts $channel $text
    close $channel

    set map [list @OPMODE@ $opmode @BITS@ [bits $code $vdd] \
        @DRIVER1@ [string tolower [lindex $drivers 0]] @DRIVER2@ [string tolower [lindex $drivers 1]]]
    set deck "[circuit $header $broken $vcm $sizes $nodeset]\n[string map $map [read vct_loop.ctl]]"
    margins [tonic::spice::run $deck -dir $dir \
        -expect {dm_dc_db dm_fu dm_phase cm_dc_db cm_fu cm_phase}]
}

# The loop figures of both modes with the phase margin of each added as
# dm_pm and cm_pm
proc deck::margins {figures} {
    foreach mode {dm cm} {
        require $figures loop [list ${mode}_dc_db ${mode}_fu ${mode}_phase]
        if {[dict get $figures ${mode}_fu] <= 0} {
            return -code error "loop: ${mode}_fu is [dict get $figures ${mode}_fu], not a frequency"
        }
        dict set figures ${mode}_pm [expr {180.0 + [dict get $figures ${mode}_phase]}]
    }
    return $figures
}

# ------------------------------------------------------------------------
# Headroom at the trimmed code
# ------------------------------------------------------------------------

# Least VDS less VDSAT of each of DEVICES over the range points, printed
# as vds_DEVICE_trimK and vdsat_DEVICE_trimK, as a dict of each device to
# {margin output common-mode}
proc deck::headroom {figures devices} {
    set result {}
    foreach device $devices {
        set entries {}
        set k 0
        foreach point [rangePoints] {
            incr k
            set tag [string tolower $device]_trim$k
            lassign [require $figures headroom [list vds_$tag vdsat_$tag]] vds vdsat
            lappend entries [list [expr {$vds - $vdsat}] {*}$point]
        }
        dict set result $device [least $entries]
    }
    return $result
}

# ------------------------------------------------------------------------
# Limits and cross-checks
# ------------------------------------------------------------------------

# Every device of HEADROOM, from headroom, with less than LIMIT V above
# VDSAT at CORNER fails, each named.
proc deck::saturation {headroom corner limit} {
    set misses {}
    dict for {device entry} $headroom {
        lassign $entry margin vout vcm
        tonic::numbers "headroom of $device" $margin
        if {$margin < $limit} {
            lappend misses [format "%s at %s keeps %.1f mV above VDSAT with the output at %s V and the input common mode at %s V, %.0f mV needed" \
                $device $corner [expr {$margin * 1e3}] $vout $vcm [expr {$limit * 1e3}]]
        }
    }
    if {[llength $misses]} {
        return -code error [join $misses "\n"]
    }
}

# Both modes of LOOP, from margins, must keep LIMIT degrees of phase.
proc deck::phaseMargins {loop corner limit} {
    set misses {}
    foreach mode {dm cm} label {antiphase "in phase"} {
        if {![dict exists $loop ${mode}_pm]} {
            return -code error "loop: ${mode}_pm is missing"
        }
        set margin [dict get $loop ${mode}_pm]
        tonic::numbers "loop: ${mode}_pm" $margin
        if {$margin < $limit} {
            lappend misses [format "phase margin %.1f degrees %s at %s, at least %g needed" \
                $margin $label $corner $limit]
        }
    }
    if {[llength $misses]} {
        return -code error [join $misses "\n"]
    }
}

# The step's final current must lie within the fraction LIMIT of Gm
# times the step.
proc deck::stepFinal {final gm corner limit} {
    variable step
    tonic::numbers "step: final current and Gm" $final $gm
    set expected [expr {$gm * $step}]
    if {$expected == 0 || abs($final / $expected - 1.0) > $limit} {
        return -code error [format "step at %s ends at %.4g A, Gm x %g V gives %.4g A, more than %g %% apart" \
            $corner $final $step $expected [expr {100.0 * $limit}]]
    }
}

# Gm's lag from .ac and from the sine must agree within LIMIT degrees.
proc deck::lagAgrees {ac sine corner limit} {
    tonic::numbers "Gm lag" $ac $sine
    if {abs([wrap [expr {$ac - $sine}]]) > $limit} {
        return -code error [format "Gm lags %.2f degrees at 1 MHz in .ac and %.2f by the sine at %s, more than %g apart" \
            $ac $sine $corner $limit]
    }
}

# The step's rise time must lie within a factor RATIO of the second-order
# loop's.
proc deck::riseAgrees {measured predicted corner ratio} {
    tonic::numbers "rise time" $measured $predicted
    if {$measured <= 0 || $predicted <= 0 || $measured > $ratio * $predicted || $predicted > $ratio * $measured} {
        return -code error [format "step at %s rises in %.1f ns, a second-order loop with its unity gain and phase margin in %.1f ns" \
            $corner [expr {$measured * 1e9}] [expr {$predicted * 1e9}]]
    }
}

# Whether the open list at PATH holds a row named KEY
proc deck::pending {path key} {
    if {![file readable $path]} {
        return -code error "open list $path not found"
    }
    foreach line [split [readFile $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[lindex [split $line] 0] eq $key} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------
# sizing.tcl    SKY130 VCT headroom and current budget report
# ------------------------------------------------------------------------

# tclsh benches/sizing.tcl ?-jobs N? check NETLIST REPORT
# tclsh benches/sizing.tcl ?-jobs N? study NETLIST FULL REPORT
#
# NETLIST is the cell as sign-off simulates it (build/pex/vct.spice), and
# FULL is signoff's own extraction of the same layout with the supply
# meshes, which section 8 compares with it. REPORT is the .rst written.
# The check runs every corner of the locked limits file and writes
# sections 1 to 5, whose limits fail CI. The study adds the trim steps
# over temperature, the hand window, the comparison with FULL and the
# spread budget. The runs are split into tasks, each a child tclsh given
# -task, N at a time.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require tonic
tonic::kit sky130A
source [file join $here deck.tcl]
source [file join $here report.tcl]

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

# figures in the report's units
proc us {value} {format %.2f [expr {$value * 1e6}]}
proc ua {value} {format %.2f [expr {$value * 1e6}]}
proc mv {value} {format %.0f [expr {$value * 1e3}]}

set usage "usage: tclsh benches/sizing.tcl ?-jobs N? check NETLIST REPORT\n\
       tclsh benches/sizing.tcl ?-jobs N? study NETLIST FULL REPORT"
set jobs 2
set task {}
set words {}
for {set k 0} {$k < $argc} {incr k} {
    set word [lindex $argv $k]
    if {$word eq "-jobs"} {
        set jobs [lindex $argv [incr k]]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            fail "-jobs takes a count of one or more, not \"$jobs\""
        }
    } elseif {$word eq "-task"} {
        set task [lrange $argv [expr {$k + 1}] [expr {$k + 2}]]
        incr k 2
    } elseif {[string index $word 0] eq "-"} {
        fail "unknown option $word\n$usage"
    } else {
        lappend words $word
    }
}
if {[llength $task] == 2} {
    if {[llength $words] != 2} {
        fail "usage: tclsh benches/sizing.tcl -task KIND NAME NETLIST RESULT"
    }
    lassign $words netlist result
} elseif {[llength $task] == 0 && [lindex $words 0] eq "check" && [llength $words] == 3} {
    set study 0
    lassign $words - netlist report
    set report [file normalize $report]
} elseif {[llength $task] == 0 && [lindex $words 0] eq "study" && [llength $words] == 4} {
    set study 1
    lassign $words - netlist full report
    set full [file normalize $full]
    set report [file normalize $report]
} else {
    fail $usage
}
set netlist [file normalize $netlist]

set target     20e-6
set vcm        0.65
set vcmrange   $deck::vcmrange
set outputs    $deck::outputs
set margin     0.05
set leastPhase 60
set stepAgree  0.05
set columns    {M1 M2 MC1 MC2 M3 M4 M5 M6 MC5 MC6 MSH1 MSH2 MB1 MB2}

# The column's saturation serves CMRR, so a device out of it is open
# while the open list holds the cmrr row.
set headroomRow vct_sky130:spec:cmrr

# Transients at the trimmed code: the step at two corners, and at tt the
# sine that reads Gm's phase at 1 MHz a second way
set stepCorners {ss_cold ff_hot}
set sineCorner  tt

# cross-checks, the step's at its first corner
set lagAgree       2.0
set riseRatio      1.5

# Supply groups, by the devices whose channel ends on vdd
set groups {
    columns    {MB1 MB2 MSH1 MSH2}
    bias       {MP1 MP2}
    replica    {MPR MPS}
    reference  {MF}
    startup    {MS1}
    logic      {MPE MIP MTP* MXO*}
    capacitors {MGC}
}

# ------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------

set sizes [tonic::sizes::read [tonic::sizes::path vct]]
proc sizes {key} {tonic::sizes::of $::sizes $key}
source [file join $root xschem sky130A vct.net.tcl]

set units [deck::units $sizes]

# Devices of NETLIST matched to the net table, with the nodes that each
# extracted device touches
proc cell {netlist} {
    if {![file readable $netlist]} {
        fail "netlist $netlist not found"
    }
    if {[catch {
        set extracted [tonic::extracted::devices [deck::readFile $netlist] vct]
        set ::drawn [tonic::extracted::match $extracted $::devices]
    } message]} {
        fail $message
    }
    set ::terminals {}
    foreach device $extracted {
        dict set ::terminals [lindex $device 0] [lindex $device 3]
    }
}

set table {}
foreach device $devices {
    dict set table [lindex $device 0] $device
}

# ngspice name of an extracted transistor inside Xdut. Figure names
# come back in lower case, so they are made in lower case.
proc probe {instance name} {
    set model sky130_fd_pr__[lindex [dict get $::table $name] 1]
    return "@m.xdut.[string tolower $instance].m$model"
}

# Every device with its channel on vdd must be in one supply group.
set budget {}
foreach device $devices {
    lassign $device name symbol pins
    if {![string match *fet_* $symbol]} {
        continue
    }
    if {[dict get $pins D] ne "vdd" && [dict get $pins S] ne "vdd"} {
        continue
    }
    set group ""
    dict for {key patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                set group $key
            }
        }
    }
    if {$group eq ""} {
        fail "$name draws from vdd and is in no supply group"
    }
    dict lappend budget $group $name
}

# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

proc circuit {header nodeset {drive ""}} {
    deck::circuit $header $::netlist $::vcm $::sizes $nodeset $drive
}

proc gmLines {name} {
    return "ac lin 1 1 1\nlet $name = real(i(vo))\nprint $name"
}

# VDS of each column device from the model and from its nodes, and its
# VDSAT, each name ending in TAG
proc headroomLines {tag} {
    set lines {}
    foreach name $::columns {
        set instance [lindex [dict get $::drawn $name] 0 0]
        lassign [dict get $::terminals $instance] drain - source
        set vds "v(xdut.$drain) - v(xdut.$source)"
        set vds [string map {v(xdut.vdd) v(vdd) v(xdut.vss) 0 v(xdut.out) v(out)} $vds]
        set device [string tolower $name]
        lappend lines "let vds_${device}_$tag = abs([probe $instance $name]\[vds\])"
        lappend lines "let vdsat_${device}_$tag = abs([probe $instance $name]\[vdsat\])"
        lappend lines "let nodes_${device}_$tag = abs($vds)"
        lappend lines "print vds_${device}_$tag vdsat_${device}_$tag nodes_${device}_$tag"
    }
    return $lines
}

# Operating point, Gm and its phase at the trimmed code, the headroom
# there over the output and input ranges, the step or sine of corner
# NAME, then the top code at each output voltage.
proc pointControl {name code vdd opmode} {
    set lines [list .control {set num_threads=1} {option noacct} $deck::newton $opmode \
        [deck::bits $code $vdd] op]
    lappend lines "let idd = -i(vdd)"
    lappend lines "let runit = 0.1 / -i(vru)"
    lappend lines "let istring = (v(xdut.vc2r) - v(xdut.sbot)) / ($::units * runit)"
    lappend lines "print idd istring"
    set k 0
    dict for {group names} $::budget {
        foreach device $names {
            foreach pair [dict get $::drawn $device] {
                lappend lines "let i_[incr k] = abs([probe [lindex $pair 0] $device]\[id\])"
                lappend lines "print i_$k"
                lappend ::supply($group) i_$k
            }
        }
    }
    foreach device {M1 M3 MSH1 MB1} {
        set k 0
        foreach pair [dict get $::drawn $device] {
            incr k
            foreach parameter {gm gmbs gds} {
                lappend lines "let [string tolower $device]_${parameter}_$k = [probe [lindex $pair 0] $device]\[$parameter\]"
                lappend lines "print [string tolower $device]_${parameter}_$k"
            }
        }
    }
    lappend lines [gmLines gm] [deck::phaseLines]
    foreach value $::vcmrange index {lo hi} {
        lappend lines "alter Vcm dc = $value" [gmLines gm_cm$index]
    }

    # trimmed code over the output and input ranges
    set k 0
    foreach point [deck::rangePoints] {
        lassign $point vout vcm
        lappend lines "alter Vo dc = $vout" "alter Vcm dc = $vcm" op {*}[headroomLines trim[incr k]]
    }
    lappend lines "alter Vo dc = $deck::vout" "alter Vcm dc = $::vcm"

    if {$name in $::stepCorners} {
        lappend lines [deck::stepLines $vdd]
    } elseif {$name eq $::sineCorner} {
        lappend lines [deck::sineLines $vdd]
    }

    lappend lines [deck::bits 15 $vdd]
    foreach vout $::outputs index {1 2 3} {
        lappend lines "alter Vo dc = $vout" op {*}[headroomLines top$index] [gmLines gm_top_$index]
    }
    lappend lines .endc .end
    join $lines \n
}

# input waveform of corner NAME's transient
proc drive {name} {
    if {$name in $::stepCorners} {
        return [deck::stepDrive]
    }
    if {$name eq $::sineCorner} {
        return [deck::sineDrive]
    }
    return ""
}

proc tableControl {vdd} {
    string map [list @VDD@ $vdd] [deck::read vct_table.ctl]
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

set corners [tonic::corners::read [file join $root signoff vct_sky130.limits.toml]]
set nominal [tonic::corners::find $corners tt]
set runs [file join $root build sizing]

# the extracted netlist started from the schematic's operating point
proc seed {corner header dir} {
    deck::seed $header $::netlist $::vcm $::sizes [dict get $corner vdd] [file join $dir seed]
}

proc gmTable {corner header nodeset dir} {
    set figures [tonic::spice::run "[circuit $header $nodeset]\n[tableControl [dict get $corner vdd]]" \
        -dir [file join $dir table] -expect gm -repeat {gm code}]
    tonic::trim::rises [dict get $figures gm]
    return $figures
}

# Gm table and the resistance of one string unit, on NETLIST
proc unitTable {corner header dir netlist sizes} {
    set nodeset [deck::seed $header $netlist $::vcm $sizes [dict get $corner vdd] [file join $dir seed]]
    set control [string map [list .endc "op\nlet runit = 0.1 / -i(vru)\nprint runit\n.endc"] \
        [tableControl [dict get $corner vdd]]]
    set figures [tonic::spice::run "[deck::circuit $header $netlist $::vcm $sizes $nodeset]\n$control" \
        -dir [file join $dir table] -expect {gm runit} -repeat {gm code}]
    return [list [tonic::trim::rises [dict get $figures gm]] [dict get $figures runit]]
}

# The body card of res_xhigh_po in the combined library, which ngspice
# does not apply. The heads keep their own small coefficient in the runs.
set card {tc1 -2.47e-3 tc2 2.7e-6 tnom 25}
proc cardFactor {temp} {
    tonic::hand::resistorFactor [dict get $::card tc1] [dict get $::card tc2] \
        [dict get $::card tnom] $temp
}

# Second simulation of the hand window at tt and -40 C. The model's body
# is 0.0592 um shorter than the drawn L.
set checkTemp -40
set length [sizes runit_l]
set longer [format %.3f [expr {0.0592 + ($length - 0.0592) * [cardFactor $checkTemp]}]]

# ------------------------------------------------------------------------
# Tasks
# ------------------------------------------------------------------------

# Trimmed code, headroom, budget and loop at one corner
proc cornerTask {name} {
    global target columns drawn budget
    set corner [tonic::corners::find $::corners $name]
    set vdd [dict get $corner vdd]
    set dir [file join $::runs $name]
    set header [tonic::corners::write $corner $dir]

    set nodeset [seed $corner $header $dir]
    set run [gmTable $corner $header $nodeset $dir]
    set gms [dict get $run gm]
    set code [tonic::trim::pick $gms $target]
    array unset ::supply
    set point [tonic::spice::run \
        "[circuit $header $nodeset [drive $name]]\n[pointControl $name $code $vdd [deck::opmode $run $code]]" \
        -dir [file join $dir point]]

    # The two readings of VDS must agree, to catch a device mapped to
    # the wrong terminals.
    set tags {top1 top2 top3}
    for {set k 1} {$k <= [llength [deck::rangePoints]]} {incr k} {
        lappend tags trim$k
    }
    foreach device $columns {
        foreach tag $tags {
            set model [dict get $point vds_[string tolower $device]_$tag]
            set nodes [dict get $point nodes_[string tolower $device]_$tag]
            if {abs($model - $nodes) > 2e-3} {
                error "$device: VDS $model from the model, $nodes from the nodes"
            }
        }
    }
    set headroom [deck::headroom $point $columns]
    foreach tag {1meg 2meg} {
        dict set point lag_$tag [deck::lag $point $tag]
    }

    # Gm of one column from the small-signal parameters of M1, M3, MSH1
    # and MB1 at the operating point, as a second reading of Gm from .ac.
    # M3's bulk is tied to its source, so its gmb term is left out.
    foreach device {M1 M3 MSH1 MB1} {
        foreach parameter {gm gmbs gds} {
            set sum 0.0
            set k 0
            foreach pair [dict get $drawn $device] {
                set key [string tolower $device]_${parameter}_[incr k]
                set sum [expr {$sum + abs([dict get $point $key])}]
            }
            set small($device,$parameter) $sum
        }
    }
    set conductance [tonic::hand::sourceConductance $small(M3,gm) $small(M3,gds) \
        $small(MSH1,gm) $small(MSH1,gds) $small(MB1,gds)]
    set hand [tonic::hand::gm $conductance $small(M1,gm) $small(M1,gmbs) $small(M1,gds)]
    set measured [dict get $point gm]
    if {abs($hand - $measured) > 0.1 * $measured} {
        error "Gm $measured from .ac, $hand from the operating point"
    }
    dict set point gm_hand $hand

    # Loop gain of both columns, and of one column by hand from the same
    # operating point, which the antiphase mode must match.
    set loop [deck::loop $header $::netlist $::vcm $::sizes $nodeset [fingers MSH1] [fingers MSH2] \
        $code $vdd [deck::opmode $run $code] [file join $dir loop]]
    set handLoop [tonic::hand::loopGain $small(MSH1,gm) $small(M3,gm) $small(M3,gds) \
        $small(MB1,gds) $small(MSH1,gds) $small(M1,gm) $small(M1,gmbs) $small(M1,gds)]
    dict set loop hand_db [expr {20.0 * log10($handLoop)}]

    set transient {}
    if {$name in $::stepCorners} {
        set transient [deck::stepFigures $point]
    } elseif {$name eq $::sineCorner} {
        set transient [dict create lag [deck::sineLag $point]]
    }

    # The groups must add up to the supply current.
    set sums {}
    set total 0.0
    dict for {group names} $budget {
        set sum 0.0
        foreach key $::supply($group) {
            set sum [expr {$sum + [dict get $point $key]}]
        }
        dict set sums $group $sum
        set total [expr {$total + $sum}]
    }
    set idd [dict get $point idd]
    if {abs($total - $idd) > 0.01 * $idd} {
        error "supply groups add to $total, the supply gives $idd"
    }
    dict create corner $corner code $code gms $gms point $point sums $sums loop $loop \
        headroom $headroom transient $transient
}

# fingers of a net-table transistor in the extracted netlist
proc fingers {name} {
    lmap pair [dict get $::drawn $name] {lindex $pair 0}
}

# Gm table and unit resistance at CORNER, in DIR
proc unitRun {corner dir} {
    set header [tonic::corners::write $corner $dir]
    lassign [unitTable $corner $header $dir $::netlist $::sizes] gms resistance
    dict create gms $gms resistance $resistance
}

# the same at tt and TEMP
proc stepsTask {temp} {
    unitRun [dict replace $::nominal name tt_$temp temp $temp] [file join $::runs steps_$temp]
}

# The same table with every unit of the bias resistor and the string
# lengthened by the card's factor at checkTemp
proc checkTask {} {
    global length longer checkTemp
    set dir [file join $::runs hand_check]
    set scaled [file join $dir vct.spice]
    file mkdir $dir
    set count 0
    set lines {}
    foreach line [split [deck::readFile $::netlist] \n] {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s+l=(\S+)$} $line -> - one two model value]
                && $model eq [tonic::kitfact trim_resistor] && $value == $length} {
            if {[tonic::extracted::Base $one] ne "vss" || [tonic::extracted::Base $two] ne "vss"} {
                incr count
            }
            set line [regsub {l=\S+$} $line l=$longer]
        }
        lappend lines $line
    }
    set expected [expr {[sizes rb_units] + $::units}]
    if {$count != $expected} {
        error "lengthened $count units of the bias resistor and string, expected $expected"
    }
    set channel [open $scaled w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    set corner [dict replace $::nominal name tt_check temp $checkTemp]
    set header [tonic::corners::write $corner $dir]
    lassign [unitTable $corner $header [file join $dir long] $scaled \
        [dict replace $::sizes runit_l $longer]] gms resistance
    dict create gms $gms resistance $resistance
}

# Section 8: the figures that sign-off reads, on NETLIST, which is the
# project's netlist or signoff's full one, at corner NAME
proc compareTask {name which} {
    global target vcm
    set corner [tonic::corners::find $::corners $name]
    set vdd [dict get $corner vdd]
    set dir [file join $::runs compare_${name}_$which]
    set header [tonic::corners::write $corner $dir]

    set nodeset [seed $corner $header $dir]
    set run [gmTable $corner $header $nodeset $dir]
    set gms [dict get $run gm]
    set code [tonic::trim::pick $gms $target]
    set opmode [deck::opmode $run $code]
    set circuit [circuit $header $nodeset]
    set point [deck::point $circuit $::units $vcm $code $vdd $opmode [deck::nets $nodeset] \
        [file join $dir point] 0]
    set startup [deck::startup $point]

    # output current with no input, where an IR drop on the supplies
    # would show as offset
    set control [list .control {set num_threads=1} {option noacct} $deck::newton $opmode [deck::bits $code $vdd] \
        op {let iout = i(vo)} {print iout} .endc .end]
    set rest [tonic::spice::run "$circuit\n[join $control \n]" -dir [file join $dir offset] -expect iout]

    set loop [deck::loop $header $::netlist $vcm $::sizes $nodeset [fingers MSH1] [fingers MSH2] \
        $code $vdd $opmode [file join $dir loop]]
    dict create code $code gms $gms idd [dict get $point idd] istring [dict get $point istring] \
        startup $startup iout [dict get $rest iout] loop $loop retries [dict get $point ramp_retries]
}

# ------------------------------------------------------------------------
# Spread budget
# ------------------------------------------------------------------------

# The untrimmed spread is read as Gm at one fixed code, because every
# step is a ratio, so a ratio between two runs at one code is the ratio
# of their untrimmed Gm.
set budgetCode 8
set budgetProcesses {tt ss ff sf fs}
set budgetTemps {-40 27 85}
set budgetSupplies {1.71 1.89}

# Devices of the reference chain and the columns whose mismatch moves
# the untrimmed Gm, each shifted alone on its gate by +-budgetShift
set budgetDevices {M1 M2 M3 M4 M1R M3R MPR MPS MB1 MB2 MNT MP1 MP2 MN1 MN2 M5 M6}
set budgetShift 1e-3
set thresholdSamples 40
set cellSamples 20
set budgetAgree 2.0

# The runs of the budget, each a corner of its own: the five processes
# at three temperatures with typical passives and nominal supply, the
# resistor and capacitor corners and the supply ends at tt and 27 C.
proc budgetRuns {} {
    set runs {}
    set vdd [dict get $::nominal vdd]
    foreach process $::budgetProcesses {
        foreach temp $::budgetTemps {
            dict set runs ${process}_$temp [dict create name ${process}_$temp process $process \
                vdd $vdd temp $temp res typical cap typical]
        }
    }
    foreach res {high low} {
        dict set runs res_$res [dict create name res_$res process tt vdd $vdd temp 27 res $res cap $res]
    }
    foreach supply $::budgetSupplies {
        dict set runs vdd_$supply [dict create name vdd_$supply process tt vdd $supply temp 27 \
            res typical cap typical]
    }
    return $runs
}

# one budget run
proc spreadTask {name} {
    unitRun [dict get [budgetRuns] $name] [file join $::runs spread_$name]
}

# Gm at the budget code with each device's gate moved by +-budgetShift,
# the devices' currents there, and each device's threshold spread from
# thresholdSamples runs of the kit's mismatch model, the device alone,
# diode-connected at that current with its bulk on its source
proc sensitivityTask {} {
    global budgetCode budgetShift budgetDevices
    set corner $::nominal
    set vdd [dict get $corner vdd]
    set dir [file join $::runs sensitivity]
    set header [tonic::corners::write $corner $dir]
    set nodeset [seed $corner $header $dir]
    set run [gmTable $corner $header $nodeset $dir]

    set probes {}
    foreach device $budgetDevices {
        lappend probes mm_[string tolower $device] [fingers $device]
    }
    lassign [tonic::extracted::breakGates [deck::readFile $::netlist] vct $probes] text drivers
    set shifted [file join $dir vct_shifted.spice]
    set channel [open $shifted w]
    puts $channel $text
    close $channel

    set lines [list .control {set num_threads=1} {option noacct} $deck::newton [deck::opmode $run $budgetCode] \
        [deck::bits $budgetCode $vdd]]
    set count [llength $budgetDevices]
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "alter @v.xdut.vloop$k\[acmag\] = 0"
    }
    lappend lines op [gmLines gm0]
    set k 0
    foreach device $budgetDevices {
        incr k
        set name [string tolower $device]
        set sum {}
        foreach pair [dict get $::drawn $device] {
            lappend sum "abs([probe [lindex $pair 0] $device]\[id\])"
        }
        lappend lines "let id_$name = [join $sum +]" "print id_$name"
        foreach sign {plus minus} value [list $budgetShift -$budgetShift] {
            lappend lines "alter @v.xdut.vloop$k\[dc\] = $value" op [gmLines gm_${sign}_$name]
        }
        lappend lines "alter @v.xdut.vloop$k\[dc\] = 0"
    }
    lappend lines .endc .end
    set expect gm0
    foreach device $budgetDevices {
        set name [string tolower $device]
        lappend expect id_$name gm_plus_$name gm_minus_$name
    }
    set figures [tonic::spice::run \
        "[deck::circuit $header $shifted $::vcm $::sizes $nodeset]\n[join $lines \n]" \
        -dir [file join $dir shifted] -expect $expect]

    # one deck of every device alone a sample
    set base [deck::readFile $header]
    set volts {}
    for {set sample 1} {$sample <= $::thresholdSamples} {incr sample} {
        set deck [list [tonic::spread::mismatchHeader $base $sample]]
        set prints {}
        foreach device $budgetDevices {
            set name [string tolower $device]
            lassign [dict get $::table $device] - symbol
            set size {}
            foreach {key value} [tonic::emit::size $::sizes $device $symbol] {
                append size " $key=$value"
            }
            set current [dict get $figures id_$name]
            if {[string match pfet* $symbol]} {
                lappend deck "Vs_$name s_$name 0 $vdd" "I_$name d_$name 0 $current" \
                    "X$name d_$name d_$name s_$name s_$name sky130_fd_pr__$symbol$size"
                lappend prints "let vgs_$name = $vdd - v(d_$name)"
            } else {
                lappend deck "I_$name 0 d_$name $current" \
                    "X$name d_$name d_$name 0 0 sky130_fd_pr__$symbol$size"
                lappend prints "let vgs_$name = v(d_$name)"
            }
            lappend prints "print vgs_$name"
        }
        lappend deck .control {set num_threads=1} {option noacct} $deck::newton op {*}$prints .endc .end
        set result [tonic::spice::run [join $deck \n] \
            -dir [file join $dir threshold $sample] \
            -expect [lmap device $budgetDevices {string cat vgs_ [string tolower $device]}]]
        foreach device $budgetDevices {
            set name [string tolower $device]
            dict lappend volts $name [dict get $result vgs_$name]
        }
    }
    dict create figures $figures volts $volts gms [dict get $run gm]
}

# Gm at the budget code and its neighbours in cellSamples runs of the
# whole cell at tt with the kit's mismatch on, a second reading of the
# mismatch budget
proc samplesTask {} {
    global budgetCode
    set corner $::nominal
    set vdd [dict get $corner vdd]
    set dir [file join $::runs samples]
    set header [tonic::corners::write $corner $dir]
    set nodeset [seed $corner $header $dir]
    set base [deck::readFile $header]
    set codes [list [expr {$budgetCode - 1}] $budgetCode [expr {$budgetCode + 1}]]
    set lines [list .control {set num_threads=1} {option noacct} $deck::newton]
    foreach code $codes {
        lappend lines [deck::bits $code $vdd] op [gmLines gm_$code]
    }
    lappend lines .endc .end
    set gms {}
    for {set sample 1} {$sample <= $::cellSamples} {incr sample} {
        set own [file join $dir $sample header.spice]
        file mkdir [file dirname $own]
        set channel [open $own w]
        puts $channel [tonic::spread::mismatchHeader $base $sample]
        close $channel
        set result [tonic::spice::run "[circuit $own $nodeset]\n[join $lines \n]" \
            -dir [file join $dir $sample run] -expect [lmap code $codes {string cat gm_ $code}]]
        lassign [lmap code $codes {dict get $result gm_$code}] below at above
        if {!($below > 0 && $at > $below && $above > $at)} {
            error "sample $sample: Gm $below, $at and $above at codes around $budgetCode do not rise"
        }
        lappend gms $at
    }
    dict create gms $gms
}

# ------------------------------------------------------------------------
# One task, in a child
# ------------------------------------------------------------------------

if {[llength $task] == 2} {
    lassign $task kind name
    cell $netlist
    switch -- $kind {
        corner  {set command [list cornerTask $name]}
        steps   {set command [list stepsTask $name]}
        check   {set command checkTask}
        own     -
        full    {set command [list compareTask $name $kind]}
        spread  {set command [list spreadTask $name]}
        sensitivity {set command sensitivityTask}
        samples {set command samplesTask}
        default {fail "unknown task $kind"}
    }
    if {[catch $command figures]} {
        fail "$kind $name: $figures"
    }
    set channel [open $result w]
    puts $channel $figures
    close $channel
    exit 0
}

# ------------------------------------------------------------------------
# Every task, N at a time
# ------------------------------------------------------------------------

# Every task fails alone and all are reported, so the runs go on where
# one corner fails.
# Both netlists must match the net table before any run starts.
file delete -force $runs
file mkdir $runs
if {$study} {
    cell $full
}
cell $netlist

# longest first: signoff's full netlist is the slowest to solve
set waiting {}
if {$study} {
    foreach name {tt ss_cold} {
        lappend waiting [list full $name $full]
    }
}
foreach corner $corners {
    lappend waiting [list corner [dict get $corner name] $netlist]
}
if {$study} {
    foreach temp {-40 27 85} {
        lappend waiting [list steps $temp $netlist]
    }
    lappend waiting [list check window $netlist]
    lappend waiting [list sensitivity tt $netlist] [list samples tt $netlist]
    foreach name {tt ss_cold} {
        lappend waiting [list own $name $netlist]
    }
    foreach name [dict keys [budgetRuns]] {
        lappend waiting [list spread $name $netlist]
    }
}

set running 0
set failures {}
array set outcome {}

proc start {entry} {
    lassign $entry kind name path
    set key $kind,$name
    set result [file join $::runs tasks $kind-$name.result]
    set errors [file join $::runs tasks $kind-$name.err]
    file mkdir [file dirname $result]
    set command [list [info nameofexecutable] [file join $::here sizing.tcl] -task $kind $name \
        $path $result 2> $errors]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set ::started($key) [clock milliseconds]
    fileevent $channel readable [list finish $key $channel $result $errors]
    incr ::running
}

proc finish {key channel result errors} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - $::started($key)) / 1000.0}]
    if {$status || ![file readable $result]} {
        set text [string trim [deck::readFile $errors]]
        lappend ::failures "$key: [expr {$text eq "" ? $message : $text}]"
        puts [format "sizing: %-16s %5.0f s  failed" $key $seconds]
    } else {
        set ::outcome($key) [string trim [deck::readFile $result]]
        puts [format "sizing: %-16s %5.0f s" $key $seconds]
    }
    flush stdout
    incr ::running -1
    if {[llength $::waiting]} {
        set ::waiting [lassign $::waiting next]
        start $next
    } elseif {!$::running} {
        set ::done 1
    }
}

set begun [clock milliseconds]
puts "sizing: [llength $waiting] tasks, $jobs at a time, in $runs"
while {$running < $jobs && [llength $waiting]} {
    set waiting [lassign $waiting next]
    start $next
}
vwait done
set wall [expr {([clock milliseconds] - $begun) / 1000.0}]
if {[llength $failures]} {
    fail "[llength $failures] tasks failed\n  [join $failures "\n  "]"
}

set results {}
foreach corner $corners {
    set name [dict get $corner name]
    dict set results $name $outcome(corner,$name)
}
if {$study} {
    set steps {}
    set unit {}
    foreach temp {-40 27 85} {
        dict set steps $temp [dict get $outcome(steps,$temp) gms]
        dict set unit $temp [dict get $outcome(steps,$temp) resistance]
    }

    # The hand coefficient below is added to runs that leave the body's
    # coefficient out, so the unit must read the same at every temperature.
    dict for {temp resistance} $unit {
        if {abs($resistance / [dict get $unit 27] - 1.0) > 0.01} {
            fail "string unit reads $resistance ohm at $temp C against [dict get $unit 27] at 27 C,\
                the runs apply a temperature coefficient and the hand window would count it twice"
        }
    }

    # The 27 C run repeats the tt corner, so its table must agree.
    foreach first [dict get $results tt gms] second [dict get $steps 27] {
        if {abs($first - $second) > 1e-3 * abs($first)} {
            fail "tt table differs between runs: $first and $second"
        }
    }
}

# ------------------------------------------------------------------------
# Limits and cross-checks at the trimmed code
# ------------------------------------------------------------------------

# Every miss is collected and listed in the report, which is written
# before the run fails, so that the figures of a failing cell are kept.
set missed {}
proc judge {script} {
    if {[catch {uplevel 1 $script} message]} {
        lappend ::missed {*}[split $message \n]
    }
}

# A device out of saturation is an open item of the project while
# signoff/pending holds its row, and a miss otherwise.
set unsaturated {}
dict for {name result} $results {
    set loop [dict get $result loop]
    if {[catch {deck::saturation [dict get $result headroom] $name $margin} message]} {
        lappend unsaturated {*}[split $message \n]
    }
    judge {deck::phaseMargins $loop $name $leastPhase}

    # A factor of 2 is 6 dB, so 1.5 dB apart fails.
    if {abs([dict get $loop hand_db] - [dict get $loop dm_dc_db]) > 1.5} {
        lappend missed [format "loop gain at %s %.1f dB in antiphase, %.1f dB by hand" \
            $name [dict get $loop dm_dc_db] [dict get $loop hand_db]]
    }
}

foreach name $stepCorners {
    set result [dict get $results $name]
    set step [dict get $result transient]
    set loop [dict get $result loop]
    judge {deck::stepFinal [dict get $step final] [dict get $result point gm] $name $stepAgree}
    judge {
        dict set results $name transient overshootOrder [tonic::hand::overshoot [dict get $loop dm_pm]]
        dict set results $name transient riseOrder \
            [tonic::hand::riseTime [dict get $loop dm_pm] [dict get $loop dm_fu]]
    }
}
set name [lindex $stepCorners 0]
set step [dict get $results $name transient]
judge {deck::riseAgrees [dict get $step rise] [dict get $step riseOrder] $name $riseRatio}

if {[llength $unsaturated] && ![deck::pending [file join [tonic::root] signoff pending] $headroomRow]} {
    lappend missed {*}$unsaturated "$headroomRow is not on signoff/pending"
}

judge {
    deck::lagAgrees [dict get $results $sineCorner point lag_1meg] \
        [dict get $results $sineCorner transient lag] $sineCorner $lagAgree
}

# The study: the hand window, the own extraction against signoff's and
# the spread budget
if {$study} {
    # Window with the model card's coefficient

    # The window with longer units must follow one over the resistance that
    # the unit then reads.
    set longGms [dict get $outcome(check,window) gms]
    set ratio [expr {[dict get $outcome(check,window) resistance] / [dict get $unit $checkTemp]}]
    lassign [tonic::trim::window [dict get $steps $checkTemp]] baseLow baseHigh
    lassign [tonic::trim::window $longGms] longLow longHigh
    foreach {base long} [list $baseLow $longLow $baseHigh $longHigh] {
        set hand [expr {$base / $ratio}]
        if {abs($long / $hand - 1.0) > 0.05} {
            fail "hand check: Gm $long with longer units, [format %.4g $hand] by hand"
        }
    }

    # Own extraction against signoff's

    # Relative difference in percent, and whether it is over the limit
    set agree 0.5
    proc apart {own full} {
        expr {100.0 * ($own - $full) / $full}
    }
    set compared {}
    set misses {}
    foreach name {tt ss_cold} {
        set own $outcome(own,$name)
        set other $outcome(full,$name)
        set rows {}
        for {set code 0} {$code < 16} {incr code} {
            lappend rows [list "Gm at code $code (uS)" [lindex [dict get $own gms] $code] \
                [lindex [dict get $other gms] $code] 1e6]
        }
        lappend rows [list "Supply current (uA)" [dict get $own idd] [dict get $other idd] 1e6]
        lappend rows [list "Start-up (%)" [dict get $own startup] [dict get $other startup] 1]
        lappend rows [list "Phase margin in antiphase (deg)" [dict get $own loop dm_pm] [dict get $other loop dm_pm] 1]
        lappend rows [list "Phase margin in phase (deg)" [dict get $own loop cm_pm] [dict get $other loop cm_pm] 1]
        foreach row $rows {
            lassign $row label one two scale
            if {abs([apart $one $two]) > $agree} {
                lappend misses "$name, $label: [format %.4g [apart $one $two]] %"
            }
        }
        dict set compared $name $rows
    }
    if {[llength $misses]} {
        fail "own extraction differs from signoff's by more than $agree %:\n  [join $misses "\n  "]"
    }

    # fine and coarse segments
    set fine {}
    set coarse {}
    set k 0
    foreach count [sizes string] {
        if {$count == 1} {lappend fine $k} else {lappend coarse $k}
        incr k
    }

    # Spread budget

    set budgetRow vct_sky130:spec:gm_trimmed_mc
    set spreadGm {}
    foreach name [dict keys [budgetRuns]] {
        dict set spreadGm $name [lindex [dict get $outcome(spread,$name) gms] $budgetCode]
    }
    set ttGms [dict get $results tt gms]
    # The tap below segment k is code 15 - (k + 1), so the fine codes are
    # counted down from the first fine segment's lower tap.
    set codeHigh [expr {15 - [lindex $fine 0]}]
    set codeLow [expr {15 - [lindex $fine end] - 1}]
    set meanStep [tonic::spread::meanStep $ttGms $codeLow $codeHigh]
    set fineSteps [expr {$codeHigh - $codeLow}]
    set capacity [tonic::spread::codes [expr {pow(1.05, $fineSteps)}] $meanStep]

    proc budgetPick {names} {
        lmap name $names {dict get $::spreadGm $name}
    }
    proc extremes {names} {
        set least [lindex $names 0]
        set most $least
        foreach name $names {
            if {[dict get $::spreadGm $name] < [dict get $::spreadGm $least]} {set least $name}
            if {[dict get $::spreadGm $name] > [dict get $::spreadGm $most]} {set most $name}
        }
        list $least $most
    }
    set causes {}
    proc cause {label names} {
        set ratio [tonic::spread::ratio [budgetPick $names]]
        lassign [extremes $names] least most
        lappend ::causes [list $label $ratio [tonic::spread::codes $ratio $::meanStep] \
            "$least [us [dict get $::spreadGm $least]], $most [us [dict get $::spreadGm $most]]"]
        return $ratio
    }
    set rResistor [cause "Resistor corner (tt, 27 C)" {res_low tt_27 res_high}]

    # Gm goes as one over the bias resistor, so the resistor corner's ratio
    # must follow the unit's resistance, with the high resistor low in Gm.
    set unitHigh [dict get $outcome(spread,res_high) resistance]
    set unitLow [dict get $outcome(spread,res_low) resistance]
    set unitRatio [expr {$unitHigh / $unitLow}]
    set gmRatio [expr {[dict get $spreadGm res_low] / [dict get $spreadGm res_high]}]
    if {$gmRatio < 1 || abs($gmRatio / $unitRatio - 1.0) > 0.1} {
        lappend missed [format "resistor corner: Gm ratio %.3f, the unit's resistance %.3f" $gmRatio $unitRatio]
    }
    set handRatio [tonic::spread::coefficientRatio -1.47e-3 0 27 -40 85]
    lappend causes [list "Resistor coefficient -1.47e-3/K by hand, -40 to 85 C" $handRatio \
        [tonic::spread::codes $handRatio $meanStep] "hand"]
    set cardRatio [tonic::spread::coefficientRatio [dict get $card tc1] [dict get $card tc2] \
        [dict get $card tnom] -40 85]
    lappend causes [list "Card coefficient [dict get $card tc1]/K by hand, -40 to 85 C" $cardRatio \
        [tonic::spread::codes $cardRatio $meanStep] "hand"]
    cause "Temperature (tt)" [lmap t $budgetTemps {string cat tt_ $t}]
    foreach temp $budgetTemps {
        cause "Process at $temp C" [lmap p $budgetProcesses {string cat ${p}_ $temp}]
    }
    set together {}
    foreach process $budgetProcesses {
        foreach temp $budgetTemps {
            lappend together ${process}_$temp
        }
    }
    set rTogether [cause "Process and temperature together" $together]
    set rSupply [cause "Supply (tt, 27 C)" [list vdd_[lindex $budgetSupplies 0] tt_27 vdd_[lindex $budgetSupplies 1]]]

    # mismatch, one device at a time
    set sens $outcome(sensitivity,tt)
    set sensFigures [dict get $sens figures]
    set gm0 [dict get $sensFigures gm0]
    if {abs($gm0 / [lindex [dict get $sens gms] $budgetCode] - 1.0) > 1e-3} {
        fail "sensitivity run: Gm $gm0 at code $budgetCode, the table gives [lindex [dict get $sens gms] $budgetCode]"
    }
    set mismatchRows {}
    set sigmas {}
    foreach device $budgetDevices {
        set name [string tolower $device]
        set perVolt [tonic::spread::sensitivity [dict get $sensFigures gm_plus_$name] \
            [dict get $sensFigures gm_minus_$name] $gm0 $budgetShift]
        set sigmaVt [tonic::spread::sigma [dict get $sens volts $name]]
        set sigma [expr {abs($perVolt) * $sigmaVt}]
        lappend sigmas $sigma
        lassign [tonic::sizes::device $sizes $device] width length nf
        lappend mismatchRows [list $device "$width/$length" [format %.3f [expr {[dict get $sensFigures id_$name] * 1e6}]] \
            [format %.2f [expr {$sigmaVt * 1e3}]] [format %+.3f [expr {$perVolt / 1e3 * 100}]] \
            [format %.2f [expr {$sigma * 100}]] [format %.2f [tonic::spread::codes [expr {1 + $sigma}] $meanStep]]]
    }
    set sigmaRss [tonic::spread::rss $sigmas]
    set sigmaCell [tonic::spread::relativeSigma [dict get $outcome(samples,tt) gms]]
    set apartBy [expr {max($sigmaRss, $sigmaCell) / min($sigmaRss, $sigmaCell)}]
    if {$apartBy > $budgetAgree} {
        lappend missed [format "mismatch budget: %.2f %% by device, %.2f %% from whole-cell samples" \
            [expr {$sigmaRss * 100}] [expr {$sigmaCell * 100}]]
    }
    set sigmaCodes [tonic::spread::codes [expr {1 + $sigmaCell}] $meanStep]
    set cornerCodes [expr {[tonic::spread::codes $rResistor $meanStep] + [tonic::spread::codes $handRatio $meanStep] \
        + [tonic::spread::codes $rTogether $meanStep] + [tonic::spread::codes $rSupply $meanStep]}]
    set totalCodes [expr {$cornerCodes + 6.0 * $sigmaCodes}]
    set fits [expr {$totalCodes <= $capacity}]
    if {!$fits && ![deck::pending [file join [tonic::root] signoff pending] $budgetRow]} {
        lappend missed [format "spread budget %.1f codes against %.1f, and %s is not on signoff/pending" \
            $totalCodes $capacity $budgetRow]
    }
}

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

set commit [report::commit $root]

set text {}
if {$study} {
    lappend text "==========================" "SKY130 VCT sizing report" "==========================" ""
    lappend text "This file is generated by benches/sizing.tcl (make report) and is not" \
        "edited by hand." ""
} else {
    lappend text "=========================" "SKY130 VCT sizing check" "=========================" ""
    lappend text "This file is generated by benches/sizing.tcl in CI. It holds sections" \
        "1 to 5 of the sizing report, whose limits fail CI. The study of" \
        "sections 6 to 9 (the trim steps over temperature, the window with the" \
        "model card's coefficient, the comparison with signoff's full" \
        "extraction and the spread budget) is run by make report and committed" \
        "in doc/sizing_sky130.rst." ""
}

proc relative {path} {
    string map [list $::root/ ""] $path
}

lappend text "1 Run" "=====" ""
lappend text "The figures below come from one run of benches/sizing.tcl on the" \
    "netlist that sign-off simulates, the project's own RC extraction of the" \
    "drawn layout with vdd and vss lumped (make build)."
if {$study} {
    lappend text "Section 8 compares it with the netlist that ``signoff extract``" \
        "writes with the supply meshes."
}
lappend text "Each corner has its own model header, written from the sections" \
    "of the kit's combined library named by the corner's process, resistor" \
    "and capacitor corner. The run is identified in the following table." ""
set items [list [list Commit $commit] \
    [list "Extracted netlist" "[relative $netlist], sha1 [report::digest $netlist]"]]
if {$study} {
    lappend items [list "Full extraction" "[relative $full], sha1 [report::digest $full]"]
}
lappend items \
    [list Sizes "designs/sky130A/vct.sizes, sha1 [report::digest [tonic::sizes::path vct]]"] \
    [list "Run folders" "build/sizing/CORNER/seed, table, point and loop"] \
    [list Tasks "[llength [array names outcome]], $jobs at a time, [format %.0f $wall] s"] \
    [list Result [expr {[llength $missed] ? "failed, [llength $missed] limits or cross-checks missed" : "passed"}]] \
    [list Date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]
lappend text [report::table "20 60" {Item Value} $items] ""
if {[llength $missed]} {
    lappend text "The run failed on the limits and cross-checks listed below, and" \
        "its figures are given as they were read." ""
    foreach miss $missed {
        lappend text "- $miss"
    }
    lappend text ""
}
if {[llength $unsaturated]} {
    lappend text "The column devices listed below are out of saturation at the" \
        "trimmed code. They stand on the open list under $headroomRow, the row" \
        "that their saturation serves." ""
    foreach miss $unsaturated {
        lappend text "- $miss"
    }
    lappend text ""
}

lappend text "2 Trimmed Gm" "============" ""
lappend text "The code is chosen from the 16-code table at an input common mode of" \
    "$vcm V with the output at $deck::vout V. Gm at the same code is also given at" \
    "both ends of the input common-mode range, which the project's own" \
    "row gm_common_mode judges. Gm is the real part of the output current" \
    "for 1 V of differential input in .ac at 1 Hz. Gm by hand is" \
    "g = Gs gmb1 / (Gs + gm1 + gmb1 + gds1), where" \
    "Gs = (gm3 + gds3) (gdsb + gmsh) / (gdsb + gds3) + gdssh is the" \
    "conductance that the source regulation presents at s1. The terms are" \
    "the operating-point parameters of M1, M3, MSH1 (sh) and MB1 (b) of one" \
    "column. The run fails where it differs from Gm by .ac by more than 10 %." ""
set rows {}
dict for {name result} $results {
    set point [dict get $result point]
    lassign [tonic::trim::window [dict get $result gms]] low high
    lappend rows [list $name [dict get $result code] [us [dict get $point gm]] [us [dict get $point gm_hand]] \
        [us [dict get $point gm_cmlo]] [us [dict get $point gm_cmhi]] [us $low] [us $high]]
}
lappend text [report::table "14 8 12 12 12 12 10 10" [list Corner Code "Gm (uS)" "Gm by hand (uS)" \
    "Gm at [lindex $vcmrange 0] V (uS)" "Gm at [lindex $vcmrange 1] V (uS)" \
    "Lowest (uS)" "Highest (uS)"] $rows] ""

lappend text "3 Headroom" "==========" ""
lappend text "Each device of both columns is counted as saturated when its" \
    "drain-source voltage exceeds the model's VDSAT by [mv $margin] mV or more. At" \
    "the trimmed code every column device must keep that margin at the" \
    "output voltages [join $outputs {, }] V and at both ends of the input" \
    "common-mode range, [join $vcmrange { and }] V. A device under it is listed in" \
    "section 1, and the run fails unless the open list holds $headroomRow. The" \
    "following table gives the smallest margin of each device over those six" \
    "points, and the point where the least of them was found." ""
set header [list Corner Code]
foreach name $columns {
    lappend header "$name (mV)"
}
lappend header "Least at (out, cm)"
set rows {}
dict for {name result} $results {
    set row [list $name [dict get $result code]]
    set entries {}
    dict for {device entry} [dict get $result headroom] {
        lassign $entry value vout vcmEnd
        set cell [mv $value]
        if {$value < $margin} {
            append cell " (not saturated)"
        }
        lappend row $cell
        lappend entries [list $value $device $vout $vcmEnd]
    }
    lassign [deck::least $entries] - device vout vcmEnd
    lappend row "$device ($vout V, $vcmEnd V)"
    lappend rows $row
}
lappend text [report::table "12 6 [string repeat {8 } [llength $columns]]14" $header $rows] ""

set middle [lsearch -exact $outputs $deck::vout]
lappend text "At code 15 both references are at their widest, which is where the" \
    "folded column runs out of supply at ss_cold. The following table gives" \
    "Gm at the top code and the smallest margin of each device over the" \
    "output voltages, with the input common mode at $vcm V. It is not judged." ""
set rows {}
set header [list Corner "Gm at $deck::vout V (uS)"]
foreach name $columns {
    lappend header "$name (mV)"
}
dict for {name result} $results {
    set point [dict get $result point]
    set row [list $name [us [dict get $point gm_top_[expr {$middle + 1}]]]]
    foreach device $columns {
        set least 1e9
        foreach index {1 2 3} {
            set value [expr {[dict get $point vds_[string tolower $device]_top$index] - [dict get $point vdsat_[string tolower $device]_top$index]}]
            set least [expr {min($least, $value)}]
        }
        set cell [mv $least]
        if {$least < $margin} {
            append cell " (not saturated)"
        }
        lappend row $cell
    }
    lappend rows $row
}
lappend text [report::table "12 10 [string repeat {9 } [llength $columns]]" $header $rows] ""

set point [dict get $results ss_cold point]
lappend text "The devices at ss_cold and code 15 are given in full in the following" \
    "table, with VDS and VDSAT in mV at each output voltage." ""
set rows {}
foreach device $columns {
    set row [list $device]
    foreach index {1 2 3} {
        lappend row "[mv [dict get $point vds_[string tolower $device]_top$index]] / [mv [dict get $point vdsat_[string tolower $device]_top$index]]"
    }
    lappend rows $row
}
set header [list Device]
foreach vout $outputs {
    lappend header "out $vout V"
}
lappend text [report::table "12 20 20 20" $header $rows] ""
lappend text "Gm at code 15 at ss_cold is [us [dict get $point gm_top_1]]," \
    "[us [dict get $point gm_top_2]] and [us [dict get $point gm_top_3]] uS at" \
    "the three output voltages." ""

lappend text "4 Current budget" "================" ""
lappend text "The supply current at the trimmed code is split by the devices whose" \
    "channel ends on vdd. The columns' current comes through MB1 and MB2," \
    "which feed M3 and M4, and through the shunts MSH1 and MSH2. The replica" \
    "group is MPR, which feeds M3R and the trim string, and MPS. The gate" \
    "reference is MF. The string current is taken out of the" \
    "supply-current row and is listed on its own. The groups add up to the" \
    "supply current within 1 % at every corner, or the run fails. The" \
    "currents are given in uA in the following table." ""
set rows {}
dict for {name result} $results {
    set point [dict get $result point]
    set sums [dict get $result sums]
    set istring [dict get $point istring]
    set idd [dict get $point idd]
    lappend rows [list $name [ua [dict get $sums columns]] [ua [dict get $sums bias]] \
        [ua [expr {[dict get $sums replica] - $istring}]] [ua $istring] \
        [ua [dict get $sums reference]] [ua [dict get $sums startup]] \
        [ua [expr {[dict get $sums logic] + [dict get $sums capacitors]}]] \
        [ua $idd] [ua [expr {$idd - $istring}]]]
}
lappend text [report::table "12 10 10 10 10 10 10 10 10 12" [list Corner "Columns" \
    "Bias (MP1, MP2)" "Replica" "String" "Gate reference (MF)" "Start-up (MS1)" \
    "Enable, trim logic and MGC" "Supply" "Supply less string"] $rows] ""
lappend text "The supply-current row allows 15 uA without the string." ""

lappend text "5 Source regulation loop" "========================" ""
lappend text "The loops that hold s1 (M3, MB1 and MSH1) and s2 (M4, MB2 and MSH2)" \
    "couple through vc2m and g, so both are broken at once. The gates of" \
    "MSH1's fingers are moved onto one probe node and those of MSH2's onto" \
    "another in a copy of the extracted netlist, so the wiring between the" \
    "gates of one shunt is left out. The return ratio is taken by voltage" \
    "and current injection at both probes (Middlebrook's double injection)," \
    "driven in antiphase, as a differential input drives the columns, and in" \
    "phase, at the trimmed code from 1 kHz to 1 GHz. Each mode's ratio is" \
    "formed from the difference or the sum of the two probes. The" \
    "unity-gain frequency is the last fall through 0 dB, so a peak above it" \
    "is not passed over. The run fails where the phase margin of either mode" \
    "is under $leastPhase degrees." ""
lappend text "The loop gain by hand is" \
    "gmsh (gm3 + gds3) / ((gdsb + gds3) (gm1 + gmb1 + gds1 + gdssh) + (gm3 + gds3) gdsb)" \
    "from the operating point of one column, and the run fails where it" \
    "differs from the antiphase gain at 1 kHz by more than 1.5 dB. Gm's" \
    "phase at 1 and 2 MHz is given as its lag behind the phase at 1 Hz, on" \
    "the unbroken netlist, and is not judged. The results are given in the" \
    "following table." ""
set rows {}
dict for {name result} $results {
    set loop [dict get $result loop]
    set point [dict get $result point]
    lappend rows [list $name [dict get $result code] \
        [format %.1f [dict get $loop dm_dc_db]] [format %.1f [dict get $loop hand_db]] \
        [format %.2f [expr {[dict get $loop dm_fu] / 1e6}]] [format %.1f [dict get $loop dm_pm]] \
        [format %.1f [dict get $loop cm_dc_db]] \
        [format %.2f [expr {[dict get $loop cm_fu] / 1e6}]] [format %.1f [dict get $loop cm_pm]] \
        [format %.1f [dict get $point lag_1meg]] [format %.1f [dict get $point lag_2meg]]]
}
lappend text [report::table "12 6 10 10 10 10 10 10 10 10 10" [list Corner Code \
    "Antiphase gain at 1 kHz (dB)" "By hand (dB)" "Antiphase unity gain (MHz)" \
    "Antiphase margin (deg)" "In-phase gain at 1 kHz (dB)" "In-phase unity gain (MHz)" \
    "In-phase margin (deg)" "Gm lag at 1 MHz (deg)" "Gm lag at 2 MHz (deg)"] $rows] ""

set sine [dict get $results $sineCorner]
lappend text "Gm's lag at 1 MHz is read a second way at $sineCorner, from the zero" \
    "crossings of the output current against a [mv $deck::sine] mV sine of 1 MHz on the" \
    "differential input in a transient, taken as the mean of the rising and" \
    "falling crossings so that an offset current drops out. The run fails" \
    "where the two differ by more than $lagAgree degrees. The sine gives" \
    "[format %.2f [dict get $sine transient lag]] degrees against" \
    "[format %.2f [dict get $sine point lag_1meg]] degrees from .ac." ""

lappend text "A differential step of 0 to [mv $deck::step] mV with a" \
    "[format %.0f [expr {$deck::stepEdge * 1e9}]] ns edge is run at" \
    "[join $stepCorners { and }] at the trimmed code, with the output held at" \
    "$deck::vout V. The overshoot is given in percent of the output current's" \
    "final value, read [format %.0f [expr {($deck::stepStop - $deck::stepStart) * 1e9}]] ns after the step. The final" \
    "current is a second reading of Gm, and the run fails where it differs" \
    "from Gm times the step by more than [format %.0f [expr {100 * $stepAgree}]] %." ""
lappend text "The step is compared with the closed-loop step of a second-order loop" \
    "(an integrator and one pole) that has the antiphase unity-gain frequency" \
    "and phase margin. At [lindex $stepCorners 0] the run fails where the rise time differs by" \
    "more than a factor of $riseRatio. The overshoot is not judged against the loop, because" \
    "Gm sees the loop through (1 + T) / (1 + T + g1 / Gs) rather than T / (1 + T)," \
    "so its step is damped more than the loop's margin gives. The overshoot" \
    "reading itself is checked on a circuit of known damping in the tests." \
    "The results are given in the following table." ""
set rows {}
foreach name $stepCorners {
    set result [dict get $results $name]
    set step [dict get $result transient]
    set order {}
    foreach {key scale format} {overshootOrder 1 %.1f riseOrder 1e9 %.1f} {
        lappend order [expr {[dict exists $step $key] ? [format $format [expr {[dict get $step $key] * $scale}]] : "none"}]
    }
    lappend rows [list $name [dict get $result code] [format %.1f [dict get $step overshoot]] \
        [format %.1f [expr {[dict get $step rise] * 1e9}]] \
        [format %.2f [expr {[dict get $step final] * 1e9}]] \
        [format %.2f [expr {[dict get $result point gm] * $deck::step * 1e9}]] \
        [format %.2f [expr {[dict get $result loop dm_fu] / 1e6}]] \
        [format %.1f [dict get $result loop dm_pm]] {*}$order]
}
lappend text [report::table "12 6 10 10 12 12 10 10 12 12" [list Corner Code "Overshoot (%)" \
    "Rise time 10-90 % (ns)" "Final current (nA)" "Gm x step (nA)" \
    "Antiphase unity gain (MHz)" "Antiphase margin (deg)" \
    "Second-order overshoot (%)" "Second-order rise time (ns)"] $rows] ""

if {$study} {
    lappend text "6 Trim steps over temperature" "=============================" ""
    lappend text "The bias resistor and the trim string are made of one resistor unit," \
        "so each step, which follows the ratio of the string's resistance to the" \
        "bias resistor's, should hold over temperature. The following table gives" \
        "the largest fine and coarse step and the window at the tt process and" \
        "[dict get $nominal vdd] V. The run at 27 C repeats the tt table of" \
        "section 2 and fails where the two differ by more than 0.1 %." ""
    set rows {}
    dict for {temp gms} $steps {
        lassign [tonic::trim::window $gms] low high
        lappend rows [list "$temp C" [format %.2f [tonic::trim::largestStep $gms $fine]] \
            [format %.2f [tonic::trim::largestStep $gms $coarse]] [us $low] [us $high]]
    }
    lappend text [report::table "14 16 16 14 14" [list Temperature "Largest fine step (%)" \
        "Largest coarse step (%)" "Lowest (uS)" "Highest (uS)"] $rows] ""

    lappend text "The unit reads [format %.2f [expr {[dict get $unit -40] / 1e3}]]," \
        "[format %.2f [expr {[dict get $unit 27] / 1e3}]] and" \
        "[format %.2f [expr {[dict get $unit 85] / 1e3}]] kohm at -40, 27 and 85 C in these" \
        "runs, so the body's temperature coefficient is not applied (section 7)." ""

    lappend text "7 Window with the model card's coefficient" "==========================================" ""
    lappend text "The kit's combined library gives the body of res_xhigh_po a card with" \
        "tc1 = [dict get $card tc1]/K and tc2 = [dict get $card tc2]/K2 at [dict get $card tnom] C," \
        "which ngspice does not apply. Because the untrimmed Gm goes as one over" \
        "the bias resistor and every step keeps its ratio, the window with the" \
        "card applied by hand is the simulated window divided by" \
        "1 + tc1 (T - [dict get $card tnom]) + tc2 (T - [dict get $card tnom])^2. The heads, about 1.5 % of" \
        "a unit, are scaled with the body. The following table gives both" \
        "windows at every corner." ""
    set rows {}
    dict for {name result} $results {
        set temp [dict get $result corner temp]
        set factor [cardFactor $temp]
        lassign [tonic::trim::window [dict get $result gms]] low high
        lassign [tonic::hand::scaleGm [list $low $high] $factor] handLow handHigh
        lappend rows [list $name $temp [format %.4f $factor] [us $low] [us $high] [us $handLow] [us $handHigh]]
    }
    lappend text [report::table "14 10 10 12 12 12 12" [list Corner "Temperature (C)" \
        "Resistance factor" "Lowest (uS)" "Highest (uS)" "Lowest by hand (uS)" \
        "Highest by hand (uS)"] $rows] ""
    lappend text "The hand scaling is checked by a second simulation at tt and $checkTemp C," \
        "in which every unit of the bias resistor and the string is lengthened" \
        "from $length to $longer um. The unit then reads [format %.4f $ratio] times its" \
        "resistance, and the run fails where the window differs from the one" \
        "scaled by hand by more than 5 %. The results are given in the" \
        "following table." ""
    lappend text [report::table "20 14 14 14" [list Window "Simulated (uS)" "Longer units (uS)" \
        "By hand (uS)"] [list \
        [list Lowest [us $baseLow] [us $longLow] [us [expr {$baseLow / $ratio}]]] \
        [list Highest [us $baseHigh] [us $longHigh] [us [expr {$baseHigh / $ratio}]]]]] ""

    lappend text "8 Own extraction against signoff's" "==================================" ""
    lappend text "Sign-off simulates the project's own RC extraction (layout/extract.tcl" \
        "and tonic::pex). It keeps Magic's wire networks on every signal net," \
        "reduced exactly where that does not fill in the matrix, and all of" \
        "Magic's capacitance, but lumps vdd and vss, whose meshes made most of" \
        "the solver's fill-in. The figures that sign-off reads are run again on" \
        "the netlist that ``signoff extract`` writes with the supply meshes, at" \
        "tt and ss_cold with the code trimmed on each netlist, and the run fails" \
        "where any of them differs by more than $agree %. CMRR and the port" \
        "capacitances are left out, because their 14 operating points take" \
        "about two minutes on the full extraction. The output current with" \
        "no input is given as well, because an IR drop on the supplies would" \
        "show there first, and it is not judged. The two runs are identified in" \
        "the following table." ""
    lappend text [report::table "20 60" {Netlist Runs} [list \
        [list "[relative $netlist]" "build/sizing/compare_CORNER_own"] \
        [list "[relative $full]" "build/sizing/compare_CORNER_full"]]] ""
    foreach name {tt ss_cold} {
        lappend text "The figures at $name are given in the following table." ""
        set rows {}
        foreach row [dict get $compared $name] {
            lassign $row label one two scale
            lappend rows [list $label [format %.4f [expr {$one * $scale}]] \
                [format %.4f [expr {$two * $scale}]] [format %+.3f [apart $one $two]]]
        }
        foreach which {own full} {
            set outcome_$which $outcome($which,$name)
        }
        lappend rows [list "Trimmed code" [dict get $outcome_own code] [dict get $outcome_full code] ""]
        foreach mode {dm cm} label {antiphase "in phase"} {
            set own [dict get $outcome_own loop ${mode}_fu]
            set other [dict get $outcome_full loop ${mode}_fu]
            lappend rows [list "Unity gain of the loop $label (MHz)" [format %.3f [expr {$own / 1e6}]] \
                [format %.3f [expr {$other / 1e6}]] [format %+.3f [apart $own $other]]]
        }
        lappend rows [list "Output current with no input (nA)" \
            [format %.3f [expr {[dict get $outcome_own iout] * 1e9}]] \
            [format %.3f [expr {[dict get $outcome_full iout] * 1e9}]] ""]
        lappend text [report::table "30 14 14 14" [list Figure "Own netlist" "signoff extract" \
            "Difference (%)"] $rows] ""
    }

    lappend text "9 Spread budget" "===============" ""
    lappend text "The untrimmed Gm spreads with the resistor corner, the resistor's" \
        "temperature coefficient, the process at each temperature, the supply" \
        "and mismatch. Each cause is read as the ratio of the largest to the" \
        "smallest Gm at code $budgetCode over runs that move that cause alone," \
        "because every trim step is a ratio. Each ratio is counted in fine" \
        "steps of [format %.2f [expr {($meanStep - 1) * 100}]] %, the mean fine step of the tt table" \
        "(codes $codeLow to $codeHigh). Each run is a Gm table on the netlist that" \
        "sign-off simulates, in build/sizing/spread_NAME. The coefficients are" \
        "applied by hand, because the library that sign-off loads leaves the" \
        "body's coefficient out (section 7). The causes are given in the" \
        "following table." ""
    set rows {}
    foreach cause $causes {
        lassign $cause label ratio codes runs
        lappend rows [list $label [format %.3f $ratio] [format %.1f $codes] $runs]
    }
    lappend text [report::table "34 10 10 30" [list Cause Ratio "Fine steps" \
        "Lowest and highest run (uS)"] $rows] ""
    lappend text "The resistor corner is checked by hand against the unit, which reads" \
        "[format %.2f [expr {$unitLow / 1e3}]] and [format %.2f [expr {$unitHigh / 1e3}]] kohm at the low and high corner, a" \
        "ratio of [format %.3f $unitRatio]. Gm falls from the low to the high corner by" \
        "[format %.3f $gmRatio], and the run fails where the two differ by more than 10 %." ""

    lappend text "Mismatch is budgeted one device at a time. Each device's gate is moved" \
        "by +-[expr {$budgetShift * 1e3}] mV in the cell at tt and code $budgetCode (build/sizing/sensitivity/shifted)," \
        "and its threshold spread is the spread of its gate-source voltage over" \
        "$thresholdSamples runs of the kit's mismatch model with the device alone," \
        "diode-connected at its current in the cell and its bulk on its source" \
        "(build/sizing/sensitivity/threshold, seeds 1 to $thresholdSamples). The resistor" \
        "units are not in the table. The devices are given in the following table." ""
    lappend text [report::table "10 12 12 12 14 12 12" [list Device "W/L (um)" "Current (uA)" \
        "Threshold sigma (mV)" "Gm for 1 mV (%)" "Gm sigma (%)" "Fine steps"] $mismatchRows] ""
    lappend text "The devices add up to [format %.2f [expr {$sigmaRss * 100}]] % of Gm (one sigma, root" \
        "sum of squares). As a second reading, $cellSamples runs of the whole cell at tt" \
        "with the kit's mismatch on every device (build/sizing/samples, seeds 1" \
        "to $cellSamples) give [format %.2f [expr {$sigmaCell * 100}]] % at code $budgetCode, and the run fails where the" \
        "two are more than a factor of $budgetAgree apart. The budget takes the second" \
        "reading, which holds the resistors as well." ""

    lappend text "The budget adds the corner causes as if they all fell the same way:" \
        "the resistor corner, the coefficient of -1.47e-3/K, process and" \
        "temperature together, and the supply. Three sigma of mismatch is added" \
        "on each side. The following table compares the sum with the fine" \
        "region of [format %d $fineSteps] steps of at most 5 %." ""
    lappend text [report::table "40 14" [list Item "Fine steps"] [list \
        [list "Corner causes" [format %.1f $cornerCodes]] \
        [list "Mismatch, +-3 sigma" [format %.1f [expr {6.0 * $sigmaCodes}]]] \
        [list "Sum" [format %.1f $totalCodes]] \
        [list "Fine region, [format %d $fineSteps] steps of 5 % in steps of [format %.2f [expr {($meanStep - 1) * 100}]] %" [format %.1f $capacity]]]] ""
    if {$fits} {
        lappend text "The spread fits the fine region." ""
    } else {
        lappend text "The spread does not fit the fine region, so $budgetRow stays on" \
            "the open list." ""
    }
}

set channel [open $report w]
puts -nonewline $channel [join $text \n]
close $channel
puts "sizing: wrote $report"
if {[llength $missed]} {
    fail "[llength $missed] limits or cross-checks missed, listed in section 1\n  [join $missed "\n  "]"
}

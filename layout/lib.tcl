# ------------------------------------------------------------------------
# lib.tcl    Device placement and channel routing for Magic
# ------------------------------------------------------------------------

namespace eval layout {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # routing pitches and clearances, um
    variable device_gap    0.5
    variable well_gap      1.4
    variable channel_gap   0.3
    variable track_pitch   0.64
    variable track_half    0.165
    variable spine_pitch   0.8
    variable spine_half    0.17
    variable drop_half     0.14
    variable guard_grow    0.6
    variable dnwell_grow   1.6

    # The halo keeps two deep n-wells in one row apart (dnwell.3). It is
    # left out above and below, because the channel there already gives
    # most of that distance. The placer widens a channel next to a deep
    # n-well to 4.6 um from it, which also clears an n-well on another
    # net (4.5 um), and to twice the halo between two of them.
    variable dnwell_halo   3.2
    variable dnwell_clear  4.6

    variable probes {}
}

# ------------------------------------------------------------------------
# Geometry primitives
# ------------------------------------------------------------------------

proc layout::snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc layout::setbox {x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [snap $value]]
    }
    box values {*}$corners
}

proc layout::fill {layer x1 y1 x2 y2} {
    setbox [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]
    paint $layer
}

# Contacts are drawn by the kit's own helpers on a minimum box.
proc layout::contact {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    setbox [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    switch $kind {
        mcon {sky130::mcon_draw vert}
        via1 {sky130::via1_draw}
        via2 {sky130::via2_draw}
        via3 {sky130::via3_draw}
    }
}

proc layout::grow {rect amount} {
    lassign $rect x1 y1 x2 y2
    list [- $x1 $amount] [- $y1 $amount] [+ $x2 $amount] [+ $y2 $amount]
}

proc layout::union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [min $ax1 $bx1] [min $ay1 $by1] [max $ax2 $bx2] [max $ay2 $by2]
}

proc layout::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    list [+ $x1 $dx] [+ $y1 $dy] [+ $x2 $dx] [+ $y2 $dy]
}

# ------------------------------------------------------------------------
# Probing kit devices
# ------------------------------------------------------------------------

# A device is drawn once into a scratch cell and read back from its .mag,
# so that terminal positions come from the generator and not from copies
# of its rules.
proc layout::read_mag {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set shapes {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[lindex $line 0] eq "rect"} {
            set rect {}
            foreach value [lrange $line 1 4] {
                lappend rect [/ $value 200.0]
            }
            dict lappend shapes $layer $rect
        }
    }
    return $shapes
}

proc layout::cell_name {model parameters} {
    set name [string map {sky130_fd_pr__ ""} $model]
    foreach key {w l nf} {
        if {[dict exists $parameters $key]} {
            append name _$key[string map {. p} [format %.2f [dict get $parameters $key]]]
        }
    }
    return $name
}

# Each device size is drawn once into its own cell in the output folder.
proc layout::probe {model parameters output} {
    variable probes
    set cell [cell_name $model $parameters]
    if {[dict exists $probes $cell]} {
        return [list $cell [dict get $probes $cell]]
    }
    load $cell
    box values 0 0 0 0
    sky130::${model}_draw $parameters
    set path [file join $output $cell.mag]
    save $path
    set shapes [read_mag $path]
    dict set probes $cell $shapes
    return [list $cell $shapes]
}

proc layout::layer_rects {shapes layers} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {
            lappend rects {*}[dict get $shapes $layer]
        }
    }
    return $rects
}

proc layout::extent {shapes} {
    set bounds ""
    foreach layer [dict keys $shapes] {
        if {$layer eq "checkpaint"} {continue}
        foreach rect [dict get $shapes $layer] {
            set bounds [union $bounds $rect]
        }
    }
    return $bounds
}

# Guard ring centre line from its contact strips (0.17 um wide).
proc layout::ring_line {shapes} {
    set bounds ""
    foreach rect [layer_rects $shapes {nsubdiffcont psubdiffcont}] {
        set bounds [union $bounds $rect]
    }
    if {$bounds eq ""} {
        error "device has no guard ring"
    }
    grow $bounds -0.085
}

# ------------------------------------------------------------------------
# Device plans
# ------------------------------------------------------------------------

# A plan holds what one device adds to the layout in its own coordinates:
#   cell       the generated device cell
#   ops        paint, contact and ring operations
#   pads       pin, net, direction (up or down), x and y of each via1 pad
#   footprint  keep-out box used by the placer

proc layout::mos_parameters {model width length fingers} {
    set finger [expr {round($width / $fingers * 100.0) / 100.0}]
    if {abs($finger * $fingers - $width) > 1e-6} {
        error "W $width over $fingers fingers is not on the 10 nm grid"
    }
    dict merge [sky130::${model}_defaults] \
        [dict create w $finger l $length nf $fingers topc 1 botc 0 guard 1]
}

proc layout::mos_plan {item scratch} {
    variable guard_grow
    variable dnwell_grow
    variable dnwell_halo
    set model  [dict get $item model]
    set nets   [dict get $item nets]
    lassign [dict get $item size] width length fingers
    set mirror [dict get $item mirror]
    if {$mirror && $fingers % 2} {
        error "[dict get $item name]: a mirrored device needs an even finger count"
    }
    set parameters [mos_parameters $model $width $length $fingers]
    lassign [probe $model $parameters $scratch] cell shapes
    set sign [expr {$mirror ? -1 : 1}]

    set stripes {}
    foreach rect [layer_rects $shapes {pdiffc ndiffc}] {
        lassign $rect x1 y1 x2 y2
        lappend stripes [list [/ [+ $x1 $x2] 2.0] $y1 $y2]
    }
    set stripes [lsort -real -index 0 $stripes]
    if {[llength $stripes] != $fingers + 1} {
        error "[dict get $item name]: found [llength $stripes] diffusion contacts for nf $fingers"
    }
    set ops {}
    set pads {}

    # drain and source straps
    if {$fingers == 1} {
        # The pads sit outward of their stripes, because at L 0.15 two
        # via1 pads on the stripe centres are closer than met1.2 allows.
        foreach {pin stripe dir shift} [list D [lindex $stripes 0] up -0.05 S [lindex $stripes 1] down 0.05] {
            lassign $stripe x y1 y2
            set x [snap [+ $x $shift]]
            set y [snap [/ [+ $y1 $y2] 2.0]]
            lappend ops [list contact via1 $x $y]
            lappend pads [list $pin [dict get $nets $pin] $dir $x $y]
        }
    } else {
        lassign [lindex $stripes 0] - y1 y2
        if {$y2 - $y1 < 1.0} {
            error "[dict get $item name]: fingers too narrow for two straps"
        }
        foreach {pin first y dir} [list D 0 [snap [- $y2 0.2]] up S 1 [snap [+ $y1 0.2]] down] {
            set xs {}
            for {set k $first} {$k <= $fingers} {incr k 2} {
                set x [lindex $stripes $k 0]
                lappend xs $x
                lappend ops [list contact via1 $x $y]
            }
            lappend ops [list fill m2 [- [lindex $xs 0] 0.13] [- $y 0.18] \
                [+ [lindex $xs end] 0.13] [+ $y 0.18]]
            # The input pair and its followers take the source from the
            # middle of the strap, which keeps s1 and s2 short and alike.
            set pick 0
            if {$pin eq "S" && ([dict get $item guard] || [dict get $item isolate])} {
                set pick [expr {[llength $xs] / 2}]
            }
            lappend pads [list $pin [dict get $nets $pin] $dir [lindex $xs $pick] $y]
        }
    }

    # bulk tap on the lower left of the generator's ring
    set body [extent $shapes]
    set ring [ring_line $shapes]
    set outer $body
    set x [lindex $ring 0]
    set y [snap [+ [lindex $ring 1] 0.4]]
    lappend ops [list contact mcon $x $y] [list contact via1 $x $y]
    lappend pads [list B [dict get $nets B] down $x $y]

    # p+ guard ring closing the well
    if {[dict get $item guard]} {
        set line [grow $body $guard_grow]
        lappend ops [list ring guard $line]
        lassign $line x y
        set y [snap [+ $y 0.4]]
        lappend ops [list contact mcon $x $y] [list contact via1 $x $y]
        lappend pads [list R vss down $x $y]
        set outer [grow $line 0.3]
    }

    # isolated p-well in deep n-well, n-well ring to vdd
    set halo ""
    if {[dict get $item isolate]} {
        set well [grow $body $dnwell_grow]
        lappend ops [list ring dnwell $well]
        set x [snap [- [lindex $well 0] 0.03]]
        set y [snap [+ [lindex $well 1] 0.45]]
        lappend ops [list contact mcon $x $y] [list contact via1 $x $y]
        lappend pads [list W vdd down $x $y]
        set outer [grow $well 0.5]
        lassign $well x1 - x2
        set halo [list [- $x1 $dnwell_halo] [lindex $outer 1] [+ $x2 $dnwell_halo] [lindex $outer 3]]
    }

    # gate bar over the top poly contacts, out to a pad beyond the rings
    set gates [layer_rects $shapes polycont]
    set gx1 1e9
    set gy1 1e9
    set gy2 -1e9
    foreach rect $gates {
        lassign $rect x1 y1 x2 y2
        set gx1 [min $gx1 $x1]
        set gy1 [min $gy1 $y1]
        set gy2 [max $gy2 $y2]
    }
    set xg [snap [+ [lindex $outer 2] 0.45]]
    set yg [snap [/ [+ $gy1 $gy2] 2.0]]
    lappend ops [list fill m1 [- $gx1 0.06] [- $gy1 0.03] [+ $xg 0.18] [+ $gy2 0.03]]
    lappend ops [list contact via1 $xg $yg]
    lappend pads [list G [dict get $nets G] up $xg $yg]
    set footprint [union $outer [list [- $xg 0.2] $yg [+ $xg 0.25] $yg]]
    if {$halo ne ""} {
        set footprint [union $footprint $halo]
    }

    # With one finger no strap crosses the device, so the router may send
    # each pad up or down.
    if {$fingers == 1 && ![dict get $item guard] && ![dict get $item isolate]} {
        set pads [lmap pad $pads {linsert $pad end free}]
    }

    # n-well, which the placer may join to a neighbour's on the same net
    set well ""
    foreach rect [layer_rects $shapes nwell] {
        set well [union $well $rect]
    }

    # mirror what was added; the device itself is symmetric
    if {$mirror} {
        set ops [mirror_ops $ops]
        set flipped {}
        foreach pad $pads {
            lset pad 3 [- [lindex $pad 3]]
            lappend flipped $pad
        }
        set pads $flipped
        lassign $footprint x1 y1 x2 y2
        set footprint [list [- $x2] $y1 [- $x1] $y2]
        if {$well ne ""} {
            lassign $well x1 y1 x2 y2
            set well [list [- $x2] $y1 [- $x1] $y2]
        }
    }
    dict create cell $cell ops $ops pads $pads footprint $footprint \
        well $well bulk [dict get $nets B] deep [dict get $item isolate]
}

proc layout::mirror_ops {ops} {
    set result {}
    foreach op $ops {
        switch [lindex $op 0] {
            contact {
                lassign $op - kind x y
                lappend result [list contact $kind [- $x] $y]
            }
            fill {
                lassign $op - layer x1 y1 x2 y2
                lappend result [list fill $layer [- $x2] $y1 [- $x1] $y2]
            }
            ring {
                lassign $op - kind rect
                lassign $rect x1 y1 x2 y2
                lappend result [list ring $kind [list [- $x2] $y1 [- $x1] $y2]]
            }
        }
    }
    return $result
}

# Resistors are drawn upright. Swapped units put M at the top, so a chain
# can alternate and join neighbours in one channel. A turned resistor is
# rotated a quarter clockwise, with P on the left pointing down and M on
# the right pointing up, or the other way round when mirrored.
proc layout::res_plan {item scratch} {
    set model [dict get $item model]
    set nets  [dict get $item nets]
    lassign [dict get $item size] width length
    set parameters [dict merge [sky130::${model}_defaults] \
        [dict create w $width l $length guard 1]]
    lassign [probe $model $parameters $scratch] cell shapes
    set ends [lsort -real -index 1 [layer_rects $shapes {ndiffc xpolycontact}]]
    if {[llength $ends] != 2} {
        error "[dict get $item name]: expected two resistor end contacts"
    }
    set turn [dict get $item turn]
    if {$turn} {
        set pins [expr {[dict get $item mirror] ? {M P} : {P M}}]
    } elseif {[dict get $item swap]} {
        set pins {P M}
    } else {
        set pins {M P}
    }
    set ops {}
    set pads {}
    foreach rect $ends pin $pins dir {down up} {
        lassign $rect x1 y1 x2 y2
        set x [snap [/ [+ $x1 $x2] 2.0]]
        set y [snap [/ [+ $y1 $y2] 2.0]]
        if {$turn} {
            set dir [expr {$pin eq "P" ? "down" : "up"}]
        }
        lappend ops [list contact via1 $x $y]
        lappend pads [list $pin [dict get $nets $pin] $dir $x $y]
    }
    set ring [ring_line $shapes]
    set x [lindex $ring 0]
    set y [snap [+ [lindex $ring 1] 0.4]]
    lappend ops [list contact mcon $x $y] [list contact via1 $x $y]
    lappend pads [list B [dict get $nets B] down $x $y]
    set footprint [extent $shapes]
    if {!$turn} {
        return [dict create cell $cell ops $ops pads $pads \
            footprint $footprint well "" bulk [dict get $nets B]]
    }

    set turned {}
    foreach op $ops {
        lassign $op - kind x y
        lappend turned [list contact $kind $y [- $x]]
    }
    set ops $turned
    set turned {}
    foreach pad $pads {
        lassign $pad pin net dir x y
        lappend turned [list $pin $net $dir $y [- $x]]
    }
    lassign $footprint x1 y1 x2 y2
    dict create cell $cell ops $ops pads $turned orient 90 \
        footprint [list $y1 [- $x2] $y2 [- $x1]] well "" bulk [dict get $nets B]
}

# ------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------

proc layout::emit {plan dx dy} {
    setbox $dx $dy $dx $dy
    set orient {}
    if {[dict exists $plan orient]} {
        set orient [dict get $plan orient]
    }
    set use [getcell [dict get $plan cell] child 0 0 parent [format %.3fum $dx] [format %.3fum $dy] {*}$orient]
    if {$use eq ""} {
        error "cell [dict get $plan cell] could not be placed"
    }
    foreach op [dict get $plan ops] {
        switch [lindex $op 0] {
            contact {
                lassign $op - kind x y
                contact $kind [+ $x $dx] [+ $y $dy]
            }
            fill {
                lassign $op - layer x1 y1 x2 y2
                fill $layer [+ $x1 $dx] [+ $y1 $dy] [+ $x2 $dx] [+ $y2 $dy]
            }
            ring {
                lassign $op - kind rect
                setbox {*}[shift $rect $dx $dy]
                switch $kind {
                    guard  {sky130::subconn_guard_draw}
                    dnwell {sky130::deep_nwell_draw}
                }
            }
        }
    }
}

# ------------------------------------------------------------------------
# Placement and routing
# ------------------------------------------------------------------------

# Rows are placed bottom up with one channel between each pair of rows and
# one below and above the stack. Pins that point down go to the channel
# below their row and those that point up to the one above. In a channel
# every net gets a metal3 track, and tracks whose spans do not overlap
# share a level. Nets found in more than one channel are joined by a
# metal4 spine placed over the rows near their own pins.
proc layout::place_and_route {rows} {
    variable device_gap
    variable well_gap
    variable channel_gap
    variable track_pitch
    variable track_half
    variable spine_pitch
    variable spine_half
    variable drop_half
    variable dnwell_halo
    variable dnwell_clear

    # rows in x; neighbouring n-wells on one net are joined, others kept
    # apart (nwell.2a)
    set placed {}
    set right 0
    foreach row $rows {
        set x 0
        set height 0
        set deep 0
        set members {}
        set bridges {}
        set previous ""
        foreach plan $row {
            if {[dict exists $plan deep] && [dict get $plan deep]} {
                set deep 1
            }
            lassign [dict get $plan footprint] x1 y1 x2 y2
            set well [dict get $plan well]
            if {$well ne "" && $previous ne ""} {
                lassign $previous left bulk
                set well [shift $well [- $x $x1] [- $y1]]
                set low  [max [lindex $left 1] [lindex $well 1]]
                set high [min [lindex $left 3] [lindex $well 3]]
                if {$bulk eq [dict get $plan bulk] && $high > $low} {
                    lappend bridges [list [lindex $left 2] $low [lindex $well 0] $high]
                } else {
                    set x [+ $x [max 0 [- [+ [lindex $left 2] $well_gap] [lindex $well 0]]]]
                }
            }
            lappend members [list $plan [- $x $x1] [- $y1]]
            set previous ""
            if {[dict get $plan well] ne ""} {
                set previous [list [shift [dict get $plan well] [- $x $x1] [- $y1]] [dict get $plan bulk]]
            }
            set x [+ $x [- $x2 $x1] $device_gap]
            set height [max $height [- $y2 $y1]]
        }
        set right [max $right [- $x $device_gap]]
        lappend placed [list $members $height $bridges $deep]
    }
    set count [llength $placed]

    # pads in the channel of their choice
    set pads [choose_channels $placed]
    set next 0

    # drops into the channels, and the span of each net in each channel
    set drops {}
    set reach {}
    set row 0
    foreach entry $placed {
        lassign $entry members
        foreach member $members {
            lassign $member plan dx dy
            foreach pad [dict get $plan pads] {
                set dir [lindex $pads $next]
                incr next
                lassign $pad - net - x y
                set x [snap [+ $x $dx]]
                if {$dir eq "down"} {
                    set channel $row
                    set side above
                } else {
                    set channel [+ $row 1]
                    set side below
                }
                lappend drops [list $channel $net $side $row $x [+ $y $dy]]
                set xs {}
                if {[dict exists $reach $channel $net]} {
                    set xs [dict get $reach $channel $net]
                }
                dict set reach $channel $net [lappend xs $x]
            }
        }
        incr row
    }

    # spines
    set spines [place_spines $reach $right]

    # tracks, lowest level first
    set levels {}
    set spans {}
    set lifted {}
    set risers {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        set intervals {}
        if {[dict exists $reach $channel]} {
            dict for {net xs} [dict get $reach $channel] {
                if {[dict exists $spines $net]} {
                    lappend xs [dict get $spines $net x]
                }
                set start [- [min {*}$xs] 0.21]
                set end   [+ [max {*}$xs] 0.21]

                # A net with one drop would leave a metal3 piece under
                # the minimum area (met3.6), so it is stretched to 0.8 um.
                if {$end - $start < 0.8} {
                    set middle [/ [+ $start $end] 2.0]
                    set start [- $middle 0.4]
                    set end   [+ $middle 0.4]
                }
                dict set intervals $net [list [snap $start] [snap $end]]
            }
        }
        set here {}
        set k 0
        foreach drop $drops {
            lassign $drop index net side - x
            if {$index == $channel} {
                lappend here [list $k $net $side $x]
            }
            incr k
        }

        # A cycle of drops that block each other is broken by taking one
        # drop down to its track on metal4 instead of metal2.
        while 1 {
            set edges [stack_order $here $lifted]
            set order {}
            foreach edge $edges {
                lassign $edge - - high low
                dict lappend order $high $low
            }
            if {![catch {assign_levels $intervals $order} assigned]} {
                break
            }
            set lift ""
            foreach edge $edges {
                lassign $edge above below high low
                if {$high ni $assigned || $low ni $assigned} {continue}
                foreach id [list $above $below] {
                    set drop [lindex $drops $id]
                    set reachable [expr {[lindex $drop 2] eq "above" ? 2 * $channel + 1 : 2 * $channel - 1}]
                    set range [lsort -integer [list [* 2 $channel] $reachable]]
                    if {[metal4_clear $spines $risers [lindex $drop 4] $range]} {
                        set lift [list $id $range]
                        break
                    }
                }
                if {$lift ne ""} {break}
            }
            if {$lift eq ""} {
                error "channel $channel: drops of [join $assigned {, }] block each other"
            }
            lassign $lift id range
            dict set lifted $id 1
            lappend risers [list [lindex $drops $id 4] {*}$range]
        }
        dict set levels $channel $assigned
        dict set spans $channel $intervals
    }

    # rows and channels in y; rows with nothing between them keep the
    # n-well spacing, and rows with a deep n-well keep it clear
    set base {}
    set rowbase {}
    set y 0
    for {set channel 0} {$channel <= $count} {incr channel} {
        set bottom $y
        set used 0
        dict for {net level} [dict get $levels $channel] {
            set used [max $used [+ $level 1]]
        }
        if {$used > 0} {
            if {$channel > 0} {
                set y [+ $y $channel_gap]
            }
            dict set base $channel $y
            set y [+ $y [* $used $track_pitch] $channel_gap]
        } elseif {$channel > 0} {
            set y [+ $y $well_gap]
        }
        # a deep n-well lies 0.5 um inside its footprint
        if {$channel > 0 && $channel < $count} {
            switch [+ [lindex $placed $channel-1 3] [lindex $placed $channel 3]] {
                1 {set y [max $y [+ $bottom $dnwell_clear -0.5]]}
                2 {set y [max $y [+ $bottom [* 2 $dnwell_halo] -1.0]]}
            }
        }
        if {$channel < $count} {
            dict set rowbase $channel [snap $y]
            set y [+ $y [lindex $placed $channel 1]]
        }
    }
    set tracks {}
    dict for {channel assigned} $levels {
        dict for {net level} $assigned {
            dict set tracks $channel $net \
                [snap [+ [dict get $base $channel] [* $level $track_pitch] [/ $track_pitch 2.0]]]
        }
    }

    # devices
    set row 0
    foreach entry $placed {
        lassign $entry members - bridges
        set y [dict get $rowbase $row]
        foreach member $members {
            lassign $member plan dx dy
            emit $plan [snap $dx] [snap [+ $dy $y]]
        }
        foreach bridge $bridges {
            lassign $bridge x1 y1 x2 y2
            fill nwell $x1 [+ $y1 $y] $x2 [+ $y2 $y]
        }
        incr row
    }

    # metal2 drops, sharing a via2 where two of one net meet
    set vias {}
    set k -1
    foreach drop $drops {
        incr k
        lassign $drop channel net - row x y
        set y  [+ $y [dict get $rowbase $row]]
        set ty [dict get $tracks $channel $net]
        if {[dict exists $lifted $k]} {
            contact via2 $x $y
            contact via3 $x $y
            set away [expr {$ty < $y ? 0.6 : -0.6}]
            fill m3 [- $x 0.17] [- $y [/ $away 3.5]] [+ $x 0.17] [+ $y $away]
            fill m4 [- $x $spine_half] $y [+ $x $spine_half] $ty
            contact via3 $x $ty
            continue
        }
        fill m2 [- $x $drop_half] $y [+ $x $drop_half] $ty
        set key [list $channel $net]
        set near ""
        if {[dict exists $vias $key]} {
            foreach vx [dict get $vias $key] {
                if {abs($vx - $x) < 0.6} {
                    set near $vx
                }
            }
        }
        if {$near eq ""} {
            contact via2 $x $ty
            dict lappend vias $key $x
        } else {
            fill m2 [min $x $near] [- $ty 0.19] [max $x $near] [+ $ty 0.19]
        }
    }

    # metal3 tracks
    set labels {}
    dict for {channel intervals} $spans {
        dict for {net span} $intervals {
            lassign $span start end
            set ty [dict get $tracks $channel $net]
            fill m3 $start [- $ty $track_half] $end [+ $ty $track_half]
            if {[dict exists $spines $net]} {
                contact via3 [dict get $spines $net x] $ty
            }
            if {![dict exists $labels $net]} {
                set x [min {*}[dict get $reach $channel $net]]
                dict set labels $net [list [- $x 0.19] [- $ty $track_half] [+ $x 0.19] [+ $ty $track_half]]
            }
        }
    }

    # metal4 spines
    dict for {net spine} $spines {
        set ys {}
        foreach channel [dict get $spine channels] {
            lappend ys [dict get $tracks $channel $net]
        }
        set sx [dict get $spine x]
        fill m4 [- $sx $spine_half] [- [min {*}$ys] $spine_half] \
            [+ $sx $spine_half] [+ [max {*}$ys] $spine_half]
    }
    return $labels
}

# A free pad goes to the channel, below or above its row, where its net
# costs least: the spans of its tracks plus a length for every spine
# stretch. Returns the direction of every pad in placement order.
proc layout::choose_channels {placed} {
    set pads {}
    set row 0
    foreach entry $placed {
        foreach member [lindex $entry 0] {
            lassign $member plan dx
            foreach pad [dict get $plan pads] {
                lassign $pad - net dir x - free
                lappend pads [list $row $net $dir [expr {$free eq "free"}] [+ $x $dx]]
            }
        }
        incr row
    }
    set nets {}
    set k 0
    foreach pad $pads {
        dict lappend nets [lindex $pad 1] $k
        incr k
    }
    for {set pass 0} {$pass < 4} {incr pass} {
        set moved 0
        set k 0
        foreach pad $pads {
            lassign $pad row net dir free
            if {$free} {
                set members [dict get $nets $net]
                set now [net_cost $pads $members]
                lset pads $k 2 [expr {$dir eq "down" ? "up" : "down"}]
                if {[net_cost $pads $members] < $now - 1e-6} {
                    incr moved
                } else {
                    lset pads $k 2 $dir
                }
            }
            incr k
        }
        if {!$moved} {break}
    }
    lmap pad $pads {lindex $pad 2}
}

proc layout::net_cost {pads members} {
    set spans {}
    foreach k $members {
        lassign [lindex $pads $k] row - dir - x
        set channel [expr {$dir eq "down" ? $row : $row + 1}]
        if {[dict exists $spans $channel]} {
            lassign [dict get $spans $channel] low high
            dict set spans $channel [list [min $low $x] [max $high $x]]
        } else {
            dict set spans $channel [list $x $x]
        }
    }
    set cost 0
    dict for {channel span} $spans {
        set cost [+ $cost [- [lindex $span 1] [lindex $span 0]] 2.0]
    }
    set channels [lsort -integer [dict keys $spans]]
    + $cost [* 4.0 [- [lindex $channels end] [lindex $channels 0]]]
}

# A spine is put where it stretches the net's tracks least, then moved
# along the row to the nearest place clear of spines that share a channel
# with it. Nets that span most channels are placed first.
proc layout::place_spines {reach right} {
    variable spine_pitch
    set channels {}
    dict for {channel nets} $reach {
        dict for {net xs} $nets {
            dict lappend channels $net $channel
        }
    }
    set wanted {}
    dict for {net list} $channels {
        if {[llength $list] < 2} {continue}
        set spans {}
        set candidates {}
        foreach channel $list {
            set xs [dict get $reach $channel $net]
            set span [list [min {*}$xs] [max {*}$xs]]
            lappend spans $span
            lappend candidates {*}$span
        }
        set best ""
        foreach x $candidates {
            set cost 0
            foreach span $spans {
                lassign $span low high
                set cost [+ $cost [max 0 [- $low $x] [- $x $high]]]
            }
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $x]
            }
        }
        set low  [min {*}$list]
        set high [max {*}$list]
        lappend wanted [list $net [lindex $best 1] $low $high]
    }
    set wanted [lsort -command {apply {{a b} {
        set da [- [lindex $a 3] [lindex $a 2]]
        set db [- [lindex $b 3] [lindex $b 2]]
        if {$da != $db} {return [- $db $da]}
        string compare [lindex $a 0] [lindex $b 0]
    } ::tcl::mathop}} $wanted]

    set spines {}
    foreach item $wanted {
        lassign $item net x low high
        for {set k 0} {1} {incr k} {
            set step [expr {($k + 1) / 2 * ($k % 2 ? 1 : -1)}]
            set sx [snap [+ $x [* $step $spine_pitch]]]
            if {$sx < 0.5 || $sx > $right - 0.5} {continue}
            set clear 1
            dict for {other spine} $spines {
                lassign [dict get $spine range] olow ohigh
                if {$olow <= $high && $low <= $ohigh
                        && abs([dict get $spine x] - $sx) < $spine_pitch - 1e-6} {
                    set clear 0
                    break
                }
            }
            if {$clear} {break}
        }
        dict set spines $net [dict create x $sx range [list $low $high] \
            channels [lsort -integer [dict get $channels $net]]]
    }
    return $spines
}

# Where a drop from the row below and one from the row above come closer
# than metal2 allows, the lower net must take the lower level. Each edge
# is the drop above, the drop below and their nets.
proc layout::stack_order {drops lifted} {
    set edges {}
    foreach low $drops {
        lassign $low lid lnet lside lx
        if {$lside ne "below" || [dict exists $lifted $lid]} {continue}
        foreach high $drops {
            lassign $high hid hnet hside hx
            if {$hside ne "above" || [dict exists $lifted $hid]} {continue}
            if {$lnet ne $hnet && abs($lx - $hx) < 0.75} {
                lappend edges [list $hid $lid $hnet $lnet]
            }
        }
    }
    return $edges
}

# Metal4 is free at x over a range of channels and rows, counted as 2c for
# channel c and 2r + 1 for row r, when no spine or other riser is near.
proc layout::metal4_clear {spines risers x range} {
    variable spine_pitch
    lassign $range low high
    dict for {net spine} $spines {
        lassign [dict get $spine range] first last
        if {abs([dict get $spine x] - $x) < $spine_pitch
                && 2 * $first <= $high && $low <= 2 * $last} {
            return 0
        }
    }
    foreach riser $risers {
        lassign $riser rx first last
        if {abs($rx - $x) < $spine_pitch && $first <= $high && $low <= $last} {
            return 0
        }
    }
    return 1
}

# Left-edge packing: each level takes, by start, every net whose nets
# below are already on lower levels and whose span clears the last one.
# When no net can be taken the nets left are raised as the error.
proc layout::assign_levels {intervals order} {
    set pending [lsort -real -index 1 [lmap {net span} $intervals {list $net [lindex $span 0] [lindex $span 1]}]]
    set levels {}
    set level 0
    while {[llength $pending]} {
        set last -1e9
        set left {}
        set taken {}
        foreach item $pending {
            lassign $item net start end
            set ready [expr {$start >= $last + 0.35}]
            if {$ready && [dict exists $order $net]} {
                foreach lower [dict get $order $net] {
                    if {![dict exists $levels $lower]} {
                        set ready 0
                        break
                    }
                }
            }
            if {$ready} {
                lappend taken $net
                set last $end
            } else {
                lappend left $item
            }
        }
        if {![llength $taken]} {
            return -code error [lmap item $left {lindex $item 0}]
        }
        foreach net $taken {
            dict set levels $net $level
        }
        set pending $left
        incr level
    }
    return $levels
}

# Port labels go on metal3, on the first track found for each port net.
proc layout::label_ports {labels ports} {
    foreach net $ports {
        if {![dict exists $labels $net]} {
            error "port $net has no wiring"
        }
        setbox {*}[dict get $labels $net]
        label $net c metal3
        port make
    }
}

# Inner nets are labelled the same way but are no ports, so that the
# project's own extraction names every net as the schematic does.
proc layout::label_nets {labels ports} {
    dict for {net box} $labels {
        if {$net in $ports} {
            continue
        }
        setbox {*}$box
        label $net c metal3
    }
}

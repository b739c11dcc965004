# ------------------------------------------------------------------------
# pex.tcl    Own RC extraction with lumped supply nets
# ------------------------------------------------------------------------

namespace eval ::tonic::pex {
    # A net's capacitance is spread over this many of its pieces at most.
    variable spread 4

    # Capacitance kept, as a fraction of Magic's, in total, on each net and
    # between each pair of nets
    variable capacitance 0.01

    # Node voltages of the reduced wire networks against Magic's, as a
    # fraction of the largest voltage on the net
    variable agree 1e-4
}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

# parse TEXT CELL
#
# The subcircuit CELL of a flat netlist that Magic's ext2spice or this
# file wrote, as a dict: ports, devices {name nodes model parameters},
# resistors {a b ohms} and capacitors {a b farads floating}. A capacitor
# that extresist spread over a net's pieces carries Magic's FLOATING
# mark. Any other line fails.
proc ::tonic::pex::parse {text cell} {
    regsub -all {\n\+} $text { } text
    set result [dict create ports {} devices {} resistors {} capacitors {}]
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                dict set result ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -regexp -- $first {
            {^x} {
                set nodes {}
                set parameters {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} {
                        lappend parameters $word
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] < 3} {
                    Fail "$cell: unread device line: $line"
                }
                dict lappend result devices [list [lindex $words 0] [lrange $nodes 0 end-1] \
                    [lindex $nodes end] $parameters]
            }
            {^r} {
                lassign $words - a b value
                dict lappend result resistors [list $a $b [Value $value $line]]
            }
            {^c} {
                lassign $words - a b value
                set floating [expr {[string first **FLOATING $line] >= 0}]
                dict lappend result capacitors [list $a $b [Value $value $line] $floating]
            }
            default {
                Fail "$cell: unread line: $line"
            }
        }
    }
    if {!$found} {
        Fail "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        Fail "subcircuit $cell is not closed"
    }
    return $result
}

proc ::tonic::pex::read {path cell} {
    parse [Text $path netlist] $cell
}

proc ::tonic::pex::Text {path what} {
    if {![file isfile $path]} {
        Fail "$what $path not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# A SPICE value with an optional scale letter, as Magic writes it
proc ::tonic::pex::Value {text line} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> number scale]} {
        Fail "unread value \"$text\" in: $line"
    }
    if {$scale ne ""} {
        set number [expr {$number * [dict get $scales [string tolower $scale]]}]
    }
    expr {double($number)}
}

proc ::tonic::pex::Fail {message} {
    return -level 2 -code error -errorcode {TONIC PEX} $message
}

# Magic names a piece of a wired net NET.tN or NET.nN, and this file
# writes it NET__tN, the form signoff's own extraction uses.
proc ::tonic::pex::net {node} {
    if {[regexp {^(.+?)(?:\.|__)[nt][0-9]+$} $node -> base]} {
        return $base
    }
    return $node
}

# Positions of the pieces that extresist wrote to CELL_flat.res.ext, as a
# dict of node names to "x y" in Magic's units
proc ::tonic::pex::positions {path} {
    set positions {}
    foreach line [split [Text $path "resistance file"] \n] {
        if {![string match rnode* $line]} {
            continue
        }
        if {![regexp {^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?[0-9]+)\s+(-?[0-9]+)\s} $line -> node x y]} {
            Fail "unread line in $path: $line"
        }
        dict set positions $node "$x $y"
    }
    if {![dict size $positions]} {
        Fail "$path holds no node"
    }
    return $positions
}

# ------------------------------------------------------------------------
# Names of the pieces
# ------------------------------------------------------------------------

# canonical RC POSITIONS
#
# Magic numbers the pieces of a net differently from one run to the next,
# and the reduction and the placing of capacitance follow the names, so
# the same layout gave a different netlist on every build. Each piece is
# therefore named again from what does not change: the device terminals
# it carries, or else its position, refined by the names of its
# neighbours and the resistance to each until no two pieces of a net
# share a name. Returns RC with every piece named NET.nK, K counted in
# that order. Pieces that stay alike keep Magic's order among them.
proc ::tonic::pex::canonical {rc positions} {
    set keys {}
    set terminals {}
    foreach device [dict get $rc devices] {
        lassign $device name nodes
        set k 0
        foreach node $nodes {
            dict lappend terminals $node $name:$k
            incr k
        }
    }
    set links {}
    foreach resistor [dict get $rc resistors] {
        lassign $resistor a b ohms
        set value [format %.6g $ohms]
        dict lappend links $a [list $b $value]
        dict lappend links $b [list $a $value]
    }
    set pieces {}
    foreach node [lsort -unique [concat [dict keys $terminals] [dict keys $links]]] {
        if {$node eq [net $node]} {
            continue
        }
        if {[dict exists $terminals $node]} {
            set key "d [lsort [dict get $terminals $node]]"
        } elseif {[dict exists $positions $node]} {
            set key "p [dict get $positions $node]"
        } else {
            Fail "piece $node has no device and no position"
        }
        dict set keys $node $key
        lappend pieces $node
    }

    # refinement by neighbours, limited by count
    set distinct [llength [lsort -unique [dict values $keys]]]
    for {set round 0} {$round < 20 && $distinct < [llength $pieces]} {incr round} {
        set next {}
        foreach node $pieces {
            set around {}
            if {[dict exists $links $node]} {
                foreach link [dict get $links $node] {
                    lassign $link other value
                    set name [expr {[dict exists $keys $other] ? [dict get $keys $other] : $other}]
                    lappend around "{$name} $value"
                }
            }
            dict set next $node [list [dict get $keys $node] [lsort $around]]
        }
        set keys $next
        set count [llength [lsort -unique [dict values $keys]]]
        if {$count == $distinct} {
            break
        }
        set distinct $count
    }

    # names counted by key within each net
    set bynet {}
    foreach node $pieces {
        dict lappend bynet [net $node] [list [dict get $keys $node] $node]
    }
    set names {}
    dict for {base entries} $bynet {
        set k 0
        foreach entry [lsort -index 0 $entries] {
            dict set names [lindex $entry 1] $base.n[incr k]
        }
    }
    set rename {{node names} {expr {[dict exists $names $node] ? [dict get $names $node] : $node}}}

    set devices {}
    foreach device [dict get $rc devices] {
        lassign $device name nodes model parameters
        lappend devices [list $name [lmap node $nodes {apply $rename $node $names}] $model $parameters]
    }
    set resistors {}
    foreach resistor [dict get $rc resistors] {
        lassign $resistor a b ohms
        lappend resistors [list [apply $rename $a $names] [apply $rename $b $names] $ohms]
    }
    set capacitors {}
    foreach capacitor [dict get $rc capacitors] {
        lassign $capacitor a b farads floating
        lappend capacitors [list [apply $rename $a $names] [apply $rename $b $names] \
            [format %.4g $farads] $floating]
    }
    dict replace $rc devices $devices resistors [lsort -index 0 [lsort -index 1 $resistors]] \
        capacitors [lsort -index 0 [lsort -index 1 $capacitors]]
}

# ------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------

# merge RC C CELL PORTS SUPPLIES
#
# RC and C are the parsed resistance and capacitance passes. Returns the
# netlist text: the devices of RC, its wire resistors with every piece of
# a supply net joined to the net and every piece that no device touches
# eliminated exactly, and the capacitors of C, each spread over up to
# `spread` pieces of both its nets in proportion to the capacitance that
# extresist gave each piece. RC's own capacitors are dropped, because
# extresist counts each net's capacitance a second time.
proc ::tonic::pex::merge {rc c cell ports supplies} {
    variable spread

    set missing {}
    foreach port $ports {
        if {$port ni [dict get $rc ports] && $port ni [dict get $c ports]} {
            lappend missing $port
        }
    }
    if {[llength $missing]} {
        Fail "$cell: ports [join $missing {, }] are in neither pass"
    }

    # devices, and the nodes that must stay
    set lines {}
    set kept {}
    foreach port $ports {
        dict set kept $port 1
    }
    foreach device [dict get $rc devices] {
        lassign $device name nodes model parameters
        set nodes [lmap node $nodes {Node $node $supplies}]
        foreach node $nodes {
            dict set kept $node 1
            dict set kept [net $node] 1
        }
        lappend lines [join [list $name {*}$nodes $model {*}$parameters]]
    }
    if {![llength $lines]} {
        Fail "$cell: the resistance pass holds no device"
    }

    # wire network as conductances
    set links {}
    foreach resistor [dict get $rc resistors] {
        lassign $resistor a b ohms
        set a [Node $a $supplies]
        set b [Node $b $supplies]
        if {$a eq $b} {
            continue
        }
        if {[net $a] ne [net $b]} {
            Fail "$cell: wire resistor between two nets, $a and $b"
        }
        set siemens [expr {1.0 / max($ohms, 1e-3)}]
        dict set links $a $b [expr {[Sum [Around $links $a] $b] + $siemens}]
        dict set links $b $a [dict get $links $a $b]
        dict set kept [net $a] 1
    }

    # piece weights from extresist's spread capacitance
    set weights {}
    foreach capacitor [dict get $rc capacitors] {
        lassign $capacitor a b farads floating
        if {!$floating} {
            continue
        }
        foreach node [list $a $b] {
            set node [Node $node $supplies]
            if {$node ne [net $node]} {
                dict set weights $node [expr {[Sum $weights $node] + $farads}]
            }
        }
    }

    lassign [Reduce $links $kept $weights] links weights

    set k 0
    foreach a [lsort [dict keys $links]] {
        dict for {b siemens} [dict get $links $a] {
            if {[string compare $a $b] < 0} {
                lappend lines [format "Rw%d %s %s %.6g" $k $a $b [expr {1.0 / $siemens}]]
                incr k
            }
        }
    }

    # capacitors of the first pass, spread
    set pieces {}
    dict for {node weight} $weights {
        dict set pieces [net $node] $node $weight
    }
    set shares {}
    foreach capacitor [dict get $c capacitors] {
        lassign $capacitor a b farads
        if {$a eq $b || $farads <= 0} {
            continue
        }
        foreach one [Pieces $pieces $a $spread] two [Pieces $pieces $b $spread] {
            set pair [lsort [list $one $two]]
            if {[lindex $pair 0] ne [lindex $pair 1]} {
                dict set shares $pair [expr {[Sum $shares $pair] + $farads / $spread}]
            }
        }
    }
    set k 0
    foreach pair [lsort [dict keys $shares]] {
        lappend lines [format "Cw%d %s %s %.6g" $k {*}$pair [dict get $shares $pair]]
        incr k
    }

    set text "* $cell, extracted by tonic::pex with the supply nets lumped\n"
    append text ".subckt $cell [join $ports]\n"
    append text [join $lines \n]
    append text "\n.ends $cell\n"
    return $text
}

# A piece of a supply net is the supply net itself.
proc ::tonic::pex::Node {node supplies} {
    set base [net $node]
    if {$base in $supplies} {
        return $base
    }
    return [string map {. __} $node]
}

proc ::tonic::pex::Around {links node} {
    if {[dict exists $links $node]} {
        return [dict get $links $node]
    }
    return {}
}

# Reduce LINKS KEPT WEIGHTS
#
# Eliminates every node of the conductance graph LINKS that is not in
# KEPT, replacing its star by the equal mesh among its neighbours, which
# is exact at DC and, with no capacitance left on the node, at any
# frequency. A node is eliminated only where its mesh adds no more links
# than its star had, so the matrix does not fill in. Its weight goes to
# its neighbours in proportion to their conductance. Returns the links
# and weights left.
proc ::tonic::pex::Reduce {links kept weights} {
    set changed 1
    while {$changed} {
        set changed 0
        foreach node [lsort [dict keys $links]] {
            if {[dict exists $kept $node] || ![dict exists $links $node]} {
                continue
            }
            set around [dict get $links $node]
            set neighbours [dict keys $around]
            set degree [llength $neighbours]
            set added 0
            for {set i 0} {$i < $degree} {incr i} {
                for {set j [expr {$i + 1}]} {$j < $degree} {incr j} {
                    if {![dict exists $links [lindex $neighbours $i] [lindex $neighbours $j]]} {
                        incr added
                    }
                }
            }
            if {$added > $degree} {
                continue
            }

            set total 0.0
            foreach other $neighbours {
                set total [expr {$total + [dict get $around $other]}]
            }
            for {set i 0} {$i < $degree} {incr i} {
                set a [lindex $neighbours $i]
                for {set j [expr {$i + 1}]} {$j < $degree} {incr j} {
                    set b [lindex $neighbours $j]
                    set siemens [expr {[dict get $around $a] * [dict get $around $b] / $total \
                        + [Sum [dict get $links $a] $b]}]
                    dict set links $a $b $siemens
                    dict set links $b $a $siemens
                }
            }
            set weight [Sum $weights $node]
            foreach other $neighbours {
                dict unset links $other $node
                if {$weight > 0} {
                    dict set weights $other [expr {[Sum $weights $other] \
                        + $weight * [dict get $around $other] / $total}]
                }
            }
            dict unset links $node
            dict unset weights $node
            set changed 1
        }
    }
    return [list $links $weights]
}

# COUNT nodes of NET drawn evenly by the pieces' weights, heaviest pieces
# taking more of them. A net with no weighted piece stays on its own node.
proc ::tonic::pex::Pieces {pieces net count} {
    if {![dict exists $pieces $net]} {
        return [lrepeat $count $net]
    }
    set ordered [lsort -index 0 -stride 2 [dict get $pieces $net]]
    set total 0.0
    foreach {piece weight} $ordered {
        set total [expr {$total + $weight}]
    }
    if {$total <= 0} {
        return [lrepeat $count $net]
    }
    set chosen {}
    for {set k 0} {$k < $count} {incr k} {
        set mark [expr {($k + 0.5) / $count * $total}]
        set sum 0.0
        foreach {piece weight} $ordered {
            set sum [expr {$sum + $weight}]
            if {$sum >= $mark} {
                break
            }
        }
        lappend chosen $piece
    }
    return $chosen
}

# ------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------

# check NETLIST RC C SUPPLIES ?DIR?
#
# Holds the merged netlist to Magic's two passes. Every device sits on the
# pieces that Magic gave it, every net but the supplies keeps wire
# resistance where Magic's pass has it, and the network that is left must
# give every node that it keeps the voltage of Magic's network, which
# ngspice solves for both in DIR. The capacitance in total, on each net
# and between each pair of nets lies within `capacitance` of the first
# pass. Returns a dict of the figures, or fails naming the fault.
proc ::tonic::pex::check {netlist rc c supplies {dir ""}} {
    variable capacitance

    # devices
    set drawn [llength [dict get $rc devices]]
    set kept  [llength [dict get $netlist devices]]
    if {$kept != $drawn} {
        Fail "the netlist holds $kept devices, Magic extracted $drawn"
    }

    # wire resistance on each signal net
    foreach {name parsed} [list magic $rc netlist $netlist] {
        set wires($name) {}
        foreach resistor [dict get $parsed resistors] {
            lassign $resistor a b value
            set a [Node $a $supplies]
            set b [Node $b $supplies]
            if {[net $a] ne [net $b]} {
                Fail "$name: wire resistor between two nets, $a and $b"
            }
            if {[net $a] in $supplies} {
                if {$name eq "netlist"} {
                    Fail "supply net [net $a] still has wire resistance"
                }
                continue
            }
            if {$a ne $b} {
                dict lappend wires($name) [net $a] [list $a $b $value]
            }
        }
    }
    if {![dict size $wires(magic)]} {
        Fail "the resistance pass holds no wire resistor on a signal net"
    }
    dict for {base resistors} $wires(magic) {
        if {![dict exists $wires(netlist) $base]} {
            Fail "net $base lost its wire resistance ([llength $resistors] resistors in Magic's pass)"
        }
    }
    dict for {base resistors} $wires(netlist) {
        if {![dict exists $wires(magic) $base]} {
            Fail "net $base has wire resistance that Magic's pass does not"
        }
    }

    # every device on the pieces that Magic gave it
    foreach one [dict get $netlist devices] two [dict get $rc devices] {
        lassign $two name nodes model parameters
        set two [list $name [lmap node $nodes {Node $node $supplies}] $model $parameters]
        if {$one ne $two} {
            Fail "device [lindex $one 0] reads \"[join [concat {*}$one]]\", Magic's pass\
                \"[join [concat {*}$two]]\""
        }
    }
    set worst [Equivalent $wires(magic) $wires(netlist) $dir]

    # capacitance in total, by net and by pair of nets
    foreach {name parsed} [list magic $c netlist $netlist] {
        set total($name) 0.0
        set bynet($name) {}
        set bypair($name) {}
        foreach capacitor [dict get $parsed capacitors] {
            lassign $capacitor a b farads
            if {[net $a] eq [net $b]} {
                continue
            }
            set total($name) [expr {$total($name) + $farads}]
            foreach base [list [net $a] [net $b]] {
                dict set bynet($name) $base [expr {[Sum $bynet($name) $base] + $farads}]
            }
            set pair [lsort [list [net $a] [net $b]]]
            dict set bypair($name) $pair [expr {[Sum $bypair($name) $pair] + $farads}]
        }
    }
    if {$total(magic) <= 0} {
        Fail "the capacitance pass holds no capacitance"
    }
    Within "capacitance" $total(netlist) $total(magic) $capacitance
    dict for {base farads} $bynet(magic) {
        Within "capacitance on $base" [Sum $bynet(netlist) $base] $farads $capacitance
    }
    dict for {pair farads} $bypair(magic) {
        Within "capacitance between [join $pair { and }]" [Sum $bypair(netlist) $pair] \
            $farads $capacitance
    }
    dict for {pair farads} $bypair(netlist) {
        if {![dict exists $bypair(magic) $pair]} {
            Fail "capacitance between [join $pair { and }] that Magic's pass does not have"
        }
    }

    set count 0
    dict for {base resistors} $wires(netlist) {
        incr count [llength $resistors]
    }
    set magic 0
    dict for {base resistors} $wires(magic) {
        incr magic [llength $resistors]
    }
    dict create devices $kept resistors $count magic_resistors $magic \
        nets [dict size $wires(netlist)] worst_node [lindex $worst 0] \
        worst_difference [lindex $worst 1] \
        capacitance $total(netlist) magic_capacitance $total(magic)
}

# Equivalent MAGIC NETLIST DIR
#
# Both are dicts of wire resistors {a b ohms} by net. Each net's base
# node is grounded in both networks and every other node of the netlist's
# network takes a current of its own, and ngspice solves both. Returns
# the node whose voltages differ most, relative to the largest voltage of
# its net, with that difference. Over `agree` fails.
proc ::tonic::pex::Equivalent {magic netlist dir} {
    variable agree
    set lines [list "* wire networks, Magic's (m_) and the netlist's (n_)"]
    set k 0
    set probes {}
    dict for {base resistors} $netlist {
        if {![dict exists $magic $base]} {
            Fail "net $base is in the netlist's wiring only"
        }
        set magicNodes {}
        foreach resistor [dict get $magic $base] {
            lassign $resistor a b ohms
            lappend lines "Rm[incr k] m_$a m_$b [format %.9g [expr {max($ohms, 1e-3)}]]"
            dict set magicNodes $a 1
            dict set magicNodes $b 1
        }
        set nodes {}
        foreach resistor $resistors {
            lassign $resistor a b ohms
            lappend lines "Rn[incr k] n_$a n_$b [format %.9g $ohms]"
            dict set nodes $a 1
            dict set nodes $b 1
        }
        if {![dict exists $nodes $base]} {
            Fail "net $base: its own node is not in the netlist's wiring"
        }
        set index 0
        foreach node [lsort [dict keys $nodes]] {
            if {![dict exists $magicNodes $node]} {
                Fail "net $base: node $node is not in Magic's network"
            }
            foreach side {m n} {
                lappend lines "R$side[incr k] ${side}_$node 0 1e12"
            }
            if {$node eq $base} {
                lappend lines "Vm$k m_$node 0 0" "Vn$k n_$node 0 0"
                continue
            }
            set amps [format %.3e [expr {1e-6 * (1 + $index % 7) * ($index % 2 ? -1 : 1)}]]
            incr index
            lappend lines "Im$k 0 m_$node dc $amps" "In$k 0 n_$node dc $amps"
            dict lappend probes $base $node
        }
        foreach node [dict keys $magicNodes] {
            if {![dict exists $nodes $node]} {
                lappend lines "Rm[incr k] m_$node 0 1e12"
            }
        }
    }
    lappend lines .control {set num_threads=1} op
    dict for {base nodes} $probes {
        foreach node $nodes {
            lappend lines "print v(m_$node) v(n_$node)"
        }
    }
    lappend lines .endc .end

    set options {}
    if {$dir ne ""} {
        set options [list -dir $dir]
    }
    set figures [::tonic::spice::run [join $lines \n] {*}$options]

    set worst [list "" 0.0]
    dict for {base nodes} $probes {
        set largest 0.0
        foreach node $nodes {
            foreach side {m n} {
                set key [string tolower v(${side}_$node)]
                if {![dict exists $figures $key]} {
                    Fail "net $base: ngspice gave no voltage for ${side}_$node"
                }
                set largest [expr {max($largest, abs([dict get $figures $key]))}]
            }
        }
        foreach node $nodes {
            set one [dict get $figures [string tolower v(m_$node)]]
            set two [dict get $figures [string tolower v(n_$node)]]
            set difference [expr {$largest > 0 ? abs($one - $two) / $largest : 0.0}]
            if {$difference > [lindex $worst 1]} {
                set worst [list $node $difference]
            }
        }
    }
    if {[lindex $worst 1] > $agree} {
        Fail [format "node %s: the netlist's wiring differs from Magic's by %.3g of its net's largest voltage" \
            {*}$worst]
    }
    return $worst
}

proc ::tonic::pex::Sum {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return 0.0
}

proc ::tonic::pex::Within {what value reference fraction} {
    if {abs($value - $reference) > $fraction * abs($reference)} {
        Fail [format "%s is %.6g fF, Magic's %.6g fF (%+.2f %%, %.0f %% allowed)" $what \
            [expr {$value * 1e15}] [expr {$reference * 1e15}] \
            [expr {100.0 * ($value - $reference) / $reference}] [expr {100.0 * $fraction}]]
    }
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

# write CELL ?DIR? ?SUPPLIES?
#
# Merges DIR/CELL.rc.spice and DIR/CELL.c.spice, which layout/extract.tcl
# writes, into DIR/CELL.spice, checks it and returns the check's figures.
# The ports are the schematic's, in order.
proc ::tonic::pex::write {cell {dir ""} {supplies {vdd vss}}} {
    if {$dir eq ""} {
        set dir [file join [::tonic::root] build pex]
    }
    set schematic [file join [::tonic::root] build xschem $cell.spice]
    if {![file isfile $schematic]} {
        Fail "schematic netlist $schematic not found, run make build"
    }
    set channel [open $schematic]
    set ports [::tonic::extracted::ports [::read $channel] $cell]
    close $channel

    set flat ${cell}_flat
    set rc [canonical [read [file join $dir $cell.rc.spice] $flat] \
        [positions [file join $dir $flat.res.ext]]]
    set c  [read [file join $dir $cell.c.spice] $flat]
    set text [merge $rc $c $cell $ports $supplies]
    set path [file join $dir $cell.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    check [read $path $cell] $rc $c $supplies [file join $dir check]
}

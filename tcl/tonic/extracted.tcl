# ------------------------------------------------------------------------
# extracted.tcl    Extracted devices matched to the net table
# ------------------------------------------------------------------------

namespace eval ::tonic::extracted {}

# Devices of one subcircuit as {instance model nets nodes}, continuation
# lines joined. Only X lines of kit transistors and resistors are taken,
# and parasitic capacitors are passed over, as are wire resistors, which
# join two pieces of one net. Nets are the whole-net names, and nodes the
# pieces that the device touches.
proc ::tonic::extracted::devices {text cell} {
    set devices {}
    foreach line [Lines $text $cell] {
        if {![regexp -nocase {^x} $line]} {
            if {[regexp -nocase {^r\S*\s+(\S+)\s+(\S+)} $line -> one two] \
                    && [Base $one] eq [Base $two]} {
                continue
            }
            if {[regexp -nocase {^[mrqd]} $line]} {
                return -code error -errorcode {TONIC EXTRACTED} \
                    "$cell: device outside the kit's subcircuits: $line"
            }
            continue
        }
        set words [Words $line]
        set model [lindex $words end]
        set nodes [lrange $words 1 end-1]
        set nets  [lmap node $nodes {Base $node}]
        set kind  [Kind $model]
        set count [dict get {mos 4 res 3} $kind]
        if {[llength $nets] != $count} {
            return -code error -errorcode {TONIC EXTRACTED} \
                "$cell: expected $count nets on [lindex $words 0]: $line"
        }
        lappend devices [list [lindex $words 0] $model $nets $nodes]
    }
    return $devices
}

# Every node that a line inside the subcircuit touches, pieces of wired
# nets included, each once in the order first met.
proc ::tonic::extracted::nets {text cell} {
    set nets {}
    foreach line [Lines $text $cell] {
        set words [Words $line]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^x} {set nodes [lrange $words 1 end-1]}
            {^[rc]} {set nodes [lrange $words 1 2]}
            default {continue}
        }
        foreach node $nodes {
            dict set nets $node {}
        }
    }
    return [dict keys $nets]
}

# spread TEXT CELL VALUES
#
# VALUES gives a voltage for some nodes. Every node that reaches one of
# them through resistors alone (kit resistors and wire resistors) takes
# the value of the nearest, counted in resistors, and the first given on
# a tie. Returns VALUES with those nodes added.
proc ::tonic::extracted::spread {text cell values} {
    set links {}
    foreach line [Lines $text $cell] {
        set words [Words $line]
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first eq "r"} {
            lassign $words - one two
        } elseif {$first eq "x" && [catch {Kind [lindex $words end]} kind] == 0 && $kind eq "res"} {
            lassign $words - one two
        } else {
            continue
        }
        dict lappend links $one $two
        dict lappend links $two $one
    }

    dict for {node value} $values {
        ::tonic::numbers "value of $node" $value
    }
    set result $values
    set front [dict keys $values]
    while {[llength $front]} {
        set next {}
        foreach node $front {
            if {![dict exists $links $node]} {
                continue
            }
            foreach other [dict get $links $node] {
                if {![dict exists $result $other]} {
                    dict set result $other [dict get $result $node]
                    lappend next $other
                }
            }
        }
        set front $next
    }
    return $result
}

proc ::tonic::extracted::ports {text cell} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name ports] && $name eq $cell} {
            return [Words $ports]
        }
    }
    return -code error -errorcode {TONIC EXTRACTED} "no subcircuit $cell in the netlist"
}

# the words of a netlist line that are not parameters
proc ::tonic::extracted::Words {line} {
    lmap word $line {expr {[string match *=* $word] ? [continue] : $word}}
}

# Magic names the pieces of a net split by wire resistance NET__PLACE.
proc ::tonic::extracted::Base {net} {
    set at [string first __ $net]
    if {$at > 0} {
        return [string range $net 0 $at-1]
    }
    return $net
}

# Lines inside the subcircuit, continuation lines joined.
proc ::tonic::extracted::Lines {text cell} {
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    if {!$found} {
        return -code error -errorcode {TONIC EXTRACTED} "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        return -code error -errorcode {TONIC EXTRACTED} "subcircuit $cell is not closed"
    }
    return $lines
}

proc ::tonic::extracted::Kind {model} {
    if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
        return mos
    }
    if {[regexp {^sky130_fd_pr__res_} $model]} {
        return res
    }
    return -code error -errorcode {TONIC EXTRACTED} "unknown device model $model"
}

# ------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------

# Every extracted transistor is given to the one net-table transistor
# with its model, gate, bulk and channel nets (drain and source in either
# order). The result maps each table name to its extracted instances,
# each with its drain net. A transistor that matches none or two fails,
# and so does a table transistor that is not drawn.
proc ::tonic::extracted::match {devices table} {
    set result {}
    foreach entry $table {
        lassign $entry name symbol pins
        if {[string match *fet_* $symbol]} {
            dict set result $name {}
        }
    }
    foreach device $devices {
        lassign $device instance model nets
        if {[Kind $model] ne "mos"} {
            continue
        }
        lassign $nets drain gate source bulk
        set owners {}
        foreach entry $table {
            lassign $entry name symbol pins
            if {"sky130_fd_pr__$symbol" ne $model} {
                continue
            }
            if {[dict get $pins G] ne $gate || [dict get $pins B] ne $bulk} {
                continue
            }
            if {[lsort [list [dict get $pins D] [dict get $pins S]]] ne [lsort [list $drain $source]]} {
                continue
            }
            lappend owners $name
        }
        if {[llength $owners] != 1} {
            return -code error -errorcode {TONIC EXTRACTED} \
                "$instance ($model $nets) matches [llength $owners] devices of the net table: $owners"
        }
        dict lappend result [lindex $owners 0] [list $instance $drain]
    }
    dict for {name instances} $result {
        if {![llength $instances]} {
            return -code error -errorcode {TONIC EXTRACTED} "$name is not in the extracted netlist"
        }
    }
    return $result
}

# ------------------------------------------------------------------------
# Loop probe
# ------------------------------------------------------------------------

# breakGate TEXT CELL INSTANCES NODE
#
# Moves the gate of each transistor in INSTANCES onto the new node NODE
# and puts a probe between it and the gate's old node: Vloop, which takes
# the voltage injection, and Iloop, which takes the current injection.
# Continuation lines are joined. Returns the new text and the old gate
# node of the first of INSTANCES in the netlist.
# With wire resistance each finger's gate sat on its own piece of the
# net, and all of them now share one node.
proc ::tonic::extracted::breakGate {text cell instances node} {
    if {![llength $instances]} {
        return -code error -errorcode {TONIC EXTRACTED} "breakGate: no instance given"
    }
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside 0
    set found 0
    set driver ""
    set moved {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> name] && $name eq $cell} {
            set inside 1
            set found 1
        } elseif {$inside && [regexp -nocase {^\.ends} $trimmed]} {
            if {$driver eq ""} {
                return -code error -errorcode {TONIC EXTRACTED} \
                    "breakGate: none of $instances is in $cell"
            }
            lappend lines "Vloop $node $driver dc 0 ac 1" "Iloop 0 $node dc 0 ac 0"
            set inside 0
        } elseif {$inside && [lindex $trimmed 0] in $instances} {
            set instance [lindex $trimmed 0]
            set words [Words $trimmed]
            if {[llength $words] != 6} {
                return -code error -errorcode {TONIC EXTRACTED} \
                    "breakGate: $instance is not a transistor: $trimmed"
            }
            set gate [lindex $words 2]
            if {$driver eq ""} {
                set driver $gate
            } elseif {[Base $gate] ne [Base $driver]} {
                return -code error -errorcode {TONIC EXTRACTED} \
                    "breakGate: gates on two nets, [Base $driver] and [Base $gate]"
            }
            set parts [regexp -all -inline {\S+} $trimmed]
            set line [join [lreplace $parts 2 2 $node]]
            lappend moved $instance
        }
        lappend lines $line
    }
    if {!$found} {
        return -code error -errorcode {TONIC EXTRACTED} "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        return -code error -errorcode {TONIC EXTRACTED} "subcircuit $cell is not closed"
    }
    foreach instance $instances {
        if {$instance ni $moved} {
            return -code error -errorcode {TONIC EXTRACTED} "breakGate: $instance is not in $cell"
        }
    }
    return [list [join $lines \n] $driver]
}

# breakGates TEXT CELL PROBES
#
# PROBES holds pairs of a new node and transistor instances. Each group's
# gates are moved onto its node as by breakGate, and the probe sources of
# the k-th pair are named Vloopk and Iloopk. Returns the new text and the
# old gate node of each group.
proc ::tonic::extracted::breakGates {text cell probes} {
    if {![llength $probes] || [llength $probes] % 2} {
        return -code error -errorcode {TONIC EXTRACTED} \
            "breakGates: probes come in pairs of node and instances"
    }
    set nodes {}
    set seen {}
    foreach {node instances} $probes {
        if {$node in $nodes} {
            return -code error -errorcode {TONIC EXTRACTED} "breakGates: node $node given twice"
        }
        lappend nodes $node
        foreach instance $instances {
            if {$instance in $seen} {
                return -code error -errorcode {TONIC EXTRACTED} \
                    "breakGates: $instance is in two probes"
            }
            lappend seen $instance
        }
    }

    set drivers {}
    set k 0
    foreach {node instances} $probes {
        incr k
        lassign [breakGate $text $cell $instances $node] text driver
        set text [string map [list "\nVloop $node " "\nVloop$k $node " \
            "\nIloop 0 $node " "\nIloop$k 0 $node "] $text]
        lappend drivers $driver
    }
    list $text $drivers
}

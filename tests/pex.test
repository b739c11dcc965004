# ------------------------------------------------------------------------
# pex.test    Own RC extraction, merge and check
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 \
    [file join [file dirname [file dirname [file normalize [info script]]]] tcl]]
package require tonic

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [tonic::root] build tests pex]
file delete -force $scratch
file mkdir $scratch

proc caseFile {name} {
    file join $::cases $name
}

proc parsed {name} {
    tonic::pex::read [caseFile $name] cell_flat
}

proc positions {name} {
    tonic::pex::positions [caseFile $name]
}

# RC CASE merged with the capacitance pass, pieces named again first
proc merged {{rc pex_rc} {positions {}}} {
    if {$positions eq ""} {
        set positions [positions $rc.positions]
    }
    set canonical [tonic::pex::canonical [parsed $rc.spice] $positions]
    tonic::pex::merge $canonical [parsed pex_c.spice] cell {vdd vss a out} {vdd vss}
}

# check of a netlist text against the two case passes
proc checked {text {tag run}} {
    set path [file join $::scratch $tag.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set canonical [tonic::pex::canonical [parsed pex_rc.spice] [positions pex_rc.positions]]
    tonic::pex::check [tonic::pex::read $path cell] $canonical [parsed pex_c.spice] \
        {vdd vss} [file join $::scratch $tag]
}

# resistance between two nodes from a netlist text
proc ohms {text one two} {
    foreach line [split $text \n] {
        if {[regexp {^Rw\S+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value]
                && [lsort [list $a $b]] eq [lsort [list $one $two]]} {
            return $value
        }
    }
    return none
}

proc scaleCapacitors {text factor} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(Cw\S+\s+\S+\s+\S+)\s+(\S+)$} $line -> head value]} {
            set line "$head [format %.6g [expr {$value * $factor}]]"
        }
        lappend lines $line
    }
    join $lines \n
}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

test pex-1.1 {both passes are read with their devices and wires} -body {
    set rc [parsed pex_rc.spice]
    list [llength [dict get $rc devices]] [llength [dict get $rc resistors]] \
        [llength [dict get $rc capacitors]] [dict get $rc ports]
} -result {2 8 10 {vdd vss a out}}

test pex-1.2 {FLOATING marks the capacitors extresist spread} -body {
    lmap capacitor [dict get [parsed pex_rc.spice] capacitors] {lindex $capacitor 3}
} -result {0 0 0 0 0 0 1 1 1 1}

test pex-1.3 {values with scale letters} -body {
    lmap text {2.5f 1.2meg 3k 1e-3 7} {format %.4g [tonic::pex::Value $text x]}
} -result {2.5e-15 1.2e+06 3000 0.001 7}

test pex-1.4 {a garbled value fails} -body {
    parsed pex_garbled.spice
} -returnCodes error -match glob -result {unread value "1O"*}

test pex-1.5 {a line that is no device, resistor or capacitor fails} -body {
    parsed pex_stray.spice
} -returnCodes error -match glob -result {cell_flat: unread line: V0 a 0 1}

test pex-1.6 {a missing pass fails} -body {
    tonic::pex::read [caseFile pex_absent.spice] cell_flat
} -returnCodes error -match glob -result {netlist * not found}

test pex-1.7 {a netlist without the cell fails} -body {
    tonic::pex::read [caseFile pex_rc.spice] other
} -returnCodes error -result {no subcircuit other in the netlist}

test pex-1.8 {an unclosed subcircuit fails} -body {
    tonic::pex::parse ".subckt cell_flat a\nR0 a a.t0 1\n" cell_flat
} -returnCodes error -result {subcircuit cell_flat is not closed}

test pex-1.9 {pieces belong to their net in both spellings} -body {
    list [tonic::pex::net a.t12] [tonic::pex::net a__n3] [tonic::pex::net vc2r] \
        [tonic::pex::net t1u2]
} -result {a a vc2r t1u2}

# ------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------

test pex-2.1 {ports come in the schematic's order} -body {
    lindex [split [merged] \n] 1
} -result {.subckt cell vdd vss a out}

test pex-2.2 {supply pieces are joined to their net} -body {
    list [regexp {vss__|vss\.} [merged]] [lrange [lsearch -inline [split [merged] \n] X0*] 0 4]
} -result {0 {X0 out__n1 a__n1 vss vss}}

# Eliminating a.n0 and a.n1 by hand: R1 10 (to a), R2 20 (to a.t0) and
# R3 5 + 7 = 12 (to a.t1) form a star, whose mesh has each resistance
# (R1 R2 + R2 R3 + R3 R1) / opposite leg = 560 / leg.
test pex-2.3 {inner pieces are eliminated exactly} -body {
    set text [merged]
    list [ohms $text a a__n1] [ohms $text a a__n2] [ohms $text a__n1 a__n2] \
        [regexp {a__n[34]} $text]
} -result {46.6667 28 56 0}

test pex-2.4 {pieces that a device touches keep their wires} -body {
    set text [merged]
    list [ohms $text out out__n1] [ohms $text out out__n2]
} -result {3 4}

test pex-2.5 {every capacitance of the first pass is kept} -body {
    set total 0.0
    foreach capacitor [dict get [tonic::pex::parse [merged] cell] capacitors] {
        set total [expr {$total + [lindex $capacitor 2]}]
    }
    format %.4g [expr {$total * 1e15}]
} -result 10

test pex-2.6 {weights unequal in one order} -body {
    tonic::pex::Pieces {n {n__p1 1.0 n__p2 3.0}} n 4
} -result {n__p1 n__p2 n__p2 n__p2}

test pex-2.7 {weights unequal in the other order} -body {
    tonic::pex::Pieces {n {n__p1 3.0 n__p2 1.0}} n 4
} -result {n__p1 n__p1 n__p1 n__p2}

test pex-2.8 {a net without weighted pieces keeps its own node} -body {
    tonic::pex::Pieces {n {n__p1 3.0}} m 2
} -result {m m}

test pex-2.9 {a port in neither pass fails} -body {
    tonic::pex::merge [parsed pex_rc.spice] [parsed pex_c.spice] cell {vdd vss a out b} {vdd vss}
} -returnCodes error -result {cell: ports b are in neither pass}

# ------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------

test pex-3.1 {the merged netlist passes} -body {
    set figures [checked [merged] good]
    list [dict get $figures devices] [dict get $figures nets] [dict get $figures resistors] \
        [dict get $figures magic_resistors] [format %.4g [expr {[dict get $figures capacitance] * 1e15}]]
} -result {2 2 5 6 10}

test pex-3.2 {a signal net that lost its wire resistance fails} -body {
    set lines {}
    foreach line [split [merged] \n] {
        if {[regexp {^Rw\S+ a} $line]} {
            continue
        }
        lappend lines [string map {a__n1 a a__n2 a} $line]
    }
    checked [join $lines \n] lost
} -returnCodes error -result {net a lost its wire resistance (4 resistors in Magic's pass)}

test pex-3.3 {a changed wire resistance fails} -body {
    checked [string map {{ 46.6667} { 40}} [merged]] changed
} -returnCodes error -match glob -result {node a__n*: the netlist's wiring differs from Magic's by *}

test pex-3.4 {the worst node is named, larger error on out__t0} -body {
    checked [string map {{out__n1 3} {out__n1 3.6} {out__n2 4} {out__n2 4.2}} [merged]] worst1
} -returnCodes error -match glob -result {node out__n1: *}

test pex-3.5 {the worst node is named, larger error on out__t1} -body {
    checked [string map {{out__n1 3} {out__n1 3.15} {out__n2 4} {out__n2 4.8}} [merged]] worst2
} -returnCodes error -match glob -result {node out__n2: *}

test pex-3.6 {capacitance 1.5 % low fails} -body {
    checked [scaleCapacitors [merged] 0.985] low
} -returnCodes error -match glob -result {capacitance is * (-1.50 %, 1 % allowed)}

test pex-3.7 {capacitance 0.9 % low passes} -body {
    format %.4g [expr {[dict get [checked [scaleCapacitors [merged] 0.991] inside] capacitance] * 1e15}]
} -result 9.91

test pex-3.8 {capacitance 1.1 % high fails} -body {
    checked [scaleCapacitors [merged] 1.011] high
} -returnCodes error -match glob -result {capacitance is * (+1.10 %, 1 % allowed)}

test pex-3.9 {capacitance moved between nets fails on the net} -body {
    set text [merged]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(Cw\S+) (a\S*) vdd (\S+)$} $line -> name node value]} {
            set line "$name out vdd $value"
        }
        lappend lines $line
    }
    checked [join $lines \n] moved
} -returnCodes error -match glob -result {capacitance on a is *}

test pex-3.10 {a supply net with wire resistance fails} -body {
    checked [string map [list ".ends cell" "Rw9 vss vss__n7 2\n.ends cell"] [merged]] supply
} -returnCodes error -result {supply net vss still has wire resistance}

test pex-3.11 {a wire resistor between two nets fails} -body {
    checked [string map [list ".ends cell" "Rw9 a out 2\n.ends cell"] [merged]] bridge
} -returnCodes error -result {netlist: wire resistor between two nets, a and out}

test pex-3.12 {a lost device fails} -body {
    set lines [lsearch -all -inline -not [split [merged] \n] X1*]
    checked [join $lines \n] device
} -returnCodes error -result {the netlist holds 1 devices, Magic extracted 2}

test pex-3.13 {a missing netlist fails} -body {
    tonic::pex::read [file join $scratch absent.spice] cell
} -returnCodes error -match glob -result {netlist * not found}

test pex-3.14 {a device moved to another piece of its net fails} -body {
    checked [string map {{X0 out__n1 a__n1} {X0 out__n1 a__n2}} [merged]] moved_gate
} -returnCodes error -match glob -result {device X0 reads "X0 out__n1 a__n2 *", Magic's pass "X0 out__n1 a__n1 *"}

# Each net keeps its total, but 0.5 fF goes round the ring a, out, vss,
# vdd, so only the pairs show it.
test pex-3.15 {capacitance moved between pairs of nets fails} -body {
    set ring "Cr1 a out -0.5f\nCr2 out vss 0.5f\nCr3 vss vdd -0.5f\nCr4 vdd a 0.5f\n.ends cell"
    checked [string map [list ".ends cell" $ring] [merged]] ring
} -returnCodes error -match glob -result {capacitance between * is *}

# ------------------------------------------------------------------------
# Names of the pieces
# ------------------------------------------------------------------------

test pex-4.1 {pieces are named by device terminal, then by position} -body {
    set rc [tonic::pex::canonical [parsed pex_rc.spice] [positions pex_rc.positions]]
    list [lmap device [dict get $rc devices] {lindex $device 1}] \
        [lsort -unique [lmap resistor [dict get $rc resistors] {lindex $resistor 0}]]
} -result {{{out.n1 a.n1 vss.n1 vss.n2} {out.n2 a.n2 vdd vdd}} {a a.n3 a.n4 out vss vss.n1}}

test pex-4.2 {Magic's numbering of the pieces does not change the netlist} -body {
    expr {[merged pex_rc] eq [merged pex_rc_renumbered]}
} -result 1

test pex-4.3 {pieces at one position are told apart by their neighbours} -body {
    set one [positions pex_rc.positions]
    dict set one a.n1 [dict get $one a.n0]
    set two [positions pex_rc_renumbered.positions]
    dict set two a.n2 [dict get $two a.n5]
    expr {[merged pex_rc $one] eq [merged pex_rc_renumbered $two] && [merged pex_rc $one] eq [merged]}
} -result 1

test pex-4.4 {a piece with no device and no position fails} -body {
    set some [dict remove [positions pex_rc.positions] a.n0]
    tonic::pex::canonical [parsed pex_rc.spice] $some
} -returnCodes error -result {piece a.n0 has no device and no position}

test pex-4.5 {a missing resistance file fails} -body {
    positions pex_absent.positions
} -returnCodes error -match glob -result {resistance file * not found}

test pex-4.6 {a garbled node line fails} -body {
    positions pex_garbled.positions
} -returnCodes error -match glob -result {unread line in *: rnode "a.n0" 0 1.0 x0 0 0}

cleanupTests

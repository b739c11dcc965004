# ------------------------------------------------------------------------
# corners.test    Corner reader, model headers and extracted devices
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root tcl]]
package require tonic

set cases [file join $root tests cases]
proc caseFile {name} {
    file join $::cases $name
}
proc readCase {name} {
    set channel [open [caseFile $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------

test corners-1.1 {corners are read with typical resistor and capacitor by default} -body {
    set corners [tonic::corners::read [caseFile corners_good.toml]]
    list [llength $corners] \
        [dict get [lindex $corners 0] res] [dict get [lindex $corners 0] cap] \
        [dict get [lindex $corners 1] res] [dict get [lindex $corners 1] temp]
} -result {2 typical typical high -40}

test corners-1.2 {a value that is neither text nor number fails} -body {
    tonic::corners::read [caseFile corners_garbled.toml]
} -returnCodes error -match glob -result {*corners_garbled.toml:5: cannot read corner line: vdd     = 1.8V}

test corners-1.3 {a corner without its temperature fails} -body {
    tonic::corners::read [caseFile corners_short.toml]
} -returnCodes error -match glob -result {*corner tt has no temp}

test corners-1.4 {an unknown resistor corner fails} -body {
    tonic::corners::read [caseFile corners_badres.toml]
} -returnCodes error -match glob -result {*corner tt has res "nominal"}

test corners-1.5 {a file without corners fails} -body {
    tonic::corners::read [caseFile corners_none.toml]
} -returnCodes error -match glob -result {*holds no corner}

test corners-1.6 {a missing file fails} -body {
    tonic::corners::read [caseFile corners_absent.toml]
} -returnCodes error -match glob -result {limits file * not found}

test corners-1.7 {the locked limits file gives the seven sign-off corners} -body {
    set corners [tonic::corners::read [file join $root signoff vct_sky130.limits.toml]]
    lmap corner $corners {dict get $corner name}
} -result {tt ss_cold ff_hot sf_hot fs_cold ss_hot ss_cold_rlow}

# ------------------------------------------------------------------------
# Model headers
# ------------------------------------------------------------------------

test corners-2.1 {ss_cold takes the slow devices and the high resistor and capacitor} -body {
    tonic::kit sky130A
    set corner [tonic::corners::find [tonic::corners::read [caseFile corners_good.toml]] ss_cold]
    set text [tonic::corners::header $corner]
    list [regexp {parameters_fet_ss\.spice} $text] [regexp {parameters_res_high\.spice} $text] \
        [regexp {res_high__cap_high\.spice} $text] [regexp {corners/ss\.spice} $text] \
        [regexp {\.temp -40} $text] [regexp {\.param vdd=1\.71} $text]
} -result {1 1 1 1 1 1}

test corners-2.2 {a typical corner takes the nominal parameter files} -body {
    tonic::kit sky130A
    set corner [tonic::corners::find [tonic::corners::read [caseFile corners_good.toml]] tt]
    set text [tonic::corners::header $corner]
    list [regexp {parameters_res_nom\.spice} $text] [regexp {res_typical__cap_typical\.spice} $text]
} -result {1 1}

test corners-2.3 {an unknown process fails} -body {
    tonic::kit sky130A
    tonic::corners::header {name odd process xx vdd 1.8 temp 27 res typical cap typical}
} -returnCodes error -match glob -result {no model corner xx in *}

test corners-2.5 {the header file holds the header text} -setup {
    set dir [file join [tonic::root] build tests corners-2.5]
    file delete -force $dir
} -body {
    tonic::kit sky130A
    set corner [tonic::corners::find [tonic::corners::read [caseFile corners_good.toml]] ss_cold]
    set path [tonic::corners::write $corner $dir]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [file tail $path] [expr {$text eq "[tonic::corners::header $corner]\n"}]
} -cleanup {
    file delete -force $dir
} -result {header.spice 1}

test corners-2.6 {a header that cannot be made writes no file} -setup {
    set dir [file join [tonic::root] build tests corners-2.6]
    file delete -force $dir
} -body {
    tonic::kit sky130A
    catch {tonic::corners::write {name odd process xx vdd 1.8 temp 27 res typical cap typical} $dir} message
    list $message [file exists [file join $dir header.spice]]
} -cleanup {
    file delete -force $dir
} -match glob -result {{no model corner xx in *} 0}

test corners-2.4 {an unknown corner name fails} -body {
    tonic::corners::find [tonic::corners::read [caseFile corners_good.toml]] ff_hot
} -returnCodes error -result {no corner named ff_hot}

# ------------------------------------------------------------------------
# Extracted devices
# ------------------------------------------------------------------------

set netTable {
    {MA pfet_01v8 {D d1 G g S s1 B vdd}}
    {MB nfet_01v8 {D d1 G g S vss B vss}}
    {RA res_generic_nd {P a M b B vss}}
}

test corners-3.1 {fingers in either orientation go to one device} -body {
    set devices [tonic::extracted::devices [readCase extracted_good.spice] cell]
    tonic::extracted::match $devices $::netTable
} -result {MA {{X0 d1} {X1 s1}} MB {{X2 d1}}}

test corners-3.2 {a transistor with the wrong bulk matches nothing} -body {
    set devices [tonic::extracted::devices [readCase extracted_good.spice] cell]
    tonic::extracted::match $devices {
        {MA pfet_01v8 {D d1 G g S s1 B inp}}
        {MB nfet_01v8 {D d1 G g S vss B vss}}
    }
} -returnCodes error -match glob -result {X0 (sky130_fd_pr__pfet_01v8 d1 g s1 vdd) matches 0 devices*}

test corners-3.3 {two table devices on the same nets are refused} -body {
    set devices [tonic::extracted::devices [readCase extracted_good.spice] cell]
    tonic::extracted::match $devices [linsert $::netTable end {MC nfet_01v8 {D vss G g S d1 B vss}}]
} -returnCodes error -match glob -result {X2 * matches 2 devices of the net table: MB MC}

test corners-3.4 {a table device that is not drawn fails} -body {
    set devices [tonic::extracted::devices [readCase extracted_good.spice] cell]
    tonic::extracted::match $devices [linsert $::netTable end {MD nfet_01v8 {D a G b S vss B vss}}]
} -returnCodes error -result {MD is not in the extracted netlist}

test corners-3.5 {an unclosed subcircuit fails} -body {
    tonic::extracted::devices [readCase extracted_open.spice] cell
} -returnCodes error -result {subcircuit cell is not closed}

test corners-3.6 {an ideal resistor fails} -body {
    tonic::extracted::devices [readCase extracted_ideal.spice] cell
} -returnCodes error -match glob -result {cell: device outside the kit's subcircuits: R1 a b 1k}

test corners-4.1 {wire resistors pass and pieces take their net's name} -body {
    set devices [tonic::extracted::devices [readCase extracted_wired.spice] cell]
    tonic::extracted::match $devices $::netTable
} -result {MA {{X0 d1} {X1 s1}} MB {{X2 d1}}}

test corners-4.2 {a resistor between two nets fails even when named as a wire} -body {
    tonic::extracted::devices [readCase extracted_bridge.spice] cell
} -returnCodes error -match glob -result {cell: device outside the kit's subcircuits: Rw0 a__a_1_2t0 b 12.5}

test corners-4.3 {every node of the subcircuit, pieces included} -body {
    tonic::extracted::nets [readCase extracted_wired.spice] cell
} -result {d1__a_10_20t0 g s1 vdd d1 vss a b}

test corners-4.4 {ports in the order of the subcircuit line} -body {
    tonic::extracted::ports [readCase extracted_wired.spice] cell
} -result {vdd vss a b}

test corners-4.5 {nodes of a missing subcircuit fail} -body {
    tonic::extracted::nets [readCase extracted_wired.spice] other
} -returnCodes error -result {no subcircuit other in the netlist}

test corners-3.7 {a transistor with three nets fails} -body {
    tonic::extracted::devices [readCase extracted_short.spice] cell
} -returnCodes error -match glob -result {cell: expected 4 nets on X0*}

test corners-3.8 {a missing subcircuit fails} -body {
    tonic::extracted::devices [readCase extracted_good.spice] other
} -returnCodes error -result {no subcircuit other in the netlist}

test corners-5.1 {seed values spread along resistors to the nearest given node} -body {
    set text [readCase extracted_chain.spice]
    set values [tonic::extracted::spread $text cell {top 1.5 bot 1.2}]
    lmap node {top net_1 net_2__a_1 net_2 net_3 bot} {dict get $values $node}
} -result {1.5 1.5 1.5 1.2 1.2 1.2}

test corners-5.2 {the given order breaks a tie} -body {
    set text [readCase extracted_chain.spice]
    list [dict get [tonic::extracted::spread $text cell {top 1.5 net_3 1.2}] net_2__a_1] \
         [dict get [tonic::extracted::spread $text cell {net_3 1.2 top 1.5}] net_2__a_1]
} -result {1.5 1.2}

test corners-5.3 {a node reached only through a transistor or capacitor stays out} -body {
    set text [readCase extracted_chain.spice]
    dict exists [tonic::extracted::spread $text cell {top 1.5 bot 1.2}] net_4
} -result 0

test corners-5.4 {a garbled value fails} -body {
    set text [readCase extracted_chain.spice]
    tonic::extracted::spread $text cell {top 1.5v}
} -returnCodes error -match glob -result {*not a number*}

test corners-5.5 {a missing subcircuit fails} -body {
    set text [readCase extracted_chain.spice]
    tonic::extracted::spread $text nocell {top 1.5}
} -returnCodes error -result {no subcircuit nocell in the netlist}

# ------------------------------------------------------------------------
# Loop probe
# ------------------------------------------------------------------------

test corners-6.1 {breakGate moves every finger's gate onto the probe node} -body {
    lassign [tonic::extracted::breakGate [readCase extracted_shunt.spice] cell {X0 X1} loopgate] text driver
    list $driver [lsearch -all -inline -regexp [split $text \n] {^(X[01]|Vloop|Iloop) }]
} -result {x1__a_10_20t0 {{X0 s1 loopgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5} {X1 vdd loopgate s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5} {Vloop loopgate x1__a_10_20t0 dc 0 ac 1} {Iloop 0 loopgate dc 0 ac 0}}}

test corners-6.2 {the probe goes in just before .ends, from the first finger met, and other lines stay} -body {
    lassign [tonic::extracted::breakGate [readCase extracted_shunt.spice] cell {X1 X0} loopgate] text driver
    set lines [split [string trim $text] \n]
    list $driver [lrange $lines end-2 end] [expr {"X3 vdd other s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5" in $lines}]
} -result {x1__a_10_20t0 {{Vloop loopgate x1__a_10_20t0 dc 0 ac 1} {Iloop 0 loopgate dc 0 ac 0} .ends} 1}

test corners-6.3 {gates on two nets fail} -body {
    tonic::extracted::breakGate [readCase extracted_shunt.spice] cell {X0 X3} loopgate
} -returnCodes error -result {breakGate: gates on two nets, x1 and other}

test corners-6.4 {an instance that is not there fails} -body {
    tonic::extracted::breakGate [readCase extracted_shunt.spice] cell {X0 X9} loopgate
} -returnCodes error -result {breakGate: X9 is not in cell}

test corners-6.5 {a resistor is not a transistor} -body {
    tonic::extracted::breakGate [readCase extracted_shunt.spice] cell {X4} loopgate
} -returnCodes error -match glob -result {breakGate: X4 is not a transistor*}

test corners-6.6 {a missing subcircuit fails} -body {
    tonic::extracted::breakGate [readCase extracted_shunt.spice] nocell {X0} loopgate
} -returnCodes error -result {no subcircuit nocell in the netlist}

test corners-6.7 {no instance fails} -body {
    tonic::extracted::breakGate [readCase extracted_shunt.spice] cell {} loopgate
} -returnCodes error -result {breakGate: no instance given}

test corners-6.8 {breakGates puts each shunt on its own probe} -body {
    lassign [tonic::extracted::breakGates [readCase extracted_shunts.spice] cell \
        {loopgate1 {X0 X1} loopgate2 {X2 X3}}] text drivers
    list $drivers [lsearch -all -inline -regexp [split $text \n] {^(X[0-3]|[VI]loop)}]
} -result {{x1__a_10_20t0 x2__a_40_20t0} {{X0 s1 loopgate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5} {X1 vdd loopgate1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5} {X2 s2 loopgate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5} {X3 vdd loopgate2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5} {Vloop1 loopgate1 x1__a_10_20t0 dc 0 ac 1} {Iloop1 0 loopgate1 dc 0 ac 0} {Vloop2 loopgate2 x2__a_40_20t0 dc 0 ac 1} {Iloop2 0 loopgate2 dc 0 ac 0}}}

test corners-6.9 {an instance in two probes fails} -body {
    tonic::extracted::breakGates [readCase extracted_shunts.spice] cell {loopgate1 {X0 X1} loopgate2 {X1 X2}}
} -returnCodes error -result {breakGates: X1 is in two probes}

test corners-6.10 {one node for two probes fails} -body {
    tonic::extracted::breakGates [readCase extracted_shunts.spice] cell {loopgate {X0 X1} loopgate {X2 X3}}
} -returnCodes error -result {breakGates: node loopgate given twice}

test corners-6.11 {a node without its instances fails} -body {
    tonic::extracted::breakGates [readCase extracted_shunts.spice] cell {loopgate1 {X0 X1} loopgate2}
} -returnCodes error -result {breakGates: probes come in pairs of node and instances}

test corners-6.12 {a probe's fault is breakGate's} -body {
    tonic::extracted::breakGates [readCase extracted_shunts.spice] cell {loopgate1 {X0 X1} loopgate2 {X2 X9}}
} -returnCodes error -result {breakGate: X9 is not in cell}

cleanupTests

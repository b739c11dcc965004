# ------------------------------------------------------------------------
# spice.test    ngspice runner and output parser
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 \
    [file join [file dirname [file dirname [file normalize [info script]]]] tcl]]
package require tonic

set cases [file join [file dirname [file normalize [info script]]] cases]

proc readCase {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

# 1.8 V across 1k over 2k: v(mid) = 1.2 V and 0.6 mA at full supply. At
# V1 = 0.9 V, v(mid) = 0.6 V.
set divider {resistor divider
V1 in 0 DC 1.8
R1 in mid 1k
R2 mid 0 2k
}

set batchDeck [string cat $divider {.dc V1 0 1.8 0.1
.meas dc vmid find v(mid) at=0.9
.meas dc vcross when v(mid)=0.6
.end
}]

set controlDeck [string cat $divider {.control
op
print v(mid)
let current = -i(V1)
print current
dc V1 0 1.8 0.1
meas dc vmid find v(mid) at=0.9
echo "ratio = 0.6666667"
.endc
.end
}]

set failedDeck [string cat $divider {.dc V1 0 1.8 0.1
.meas dc vmid find v(mid) at=0.9
.meas dc vhigh when v(mid)=5
.end
}]

# ------------------------------------------------------------------------
# Figures from real runs
# ------------------------------------------------------------------------

test spice-1.1 {batch .meas of a divider} -body {
    set figures [tonic::spice::run $batchDeck -expect {vmid vcross}]
    list [near [dict get $figures vmid] 0.6] [near [dict get $figures vcross] 0.9]
} -result {1 1}

test spice-1.2 {control mode print, let, meas and echo} -body {
    set figures [tonic::spice::run $controlDeck -expect {v(mid) current vmid ratio}]
    lmap {name value} {v(mid) 1.2  current 6e-4  vmid 0.6  ratio 0.6666667} {
        near [dict get $figures $name] $value
    }
} -result {1 1 1 1}

test spice-1.3 {expected names are matched without case} -body {
    dict keys [tonic::spice::run $batchDeck -expect {VMID VCross}]
} -result {vmid vcross}

# ------------------------------------------------------------------------
# Hand-made output
# ------------------------------------------------------------------------

test spice-2.1 {meas trailers, print and echo forms} -body {
    set figures [tonic::spice::parse [readCase spice_good.out]]
    list [lsort [dict keys $figures]] \
        [near [dict get $figures vmax] 0.9957562] \
        [near [dict get $figures rise] 2.361323e-09] \
        [near [dict get $figures -i(vd)] 2.402224e-05] \
        [near [dict get $figures idd] 2.40222e-05]
} -result {{-i(vd) error idd rise vavg vcross vmax} 1 1 1 1}

test spice-2.2 {a garbled value fails} -body {
    tonic::spice::parse [readCase spice_garbled.out]
} -returnCodes error -match glob -result {*garbled value for gm*}

test spice-2.3 {a figure printed twice with different values fails} -body {
    tonic::spice::parse [readCase spice_twice.out]
} -returnCodes error -match glob -result {*gm printed twice*}

test spice-2.4 {a repeated figure is returned as a list} -body {
    tonic::spice::parse [readCase spice_twice.out] -repeat gm
} -result {gm {2e-5 2.2e-5}}

test spice-2.5 {a failed measure fails} -body {
    tonic::spice::parse [readCase spice_failed.out]
} -returnCodes error -match glob -result {*measure tlate failed*}

test spice-2.6 {a failed measure in -mayfail is left out} -body {
    dict keys [tonic::spice::parse [readCase spice_failed.out] -mayfail tlate]
} -result vmax

test spice-2.7 {a param measure printed as failed fails} -body {
    tonic::spice::parse [readCase spice_param.out]
} -returnCodes error -match glob -result {*measure double failed*}

test spice-2.8 {NaN in a meas trailer fails} -body {
    tonic::spice::parse [readCase spice_nan.out]
} -returnCodes error -match glob -result {*garbled value for charge*}

test spice-2.9 {a measure on a missing vector fails even in -mayfail} -body {
    tonic::spice::parse [readCase spice_vector.out] -mayfail vnone
} -returnCodes error -match glob -result {*measure vnone: max(TRIG) : no such vector*}

test spice-2.10 {an aborted analysis fails despite its figures} -body {
    tonic::spice::parse [readCase spice_timestep.out]
} -returnCodes error -match glob -result {*Timestep too small*}

test spice-2.11 {output without figures fails} -body {
    tonic::spice::parse [readCase spice_empty.out]
} -returnCodes error -match glob -result {*no figure printed*}

test spice-2.12 {a missing expected figure fails} -body {
    tonic::spice::parse [readCase spice_good.out] -expect {vmax gm}
} -returnCodes error -match glob -result {*expected figure gm is missing*}

test spice-2.13 {an unknown option fails} -body {
    tonic::spice::parse [readCase spice_good.out] -expected vmax
} -returnCodes error -match glob -result {*unknown option "-expected"*}

test spice-2.14 {a note cut into a value line of a merged log fails} -body {
    tonic::spice::parse [readCase spice_note_merged.out]
} -returnCodes error -match glob -result {*garbled value for vds_m1_2: vds_m1_2 =Note: ven:*}

test spice-2.15 {a fault on standard error fails} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr "Note: ven: dc value used for op\nError: no such vector v(x)\n"
} -returnCodes error -match glob -result {*Error: no such vector v(x)*}

test spice-2.16 {a figure on standard error is not taken} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr "idd = 1e-6\n" -expect idd
} -returnCodes error -match glob -result {*expected figure idd is missing*}

test spice-2.17 {a failed measure on standard error fails} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr "Error: measure  tlate  (WHEN) : out of interval\n"
} -returnCodes error -match glob -result {*measure tlate failed*}

test spice-2.18 {a singular matrix that gmin stepping gets past is a note} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr [join {
        {Warning: singular matrix:  check node xdut.net_1}
        {Note: Starting dynamic gmin stepping}
        {Note: Dynamic gmin stepping completed}} \n]
} -result {gm 2e-5}

test spice-2.19 {a singular matrix that source stepping gets past is a note} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr [join {
        {Note: Starting source stepping}
        {Warning: singular matrix:  check node xdut.net_1}
        {Note: Source stepping completed}} \n]
} -result {gm 2e-5}

test spice-2.20 {a singular matrix after the last completed stepping fails} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr [join {
        {Note: Source stepping completed}
        {Warning: singular matrix:  check node xdut.net_2}} \n]
} -returnCodes error -match glob -result {*singular matrix:  check node xdut.net_2*}

test spice-2.21 {a singular matrix in stepping that never completes fails} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr [join {
        {Note: Starting source stepping}
        {Warning: singular matrix:  check node xdut.net_3}
        {Warning: source stepping failed}} \n]
} -returnCodes error -match glob -result {*singular matrix:  check node xdut.net_3*}

test spice-2.22 {a singular matrix on standard output still fails} -body {
    tonic::spice::parse "Warning: singular matrix:  check node a\ngm = 2e-5\nNote: Source stepping completed\n"
} -returnCodes error -match glob -result {*singular matrix:  check node a*}

# fs_cold sample 25 of the regulated cell's first sign-off run
test spice-2.23 {an overflowed power term that gmin stepping gets past is a note} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr [join {
        {Error: 8.4144e+173, 2 out of range for ^}
        {    in line b.xdut.x305.x0.brbody}
        {Note: Starting dynamic gmin stepping}
        {Note: Dynamic gmin stepping completed}} \n]
} -result {gm 2e-5}

test spice-2.24 {an overflowed power term after the last completed stepping fails} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr [join {
        {Note: Dynamic gmin stepping completed}
        {Error: 8.4144e+173, 2 out of range for ^}} \n]
} -returnCodes error -match glob -result {*out of range for ^*}

test spice-2.25 {another out-of-range error still fails after a stepping} -body {
    tonic::spice::parse "gm = 2e-5\n" -stderr [join {
        {Error: index 40 out of range for v(xdut.s1)}
        {Note: Dynamic gmin stepping completed}} \n]
} -returnCodes error -match glob -result {*out of range for v(xdut.s1)*}

# ------------------------------------------------------------------------
# Faults in real runs
# ------------------------------------------------------------------------

test spice-3.1 {a missing expected output fails} -body {
    tonic::spice::run $batchDeck -expect {vmid gm}
} -returnCodes error -match glob -result {*expected figure gm is missing*}

test spice-3.2 {a failed measure fails} -body {
    tonic::spice::run $failedDeck
} -returnCodes error -match glob -result {*measure vhigh failed*}

test spice-3.3 {a failed measure in -mayfail is left out} -body {
    dict keys [tonic::spice::run $failedDeck -mayfail vhigh]
} -result vmid

test spice-3.4 {a missing node fails} -body {
    tonic::spice::run [string cat $divider ".control\nop\nprint v(nonode)\nprint v(mid)\n.endc\n.end\n"]
} -returnCodes error -match glob -result {*nonode is not available*}

test spice-3.5 {a measure on a missing node fails} -body {
    tonic::spice::run [string cat $divider \
        ".dc V1 0 1.8 0.1\n.meas dc vmid find v(mid) at=0.9\n.meas dc vnone find v(nonode) at=0.9\n.end\n"] \
        -mayfail vnone
} -returnCodes error -match glob -result {*no such vector*}

test spice-3.6 {an unknown model fails} -body {
    tonic::spice::run [string cat $divider "M1 mid in 0 0 nomodel W=1u L=1u\n.op\n.end\n"]
} -returnCodes error -match glob -result {ngspice failed (exit status 1)*could not find a valid modelname*}

test spice-3.7 {a short across a source fails} -body {
    tonic::spice::run [string cat $divider "V2 in 0 DC 1.0\n.control\nop\nprint v(mid)\n.endc\n.end\n"]
} -returnCodes error -match glob -result {*singular matrix*}

test spice-3.8 {a missing ngspice fails} -setup {
    set path $env(PATH)
    set env(PATH) [file join [tonic::root] tests cases]
} -body {
    tonic::spice::run $batchDeck
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {ngspice not found on PATH}

# The stand-in writes the note between the two halves of a figure line.
test spice-3.9 {a note on standard error leaves the figure on standard output whole} -setup {
    set path $env(PATH)
    set env(PATH) [file join [tonic::root] tests cases ngspice_note]:$path
} -body {
    set figures [tonic::spice::run $batchDeck -expect vds_m1_2]
    list $figures [string match {Note: ven:*} [readFile [file join [tonic::spice::folder] deck.err]]]
} -cleanup {
    set env(PATH) $path
} -result {{vds_m1_2 0.15} 1}

# ------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------

test spice-4.1 {each run gets its own folder with num_threads=1} -body {
    tonic::spice::run $batchDeck
    set first [tonic::spice::folder]
    tonic::spice::run $batchDeck
    set second [tonic::spice::folder]
    list [expr {$first ne $second}] \
        [file dirname $first] \
        [lmap dir [list $first $second] {
            expr {"set num_threads=1" in [split [readFile [file join $dir .spiceinit]] \n]}
        }] \
        [lmap name {deck.spice deck.out deck.err} {file isfile [file join $second $name]}]
} -result [list 1 [file join [tonic::root] build runs] {1 1} {1 1 1}]

test spice-4.2 {-dir places the run} -setup {
    set dir [file join [tonic::root] build tests spice-4.2]
    file delete -force $dir
} -body {
    tonic::spice::run $batchDeck -dir $dir
    list [expr {[tonic::spice::folder] eq [file normalize $dir]}] \
        [string match *num_threads=1* [readFile [file join $dir .spiceinit]]] \
        [file isfile [file join $dir deck.out]]
} -cleanup {
    file delete -force $dir
} -result {1 1 1}

# ------------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------------

# One of each device at the typical corner, so that the kit facts are
# checked against the PDK. Sizes are in microns, scaled to the kit's unit.
proc deviceDeck {} {
    set scale [tonic::kitfact length_scale]
    set unit  [expr {1e-6 / $scale}]
    set supply [tonic::kitfact supply]
    set corners [tonic::kitfact corners]

    set deck "devices of [tonic::kit]\n"
    append deck ".lib [tonic::kitpath models] [dict get $corners tt]\n"
    if {[tonic::kit] eq "ihp-sg13g2"} {
        append deck ".lib [tonic::kitpath resistor_models]\
            [dict get [tonic::kitfact resistor_corners] typ]\n"
        append deck ".lib [tonic::kitpath capacitor_models]\
            [dict get [tonic::kitfact capacitor_corners] typ]\n"
    }
    append deck [subst {Vn n 0 $supply
Vp p 0 $supply
Vr r 0 $supply
Vg g 0 [expr {$supply / 2.0}]
XMN n g 0 0 [tonic::kitfact nmos] w=[expr {1 * $unit}] l=[expr {0.5 * $unit}]
XMP 0 g p p [tonic::kitfact pmos] w=[expr {1 * $unit}] l=[expr {0.5 * $unit}]
XR r 0 0 [tonic::kitfact trim_resistor] w=[expr {1 * $unit}] l=[expr {10 * $unit}]
XC r 0 [tonic::kitfact capacitor] w=[expr {5 * $unit}] l=[expr {5 * $unit}]
.control
op
let inmos = -i(Vn)
let ipmos = -i(Vp)
let ires = -i(Vr)
print inmos ipmos ires
.endc
.end
}]
}

proc deviceCurrents {} {
    set figures [tonic::spice::run [deviceDeck] -expect {inmos ipmos ires}]
    lmap name {inmos ipmos ires} {
        expr {[dict get $figures $name] > 1e-7}
    }
}

test spice-5.1 {sky130A devices simulate} -body {
    tonic::kit sky130A
    deviceCurrents
} -result {1 1 1}

test spice-5.2 {ihp-sg13g2 devices simulate with the OSDI models} -body {
    tonic::kit ihp-sg13g2
    set currents [deviceCurrents]
    set init [readFile [file join [tonic::spice::folder] .spiceinit]]
    list $currents [string match *num_threads=1*psp103.osdi* $init] \
        [string match {*$PDK_ROOT*} $init]
} -result {{1 1 1} 1 0}

cleanupTests

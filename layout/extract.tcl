# ------------------------------------------------------------------------
# extract.tcl    Magic RC extraction with the supply nets lumped
# ------------------------------------------------------------------------

# magic -dnull -noconsole -rcfile RC layout/extract.tcl
#
# Writes build/pex/CELL.c.spice (capacitance only) and CELL.rc.spice
# (wire resistance of every net but the supplies) from the layout's GDS,
# for tonic::pex::write.

set pex_root [file normalize [file join [file dirname [info script]] ..]]
foreach {name value} [list pex_cell vct pex_supplies {vdd vss} \
        pex_layout [file join $pex_root build layout] pex_output [file join $pex_root build pex]] {
    if {![info exists $name]} {
        set $name $value
    }
}

proc pex_run {} {
    global pex_cell pex_supplies pex_layout pex_output

    set source [file join $pex_layout $pex_cell.gds]
    if {![file readable $source]} {
        error "layout $source not found, run make build"
    }
    file delete -force $pex_output
    file mkdir $pex_output
    cd $pex_output

    # The GDS is read back, because sign-off judges the layout as the GDS
    # that Magic writes. Extracted from the .mag, the same layout gave the
    # columns 0.4 % less Gm than signoff's netlist, from more resistance
    # on the signal nets.
    crashbackups stop
    drc off
    gds read $source
    load $pex_cell

    # flat copy, so that extresist sees every device in one cell
    set flat ${pex_cell}_flat
    flatten $flat
    load $flat
    select top cell
    expand

    # capacitance pass, which gives each pair of nets Magic's capacitance
    extract do local
    extract do aliases
    extract no resistance
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all
    ext2spice -o $pex_cell.c.spice

    # Resistance pass. Every label becomes a port so that extresist has a
    # driving point on each net. The supply meshes are left out because
    # their thousands of pieces dominate the solver's fill-in.
    extresist simplify off
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    foreach net $pex_supplies {
        extresist ignore $net
    }
    extresist all
    ext2spice extresist on
    ext2spice -o $pex_cell.rc.spice

    foreach pass {c rc} {
        if {![file size $pex_cell.$pass.spice]} {
            error "Magic wrote an empty $pex_cell.$pass.spice"
        }
    }
}

if {[catch pex_run message]} {
    puts stderr "pex: $message"
    exit 1
}
puts "pex: wrote [file join $pex_output $pex_cell].c.spice and .rc.spice"
exit 0

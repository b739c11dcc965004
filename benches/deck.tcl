# ------------------------------------------------------------------------
# deck.tcl    Circuit text shared by the VCT benches
# ------------------------------------------------------------------------

namespace eval deck {
    variable here [file dirname [file normalize [info script]]]
}

proc deck::read {name} {
    variable here
    set channel [open [file join $here $name]]
    set text [::read $channel]
    close $channel
    return $text
}

# testbench circuit around the cell, from vct.cir
proc deck::circuit {header netlist vcm sizes} {
    string map [list \
        @HEADER@  $header \
        @VCM@     $vcm \
        @NETLIST@ $netlist \
        @RUNIT_W@ [tonic::sizes::of $sizes runit_w] \
        @RUNIT_L@ [tonic::sizes::of $sizes runit_l]] [read vct.cir]
}

# resistor units in the trim string
proc deck::units {sizes} {
    tcl::mathop::+ {*}[tonic::sizes::of $sizes string]
}

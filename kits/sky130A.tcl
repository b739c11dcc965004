# ------------------------------------------------------------------------
# sky130A.tcl    SKY130 kit facts
# ------------------------------------------------------------------------

# Paths are relative to $PDK_ROOT. Device W and L are given in microns
# because the model library sets its own scale.

# The spiceinit lines repeat the PDK's own ngspice spinit, which selects
# the HSPICE compatibility mode the BSIM4 models are written for.

set facts {
    name              sky130A
    supply            1.8
    supply_min        1.71
    supply_max        1.89
    pmos              sky130_fd_pr__pfet_01v8
    nmos              sky130_fd_pr__nfet_01v8
    trim_resistor     sky130_fd_pr__res_xhigh_po_0p35
    capacitor         sky130_fd_pr__cap_mim_m3_1
    length_scale      1e-6
    models            sky130A/libs.tech/combined/sky130.lib.spice
    corners           {tt tt  ss ss  ff ff  sf sf  fs fs}
    xschemrc          sky130A/libs.tech/xschem/xschemrc
    spiceinit {
        {set ngbehavior=hsa}
        {set ng_nomodcheck}
    }
}

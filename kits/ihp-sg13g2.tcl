# ------------------------------------------------------------------------
# ihp-sg13g2.tcl    IHP SG13G2 kit facts
# ------------------------------------------------------------------------

# Paths are relative to $PDK_ROOT. Device W and L are given in metres.
# Resistor and capacitor models sit in their own libraries, each with its
# own corner sections.

# The MOS models are compiled Verilog-A, so every run must load the OSDI
# objects. These lines follow the PDK's own .spiceinit.

set facts {
    name              ihp-sg13g2
    supply            1.2
    supply_min        1.14
    supply_max        1.26
    pmos              sg13_lv_pmos
    nmos              sg13_lv_nmos
    trim_resistor     rppd
    capacitor         cap_cmim
    length_scale      1
    models            ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
    corners           {tt mos_tt  ss mos_ss  ff mos_ff  sf mos_sf  fs mos_fs}
    resistor_models   ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib
    resistor_corners  {typ res_typ  bcs res_bcs  wcs res_wcs}
    capacitor_models  ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
    capacitor_corners {typ cap_typ  bcs cap_bcs  wcs cap_wcs}
    xschemrc          ihp-sg13g2/libs.tech/xschem/xschemrc
    spiceinit {
        {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'}
        {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'}
        {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'}
        {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'}
    }
}

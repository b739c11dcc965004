# ------------------------------------------------------------------------
# vct.net.tcl    VCT connectivity for the schematic generator
# ------------------------------------------------------------------------

# Each device is: instance, kit symbol, then its pins as pin net pairs.
# Sizes are not held here but in designs/sky130A/vct.sizes, by instance.
# Resistor chains (RB, RS) and the tap tree are typed out by loops below
# because they are regular.

set ports {vdd vss inp inn out trim3 trim2 trim1 trim0 ibias_en}

set devices {}
proc dev {name symbol args} {
    lappend ::devices [list $name $symbol $args]
}

# main columns, each source held by a flipped voltage follower
dev MB1  pfet_01v8     D x1  G p1   S vdd B vdd
dev MB2  pfet_01v8     D x2  G p1   S vdd B vdd
dev M3   nfet_01v8_lvt D x1  G vc2m S s1  B s1
dev M4   nfet_01v8_lvt D x2  G vc2m S s2  B s2
dev MSH1 pfet_01v8_lvt D s1  G x1   S vdd B vdd
dev MSH2 pfet_01v8_lvt D s2  G x2   S vdd B vdd

# With ibias_en low MB1 and MB2 stop, x1 and x2 fall and the shunts would
# turn fully on, so these switches hold x1 and x2 at vdd.
dev MXO1 pfet_01v8     D x1  G ibias_en S vdd B vdd
dev MXO2 pfet_01v8     D x2  G ibias_en S vdd B vdd

# Loop compensation on x1 and x2, and decoupling of the shared gates g
# and vc2m, whose source impedance otherwise lets s1 ring near 10 MHz.
# Each is a MOS capacitor biased in inversion at its node's voltage.
dev MXC1 nfet_01v8     D vss G x1   S vss B vss
dev MXC2 nfet_01v8     D vss G x2   S vss B vss
dev MGC  pfet_01v8     D vdd G g    S vdd B vdd
dev MVC  nfet_01v8     D vss G vc2m S vss B vss
dev M1   pfet_01v8     D d1  G g    S s1  B inp
dev M2   pfet_01v8     D d2  G g    S s2  B inn
dev MC1  pfet_01v8_lvt D e1  G vcas S d1  B d1
dev MC2  pfet_01v8_lvt D out G vcas S d2  B d2
dev M5   nfet_01v8_lvt D m5  G e1   S vss B vss
dev M6   nfet_01v8_lvt D m6  G e1   S vss B vss

# Cascodes of the mirror, so that the output voltage does not enter the
# mirror's ratio. Their gates share n1, which sits one regular VGS above
# ground and leaves M5 and M6 about 0.2 V.
dev MC5  nfet_01v8_lvt D e1  G n1   S m5  B vss
dev MC6  nfet_01v8_lvt D out G n1   S m6  B vss

# constant-gm bias
dev MP1  pfet_01v8     D p1  G p1   S vdd B vdd
dev MP2  pfet_01v8     D n1  G p1   S vdd B vdd
dev MN1  nfet_01v8     D n1  G n1   S vss B vss
dev MN2  nfet_01v8     D p1  G n1   S nr  B vss

# enable and start-up
dev MIP  pfet_01v8     D enb G ibias_en S vdd B vdd
dev MIN  nfet_01v8     D enb G ibias_en S vss B vss
dev MPE  pfet_01v8     D p1  G ibias_en S vdd B vdd
dev MNE  nfet_01v8     D n1  G enb  S vss B vss
dev MS1  pfet_01v8     D xm  G n1   S vdd B vdd
dev MS2  pfet_01v8     D x   G n1   S xm  B vdd
dev MS4  nfet_01v8     D x   G n1   S vss B vss
dev MS5  nfet_01v8     D x   G enb  S vss B vss
dev MS3  nfet_01v8     D p1  G x    S vss B vss

# Replica at the input common mode, and the cascode bias. M3R runs at
# the current density of M3, and MPS stands in for the shunt with a fixed
# share of the replica current, because the replica carries no signal.
dev MPR  pfet_01v8     D vc2r G p1  S vdd B vdd
dev MPS  pfet_01v8     D sr  G p1   S vdd B vdd
dev M3R  nfet_01v8_lvt D vc2r G vc2r S sr B sr
dev M1R  pfet_01v8     D pc  G g    S sr  B cm
dev MCB  pfet_01v8_lvt D vcas G vcas S pc B pc
dev MNC  nfet_01v8     D vcas G n1  S vss B vss
dev RX   res_xhigh_po_0p35 P pc M er B vss
dev M5R  nfet_01v8_lvt D er  G er   S vss B vss
dev MNT  nfet_01v8     D sbot G n1  S vss B vss

# Gate reference of the input devices, one VGS below the sensed common
# mode, so that their gate-bulk voltage stays put over the input range.
dev MF   nfet_01v8     D vdd G cm   S g   B g
dev MNF  nfet_01v8     D g   G n1   S vss B vss

# Input common-mode sense for the replica's bulk. A resistive average is
# linear in the differential input, where two bulks on inp and inn are not.
foreach {side input} {A inp B inn} {
    set top $input
    for {set k 1} {$k <= [sizes sense_units]} {incr k} {
        set bottom [expr {$k == [sizes sense_units] ? "cm" : "c[string tolower $side]$k"}]
        dev RC$side$k res_xhigh_po_0p35 P $top M $bottom B vss
        set top $bottom
    }
}

# bias resistor and trim string, in unit segments of one type
set rbnodes [list nr]
for {set i 1} {$i < [sizes rb_units]} {incr i} {
    lappend rbnodes rb$i
}
lappend rbnodes vss
for {set i 0} {$i < [sizes rb_units]} {incr i} {
    dev RB[expr {$i + 1}] res_xhigh_po_0p35 P [lindex $rbnodes $i] M [lindex $rbnodes $i+1] B vss
}

set unit 0
set segments [sizes string]
for {set tap 0} {$tap < [llength $segments]} {incr tap} {
    set count [lindex $segments $tap]
    set top t$tap
    if {$tap == 0} {set top vc2r}
    for {set k 1} {$k <= $count} {incr k} {
        set bottom t[expr {$tap + 1}]u$k
        if {$k == $count} {set bottom t[expr {$tap + 1}]}
        if {$tap + 1 == [llength $segments] && $k == $count} {set bottom sbot}
        dev RS[incr unit] res_xhigh_po_0p35 P $top M $bottom B vss
        set top $bottom
    }
}

# tap tree, trim0 first; a set bit passes the even input
for {set bit 0} {$bit < 4} {incr bit} {
    dev MTP$bit pfet_01v8 D trimb$bit G trim$bit S vdd B vdd
    dev MTN$bit nfet_01v8 D trimb$bit G trim$bit S vss B vss
}
set taps {}
for {set j 0} {$j < 16} {incr j} {
    lappend taps [expr {$j == 0 ? "vc2r" : ($j == 15 ? "sbot" : "t$j")}]
}
for {set bit 0} {$bit < 4} {incr bit} {
    set next {}
    for {set k 0} {$k < [llength $taps] / 2} {incr k} {
        set even [lindex $taps [expr {2 * $k}]]
        set odd  [lindex $taps [expr {2 * $k + 1}]]
        set node [expr {$bit == 3 ? "vc2m" : "a${bit}_$k"}]
        dev MGN${bit}_${k}e nfet_01v8 D $node G trim$bit  S $even B vss
        dev MGP${bit}_${k}e pfet_01v8 D $node G trimb$bit S $even B vdd
        dev MGN${bit}_${k}o nfet_01v8 D $node G trimb$bit S $odd  B vss
        dev MGP${bit}_${k}o pfet_01v8 D $node G trim$bit  S $odd  B vdd
        lappend next $node
    }
    set taps $next
}

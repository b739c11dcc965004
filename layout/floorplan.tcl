# ------------------------------------------------------------------------
# floorplan.tcl    SKY130 VCT rows, bottom row first
# ------------------------------------------------------------------------

# A row lists instance patterns in order. An entry {array PATTERN ...}
# places the matching resistor units, in netlist order, as one string with
# a shorted dummy at each end.
set floorplan::rows {
    {{array RS*} MNT MS4 MN1}
    {MG?0_[0-2]? MG?0_[45]? MTN0 MG?0_6? MG?2_1? MTN2 MG?0_7? MIN MNE MS5 MTN3 MTN1}
    {MG?1_0? MG?2_0? MTP2 MG?0_3? MG?1_2? MTP0 MG?3_* MG?1_3? MTP1 MNF MTP3 MIP MS2 MS1 MPE}
    {MPR MG?1_1? MPS MN2 MNC RX M5R MS3}
    {RCA2 RCB3}
    {RCA3 RCB1}
    {{array RB*} MXC2 MXC1 MXO1 MB1 MC1 MB2 MXO2 MCB MP2 MP1}
    {RCA1 RCB2}
    {M1R MSH1 MGC MVC M1 M6 MC2 MC6 M2 MSH2}
    {M3R M5 MF MC5 M3 M4}
}

# input pair, each well closed by a p+ ring to vss
set floorplan::guard   {M1 M2}

# mirrored, and a mirrored turned resistor has P on the right
set floorplan::mirror  {M1 M2 M3 M5 MB2 MP2 MSH1 MSH2 RCA2 RCB2 RX}

# lvt nfets with bulk on source, in deep n-well
set floorplan::isolate {M3 M4 M3R MF}

# long resistors lie across their rows
set floorplan::turn    {RX RCA* RCB*}

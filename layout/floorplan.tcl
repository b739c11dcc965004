# ------------------------------------------------------------------------
# floorplan.tcl    SKY130 VCT rows, bottom row first
# ------------------------------------------------------------------------

# A row lists instance patterns in order. An entry {array PATTERN ...}
# places the matching resistor units, in netlist order, as one string with
# a shorted dummy at each end.
set floorplan::rows {
    {{array RS[1-9] RS1? RS2[0-2]} {array RB*} MIN MNE MS5 MS3}
    {MGN0_* MTN0 MTN1 MTN2 MTN3}
    {{array RS2[3-9] RS3? RS4?}}
    {MGP0_* MTP0 MTP1 MTP2 MTP3}
    {MG?1_* MG?2_*}
    {MN1 MN2 MS4 MNC MNT M5R MNF MVC}
    {RX MPR MPS}
    {RCA1 MP1}
    {RCA2 MP2}
    {RCA3 MIP MPE MCB}
    {RCB1 MS1}
    {RCB2 MS2}
    {RCB3 MG?3_*}
    {MXC1 M5 M3 M4 M3R MF M6 MXC2}
    {M1R MC1 M1 M2 MC2}
    {MXO1 MB1 MSH1 MGC MSH2 MB2 MXO2}
}

# input pair, each well closed by a p+ ring to vss
set floorplan::guard   {M1 M2}

# mirrored, and a mirrored turned resistor has P on the right
set floorplan::mirror  {M2 MSH2 MB2 RCA2 RCB2}

# lvt nfets with bulk on source, in deep n-well
set floorplan::isolate {M3 M4 M3R MF}

# long resistors lie across their rows
set floorplan::turn    {RX RCA* RCB*}

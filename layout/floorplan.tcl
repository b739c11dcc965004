# ------------------------------------------------------------------------
# floorplan.tcl    SKY130 VCT rows, bottom row first
# ------------------------------------------------------------------------

# A row lists instance patterns in order. "array PATTERN" places the
# matching resistor units as one string with a shorted dummy at each end.
set floorplan::rows {
    {array RS*}
    {array RB*}
    {MTN* MGN*}
    {MTP* MGP*}
    {MN1 MN2 MIN MNE MS4 MS5 MS3 MNC MNT M5R M5 M6}
    {MP1 MP2 MIP MPE MS1 MS2 MPR MCB M1R MC1 MC2}
    {M3 M4 M3R RX RCA* RCB*}
    {M1 M2}
}

# input pair, mirrored, each well closed by a p+ ring to vss
set floorplan::guard   {M1 M2}
set floorplan::mirror  {M2}

# lvt nfets with bulk on source, in deep n-well
set floorplan::isolate {M3 M4 M3R}

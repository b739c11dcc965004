# ------------------------------------------------------------------------
# floorplan.tcl    SKY130 VCT rows, bottom row first
# ------------------------------------------------------------------------

# A row lists instance patterns in order. "array PATTERN ..." places the
# matching resistor units as one string with a shorted dummy at each end.
set floorplan::rows {
    {{array RS[1-9] RS1[0-8]} {array RB*}}
    {{array RS19 RS[23]?} MT?0 MT?1 MT?2 MT?3 MG?3_*}
    {MG?0_[0-5]?}
    {MG?0_[67]? MG?1_*}
    {MG?2_* MIN MNE MS5 MS3 MS1 MS2}
    {MN1 MN2 MS4 MNC MNT M5R}
    {RX MPR}
    {RCA1 MP1}
    {RCA2 MP2}
    {RCA3 MIP MPE MCB}
    {RCB1}
    {RCB2}
    {RCB3}
    {M5 M3 M4 M3R M6}
    {M1R MC1 M1 M2 MC2}
}

# input pair, mirrored, each well closed by a p+ ring to vss
set floorplan::guard   {M1 M2}
set floorplan::mirror  {M2 RCA2 RCB2}

# lvt nfets with bulk on source, in deep n-well
set floorplan::isolate {M3 M4 M3R}

# long resistors lie across their rows
set floorplan::turn    {RX RCA* RCB*}

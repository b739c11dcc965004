* loop gain of the source regulation of column 1, by double injection
.control
set num_threads=1
option noacct
@OPMODE@
@BITS@
op

* probe only, input held
alter @vid[acmag]=0

* voltage injection, then current injection
ac dec 20 1k 1g
alter @v.xdut.vloop[acmag]=0
alter @i.xdut.iloop[acmag]=1
ac dec 20 1k 1g

* Middlebrook's return ratio from both runs
let tv = -ac1.v(xdut.@DRIVER@) / ac1.v(xdut.loopgate)
let ti = ac2.i(v.xdut.vloop) / (1 - ac2.i(v.xdut.vloop))
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)

* last fall through 0 dB, so a peak above it is not passed over
meas ac loop_dc_db find tdb at=1k
meas ac loop_fu when tdb=0 fall=last
meas ac loop_phase find tph when tdb=0 fall=last
.endc
.end

* loop gain of the source regulation, both columns broken at once, by
* double injection in antiphase and in phase
.control
set num_threads=1
option noacct
@NEWTON@
@OPMODE@
@BITS@

* probes only, input held
alter @vid[acmag]=0

* antiphase, as a differential input drives the columns: voltage
* injection, then current injection
alter @v.xdut.vloop1[acmag]=1
alter @v.xdut.vloop2[acmag]=1
alter @v.xdut.vloop2[acphase]=180
ac dec 10 1k 1g
alter @v.xdut.vloop1[acmag]=0
alter @v.xdut.vloop2[acmag]=0
alter @i.xdut.iloop1[acmag]=1
alter @i.xdut.iloop2[acmag]=1
alter @i.xdut.iloop2[acphase]=180
ac dec 10 1k 1g

* in phase
alter @i.xdut.iloop1[acmag]=0
alter @i.xdut.iloop2[acmag]=0
alter @v.xdut.vloop1[acmag]=1
alter @v.xdut.vloop2[acmag]=1
alter @v.xdut.vloop2[acphase]=0
ac dec 10 1k 1g
alter @v.xdut.vloop1[acmag]=0
alter @v.xdut.vloop2[acmag]=0
alter @i.xdut.iloop1[acmag]=1
alter @i.xdut.iloop2[acmag]=1
alter @i.xdut.iloop2[acphase]=0
ac dec 10 1k 1g

* Middlebrook's return ratio of each mode, from the sum or difference of
* the two probes, where 2 A of the mode's current is injected
let tv_dm = -(ac1.v(xdut.@DRIVER1@) - ac1.v(xdut.@DRIVER2@)) / (ac1.v(xdut.loopgate1) - ac1.v(xdut.loopgate2))
let id_dm = ac2.i(v.xdut.vloop1) - ac2.i(v.xdut.vloop2)
let ti_dm = id_dm / (2 - id_dm)
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tdb_dm = db(t_dm)
let tph_dm = 180 / pi * cph(t_dm)

let tv_cm = -(ac3.v(xdut.@DRIVER1@) + ac3.v(xdut.@DRIVER2@)) / (ac3.v(xdut.loopgate1) + ac3.v(xdut.loopgate2))
let id_cm = ac4.i(v.xdut.vloop1) + ac4.i(v.xdut.vloop2)
let ti_cm = id_cm / (2 - id_cm)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let tdb_cm = db(t_cm)
let tph_cm = 180 / pi * cph(t_cm)

* last fall through 0 dB, so a peak above it is not passed over
meas ac dm_dc_db find tdb_dm at=1k
meas ac dm_fu when tdb_dm=0 fall=last
meas ac dm_phase find tph_dm when tdb_dm=0 fall=last
meas ac cm_dc_db find tdb_cm at=1k
meas ac cm_fu when tdb_cm=0 fall=last
meas ac cm_phase find tph_cm when tdb_cm=0 fall=last
.endc
.end

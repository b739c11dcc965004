* operating point, Gm and start-up at the trimmed code
.control
set num_threads=1
option noacct

* trim code
alter V0 dc = @BIT0@
alter V1 dc = @BIT1@
alter V2 dc = @BIT2@
alter V3 dc = @BIT3@

* operating point
op
let idd = -i(vdd)
let runit = 0.1 / -i(vru)
let istring = (v(xdut.vc2r) - v(xdut.sbot)) / (@UNITS@ * runit)
let bias = v(xdut.nr)
print idd
print istring
print bias

* Gm again, to show the sample's mismatch is the table's
dc Vid -5m 5m 10m
let gm = (i(vo)[1] - i(vo)[0]) / 10m
print gm

* Gm at both ends of the input common-mode range
alter Vcm dc = @VCMLO@
dc Vid -5m 5m 10m
let gm_cmlo = (i(vo)[1] - i(vo)[0]) / 10m
print gm_cmlo
alter Vcm dc = @VCMHI@
dc Vid -5m 5m 10m
let gm_cmhi = (i(vo)[1] - i(vo)[0]) / 10m
print gm_cmhi
alter Vcm dc = @VCM@

* supply ramp of 1 us, then ibias_en pulsed low; the bias current is
* read as the voltage on the bias resistor
tran 0.1u 100u
meas tran bias_fast find v(xdut.nr) at=40u
meas tran bias_enable find v(xdut.nr) at=100u

* supply ramp of 1 ms
alterparam tramp=1m
reset
alter V0 dc = @BIT0@
alter V1 dc = @BIT1@
alter V2 dc = @BIT2@
alter V3 dc = @BIT3@
tran 1u 1.039m
meas tran bias_slow find v(xdut.nr) at=1.039m
.endc
.end

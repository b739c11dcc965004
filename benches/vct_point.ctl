* operating point, Gm and start-up at the trimmed code
.control
set num_threads=1
option noacct

* by source stepping where the table solved the code again
@OPMODE@

* trim code
@BITS@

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
ac lin 1 1 1
let gm = real(i(vo))
print gm

* Gm at both ends of the input common-mode range
alter Vcm dc = @VCMLO@
ac lin 1 1 1
let gm_cmlo = real(i(vo))
print gm_cmlo
alter Vcm dc = @VCMHI@
ac lin 1 1 1
let gm_cmhi = real(i(vo))
print gm_cmhi
alter Vcm dc = @VCM@

* supply ramp of 1 us, then ibias_en pulsed low; the bias current is
* read as the voltage on the bias resistor. Each ramp starts from a dead
* cell (uic), as a supply switched on does, because an operating point
* taken first ended once on a false point that the ramp then kept. Gear
* integration, because the trapezoidal rule rang at the re-enable edge
* at fs_cold and the step collapsed for over ten minutes.
option method=gear
tran @FASTSTEP@ 100u uic
meas tran bias_fast find v(xdut.nr) at=40u
meas tran bias_enable find v(xdut.nr) at=100u

* supply ramp of 1 ms
alterparam tramp=1m
reset
option method=gear
@OPMODE@
@BITS@
tran @SLOWSTEP@ 1.039m uic
meas tran bias_slow find v(xdut.nr) at=1.039m
.endc
.end

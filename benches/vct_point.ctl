* operating point, Gm, CMRR, port capacitance and start-up at the trimmed code
.control
set num_threads=1
option noacct
@NEWTON@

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

* CMRR at 1 kHz over the held outputs and both ends of the input range,
* then the input and output capacitance at 10 kHz
@PORTS@

* supply ramp of 1 us, then ibias_en pulsed low; the bias current is
* read as the voltage on the bias resistor. Each ramp starts from a dead
* cell (uic), as a supply switched on does, because an operating point
* taken first ended once on a false point that the ramp then kept. Gear
* integration, because the trapezoidal rule rang at the re-enable edge
* at fs_cold and the step collapsed for over ten minutes.
*
* A ramp can also jump to a false solution with nodes volts outside the
* supply (on a 1 ms ramp at fs_cold, vc2r ended at 3.1 V). A ramp with any
* inner node outside the supply where the bias is read is run once more
* with steps ten times shorter, and the count of such runs is printed.
set fastretry = 0
set slowretry = 0
@TRANSIENT@
option method=gear
tran @FASTSTEP@ 100u uic
@FASTCHECK@
if outside > 0
  set fastretry = 1
  reset
  option method=gear
  @OPMODE@
  @BITS@
  tran @FASTRETRY@ 100u uic
end
meas tran bias_fast find v(xdut.nr) at=40u
meas tran bias_enable find v(xdut.nr) at=100u

* supply ramp of 1 ms
alterparam tramp=1m
reset
option method=gear
@OPMODE@
@BITS@
tran @SLOWSTEP@ 1.039m uic
@SLOWCHECK@
if outside > 0
  set slowretry = 1
  reset
  option method=gear
  @OPMODE@
  @BITS@
  tran @SLOWRETRY@ 1.039m uic
end
meas tran bias_slow find v(xdut.nr) at=1.039m
let ramp_retries = $fastretry + $slowretry
print ramp_retries
.endc
.end

* Gm at each of the 16 trim codes, from .ac at 1 Hz
.control
set num_threads=1
option noacct

* Every operating point by source stepping alone. Direct Newton ended on
* false points with tens of volts across one short res_xhigh_po unit, or
* met a singular matrix inside a string chain.
option noopiter gminsteps=0
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8)
  alter V0 dc = $&bit0 * @VDD@
  alter V1 dc = $&bit1 * @VDD@
  alter V2 dc = $&bit2 * @VDD@
  alter V3 dc = $&bit3 * @VDD@
  ac lin 1 1 1
  let gm = real(i(vo))
  print gm
  let code = code + 1
end
.endc
.end

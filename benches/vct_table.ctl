* Gm at each of the 16 trim codes, from .ac at 1 Hz
.control
set num_threads=1
option noacct
@NEWTON@

* Direct Newton can end on a false operating point with tens of volts
* across one short res_xhigh_po unit. A code whose Gm does not rise, or
* reads over 1 mS, is solved again by source stepping alone, and its
* number is printed as code.
let code = 0
let last = 0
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
  let bad = (gm le last) + (gm gt 1e-3)
  if bad > 0
    print code
    option noopiter gminsteps=0
    ac lin 1 1 1
    let gm = real(i(vo))
    option noopiter=0 gminsteps=1
  end
  print gm
  let last = gm
  let code = code + 1
end
.endc
.end

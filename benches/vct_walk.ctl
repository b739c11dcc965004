* Gm code by code from code @START@ toward @TARGET@ S, for a law that
* rises with the code; stops once the target lies between two codes or
* at an end code
.control
set num_threads=1
option noacct
@NEWTON@

* a point off the walk's direction, or outside 0 to 1 mS, is solved again
* by source stepping, as in vct_table.ctl
let target = @TARGET@
let code = @START@
let step = 0
let done = 0
let last = 0
while done = 0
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
  let bad = (gm le 0) + (gm gt 1e-3)
  if step ne 0
    let bad = bad + (step * (gm - last) le 0)
  end
  if bad > 0
    let retry = code
    print retry
    option noopiter gminsteps=0
    ac lin 1 1 1
    let gm = real(i(vo))
    option noopiter=0 gminsteps=1
  end
  let last = gm
  print code
  print gm
  if step = 0
    if gm < target
      let step = 1
    else
      let step = -1
    end
  else
    if step * (gm - target) >= 0
      let done = 1
    end
  end
  if done = 0
    let code = code + step
    if code < 0
      let done = 1
    end
    if code > 15
      let done = 1
    end
  end
end
.endc
.end

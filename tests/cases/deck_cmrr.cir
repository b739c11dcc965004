* Output current 20 uS x vid + 1 nS/V2 x v(out) v(cm)^2, so the common-mode
* Gm is 2 nS/V2 x vout x vcm
Vcm  cm  0 dc 0.65 ac 0
Vid  id  0 dc 0 ac 1
Vo   out 0 dc 0.5 ac 0
Bout 0 out i = 20u * v(id) + 1n * v(out) * v(cm) * v(cm)

* 0.3 pF with 1.33 Mohm at inp and 50 fF with 10 Mohm at out, behind the
* bench's sources
Vcm  cm  0 dc 0.65 ac 0
Vid  id  0 dc 0 ac 1
Ep   ip  cm id 0 0.5
Vinp inp ip dc 0 ac 0
Cin  inp 0 0.3p
Rin  inp 0 1.33meg
Vo   out 0 dc 0.5 ac 0
Cout out 0 50f
Rout out 0 10meg
Bout 0 out i = 20u * v(id) + 1n * v(out) * v(cm) * v(cm)

* Gm of 20 uS behind a second-order low pass, damping 0.5 at 20 Mrad/s
Vdd  vdd 0 dc 1.8 pwl(0 0 1u 1.8)
Ven  en  0 dc 1.8 pwl(0 0 1u 1.8)
Rdd  vdd 0 1k
Ren  en  0 1k
Vid  id  0 dc 0 ac 1 @DRIVE@
Rf   id  m  500
Lf   m   c  25u
Cf   c   0  100p
Vo   out 0 dc 0.5 ac 0
Gout 0 out c 0 20u

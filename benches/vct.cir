* vct.cir    VCT open-loop testbench circuit
.include @HEADER@
.include @NETLIST@

.param vcm=@VCM@ vout=@VOUT@ tramp=1u
.param ten={tramp + 40u} tdis=10u

* supply ramps from zero in tran; DC analyses take the dc value
Vdd  vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ven  en  0 dc {vdd} pwl(0 0 {tramp} {vdd} {ten} {vdd} {ten + 1n} 0 {ten + tdis} 0 {ten + tdis + 1n} {vdd})

* inputs and held output, each input through a 0 V source that can
* take the ac drive alone
Vcm  cm  0 dc {vcm} ac 0
Vid  id  0 dc 0 ac 1 @DRIVE@
Ep   ip  cm id 0 0.5
En   in  cm id 0 -0.5
Vinp inp ip dc 0 ac 0
Vinn inn in dc 0 ac 0
Vo   out 0 dc {vout} ac 0

* trim code, set by alter
V3   b3 0 0
V2   b2 0 0
V1   b1 0 0
V0   b0 0 0

Xdut vdd 0 inp inn out b3 b2 b1 b0 en vct

* one resistor unit of the trim string, to take its current out of idd
Vru  ru 0 0.1
Xru  ru 0 0 @RUNIT@

@NODESET@

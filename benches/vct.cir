* vct.cir    VCT open-loop testbench circuit
.include @HEADER@
.include @NETLIST@

.param vcm=@VCM@ vout=0.4 tramp=1u
.param ten={tramp + 40u} tdis=10u

* supply ramps from zero in tran; DC analyses take the dc value
Vdd  vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ven  en  0 dc {vdd} pwl(0 0 {tramp} {vdd} {ten} {vdd} {ten + 1n} 0 {ten + tdis} 0 {ten + tdis + 1n} {vdd})

* inputs and held output
Vcm  cm  0 {vcm}
Vid  id  0 0 ac 1
Ep   inp cm id 0 0.5
En   inn cm id 0 -0.5
Vo   out 0 {vout}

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

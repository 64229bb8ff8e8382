* source impedances, references and the clock load around xdut

* supply and logic inputs through their source impedances
rvdda vdda_src vdda 1
ren en_src en 1k
rrange range_src range 1k
rvtune vtune_src vtune 1k

* bandgap reference and bias current
vvref vref_src 0 1.2
rvref vref_src vref 1k
ibias 0 ibias 10u
* the clamp stands for the current source's compliance while EN is low
dclamp ibias vdda_src dcompliance
.model dcompliance d is=1e-14

cload clk_out 0 50f

.save v(vdda_src) v(vdda) v(clk_out) v(en) v(range) v(vtune)
.save v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2)
.save v(xdut.p3) v(xdut.n3) v(xdut.p4) v(xdut.n4)
.save v(xdut.vring) v(xdut.hold)

* LDO rejection, VRING over VDDA, on a copy of the bias and the LDO loaded
* by a resistor that draws the running ring's current (rload, set by the
* deck) and the 2 pF that ldo_check puts on the rail
vvdda vdda_src 0 dc {vdd} ac 1
rvdda vdda_src vdda 1
ven en 0 {vdd}
vvref vref_src 0 1.2
rvref vref_src vref 1k
ibias 0 ibias 10u
xbias vdda 0 en ibias nbias oliro_bias
vhold hold 0 0
xldo vdda 0 en hold vref nbias vring vring good oliro_ldo
rload vring 0 {rload}
cload vring 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10meg
let hr = real(v(vring)/v(vdda_src))
let hi = imag(v(vring)/v(vdda_src))
wrdata reject.data hr hi
.endc

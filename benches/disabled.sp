* disabled: supply and bias-pin current with EN held low
.csparam vddc = {vdd}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 0
vrange range_src 0 {vdd}
vvtune vtune_src 0 1.3

* the fixture's supply, inputs and clamp, with meters in the supply and
* the bias pin
rvdda vdda_src vdda_meter 1
vsupply vdda_meter vdda 0
ren en_src en 1k
rrange range_src range 1k
rvtune vtune_src vtune 1k
vvref vref_src 0 1.2
rvref vref_src vref 1k
ibias 0 ibias_src 10u
vpin ibias_src ibias 0
dclamp ibias_src vdda_src dcompliance
.model dcompliance d is=1e-14
cload clk_out 0 50f
.include spice/oliro.spice

* the operating point of a circuit with latches is not trusted, so the
* currents are averaged over the second half of a transient
.control
tran 10n 2u
meas tran idd_avg avg i(vsupply) from=1u to=2u
meas tran ipin_avg avg i(vpin) from=1u to=2u
meas tran vpin_v avg v(ibias) from=1u to=2u
let idd_na = 1e9*idd_avg
let ibias_na = 1e9*ipin_avg
echo "idd_na = $&idd_na"
echo "ibias_na = $&ibias_na"
echo "pin_v = $&vpin_v"
.endc
.end

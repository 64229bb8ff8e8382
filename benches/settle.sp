* settle: VTUNE steps of 0.25 V between 0.7 V and 1.2 V while the ring
* runs; each point starts from EN and steps at 0.2 us
.csparam vddc = {vdd}
.csparam rangec = {range}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.7)
.include spice/oliro.spice
.include benches/fixture.sp
.save v(xdut.pd) v(xdut.sb)

.control
let start_range = rangec
let start_vtune = 0.7
compose point_range values $&rangec $&rangec $&rangec
compose point_vtune values 0.95 1.2 0.95
let tstep = 0.2u
let tsettle = 0.4u
let tspan = 0
let ncycles = 14
set extra_vectors = ( v(xdut.pd) v(xdut.sb) )
.endc
.include benches/points.sp
.end

* switch: RANGE changed both ways at VTUNE 0.4 V and 1.3 V while the ring
* runs; each point starts from EN and switches at 0.2 us
.csparam vddc = {vdd}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.4)
.include spice/oliro.spice
.include benches/fixture.sp

* low to high and back at 0.4 V, a tuning step in the low range, then low
* to high and back at 1.3 V
.control
let start_range = 0
let start_vtune = 0.4
compose point_range values 1 0 0 1 0
compose point_vtune values 0.4 0.4 1.3 1.3 1.3
let tstep = 0.2u
let tsettle = 0.4u
let tspan = 0
let ncycles = 14
.endc
.include benches/points.sp
.end

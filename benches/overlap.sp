* overlap: low range at 1.3 V, then RANGE to 1 and VTUNE to 0.4 V while
* the ring runs
.csparam vddc = {vdd}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 1.3)
.include spice/oliro.spice
.include benches/fixture.sp

.control
let start_range = 0
let start_vtune = 1.3
let point_range = 1
let point_vtune = 0.4
let tstep = 0.5u
let tsettle = 0.8u
let tspan = 0
let ncycles = 14
.endc
.include benches/points.sp
.end

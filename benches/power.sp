* power: high range at 250 MHz into the 50 fF clock load
.csparam vddc = {vdd}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp

.control
let bisect_range = 1
let ftarget = 250e6
let ftolerance = 0.005
let tsettle = 0.4u
.endc
.include benches/bisect.sp

.control
let start_range = 1
let start_vtune = vtune_found
let point_range = 1
let point_vtune = vtune_found
let tstep = 300n
let tspan = 0
let ncycles = 14
.endc
.include benches/points.sp
.end

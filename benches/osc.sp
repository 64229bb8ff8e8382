* osc: one range and tuning voltage, ten whole cycles after start
.csparam vddc = {vdd}
.csparam rangec = {range}
.csparam vtunec = {vtune}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp

.control
let point_range = rangec
let point_vtune = vtunec
let start_range = rangec
let start_vtune = vtunec
let tstep = 100n
let tsettle = 0.3u
let tspan = 0
let ncycles = 14
.endc
.include benches/points.sp
.end

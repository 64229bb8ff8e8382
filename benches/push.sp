* push: the same range and tuning voltage at VDDA 1.62 V and 1.98 V
.csparam vddc = {vdd}
.csparam rangec = {range}
.csparam vtunec = {vtune}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 1.62
ven en_src 0 pwl(0 0 20n 0 21n 1.62)
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp

.control
compose point_range values $&rangec $&rangec
compose point_vtune values $&vtunec $&vtunec
let start_range = rangec
let start_vtune = vtunec
let tstep = 300n
compose point_vdda values 1.62 1.98
set supply_points
let tsettle = 1.5u
let tspan = 0
let ncycles = 14
.endc
.include benches/points.sp
.end

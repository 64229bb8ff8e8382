* startup: EN rises at 20 ns with VTUNE at 0.85 V
.csparam vddc = {vdd}
.csparam rangec = {range}
* the default tolerance is ample for the start-up time and the rail floor,
* while every other bench keeps the project-wide 1e-4
.option reltol=1e-3

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp

* the run goes on for ncycles after 0.6 us, so the settled swing is known
.control
let start_range = rangec
let start_vtune = 0.85
let point_range = rangec
let point_vtune = 0.85
let tstep = 300n
let tsettle = 0.6u
let tspan = 0.4u
let ncycles = 14
set extra_vectors = ( v(xdut.hold) )
.endc
.include benches/points.sp
.end

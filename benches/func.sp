* func: the whole circuit started by EN, VTUNE stepped through 0.4, 0.7,
* 1.0 and 1.3 V in each range
.csparam vddc = {vdd}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.4)
.include spice/oliro.spice
.include benches/fixture.sp

* each point starts from EN, and VTUNE steps from the previous point's
* value to its own at 200 ns, while the ring runs
.control
compose point_range values 0 0 0 0 1 1 1 1
compose point_vtune values 0.4 0.7 1.0 1.3 0.4 0.7 1.0 1.3
let start_range = 0
let start_vtune = 0.4
let tstep = 100n
let tsettle = 0.3u
let tspan = 0
let ncycles = 14
.endc
.include benches/points.sp
.end

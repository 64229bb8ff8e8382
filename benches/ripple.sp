* ripple: 15 mV peak at 1 MHz on VDDA through the source impedance
.csparam vddc = {vdd}
.csparam rangec = {range}
.csparam vtunec = {vtune}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 sin({vdd} 15m 1meg)
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp

* the fit window opens at tsettle and spans at least two ripple periods
* and four ring cycles. The fit counts from the first to the last ring edge
* and loses up to a ring period at each end, so the span is two ripple
* periods and two ring cycles.
.control
let point_range = rangec
let point_vtune = vtunec
let start_range = rangec
let start_vtune = vtunec
let tstep = 100n
let tsettle = 0.3u
let tspan = 2.05u
set span_cycles = 2
let ncycles = 5
.endc
.include benches/points.sp
.end

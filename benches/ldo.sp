* ldo: transient loop gain with the ring running at 20 MHz (low range)
* and 250 MHz (high range)
.csparam vddc = {vdd}

.subckt oliro_opened VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT FB FBIN
xcore VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT FB FBIN oliro_open
.ends oliro_opened

xdut vdda 0 en range vtune vref ibias clk_out fb fbin oliro_opened
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp

* multi-tone injection in series with the amplifier's feedback gate. The
* tones are whole multiples of 1 MHz, so a 2 us window holds whole periods
* of each, and they keep 3 MHz from 20 MHz and its harmonics, where the ring
* itself disturbs the rail (benches/loop.tcl has the same list)
vinj1 fbin tone1 sin(0 2m 1meg)
vinj2 tone1 tone2 sin(0 2m 2meg)
vinj3 tone2 tone3 sin(0 2m 3meg)
vinj4 tone3 tone4 sin(0 2m 5meg)
vinj5 tone4 tone5 sin(0 2m 7meg)
vinj6 tone5 tone6 sin(0 2m 11meg)
vinj7 tone6 tone7 sin(0 2m 13meg)
vinj8 tone7 tone8 sin(0 2m 17meg)
vinj9 tone8 tone9 sin(0 2m 23meg)
vinj10 tone9 tone10 sin(0 2m 29meg)
vinj11 tone10 tone11 sin(0 2m 37meg)
vinj12 tone11 fb sin(0 2m 47meg)
.save v(fb) v(fbin) v(xdut.xcore.xldo.gate)

.control
let bisect_range = 0
let ftarget = 20e6
let ftolerance = 0.02
let tsettle = 0.4u
.endc
.include benches/bisect.sp

.control
let vtune_low = vtune_found
let bisect_range = 1
let ftarget = 250e6
.endc
.include benches/bisect.sp

.control
let start_range = 0
let start_vtune = vtune_low
compose point_range values 0 1
compose point_vtune values $&vtune_low $&vtune_found
let tstep = 300n
let tsettle = 1.2u
let tspan = 2.2u
let ncycles = 14
set extra_vectors = ( v(fb) v(fbin) v(xdut.xcore.xldo.gate) )
.endc
.include benches/points.sp
.end

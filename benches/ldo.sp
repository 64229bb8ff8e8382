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

* multi-tone injection in series with the amplifier's feedback gate; the
* tones are whole multiples of 1 MHz, so a 2 us window holds whole periods
* of each (benches/ldo.tcl has the same list)
vinj1 fbin tone1 sin(0 2m 1meg)
vinj2 tone1 tone2 sin(0 2m 2meg)
vinj3 tone2 tone3 sin(0 2m 4meg)
vinj4 tone3 tone4 sin(0 2m 7meg)
vinj5 tone4 tone5 sin(0 2m 10meg)
vinj6 tone5 tone6 sin(0 2m 14meg)
vinj7 tone6 tone7 sin(0 2m 20meg)
vinj8 tone7 tone8 sin(0 2m 28meg)
vinj9 tone8 tone9 sin(0 2m 40meg)
vinj10 tone9 fb sin(0 2m 56meg)
.save v(fb) v(fbin)

.control
let bisect_range = 0
let ftarget = 20e6
let ftolerance = 0.02
let tsettle = 1u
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
let tsettle = 2u
let tspan = 2.2u
let ncycles = 14
set extra_vectors = ( v(fb) v(fbin) )
.endc
.include benches/points.sp
.end

* ldo: transient loop gain with the ring running at the two range ends,
* low range at VTUNE 0.4 V and high range at 1.3 V
.csparam vddc = {vdd}

.subckt oliro_opened VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT RETURN SENSE
xcore VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT RETURN SENSE oliro_open
.ends oliro_opened

xdut vdda 0 en range vtune vref ibias clk_out rail sense oliro_opened
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.4)
.include spice/oliro.spice
.include benches/fixture.sp

* series injection between the rail and the divider's top
xtones sense rail tones
.include benches/tones.sp
.save v(rail) v(sense) v(xdut.xcore.xldo.gate)

* each end runs 2.6 us from EN at its own levels, and the last 2 us are the
* window. The step limit keeps 17 samples in a period of the top tone.
.control
setplot const
compose point_range values 0 1
compose point_vtune values 0.4 1.3
let k = 0
while k < 2
  let rangelevel = point_range[k]*vddc
  let vnow = point_vtune[k]
  alter @vrange[pwl] = [ 0 $&rangelevel ]
  alter @vvtune[pwl] = [ 0 $&vnow ]
  tran 80p 2.6u 0 80p

  * named vectors for benches/ldo.tcl
  let p1 = v(xdut.xcore.p1)
  let n1 = v(xdut.xcore.n1)
  let p2 = v(xdut.xcore.p2)
  let n2 = v(xdut.xcore.n2)
  let p3 = v(xdut.xcore.p3)
  let n3 = v(xdut.xcore.n3)
  let p4 = v(xdut.xcore.p4)
  let n4 = v(xdut.xcore.n4)
  let vring = v(xdut.xcore.vring)
  let clk = v(clk_out)
  let vdda = v(vdda)
  let idd = v(vdda_src) - v(vdda)
  let rail = v(rail)
  let sense = v(sense)
  let gate = v(xdut.xcore.xldo.gate)
  settype notype p1 n1 p2 n2 p3 n3 p4 n4 vring clk vdda idd rail sense gate
  set index = "$&k"
  set rawfile = "ring$index"
  write {$rawfile}.raw p1 n1 p2 n2 p3 n3 p4 n4 vring clk vdda idd rail sense gate
  setplot const
  let k = k + 1
end
.endc
.end

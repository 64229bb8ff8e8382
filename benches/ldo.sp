* ldo: transient loop gain with the ring running at the two range ends,
* low range at VTUNE 0.4 V and high range at 1.3 V
.csparam vddc = {vdd}

* the top level's leaves as spice/oliro.spice places them, with the LDO's
* divider top on SENSE and the tones in series between the rail VRING and
* SENSE, so the loop is broken only by the injection (tests/netlist.test
* holds this copy to the product)
.subckt oliro_opened VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT
xbias VDDA VSS EN IBIAS NBIAS oliro_bias
xldo VDDA VSS EN HOLD VREF NBIAS VRING SENSE VGOOD oliro_ldo
xkick VDDA VSS EN VREF VGOOD NBIAS HOLD oliro_kick
xtune VDDA VRING VSS EN RANGE VTUNE NBIAS HOLD PD SB oliro_tune
xring VRING VSS PD SB HOLD P1 N1 P2 N2 P3 N3 P4 N4 oliro_ring
xd2s VDDA VRING VSS EN HOLD P4 N4 CLK_OUT oliro_d2s
xtones SENSE VRING tones
.ends oliro_opened

xdut vdda 0 en range vtune vref ibias clk_out oliro_opened
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.4)
.include benches/fixture.sp

.include benches/tones.sp
.save v(xdut.sense) v(xdut.xldo.gate)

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
  let p1 = v(xdut.p1)
  let n1 = v(xdut.n1)
  let p2 = v(xdut.p2)
  let n2 = v(xdut.n2)
  let p3 = v(xdut.p3)
  let n3 = v(xdut.n3)
  let p4 = v(xdut.p4)
  let n4 = v(xdut.n4)
  let vring = v(xdut.vring)
  let clk = v(clk_out)
  let vdda = v(vdda)
  let idd = v(vdda_src) - v(vdda)
  let rail = v(xdut.vring)
  let sense = v(xdut.sense)
  let gate = v(xdut.xldo.gate)
  settype notype p1 n1 p2 n2 p3 n3 p4 n4 vring clk vdda idd rail sense gate
  set index = "$&k"
  set rawfile = "ring$index"
  write {$rawfile}.raw p1 n1 p2 n2 p3 n3 p4 n4 vring clk vdda idd rail sense gate
  setplot const
  let k = k + 1
end
.endc
.end

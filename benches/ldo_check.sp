* ldo_check: LDO loop gain on the LDO alone, .ac over a sweep of resistive
* loads, and the transient multi-tone injection against .ac at two of them

* bias and LDO with their own sources and load
.subckt regulator VRING SENSE rload=2.407k
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
ven en 0 {vdd}
vvref vref_src 0 1.2
rvref vref_src vref 1k
ibias 0 ibias 10u
xbias vdda 0 en ibias nbias oliro_bias
xldo vdda 0 en 0 vref nbias VRING SENSE vgood oliro_ldo
rload VRING 0 {rload}
cload VRING 0 2p
.ends regulator

* loop opened for .ac: the inductor closes it at DC only, the capacitor
* carries the drive at every frequency of the sweep
.subckt opening VRING SENSE
lbreak VRING SENSE 1k
cdrive SENSE drive 1
vdrive drive 0 dc 0 ac 1
.ends opening
.include benches/tones.sp

* one .ac copy whose load is altered, and one transient copy for each of
* the two loads of the method check. The copies share ground only. The
* sweep runs from 1 uA to 600 uA in even steps of log current, beyond what
* the ring draws at the two range ends, and ends at the method's two loads.
xac vring_ac sense_ac regulator rload=2.407k
xopen vring_ac sense_ac opening
xtran540 vring540 sense540 regulator rload=2.407k
xtones540 sense540 vring540 tones
xtran60 vring60 sense60 regulator rload=21.67k
xtones60 sense60 vring60 tones

.save v(vring_ac) v(sense_ac) v(vring540) v(sense540) v(vring60) v(sense60)

* acK.data holds the loop gain at the Kth load; the state lives in the const
* plot, because every analysis opens a new plot
.control
set wr_singlescale
set wr_vecnames
setplot const
let index = 0
foreach resistance 1.3e6 520e3 210e3 83.9e3 33.7e3 13.5e3 5.42e3 2.17e3 21.67e3 2.407e3
  alter r.xac.rload = $resistance
  ac dec 100 100k 2g
  let loop = -v(vring_ac)/v(sense_ac)
  set name = "$&index"
  wrdata ac{$name}.data loop
  setplot const
  let index = index + 1
end

* The break is closed before the transient, which reads only the two tone
* copies. Left at 1 kH and 1 F, it stopped the transient in its first
* femtoseconds at fs, -40 C and 1.62 V.
alter @l.xopen.lbreak[inductance] = 1n
alter c.xopen.cdrive = 1f

* 0.6 us of settling ahead of the 2 us window, 17 samples in a period of
* the top tone
tran 80p 2.6u 0 80p
let rail = v(vring540)
let sense = v(sense540)
write tran540.raw rail sense
let rail = v(vring60)
let sense = v(sense60)
write tran60.raw rail sense
.endc
.end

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

* one copy for each load and method, so that neither analysis needs an
* alter of the loop break. The copies share ground only. The sweep runs
* from 1 uA to 600 uA in even steps of log current, beyond what the ring
* draws at the two range ends.
xac1 vring1 sense1 regulator rload=1.3meg
xopen1 vring1 sense1 opening
xac2 vring2 sense2 regulator rload=520k
xopen2 vring2 sense2 opening
xac3 vring3 sense3 regulator rload=210k
xopen3 vring3 sense3 opening
xac4 vring4 sense4 regulator rload=83.9k
xopen4 vring4 sense4 opening
xac5 vring5 sense5 regulator rload=33.7k
xopen5 vring5 sense5 opening
xac6 vring6 sense6 regulator rload=13.5k
xopen6 vring6 sense6 opening
xac7 vring7 sense7 regulator rload=5.42k
xopen7 vring7 sense7 opening
xac8 vring8 sense8 regulator rload=2.17k
xopen8 vring8 sense8 opening
xtran540 vring540 sense540 regulator rload=2.407k
xtones540 sense540 vring540 tones
xtran60 vring60 sense60 regulator rload=21.67k
xtones60 sense60 vring60 tones
xac540 vring_ac540 sense_ac540 regulator rload=2.407k
xopen540 vring_ac540 sense_ac540 opening
xac60 vring_ac60 sense_ac60 regulator rload=21.67k
xopen60 vring_ac60 sense_ac60 opening

.save v(vring1) v(sense1) v(vring2) v(sense2) v(vring3) v(sense3) v(vring4) v(sense4)
.save v(vring5) v(sense5) v(vring6) v(sense6) v(vring7) v(sense7) v(vring8) v(sense8)
.save v(vring_ac540) v(sense_ac540) v(vring_ac60) v(sense_ac60)
.save v(vring540) v(sense540) v(vring60) v(sense60)

.control
ac dec 100 100k 2g
let loop540 = -v(vring_ac540)/v(sense_ac540)
let loop60 = -v(vring_ac60)/v(sense_ac60)
let sweep1 = -v(vring1)/v(sense1)
let sweep2 = -v(vring2)/v(sense2)
let sweep3 = -v(vring3)/v(sense3)
let sweep4 = -v(vring4)/v(sense4)
let sweep5 = -v(vring5)/v(sense5)
let sweep6 = -v(vring6)/v(sense6)
let sweep7 = -v(vring7)/v(sense7)
let sweep8 = -v(vring8)/v(sense8)
set wr_singlescale
set wr_vecnames
wrdata ac.data loop540 loop60 sweep1 sweep2 sweep3 sweep4 sweep5 sweep6 sweep7 sweep8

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

* ldo_check: LDO loop gain on the LDO alone, .ac against the transient
* multi-tone injection, at 540 uA and 60 uA of resistive load

* bias and LDO with their own sources and load
.subckt regulator VRING FB FBIN rload=2.407k
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
ven en 0 {vdd}
vvref vref_src 0 1.2
rvref vref_src vref 1k
ibias 0 ibias 10u
xbias vdda 0 en ibias nbias oliro_bias
xldo vdda 0 en 0 vref nbias VRING FB FBIN vgood oliro_ldo
rload VRING 0 {rload}
cload VRING 0 2p
.ends regulator

* loop opened for .ac: the inductor closes it at DC only, the capacitor
* carries the drive at every frequency of the sweep
.subckt opening FB FBIN
lbreak FB FBIN 1k
cdrive FBIN drive 1
vdrive drive 0 dc 0 ac 1
.ends opening

* series injection as in benches/ldo.sp
.subckt tones FB FBIN
vinj1 FBIN tone1 sin(0 2m 1meg)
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
vinj12 tone11 FB sin(0 2m 47meg)
.ends tones

* one copy for each method and load, so that neither analysis needs an alter
* of the loop break. The copies share ground only.
xac540 vring_ac540 fb_ac540 fbin_ac540 regulator rload=2.407k
xopen540 fb_ac540 fbin_ac540 opening
xac60 vring_ac60 fb_ac60 fbin_ac60 regulator rload=21.67k
xopen60 fb_ac60 fbin_ac60 opening
xtran540 vring540 fb540 fbin540 regulator rload=2.407k
xtones540 fb540 fbin540 tones
xtran60 vring60 fb60 fbin60 regulator rload=21.67k
xtones60 fb60 fbin60 tones

.save v(fb_ac540) v(fbin_ac540) v(fb_ac60) v(fbin_ac60)
.save v(fb540) v(fbin540) v(fb60) v(fbin60) v(vring540) v(vring60)

.control
ac dec 100 1k 1g
let loop540 = -v(fb_ac540)/v(fbin_ac540)
let loop60 = -v(fb_ac60)/v(fbin_ac60)
set wr_singlescale
set wr_vecnames
wrdata ac.data loop540 loop60

* 4 us of settling ahead of the 2 us window
tran 0.2n 6u 0 0.2n
let fb = v(fb540)
let fbin = v(fbin540)
let vring = v(vring540)
write tran540.raw fb fbin vring
let fb = v(fb60)
let fbin = v(fbin60)
let vring = v(vring60)
write tran60.raw fb fbin vring
.endc
.end

* pnoise: phase noise at 1 MHz from 250 MHz, an estimate in three parts.
* The ring cell's own noise comes from .noise of one cell at its switching
* point and the impulse sensitivity of the 250 MHz waveform (Hajimiri and
* Lee, white noise, triangular ISF). The LDO's output noise and the noise of
* the SB path come from .noise of copies of those blocks at their operating
* point, turned into frequency noise through df/dVRING and df/dSB measured
* on the running ring, as narrow-band FM.
.csparam vddc = {vdd}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp
* the ring is simulated from its layout, which holds no cell subcircuit, so
* the copies below take the cell from its schematic
.include build/netlist/oliro_cell.spice
.save v(xdut.sb) v(cp) v(kp) v(vringn) v(sbn) onoise_spectrum

* cell at its switching point: inputs and outputs at mid-rail, the outputs
* held through noiseless 1 ohm resistors, so the voltage across each is
* the cell's noise current into that output
xcell cring 0 cmid cmid cmid cmid cring csb cp cn oliro_cell
vcring cring 0 1.3
vcmid cmid 0 dc 0.65 ac 1
vcsb csb 0 0.6
rholdp cp cmid 1 noisy=0
rholdn cn cmid 1 noisy=0

* copy for the output node capacitance, held by 1 Mohm only
xcopy cring 0 cmid cmid cmid cmid cring csb kp kn oliro_cell
rcopyp kp cmid 1meg noisy=0
rcopyn kn cmid 1meg noisy=0
iprobe 0 kp dc 0 ac 1

* bias, LDO and range selector copies for .noise, loaded by a resistor
* that draws the running ring's current, the selector on a quiet rail
venn enn 0 {vdd}
ibiasn 0 ibiasn 10u
xbiasn vdda_src 0 enn ibiasn nbiasn oliro_bias
vholdn holdn 0 0
xldon vdda_src 0 enn holdn vref nbiasn vringn vringn goodn oliro_ldo
rloadn vringn 0 2.6k
vrailn railn 0 dc 1.3 ac 1
vrangen rangen 0 {vdd}
vtunen tunen 0 1.0
xtunen vdda_src railn 0 enn rangen tunen nbiasn holdn pdn sbn oliro_tune

.control
let bisect_range = 1
let ftarget = 250e6
let ftolerance = 0.02
let tsettle = 0.4u
.endc
.include benches/bisect.sp

.control
* waveform of the last run: fastest edge of an output, settled rail and SB
setplot $runplot
let tfrom = tstop - 10/ftarget
meas tran vring_mean avg v(xdut.vring) from=$&tfrom to=$&tstop
meas tran sb_mean avg v(xdut.sb) from=$&tfrom to=$&tstop
meas tran p1_high max v(xdut.p1) from=$&tfrom to=$&tstop
meas tran p1_low min v(xdut.p1) from=$&tfrom to=$&tstop
let slope = vecmax(abs(deriv(v(xdut.p1))))
let swing = p1_high - p1_low
let middle = vring_mean/2

* triangular ISF of peak and half width 1/f'max, two edges a period
let idd = v(vdda_src) - v(vdda)
meas tran idd_mean avg idd from=$&tfrom to=$&tstop
let fmax = slope/(2*pi*f_found*swing)
let isf_rms = sqrt(2/(3*pi)/fmax^3)
set rail = "$&vring_mean"
set middle = "$&middle"
set sb = "$&sb_mean"
set swing = "$&swing"
set isf_rms = "$&isf_rms"
set frequency = "$&f_found"
let load = vring_mean/abs(idd_mean)
set load = "$&load"
set vtune = "$&vtune_found"
set tfrom = "$&tfrom"

* frequency gain to the rail: VREF 10 mV up, VRING about 11 mV up
alter vvref dc = 1.21
alter @vvtune[pwl] = [ 0 $&vtune_found ]
tran $&tmax $&tstop 0 $&tmax
meas tran rail_a when v(xdut.p4)=v(xdut.n4) rise=2 td=$&tsettle
meas tran rail_b when v(xdut.p4)=v(xdut.n4) rise=12 td=$&tsettle
meas tran rail_up avg v(xdut.vring) from=$tfrom to=$&tstop
let kvring = (10/(rail_b - rail_a) - $frequency)/(rail_up - $rail)
set kvring = "$&kvring"
alter vvref dc = 1.2

* frequency gain to SB: VTUNE 10 mV up, SB read before and after
let vtune_up = $vtune + 0.01
alter @vvtune[pwl] = [ 0 $&vtune_up ]
tran $&tmax $&tstop 0 $&tmax
meas tran sb_a when v(xdut.p4)=v(xdut.n4) rise=2 td=$&tsettle
meas tran sb_b when v(xdut.p4)=v(xdut.n4) rise=12 td=$&tsettle
meas tran sb_up avg v(xdut.sb) from=$tfrom to=$&tstop
let ksb = (10/(sb_b - sb_a) - $frequency)/(sb_up - $sb)
set ksb = "$&ksb"

* cell at the ring's rail and SB; each noise plot is dropped once read,
* so a noise run that fails leaves no old value behind
alter vcring dc = $rail
alter vcmid dc = $middle
alter vcsb dc = $sb
noise v(cp) vcmid lin 1 100meg 100meg
set noise_current = "$&onoise_spectrum"
destroy all

* rail noise at 1 MHz, at the ring's current
alter rloadn $load
noise v(vringn) vrailn lin 1 1meg 1meg
set rail_noise = "$&onoise_spectrum"
destroy all

* sb noise at 1 MHz, the selector at the found VTUNE and the rail's level
alter vrailn dc = $rail
alter vtunen dc = $vtune
noise v(sbn) vrailn lin 1 1meg 1meg
set sb_noise = "$&onoise_spectrum"
destroy all
ac lin 1 1g 1g
let node_cap = abs(imag(1/v(kp)))/(2*pi*1e9)

* eight output nodes, each with its own noise
let qmax = node_cap*$swing
let offset = 2*pi*1e6
let ratio = 8*$isf_rms^2*$noise_current^2/(4*qmax^2*offset^2)
let l1m_cell_dbc = 10*log10(ratio)

* narrow-band FM: L = K^2 Sv / (2 df^2)
let rail_ratio = ($kvring)^2*($rail_noise)^2/(2*1e12)
let sb_ratio = ($ksb)^2*($sb_noise)^2/(2*1e12)
let l1m_rail_dbc = 10*log10(rail_ratio)
let l1m_sb_dbc = 10*log10(sb_ratio)
let l1m_dbc = 10*log10(ratio + rail_ratio + sb_ratio)
let kvring_mhz_v = $kvring/1e6
let ksb_mhz_v = $ksb/1e6
let rail_noise_nv = 1e9*$rail_noise
let sb_noise_nv = 1e9*$sb_noise
let noise_pa = 1e12*$noise_current
let node_cap_ff = 1e15*node_cap
let f_mhz = $frequency/1e6
echo "f_mhz = $&f_mhz"
echo "isf_rms = $isf_rms"
echo "noise_pa_rthz = $&noise_pa"
echo "node_cap_ff = $&node_cap_ff"
echo "kvring_mhz_v = $&kvring_mhz_v"
echo "ksb_mhz_v = $&ksb_mhz_v"
echo "rail_noise_nv_rthz = $&rail_noise_nv"
echo "sb_noise_nv_rthz = $&sb_noise_nv"
echo "l1m_cell_dbc = $&l1m_cell_dbc"
echo "l1m_rail_dbc = $&l1m_rail_dbc"
echo "l1m_sb_dbc = $&l1m_sb_dbc"
echo "l1m_dbc = $&l1m_dbc"
echo "l1m_is_estimate = 1"
.endc
.end

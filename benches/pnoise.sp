* pnoise: phase noise at 1 MHz from 250 MHz, an estimate from .noise of
* one ring cell at its switching point and the impulse sensitivity of the
* 250 MHz waveform (Hajimiri and Lee, white noise, triangular ISF)
.csparam vddc = {vdd}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp
.save v(xdut.xcore.sb) v(cp) v(kp) onoise_spectrum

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
meas tran vring_mean avg v(xdut.xcore.vring) from=$&tfrom to=$&tstop
meas tran sb_mean avg v(xdut.xcore.sb) from=$&tfrom to=$&tstop
meas tran p1_high max v(xdut.xcore.p1) from=$&tfrom to=$&tstop
meas tran p1_low min v(xdut.xcore.p1) from=$&tfrom to=$&tstop
let slope = vecmax(abs(deriv(v(xdut.xcore.p1))))
let swing = p1_high - p1_low
let middle = vring_mean/2

* triangular ISF of peak and half width 1/f'max, two edges a period
let fmax = slope/(2*pi*f_found*swing)
let isf_rms = sqrt(2/(3*pi)/fmax^3)
set rail = "$&vring_mean"
set middle = "$&middle"
set sb = "$&sb_mean"
set swing = "$&swing"
set isf_rms = "$&isf_rms"
set frequency = "$&f_found"

* cell at the ring's rail and SB
alter vcring dc = $rail
alter vcmid dc = $middle
alter vcsb dc = $sb
noise v(cp) vcmid lin 1 100meg 100meg
set noise_current = "$&onoise_spectrum"
ac lin 1 1g 1g
let node_cap = abs(imag(1/v(kp)))/(2*pi*1e9)

* eight output nodes, each with its own noise
let qmax = node_cap*$swing
let offset = 2*pi*1e6
let ratio = 8*$isf_rms^2*$noise_current^2/(4*qmax^2*offset^2)
let l1m_dbc = 10*log10(ratio)
let noise_pa = 1e12*$noise_current
let node_cap_ff = 1e15*node_cap
let f_mhz = $frequency/1e6
echo "f_mhz = $&f_mhz"
echo "isf_rms = $isf_rms"
echo "noise_pa_rthz = $&noise_pa"
echo "node_cap_ff = $&node_cap_ff"
echo "l1m_dbc = $&l1m_dbc"
echo "l1m_is_estimate = 1"
.endc
.end

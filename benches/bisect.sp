* finds the VTUNE that gives ftarget in range bisect_range, within
* ftolerance, by bisection over 0.4 V to 1.3 V in at most twelve runs;
* leaves vtune_found and f_found. A run with no ring cycles after tsettle
* counts as too slow.
.control
let vlow = 0.4
let vhigh = 1.3
let step = 0
let done = 0
let rangelevel = bisect_range*vddc
alter @vrange[pwl] = [ 0 $&rangelevel ]
let tstop = tsettle + 14/ftarget
let tmax = 1/ftarget/64
while done = 0
  let vtune_found = (vlow + vhigh)/2
  alter @vvtune[pwl] = [ 0 $&vtune_found ]
  tran $&tmax $&tstop 0 $&tmax
  let probe_a = -1
  let probe_b = -1
  meas tran probe_a when v(xdut.xcore.p4)=v(xdut.xcore.n4) rise=2 td=$&tsettle
  meas tran probe_b when v(xdut.xcore.p4)=v(xdut.xcore.n4) rise=12 td=$&tsettle
  let f_found = 0
  if probe_b > 0
    let f_found = 10/(probe_b - probe_a)
  end
  if f_found < ftarget
    let vlow = vtune_found
  else
    let vhigh = vtune_found
  end
  let step = step + 1
  if abs(f_found/ftarget - 1) < ftolerance
    let done = 1
  end
  if step > 11
    let done = 2
  end
end
echo "bisect_steps = $&step"
.endc

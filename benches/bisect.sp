* finds the VTUNE that gives ftarget in range bisect_range, within
* ftolerance, in at most twelve runs; leaves vtune_found and f_found. Steps
* are secant steps on log f, kept inside the bracket seen so far and
* replaced by bisection where they leave it. A run with no ring cycles
* after tsettle counts as too slow. The variable runplot names the last
* run's plot; the state lives in the const plot (see benches/points.sp).
.control
setplot const
let vlow = 0.4
let vhigh = 1.3
let vtune_found = 0.85
let vlast = 0
let flast = 0
let step = 0
let done = 0
let rangelevel = bisect_range*vddc
alter @vrange[pwl] = [ 0 $&rangelevel ]
let tstop = tsettle + 14/ftarget
let tmax = 1/ftarget/48
while done = 0
  alter @vvtune[pwl] = [ 0 $&vtune_found ]
  tran $&tmax $&tstop 0 $&tmax
  let probe_a = -1
  let probe_b = -1
  meas tran probe_a when v(xdut.p4)=v(xdut.n4) rise=2 td=$&tsettle
  meas tran probe_b when v(xdut.p4)=v(xdut.n4) rise=12 td=$&tsettle
  set runplot = "$curplot"
  set value_a = "$&probe_a"
  set value_b = "$&probe_b"
  setplot const
  let probe_a = $value_a
  let probe_b = $value_b
  let f_found = 0
  if probe_b > 0
    let f_found = 10/(probe_b - probe_a)
  end
  let step = step + 1
  if abs(f_found/ftarget - 1) < ftolerance
    let done = 1
  else
    if f_found < ftarget
      let vlow = vtune_found
    else
      let vhigh = vtune_found
    end
    let vnext = (vlow + vhigh)/2
    if f_found > 0
      * about 3 per volt on log f until two points are known
      let vnext = vtune_found + (ln(ftarget) - ln(f_found))/3
      if flast > 0
        if abs(f_found - flast) > 0
          let vnext = vtune_found + (ln(ftarget) - ln(f_found))*(vtune_found - vlast)/(ln(f_found) - ln(flast))
        end
      end
    end
    if vnext <= vlow
      let vnext = (vlow + vhigh)/2
    end
    if vnext >= vhigh
      let vnext = (vlow + vhigh)/2
    end
    let vlast = vtune_found
    let flast = f_found
    let vtune_found = vnext
  end
  if step > 11
    let done = 2
  end
end
echo "bisect_steps = $&step"
echo "bisect_vtune = $&vtune_found"
.endc

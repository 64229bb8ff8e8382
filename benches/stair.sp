* VTUNE staircase in one transient, paused at the end of every window.
* The deck sets the vectors window_vtune and window_push (1 where VREF is
* 10 mV up), and rangec, tfirst, tsettle and ncycles, and drives VTUNE from
* vvtune and the VREF step from ipush, both pwl. A window closes once
* ncycles ring cycles have passed after its settling time, so that it
* follows the period seen, and the next window's period is guessed from
* this one's through the rough tuning curve. Each window is printed as
* "window K VTUNE IPUSH FROM TO" for the bench script, from a quarter
* period before its first counted cycle.
.control
let count = length(window_vtune)
let nlast = ncycles + 1
let rnow = rangec
let vnow = window_vtune[0]
let inow = 10e-6*window_push[0]
alter @vvtune[pwl] = [ 0 $&vnow ]
alter @ipush[pwl] = [ 0 $&inow ]
.include benches/guess.sp
let period = 1/fguess
let tfrom = tfirst
let started = 0
let k = 0
while k < count

  * stretch the window until ncycles are seen after tfrom
  let found = 0
  let pass = 0
  while found = 0
    let tstop = tfrom + (ncycles + 1.5)*period
    delete all
    stop when time > $&tstop
    if started = 0
      tran 1u 20m 0
      let started = 1
    else
      resume
    end
    let probe_a = -1
    let probe_b = -1
    let probe_last = -1
    meas tran probe_a when v(xdut.p4)=v(xdut.n4) rise=1 td=$&tfrom
    meas tran probe_b when v(xdut.p4)=v(xdut.n4) rise=2 td=$&tfrom
    meas tran probe_last when v(xdut.p4)=v(xdut.n4) rise=$&nlast td=$&tfrom
    if probe_last > 0
      let found = 1
    else
      if probe_b > 0
        let period = 1.2*(probe_b - probe_a)
      else
        let period = 4*period
      end
    end
    let pass = pass + 1
    if pass > 6 and found = 0
      echo "stair: no ring cycles in window $&k after six passes"
      let found = 2
      let k = count
    end
  end

  if found = 1
    let period = (probe_last - probe_a)/ncycles
    let tto = time[length(time) - 1]
    let twindow = probe_a - 0.25*period
    echo "window $&k $&vnow $&inow $&twindow $&tto"

    * next levels, 10 ns edges from the end of this window
    let k = k + 1
    if k < count
      let fprevious = fguess
      let vprevious = vnow
      let iprevious = inow
      let vnow = window_vtune[k]
      let inow = 10e-6*window_push[k]
.include benches/guess.sp
      let tramp = tto + 10n
      alter @vvtune[pwl] = [ 0 $&vprevious $&tto $&vprevious $&tramp $&vnow ]
      alter @ipush[pwl] = [ 0 $&iprevious $&tto $&iprevious $&tramp $&inow ]
      let period = period*fprevious/fguess
      let tfrom = tto + tsettle
    end
  end
end

let p4 = v(xdut.p4)
let n4 = v(xdut.n4)
let vring = v(xdut.vring)
let clk = v(clk_out)
let vdda = v(vdda)
let vtune = v(vtune)
let vref = v(vref)
let idd = v(vdda_src) - v(vdda)
settype notype p4 n4 vring clk vdda vtune vref idd
write stair.raw p4 n4 vring clk vdda vtune vref idd
.endc

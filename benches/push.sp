* push: VDDA steps from 1.62 V to 1.98 V within one run, after one start-up
.csparam rangec = {range}
.csparam vtunec = {vtune}

xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 pwl(0 1.62)
ven en_src 0 pwl(0 0 20n 0 21n 1.62)
vrange range_src 0 pwl(0 0)
vvtune vtune_src 0 pwl(0 0.85)
.include spice/oliro.spice
.include benches/fixture.sp

* the supply and the logic levels on it step once ncycles have passed
* after tsettle, and the second window opens trecover later, several times
* the LDO's recovery from a 0.36 V step
.control
let ncycles = 14
let tsettle = 0.3u
let trecover = 0.3u
let vtunelevel = vtunec
alter @vvtune[pwl] = [ 0 $&vtunelevel ]

* rough tuning curve, then the period seen
let rnow = rangec
let vnow = vtunec
.include benches/guess.sp
let period = 1/fguess
let found = 0
let pass = 0
let nlast = ncycles - 1
while found = 0
  let tsplit = tsettle + (ncycles + 1)*period
  let tafter = tsplit + trecover
  let tstop = tafter + (ncycles + 1)*period
  let tramp = tsplit + 10n
  let rangelow = rangec*1.62
  let rangehigh = rangec*1.98
  alter @vvdda[pwl] = [ 0 1.62 $&tsplit 1.62 $&tramp 1.98 ]
  alter @ven[pwl] = [ 0 0 20n 0 21n 1.62 $&tsplit 1.62 $&tramp 1.98 ]
  alter @vrange[pwl] = [ 0 $&rangelow $&tsplit $&rangelow $&tramp $&rangehigh ]
  let tmax = period/48
  if tmax > 10n
    let tmax = 10n
  end
  tran $&tmax $&tstop 0 $&tmax
  let probe_a = -1
  let probe_b = -1
  let probe_last = -1
  let probe_split = -1
  meas tran probe_a when v(xdut.p4)=v(xdut.n4) rise=1 td=$&tsettle
  meas tran probe_b when v(xdut.p4)=v(xdut.n4) rise=2 td=$&tsettle
  meas tran probe_last when v(xdut.p4)=v(xdut.n4) rise=$&nlast td=$&tsettle
  meas tran probe_split when v(xdut.p4)=v(xdut.n4) rise=$&nlast td=$&tafter
  set runplot = "$curplot"
  set value_a = "$&probe_a"
  set value_b = "$&probe_b"
  set value_last = "$&probe_last"
  set value_split = "$&probe_split"
  setplot const
  let probe_a = $value_a
  let probe_b = $value_b
  let probe_last = $value_last
  let probe_split = $value_split
  if probe_last > 0 and probe_last < tsplit and probe_split > 0
    let found = 1
  else
    if probe_b > 0
      let period = 1.2*(probe_b - probe_a)
    else
      let period = 8*period
    end
  end
  let pass = pass + 1
  if pass > 3
    let found = 2
  end
end

* named vectors for tools/extract.tcl
setplot $runplot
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
let en = v(en)
let range = v(range)
let vtune = v(vtune)
let idd = v(vdda_src) - v(vdda)
settype notype p1 n1 p2 n2 p3 n3 p4 n4 vring clk vdda en range vtune idd
write ring0.raw p1 n1 p2 n2 p3 n3 p4 n4 vring clk vdda en range vtune idd
.endc
.end

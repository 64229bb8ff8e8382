* runs each point of point_range and point_vtune from EN and writes
* ringK.raw. The deck sets tstep, tsettle, ncycles, tspan, the point
* vectors and the levels before the first point (start_range and
* start_vtune), and drives RANGE from vrange and VTUNE from vvtune, both
* pwl. Each point steps RANGE and VTUNE from the previous point's levels
* to its own at tstep while the ring runs. With the variable supply_points
* set, point_vdda sets VDDA and the logic levels too, and the variable
* extra_vectors names more vectors for the raw file. A point's transient
* lasts tsettle plus ncycles ring cycles (and at least tspan, plus
* span_cycles ring cycles where that variable is set). The first
* pass takes the period from a rough tuning curve and later passes from
* the cycles seen, four passes at most.
.control
* loop state lives in the const plot, because every tran opens a new plot
* and hides what was set in the one before
setplot const
if $?extra_vectors
else
  set extra_vectors = ( )
end
let npoints = length(point_vtune)
let k = 0
let vprevious = start_vtune
let rprevious = start_range*vddc
if $?supply_points
  let rprevious = start_range*point_vdda[0]
end
let tedge = tstep + 10n
while k < npoints
  * ngspice will not index a vector of length one
  let vnow = point_vtune
  let rnow = point_range
  if npoints > 1
    let vnow = point_vtune[k]
    let rnow = point_range[k]
  end
  let level = vddc
  if $?supply_points
    let level = point_vdda[k]
    alter vvdda dc = $&level
    alter @ven[pwl] = [ 0 0 20n 0 21n $&level ]
  end
  let rangelevel = rnow*level
  alter @vrange[pwl] = [ 0 $&rprevious $&tstep $&rprevious $&tedge $&rangelevel ]
  alter @vvtune[pwl] = [ 0 $&vprevious $&tstep $&vprevious $&tedge $&vnow ]

.include benches/guess.sp
  let period = 1/fguess
  let found = 0
  let pass = 0
  let nlast = ncycles - 1
  while found = 0
    let tstop = tsettle + (ncycles + 1)*period
    let tleast = tsettle + tspan
    if $?span_cycles
      let tleast = tleast + $span_cycles*period
    end
    if tstop < tleast
      let tstop = tleast
    end
    let tmax = period/48
    if tmax > 10n
      let tmax = 10n
    end
    tran $&tmax $&tstop 0 $&tmax
    let probe_a = -1
    let probe_b = -1
    let probe_last = -1
    meas tran probe_a when v(xdut.p4)=v(xdut.n4) rise=1 td=$&tsettle
    meas tran probe_b when v(xdut.p4)=v(xdut.n4) rise=2 td=$&tsettle
    meas tran probe_last when v(xdut.p4)=v(xdut.n4) rise=$&nlast td=$&tsettle
    set runplot = "$curplot"
    set value_a = "$&probe_a"
    set value_b = "$&probe_b"
    set value_last = "$&probe_last"
    setplot const
    let probe_a = $value_a
    let probe_b = $value_b
    let probe_last = $value_last
    if probe_last > 0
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
  set index = "$&k"
  set rawfile = "ring$index"
  write {$rawfile}.raw p1 n1 p2 n2 p3 n3 p4 n4 vring clk vdda en range vtune idd $extra_vectors
  setplot const

  let vprevious = vnow
  let rprevious = rangelevel
  let k = k + 1
end
.endc

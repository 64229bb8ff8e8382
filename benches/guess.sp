* rough tuning curve of the extracted ring at range rnow and VTUNE vnow,
* leaving fguess; on the slow side, because a window that ends too early
* costs a whole second pass. Included inside .control by points.sp and
* push.sp.
let fguess = 50e6 + 2.2e8*(vnow - 0.4)
if rnow < 0.5
  let fguess = 1e6*exp(10.7*(vnow - 0.4))
  if vnow > 0.7
    let fguess = 25e6*exp(2.9*(vnow - 0.7))
  end
  if vnow > 1.0
    let fguess = 60e6*exp(vnow - 1.0)
  end
end

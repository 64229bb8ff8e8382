* rough tuning curve of the extracted ring at range rnow and VTUNE vnow,
* leaving fguess; on the slow side, because a window that ends too early
* costs a whole second pass. Included inside .control by points.sp and
* push.sp.
let fguess = 50e6 + 2.2e8*(vnow - 0.4)
if rnow < 0.5
  let fguess = 6e6 + 2.2e8*(vnow - 0.4)^1.5
end

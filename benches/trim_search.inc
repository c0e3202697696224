* ------------------------------------------------------------------------------
* trim_search.inc: successive approximation over the trim code
* ------------------------------------------------------------------------------
* Included inside .control. Decides each bit from q15 after one launch and one
* sample, as the trim logic does. Leaves the code in the vector code.
let code = 0
foreach bit 4 3 2 1 0
  let weight = 2^$bit
  alterparam b$bit = 1
  reset
  tran 10p 8n
  let half = v(vdd)[0] / 2
  meas tran decision find v(q15) at=7.6n
  if decision > half
    let code = code + weight
  else
    alterparam b$bit = 0
  end
end
reset

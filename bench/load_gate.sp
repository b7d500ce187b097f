PFAL load gate on a trapezoidal power-clock, all four input combinations

* POWER-CLOCK
* 400 ns trapezoid from 100 ns on: ramp up, hold, ramp down, wait, 100 ns each
vpc pc_source 0 pwl(0 0 100n 0 200n {vdd} 300n {vdd} 400n 0 500n 0 600n {vdd} 700n {vdd} 800n 0
+ 900n 0 1000n {vdd} 1100n {vdd} 1200n 0 1300n 0 1400n {vdd} 1500n {vdd} 1600n 0
+ 1700n 0 1800n {vdd} 1900n {vdd} 2000n 0 2100n 0)
rpc pc_source pc 50

* DUAL-RAIL INPUTS
* A preceding PFAL phase 100 ns ahead drives them, so a true rail holds at VDD
* while pc ramps up. Periods carry (a, b) = 11, 00, 01, 10, 11.
va a_source 0 pwl(0 0 100n {vdd} 200n {vdd} 300n 0 1200n 0 1300n {vdd} 1400n {vdd} 1500n 0
+ 1600n 0 1700n {vdd} 1800n {vdd} 1900n 0 2100n 0)
vab ab_source 0 pwl(0 0 400n 0 500n {vdd} 600n {vdd} 700n 0 800n 0 900n {vdd} 1000n {vdd} 1100n 0 2100n 0)
vb b_source 0 pwl(0 0 100n {vdd} 200n {vdd} 300n 0 800n 0 900n {vdd} 1000n {vdd} 1100n 0
+ 1600n 0 1700n {vdd} 1800n {vdd} 1900n 0 2100n 0)
vbb bb_source 0 pwl(0 0 400n 0 500n {vdd} 600n {vdd} 700n 0 1200n 0 1300n {vdd} 1400n {vdd} 1500n 0 2100n 0)
ra a_source a 1k
rab ab_source ab 1k
rb b_source b 1k
rbb bb_source bb 1k

vref ref 0 {vdd}

xload pc a ab b bb y yb 0 pclk_load

.option method=gear reltol=1e-4
.save v(pc) v(y) v(yb) v(ref)

.control
tran 0.2n 2100n
linearize v(pc) v(y) v(yb) v(ref)

let step = 0.2n
let supply = v(ref)[0]
compose expected values 1 0 0 0 1
let errors = 0
let high_min = 1e3
let period = 0
while period < 5
  let start = 100n + 400n * period
  let hold_first = floor((start + 100n) / step + 0.5)
  let hold_last = floor((start + 200n) / step + 0.5)
  let middle = floor((start + 150n) / step + 0.5)
  if expected[period] > 0.5
    let high = v(y)
    let low = v(yb)
  else
    let high = v(yb)
    let low = v(y)
  end
  if high[middle] < 0.5 * supply
    let errors = errors + 1
  end
  if low[middle] > 0.5 * supply
    let errors = errors + 1
  end
  let lowest = vecmin(high[hold_first,hold_last]) / supply
  if lowest < high_min
    let high_min = lowest
  end
  let period = period + 1
end

if period = 5
  echo "errors = $&errors"
  echo "high_min_vdd = $&high_min"
end
.endc

.end

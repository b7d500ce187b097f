Sequencer gate netlist on transistors: reset, wake, precharge and four power-clock periods

* SUPPLY AND INPUTS
* The supply rises from zero with rst_n low, because the flow's netlist finds no operating
* point at ss_cold from the full supply. The first clock edge comes after the ramp.
vlogic vlogic 0 pwl(0 0 5n {vlogic})
vhalf half 0 {vlogic/2}
vclk clk_source 0 pulse(0 {vlogic} 10n 0.5n 0.5n 12n 25n)
rclk clk_source clk 500
vrst rst_source 0 pwl(0 0 72n 0 72.5n {vlogic})
rrst rst_source rst_n 1k
* wake rises 7 ns before a clock edge
vwake wake_source 0 pwl(0 0 203n 0 203.5n {vlogic})
rwake wake_source wake 1k

xseq clk rst_n wake en1 en2 en3 en4 en5 pre ready phase1 phase0 vlogic 0 pclk_seq

* OUTPUT LOADS
* about one driver input and its wire each
cen1 en1 0 5f
cen2 en2 0 5f
cen3 en3 0 5f
cen4 en4 0 5f
cen5 en5 0 5f
cpre pre 0 5f
cready ready 0 5f
cphase1 phase1 0 5f
cphase0 phase0 0 5f

.option method=gear reltol=1e-4
.save v(en1) v(en2) v(en3) v(en4) v(en5) v(pre) v(ready) v(phase1) v(phase0) v(half)

.control
* CPU TIME OF THE FOUR PERIODS
stop when time gt 2175n
tran 0.5n 3800n
shell python3 $ROOT/scripts/ngspice_cpu.py save cpu_start.txt
delete all
resume
shell python3 $ROOT/scripts/ngspice_cpu.py report 4 cpu_start.txt

* SCHEDULE
linearize v(en1) v(en2) v(en3) v(en4) v(en5) v(pre) v(ready) v(phase1) v(phase0) v(half)
let step = 0.5n

* PRESET WIDTH
let pre_rise = -1
let pre_fall = -1
meas tran pre_rise when v(pre)=v(half) rise=1
meas tran pre_fall when v(pre)=v(half) fall=1

let supply = 2 * v(half)[0]
let errors = 0

* sleep after reset, before wake
let index = floor(150n / step + 0.5)
let state = (v(en1)[index] gt supply / 2) + 2 * (v(en2)[index] gt supply / 2) + 4 * (v(en3)[index] gt supply / 2)
let state = state + 8 * (v(en4)[index] gt supply / 2) + 16 * (v(en5)[index] gt supply / 2)
let state = state + 32 * (v(pre)[index] gt supply / 2) + 64 * (v(ready)[index] gt supply / 2)
if state ne 1
  let errors = errors + 1
end

* gap cycle after the preset: S1 alone, pre and ready low
let index = floor((pre_fall + 12.5n) / step + 0.5)
let state = (v(en1)[index] gt supply / 2) + 2 * (v(en2)[index] gt supply / 2) + 4 * (v(en3)[index] gt supply / 2)
let state = state + 8 * (v(en4)[index] gt supply / 2) + 16 * (v(en5)[index] gt supply / 2)
let state = state + 32 * (v(pre)[index] gt supply / 2) + 64 * (v(ready)[index] gt supply / 2)
if state ne 1
  let errors = errors + 1
end

* four periods from c = 0
let cycle = 0
while cycle lt 64
  let count = cycle - 16 * floor(cycle / 16)
  let index = floor((pre_fall + 37.5n + 25n * cycle) / step + 0.5)
  let closed = 1
  if count lt 11
    let closed = 5
  end
  if count lt 8
    let closed = 5
  end
  if count eq 0
    let closed = 2
  end
  if count eq 1
    let closed = 3
  end
  if count eq 2
    let closed = 4
  end
  if count eq 8
    let closed = 4
  end
  if count eq 9
    let closed = 3
  end
  if count eq 10
    let closed = 2
  end
  let state = (v(en1)[index] gt supply / 2) + 2 * (v(en2)[index] gt supply / 2) + 4 * (v(en3)[index] gt supply / 2)
  let state = state + 8 * (v(en4)[index] gt supply / 2) + 16 * (v(en5)[index] gt supply / 2)
  if state ne 2 ^ (closed - 1)
    let errors = errors + 1
  end
  let phase = 2 * (v(phase1)[index] gt supply / 2) + (v(phase0)[index] gt supply / 2)
  if phase ne floor(count / 4)
    let errors = errors + 1
  end
  if v(ready)[index] lt supply / 2
    let errors = errors + 1
  end
  if v(pre)[index] gt supply / 2
    let errors = errors + 1
  end
  let cycle = cycle + 1
end

if pre_rise gt 0
  if pre_fall gt pre_rise
    let pre_cycles = (pre_fall - pre_rise) / 25n
    echo "pre_cycles = $&pre_cycles"
    echo "schedule_errors = $&errors"
  end
end
.endc

.end

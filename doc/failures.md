# Design failures

Each failure met while building the macro, with its cause and fix.

- **Kit MOS instances rejected.** A bench instance written as `m1 ... sg13_lv_nmos` stopped ngspice
  with "could not find a valid modelname". The kit's devices are subcircuits around the PSP model,
  so every MOS instance is written with an `x` prefix.
- **Load capacitance read 2.5% low in a test record.** The replica's charge was integrated only to
  the end of its ramp on a coarse grid, which cut half a sample of current. The charge is now taken
  well after the ramp, when the replica holds its voltage.
- **Precharge middle tap too slow.** The VDD/2 tap switch read 3.3 kohm at ss_cold and the fitted
  time constant 357 ns, over 0.3 us. A minimum-length gate at mid-rail has about 0.54 V of drive
  there. The tap is now a 32u/0.5u nMOS with a 10u pMOS, 254 ohm (doc/blocks/precharge.md).
- **Precharge sleep leakage.** Header and footer sized for 10 ohm at L = 0.13 um drew 270 nA at
  ff_hot through the off ladder. The header is now 100u/0.5u and the footer 8u, about 80 ohm each,
  23.6 nA at ff_hot.
- **Precharge taps pulled to mid-rail.** About 80 ohm of header and footer against 2.9 kohm segments
  moved the taps by 0.0034 VDD. The end segments are shortened by the switches' typical resistance,
  leaving at most 0.00053 VDD at the three corners.
- **S4 settled only 53% at ss_cold.** A single 24 um pMOS finger lost most of its current per
  micron in the kit's model. Every switch finger is now 10 um or less (ng > 1).
- **Drive energy 2.11 pJ at ff_hot against 1.33 pJ.** Long stacked devices in every driver stage
  and oversized final stages. Only the first stage keeps a long stack, final stages taper near
  fan-out 5, and the small switch devices were halved. The `driver_dead` bench reads 1.24 pJ.
- **Dead time fell to 0.21 ns at ff_hot** after that resize, as the small S1 and S5 gate nets
  closed fast. The first-stage stack is now L = 1 um and the S1 and S5 closing stacks L = 0.5 um,
  giving 0.47 ns.
- **The S3 pMOS barely conducts at mid-rail at ss_cold** (at least 119 kohm um). S3 relies on its
  nMOS at L = 0.35 um, the minimum of on-resistance times gate capacitance in `s3_sweep`.
- **The measurement tests passed on files that were never committed.** `*.raw` was ignored, so the
  reader's ASCII and garbled cases were missing on a clean clone; the garbled cases passed only
  because a missing file also fails to read, and the ASCII case failed CI. The tests now write the
  record and its damaged copies to a temporary folder, and each damaged copy must fail with the
  message of its own fault.
- **The measurement read no signal of the first whole-macro run.** ngspice writes saved nodes as
  `v(node)` and currents as `i(name)`. The reader now takes the bare name, with a test case of
  wrapped names.
- **d_cosim stopped on "time reversal in Icarus Shim VPI".** A `#` delay in the Verilog wrapper let
  Icarus run ahead of an analog time point that ngspice then rejected. The wrapper has no delay;
  the d_cosim model's `delay` parameter carries it.
- **First period after a wake 15.6% off steady state, over 10%.** `pre` fell at the same clock edge
  as the first step, so the charge that turns the 100u/0.5u header off (0.53 pJ, about 0.45 pF of
  gate at 1.2 V) was drawn in the first period. The sequencer now holds one gap cycle with `pre`
  low and S1 closed before c = 0, which also opens the ladder taps before S2 joins T1 to `pc`.
  The first period after wake then read 5.9% (`cycle` at tt, buffer stand-in below).
- **Energy of one period scattered by up to 0.18%, so the remaining-error estimate read 0.11% and
  0.19%, over 0.05%.** In the first d_cosim stand-in the outputs left the model through bridges:
  an output moved at the analog time point where the model first saw the clock above threshold,
  which scattered the enables by 200 ps against a dead time of 0.47 to 1.1 ns. The six output
  flip-flops that drive the core (en1 to en5, pre) are now the kit's dfrbp_1 on transistors,
  clocked by the analog `clk`, with D and reset from the model; the remaining error then read
  0.011% at tt.
- **The remaining-error estimate failed on converged records.** It took the ratio of the last two
  period-to-period differences, which at 30 periods are as small as the simulation's scatter
  (about 0.01% of a period's energy): ss_cold read a ratio of 3.7 and one mismatch sample 2.3,
  both "not converged", and tt read 0.055% from a last period that sat low. The estimate is now a
  least-squares geometric fit over the last 21 periods, and the figure is the fitted decaying part
  at period 30: 0.037%, 0.022% and 0.035% at tt, ss_cold and ff_hot (the review's recursion
  predicts 0.04%), with tests of scatter at the end, an undamped alternation and a negative ratio.
- **S3 recover step settled 97.1% at ss_cold.** The first `switch_ron` drove the gates from ideal
  sources with the tanks at 0.28, 0.5 and 0.72 VDD and read 99.8%, while the whole circuit settled
  the step only 97.4%. In steady state the nMOS source in recover is T2 at 0.53 VDD, so its gate
  drive stays near threshold for the whole step. The bench now runs the bank on its drivers with the
  tanks at their steady levels and measures the second period, and S3's nMOS is 32 um (ng=4), which
  settles the step to 99.2%.
- **The core bench's remaining-drift fit read "not converged" at tt.** Two plateau ends first moved
  away and then back (a fast mode over the first six periods on top of the slow one), so one
  geometric sequence fitted from period 3 found a ratio of 0.999. The fit now starts at period 9,
  and reads at most 3.2e-5 VDD at the three corners.
- **Driver layout failed NBL.b.** The kit's ntap draws a buried layer, and the pieces of adjacent
  chains came too close. Each chain's ntap now starts 1 um in from the chain's ends.
- **The drawn core lost vdd on the switch bank after a resize.** The Metal5 supply strap stood
  exactly at the bank's left edge, and the test for landing a via on a rail compared equal
  floating-point edges, so a narrower bank got no via and its well floated. The straps now stand
  0.5 um inside the bank and the test is strict.
- **Gate channel too narrow.** Eight Metal4 tracks at 0.8 um pitch did not fit the first 7 um
  channel between the drivers and the bank; it is 8 um.
- **The first clean-clone CI run on the drawn core timed out at ss_cold.** With KLU as the linear
  solver, the `cycle` deck's operating point at ss_cold came out singular at the S1 gate net `g1`,
  and the transient fallback had not finished after 50 minutes, while the other seven runs ended in
  about 25. The sparse solver finds the same operating point through the same fallback within a
  second, and KLU had saved only about 5% of the CPU, so the deck no longer uses it.
- **`seq_tran` on the flow's netlist stops at ss_cold.** Once the sequencer came from the kit's
  OpenROAD flow (125 cells with its clock tree, hold buffers and extracted net capacitance),
  ngspice found no operating point at ss_cold, and its transient fallback stopped with "timestep
  too small" at `clk`. The Yosys netlist before it converged in the same deck, and putting
  sg13g2_buf_1 in place of the flow's delay and clock-buffer cells did not help. Not fixed: the
  item stands in `signoff/pending`. A start from zero (`uic`) passed the first 30 ns in a trial and
  was not taken further. At tt and ff_hot the bench reads no schedule error, at 243 and 233 s of
  CPU a period.
- **Energy per period read 0.25% low at tt and 0.59% at ff_hot.** The `cycle` measurement summed
  the saved samples of the supply current by trapezoids, and gear's currents do not add up that way
  where the step changes from one point to the next (1.2% low at a 5 ns step). The deck now
  integrates the supply charge in the simulator into 1 F, held at zero for the operating point,
  and the energy is VDD times that charge (doc/cpu.md). The model benches read their charges the
  same way.
- **Gate-net risers too close in the channel after the bank shrank.** Narrowing S2's nMOS and
  S4's pMOS moved the bank's gate ports, so that `g2b` and `g3` each had their driver-side and
  bank-side Metal3 risers 0.29 and 0.34 um apart, under the Via3 and Metal3 spacings. S1's slot in
  `layout/switch.py` now moves the rest of the bank 0.27 um to the right, which puts those risers
  0.56 and 0.61 um apart, and DRC is clean again.
- **The cycle bench found no operating point at ss_cold on the first resized layout.** With S2's
  nMOS at 9 um and S4's pMOS at 28 um but the 4 um transmission-gate devices, gmin and source
  stepping failed on the extracted core at ss_cold, and ngspice's transient fallback left 0.20 pC
  in the supply integrator and about 0.08 V on each tank at time zero, so the measurement refused
  the record. The schematic core and the layout before resizing both converged by gmin stepping,
  and KLU converged on the same netlist. The final layout (2 um transmission-gate devices)
  converges by gmin stepping again. Not fixed in the deck: the tanks float in sleep, so the
  operating point stays sensitive to small changes of the extracted netlist.
- **`seq_tran` at ss_cold, cause of the failed operating point.** From the full supply the
  operating point of the flow's netlist ends with every node at NaN at ss_cold. A `.nodeset` of
  the tie cell's internal nodes and a copy with the tie cell replaced by a resistor to `vlogic`
  failed the same way, in operating-point trials outside signoff, and a single sg13g2_dfrbp_1 and
  the tie cell alone converged. The cause inside the netlist is not found. The deck now ramps
  `vlogic` from zero over the first 5 ns with `rst_n` low, so the operating point is the trivial
  one. The run at ss_cold then reads 76 preset cycles and no schedule error.
- **The first LEF abstract of the drawn leaf had no pins.** Magic reads a GDS text label as a
  plain label, so `lef write` saw no port and wrote the whole leaf as obstructions. The LEF
  script now turns every label into a port (`port makeall`) before it writes. The `pre` label
  then sat on a via, and Magic made its pin a 0.2 um square off the edge, so `pre` now reaches
  the lower edge on a Metal2 stub of its own, with the label below the via.
- **`cycle` failed at tt and ss_cold once the tanks were drawn.** At ss_cold the operating point
  no longer converged and ngspice fell back to a transient one, which left 0.23 pC on the supply
  integrator (the check allows 1e-4 of the run's charge). At tt the run stopped with "timestep too
  small" at 8.74 us, mid-way through an S3 step, while the mismatch samples ran through. The tank
  nodes hang on open switches alone in the operating point. The deck now starts them at zero with
  an `.ic`, which is the empty start that the bench intends, and the operating point converges
  directly at ss_cold.
- **A fault's layout build failed in the kit's PCell library.** In a clean-clone CI run the build of
  `tank_joint_short` stopped with "No such file or directory: '/tmp/pnpMPA_code_pre.py'" and then
  "the kit has no PCell cmim". The kit's PCell library writes each preprocessed module to a fixed
  name in the temporary folder and deletes it after loading, and signoff builds the faults of a
  configuration at the same time, so one KLayout deleted the file while another loaded it. The
  same run had passed outside CI by chance. The Makefile now gives every KLayout run of a
  checkout its own temporary folder under `build/layout/tmp`.
- **The variant's model bench stopped at ff_hot on a step that had settled.** `model8` read the
  step to T1 as "does not settle toward its target": at the end of the step `pc` sat 1.8 uV above
  T1, on the other side of the tank from where it started, because the open switches' leakage
  flows through the closed one. The 4-step's floor of 1 uV for a settled step was too fine for
  that offset. The variant's block simulation now reads a step that ends within 1e-5·VDD of its
  tank as settled to exactly that, which bounds its settling from below.
- **The variant's whole-macro bench stopped at ff_hot.** With the 4-step's `xtrtol=3`, `cycle8`
  ended with "timestep too small" at 2.56 us, in the first period's step to T3, just after the
  preset, while tt and ss_cold ran through. The log named an internal node of one of the ladder's
  rppd units. Short runs of the same deck to 3.2 us passed with `xtrtol` at 1 and at 5 and with
  `reltol=1e-4`, which took 2.6 times the time points of 5. A whole run at 5 then stopped at
  5.73 us, while 4 and 5 with `rshunt=1e12` ran through. The deck sets 5 with the ladder changed
  as below, and its 30-period runs ran through at every corner.
- **The variant's energy drifted at ff_hot.** The ladder was opened at both ends after each
  preset and floated up to `vdd` on the header's leakage for tens of microseconds, and the pMOS
  taps' leakage into T5 to T7 followed it. The fit then left 0.066% of the energy over the 24
  periods, over the bench's 0.05%. The header is now held on, so the open ladder sits at `vdd`.
- **The variant's fit read a flat record as not converged.** With the preset at the steady levels
  the start-up moves the energy by about 0.3%, and the PFAL pattern's scatter is of the same
  size, so over the 4-step's window of 21 periods the fit at ss_cold found a ratio of 0.999 and
  failed. The last period before the power-down also read 0.01% low, because the PFAL inputs
  stopped rising in its wait phase. The variant's fit now takes every period from the third, and
  the input trapezoid runs once more after the 30th period.
- **The 8-step variant's S5 and S6 fell short of settling once alone.** With the transmission
  gates' minor halves removed at the landed widths, `switch8_ron` at ss_cold read 98.87% for T4's
  recover step and 98.79% for T5's evaluate step, under the 99.0% aim. At the start of those steps
  the minor halves had still carried a few percent of the current. S5 went from 22 to 23 um and S6
  from 50 to 53 um, which gives 99.15% and 99.06%.
- **The 8-step variant's dead time shrank with one-device chains.** Without the second path of a
  transmission-gate chain, the first stage drives one stage only, so its slow edge came sooner,
  and `driver8_dead` at ff_hot read 0.315 ns from S3 to S2 with no mismatch, too close to 0.3 ns
  for a mismatch run. The slow stacks of chains 2 to 4, 7 and 8 are now 0.18 um long, and the
  shortest dead time is 0.382 ns.
- **The variant's first leaf shorted its tank ports.** LVS read `t1` shorted to `t2` and `t4` to
  `t5`, `t6` and `t7`. The assembly handed the precharge the bank's tank ports as the x where its
  tank lines leave, which suits the 4-step's stack, where the precharge sits above the bank. In the
  strip the bank is 200 um away, so every jog ran across the other lines. The precharge now gets
  those targets only in the stack arrangement, and its lines drop straight otherwise.
- **The precharge's `on` net was shorted to `vss`.** The 4-step's ladder is 22 um tall, so the
  footer and the inverters beside it sit under the tie above the ladder. The variant's units are
  2 um long, and the footer's gate riser crossed that tie's Metal3 rail. The ladder is now raised
  to clear the tallest device beside it, which leaves the 4-step's GDS as it was.
- **DRC on the variant's bank.** Three errors: the via that ties xm5r's gate to T4 had too little
  Metal2 (M2.d), now padded; T6's strap sat 0.20 um from T7's port, which is wider than its
  single-strip strap (M2.b, M3.b), now kept apart by xm7's slot of 1.4 um; and in the precharge a
  single-finger tap switch's drain via stood 0.065 um from its own tank strap (M2.b), now raised to
  the drain strap's height on every device whose source is a tank.
- **The stacked footer's first drawing shorted `pre` to `vss`.** The middle node of the footer's
  stack needs a track, so a source on a track got a strap and a riser of its own. `vss` is a track
  in the variant too, for the header's gate, and the inverters beside the ladder then raised their
  `vss` sources to it, next to their `pre` gates (DRC and LVS both failed). A source on a rail is
  now left to its rail.
- **The variant's whole-macro bench could not be split.** A power-down and wake bench of its own
  needs a steady period before the power-down, and ten periods after the preset were planned for
  it. At ff_hot the energy rises for six periods after the preset and then falls by about 0.14%
  over the next twenty, decaying at about 0.8 a period. We read this as leakage moving the tanks'
  steady levels away from the ladder's taps, since tt and ss_cold settle within seven periods.
  With the steady period anywhere from the 9th to the 25th, the geometric fit found no
  convergence, and it left 0.046% at the 27th, so either part would have needed nearly the whole
  start-up. `cycle8` stays one bench, and the configurations run side by side instead.
- **The variant's whole-macro bench doubled its time on the extracted leaf.** In the clean-clone
  CI run of 7fa56e9 `cycle8` at ff_hot took 38.8 minutes against 19 on the schematic, and the
  run took 43.9 minutes of wall time. A 6 us run at ff_hot took the same time points and
  iterations on both netlists (16,440 against 16,877), but the extraction's coupling capacitors
  left ngspice's default Sparse solver 208 s of factoring against 16 s. The deck now asks for
  KLU, which ran the same 16,440 points in 152 s against 379 s.


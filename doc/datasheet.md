# Power-clock macro datasheet

The macro generates one phase of a trapezoidal power-clock for an adiabatic PFAL datapath on IHP
SG13G2 (sg13_lv devices, 1.2 V). It steps `pc` from ground to VDD and back through three 33 pF
tank capacitors held near VDD/4, VDD/2 and 3·VDD/4, so the supply delivers only the last step of
each swing. This is the tank-capacitor stepwise charger of Svensson and Koller in its 4-step form,
with a total tank-to-load ratio of 9.9. A 40 MHz clock advances one step per cycle, so each ramp
lasts 100 ns and the 2.5 MHz power-clock has equal evaluate, hold, recover and wait phases.

```
            vdd ──S5 (pMOS)──┐
   T3 (33p) ──S4 (TG)────────┤
   T2 (33p) ──S3 (TG)────────┼── pc ── CL 10 pF + PFAL gate + load gate
   T1 (33p) ──S2 (TG)────────┤
            vss ──S1 (nMOS)──┘
   precharge ladder ──► T1 T2 T3     drivers ◄── sequencer ◄── clk, rst_n, wake
```

The sequencer closes exactly one switch per clock cycle, S2, S3, S4 and S5 up and S4, S3, S2 and
S1 down, with S5 held through hold and S1 through wait. Break-before-make drivers open the
outgoing switch before the incoming one closes. On `wake` a resistor ladder presets each tank to
k·VDD/4 within 2 us, so the first period already runs near steady state, and the ladder is off at
every other time.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V, switch bank, drivers and precharge |
| `vlogic` | supply | sequencer, the same rail as `vdd` and at most 50 mV from it |
| `vss` | supply | ground and substrate |
| `clk` | in | 40 MHz clock, held low only while the macro sleeps |
| `rst_n` | in | reset, asserted asynchronously and released synchronously |
| `wake` | in | asynchronous request to run |
| `pc` | out | power-clock, 2.5 MHz, for a 10 pF PFAL load |
| `ready` | out | high while cycling |
| `phase1`, `phase0` | out | 00 evaluate, 01 hold, 10 recover, 11 wait |

## Operating conditions

| Condition | Value |
|---|---|
| Supply `vdd` and `vlogic` | 1.08 to 1.32 V, one rail |
| Temperature | -20 to 85 C |
| Clock | 40 MHz, one step per cycle, 16 cycles a period |
| Load on `pc` | 10 pF with the PFAL gates it clocks |
| Sign-off corners | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, res and cap wcs), ff_hot (ff, 1.32 V, 85 C, res and cap bcs) |

## Changes from the 1.8 V design

The charger was first published for 1.8 V bulk CMOS. At 1.2 V the same circuit loses most of the
overdrive of its mid-rail switches, and four things were worked out again.

- **Mid-rail gate drive at ss_cold.** At 1.08 V and -20 C the devices of S3 see about 0.54 V of
  gate drive at VDD/2 against a body-biased threshold above 0.6 V at minimum length, so a
  minimum-length transmission gate there is subthreshold. S3 is therefore an nMOS of 32 um at
  0.35 um with only a 2 um pMOS beside it, and S2 and S4 each lean on the device that has the full
  swing of drive in their half (a 9 um nMOS for S2, a 28 um pMOS for S4, each with a 2 um partner).
  The precharge's middle tap has the same problem and uses a 32 um nMOS at 0.5 um.
- **S3's length from a sweep.** The threshold falls with length while on-resistance times gate
  capacitance grows as L². The `s3_sweep` bench at ss_cold and mid-rail puts the minimum of that
  product between 0.25 and 0.35 um (15.1 and 15.0 ps for the nMOS alone), and 0.35 um was taken.
  The width was then set by the recover step in steady state, where the nMOS source sits at T2
  and its drive stays near threshold. 24 um settled that step to 97.1% at ss_cold, and 32 um
  settles it to 99.05%, above the 98.5% that the plateau budget needs (doc/blocks/switch.md).
- **Widths for energy.** Every micron of switch gate is paid at every corner, while settling is
  needed only at ss_cold. S2 and S4 were narrowed to the widths that still settle 99.9% at
  ss_cold, and the chains' final stages shrank with them (doc/energy.md, doc/sizing.md).
- **Step time.** One step per cycle of the 40 MHz clock gives 25 ns a step, of which the drivers'
  dead time takes 0.4 to 1.2 ns. Every tank step settles to at least 99.05% within that time at
  every corner, S3's recover step at ss_cold being the slowest.
- **Preset ladder.** From empty tanks the charge-balance recursion converges by only about 15% a
  period, which would break the start-up and wake rows. An rppd ladder with header, footer and tap
  switches presets each tank to k·VDD/4 within 2 us of `wake` (76 clock cycles of `pre`) and
  draws nothing otherwise. Its end segments are shortened by the header's and footer's
  resistance, so the taps stay within 0.0006·VDD of k·VDD/4 at the sign-off corners.
- **Gap cycle.** The sequencer holds one clock cycle with `pre` low and S1 closed between the
  preset and the first step. Without it the charge that turns the ladder's header off was drawn in
  the first period, which then read 15.6% off steady state against the 10% limit.

## Results

Every figure below comes from `signoff run signoff/pclk_core.toml` and `signoff run
signoff/pclk.toml` on merge commit d88fe38 (2026-12-23, 8 cores), which ended SIGNOFF PASS for
both. The clean-clone `.ci/run` of commit 72c5ec1 gave the same figures. The source column says what was simulated. "Extracted" means the drawn leaf `pclk_core`
(switch bank, drivers, precharge and the three tanks) as extracted by Magic, with the load and
the sequencer's output cells as schematics. The whole-macro figures come from the `cycle` bench,
the model's from the `model` bench.

| Row of the specification | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| energy, function_typ | supply energy per period, % of CL·VDD² | at most 45 | 34.82 | 34.17 | 36.39 | extracted |
| energy_stretch (gates nothing) | same | at most 35 | 34.82 | 34.17 | 36.39 | extracted, missed at ff_hot |
| power | supply power, uW | at most 30, tt only | 12.54 | (10.95) | (14.27) | extracted |
| plateau | worst plateau end, / VDD | at most 0.06 | 0.05423 | 0.05443 | 0.05636 | extracted |
| plateau_mismatch | same, five samples at tt | at most 0.06 | 0.05423 to 0.05424 | | | extracted |
| startup | fifth period off steady state, % | at most 5 | 4.07 | 3.97 | 3.72 | extracted |
| wake | first period after a 100 us sleep, off steady state, % | at most 10 | 6.44 | 6.40 | 5.85 | extracted |
| pattern_typ, pfal_pattern | wrong PFAL outputs in 16 vectors | 0 | 0 | 0 | 0 | extracted |
| pfal_high | lowest high PFAL output in hold, / VDD | at least 0.85 | 0.9969 | 0.9839 | 0.9998 | extracted |
| model | model against transistors, energy, % | at most 10 | 0.36 | 0.39 | 0.30 | model and extracted |
| seq_route | router violations | 0 | 0 | | | flow |
| seq_setup, seq_hold | worst slack at the slow and fast corners, 5% derate, ns | at least 0 | 3.898, 0.137 | | | flow |

The same runs give the figures that the design review asked for:

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| CL from the load replica, pF | 10.00 | 11.00 | 9.00 | extracted run |
| each tank of the power half, smallest and largest, pF | 33.09, 33.16 | 36.38, 36.45 | 29.80, 29.87 | extracted |
| largest tank error at the corner's capacitor factor (`model_tanks`, at most 3), % | 0.47 | 0.40 | 0.56 | extracted |
| sleep current from `vdd`, 100 us power-down, nA | 1.26 | 0.08 | 65.6 | extracted |
| `pc` one step after S5 closes, / VDD | 0.9966 | 0.9820 | 0.9998 | extracted |
| worst tank preset error 2 us after `wake`, / VDD | 0.00006 | 0.00048 | 0.00075 | extracted |
| end of the preset after the `wake` pin, us | 1.963 | 1.963 | 1.963 | extracted |
| estimated remaining steady-state error, % | 0.046 | 0.035 | 0.041 | extracted |
| model's worst plateau end (`model_plateau`, at most 0.06), / VDD | 0.0530 | 0.0536 | 0.0530 | model |
| model's energy, charge sharing + gate drive + leakage, % | 30.51 + 4.38 + 0.004 | 30.55 + 3.71 + 0.0003 | 30.54 + 5.51 + 0.21 | model |
| distance of the last transistor period from the fitted limit, % | 0.13 | 0.13 | 0.03 | extracted |
| worst plateau end of the leaf alone (`core_plateau`), / VDD | 0.05408 | 0.05441 | 0.05616 | extracted |

The charge sharing is the recursion with each step's measured settling and the capacitance on
`pc`, and the floor of ideal switches at this tank ratio is 30.3%. The gate drive fell from 5.84,
4.98 and 7.30% when S2 and S4 were narrowed (doc/energy.md), and it is now all that stands
between ff_hot and the stretch. The drive and leakage split is the model's, and the model's total
is within 0.4% of the transistors at every corner.

The drawn leaf measures 383.25 × 225.93 um (86,588 um²), with zero DRC errors and LVS matched.
The sequencer places and routes as 125 cells in 2411 um², and the clock skew between the six
flip-flops that drive the core is 0.51 ps at the fast corner, against a dead time of at least
0.41 ns.

![pc and the tanks over one steady period](pclk_period.png)

![energy per period from start-up and after wake](pclk_energy_periods.png)

![energy against corner](pclk_energy_corners.png)

![core layout](pclk_core_layout.png)

### Layout abstract

The drawn leaf `pclk_core` holds the whole power half: the switch bank, the drivers, the
precharge and the three tanks. Its outline is a rectangle of 383.25 × 225.93 um (86,588 um²)
with the origin at the lower left corner, and the tanks take the left 301 um. The LEF abstract
`build/layout/pclk_core.lef` is written from the GDS by `make layout`. It has the pins below and
obstructions over the rest, from GatPoly to TopMetal1, so a chip routes to the pins from outside
the outline.

| Pin | Layer | Place, um |
|---|---|---|
| `en1`, `en2`, `en3`, `en4`, `en5` | Metal2 | lower edge, in that order from left to right, centres at x = 323.55 to 370.11 at an 11.64 um pitch |
| `pre` | Metal2 | lower edge, right of `en5`, centre at x = 381.75 |
| `pc` | Metal2 | right edge, y = 25.90 to 26.55 |
| `vss` | Metal5 | strap at x = 338.05 to 340.05 |
| `vdd` | Metal5 | strap at x = 358.63 to 360.63 |
| `t1`, `t2`, `t3` | TopMetal1 | inside, at x = 305.74, 310.74 and 315.74, y = 38.90, 40.90 and 42.90 |

The tank pins serve the benches and need no connection in a chip.

The enables set the drivers' dead time, so their wires from the sequencer must match. The
S3-to-S4 transition is the tightest: `driver_dead` at ff_hot with 30 mismatch samples keeps
0.311 ns with 40 fF more on `en3` than on the other enables and 0.299 ns with 45 fF
(doc/blocks/switch.md, schematic drivers, 2026-12-23). The enables' wire capacitance must
therefore match within 40 fF, about 270 um of Metal2.

### Crossings

The specification's ranges also allow slow devices with fast passives and the reverse, fast
devices at the low supply, and `vlogic` below `vdd`. These were run outside CI, on the extracted
core, with the committed benches (`signoff sim CONFIG BENCH --corner CORNER [--at ...]`, the
working configuration of doc/crossings.md for X3 and X4).

| Crossing | energy, % | plateau, / VDD | startup, % | wake, % | errors | model error, % |
|---|---|---|---|---|---|---|
| X2 ff, 1.08 V, 85 C | 38.03 | 0.05800 | 3.50 | 5.56 | | 0.07 |
| X3 ss, res and cap bcs, 1.08 V, -20 C | 36.72 | 0.05611 | 3.81 | 6.06 | 0 | 0.60 |
| X4 ff, res and cap wcs, 1.32 V, 85 C | | | | | | 0.05 |
| X5 ff, `vdd` 1.32 V, `vlogic` 1.27 V, 85 C | 38.39 | 0.05801 | 3.52 | 5.46 | | 0.05 |

Empty cells were not run with the present deck. The block benches at the crossings, and `cycle`
at X4 with the earlier deck, are in doc/crossings.md. The precharge's first tap sits 0.0015·VDD
off at X2 and X3, over its 0.001·VDD budget, while start-up and wake stay met there.

## Energy of a wake

Each wake presets the tanks through the ladder for 76 clock cycles. Its energy is set by the
ladder's own current (about 100 uA for 1.9 us) rather than by the charge that the tanks lost in
sleep. The figures below are the supply energy from the second `wake` edge to the start of the
first period after it in the `cycle` records of the sign-off run above, after a 100 us power-down
(printed by `scripts/datasheet_plots.py`). A power-down pays for itself when the energy that the
stopped periods would have drawn, less the sleep current's, exceeds the preset and the first
period's excess over steady state.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preset and gap cycle, pJ | 233 | 172 | 324 |
| same, in periods of steady energy | 46.4 | 39.3 | 56.8 |
| first period's excess over steady state, pJ | 0.32 | 0.28 | 0.33 |
| shortest power-down that pays for the wake, us | 18.6 | 15.7 | 22.9 |

A longer sleep leaves the tanks further from their levels, and the ladder then moves more
charge. Refilling all three tanks from empty adds at most about 80 pJ to the table's figures
(about 33 pF each, preset to 1.5·VDD in all, at 1.32 V).

## Tank retention in sleep

In sleep S1 grounds `pc` and each tank holds its charge across its open switch. The `cycle`
bench prints each tank's retention (`t1_retention_us` to `t3_retention_us`), the time from the
end of the last period before the power-down until the tank has moved 0.01·VDD from its level
there. A tank that never moves that far before the second `wake` edge reads the whole
power-down (`powerdown_us`, 102.0 us), and its flag `t1_retention_lower_bound` (and so on) reads 1.

| Tank | tt | ss_cold | ff_hot |
|---|---|---|---|
| T1, us | at least 102.0 | at least 102.0 | 35.3 |
| T2, us | 40.2 | at least 102.0 | 0.88 |
| T3, us | at least 102.0 | at least 102.0 | at least 102.0 |

These come from the `cycle` records of the sign-off run above (merge commit d88fe38, extracted
leaf with its tanks). T2 drains through S3's open 32 um nMOS, whose width did not change, so its
retention at ff_hot stays under a microsecond. T1 and T3 hold longer than on the earlier switch
sizes (16.2 and 51.9 us at ff_hot, `signoff sim signoff/pclk.toml cycle --corner ff_hot
--samples 0` on 2026-12-23 with the switch sizes of commit f00fca7), because S2's nMOS and S4's
pMOS are narrower. The preset refills every tank on each wake, so the retention sets no figure of
this design, but a wake without the preset would find T2 empty at ff_hot within a microsecond.

## Model sweep

`make sweep` (run on 2026-12-23 at commit b06e3f5) takes the model's parameters from
`model_blocks` on the extracted core at each corner and sweeps 2 to 8 steps against tank ratios
of 2 to 50 (doc/sweep.md, doc/model_sweep.png, both from the model). Its 8-step line scales the
4-step's switches and drive and holds the plateau to the 4-step's 0.06·VDD, which even ideal
switches miss at seven tanks (0.071·VDD). The variant built on its own blocks, with its own
limits, is described under "8-step variant" below.

## 8-step variant

The variant keeps the 4-step's tank area, 99 pF of cap_cmim, in seven tanks of 14.1 pF, and steps
`pc` in VDD/8. One step still takes one 25 ns cycle of the 40 MHz clock, so a ramp lasts 200 ns
and the power-clock runs at 1.25 MHz (32 counts). The count closes T1 to T7 at c = 0 to 6, S9 to
`vdd` from c = 7 to 15, T7 to T1 at c = 16 to 22 and S1 from c = 23 to 31. The ladder presets the
tanks to their steady levels with CTT/CL = 9.9 (0.196 to 0.885·VDD, taps at (12 + 7k)/61 of the
supply), not to k·VDD/8. The variant is schematic, with junction areas in every device and the
wire estimates of `pclk8_core` and `pclk8_power`. Its blocks are described in
doc/blocks/switch8.md, doc/blocks/precharge.md and doc/blocks/sequencer.md.

Its rows are the project's own, in `signoff/pclk8.toml` and `signoff/pclk8.limits.toml`, at the
4-step's three corners. The whole-macro figures come from `cycle8`, which runs from empty tanks
through reset, wake and the preset, 30 periods with the 16-vector pattern on periods 7 to 22, a
100.4 us power-down with `clk` held, and wake and one more period. They were read in
`signoff sim signoff/pclk8.toml cycle8 --corner CORNER --samples 0` on 2026-12-23 (schematic),
on the design of commit e0f4fad but with the PFAL inputs stopping one period earlier, and the
figures were computed from those records by that commit's measurement module. The mismatch row comes from
`signoff sim signoff/pclk8.toml core8 --corner tt --samples 5`, the model rows from
`signoff sim signoff/pclk8.toml model8 --corner CORNER`, and the sequencer rows from
`seq8_flow`, all on the same design.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| energy8, function8_typ | supply energy per period, % of CL·VDD² | at most 32 | 28.13 | 26.93 | 31.35 | schematic |
| energy8_goal (gates nothing) | same | at most 28 | 28.13 | 26.93 | 31.35 | schematic, met at ss_cold, missed at tt, ff_hot |
| power8 | supply power, uW | at most 30, tt only | 5.06 | (4.32) | (6.15) | schematic |
| plateau8 | worst plateau end from k·VDD/8, / VDD | at most 0.080 | 0.07162 | 0.07214 | 0.07263 | schematic |
| plateau8_mismatch | same, steady-state core, five samples at tt | at most 0.080 | 0.07156 to 0.07158 | | | schematic, `core8` |
| settling8 | least settled part of a tank step | at least 0.985 | 0.99988 | 0.99155 | 0.99997 | schematic |
| startup8 (goal 1) | fifth period off steady state, % | at most 5 | 0.054 | 0.038 | 0.170 | schematic |
| wake8 (goal 2) | first period after the power-down, off steady state, % | at most 10 | 0.500 | 0.394 | 0.168 | schematic |
| pfal8_pattern, pattern8_typ | wrong PFAL outputs in 16 vectors | 0 | 0 | 0 | 0 | schematic |
| pfal8_high | lowest high PFAL output in hold, / VDD | at least 0.85 | 0.9983 | 0.9911 | 0.9999 | schematic |
| model8 | model against transistors, energy, % | at most 10 | 0.69 | 0.69 | 0.96 | model and schematic, `model8` |
| tank8_charge | largest drift of a tank a period while open, fC | at most 25 | 0.73 | 0.01 | 16.57 | schematic, `model8` |
| settling8_blocks | least settled step in the model's block run | at least 0.985 | 0.99995 | 0.99070 | 0.99995 | schematic, `model8` |
| seq8_route, seq8_setup, seq8_hold | violations; worst slack, slow and fast, 5% derate, ns | 0; at least 0 | 0; 3.819, 0.152 | | | flow |

Of the energy, the model puts 19.86, 19.92, 19.73% in charge sharing at tt, ss_cold and ff_hot (19.8% for
ideal switches would be the floor, against the 4-step's 30.3%), 8.43, 7.21, 10.39% in gate drive and 0.035, 0.003, 1.379% in
leakage (`model8`). The gate drive is the variant's largest loss after charge sharing: at ff_hot
the nine chains draw 1.60 pJ a period, 10.2% of CL·VDD², of which the switch gates take 0.73 pJ
and S5 and S6 together 44% (`drive8_split`, doc/blocks/switch8.md). The leakage at ff_hot
includes the off pMOS that returns T4's leakage from `vdd`.

### Tank retention in sleep

In sleep S1 grounds `pc` and each tank holds its charge across its open switch. The figure is the
time from the end of the last period until the tank has moved 0.01·VDD, and "at least" marks a
tank that held through the whole 100.4 us power-down (`cycle8`, as above).

| Tank | tt, us | ss_cold, us | ff_hot, us |
|---|---|---|---|
| T1 | at least 100.4 | at least 100.4 | 54.99 |
| T2 | at least 100.4 | at least 100.4 | 26.43 |
| T3 | at least 100.4 | at least 100.4 | 6.83 |
| T4 | 30.52 | at least 100.4 | 0.79 |
| T5 | at least 100.4 | at least 100.4 | 10.00 |
| T6 | at least 100.4 | at least 100.4 | 80.18 |
| T7 | at least 100.4 | at least 100.4 | at least 100.4 |

The preset refills every tank on each wake, so retention sets no row.

### Sleep contract

After `wake` falls, `clk` must run for at least 40 cycles before it is held, against 24 for the
4-step. The sequencer finishes the period it is in, and its bench reads at most 33.92 cycles
from `wake` falling (2 ns after the edge that starts c = 30) and 33.0 cycles from the end of the
preset (`seq8_bench`, doc/blocks/sequencer.md).

### Which variant to take

The plot and doc/variants.md come from `make variants` (2026-12-23): the charger model on each
variant's own block simulations at tt and ff_hot, the extracted 4-step leaf and the schematic
variant, with the load varied and everything else kept, the ladder's taps included. The points
are the variant's transistors: `cycle8` at 10 pF at every corner, and `core8_cl20` at 20 pF at tt
(8.599 pJ against 8.647 pJ in the model).

![energy per period against the load at the same tank area](pclk_variants.png)

| At 10 pF, model | tt | ff_hot |
|---|---|---|
| 4-step, 100 ns ramps, 400 ns period, pJ (%) | 5.025 (34.90) | 5.687 (36.25) |
| 4-step, 200 ns ramps, 800 ns period, pJ (%) | 5.026 (34.90) | 5.720 (36.46) |
| 8-step, 200 ns ramps, 800 ns period, pJ (%) | 4.078 (28.32) | 4.941 (31.50) |

Start-up and wake against the load, and the energy from 5 to 30 pF, are tabled in doc/variants.md.

- At 10 pF the variant draws 19% and 13% less energy a period than the 4-step at tt and ff_hot, and
  its period is twice as long, so its power is less than half.
- At equal period (the 4-step at 200 ns ramps), the 4-step gains almost nothing, because its
  switches already settle in 25 ns, so the comparison holds at equal period too.
- The variant's gate drive and leakage are fixed costs a period, so at 5 pF and ff_hot the two
  draw the same (3.11 and 3.13 pJ), and only at smaller loads does the 4-step draw less.
- The taps fit 10 pF. Start-up and wake grow with the distance from 10 pF on either side, and at
  20 pF the first period after a preset is about 6% off in the model. A larger core that runs at
  another load should move the taps with it (the ideal levels follow from the recursion).

## Use in a system

- `vdd` and `vlogic` come from one rail and stay within 50 mV of each other at the pins. The
  drivers' first stages leak when `vlogic` sits well below `vdd`.
- `clk` runs before `wake` rises and keeps running for at least 24 cycles after `wake` falls. It
  may be held low only while the macro sleeps. The sequencer reaches sleep within that time from
  every state, and finishes every period that it has started.
- `ready` is high while the macro cycles, from the first step, which comes about 80 clock
  cycles (2 us) after `wake` rises. The datapath may use `pc` from then on. The first periods
  draw a few percent more energy than steady state (6.4% in the first and 4.1% in the fifth at
  tt).
- `phase1` and `phase0` give the phase of the period for the datapath's own sequencing.
- `rst_n` may be asserted at any time and is released synchronously. After reset the macro
  sleeps with `pc` grounded through S1 and the tanks floating.
- A power-down shorter than about 20 us costs more than it saves (see above).
- The 8-step variant needs `clk` for at least 40 cycles after `wake` falls (see its section).

## Open items

The stretch goal of 35% is missed at ff_hot (36.39%), and the precharge's first tap exceeds its
budget at two crossings. The 8-step variant's energy goal of 28% is missed at tt and ff_hot. Each
stands in `signoff/pending` with its reason.

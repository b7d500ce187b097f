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
k·VDD/4 within 2 us, so the first period's energy is already near steady state, and the ladder is
off at every other time.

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
both. The clean-clone `.ci/run` runs of commits 72c5ec1 and 65ba420 gave the same figures. The source column says what was simulated. "Extracted" means the drawn leaf `pclk_core`
(switch bank, drivers, precharge and the three tanks) as extracted by Magic, with the load and
the sequencer's output cells as schematics. The whole-macro figures come from the `cycle` bench,
the model's from the `model` bench.

| Row of the specification | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| energy, function_typ | supply energy per period, % of CL·VDD² | at most 45 | 34.82 | 34.17 | 36.39 | extracted |
| energy_stretch (gates nothing) | same | at most 35 | 34.82 | 34.17 | 36.39 | extracted, missed at ff_hot |
| power | supply power, uW | at most 30, tt only | 12.54 | (10.95) | (14.27) | extracted |
| plateau | worst plateau end in steady state, / VDD | at most 0.06 | 0.05423 | 0.05443 | 0.05636 | extracted |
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
| worst tank preset error as `pre` falls (ladder on), / VDD | 0.00006 | 0.00048 | 0.00075 | extracted |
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
supply), not to k·VDD/8.

```
            vdd ──S9 (pMOS)──┐
   T7 (14.1p) ──S8 (pMOS)────┤
   T6 (14.1p) ──S7 (pMOS)────┤
   T5 (14.1p) ──S6 (pMOS)────┤
   T4 (14.1p) ──S5 (nMOS)────┼── pc ── CL 10 pF + PFAL gate + load gate
   T3 (14.1p) ──S4 (nMOS)────┤
   T2 (14.1p) ──S3 (nMOS)────┤
   T1 (14.1p) ──S2 (nMOS)────┤
            vss ──S1 (nMOS)──┘
   vdd ──xm5r (off nMOS)──► T4     61-unit ladder ──► T1 .. T7     nine chains ◄── sequencer
```

Every switch to a tank is one device: nMOS up to T4 at 0.54·VDD and pMOS from T5, each driven by
a chain of its own kind. The transmission gates that the variant first had carried almost
nothing in their minor halves at these levels, and removing them cut the gate drive at ff_hot
from 1.60 to 1.22 pJ a period. T4 has an off nMOS from `vdd` (xm5r, gate and source on T4) that
returns what S5's long nMOS drains while `pc` sits below T4. The blocks are described in
doc/blocks/switch8.md and doc/blocks/precharge.md, the leaf in doc/blocks/layout.md.

The power half (switch bank, drivers, precharge and the seven tanks) is one drawn leaf,
`pclk8_core`, and every bench simulates its extraction by Magic, with the load and the
sequencer's output cells as schematics. Its rows are the project's own, in `signoff/pclk8.toml`
with `signoff/pclk8.limits.toml`, and in `signoff/pclk8_core.toml` with
`signoff/pclk8_core.limits.toml` for the leaf alone, at the 4-step's three corners. Every figure
below comes from the clean-clone `.ci/run` of commit 65ba420 (2026-12-24), which ended SIGNOFF
PASS for all four configurations. The whole-macro figures come from `cycle8`, which runs from
empty tanks through reset, wake and the preset, 30 periods with the 16-vector pattern on periods
7 to 22, a 100.4 us power-down with `clk` held, and wake and one more period. The mismatch row
comes from `core8` with five samples at tt, the model rows from `model8` and `model8_blocks`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| energy8, function8_typ | supply energy per period, % of CL·VDD² | at most 32 | 25.91 | 25.12 | 28.32 | extracted |
| energy8_goal (gates nothing) | same | at most 28 | 25.91 | 25.12 | 28.32 | extracted, missed at ff_hot |
| power8 | supply power, uW | at most 30, tt only | 4.66 | (4.03) | (5.55) | extracted |
| plateau8 | worst plateau end from k·VDD/8 in steady state, / VDD | at most 0.080 | 0.07121 | 0.07213 | 0.07299 | extracted |
| plateau8_mismatch | same, steady-state core, five samples at tt | at most 0.080 | 0.07122 to 0.07124 | | | extracted, `core8` |
| core8_plateau | same, the leaf alone in `pclk8_core` | at most 0.080 | 0.07123 | 0.07238 | 0.07257 | extracted, `core8` |
| settling8 | least settled part of a tank step | at least 0.985 | 0.99989 | 0.99259 | 0.99992 | extracted |
| startup8 (goal 1) | fifth period off steady state, % | at most 5 | 0.036 | 0.002 | 0.380 | extracted |
| wake8 (goal 2) | first period after the power-down, off steady state, % | at most 10 | 0.370 | 0.138 | 0.276 | extracted |
| pfal8_pattern, pattern8_typ | wrong PFAL outputs in 16 vectors | 0 | 0 | 0 | 0 | extracted |
| pfal8_high | lowest high PFAL output in hold, / VDD | at least 0.85 | 0.9984 | 0.9914 | 0.9999 | extracted |
| model8 | model against transistors, energy, % | at most 10 | 0.67 | 0.64 | 1.14 | model and extracted |
| model8_plateau | model's worst plateau end, / VDD | at most 0.080 | 0.0712 | 0.0723 | 0.0722 | model |
| tank8_charge | largest drift of a tank a period while open, fC | at most 25 | 1.97 | 0.75 | 22.56 | extracted, `model8_blocks` |
| settling8_blocks | least settled step in the model's block run | at least 0.985 | 0.99980 | 0.99067 | 0.99995 | extracted, `model8_blocks` |
| model8_tanks | largest tank error at the corner's capacitor factor, % | at most 3 | 1.80 | 1.65 | 2.00 | extracted, `model8_blocks` |
| seq8_route, seq8_setup, seq8_hold | violations; worst slack, slow and fast, 5% derate, ns | 0; at least 0 | 0; 3.819, 0.152 | | | flow |

The model puts 19.81, 19.90 and 19.60% of CL·VDD² in charge sharing at tt, ss_cold and ff_hot
(the floor of ideal switches at this tank ratio is 19.6%), 6.26, 5.43 and 7.67% in gate drive,
and 0.036, 0.003 and 1.22% in leakage (`model8`). Against the schematic with transmission gates
(28.13, 26.93 and 31.35%, with 8.43, 7.21 and 10.39% of drive) the drive fell by 2.2, 1.8 and
2.7 points. The goal of 28% is met at
tt and ss_cold and missed at ff_hot by 0.32 points. The leakage at ff_hot is mostly T4's return,
which the `tank8_charge` row needs, and the drivers' idle current.

### Layout

The leaf measures 488.67 × 199.05 um (97,270 um²), 2.4% over the floorplan's budget of about
95,000 um², with zero DRC errors in the kit's deck on one thread, LVS matched by netgen and a
LEF abstract that passes signoff's check (`pclk8_core` and `pclk8` in the run above). The
fourteen tank units stand in two rows of seven, each tank a column of two, with the switch bank,
the nine chains and the 61-unit ladder in a strip along the array's lower edge. The extraction
puts 20.4 fF of wiring on `pc` and 95.6 to 128.1 fF on the tank nets (doc/blocks/layout.md), and
the leaf's worst plateau end sits within 0.0001·VDD of the schematic's.

![8-step core layout](pclk8_core_layout.png)

### Sleep current

In sleep S1 grounds `pc`, the ladder is parked at `vdd` behind its held header, and each tank
floats on its open switch. The table splits the current from `vdd` of each variant's core by
source, from the block benches `sleep8` and `sleep` with the tanks at their steady levels, as at
the start of a power-down.

| Source, nA | 8-step, tt | 8-step, ss_cold | 8-step, ff_hot | 4-step, tt | 4-step, ss_cold | 4-step, ff_hot |
|---|---|---|---|---|---|---|
| T4's return | 1.63 | 0.010 | 90.2 | | | |
| drivers, idle | 1.20 | 0.109 | 35.1 | 0.82 | 0.071 | 25.5 |
| ladder's footer, with the header and the enable inverters | 2.46 | 0.374 | 23.9 | 0.38 | 0.009 | 21.6 |
| precharge taps, into the tanks | 0.11 | 0.0007 | 8.3 | 0.002 | 0.0002 | 2.0 |
| open switches, S9 or S5 and the wells | 0.16 | 0.0006 | 14.8 | 0.15 | 0.0005 | 14.3 |
| sum of the blocks (schematic) | 5.57 | 0.494 | 172.3 | 1.36 | 0.081 | 63.3 |
| whole core (extracted) | 5.04 | 0.425 | 168.2 | 1.30 | 0.073 | 62.9 |
| whole macro, mean over a 100 us power-down (extracted) | 5.20 | 0.436 | 311.3 | 1.26 | 0.08 | 65.6 |

The split comes from `signoff sim signoff/pclk8.toml sleep8 --corner CORNER` and `signoff sim
signoff/pclk.toml sleep --corner CORNER` on commit 65ba420, where each block sits on its own
supply as a schematic, and the whole core beside them is the extracted leaf. The whole-macro row
is `sleep_na` of `cycle8` in the run above and of `cycle` in the 4-step's sign-off run.

The 8-step's return is the largest part at ff_hot, and it grows through a power-down. S5 drains
T4 the whole time, while the return was sized for the wait phase of a period, so T4 sags (from
0.711 to about 0.43 V within about 60 us at ff_hot). As T4 falls, the return's source falls with
it, its body effect goes and its leakage rises until it meets S5's. The mean over the power-down
is therefore 311 nA at ff_hot, against 242 nA with the earlier pMOS return, even with the
ladder's footer now a stack of two devices (24 nA at ff_hot against 57 nA before). The wake row
does not move, because the preset refills T4 on every wake. A return that is switched off in
sleep would need a sleep signal in the leaf and is not built.

### Tank retention in sleep

The figure is the time from the end of the last period until the tank has moved 0.01·VDD, and
"at least" marks a tank that held through the whole 100.4 us power-down (`cycle8`, the run
above). The preset refills every tank on each wake, so retention sets no row.

| Tank | tt, us | ss_cold, us | ff_hot, us |
|---|---|---|---|
| T1 | at least 100.4 | at least 100.4 | 54.42 |
| T2 | at least 100.4 | at least 100.4 | 32.83 |
| T3 | at least 100.4 | at least 100.4 | 6.65 |
| T4 | 32.74 | at least 100.4 | 0.75 |
| T5 | at least 100.4 | at least 100.4 | 90.07 |
| T6 | at least 100.4 | at least 100.4 | 45.97 |
| T7 | at least 100.4 | at least 100.4 | at least 100.4 |

With the transmission gates T5 held for 10.0 us at ff_hot and T4 for 0.79 us (`cycle8` on the
schematic of commit e0f4fad).

### Which variant to take

The plot and doc/variants.md come from `make variants` on commit 65ba420 (2026-12-24): the
charger model on each variant's own block simulations of its extracted leaf at tt and ff_hot,
with the load varied and everything else kept, the ladder's taps included. The points are the
variant's transistors: `cycle8` at 10 pF at every corner in the CI run above, and `core8_cl20` at
20 pF at tt (8.288 pJ against 8.323 pJ in the model).

![energy per period against the load at the same tank area](pclk_variants.png)

| At 10 pF, model | tt | ff_hot |
|---|---|---|
| 4-step, 100 ns ramps, 400 ns period, pJ (%) | 5.025 (34.90) | 5.687 (36.25) |
| 4-step, 200 ns ramps, 800 ns period, pJ (%) | 5.026 (34.90) | 5.720 (36.46) |
| 8-step, 200 ns ramps, 800 ns period, pJ (%) | 3.759 (26.10) | 4.469 (28.49) |

Start-up and wake against the load, and the energy from 5 to 30 pF, are tabled in doc/variants.md.

- At 10 pF the variant draws 25% and 21% less energy a period than the 4-step at tt and ff_hot,
  and its period is twice as long, so its power is well under half.
- At equal period (the 4-step at 200 ns ramps), the 4-step gains almost nothing, because its
  switches already settle in 25 ns, so the comparison holds at equal period too.
- The variant's gate drive and leakage are fixed costs a period. With the one-device switches
  the variant draws less than the 4-step down to 5 pF at both corners (2.66 against 3.11 pJ at
  ff_hot), where with transmission gates the two drew the same there.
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
  tt). Each preset leaves the tanks at k·VDD/4, below their steady levels, so in the first
  periods after every preset the plateaus end more than 0.06·VDD from k·VDD/4 until the tanks
  settle.
- `phase1` and `phase0` give the phase of the period for the datapath's own sequencing.
- `rst_n` may be asserted at any time and is released synchronously. After reset the macro
  sleeps with `pc` grounded through S1 and the tanks floating.
- A power-down shorter than about 20 us costs more than it saves (see above).
- The 8-step variant needs `clk` for at least 40 cycles after `wake` falls (see its section).

## Open items

The stretch goal of 35% is missed at ff_hot (36.39%), and the precharge's first tap exceeds its
budget at two crossings. The 8-step variant's energy goal of 28% is missed at ff_hot (28.32%).
Each stands in `signoff/pending` with its reason. The 8-step variant's sleep current at ff_hot
grew with its nMOS return (see "Sleep current"), and its leaf is 2.4% over the floorplan's area
budget; neither has a row.

# Drive energy and the 35% stretch

The supply energy per period splits into the charge sharing of the steps, the gate drive and the leakage. Charge sharing at CTT/CL = 9.9 has a floor of 30.3% of CL·VDD² with ideal switches, and the model puts it at 30.7% with the real settling and the capacitance on `pc`. The stretch of 35% at every corner therefore leaves at most about 4.3% for drive and leakage, and at ff_hot, where the leakage alone is 0.2%, about 4.1%. Before resizing the drive was 5.8, 5.0 and 7.3% at tt, ss_cold and ff_hot.

We resized the switches and the driver stages that charge them, which meets the stretch at tt and ss_cold and misses it at ff_hot by 1.54 points with the schematic tanks, and by 1.39 points once the tanks were drawn into the leaf (34.82, 34.17 and 36.39%, Results). Two further measures were tried on block benches and rejected. The three attempts are recorded below with their runs.

## Where the drive goes

doc/blocks/driver.md gives the split by chain from the `drive_split` bench. Before resizing, the switch gates took 0.73 of the 1.29 pJ at ff_hot on the schematic, and the chains' own nodes, junctions, crowbar and wiring took 0.56 pJ. The stretch budget below therefore has one line for the gates and one for the chains.

| Energy per period at ff_hot, % of CL·VDD² | Before | After resizing | Stretch budget |
|---|---|---|---|
| Charge sharing with settling and the `pc` parasitic | 30.83 | 30.70 | 30.7 |
| Switch gates | 4.13 | 2.84 | 2.4 |
| Chains (nodes, junctions, crowbar, wiring) | 3.17 | 2.80 | 1.7 |
| Leakage | 0.22 | 0.21 | 0.2 |
| Total, model | 38.35 | 36.55 | 35.0 |
| Total, `cycle` on the extracted core | 38.36 | 36.54 | |

The charge-sharing, leakage and total lines are the model's (`model_blocks`, extracted core), and its drive (7.30% before, 5.64% after) is split between gates and chains in the proportion that `drive_split` measures on the schematic (57% and 50% in the gates). The budget keeps the chains at 1.7% (0.27 pJ at 1.32 V and CL = 9.0 pF), which is a little over half of what they burn now, and the gates at 2.4% (0.38 pJ), 15% under what they take now.

## Attempt 1: switch and stage sizing (built)

The switches had been sized for settling at ss_cold alone, where S2 and S4 settled to 99.998% and 99.999% against the 99.9% that the plateau budget needs. `make sizing` runs the block simulations of the design in the checkout at three corners (`model_blocks`, `core`, `drive_split`, and `switch_ron` at ss_cold) and searches the widths of S2's nMOS, S3's nMOS and S4's pMOS on the model (`pclk/sizing.py`). A candidate scales the main device's on-resistance and gate charge with its width, keeps the chains as drawn, and is allowed only where

- the settling at ss_cold, extrapolated from `switch_ron` with the time constant inversely proportional to width, leaves at most 0.8 of the residue that its floor allows (S2 and S4 at least 99.9%, S3 at least 98.5%), and
- the model's plateau plus the corner's measured offset (`core` on the extracted core less the model) stays 0.0015·VDD under the 0.06·VDD limit at every corner.

The allowed candidate with the lowest worst-corner energy is taken. Because the extrapolation is from one width, the search was run twice.

| Step | S2 nMOS, um | S3 nMOS, um | S4 pMOS, um | switch_ron at ss_cold, settling of S2, S3, S4 |
|---|---|---|---|---|
| Design before | 16 | 32 | 64 | 0.99998, 0.99162, 0.99999 |
| First search | 10.5 | 30 | 40 | 0.99992, 0.98714, 0.99998 (measured on the candidate) |
| By hand, from the measured figures | 8 | 30 | 28 | 0.99853, 0.98725, 0.99958 |
| Chosen, with the 2 um transmission-gate devices | 9 | 32 | 28 | 0.99945, 0.99050, 0.99951 |

The extrapolation was pessimistic for S2 and S4 and optimistic for S3. S3 at 30 um measured 98.71%, which leaves more residue than the margin allows, so S3 stays at 32 um. The search on the chosen design (doc/sizing.md) keeps S2 and S4 where they are and proposes 31 um for S3, which we did not take for the same reason.

With the switches narrower, the driver stages that charge them were scaled in proportion: chain 2's f stage to 1.2 um with a 0.3 um stack, chain 4's c stage to 3.5 um with a 0.45/0.25 um stack and its b stage to 0.5 um. Chain 4's b-stage stack was lengthened to 0.35 um, because the lighter c stage had taken the S3-to-S4 dead time at ff_hot from 0.471 to 0.428 ns. The small devices of the transmission gates (S2's pMOS, S3's pMOS and S4's nMOS) went from 4 to 2 um, with chains 2 and 3's c stages from 1.5 and 2 um to 1 um.

Before that last step, `cycle` read 35.18% at tt and 36.81% at ff_hot. At ss_cold its operating point failed on that layout (doc/failures.md), and a scratch copy of the deck with KLU read 34.48%. The last step brought the figures to 34.96, 34.30 and 36.54% (Results).

## Attempt 2: gate charge recycling (block bench, not built)

`gate_recycle` (doc/blocks/driver.md) steps S3's nMOS gate through T1 and S4's pMOS gate through T3. On the resized bank it saves only 7 to 13 fJ a period, because the step switches' own drive (89 to 120 fC a period) takes most of what the gates return. The net charge that the gates move is 64 to 122 fC a period out of or into each tank, three to six times the 0.02 pC that the plateau allows, because a tank away from mid-rail gains or loses C·(VDD - 2v) at every closing.

The model takes that exchange as a charge into each tank a period (`tank_charge`) and the saving off the drive (`python3 -m pclk.recycle PARAMETERS RUN_LOG`, with the parameters of `model_blocks` on the same bank, the first resizing step with 4 um transmission-gate devices):

| Model, resized bank | tt | ss_cold | ff_hot |
|---|---|---|---|
| energy, %, plain | 35.41 | 34.71 | 36.84 |
| energy, %, with recycling | 35.56 | 34.87 | 36.99 |
| worst plateau end, / VDD, plain | 0.0533 | 0.0538 | 0.0534 |
| same, with recycling | 0.0572 | 0.0564 | 0.0588 |

The energy rises, because the charge that the gates take out of T3 is made up through S5, and the plateau moves by up to 0.0054·VDD, which with the offset of 0.0030·VDD at ff_hot breaks the 0.06·VDD row. Recycling also delays each opening by 0.3 to 0.8 ns, and S4 conducts 25.6 uA at ff_hot if S5 closes while its gate still sits at T3.

## Attempt 3: chains without crowbar (block bench, not built)

Every skewed stage sees a slow closing edge at its input, so its fast single device fights the slow stack until the input crosses its threshold. In the trial netlist `bench/attempts/pclk_driver_fast_off.spice` the single device of every stage takes its gate from a fast inverter path instead (one inverter from the enable, and a second for the pMOS-gate chains), so it lets go at once and the stack never fights it. The trial was run by putting that file in place of `ip/pclk_driver.spice` in the checkout for the duration of the runs, on the bank of attempt 1 with its 4 um transmission-gate devices.

| Figure, schematic | Resized chains | Fast-off chains |
|---|---|---|
| `drive_split` at ff_hot, total, pJ | 1.030 | 1.122 |
| same, chains' own, fJ | 496 | 576 |
| `driver_dead` at ff_hot, `drive_energy_pj` | 1.037 | 1.128 |
| `driver_dead` at ff_hot, `dead_min_ns` | 0.464 | 0.312 |
| `driver_dead` at ss_cold, `drive_energy_pj` | 0.566 | 0.638 |

The drive rose by 9%, so the crowbar is a smaller part of the chains' own energy than the nodes that the extra inverters add, and the dead time at ff_hot fell to 0.31 ns, next to its 0.3 ns limit. The chains' own energy is mostly the charge of their internal nodes, junctions and the gate wiring.

## Results

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| `cycle` energy before, % | 36.45 | 35.59 | 38.36 | extracted, clean-clone CI of b06e3f5 |
| `cycle` energy now, % (stretch 35) | 34.96 | 34.30 | 36.54 | extracted |
| `cycle` worst plateau end, / VDD (limit 0.06) | 0.05449 | 0.05467 | 0.05664 | extracted |
| `cycle` start-up, % (limit 5) | 4.07 | 3.96 | 3.73 | extracted |
| `cycle` wake, % (limit 10) | 6.48 | 6.42 | 5.88 | extracted |
| `cycle` lowest high PFAL output, / VDD (limit 0.85) | 0.9968 | 0.9837 | 0.9998 | extracted |
| `cycle` power, uW (limit 30 at tt) | 12.59 | 10.996 | 14.33 | extracted |
| `core` worst plateau end, / VDD (limit 0.06) | 0.05434 | 0.05466 | 0.05644 | extracted |
| `cycle` worst plateau end over five mismatch samples, / VDD (limit 0.06) | 0.05448 to 0.05450 | | | extracted |
| model: charge sharing, % | 30.66 | 30.69 | 30.70 | model |
| model: gate drive, % | 4.50 | 3.81 | 5.64 | model |
| model: leakage, % | 0.004 | 0.0003 | 0.21 | model |
| model: total, % | 35.16 | 34.50 | 36.55 | model |
| model: worst plateau end, / VDD | 0.05330 | 0.05387 | 0.05336 | model |

The `cycle` figures come from `signoff sim signoff/pclk.toml cycle --corner CORNER --samples 0` and the model's from `signoff sim signoff/pclk.toml model_blocks --corner CORNER`, both on 2026-12-23 on the committed design (tanks schematic). Every locked row is met, no `cycle` run reported a pattern error, and the plateau margin at ff_hot grew from 0.0020 to 0.0034·VDD, because the narrower switches inject less charge and leak less into the tanks (the model-to-core offset fell from 0.0043 to 0.0031·VDD at ff_hot). The stretch is met at tt and ss_cold and missed by 1.54 points at ff_hot, where the drive of the chains and of S3's gate would both have to fall further.

With the tanks drawn into the leaf as well, `signoff run signoff/pclk.toml` on merge commit d88fe38 (2026-12-23, extracted leaf with its tanks) reads 34.82, 34.17 and 36.39% at tt, ss_cold and ff_hot, and a worst plateau end of 0.05423, 0.05443 and 0.05636·VDD. The model splits the energy into 30.51, 30.55 and 30.54% of charge sharing, 4.38, 3.71 and 5.51% of gate drive and 0.004, 0.0003 and 0.21% of leakage. The stretch is missed at ff_hot by 1.39 points, and tt meets it by 0.18 points.

## Crossings

The shortest benches of the changed blocks were run once at crossings X2 (ff, 1.08 V, 85 C) and X3 (ss, res and cap bcs, 1.08 V, -20 C), as defined in doc/crossings.md: X2 as `--corner ff_hot --at vdd=1.08 --at vlogic=1.08`, X3 through a working configuration that adds the corner `x3_ss_pfast` to `signoff/pclk.toml` or `signoff/pclk_core.toml`. `core` simulates the extracted core, the others the schematic.

| Crossing | `core` plateau, / VDD | `settle_s2` | `settle_s3` | `settle_s4` | `dead_min_ns` | `dead_max_ns` |
|---|---|---|---|---|---|---|
| Limit or target | at most 0.06 | at least 0.999 | at least 0.985 | at least 0.999 | at least 0.3 | at most 2 |
| X2 | 0.05649 | 0.99999 | 0.99997 | 0.99999 | 0.570 | 1.065 |
| X3 | 0.05453 | 0.99992 | 0.99712 | 0.99991 | 0.606 | 1.194 |

Nothing stopped working at either crossing. At X2 the model's worst plateau end is 0.05336·VDD against the core's 0.05649 (`model_blocks` with the same settings), an offset of 0.0031·VDD as at ff_hot. The mean on-resistances at X3 are 623, 864 and 674 ohm for S2, S3 and S4, over the first budget as at ss_cold (`signoff/pending`).

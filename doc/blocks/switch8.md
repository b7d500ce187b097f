# Switch bank and gate drivers, 8-step variant

The bank connects `pc` to one of nine nodes at a time: S1 (nMOS to vss), S2 to S8 (one device each, to T1 to T7) and S9 (pMOS to vdd). S2 to S5 are nMOS alone, up to T4 at 0.54·VDD, and S6 to S8 are pMOS alone. Every pMOS well is on `vdd` and every nMOS body on `vss`. Nine driver chains turn the enables into nine gate nets, one per switch. They are the 4-step's kinds of chain, built from the parametrised cells in `ip/pclk_chain.spice`: `pclk_chain_n` for S1 to S5 and `pclk_chain_p` for S6 to S9. Every stage opens its switch with a fast edge and closes it with a slow one through a stack of two narrow devices, and the first stage's 0.3/1 um stack sets most of the dead time.

The bank first had transmission gates at S2 to S8. Their minor halves carried almost nothing at their tanks' levels at ss_cold (`switch8_probe`), yet cost their own gate charge, a gate net with its wire, and one or two chain stages each. We removed them, and T4 keeps an off nMOS from `vdd` that returns the leakage of S5.

Unless a row says otherwise, the figures come from the schematic of commit 9bd4cdc, from `signoff sim signoff/pclk8.toml BENCH --corner CORNER --out build/signoff/sw8/NAME`. The benches load `pc` with `bench/pclk_load.spice` and carry the wire estimates of `pclk8_core` (25 fF on `pc`, 100 fF on each tank, 6 fF on each gate net, 15 fF on each enable).

## Sizing

A step ends near its plateau, not at the tank's level, because the tank gives or takes charge during the step. T5's evaluate step ends with T5 near 0.58·VDD, and the pMOS source is T5, so its gate drive at ss_cold is well below what a probe at T5's level suggests. T4's recover step ends with the nMOS source at T4 itself. These two steps set the widths of S6 and S5. Every other switch was trimmed until its weakest step settles about 99.0% at ss_cold, the aim that leaves margin to the settling row's 98.5%.

`switch8_probe` measures single 10 um devices at each tank's level: on-resistance with 10 mV across and the gate fully on, and off leakage with `pc` at the rail that makes it largest (vss for an nMOS, vdd for a pMOS).

| Level | nMOS Ron, ss_cold, l = 0.13 / 0.25 / 0.35 / 0.5 um (kohm·um) | pMOS Ron, ss_cold, same lengths | nMOS leakage, ff_hot (nA/um) | pMOS leakage, ff_hot (nA/um) |
|---|---|---|---|---|
| T3 (0.426) | 8.39 / 4.29 / 4.33 / 4.96 | 5710 / 2040 / 1830 / 1870 | 2.08 / 9.92 / 14.3 / 16.9 | 2.07 / 0.45 / 0.32 / 0.24 |
| T4 (0.541) | 157 / 19.0 / 14.1 / 13.4 | 79.8 / 55.5 / 61.2 / 73.6 | 2.43 / 11.3 / 16.2 / 18.9 | 1.82 / 0.44 / 0.31 / 0.23 |
| T5 (0.656) | 19400 / 973 / 365 / 195 | 12.1 / 15.7 / 19.2 / 24.8 | 2.76 / 12.7 / 17.9 / 20.8 | 1.61 / 0.43 / 0.31 / 0.23 |

The short nMOS leaks least, so S4 takes its nMOS at 0.13 um, which leaks a seventh as much per micron as at 0.35 um. At T4's level the short nMOS barely conducts, so S5 stays at 0.35 um and its leakage is returned instead (see Tank leakage).

| Device | Type | w / l (um) | ng | Chosen by |
|---|---|---|---|---|
| xm1 (S1) | nMOS | 2 / 0.13 | 1 | `pc` 26 nV above vss at the end of wait |
| xm2 (S2, T1) | nMOS | 3.5 / 0.13 | 1 | recover step 99.97% |
| xm3 (S3, T2) | nMOS | 4.2 / 0.13 | 1 | trimmed from 5 um: recover step 99.10% |
| xm4 (S4, T3) | nMOS | 14 / 0.13 | 2 | leakage (probe), recover step 99.09% |
| xm5 (S5, T4) | nMOS | 23 / 0.35 | 3 | widened from 22 um: recover step 99.15% |
| xm5r (T4 from vdd, held off) | nMOS | 56 / 0.35 | 6 | `switch8_leak` at ff_hot: T4 at +0.8 fC a period |
| xm6 (S6, T5) | pMOS | 53 / 0.13 | 6 | widened from 50 um: evaluate step 99.06% |
| xm7 (S7, T6) | pMOS | 12 / 0.13 | 2 | trimmed from 13 um: evaluate step 99.06% |
| xm8 (S8, T7) | pMOS | 6 / 0.13 | 1 | trimmed from 9.5 um: evaluate step 99.05% |
| xm9 (S9) | pMOS | 4 / 0.13 | 1 | time constant 8.2 ns |

The settling figures are `switch8_ron` at ss_cold. Fingers are 10 um or narrower, because the kit's pMOS model loses current above about 12 um a finger, and junction areas follow the kit's formula for ng fingers with the shared drains on `pc`.

The chains' final stages are sized for a fan-out near 5 on the fast edge, scaled with their switches. In chains 2 to 4 the pMOS stack of the final stage, and in chains 7 and 8 the pMOS stack of the middle stage, is 0.18 um long, which slows the edge that closes the switch. Without the transmission gates' second path the first stage drives one stage only, its slow edge came sooner, and at 0.13 um the S3 to S2 dead time read 0.315 ns at ff_hot with no mismatch.

| Chain (switch) | Cell | Fast device of the final stage (um) | Slow stack of the final stage, w / l (um) | Middle stage's pMOS stack, w / l (um) |
|---|---|---|---|---|
| 1 (S1) | `pclk_chain_n` | 1 | 0.3 / 0.5 | |
| 2 (S2) | `pclk_chain_n` | 0.6 | 0.3 / 0.18 | |
| 3 (S3) | `pclk_chain_n` | 0.65 | 0.3 / 0.18 | |
| 4 (S4) | `pclk_chain_n` | 1.4 | 0.4 / 0.18 | |
| 5 (S5) | `pclk_chain_n` | 3.2 | 0.85 / 0.13 | |
| 6 (S6) | `pclk_chain_p` | 5.3 | 0.6 / 0.25 | 0.3 / 0.13 |
| 7 (S7) | `pclk_chain_p` | 1.3 | 0.3 / 0.13 | 0.3 / 0.18 |
| 8 (S8) | `pclk_chain_p` | 0.8 | 0.3 / 0.13 | 0.3 / 0.18 |
| 9 (S9) | `pclk_chain_p` | 2 | 0.3 / 0.5 | 0.3 / 0.13 |

The first stage (1 um pMOS, 0.3/1 um stack) and the middle stage's 0.5 um nMOS are the same in every chain.

## Settling

`switch8_ron` runs the core (`pclk8_power` with `pre` held low through 1 kohm) for two periods from the tanks' steady levels and measures the second. A step runs from its enable's rising edge to its falling edge, and its settling is 1 minus the difference `pc` − tank left at the end over the difference at the start.

| Step, ss_cold | Transmission gates (landed) | One device, landed widths | One device, final |
|---|---|---|---|
| T1 recover | 0.99973 | 0.99974 | 0.99972 |
| T2 recover | 0.99712 | 0.99723 | 0.99097 |
| T3 recover | 0.99133 | 0.99150 | 0.99091 |
| T4 recover | 0.98974 | 0.98865 | 0.99150 |
| T5 evaluate | 0.98916 | 0.98794 | 0.99058 |
| T6 evaluate | 0.99336 | 0.99358 | 0.99063 |
| T7 evaluate | 0.99930 | 0.99933 | 0.99048 |
| `settle_min` | 0.98916 | 0.98794 | 0.99048 |

The planted fault `t4_half_width` halves S5. On a patched copy, `signoff sim signoff/pclk8.toml model8_blocks --corner ss_cold` reads `settle_min` 0.860 against the row's 0.985, where the design reads 0.991.

The middle column is the commit that removed the minor halves (cf1b5f0), the right one the sizes above (`--out build/signoff/sw8/ron_ss5`, commit 08cecc2). Without its nMOS, S6 settled 98.79% and needed 53 um for 99.06%; without its pMOS, S5 settled 98.87% and needed 23 um. At the end of the period the tanks sit within 0.0012·VDD of their steady levels, `pc` is at 0.990·VDD when hold starts, and S9's time constant is 8.2 ns.

## Tank leakage

`switch8_leak` holds `pc` on its steady-state levels through 10 ohm (2 ns edges), holds every tank at its level with a source, keeps every switch open for the whole period, and integrates each tank source's current over one period between two instants in wait. The precharge block sits beside it with `pre` low, on sources of its own. The table gives the net charge a period into each tank through the bank and the precharge's off tap together, which is the charger model's `tank_charge`, positive into the tank.

| Tank (fC) | ff_hot | tt | ss_cold | fs, 1.32 V, 85 C | sf, 1.32 V, 85 C |
|---|---|---|---|---|---|
| T1 | −0.69 | −0.010 | −0.00002 | −0.32 | −0.05 |
| T2 | −1.15 | −0.017 | −0.00004 | −0.54 | −0.08 |
| T3 | −5.61 | −0.089 | −0.0003 | −2.67 | −0.42 |
| T4 | +0.83 | −0.246 | −0.0032 | −1.07 | −0.51 |
| T5 | +20.88 | +0.213 | +0.0013 | +1.31 | +8.64 |
| T6 | +6.90 | +0.081 | +0.0007 | +0.66 | +3.15 |
| T7 | +2.99 | +0.036 | +0.0003 | +0.30 | +1.39 |

Every tank is within the 25 fC row at every corner and at both crossings. The fs and sf columns are recorded crossings, run through a working copy of `signoff/pclk8.toml`, not committed, that adds the corners `fs_hot` and `sf_hot` (process fs or sf, 1.32 V on `vdd` and `vlogic`, 85 C, typical passives): `signoff sim CONFIG switch8_leak --corner fs_hot --out build/signoff/sw8/leak_fs_hot`. T5 comes to 20.9 fC at ff_hot, of which 19.4 fC is S6's pMOS now that no nMOS offsets it, and 1.5 fC the precharge's pMOS tap.

S5's nMOS drains T4 in wait, when `pc` sits at vss. A return from `vdd` to T4 replaces that charge: xm5r is an nMOS of S5's length with gate and source on T4 and drain on `vdd`, so it is always off and leaks with the full `vdd` − T4 across it. Being an nMOS like S5, it follows S5 at fs and sf, where the earlier return, a pMOS, drifted by about 50 to 60 fC against it. Its source sits at T4, so body effect cuts its leakage per micron well below S5's, and it was sized by measurement at ff_hot:

| xm5r | T4 at ff_hot (fC) |
|---|---|
| 40 um, 4 fingers (S5 at 22 um) | −12.5 |
| 50 um, 5 fingers (S5 at 22 um) | +1.0 |
| 50 um, 5 fingers | −3.7 |
| 53 um, 6 fingers | −5.6 |
| 57 um, 6 fingers | +3.0 |
| 56 um, 6 fingers | +0.8 |

The finger count matters as much as the width, so the return was sized in its final fingering. Its draw from `vdd` is in the leakage line of the energy and in the sleep current below.

## Gate drive

`drive8_split` places ten copies of `pclk8_driver` on the real bank, precharge, tanks and load. Copy k runs chain k from its own supply with the other eight enables low, and a tenth copy with every enable low gives the idle leakage, of which eight ninths are taken off each chain. A zero-volt source in each gate net reads the charge into the switch gate while it rises, and the 6 fF wiring estimate sits on the driver side of it. The second period is measured. A chain's own energy is its energy less VDD times its gate charge.

| Attempt | ff_hot, pJ | % of CL·VDD², ff_hot | ss_cold, pJ | % of CL·VDD², ss_cold |
|---|---|---|---|---|
| Transmission gates (landed) | 1.596 | 10.17 | 0.899 | 7.0 |
| One device, landed widths (cf1b5f0) | 1.223 | 7.79 | 0.681 | 5.31 |
| S3, S7, S8 trimmed, S5 and S6 widened, slower closing edges (08cecc2) | 1.223 | 7.80 | 0.680 | 5.30 |

CL is 9.00 pF at ff_hot and 11.00 pF at ss_cold, from the bench's load replica. Removing the minor halves saved 0.37 pJ at ff_hot (2.4 points), close to the plan's 2.2. The trims saved 29 fJ (S3 5, S7 4, S8 20, their chains included), the wider S5 and S6 took 27 fJ back and the slower stacks of chains 2 and 4 another 3 fJ, so the second step moved the drive by nothing. The plan counted 0.3 points from the trims because it kept S6 at 50 um.

| Chain (switch), final | ff_hot, chain (fJ) | gate charge, ff_hot (fC) | own, ff_hot (fJ) | ss_cold, chain (fJ) |
|---|---|---|---|---|
| 1 (S1) | 44.2 | 6.8 | 35.2 | 23.8 |
| 2 (S2) | 75.1 | 18.5 | 50.6 | 43.2 |
| 3 (S3) | 78.8 | 21.3 | 50.7 | 45.3 |
| 4 (S4) | 130.8 | 56.5 | 56.1 | 75.9 |
| 5 (S5) | 271.9 | 138.7 | 88.8 | 138.5 |
| 6 (S6) | 333.5 | 175.7 | 101.6 | 190.9 |
| 7 (S7) | 126.9 | 45.9 | 66.4 | 72.7 |
| 8 (S8) | 99.3 | 26.3 | 64.6 | 56.8 |
| 9 (S9) | 62.5 | 10.9 | 48.1 | 33.2 |
| Total | 1223 | 501 (661 fJ) | 562 | 680 |

The gate charges count both closings of S2 to S8. The chains' own energy is now 0.56 pJ of the 1.22 at ff_hot, and of that about 0.17 pJ is the 6 fF wire estimates (sixteen charges a period). The idle leakage of one driver is 29 nA at ff_hot. Nothing further was tried on the chains.

## Energy

The whole-macro record was run once at each corner on commit 9bd4cdc, on the schematic, after every change above: `signoff sim signoff/pclk8.toml cycle8 --corner CORNER --samples 0 --out build/signoff/sw8/cycle8_CORNER`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `energy_pct`, transmission gates (landed) | 28.13 | 26.93 | 31.35 |
| Plan's estimate, one-device switches trimmed | about 26.0 | about 25.0 | about 28.9 |
| `energy_pct`, commit 9bd4cdc | 26.15 | 25.22 | 28.73 |
| `plateau_err_vdd` | 0.0714 | 0.0723 | 0.0732 |
| `settle_min` | 0.99987 | 0.99264 | 0.99991 |
| `startup_err_pct` | 0.052 | 0.002 | 0.340 |
| `wake_err_pct` | 0.44 | 0.16 | 0.12 |
| `sleep_na` | 5.58 | 0.488 | 314 |
| CPU (s) | 706 | 716 | 1000 |

The goal of 28% is met at tt and ss_cold and missed at ff_hot by 0.73 points. Every row of the variant holds at the three corners. `model8_blocks`, `signoff sim signoff/pclk8.toml model8_blocks --corner CORNER --out build/signoff/sw8/mb_CORNER`, reads:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| `settling8_blocks` (`settle_min`, at least 0.985) | 0.99979 | 0.99075 | 0.99995 |
| `tank8_charge` (`tank_charge_max_fc`, at most 25 fC) | 0.22 | 0.006 | 21.8 |
| `model8_plateau` (`plateau_err_vdd`, at most 0.080) | 0.0712 | 0.0724 | 0.0721 |
| `model8_tanks` (`tank_err_pct`, at most 3%) | 1.61 | 1.47 | 1.78 |

## Dead time

`driver8_dead` drives the enables of `bench/pclk8_enables.spice` into one driver on the bank, precharge, tanks and load, for one period from the steady levels. Sixteen pulse sources set a breakpoint every 10 ps for 4 ns from 0.5 ns before each transition, so the steps are short only there. A gate counts as on once it is 0.3 V past its rail, and the dead time runs from the outgoing gate leaving that level to the incoming gate reaching it. S5 to S6 is the one transition between device types, and it is among the longest (1.20 ns at ss_cold), because S6's chain has one stage more.

| Run | `dead_min_ns` | `dead_max_ns` |
|---|---|---|
| `signoff sim signoff/pclk8.toml driver8_dead --corner ff_hot --samples 30 -j 1 --out build/signoff/sw8/dead_ff_s30` | 0.372 (sample 20, S3 to S2), mean 0.383, standard deviation 0.006 | 0.732 |
| `signoff sim signoff/pclk8.toml driver8_dead --corner ff_hot --samples 0 --out build/signoff/sw8/dead_ff4` | 0.382 (S3 to S2) | 0.704 |
| `signoff sim signoff/pclk8.toml driver8_dead --corner ss_cold --samples 0 --out build/signoff/sw8/dead_ss4` | 0.533 (S3 to S2) | 1.198 (S5 to S6) |

Both meet their limits (at least 0.3 ns at ff_hot, at most 2 ns at ss_cold). The mismatch run draws the kit's mismatch models with fixed seeds, and every one of its 30 samples has its shortest dead time at S3 to S2. At ff_hot without the 0.18 um stacks the shortest dead times were S3 to S2 at 0.315 ns, S4 to S3 at 0.328 ns, S2 to S3 at 0.329 ns and S7 to S8 at 0.335 ns. The slowest full close at ss_cold is S1's, 2.89 ns after its enable's edge, and among S2 to S8 S6's, 2.58 ns.

## Sleep current

In sleep the sequencer holds `en1` high and every other enable and `pre` low, so S1 grounds `pc`, the ladder is parked at `vdd` behind its held header, and every tank floats on its open switch. `sleep8` (`bench/pclk8_sleep.sp`) holds the tanks at their steady levels, as at the start of a power-down, and reads the mean supply current of the whole core and, beside it, of each block on its own supply. Two copies of the bank differ only in T4, which in the second sits at that copy's `vdd`, so its return has nothing across it, and the difference of the two supplies is the return's draw. Each precharge tap has its own source, which gives the taps' leakage, and the rest of the precharge's supply is the footer's (the enable inverters add little). The 4-step's `sleep` bench (`bench/sleep.sp`, `signoff/pclk.toml`) does the same on its extracted leaf for the total and its blocks' schematics for the split.

| Source (nA) | 8-step, ss_cold | 8-step, tt | 8-step, ff_hot | 4-step, ss_cold | 4-step, tt | 4-step, ff_hot |
|---|---|---|---|---|---|---|
| T4's return | 0.010 | 1.63 | 90.2 | | | |
| Drivers, idle | 0.109 | 1.20 | 35.1 | 0.071 | 0.82 | 25.5 |
| Footer, with the header and the enable inverters | 0.374 | 2.46 | 23.9 | 0.009 | 0.38 | 21.6 |
| Precharge taps, into the tanks | 0.0007 | 0.11 | 8.3 | 0.0002 | 0.002 | 2.0 |
| Open switches, S9 or S5 and the wells | 0.0006 | 0.16 | 14.8 | 0.0005 | 0.15 | 14.3 |
| Sum of the blocks | 0.494 | 5.57 | 172.3 | 0.081 | 1.36 | 63.3 |
| Whole core | 0.476 | 5.42 | 171.1 | 0.073 | 1.30 | 62.9 |
| Whole macro, mean over a 100 us power-down | 0.488 | 5.58 | 314 | 0.08 | 1.26 | 65.6 |

The 8-step columns are `signoff sim signoff/pclk8.toml sleep8 --corner CORNER --out build/signoff/sw8/sleep8_CORNER` on the schematic, the 4-step ones `signoff sim signoff/pclk.toml sleep --corner CORNER --out build/signoff/sw8/sleep4_CORNER`, whose whole core is the extracted leaf and whose split is on the blocks' schematics. The last row is `sleep_na` of `cycle8` on commit 9bd4cdc (schematic) and of `cycle` in the datasheet (extracted leaf).

The return is the largest part at ff_hot, and it grows through a power-down. S5 drains T4 for the whole of it, while the return was sized for the wait phase alone, so T4 sags. As T4 falls, the return's source falls with it, its body effect goes, and its leakage rises until it meets S5's. In the `cycle8` record at ff_hot T4 goes from 0.711 V to 0.433 V within about 60 us and stays there, and the supply current from `vdd` rises from 186 nA between 1 and 3 us into the power-down to 330 nA, so the mean over the 100 us power-down is 314 nA against the 242 nA of the pMOS return. The whole macro's figure therefore rose by 72 nA at ff_hot even with the footer's 33 nA taken out. A return that stops growing as T4 sags is not done. The wake row is not moved by it (0.12% at ff_hot). The footer was a single 16 um device, which held the whole supply while the ladder was parked and drew about 57 nA at ff_hot. A stack of two 32 um devices kept its 40 ohm and drew about 38 nA. A stack of two 16 um devices draws 24 nA at 80 ohm, and is the one kept, with the bottom segment's short unit `xr1_1` shortened to 1.02 um so that the taps stay centred over the corners:

| `precharge8`, footer of two 16 um devices | ss_cold | tt | ff_hot |
|---|---|---|---|
| `tap_err1` .. `tap_err7` | +0.00002 .. −0.00022 | −0.00037 .. −0.00008 | +0.00032 .. +0.00020 |
| `r_foot` (ohm) | 94 | 79 | 81 |
| `err_max`, `err_max_vdd` | 0.00005, 0.00005 | 0.000004, 0.000006 | 0.0000008, 0.0000003 |
| `tau_fit_ns` | 195 | 157 | 129 |
| `sleep_na` | 0.60 | 2.6 | 32.2 |
| `tap_leak_max_fc` | 0.0006 | 0.042 | 2.9 |

These are `signoff sim signoff/pclk8.toml precharge8 --corner CORNER --out build/signoff/sw8/pre_b_CORNER`. The widest tap error, 0.00037·VDD at tt, stays inside the 0.001·VDD that header and footer may take.

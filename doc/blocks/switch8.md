# Switch bank and gate drivers, 8-step variant

The bank connects `pc` to one of nine nodes at a time: S1 (nMOS to vss), S2 to S8 (transmission gates to T1 to T7) and S9 (pMOS to vdd). Every pMOS well is on `vdd` and every nMOS body on `vss`. S2 to S5 are nMOS-led, up to T4 at 0.54·VDD, and S6 to S8 are pMOS-led. Nine driver chains turn the enables into the sixteen gate nets. They are the 4-step's kinds of chain, built from the parametrised cells in `ip/pclk_chain.spice`: every stage opens its switch with a fast edge and closes it with a slow one through a stack of two narrow devices, and the first stage's 0.3/1 um stack sets most of the dead time.

All figures below come from the schematic (`signoff sim signoff/pclk8.toml BENCH --corner CORNER --out build/signoff/power/BENCH_CORNER`, 2026-12-23). The benches load `pc` with `bench/pclk_load.spice` and carry the wire estimates of `pclk8_core` (25 fF on `pc`, 100 fF on each tank, 6 fF on each gate net, 15 fF on each enable).

## Sizing

A step ends near its plateau, not at the tank's level, because the tank gives or takes charge during the step. T5's evaluate step ends with T5 near 0.58·VDD, and the pMOS source is T5, so its gate drive at ss_cold is well below what a probe at T5's level (0.656·VDD) suggests. T4's recover step ends with the nMOS source at T4 itself. These two steps set the widths of S6 and S5, while their other steps settle past 99.99%.

`switch8_probe` measures single 10 um devices at each tank's level: on-resistance with 10 mV across and the gate fully on, and off leakage with `pc` at the rail that makes it largest (vss for an nMOS, vdd for a pMOS).

| Level | nMOS Ron, ss_cold, l = 0.13 / 0.25 / 0.35 / 0.5 um (kohm·um) | pMOS Ron, ss_cold, same lengths | nMOS leakage, ff_hot (nA/um) | pMOS leakage, ff_hot (nA/um) |
|---|---|---|---|---|
| T3 (0.426) | 8.39 / 4.29 / 4.33 / 4.96 | 5710 / 2040 / 1830 / 1870 | 2.08 / 9.92 / 14.3 / 16.9 | 2.07 / 0.45 / 0.32 / 0.24 |
| T4 (0.541) | 157 / 19.0 / 14.1 / 13.4 | 79.8 / 55.5 / 61.2 / 73.6 | 2.43 / 11.3 / 16.2 / 18.9 | 1.82 / 0.44 / 0.31 / 0.23 |
| T5 (0.656) | 19400 / 973 / 365 / 195 | 12.1 / 15.7 / 19.2 / 24.8 | 2.76 / 12.7 / 17.9 / 20.8 | 1.61 / 0.43 / 0.31 / 0.23 |

The short nMOS leaks least, and the long pMOS leaks least, so the two halves of a gate cannot be balanced by length alone. S4 takes its nMOS at 0.13 um, which leaks a seventh as much per micron as at 0.35 um and needs about twice the width. For T4 the product of on-resistance at ss_cold and leakage at ff_hot is 215 to 253 kohm·nA from 0.25 to 0.5 um, so no length helps there, and we kept 0.35 um for its lower gate charge.

| Device | Type | w / l (um) | ng | Chosen by |
|---|---|---|---|---|
| xm1 (S1) | nMOS | 2 / 0.13 | 1 | `switch8_ron` ss_cold: `pc` 26 nV above vss at the end of wait |
| xm2n (S2, T1) | nMOS | 3.5 / 0.13 | 1 | `switch8_ron` ss_cold: 99.97% |
| xm2p | pMOS | 1 / 0.13 | 1 | kept small |
| xm3n (S3, T2) | nMOS | 5 / 0.13 | 1 | `switch8_ron` ss_cold: 99.71% |
| xm3p | pMOS | 1 / 0.13 | 1 | kept small |
| xm4n (S4, T3) | nMOS | 14 / 0.13 | 2 | `switch8_probe` (leakage), `switch8_ron` ss_cold: 99.13% |
| xm4p | pMOS | 2 / 0.13 | 1 | kept small |
| xm5n (S5, T4) | nMOS | 22 / 0.35 | 3 | `switch8_ron` ss_cold: recover step 98.97% |
| xm5p | pMOS | 2 / 0.13 | 1 | kept small, fast corners |
| xm5c (T4 from vdd, held off) | pMOS | 45 / 0.13 | 5 | `switch8_leak` ff_hot: returns xm5n's leakage, T4 at -0.4 fC |
| xm6n (S6, T5) | nMOS | 2 / 0.35 | 1 | `switch8_leak` ff_hot: offsets part of xm6p's leakage |
| xm6p | pMOS | 50 / 0.13 | 6 | `switch8_ron` ss_cold: evaluate step 98.92% |
| xm7n (S7, T6) | nMOS | 1 / 0.13 | 1 | kept small |
| xm7p | pMOS | 13 / 0.13 | 2 | `switch8_ron` ss_cold: 99.34% |
| xm8n (S8, T7) | nMOS | 1 / 0.13 | 1 | kept small |
| xm8p | pMOS | 9.5 / 0.13 | 1 | `switch8_ron` ss_cold: 99.93% |
| xm9 (S9) | pMOS | 4 / 0.13 | 1 | `switch8_ron` ss_cold: time constant 8.2 ns |

Fingers are 10 um or narrower, and junction areas follow the kit's formula for ng fingers with the shared drains on `pc`. In a first cut S6 had 30 um and settled its evaluate step to only 93.7%, with a time constant of 8.2 ns (1.4 kohm) against about 400 ohm from the probe at T5's level.

The chains' final stages are sized for a fan-out near 5 on the fast edge. In chains 6 to 8 the stack of the stage that drives the small nMOS gate is 0.35 um long. At 0.13 um that gate came on before the outgoing switch's pMOS gate was off, and the S6 to S7 dead time read 0.28 ns at ff_hot.

| Chain | Cell | Fast device of the nMOS gate stage | Stack of that stage | Fast device of the pMOS gate stage | Stack of that stage |
|---|---|---|---|---|---|
| 1 | `pclk_chain_n` | 1 | 0.3 / 0.5 | | |
| 2 | `pclk_chain_tg` | 0.6 | 0.3 / 0.13 | 0.5 | 0.3 / 0.13 |
| 3 | `pclk_chain_tg` | 0.8 | 0.3 / 0.13 | 0.5 | 0.3 / 0.13 |
| 4 | `pclk_chain_tg` | 1.4 | 0.4 / 0.13 | 0.5 | 0.3 / 0.13 |
| 5 | `pclk_chain_tg` | 3 | 0.8 / 0.13 | 0.5 | 0.3 / 0.13 |
| 6 | `pclk_chain_tg` | 0.5 | 0.3 / 0.35 | 5 | 0.6 / 0.25 |
| 7 | `pclk_chain_tg` | 0.5 | 0.3 / 0.35 | 1.4 | 0.3 / 0.13 |
| 8 | `pclk_chain_tg` | 0.5 | 0.3 / 0.35 | 1.2 | 0.3 / 0.13 |
| 9 | `pclk_chain_p` | | | 2 | 0.3 / 0.5 |

Widths and lengths are in um, w / l for the stacks. The first stage (1 um pMOS, 0.3/1 um stack) and the middle stage of the pMOS path (0.5 um nMOS, 0.3/0.13 um stack) are the same in every chain.

## Settling

`switch8_ron` runs the core (`pclk8_power` with `pre` held low through 1 kohm) for two periods from the tanks' steady levels and measures the second. A step runs from its enable's rising edge to its falling edge, and its settling is 1 minus the difference `pc` − tank left at the end over the difference at the start.

| Step | ss_cold, evaluate | ss_cold, recover | tt, worst | ff_hot, worst |
|---|---|---|---|---|
| T1 | 0.99999 | 0.99973 | 0.99999 | 0.99999 |
| T2 | 0.99997 | 0.99712 | 0.99999 | 0.99999 |
| T3 | 0.99999 | 0.99133 | 0.99999 | 0.99999 |
| T4 | 0.99998 | 0.98974 | 0.99998 | 0.99999 |
| T5 | 0.98916 | 0.99999 | 0.99999 | 0.99999 |
| T6 | 0.99336 | 0.99984 | 0.99999 | 0.99999 |
| T7 | 0.99930 | 0.99995 | 0.99999 | 0.99999 |
| `settle_min` | 0.98916 | | 0.99998 | 0.99999 |

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| `pc_hold_vdd` (c = 8) | 0.998 | 0.990 | 1.000 | at least 0.9 |
| `tau_s9_ns` | 5.52 | 8.21 | 3.82 | |
| `pc_wait_end_mv` | 0.0025 | 0.00003 | 0.124 | |

The tanks end the period within 0.002·VDD of the steady levels at every corner.

## Tank leakage

`switch8_leak` holds `pc` on its steady-state levels through 10 ohm (2 ns edges), holds every tank at its level with a source, keeps every switch open for the whole period, and integrates each tank source's current over one period between two instants in wait. `leak_tk_fc` is the net charge into Tk through the switch bank alone, positive into the tank. The precharge block sits beside it with `pre` low, on sources of its own, and `tap_tk_fc` is the charge through its off tap. The charger model's `tank_charge` is the sum of the two.

| Tank | ff_hot, bank (fC) | ff_hot, precharge tap (fC) | tt, bank (fC) | ss_cold, bank (fC) |
|---|---|---|---|---|
| T1 | +0.09 | +0.01 | -0.002 | +0.0001 |
| T2 | -0.74 | -0.00 | -0.014 | +0.0000 |
| T3 | -4.51 | -0.01 | -0.077 | -0.0001 |
| T4 | -66.48 | +0.51 | -1.444 | -0.0101 |
| T5 | +14.10 | +0.94 | +0.106 | +0.0007 |
| T6 | +3.91 | +1.91 | +0.037 | +0.0002 |
| T7 | +1.99 | +0.93 | +0.018 | +0.0001 |
| `leak_max_fc` | 66.48 | | 1.444 | 0.0101 |

The table above is the bank without xm5c, where T4 missed the 25 fC budget at ff_hot. Its nMOS at 0.35 um drains T4 in wait, when `pc` sits at vss and the gate at 0 V, and the probe above shows why neither length nor a wider pMOS in the gate fixes it: balancing 66 fC with the pMOS half would take about 160 um of pMOS at 0.13 um, switched twice a period. We placed instead a pMOS from `vdd` to T4 with its gate on `vdd`, so it is always off and leaks into T4 through the whole period, with the full `vdd` − T4 across it. It costs no drive, and at the three corners its leakage follows the nMOS's, since both are subthreshold currents of off lv devices. A 20 um device between `pc` and T4, which would leak only in hold, returned 8 fC, and 40 um from `vdd` returned 58 fC.

| Figure, bank with xm5c | ff_hot | tt | ss_cold |
|---|---|---|---|
| `leak_t4_fc` | -0.41 | -0.78 | -0.0076 |
| `leak_max_fc` | 14.10 (T5) | 0.78 (T4) | 0.0076 (T4) |

These three runs are `signoff sim signoff/pclk8.toml switch8_leak --corner CORNER --out build/signoff/lead/leak_v45_CORNER` (2026-12-23, schematic). Every tank is now within the budget at every corner. The charge that xm5c draws from `vdd` is in the supply energy of every whole-macro figure.

## Gate drive

`drive8_split` places ten copies of `pclk8_driver` on the real bank, precharge, tanks and load. Copy k runs chain k from its own supply with the other eight enables low, and a tenth copy with every enable low gives the idle leakage, of which eight ninths are taken off each chain. A zero-volt source in each gate net reads the charge into the switch gate while it rises, and the 6 fF wiring estimate sits on the driver side of it. The second period is measured. Each chain's own energy is its energy less VDD times its gate charge, so it holds the chain's nodes and crowbar and the 6 fF on each of its nets.

| Chain (switch) | ff_hot, chain (fJ) | share of CL·VDD², ff_hot (%) | gate charge, n + p (fC) | own (fJ) | ss_cold, chain (fJ) |
|---|---|---|---|---|---|
| 1 (S1) | 44.8 | 0.29 | 6.8 | 35.8 | 23.8 |
| 2 (S2, T1) | 125.7 | 0.80 | 18.1 + 3.3 | 97.3 | 73.3 |
| 3 (S3, T2) | 135.6 | 0.86 | 24.6 + 3.5 | 98.5 | 79.4 |
| 4 (S4, T3) | 186.0 | 1.19 | 55.8 + 7.2 | 102.8 | 108.1 |
| 5 (S5, T4) | 322.4 | 2.06 | 132.8 + 7.6 | 137.1 | 165.8 |
| 6 (S6, T5) | 375.3 | 2.39 | 12.5 + 166.1 | 139.4 | 215.1 |
| 7 (S7, T6) | 177.2 | 1.13 | 4.3 + 49.4 | 106.3 | 103.1 |
| 8 (S8, T7) | 166.1 | 1.06 | 4.3 + 41.5 | 105.7 | 96.8 |
| 9 (S9) | 63.1 | 0.40 | 11.0 | 48.6 | 33.1 |
| Total | 1596 | 10.17 | 549 (725 fJ) | 871 | 899 |

The gate charges count both closings of S2 to S8. At ff_hot the drive comes to 1.60 pJ a period, 10.2% of CL·VDD² with CL at 9.00 pF from the bench's replica, against the 8.8% (1.38 pJ) of the variant's budget. S5 and S6 take 44% of it. The wiring estimates alone are 0.31 pJ of the chains' own energy at ff_hot (thirty charges of 6 fF a period). The idle leakage of one driver is 34 nA at ff_hot. At ss_cold the drive is 0.90 pJ, 7.0% of CL·VDD², with 0.43 pJ in the switch gates.

## Dead time

`driver8_dead` drives the enables of `bench/pclk8_enables.spice` into one driver on the bank, precharge, tanks and load, for one period from the steady levels. Sixteen pulse sources with a pulse count set a breakpoint every 10 ps for 4 ns from 0.5 ns before each transition, so the steps are short only there. A gate counts as on once it is 0.3 V past its rail, and the dead time runs from the last outgoing gate leaving that level to the first incoming gate reaching it.

| Run | `dead_min_ns` | `dead_max_ns` | CPU |
|---|---|---|---|
| `signoff sim signoff/pclk8.toml driver8_dead --corner ff_hot --samples 30 -j 2 --out build/signoff/power/driver8_dead_ff_hot_samples30` | 0.353 (sample 23, S3 to S2), mean 0.367, standard deviation 0.006 | 0.686 | 286 s (147 s of wall time on two cores) |
| `signoff sim signoff/pclk8.toml driver8_dead --corner ss_cold --samples 0 --out build/signoff/power/driver8_dead_ss_cold` | 0.493 (S4 to S3) | 0.836 (S4 to S5) | 8.6 s |

Both meet their limits (at least 0.3 ns at ff_hot, at most 2 ns at ss_cold). The slowest full close at ss_cold is S1's, 2.88 ns after its enable's edge, and among the transmission gates S6's, 2.68 ns. CPU is the user time of the whole `signoff sim` command.

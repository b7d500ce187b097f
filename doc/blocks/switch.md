# Switch bank and gate drivers

The switch bank connects `pc` to one of five nodes at a time: S1 (nMOS to vss), S2 to S4 (transmission gates to T1 to T3) and S5 (pMOS to vdd). Every pMOS well is on `vdd` and every nMOS body on `vss`, so no junction can be forward-biased when `pc` sits at VDD over an empty tank. Five driver chains turn the sequencer's registered enables into the eight gate nets, and each chain opens its switch quickly and closes it slowly, so the outgoing switch is off before the incoming one conducts.

All figures below come from the schematic. Each was made by `signoff sim signoff/pclk.toml BENCH --corner CORNER` from the project root.

## Sizing

S2 passes the lower half of the swing, so its nMOS carries it. S4 is the mirror image, and its pMOS at ss_cold only sees about 0.78 V of gate drive with the source at T3, which is why it is three times wider than S2's nMOS. S3 works at mid-rail, where at ss_cold both devices have about 0.54 V of drive against a body-biased threshold. We swept its length in `s3_sweep` (ss_cold, one 10 um finger per device, ends at 0.5 VDD and 10 mV apart, gate charge from a full gate step):

| l (um) | nMOS Ron (ohm um) | pMOS Ron (ohm um) | nMOS Cgate (fF/um) | Ron x Cgate, nMOS alone (ps) | same, wp = wn (ps) |
|---|---|---|---|---|---|
| 0.13 | 45400 | 249000 | 1.25 | 56.9 | 88.3 |
| 0.18 | 16800 | 139000 | 1.34 | 22.5 | 37.6 |
| 0.25 | 10100 | 119000 | 1.49 | 15.1 | 26.4 |
| 0.35 | 8670 | 122000 | 1.73 | 15.0 | 26.7 |
| 0.5 | 8970 | 140000 | 2.12 | 19.0 | 34.1 |
| 1.0 | 12600 | 218000 | 3.51 | 44.3 | 78.6 |
| 2.0 | 20800 | 389000 | 6.48 | 134.5 | 234.8 |

The product is flat between 0.25 and 0.35 um and we took 0.35 um, where the threshold has left the steep part of its roll-off. The pMOS adds capacitance and almost no conductance at ss_cold, so S3 keeps only a 4 um pMOS for the fast corners and the upper half of the recover step.

S3's width was then set by its recover step in steady state. There the nMOS source is T2, near 0.53 VDD, so its gate drive stays near threshold for the whole step, while in evaluate the source is `pc` and starts 0.23 VDD lower. With the first width of 24 um the whole-macro bench settled the recover step to only 97.4% at ss_cold, and `switch_ron` read 97.1%. We widened the nMOS to 32 um (four 8 um fingers), which settles it to 99.05% with the 2 um pMOS, above the 98.5% of the plateau budget.

The switches were first sized for settling at ss_cold alone, which left S2 and S4 settling to 99.998% and 99.999% while their gates were paid at every corner. They were then resized for energy over the three corners (doc/energy.md, attempt 1). S2's nMOS went from 16 to 9 um and S4's pMOS from 64 to 28 um, which still settle to 99.94 and 99.95% at ss_cold. S3 at 30 um read 98.7%, too close to its floor, so it stays at 32 um. The small devices of the three transmission gates went from 4 to 2 um.

| Device | Type | w / l (um) | ng | Chosen by |
|---|---|---|---|---|
| xm1 (S1) | nMOS | 2 / 0.13 | 1 | `switch_ron` ss_cold: `pc` at 31 nV at the end of wait |
| xm2n (S2) | nMOS | 9 / 0.13 | 2 | `make sizing`, then `switch_ron` ss_cold: settles 99.94% |
| xm2p (S2) | pMOS | 2 / 0.13 | 1 | kept small, carries the top of the S2 step |
| xm3n (S3) | nMOS | 32 / 0.35 | 4 | `s3_sweep` ss_cold, then `switch_ron` ss_cold: recover step settles 99.05% |
| xm3p (S3) | pMOS | 2 / 0.35 | 1 | `s3_sweep` ss_cold (little use at mid-rail) |
| xm4n (S4) | nMOS | 2 / 0.13 | 1 | kept small, carries the bottom of the S4 step |
| xm4p (S4) | pMOS | 28 / 0.13 | 4 | `make sizing`, then `switch_ron` ss_cold: settles 99.95% |
| xm5 (S5) | pMOS | 4 / 0.13 | 1 | `switch_ron` ss_cold: time constant 8.9 ns |

Fingers are 10 um or narrower. In a single-device operating-point run outside the benches (ss_cold, Vsg 0.77 V, Vsd 0.27 V) the kit's sg13_lv_pmos gave 13.6 uA/um at 10 um per finger and 3.0 uA/um at 24 um per finger. Junction areas follow the kit's own formula for ng fingers, with the shared drains on `pc`.

## Drivers

Each chain has a first stage that every output shares, then one stage to an nMOS gate or two stages to a pMOS gate. In every stage the device that moves the output toward "open" is a single device, and the one that moves it toward "closed" is a stack of two narrow devices. The first stage's stack is 0.3/1 um and sets most of the dead time. Final stages are sized for a fan-out near 5 on the fast edge, from the gate charge of each net at ff_hot, and were scaled with the switches when these were resized. Chain 4's b-stage stack is 0.3/0.35 um, longer than the others, because the lighter c stage had shortened the S3-to-S4 dead time at ff_hot from 0.47 to 0.43 ns. The core's schematic carries no wire loads, because the drawn core replaces it in every bench that uses the core. The block benches add 6 fF of estimated wiring on every gate net (40 um of Metal2 at about 0.15 fF/um); the drawn drivers put 1.5 to 2.5 fF on each output inside the block, before the channel to the bank.

## Results

`switch_ron` runs the bank on its drivers in steady state. The enables come from sg13g2_inv_1 cells fed through 1 kohm with 0.1 ns edges (S2 to S4 through an sg13g2_nor2_1 that joins their two pulses a period). The tanks start at the steady levels of ideal switches (0.3028, 0.5352 and 0.7676 VDD), the load is 10 pF of cap_cmim with 0.3 pF for the PFAL inputs and `pc` wiring, and the second period is measured, so every step starts from the level that the real switches leave. The mean on-resistance is the integral of |v(pc) - v(tank)| over the integral of |i(tank)|, from the gate reaching 0.3 V to the enable's falling edge. The settling fraction is the part of the step's starting difference that is gone when the enable falls. Each figure is the worse of the evaluate and recover steps. The earlier form of the bench drove the gates from ideal sources with the tanks at 0.28, 0.5 and 0.72 VDD and read S3 settled to 99.8% at ss_cold, which missed the recover step's low gate drive.

| Figure | tt | ss_cold | ff_hot | Target at ss_cold |
|---|---|---|---|---|
| `ron_s2` (ohm) | 316 | 596 | 224 | |
| `ron_s3` (ohm) | 384 | 829 | 277 | |
| `ron_s4` (ohm) | 379 | 627 | 303 | |
| `settle_s2` | 0.99999 | 0.99945 | 0.99999 | 0.999 |
| `settle_s3` | 0.99997 | 0.99050 | 0.99997 | 0.985 |
| `settle_s4` | 0.99999 | 0.99951 | 0.99999 | 0.999 |
| `tau_s5_ns` | 5.82 | 8.91 | 3.91 | 20 |
| `pc_hold_vdd` | 0.996 | 0.981 | 0.999 | 0.9 |

The switch budget is the settling of each step at ss_cold that the plateau budget assumes: at least 99.9% for S2 and S4 and at least 98.5% for S3. `switch_ron` at ss_cold reads 0.99945, 0.99951 and 0.99050, so the budget is met. At ss_cold the S3 recover step starts 0.3036 VDD from T2 and ends 0.0029 VDD from it, with T2 at 0.5355 VDD. The mean on-resistances run above the 390 and 640 ohm that the budget first came to, because they include the tail of each step at the real tank levels, and S2 and S4 were narrowed until their settling came near its floor (doc/energy.md). The plateau depends on the settling fractions, not on the mean resistance, so the fractions are held. Commands: `signoff sim signoff/pclk.toml switch_ron --corner CORNER` (2026-12-23, schematic).

`driver_dead` drives the enables from sg13g2_inv_1 cells (the output stage of sg13g2_dfrbp_1) through 15 fF of wiring, with the drivers loading the real bank, tanks and load capacitor. A gate counts as on once it is 0.3 V past its rail. The dead time runs from the last outgoing gate leaving that level to the first incoming gate reaching it. Leakage is the mean driver supply current over 50 ns with every enable static, in hold and in wait. The drive energy is the driver supply's energy over one period.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| `dead_min_ns` | 0.466 | 0.606 | 0.436 | at least 0.3 at ff_hot |
| `dead_max_ns` | 0.903 | 1.194 | 0.841 | at most 2 at ss_cold |
| slowest full close (ns from the enable edge) | 2.40 | 3.04 | 2.22 | |
| `leak_hold_na` | 2.6 | 1.6 | 31.0 | |
| `leak_wait_na` | 3.0 | 2.0 | 26.2 | |
| `drive_energy_pj` | 0.72 | 0.54 | 0.99 | |

These figures are for the resized bank and drivers and were made by `signoff sim signoff/pclk.toml driver_dead --corner CORNER` (2026-12-23, schematic). The smallest dead time at ff_hot is at the S3 to S4 transition. At ss_cold the longest is S2 to S3 (1.19 ns), and the one before S3's recover step (S4 to S3) is 1.07 ns. That step settles to 99.05% in what is left of its 25 ns, and each further 0.1 ns of dead time there would leave about 2% more of its residue.

A mismatch run of 30 samples at ff_hot (`signoff sim signoff/pclk.toml driver_dead --corner ff_hot --samples 30 --schematic -j 1`, fixed seeds) read `dead_min_ns` from 0.413 to 0.449 ns, mean 0.434 ns and standard deviation 0.008 ns. The smallest, 0.413 ns at the S3 to S4 transition (sample 18), meets the 0.3 ns limit. The largest `dead_max_ns` over the samples was 0.876 ns.

### Enable wire mismatch

Extra wiring on one enable delays both of its edges, so it shortens the dead time of every transition in which that switch opens. `driver_dead` takes the extra capacitance as a parameter of each enable (`--at wire_en3=80f`). At ff_hot, with no mismatch of the devices:

| Extra on | 40 fF | 80 fF | 120 fF | Transition that falls | Extra that leaves 0.3 ns |
|---|---|---|---|---|---|
| `en1` | 0.436 | 0.376 | 0.305 | S1 to S2 | about 120 fF |
| `en2` | 0.436 | 0.436 | 0.436 | none under 0.44 ns | over 120 fF |
| `en3` | 0.339 | 0.255 | 0.178 | S3 to S4 | about 58 fF |
| `en4` | 0.406 | 0.327 | 0.254 | S4 to S5 | about 93 fF |
| `en5` | 0.387 | 0.317 | 0.252 | S5 to S4 | about 89 fF |

The figures are `dead_min_ns` from `signoff sim signoff/pclk.toml driver_dead --corner ff_hot --at wire_enK=40f,80f,120f` (2026-12-23, schematic). `en3` is the tightest at 2.1 ps/fF. With the 30 mismatch samples added (`--samples 30 --schematic --at wire_en3=...`), 40 fF on `en3` leaves at least 0.311 ns (mean 0.337 ns) and 45 fF leaves 0.299 ns, both in sample 18 at the S3 to S4 transition. The enables' wiring must therefore differ by at most 40 fF (about 270 um of Metal2) between any enable and the others.

Before resizing, the same transition took the 85 fF of the design review to about 0.30 ns. The bound fell because the S3 to S4 dead time fell from 0.471 to 0.436 ns at ff_hot when S3's pMOS and its c stage were halved.

`switch_wells` (ff_hot) holds `pc` at VDD through S5 with T1 at 0 V, T2 at 0.25 VDD and T3 at 0.5 VDD, and reads each device's body current from the model (the `ibe` output of the PSP instance). On the resized bank the largest well current is 0.11 nA (S4), and every nMOS body current is below 5 pA. The bank's supply current in this state is 92 nA (197 nA before resizing), which is channel leakage from `pc` through the open gates into the low tanks.

# Crossing corners

The runs below were made on the design before S2 and S4 were narrowed and the tanks were drawn.
The resized switches and drivers were run again at X2 and X3 with their shortest benches
(doc/energy.md, Crossings), and nothing stopped working there.

The sign-off corners pair slow devices with slow passives, a low supply and cold (ss_cold), and
fast devices with fast passives, a high supply and heat (ff_hot). The specification's ranges
(1.08 to 1.32 V on both `vdd` and `vlogic`, -20 to 85 C) also allow the crossings below, so we ran
each block's shortest bench once at each of them, outside CI. Every figure in this note comes from
the schematic (`--schematic`, so the drawn core is not used), with the kit's models.

| Crossing | Devices | `vdd` | `vlogic` | Temperature | res, cap | Run as |
|---|---|---|---|---|---|---|
| X1 slow and cold | ss | 1.08 V | 1.08 V | -20 C | wcs | corner `ss_cold` |
| X2 fast and hot at low supply | ff | 1.08 V | 1.08 V | 85 C | bcs | `ff_hot` with `--at vdd=1.08 --at vlogic=1.08` |
| X3 slow devices, fast passives | ss | 1.08 V | 1.08 V | -20 C | bcs | corner `x3_ss_pfast` |
| X4 fast devices, slow passives | ff | 1.32 V | 1.32 V | 85 C | wcs | corner `x4_ff_pslow` |
| X5 `vlogic` below `vdd` | ff | 1.32 V | 1.27 V | 85 C | bcs | `ff_hot` with `--at vlogic=1.27` |

X3 and X4 are not corners of `signoff/pclk.toml`. They were run through a working configuration
that includes `signoff/pclk.toml` and adds two corners, copies of ss_cold and ff_hot with `res` and
`cap` swapped and `hbt` kept. `load_gate` and `switch_wells` have no `vlogic` net, so at X2 they
were run with `--at vdd=1.08` alone. The runs were:

    signoff sim CONFIG BENCH --corner CORNER [--at NAME=VALUE ...] --schematic -j 1 --out build/signoff/NAME

with CONFIG `signoff/pclk.toml` for X1, X2 and X5 and the working configuration for X3 and X4.

## Block benches

The limit or target of each figure is given in the first row. Targets come from the architecture's
budgets (dead time, preset, tap shift, switch resistance and settling) and from the
specification's rows (PFAL outputs).

### driver_dead

| Crossing | `dead_min_ns` | `dead_max_ns` | `leak_hold_na` | `leak_wait_na` | `drive_energy_pj` |
|---|---|---|---|---|---|
| Limit or target | at least 0.3 | at most 2 | | | 1.33 (ff_hot budget) |
| X1 | 0.673 | 1.171 | 1.9 | 2.4 | 0.71 |
| X2 | 0.624 | 1.121 | 26.2 | 23.2 | 0.82 |
| X3 | 0.673 | 1.171 | 1.9 | 2.4 | 0.71 |
| X4 | 0.471 | 0.869 | 33.1 | 28.5 | 1.30 |
| X5 | 0.492 | 0.911 | 40.9 | 36.3 | 1.30 |

At X5 the enables swing to 1.27 V only, so the drivers' first stages leak more (41 nA in hold
against 33 nA at ff_hot) and the dead times move by about 20 ps. Both stay well inside their
limits.

A mismatch run of 30 samples at ff_hot (`signoff sim signoff/pclk.toml driver_dead --corner
ff_hot --samples 30 --schematic -j 1`, which draws the kit's ff mismatch models with fixed seeds)
read `dead_min_ns` from 0.448 to 0.483 ns, mean 0.469 ns and standard deviation 0.008 ns. The
smallest, 0.448 ns at the S3 to S4 transition (sample 18), meets the 0.3 ns limit. The largest
`dead_max_ns` over the samples was 0.888 ns. On the resized drivers the same run reads 0.413 to
0.449 ns (doc/blocks/switch.md).

### precharge

Errors are fractions of VDD at 1.9 us after `pre` rises (`err_max` from empty tanks, `err_max_vdd`
from full tanks) and tap shifts are taken with no tanks.

| Crossing | `err_max` | `err_max_vdd` | `tap_err_max` | `tau_fit_ns` | `idd_sleep_na` |
|---|---|---|---|---|---|
| Limit or target | 0.002 | 0.002 | 0.001 | at most 300 | |
| X1 | 0.00036 | 0.00059 | 0.00048 | 210 | 0.01 |
| X2 | 0.00154 | 0.00154 | 0.00154 | 142 | 22.4 |
| X3 | 0.00135 | 0.00136 | 0.00136 | 143 | 0.01 |
| X4 | 0.00042 | 0.00053 | 0.00047 | 207 | 23.6 |

The tap shift misses at X2 and X3, both at tap 1 (+0.00154 and +0.00136 VDD). The end segments are
shortened by the switches' typical resistance (79 ohm for the footer), which suits passives and
switches that move together. At X2 and X3 the rppd segments are at bcs (2595 and 2553 ohm) while
the footer is weak (100 ohm at ff and 1.08 V, 94 ohm at ss and -20 C), so the footer's excess is no
longer matched. The preset itself still ends within 0.0016 VDD of its level, far from the 0.005 VDD
that would use up the start-up margin, and the `cycle` bench at X2 meets the start-up and wake
rows (below).

### load_gate

| Crossing | `errors` | `high_min_vdd` |
|---|---|---|
| Limit | 0 | at least 0.85 |
| X1 | 0 | 0.9942 |
| X2 | 0 | 0.9953 |
| X3 | 0 | 0.9952 |
| X4 | 0 | 0.9943 |

### switch_wells

Currents are in nA: the largest pMOS well current, the largest nMOS body current and the bank's
supply current, with `pc` held at VDD through S5 and the tanks low.

| Crossing | well, nA | body, nA | `vdd_current`, nA |
|---|---|---|---|
| Target | leakage only, no forward bias | leakage only | |
| X1 | 0.000016 | 0.000005 | 0.021 |
| X2 | 0.21 | 0.0024 | 174 |
| X3 | 0.000016 | 0.000005 | 0.022 |
| X4 | 0.25 | 0.0044 | 196 |

No junction is forward-biased at any crossing. The supply current at X2 and X4 is channel leakage
from `pc` into the low tanks, as at ff_hot.

### switch_ron

The bench is the steady-state version of `bench/switch_ron.sp` at commit 960ba27, unchanged in
the checkout when it ran. Resistances are in ohm, and each figure is the worse of the evaluate
and recover steps.

| Crossing | `ron_s2` | `ron_s3` | `ron_s4` | `settle_s2` | `settle_s3` | `settle_s4` | `tau_s5_ns` | `pc_hold_vdd` |
|---|---|---|---|---|---|---|---|---|
| Target | at most 390 | at most 640 | at most 390 | at least 0.999 | at least 0.985 | at least 0.999 | at most 20 | at least 0.9 |
| X1 | 358 | 803 | 386 | 0.99998 | 0.99162 | 0.99999 | 8.92 | 0.981 |
| X2 | 218 | 378 | 256 | 0.99998 | 0.99997 | 0.99999 | 5.00 | 0.998 |
| X3 | 384 | 837 | 429 | 0.99998 | 0.99750 | 0.99999 | 7.19 | 0.990 |
| X4 | 142 | 253 | 163 | 0.99999 | 0.99998 | 0.99999 | 4.79 | 0.998 |

The mean on-resistance of S3 is over its 640 ohm budget at X1 and X3, and that of S4 over 390 ohm
at X3. The budgets were set for the settling that the plateau recursion assumes, and every
settling figure still meets its own (S3 at 0.9916 at X1). The `cycle` bench at ss_cold reads a
plateau of 0.0561 VDD against the 0.06 limit.

## Whole macro

`cycle` ran at X2, X5 and X4. X4 was chosen over X3 before `switch_ron` had run, because the
other block benches at X3 read as at ss_cold apart from the precharge tap shift, while X4 joins
ff_hot's leakage (the wake row) with the largest load and tanks. `switch_ron` then showed S3 and S4
slightly slower at X3 than at ss_cold, so `cycle` at X3 is still worth a run and was not made. The bench was `bench/cycle.sp` with its pulse-counted clock and KLU, which the committed deck has since dropped (doc/cpu.md), and
`sleep_na` is the mean `vdd` current between 10 us after period 30 and 1 us before the second wake.

| Crossing | `energy_pct` | `plateau_err_vdd` | `startup_err_pct` | `wake_err_pct` | `errors` | `high_min_vdd` | `steady_rem_pct` | `sleep_na` | CPU, s a period |
|---|---|---|---|---|---|---|---|---|---|
| Limit | at most 45 | at most 0.06 | at most 5 | at most 10 | 0 | at least 0.85 | at most 0.05 | | at most 15 |
| X2 | 38.05 | 0.0585 | 3.49 | 5.50 | 0 | 0.9984 | 0.041 | 59.8 | 31.5 |
| X4 | 36.91 | 0.0575 | 3.68 | 5.62 | 0 | 0.9987 | 0.038 | 68.4 | 33.5 |
| X5 | 38.37 | 0.0586 | 3.48 | 5.36 | 0 | 0.9996 | 0.034 | 76.7 | 33.7 |

Every row of the specification holds at the three crossings. At X2 the tank presets end up to
0.0012 VDD off their levels (`tank3_err_vdd`), which follows the precharge tap shift above, and the
start-up and wake rows still meet their limits with wide margin. `sleep_na` is highest at X5
(76.7 nA), where the enables from the sequencer swing only to 1.27 V and the drivers' inputs leak
more.

## Misses

- Precharge tap shift at X2 (+0.00154 VDD) and X3 (+0.00136 VDD), over the 0.001 VDD budget.
  Shortest bench: `precharge`. The block was not changed.
- Mean on-resistance of S3 at X1 (803 ohm) and X3 (837 ohm) against 640 ohm, and of S4 at X3
  (429 ohm) against 390 ohm. Shortest bench: `switch_ron`. Settling meets its targets there.
- CPU time of `cycle`: 31.5, 33.5 and 33.7 s a period at X2, X4 and X5, over the 15 s budget of
  that time. The budget is now the whole clean-clone CI run (doc/cpu.md).

No block stopped working at any crossing.

## Charger model and cycle on the extracted core

After the model and the faster `cycle` deck landed, the `model` bench ran at X2 to X5 and `cycle`
at X3, both on the extracted core, with the working configuration above:

    signoff sim CONFIG model --corner CORNER [--at NAME=VALUE ...] --out build/signoff/NAME
    signoff sim CONFIG cycle --corner x3_ss_pfast --samples 0 --out build/signoff/NAME

| Crossing | model `error_pct` | model `fit_rem_pct` |
|---|---|---|
| Limit | at most 10 | at most 1 |
| X2 | 0.074 | 0.023 |
| X3 | 0.602 | 0.0016 |
| X4 | 0.052 | 0.016 |
| X5 | 0.047 | 0.021 |

`cycle` at X3 read 36.72% of energy, a worst plateau end of 0.05611 VDD, 3.81% at start-up, 6.06%
after wake, no pattern error, 0.9922 VDD for the lowest high PFAL output, 0.038% of remaining
error and 0.10 nA of sleep current, at 15.7 s of CPU a period.

## Drawn tanks at X2 and X3

With the tanks drawn into the leaf and the narrower switches (merge commit d88fe38), the shortest
benches that read the tanks ran once at X2 and X3 on the extracted leaf, on 2026-12-23:

    signoff sim signoff/pclk.toml model_blocks --corner ff_hot --at vdd=1.08 --at vlogic=1.08 --out build/signoff/x2_mb
    signoff sim signoff/pclk_core.toml core --corner ff_hot --at vdd=1.08 --at vlogic=1.08 --out build/signoff/x2_core
    signoff sim CONFIG model_blocks --corner x3_ss_pfast --out build/signoff/x3_mb
    signoff sim CONFIG core --corner x3_ss_pfast --out build/signoff/x3_core

CONFIG is a working configuration that includes `signoff/pclk.toml` or `signoff/pclk_core.toml`
and adds the corner `x3_ss_pfast` of the table above.

| Crossing | `core` plateau, / VDD | model plateau, / VDD | tanks, pF | `tank_err_pct` | model energy, % |
|---|---|---|---|---|---|
| Limit | at most 0.06 | at most 0.06 | | at most 3 | |
| X2 | 0.05621 | 0.05300 | 29.80 to 29.87 | 0.56 | 36.00 |
| X3 | 0.05424 | 0.05315 | 29.79 to 29.86 | 0.53 | 35.09 |

Every row that these benches feed is met at both crossings. At X3 the tanks and CL are at cap
bcs while the switches are slow, and the plateau stays close to its ss_cold value.

# CPU time of the cycle bench

The `cycle` bench simulates 43.4 clocked power-clock periods and a 100 us power-down in one ngspice run. Its CPU time is bounded only as part of the whole clean-clone `.ci/run`, which must take at most 180 CPU-minutes (user and system). A budget in seconds a period would pass or fail by machine, because the same deck costs more than twice as much on one host as on another (see Hosts). The figures below are ngspice's own user and system time, printed by `scripts/ngspice_cpu.py` as `cpu_s_per_period`. Unless a host is named, they were read on the 8-core development machine with other simulations running beside them, which inflates CPU time by up to about a third, so only runs made side by side compare closely. Time points and Newton iterations do not depend on the load, and we count them where CPU figures disagree.

## Hosts

The deck was the same in every run of this table (attempt 5 below). A host's facts are given where they were recorded.

| Host | `nproc` | `lscpu` model name | Run | Load | cycle, s a period | Whole `.ci/run`, CPU-minutes |
|---|---|---|---|---|---|---|
| review machine | not recorded | not recorded | clean-clone `.ci/run` of f00fca7 | as in CI | 6.8 to 7.9 | not recorded |
| development machine | 8 | not recorded | clean-clone `.ci/run` of b06e3f5, 2026-12-23 | eight `cycle` runs | 17.4 to 19.8 (17.5, 17.4 and 19.8 at tt, ss_cold and ff_hot) | 125 |
| development machine | 8 | not recorded | clean-clone `.ci/run` of 4be8617, 2026-12-23 | eight `cycle` runs | not read | 123 |
| host of the `signoff sim` runs of this row, 2026-12-23 | 8 | AMD EPYC | `signoff sim signoff/pclk.toml cycle --corner CORNER --samples 0` on the deck of f00fca7 | one or two runs of ours beside other simulations, load average 1 to 6 | 6.60, 6.23 and 7.36 at tt, ss_cold and ff_hot | not run |
| development machine | 8 | AMD EPYC | clean-clone `.ci/run` of 72c5ec1 (drawn tanks, narrower switches), 2026-12-23 | eight `cycle` runs | 7.26 to 8.76 (7.79, 7.26 and 8.76 at tt, ss_cold and ff_hot, 7.71 to 8.04 in the five mismatch samples) | 56.6 (10.9 minutes of wall time) |

Both CI runs with a recorded total stay inside the 180 CPU-minutes. On the development machine the eight `cycle` runs of CI (three corners and five mismatch samples) take about 105 of the 125 CPU-minutes, at 43.4 periods each.

## Where the time goes

We ran shortened copies of the deck (the first 6.5 us at tt) with parts removed or replaced, and counted the time points of whole runs.

- Device evaluation is about 91% of the CPU (144 of 158 s in one short run). The six sg13g2_dfrbp_1 output flip-flops are 216 of the roughly 330 transistors.
- At the 1 ns step limit a 25 ns clock cycle took about 107 time points, 38 of them in the nanosecond after the rising edge and 28 around the falling edge. These clusters follow the breakpoints of the clock and of the sequencer's bridges, and the flip-flops switching. Since attempt 5 a cycle takes about 55 points, 25 of them in the 2 ns after the rising edge and 16 around the falling edge.
- The power-down took 162k of the 233k time points of a whole run while the masked clock source set breakpoints every 12.5 ns. With counted pulse sources it still took 101.5k of 170k at tt, because `tran 1n` caps the step at 1 ns. Since attempt 5 it takes about 1k.

## Supply charge

The energy of a period is VDD times the charge drawn from `vdd` in that period, and the sleep current is the charge of the power-down window over its length. The deck feeds the current of `vsup` through a current-controlled current source into a 1 F capacitor (`fqvdd`, `cqvdd`), so the simulator integrates it with its own method and step, and the charge is the one it moved. The load replica's charge (`qcl`) is integrated the same way. Both integrators are held at zero for the operating point by `.ic`, and `pclk/measure.py` fails a record whose charge vectors are missing or do not start at zero.

Until attempt 4 the energy was a trapezoidal sum over the saved samples of `i(vsup)`. Gear's currents do not add up that way when the step changes from one point to the next, and the sum read low: by 0.25% at tt at the 1 ns step limit (36.361% against 36.453% from the charge of the same circuit), by 0.59% at ff_hot (38.13% against 38.355%), and by 1.2% at a 5 ns limit on a short run. That is the error which rejected attempt 3. The charge does not move with the step: at tt it gives 36.452% to 36.455% for every limit from 1 to 100 ns.

## Attempts

| Attempt | Change | CPU, s a period | Result |
|---|---|---|---|
| Reference | the deck as it was, on the widened S3 | 42.2 (tt) | energy 36.403%, plateau 0.05630 VDD |
| 1 | clock and PFAL trapezoid as counted pulses, KLU, `xtrtol=7` | 25.6 / 24.1 / 26.5 (tt / ss_cold / ff_hot) | figures as the reference, but "timestep too small" at X2 (4.34 us) and X5 (8.51 us), so rejected |
| 2 | counted pulses and KLU | 32.6 (tt), 31.5 to 33.7 at X2, X4 and X5 on the schematic; 34.4 (tt) and 35.3 (ff_hot) on the extracted core | energy 36.407%, plateau 0.05630 VDD at tt; rejected because at ss_cold on the extracted core KLU found the operating point singular at `g1` and the transient operating point had not finished after 50 minutes |
| 3 | a 5 ns step limit on top of 1 or 2 | about 8.6 on the short run | energy 0.8 to 0.95% low, all of it in the S5 step; rejected (the trapezoidal sum, see Supply charge) |
| 4 | counted pulses alone | 36.5 / 37.1 / 38.7 (tt / ss_cold / ff_hot) on the extracted core, eight runs at once in CI | replaced by 5 |
| 5 | supply and load charge integrated in the deck, a 100 ns step limit, a step under 3 ns while the clock runs, trtol 3 | 17.5 / 17.4 / 19.8 (tt / ss_cold / ff_hot) on the extracted core, eight runs at once in the clean-clone CI run of b06e3f5 (17.7 to 18.6 in the five mismatch samples); 17.0 / 16.0 / 18.5 three at once | kept; every figure within the bounds below and no "timestep too small" at X2 and X5 |
| 6 | attempt 5 with trtol 5 | 12.1 / 11.5 / 15.4 (tt / ss_cold / ff_hot) on the extracted core, three runs at once; 12.5 at X2 and 16.8 at X5 beside the eight cycle runs of a CI run | every figure within the bounds below, but not yet through a CI run and still over the budget at ff_hot; the next candidate |

The reference and attempts 1 and 2 on the schematic core were run with `signoff sim signoff/pclk.toml cycle --corner CORNER --samples 0 --schematic` (the reference through a working configuration with the deck as it was). The extracted-core figures of attempts 2 and 4 come from clean-clone `.ci/run` runs.

## Attempt 5

We judged each variant on the extracted core against the 1 ns deck, with these bounds: energy 0.05 percentage points, worst plateau end 0.0002 VDD, start-up and wake 0.1 percentage points, sleep current 5%, no pattern errors, lowest high output 0.002 VDD, and `steady_rem_pct` under 0.05. The energy is compared with the 1 ns deck read from its charge, since the trapezoidal sum of attempt 4 read low.

The deck makes three changes to the time step.

- `tran 1n 118950n 0 100n` lets the step grow to 100 ns. Between clock edges the breakpoints and truncation error keep it under about 6 ns, so the limit acts mostly in the power-down.
- A 40 MHz sine on a 1 pF capacitor (`bpace`, `cpace`) keeps the step under 3 ns while the clock runs, by its truncation error. It is switched off at its zero crossings, at the ends of the clock's two bursts, so the power-down keeps its long steps. It adds about 12% to the time points.
- `set xtrtol=3`. ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE devices, and `xtrtol` overrides that. 7 stopped at X2 and X5 in attempt 1, while 3 and 5 ran through both crossings. 5 (attempt 6) takes 17% fewer time points than 3 at ss_cold, and 16% fewer Newton iterations on a short run at tt.

At tt every step limit kept the figures.

| Variant at tt | CPU, s a period | energy, % | plateau, VDD | start-up, % | wake, % | sleep, nA | high_min, VDD |
|---|---|---|---|---|---|---|---|
| deck of attempt 4, trapezoidal sum | 37.8 | 36.361 | 0.055928 | 3.867 | 6.028 | 1.444 | 0.9964 |
| charge, 1 ns | 32.3 | 36.453 | 0.055929 | 3.870 | 6.022 | 1.445 | 0.9964 |
| charge, 2 ns | 28.5 | 36.452 | 0.055929 | 3.874 | 6.024 | 1.445 | 0.9967 |
| charge, 5 ns | 22.9 | 36.453 | 0.055931 | 3.873 | 6.023 | 1.444 | 0.9975 |
| charge, 10 ns | 18.0 | 36.453 | 0.055932 | 3.869 | 6.021 | 1.445 | 0.9975 |
| charge, 10 ns, trtol 3 | 15.0 | 36.455 | 0.055935 | 3.875 | 6.020 | 1.446 | 0.9979 |
| charge, 100 ns, trtol 3 | 11.9 | 36.455 | 0.055935 | 3.875 | 6.020 | 1.446 | 0.9979 |
| charge, 100 ns, under 3 ns while clocked, trtol 3 | 17.0 | 36.453 | 0.055928 | 3.875 | 6.026 | 1.446 | 0.9967 |
| charge, 100 ns, under 3 ns while clocked, trtol 5 | 12.1 | 36.446 | 0.055927 | 3.862 | 6.020 | 1.444 | 0.9970 |

At ss_cold the plateau moved. With steps of up to 6 ns between clock edges the tanks settled up to 0.8 mV away from the 1 ns run, and the worst plateau end read 0.00024 VDD low for every limit from 5 to 100 ns, at trtol 1 and 3. A 2 ns limit kept it but spends 50k time points in the power-down, hence the limit that acts only while the clock runs.

| Variant at ss_cold | CPU, s a period | energy, % | plateau, VDD | start-up, % | wake, % | sleep, nA | high_min, VDD |
|---|---|---|---|---|---|---|---|
| deck of attempt 4, trapezoidal sum | 31.8 | 35.569 | 0.055949 | 3.793 | 5.983 | 0.176 | 0.9829 |
| charge, 1 ns | 38.6 | 35.598 | 0.055948 | 3.784 | 5.980 | 0.102 | 0.9829 |
| charge, 2 ns, trtol 3 | 22.3 | 35.584 | 0.055871 | 3.799 | 6.003 | 0.102 | 0.9833 |
| charge, 5 ns, trtol 3 | 16.9 | 35.568 | 0.055705 | 3.833 | 6.062 | 0.102 | 0.9841 |
| charge, 100 ns, trtol 1 | 21.2 | 35.569 | 0.055670 | 3.844 | 6.067 | 0.102 | 0.9840 |
| charge, 100 ns, trtol 3 | 14.5 | 35.568 | 0.055705 | 3.833 | 6.061 | 0.102 | 0.9841 |
| charge, 100 ns, under 3 ns while clocked, trtol 3 | 16.0 | 35.585 | 0.055870 | 3.798 | 6.003 | 0.102 | 0.9834 |
| charge, 100 ns, under 3 ns while clocked, trtol 5 | 12.3 | 35.576 | 0.055820 | 3.807 | 6.024 | 0.102 | 0.9834 |

The sleep current at ss_cold fell from 0.176 to 0.102 nA with the integrators alone, at the 1 ns step. The deck of attempt 4 found its operating point at ss_cold only after dynamic gmin, true gmin and source stepping had failed. ngspice's source stepping ends by setting the conductance from every node to ground to gmin (1e-12 S) instead of removing it, and that conductance stayed through the whole transient. With the integrators the operating point converges by dynamic gmin stepping, which removes it. A short run of the new deck with `.option gshunt=1e-12` read 0.177 nA from `vdd` at the operating point against 0.108 nA without, so the 0.18 nA of attempt 4 at ss_cold was mostly that conductance. The operating points at tt and ff_hot came from dynamic gmin stepping in both decks.

The kept deck is the row "under 3 ns while clocked, trtol 3" of both tables (attempt 5), and their last row is attempt 6. In the clean-clone CI run of b06e3f5 the kept deck read 36.453 / 35.585 / 38.363% of energy, worst plateau ends of 0.055928 / 0.055870 / 0.058008 VDD, 3.875 / 3.798 / 3.517% at start-up and 6.026 / 6.003 / 5.441% after wake at tt, ss_cold and ff_hot. Run beside CI, it read 38.028% and 0.057997 VDD at X2 (16.8 s a period) and 38.391% and 0.058007 VDD at X5 (18.8 s). Attempt 6 read at the corners and crossings:

| Attempt 6 | CPU, s a period | energy, % | plateau, VDD | start-up, % | wake, % | sleep, nA | errors | high_min, VDD |
|---|---|---|---|---|---|---|---|---|
| tt | 12.1 | 36.446 | 0.055927 | 3.862 | 6.020 | 1.444 | 0 | 0.9970 |
| ss_cold | 11.5 | 35.576 | 0.055820 | 3.807 | 6.024 | 0.102 | 0 | 0.9834 |
| ff_hot | 15.4 | 38.361 | 0.058007 | 3.525 | 5.475 | 68.1 | 0 | 0.9998 |
| X2 (ff, 1.08 V, 85 C) | 12.5 | 38.030 | 0.057997 | 3.504 | 5.560 | 59.5 | 0 | 0.9987 |
| X5 (ff, `vlogic` 1.27 V) | 16.8 | 38.404 | 0.058005 | 3.520 | 5.462 | 75.9 | 0 | 0.9998 |

At ff_hot the 1 ns deck read from its charge gives 38.355%, plateau 0.05801 VDD, start-up 3.512%, wake 5.444%, 68.1 nA and 0.9996 VDD.

The runs were made with

    signoff sim signoff/pclk.toml cycle --corner CORNER --samples 0 -j 1 --out build/signoff/NAME
    signoff sim signoff/pclk.toml cycle --corner ff_hot --at vdd=1.08 --at vlogic=1.08 --samples 0 -j 1 --out build/signoff/NAME
    signoff sim signoff/pclk.toml cycle --corner ff_hot --at vlogic=1.27 --at vdd=1.32 --samples 0 -j 1 --out build/signoff/NAME

and the variants through a working configuration that includes `signoff/pclk.toml` and adds a bench for each copy of the deck. The five mismatch samples of attempt 6 at tt (`--samples 5 -j 3`) ran three at a time beside other work and read 14.7 to 15.7 s a period, energies of 36.43% to 36.45% and worst plateau ends of 0.05591 to 0.05595 VDD, and none stopped. Those of attempt 5 ran in the CI run. The three corners ran side by side on an otherwise quiet machine. X2, X5 and the trtol 5 row at ss_cold ran beside the eight cycle runs of a CI run.

The committed deck is attempt 5, which halves the cost. Attempt 6 (trtol 5) would save about another quarter, but it has not been through a CI run, and the whole CI run is inside its budget without it. What remains is at the clock edges: about 40 of the 55 points of a cycle sit in the breakpoint clusters of the clock and of the sequencer's bridges, where the flip-flops switch. A clock drawn as a smooth wave by a B-source, which sets no breakpoints, stopped with "timestep too small" at 2.9 us on a short run at tt, so it was dropped.

## 8-step variant

The clean-clone `.ci/run` of commit e0f4fad (2026-12-23, empty HOME, the 8-core AMD EPYC development host, with one `make variants` run beside it for its first five minutes) exited 0 in 31.2 minutes of wall time and 121.2 CPU-minutes (user 7185 s, system 86 s), with SIGNOFF PASS for `pclk_core`, `pclk` and `pclk8`. The run of 72c5ec1 without the variant took 56.6 CPU-minutes, so the variant's configuration, its sequencer flow and its tests add about 65 CPU-minutes, inside the 75 allowed.

| Bench of `pclk8` in that run | tt | ss_cold | ff_hot |
|---|---|---|---|
| `cycle8`, CPU s (s a period, 37.2 periods) | 753.6 (20.26) | 736.9 (19.81) | 1055.8 (28.38) |

`cycle8` is the variant's largest cost, about 42 of its CPU-minutes. The five `core8` mismatch samples took 80 to 86 s each and `model8` about 3 minutes a corner in `signoff sim` runs of the same day. In the same CI run the 4-step's `cycle` read 9.6 s a period at tt.

## Sign-off side by side

`make signoff`, and so `make check` and CI, starts `signoff run` on every configuration at once. `SIGNOFF_RUNS` in the Makefile gives each its share of the 8 cores as `-j`, and the shares add up to 8:

| Entry of `SIGNOFF_RUNS` | Cores |
|---|---|
| `pclk_core` | 1 |
| `pclk` | 3 |
| `pclk8` | 4 |

Configurations joined by `+` in one entry run one after another on its share, which suits a second small drawn configuration beside `pclk_core`. Each run keeps its own build/signoff/NAME and writes its output to build/signoff/NAME.log, and the logs are printed whole, in the order of the list, once every run has ended. The target fails if any run exits non-zero. The flows and the layout are built before the runs start.

signoff starts a configuration's runs in the order of its rows, one core each, and plants the faults only after every other check has ended, each fault on the configuration's cores divided by the number of faults. A configuration's wall time is therefore its runs packed onto its share, followed by its faults.

### Bench times

We ran each configuration alone with `-j 3` on commit ee231ab (the variant with transmission gates, schematic), one after another, under `/usr/bin/time -v`, on the development host (`nproc` 8, `lscpu` model name "AMD EPYC") on 2026-12-24, with other simulations beside them (load average 4 to 7). The minutes of each run come from the file times of its folder.

| Configuration | Bench | Runs | Minutes each |
|---|---|---|---|
| `pclk_core` | `core` | tt, ss_cold, ff_hot | 0.81, 0.78, 0.85 |
| | DRC, LVS and extraction | one each | under 0.1 |
| | faults | three | 2.4 in all |
| `pclk` | `cycle` | three corners, five mismatch samples | 4.84 to 5.68 |
| | `model` | three corners | 0.66 to 0.70 |
| | `model_blocks` | three corners | 0.18 to 0.19 |
| | sequencer checks | three | under 0.02 |
| | faults | three | 0.6 in all |
| `pclk8` | `cycle8` | tt, ss_cold, ff_hot | 14.44, 13.67, 19.05 |
| | `core8` | five mismatch samples | 1.11 to 1.17 |
| | `model8` | three corners | 1.81 to 1.98 |
| | `model8_blocks` | three corners | 0.44 to 0.51 |
| | sequencer checks | three | under 0.02 |
| | faults | two | 1.4 in all |

| Configuration | Wall time at `-j 3`, minutes | CPU-minutes |
|---|---|---|
| `pclk_core` | 3.3 | 5.1 |
| `pclk` | 16.6 | 46.0 |
| `pclk8` | 22.3 | 60.8 |

The `cycle` runs cost 289 to 339 s of CPU (6.7 to 7.8 s a period), and `cycle8` 848.1, 804.2 and 1125.4 s (22.8, 21.6 and 30.3 s a period). All three ended SIGNOFF PASS.

### Shares

- `pclk8` is bound by `cycle8` at ff_hot, 19.05 minutes, and then its faults. With 4 cores the three `cycle8` runs start at once and the fourth core takes the other 14 runs, about 13 minutes, beside them, so it ends in about 20.5 minutes. More cores do not shorten it, and 3 took 22.3.
- `pclk` is bound by its eight `cycle` runs of about 5.3 minutes: three rounds on 3 cores (16.6 minutes), two on 4 (about 12), four on 2 (about 23).
- `pclk_core` needs about 5 CPU-minutes, and on one core `make signoff SIGNOFF_RUNS=pclk_core:1` ended it in 5.0 minutes with SIGNOFF PASS (commit c4cc612, same host).

Packing the runs above in order onto every split of the 8 cores, pclk_core 1, pclk 3 and pclk8 4 ends first, at about 20.5 minutes. The next splits end at about 23 minutes: (1, 2, 5) and (2, 2, 4), bound by `pclk`, and (1, 4, 3), bound by `pclk8`.

### Expected wall time

In the builds used here the two sequencer flows took about a minute each by their logs' file times, `make layout` 3 s, and the Python tests 45 s. With the sign-off at about 20.5 minutes, a clean-clone `.ci/run` should take about 24 minutes of wall time, and the three configurations about 112 CPU-minutes, within the 180 allowed. The clean-clone runs that followed are recorded under "Drawn variant leaf" below. That leaves about 6 minutes to 30, and every minute that the extracted variant leaf adds to `cycle8` at ff_hot adds one to the run. A configuration of that leaf can join `pclk_core` on its core (`pclk_core+pclk8_core:1`) as long as both end within `pclk8`'s chain.

## 8-step whole-macro bench kept whole

We planned to split `cycle8` into a start-up and pattern bench and a power-down and wake bench, which would reach a steady period of its own ten periods after the preset. The split needs the energy to converge within those periods, with the fit's remaining error under 0.05%. At tt and ss_cold it does, but at ff_hot the energy rises for six periods after the preset and then falls by about 0.14% over the next twenty, so with the steady period anywhere from the 9th to the 25th the fit finds no convergence. Either part would then need nearly the whole start-up, and the longest bench would stay about as long. `cycle8` therefore stays one bench, as the note in "Design failures" records.

The records below come from `signoff sim signoff/pclk8.toml cycle8 --corner CORNER --samples 0` at the three corners side by side on the design of commit 1e7cf37 (schematic, transmission gates), which cost 793.9, 777.9 and 1133.2 s of CPU (21.34, 20.91 and 30.46 s a period), 13.3 minutes of wall time at tt and 19 at ff_hot. Their whole-bench figures equal those of the datasheet: 28.133, 26.931 and 31.350% of energy, wake 0.500, 0.394 and 0.168%. The period after wake reads within 0.04 percentage points of the first period after reset at every corner, since the preset sets the same levels both times. The tables below were computed from those records with the period energies and the geometric fit of the measurement module, with the steady period moved.

The energy of each period against the 30th, in %:

| Period | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | -0.492 | -0.358 | -0.151 |
| 3 | -0.174 | -0.132 | +0.137 |
| 5 | -0.054 | -0.038 | +0.170 |
| 7 | -0.012 | -0.014 | +0.163 |
| 10 | +0.018 | +0.014 | +0.113 |
| 15 | +0.008 | +0.004 | +0.060 |
| 20 | +0.012 | +0.006 | +0.024 |
| 25 | +0.015 | +0.007 | +0.031 |
| 29 | +0.017 | +0.010 | +0.028 |
| 31, after wake | -0.500 | -0.394 | -0.168 |

The remaining error that the fit from the third period leaves, in %, with the steady period moved:

| Steady period | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 | 0.0084 | 0.0052 | not converged |
| 15 to 25 | under 0.0005 | under 0.0004 | not converged |
| 26 | under 0.0001 | under 0.0001 | 0.0595 |
| 27 | under 0.0001 | under 0.0001 | 0.0464 |
| 30 | under 0.0001 | under 0.0001 | 0.0333 |

## Drawn variant leaf

The clean-clone `.ci/run` of 7fa56e9 (2026-12-24, empty HOME, the 8-core AMD EPYC development host, `nproc` 8, with a few short `signoff sim` runs beside it for its last 15 minutes) exited 0 with SIGNOFF PASS for `pclk_core`, `pclk8_core`, `pclk` and `pclk8`, but took 43.9 minutes of wall time and 166.1 CPU-minutes (user 9868 s, system 94 s). The tools and tests took 3.6 minutes before the sign-off started. `pclk8`'s rows took 38.8 minutes, all of it `cycle8` at ff_hot on the extracted leaf, which cost twice its schematic time.

| `cycle8` in that run, Sparse | tt | ss_cold | ff_hot |
|---|---|---|---|
| CPU s (s a period, 37.2 periods) | 1115.8 (29.99) | 1182.5 (31.79) | about 2329 (62.6), by the run's file times |

We ran the first 6 us of the deck at ff_hot with ngspice's `rusage` (`exp` copies of the deck through a working configuration, not committed). The extracted leaf took the same time points and iterations as the schematic, 16,440 against 16,877, and its matrix load grew from 142 to 162 s, but its factoring and solving grew from 16 to 208 s. The coupling capacitors of the extraction fill the matrix, and Sparse's ordering handles that badly. With `.option klu` the same run took the same 16,440 time points and 152 s against 379 s. At tt and ss_cold the 6 us run took 127 and 118 s with KLU, against 169 s for Sparse at tt.

The deck now runs on KLU. `signoff sim signoff/pclk8.toml cycle8 --corner CORNER --samples 0` on commit bbb6a25, three corners side by side on an otherwise quiet host, gave every figure of the CI run to its printed digits (energy 25.9073, 25.1155 and 28.3205%, worst plateau end 0.0712093, 0.0721272 and 0.0729903 VDD, wake 0.369911, 0.13803 and 0.275622%, start-up 0.036487, 0.002175 and 0.380307%, against 0.036488, 0.002189 and 0.380314% with Sparse):

| `cycle8`, KLU | tt | ss_cold | ff_hot |
|---|---|---|---|
| CPU s (s a period) | 717.2 (19.28) | 663.6 (17.84) | 894.7 (24.05) |
| Wall time, minutes | 12.0 | 11.1 | 14.9 |

The clean-clone `.ci/run` of 65ba420 (2026-12-24, empty HOME, the same host, nothing else running) exited 0 with SIGNOFF PASS for all four configurations, in 21.1 minutes of wall time and 123.6 CPU-minutes (user 7337 s, system 80 s). Every figure equals that of the run of 7fa56e9 to five significant digits. The tools, flows, layout and tests took 3.0 minutes before the sign-off started.

| Configuration, share of the 8 cores | Wall time from the start of the sign-off, minutes |
|---|---|
| `pclk_core`, then `pclk8_core`, 1 core | 4.8, then 5.3 more |
| `pclk`, 3 cores | 18.0 |
| `pclk8`, 4 cores | 17.4 |

| Whole-macro bench in that run, CPU s (s a period) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `cycle8`, KLU, 37.2 periods | 715.7 (19.24) | 672.4 (18.08) | 941.4 (25.31) |
| `cycle`, 43.4 periods | 307.1 (7.08) | 286.2 (6.60) | 344.4 (7.94) |

`pclk` now bounds the run, with its eight `cycle` runs in three rounds on 3 cores.

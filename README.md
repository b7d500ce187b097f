# Power-clock macro

An energy-recovering power-clock generator for an adiabatic PFAL datapath on IHP SG13G2. It steps
the output `pc` from ground to VDD and back through three 33 pF tank capacitors held near VDD/4,
VDD/2 and 3·VDD/4, so the supply only delivers the last step of each swing (the tank-capacitor
stepwise charger of Svensson and Koller, in its 4-step form). The power-clock runs at 2.5 MHz from
a 40 MHz clock, one step per clock cycle, with a 10 pF load at 1.2 V.

```
            vdd ──S5 (pMOS)──┐
   T3 (33p) ──S4 (TG)────────┤
   T2 (33p) ──S3 (TG)────────┼── pc ── CL 10 pF + PFAL gate + load gate
   T1 (33p) ──S2 (TG)────────┤
            vss ──S1 (nMOS)──┘
   precharge ladder ──► T1 T2 T3     drivers ◄── sequencer ◄── clk, rst_n, wake
```

| Block | File |
|---|---|
| Switch bank | `ip/pclk_switch.spice` |
| Tanks | `ip/pclk_tanks.spice` |
| Drivers | `ip/pclk_driver.spice` |
| Precharge | `ip/pclk_precharge.spice` |
| Core, power half and macro | `ip/pclk_core.spice`, `ip/pclk_power.spice`, `ip/pclk_macro.spice` |
| Sequencer | `rtl/pclk_seq.sv`, mapped by Yosys onto sg13g2_stdcell |
| Bench load | `bench/pclk_load.spice` |
| Core layout | `layout/pclk_core.py`, drawing `layout/switch.py`, `layout/driver.py`, `layout/precharge.py` |

Block notes: `doc/blocks/`, with the drawn core in `doc/blocks/layout.md`. The design review's
findings and what covers each: `doc/design_review.rst`. Runs at the crossing corners and the
mismatch runs: `doc/crossings.md`. Design failures met on the way: `doc/failures.md`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V, switch bank, drivers and precharge |
| `vlogic` | supply | sequencer; the same supply as `vdd`, at most 50 mV apart |
| `vss` | supply | ground and substrate |
| `clk` | in | 40 MHz clock, held low while the macro sleeps |
| `rst_n` | in | reset, asserted asynchronously and released synchronously |
| `wake` | in | asynchronous request to run |
| `pc` | out | power-clock, 2.5 MHz, to a 10 pF PFAL load |
| `ready` | out | high while cycling |
| `phase1`, `phase0` | out | 00 evaluate, 01 hold, 10 recover, 11 wait |

`vlogic` is a pin of its own so that the sequencer's current can be kept out of the energy figures
and routed apart, but it must come from the supply of `vdd`. Every enable reaches the drivers at
the `vlogic` level, and the drivers' first stages leak when `vlogic` sits well below `vdd`: with
`vlogic` at 1.08 V and `vdd` at 1.32 V the drivers drew 1.24 uA with two enables high, against
0.038 uA with one supply. The 50 mV allowed covers the IR drop between the two pins.

## Results

First cut, every block on the schematic (no layout yet). Each figure comes from the `cycle` bench
(`bench/cycle.sp` with `pclk/measure.py`), run on 2026-12-22 as
`signoff sim signoff/pclk.toml cycle --corner CORNER --samples 0` (ss_cold and ff_hot through a
working configuration that only includes `signoff/pclk.toml`, so that the three ran at once), with
the sequencer's d_cosim stand-in described below. The figures were then read from those runs'
records by the committed `pclk/measure.py`, whose remaining-error estimate was changed after the
runs (doc/failures.md). `signoff run` in CI runs the same bench again at every corner; the last
clean-clone run (see Commands) printed the same figures.

A short mismatch run (`--samples 5` at tt, same day, same records read the same way) gave a worst
plateau end of 0.05625 VDD and energies of 36.96% to 36.99%.

| Row of the specification | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typ, energy | supply energy per period, % of CL·VDD² | at most 45 | 36.98 | 36.17 | 38.90 |
| energy_stretch (gates nothing) | same | at most 35 | 36.98 | 36.17 | 38.90 |
| power | supply power, uW | at most 30, tt only | 13.31 | (11.60) | (15.26) |
| plateau | worst plateau end, / VDD | at most 0.06 | 0.0562 | 0.0573 | 0.0579 |
| startup | fifth period off steady state, % | at most 5 | 3.73 | 3.40 | 3.44 |
| wake | first period after 100 us sleep, off steady state, % | at most 10 | 5.80 | 5.47 | 5.30 |
| pattern_typ, pfal_pattern | wrong PFAL outputs in the 16 vectors | 0 | 0 | 0 | 0 |
| pfal_high | lowest high PFAL output in hold, / VDD | at least 0.85 | 0.9963 | 0.9826 | 0.9996 |

The same runs print, for the design review: the estimated remaining steady-state error
(`steady_rem_pct`, above 0.05% of which the bench fails), 0.037%, 0.022% and 0.035% at tt,
ss_cold and ff_hot; each tank's error 2 us after a `wake` edge or at the end of the preset, at most 0.00052 VDD; the preset's end at 1.963 us after the `wake`
pin; and `pc` one step after S5 closes, at least 0.981 VDD. CL read from the load replica:
10.00, 11.00 and 9.00 pF at tt, ss_cold and ff_hot.

Not yet met or not yet built, each listed in `signoff/pending`: the layout (until it exists,
`signoff` judges energy, plateau and plateau_mismatch, which the specification sets on the
extracted core, on the schematic), the charger model, the sequencer's OpenROAD flow rows, the
planted faults, the crossing corners, the datasheet and the `cycle` bench's CPU budget. The block
benches (`switch_ron`, `switch_wells`, `s3_sweep`, `driver_dead`, `precharge`, `load_gate`,
`seq_tran`) feed no row, so `signoff run` does not run them; their figures in `doc/blocks/` come
from `signoff sim` runs named there.

## Sequencer in the benches

The sequencer's gate netlist (96 cells, 1328 transistors) on transistors costs 68.3 s of CPU a
power-clock period at tt, 68.7 s at ss_cold and 66.7 s at ff_hot (`seq_tran` bench, four periods,
run on 2026-12-22), against a budget of 15 s at the slowest corner. The whole-macro benches
therefore use the d_cosim fallback: the RTL's synchronisers, state and decode run in Icarus
Verilog through ngspice's d_cosim (`bench/seq/pclk_seq_cosim.sv`), and only the output cells stay
transistors (`bench/pclk_seq_cosim.spice`). The six output flip-flops that drive the core (`en1`
to `en5`, `pre`) are the kit's sg13g2_dfrbp_1, clocked by the analog `clk` with D and reset from
the model; `ready` and the phase leave through sg13g2_buf_1. The gate netlist itself is checked by
`seq_tran` on transistors and by `scripts/seq_sim.sh gates` in Icarus.

Even so, the `cycle` bench costs 20.4, 20.2 and 21.3 (tt, ss_cold, ff_hot) s of CPU a period (its whole run divided by the 43.4
clocked periods; `cpu_s_per_period` of the runs above), over the 15 s budget; this stands in
`signoff/pending`. Output flip-flops behind bridges alone cost about 6.7 s a period, but scattered
the enables by 200 ps at the analog time step and the period energy by up to 0.18% (doc/failures.md).

## Use in a system

`vlogic` and `vdd` are one rail, at most 50 mV apart at the macro's pins. The system releases
`clk` before it raises `wake`, and holds `clk` only while the macro sleeps.
After `wake` falls, `clk` must keep running for at least 24 cycles before it is held. The
sequencer reaches sleep within that time from every state: from precharge in at most four
cycles (or, when `wake` falls in the last two cycles of the preset or in the gap cycle after
it, at the end of the one period that then starts), and from cycling at the end of the current
period. A `clk` held sooner can leave `pre` high, and the precharge ladder on, through the whole
power-down.

## Tools

The sign-off tool `signoff` is required, with ngspice, Yosys (with `read_slang`), Icarus Verilog,
KLayout, Magic, Netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

## Commands

From the project's root, with the tools above on PATH and `$PDK_ROOT` set:

    make cycle      # builds the sequencer, runs the whole-macro bench at typical and prints its figures
    make test       # builds the sequencer and runs the tests (Python 3 with NumPy and pytest)

`make check` runs the tests, then `signoff run signoff/pclk.toml`, then prints `signoff/pending`;
it is the test command that CI calls through `.ci/run`, which first installs what it needs.
The last `.ci/run` on a clean clone with an empty HOME (2026-12-22, 8 cores) took 1074 s of wall
time and ended SIGNOFF OPEN; its `cycle` runs (three corners and five mismatch samples at once)
read 22.6 to 23.6 s of CPU a period.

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
| Sequencer | `rtl/pclk_seq.sv`, placed and routed on sg13g2_stdcell by the kit's OpenROAD flow (`scripts/seq_flow.sh`, `flow/pclk_seq/`) |
| Charger model | `pclk/model.py`, with its block simulations in `pclk/model_bench.py` |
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

The switch bank, drivers and precharge are drawn (doc/blocks/layout.md), and every figure below
simulates the extracted core, with the tanks, the load, the PFAL gates and the sequencer's output
cells as schematics. Each comes from the `cycle` bench (`bench/cycle.sp` with `pclk/measure.py`)
in the clean-clone `.ci/run` of 2026-12-23 (see Commands), which ran `signoff run
signoff/pclk.toml` at the three corners and five mismatch samples at tt.

| Row of the specification | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typ, energy | supply energy per period, % of CL·VDD² | at most 45 | 36.36 | 35.57 | 38.13 |
| energy_stretch (gates nothing) | same | at most 35 | 36.36 | 35.57 | 38.13 |
| power | supply power, uW | at most 30, tt only | 13.09 | (11.40) | (14.95) |
| plateau | worst plateau end, / VDD | at most 0.06 | 0.05593 | 0.05595 | 0.05801 |
| startup | fifth period off steady state, % | at most 5 | 3.87 | 3.79 | 3.53 |
| wake | first period after 100 us sleep, off steady state, % | at most 10 | 6.03 | 5.98 | 5.49 |
| pattern_typ, pfal_pattern | wrong PFAL outputs in the 16 vectors | 0 | 0 | 0 | 0 |
| pfal_high | lowest high PFAL output in hold, / VDD | at least 0.85 | 0.9964 | 0.9829 | 0.9996 |

The five mismatch samples (plateau_mismatch) read worst plateau ends of 0.05591 to 0.05594 VDD
and energies of 36.34% to 36.36%. The same runs print, for the design review: the estimated
remaining steady-state error (`steady_rem_pct`, above 0.05% of which the bench fails), 0.041%,
0.033% and 0.036% at tt, ss_cold and ff_hot; each tank's error 2 us after a `wake` edge or at the
end of the preset, at most 0.0013 VDD (tt sample 2); the preset's end at 1.963 us after the
`wake` pin; `pc` one step after S5 closes, at least 0.981 VDD; and the supply current in the
100 us power-down (`sleep_na`), 1.44, 0.18 and 68.1 nA. CL read from the load replica: 10.00,
11.00 and 9.00 pF. At ss_cold ngspice found the operating point only through its transient
fallback; the run starts from reset with empty tanks, and its figures lie within 0.1% of energy
and 0.0002 VDD of plateau of the schematic run at that corner (doc/cpu.md, attempt 1).

`signoff run signoff/pclk_core.toml` signs the drawn core on its own: zero DRC errors, LVS
matched, and the `core` bench on the extraction (bench enables, schematic tanks and load, the tanks
started at the ideal-switch levels, 20 periods) reads worst plateau ends of 0.05579, 0.05581 and
0.05782 VDD at tt, ss_cold and ff_hot, with a fitted remaining drift of at most 3.2e-5 VDD. Both
planted faults are caught (S3's nMOS at minimum length by `core_plateau`, 0.0749 VDD at ss_cold;
S2's pMOS well on T1 by LVS). The `pc_cap` bench reads 92.6 fF on `pc` inside the drawn core at
tt, against 75.8 fF on the schematic.

The crossing corners and the driver mismatch run are in doc/crossings.md. Not yet met or not yet
built, each listed in `signoff/pending`: the charger model, the sequencer's OpenROAD flow rows,
two of the four planted faults, the datasheet, the `cycle` bench's and CI's CPU budgets, the
precharge tap shift and the switches' mean on-resistance at some crossings, and the stretch
goal. The block benches (`switch_ron`, `switch_wells`, `s3_sweep`, `driver_dead`, `precharge`,
`load_gate`, `seq_tran`, `pc_cap`) feed no row, so `signoff run` does not run them; their figures
in `doc/` come from `signoff sim` runs named there.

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

Even so, the `cycle` bench costs 36.5, 37.1 and 38.7 s of CPU a period at tt, ss_cold and ff_hot
in the CI run above (41.4, 41.3 and 42.9 s in the last one, with the same figures) (its whole run divided by the 43.4 clocked periods, eight runs at once), over
the 15 s budget; doc/cpu.md has where the time goes and the attempts, and the item stands in
`signoff/pending`.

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

The sign-off tool `signoff` is required, with ngspice, Yosys (with `read_slang`), OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, KLayout, Magic, Netgen, Python 3 with
NumPy and pytest (matplotlib for the plots), and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

## Commands

From the project's root, with the tools above on PATH and `$PDK_ROOT` set:

    make cycle      # builds the sequencer, runs the whole-macro bench at typical and prints its figures
    make test       # builds the sequencer and runs the tests (Python 3 with NumPy and pytest)
    make layout     # draws the core into build/layout/pclk_core.gds, in seconds
    make layout-plot  # redraws doc/pclk_core_layout.png from that GDS

`make check` runs the tests, then `signoff run signoff/pclk_core.toml` and `signoff run
signoff/pclk.toml`, then prints `signoff/pending`; it is the test command that CI calls through
`.ci/run`, which first installs what it needs. The last `.ci/run` on a clean clone with an empty
HOME (2026-12-23, 8 cores) took 34.9 minutes of wall time and 253 CPU-minutes (user and system;
227 in the run before it on the same circuit), ended SIGNOFF PASS for `pclk_core` and SIGNOFF OPEN for `pclk`. Its eight `cycle` runs take most
of it; `make cycle` alone runs for 20 to 25 minutes with no output.

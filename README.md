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
| Core layout, tanks included | `layout/pclk_core.py`, drawing `layout/switch.py`, `layout/driver.py`, `layout/precharge.py`, `layout/tanks.py` |

The 8-step variant keeps the same tank area in seven tanks of 14.1 pF and steps `pc` in VDD/8,
one step per 25 ns cycle of the same 40 MHz clock, so its ramps last 200 ns and its power-clock
runs at 1.25 MHz. Its power half is drawn as one leaf, `pclk8_core`, by the same layout functions
from its own tables (`layout/pclk8_core.py`), and the benches simulate its extraction. It is signed
in its own configurations `signoff/pclk8_core.toml` (the leaf alone) and `signoff/pclk8.toml`
against the project's own rows in `signoff/pclk8_core.limits.toml` and `signoff/pclk8.limits.toml`
(see "8-step variant" below). Its switches to the tanks are single devices: nMOS up to T4 at
0.54·VDD, pMOS from T5, each on a chain of its own kind, and T4 has an off nMOS from `vdd` that
returns what S5 leaks in wait.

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

| Block, 8-step variant | File |
|---|---|
| Switch bank | `ip/pclk8_switch.spice` |
| Tanks | `ip/pclk8_tanks.spice` |
| Drivers | `ip/pclk8_driver.spice`, from the chain cells of `ip/pclk_chain.spice` |
| Precharge | `ip/pclk8_precharge.spice` |
| Core, power half and macro | `ip/pclk8_core.spice`, `ip/pclk8_power.spice`, `ip/pclk8_macro.spice` |
| Sequencer | `rtl/pclk8_seq.sv`, placed and routed by the same script (`scripts/seq_flow.sh run pclk8_seq`, `flow/pclk8_seq/`) |
| Whole-macro and core benches | `bench/pclk8_cycle.sp`, `bench/pclk8_core.sp`, with `bench/pclk8_enables.spice` and `bench/pclk8_seq_cosim.spice` |
| Leaf layout | `layout/pclk8_core.py`, the variant's tables for the functions that draw the 4-step |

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

The datasheet (`doc/datasheet.md`) holds the results at every corner and crossing, the model's
agreement, the energy of a wake, each tank's retention in sleep and the plots. Every figure there
names its run. In short, from `signoff run` of both configurations on merge commit d88fe38 on
2026-12-23, which ended SIGNOFF PASS for both, and which the clean-clone `.ci/run` of 65ba420
gave again to the printed digits:

| Row of the specification | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| energy | supply energy per period, % of CL·VDD² | at most 45 | 34.82 | 34.17 | 36.39 |
| plateau | worst plateau end in steady state, / VDD | at most 0.06 | 0.05423 | 0.05443 | 0.05636 |
| startup | fifth period off steady state, % | at most 5 | 4.07 | 3.97 | 3.72 |
| wake | first period after 100 us sleep, off steady state, % | at most 10 | 6.44 | 6.40 | 5.85 |
| model | model against transistors, energy, % | at most 10 | 0.36 | 0.39 | 0.30 |

The 8-step variant's own rows, from the clean-clone `.ci/run` of commit 65ba420 on 2026-12-24,
which ended SIGNOFF PASS for `pclk_core`, `pclk8_core`, `pclk` and `pclk8`, on the extracted leaf
`pclk8_core` (doc/datasheet.md, "8-step variant"):

| Row, 8-step variant | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| energy8 | supply energy per period, % of CL·VDD² | at most 32 (goal 28) | 25.91 | 25.12 | 28.32 |
| plateau8 | worst plateau end from k·VDD/8 in steady state, / VDD | at most 0.080 | 0.07121 | 0.07213 | 0.07299 |
| settling8 | least settled part of a tank step | at least 0.985 | 0.99989 | 0.99259 | 0.99992 |
| startup8 | fifth period off steady state, % | at most 5 (goal 1) | 0.036 | 0.002 | 0.380 |
| wake8 | first period after a 100 us sleep, off steady state, % | at most 10 (goal 2) | 0.370 | 0.138 | 0.276 |
| power8 | supply power, uW | at most 30, tt | 4.66 | | |
| tank8_charge | largest drift of a tank a period while open, fC | at most 25 | 1.97 | 0.75 | 22.56 |
| model8 | model against transistors, energy, % | at most 10 | 0.67 | 0.64 | 1.14 |

These 4-step figures simulate the drawn leaf `pclk_core` as extracted (switch bank, drivers, precharge and the
three tanks, doc/blocks/layout.md), with the load, the PFAL gates and the sequencer's output cells
as schematics. The model splits the energy into charge sharing (30.51, 30.55 and 30.54%), gate
drive (4.38, 3.71 and 5.51%) and leakage (0.004, 0.0003 and 0.21%). The stretch goal of 35% is
met at tt and ss_cold and missed by 1.39 points at ff_hot, after three attempts
(doc/energy.md). The block benches (`switch_ron`, `switch_wells`, `s3_sweep`, `driver_dead`,
`drive_split`, `gate_recycle`, `precharge`, `load_gate`, `seq_tran`, `pc_cap`) feed no row, so
`signoff run` does not run them, and their figures in `doc/` come from `signoff sim` runs named
there. What is measured and still missed stands in `signoff/pending` with its reason.

## Charger model

`pclk/model.py` is the charge-balance recursion over the steps of a period and over periods, with
each step's settling, the dead time, the capacitance on `pc`, the drivers' energy, leakage and the
preset's levels as inputs. Its parameters come from block simulations of the extracted core at
the same corner (`pclk/model_bench.py`): a steady-state run gives each step's settling and the
drive energy, a replica gives CL, AC runs give each tank of the simulated power half and the rest
of the capacitance on `pc`, and a precharge run the preset and the sleep leakage. `model_blocks`
runs these and the model. The project's own row `model_plateau` holds the model's worst plateau,
and `model_tanks` holds each measured tank within 3% of 33 pF at the corner's capacitor factor. `model` then runs the core on
transistors from the model's tank levels for 12 periods and compares the model's energy with the
limit of a geometric fit over periods 3 to 12. `make sweep` runs the model over 2 to 8 steps and
tank ratios of 2 to 50 (doc/sweep.md, doc/model_sweep.png). `make sizing` searches the switch
widths on the model, held to the settling that `switch_ron` measures at ss_cold and to each
corner's measured offset between the model's plateau and the extracted leaf's (doc/sizing.md).

A step that settles to within 1 uV is read as settling to exactly 1 uV, so its printed
on-resistance (`ron_*_ohm`) is an upper bound; at tt every tank step does. The model leaves out
the charge that a switch injects as it opens and the leakage through the open switches, so its
worst plateau end reads 0.0011, 0.0009 and 0.0032·VDD below the extracted leaf's at tt, ss_cold
and ff_hot (doc/sizing.md, from `make sizing` on d88fe38).

## Sequencer

The sequencer is placed and routed by the kit's stock OpenROAD flow (`scripts/seq_flow.sh run`,
settings in `flow/pclk_seq/`), and its transistor netlist is written from the flow's final
database by OpenROAD's `write_cdl`, with each net's SPEF capacitance and the macro's port order
added by `scripts/seq_netlist.py` (doc/blocks/sequencer.md). The flow's own `make lvs`
fails as installed and is left out. The `seq_flow` bench reads the flow's results and times them
with OpenSTA at the kit's slow and fast corners with a 5% derate.

On transistors the flow's netlist costs about 105 to 240 s of CPU a power-clock period,
depending on the host (`seq_tran`, doc/blocks/sequencer.md). Its deck ramps `vlogic` from zero
with `rst_n` low, because from the full supply ngspice found no operating point at ss_cold, and
it reads no schedule error at tt and ss_cold (2026-12-23). The whole-macro benches therefore use the d_cosim
fallback: the RTL's synchronisers, state and decode run in Icarus Verilog through ngspice's
d_cosim (`bench/seq/pclk_seq_cosim.sv`), and only the output cells stay transistors
(`bench/pclk_seq_cosim.spice`). The six output flip-flops that drive the core (`en1` to `en5`,
`pre`) are the kit's sg13g2_dfrbp_1, clocked by the analog `clk` with D and reset from the model;
`ready` and the phase leave through sg13g2_buf_1. The gate netlist itself is checked by
`scripts/seq_sim.sh gates` in Icarus and by `seq_tran` on transistors.

Even so, the `cycle` bench costs 6.4 to 8.8 s of CPU a period on this project's 8-core AMD EPYC
development host (eight runs at once, in `signoff run` of d88fe38 and the clean-clone CI run of
72c5ec1), and read 17.4 to 19.8 s on an earlier host. The CPU budget is the whole clean-clone `.ci/run`, at most 180 CPU-minutes, so that
a 2-core machine fits in CI's time. doc/cpu.md has the hosts, where the time goes and the attempts.

## Use in a system

`vlogic` and `vdd` are one rail, at most 50 mV apart at the macro's pins. The system releases
`clk` before it raises `wake`, and holds `clk` only while the macro sleeps.
After `wake` falls, `clk` must keep running for at least 24 cycles before it is held. The
sequencer reaches sleep within that time from every state: from precharge in at most four
cycles (or, when `wake` falls in the last two cycles of the preset or in the gap cycle after
it, at the end of the one period that then starts), and from cycling at the end of the current
period. A `clk` held sooner can leave `pre` high, and the precharge ladder on, through the whole
power-down. The 8-step variant's period is twice as long, so there `clk` must keep running for at
least 40 cycles after `wake` falls (its bench reads at most 33.92).

## Tools

The sign-off tool `signoff` is required, with ngspice, Yosys (with `read_slang`), OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, KLayout, Magic, Netgen, Python 3 with
NumPy and pytest (matplotlib for the plots), and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

On this kind of machine the kit sits in /opt/pdk and the flow in /opt/orfs/flow, which the
Makefile takes when `PDK_ROOT` and `FLOW_HOME` are unset. What the runs import from Python comes
from Debian, in one command as root:

    apt-get install -y make python3 python3-numpy python3-pytest python3-matplotlib

## Commands

From the project's root, with the tools above on PATH:

    make check        # tests, then signoff run on the four configurations side by side, then the pending list
    make cycle        # the whole-macro bench at typical, with its figures
    make cycle8       # the 8-step variant's whole-macro bench at typical
    make variants     # both chargers against the load by the model, doc/variants.md and its plot
    make sweep        # the model's sweep: block simulations at three corners, doc/sweep.md and its plot
    make test         # the sequencer's flow and netlist, then the Python tests
    make sizing       # switch widths on the model, held to measured settling and offsets; doc/sizing.md
    make layout       # draws both leaves, build/layout/pclk_core.gds and pclk8_core.gds, and their LEF abstracts
    make layout-plot  # redraws doc/pclk_core_layout.png and doc/pclk8_core_layout.png from those GDS

`make check` is the test command that CI calls through `.ci/run`, which first installs what it
needs. The configurations run side by side, each on its own share of the 8 cores (`SIGNOFF_RUNS`
in the Makefile). The last `.ci/run` on a clean clone with an empty HOME (2026-12-24, commit
65ba420, on the 8-core AMD EPYC development host) took 21.1 minutes of wall time and 123.6
CPU-minutes (user and system), and ended SIGNOFF PASS for `pclk_core`, `pclk8_core`, `pclk` and
`pclk8`, with the figures above. Its `cycle8` runs cost 18.1 to 25.3 s of CPU a period (doc/cpu.md,
"Drawn variant leaf"). `make cycle` and `make cycle8` say before they start how long they take and
where ngspice's log is.
`make cycle` and `make cycle8` each ran from a fresh clone in a plain shell, with no `PDK_ROOT`
or `FLOW_HOME` set (2026-12-24, commit 137bb52, the two side by side on the development host),
and exited 0 in 7.7 and 14.6 minutes, the flows and the layout included, with the figures at tt.
`make sizing` takes about 10 minutes, and `make sweep` about 3 minutes after the flow (2 minutes) and the layout.
`python3 scripts/datasheet_plots.py build/signoff/pclk doc` redraws the datasheet's plots from the
records of a `signoff run signoff/pclk.toml` and prints the energy of a wake.

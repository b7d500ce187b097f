# Sequencer

The sequencer (`rtl/pclk_seq.sv`) closes the switches S1 to S5 in order and back, one step per cycle of the 40 MHz clock, so a power-clock period is 16 cycles. It also times the tank precharge and handles sleep and wake. It runs on `vlogic` as the sg13g2_stdcell netlist that the kit's OpenROAD flow places and routes, and every output comes straight from a flip-flop (through one output buffer) so that the drivers never see a decoding glitch.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `clk` | in | 40 MHz clock |
| `rst_n` | in | reset, asserted asynchronously, released through two flip-flops |
| `wake` | in | asynchronous request to run, synchronised by two flip-flops |
| `en1` to `en5` | out | one-hot switch enables, high closes SK |
| `pre` | out | tank precharge, high while presetting |
| `ready` | out | high while cycling |
| `phase1`, `phase0` | out | 00 evaluate, 01 hold, 10 recover, 11 wait |
| `vlogic`, `vss` | supply | transistor netlist only |

## Operation

After reset the sequencer sleeps with only `en1` high, so S1 grounds `pc` and the tanks float. `pre` and `ready` are low and the phase reads 11.

When the synchronised `wake` is high in sleep, `pre` is asserted for exactly 76 cycles while `en1` stays high. One gap cycle follows with `pre` low and `en1` still high, and cycling starts at c = 0 on the edge after it. The gap opens the ladder's taps before S2 joins T1 to `pc`, and keeps the charge that turns the ladder's header off out of the first period: without it, the first period after a wake drew 0.53 pJ more and read 15.6% off steady state, against a limit of 10% (doc/failures.md). `pre` rises on the third clock edge after the `wake` pin, so the preset ends at most 79 cycles plus one clock-to-output delay after the pin, inside the 80 cycles (2 us) that the precharge needs.

While cycling, the 4-bit count c steps once a cycle:

| c | 0 | 1 | 2 | 3 to 7 | 8 | 9 | 10 | 11 to 15 |
|---|---|---|---|---|---|---|---|---|
| Enable high | `en2` | `en3` | `en4` | `en5` | `en4` | `en3` | `en2` | `en1` |

The phase is c[3:2], so c = 0 to 3 is evaluate, 4 to 7 hold, 8 to 11 recover and 12 to 15 wait.

A falling synchronised `wake` while cycling sets a stop request, and the sequencer sleeps on the edge after c = 15, so every started period is finished. The request is latched: a `wake` that rises again before the end of the period is ignored, and the sequencer passes through one sleep cycle before it presets again. A `wake` that falls during precharge or the gap cycle returns the sequencer to sleep on the next edge after the synchroniser, with `pre` low at once. One that falls in the last two preset cycles or in the gap reaches the synchroniser's output only after cycling has begun, and the sequencer sleeps at the end of that period.

The system must keep `clk` running for at least 24 cycles after `wake` falls before it holds the clock. Sleep is then reached from every state (the worst case is about 18 cycles, from c = 0 with a late synchroniser sample), and `pre` cannot stay high through a power-down.

## Registers

| Register | Bits | Reset | Use |
|---|---|---|---|
| `reset_meta_n`, `reset_sync_n` | 2 | 0 | reset release synchroniser |
| `wake_meta`, `wake_sync` | 2 | 0 | wake synchroniser |
| `mode` | 2 | sleep | sleep, precharge or cycling |
| `count` | 4 | 0 | step c within the period |
| `timer` | 7 | 0 | precharge cycles 0 to 75, then 76 for the gap cycle |
| `stop` | 1 | 0 | latched sleep request |
| outputs | 9 | `en1` and phase 11 high | decoded from the next state |

Yosys re-encodes `mode` as one-hot, so the netlist holds 28 flip-flops.

## Place and route

`make seq` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) on `rtl/pclk_seq.sv` through `scripts/seq_flow.sh run`, in about 2 minutes with `NUM_CORES = 2`. The flow works in `build/seq/flow` (its `WORK_HOME`, variant `base`), so its results, logs, reports and objects stay out of the repository and out of `$FLOW_HOME`. The script first empties that folder, and at the end writes `build/seq/flow/inputs.sha256` with the hashes of the RTL and of every file in `flow/pclk_seq/`. Yosys reads the SystemVerilog through its built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`), so no conversion step is needed.

| File | Content |
|---|---|
| `flow/pclk_seq/config.mk` | design, Liberty corners, floorplan, clock tree and fill |
| `flow/pclk_seq/constraint.sdc` | clock, port delays, drive and load |
| `flow/pclk_seq/make_tracks.tcl` | routing tracks on the cells' grid |
| `flow/pclk_seq/fastroute.tcl` | global-route layer adjustment |

| Setting | Value | Why |
|---|---|---|
| `CORNERS` | `slow fast` | the stock flow repairs one corner otherwise |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | the kit's `slow_1p08V_125C` and `fast_1p32V_m40C` | the same files that the `seq_flow` bench times (the platform's own copies are an older revision) |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold is repaired with some margin |
| `DONT_USE_CELLS` (added) | `sg13g2_dfrbpq_1`, `sg13g2_dfrbpq_2` | reset-high outputs come from Q_N, not from an inverter after Q |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30%, 0.6 | |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| `MAKE_TRACKS` | pitch 0.48 um in x and 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 | |
| `FILL_CELLS` | `sg13g2_fill_1`, `_2`, `_4`, `_8` | decap cells break rule M1.b |
| `NUM_CORES`, `OR_SEED` | 2, 1 | |

The clock is 25 ns on `clk`, with 0.25 ns of uncertainty for setup and 0.05 ns for hold. Every input is driven by an sg13g2_buf_4. `rst_n` and `wake` arrive 0 to 5 ns after the system's clock edge. Both are asynchronous and enter through synchronisers, so their hold and removal checks are cut and only the setup and recovery side is bounded. Each output carries 10 fF (one driver input of about 7 fF of gate, and its wire) and must be valid 5 ns after the clock edge (output delay 20 ns), which leaves the rest of the step to the drivers and the switches. This output budget sets the worst setup slack below. Between registers the slack is above 22 ns.

The flow's `make lvs` fails as installed, so it is not run, and the flow's `make drc` is not run either.

### Figures

| Figure | Value | Command |
|---|---|---|
| Cells, fill left out | 125 | `signoff sim signoff/pclk.toml seq_flow` (`cell_count`) |
| Cell area | 2411.3 um2 | same (`cell_area_um2`) |
| Core and die area | 7105 um2 and 14651 um2 | `make seq` (the flow's `6_report.json`) |
| Detailed-route DRC violations | 0 | `seq_flow` (`violations`) |
| Setup slack, slow and fast | 3.898 ns and 4.392 ns | `seq_flow` |
| Hold slack, slow and fast | 0.395 ns and 0.137 ns | `seq_flow` |
| Clock skew between the six enable flip-flops, fast (slow) | 0.51 ps (1.12 ps) | `seq_flow` (`enable_skew_ps`) |

The cells are 28 `sg13g2_dfrbp_1`, 5 `sg13g2_buf_4` in the clock tree, 15 `sg13g2_buf_1` (the 11 port buffers and 4 from the resizer), 2 `sg13g2_dlygate4sd3_1` from hold repair, one tie cell and 74 gates. The hold repair placed its two delay cells between the stages of the `wake` and reset synchronisers, where they take about 0.6 ns at the slow corner off the 25 ns that the first stage has to settle. The skew between the enable flip-flops is about 0.1% of the drivers' dead time of 0.47 ns at ff_hot.

### The seq_flow bench

`seq_flow` runs `scripts/seq_flow.sh report`, which reads what `make seq` left and reruns nothing. It fails when the stamp is missing or any hash differs from the RTL and `flow/pclk_seq/` as they are now, and when a result, log or report that it reads is missing. `violations` is the detailed router's last count in `5_2_route.log`, which must equal the number of violations listed in `5_route_drc.rpt`. The slacks come from OpenSTA on `6_final.odb` with the flow's `6_final.spef` (OpenRCX with the platform's rules, so the RC is nominal at both corners), the SDC above and propagated clocks, in one session per Liberty corner. Each session applies a 5% derate (`set_timing_derate -early 0.95 -late 1.05`, on cells and nets), and fails if a driver with a load has no parasitics or if `check_setup` reports anything. `setup_slack_ns` and `hold_slack_ns` are the worse of the two corners, and each corner's figure is printed too. The skew is the spread of the late rising clock arrivals at the clock pins of the flip-flops that drive `en1` to `en5` and `pre`, each found as the single start point in the fan-in of its port.

### Transistor netlist

`scripts/seq_flow.sh` writes two netlists from `6_final.odb` with every instance, because the flow's `6_final.v` leaves out antenna diodes along with the fill cells (none were needed in this run). `build/seq/pclk_seq.v` serves the gate-level runs in Icarus. `build/seq/pclk_seq.cdl` comes from OpenROAD's `write_cdl` with the kit's CDL cell file as masters, which leaves out the fill cells and places every pin in the order of the kit's cell subcircuit. `scripts/seq_netlist.py` then writes `build/seq/pclk_seq.spice` from the CDL:

- The subcircuit's ports follow the RTL's order (`--ports`, the Makefile's `SEQ_PORTS`), which `ip/pclk_macro.spice` and `bench/seq_tran.sp` use. OpenROAD writes them sorted, with `VDD VSS` last. A bus name in the order stands for its bits from the highest down.
- VDD goes to `vlogic` and VSS to `vss`.
- Names become plain SPICE names. A bus bit such as `count\[0\]` becomes `count_0`, and any other character outside letters, digits and `_` becomes `_`, so the flip-flop `count[0]$_DFF_PN0_` is `xcount_0___DFF_PN0_`.
- Each net gets one capacitor to `vss` equal to its total extracted capacitance in `6_final.spef`, ground and coupling together. Pin capacitance is not in the SPEF, because the cells' transistors carry it.

The script stops with an error on a CDL line that it cannot parse, a file without exactly one whole subcircuit or without `VDD` and `VSS` ports, a cell that is not in the kit's SPICE cell file, an instance whose net count differs from its cell's pins, a supply on a signal pin or a signal on a supply pin, a port order that does not name every port once, and two instances or nets that map to one SPICE name. For the SPEF, which is required, it stops on a missing header or unit, a net that is not in the netlist, a multi-pin net without parasitics, a net whose total differs from the sum of its capacitances, and a file cut short. `tests/test_seq_netlist.py` checks the script against the hand-written cases in `tests/cases/seq_netlist/`. The netlist holds 1498 transistors. It has the same elements, nodes and values as the netlist that the earlier reader of the flow's Verilog wrote from the same database, in another line order.

The whole-macro benches keep the d_cosim stand-in, built from the RTL (README, "Sequencer in the benches").

## Verification

The logic testbench `bench/seq/pclk_seq_tb.sv` runs under Icarus Verilog. It carries its own cycle model of the sequencer and compares all nine outputs with it at every falling clock edge. It also checks the following directly:

- the one-hot schedule, phase and `ready` over several periods
- `pre` lasting exactly 76 cycles and ending within 80 cycles of the `wake` pin
- sleep entered from the wait phase, within 24 cycles of `wake` falling at every count
- sleep within 24 cycles of `wake` falling in every one of the 76 precharge cycles and in the gap cycle
- the gap cycle itself: `pre` and `ready` low and `en1` high between the preset and c = 0
- a `wake` that falls and rises again within a period being ignored until the period ends
- `rst_n` asserted mid-period (in hold and in precharge), reaching the outputs before the next clock edge

The reset test releases `rst_n`, waits for the synchroniser cycles, and then counts the output bits that are ever X or Z in a run through precharge, cycling, sleep and a second reset. The `gates` mode runs both tests on the flow's netlist `build/seq/pclk_seq.v` with the kit's Verilog cell models (`sg13g2_stdcell.v` and `sg13g2_udp.v`, zero-delay, compiled with `-gspecify`).

| Command | Result |
|---|---|
| `scripts/seq_sim.sh bench` | failures = 0 (9662 checks) |
| `scripts/seq_sim.sh reset` | unknown_outputs = 0 |
| `scripts/seq_sim.sh gates` | failures = 0, unknown_outputs = 0 |

When the bench was first written, edited copies of the RTL showed that it catches a 75-cycle preset, a swapped step in the schedule, a stop request that is not latched, a precharge that ignores a falling `wake`, a phase one cycle late, and an X on `ready`. Those copies were not kept.

The planted logic fault `seq_pre_short` (`tests/faults/seq_pre_short.patch`) sets the last preset value of the timer to 74, so `pre` lasts 75 cycles and the gap before c = 0 grows to two cycles. signoff applies it to a copy of the project and expects the row seq_bench to fail. No build is needed, because `scripts/seq_sim.sh bench` compiles `rtl/pclk_seq.sv` itself. With the patch applied to a copy of the project under `build/`, `signoff sim signoff/pclk.toml seq_bench` read failures = 343 (9628 checks), against failures = 0 (9662 checks) on the clean RTL.

## Transistor-level run

`bench/seq_tran.sp` simulates the gate netlist on transistors in ngspice with `clk` at 40 MHz through 500 ohm with 0.5 ns edges, `rst_n` and `wake` through 1 kohm, and 5 fF on every output. `vlogic` starts at zero and ramps to the corner's supply over the first 5 ns while `rst_n` is low, so the operating point is the trivial one and every flip-flop leaves the ramp in reset. The first clock edge comes at 10 ns. The deck then runs reset, wake, the preset, the gap cycle and four power-clock periods (`tran 0.5n 3800n`, `method=gear`, `reltol=1e-4`). It prints the preset width in cycles, the count of wrong outputs sampled mid-cycle over the 64 cycles after the preset plus the sleep state before wake (`schedule_errors`), and the CPU seconds per 400 ns period. The CPU time is the ngspice process's user plus system time from `/proc`, read before and after the four periods, because ngspice's own `rusage` only prints it.

Flow netlist with its extracted wire loads, `signoff sim signoff/pclk.toml seq_tran --corner CORNER`, run on 2026-12-23 with the supply ramp. The netlist of the earlier reader of the flow's Verilog ran through a copy of the configuration that points `pclk_seq` at it.

| Netlist | Corner | pre_cycles | schedule_errors | `pre` rises, ns | `pre` falls, ns | cpu_s_per_period |
|---|---|---|---|---|---|---|
| `write_cdl` and SPEF | tt | 76 | 0 | 260.75 | 2160.8 | 104.5 |
| earlier Verilog reader, same SPEF | tt | 76 | 0 | 260.75 | 2160.8 | 115.4 |
| `write_cdl` and SPEF | ss_cold | 76 | 0 | 261.25 | 2161.3 | 118.1 |

The two netlists give the same figures at tt apart from CPU time, which moves with the machine's load. `pre` rises three clock edges after `wake` at 203 ns. Each run took about 25 minutes beside one other of these runs, on the host named in doc/cpu.md (8 cores, AMD EPYC). ff_hot was not run again with the ramp. Before the ramp the deck read 76 cycles and no schedule error at tt and ff_hot, at 242.6 and 233.0 s a period, with `pre` on the same edges as at tt above. Those runs took about 35 minutes, so `seq_tran` has `minutes = 60` in `signoff/pclk.toml`.

Without the ramp the flow's netlist found no operating point at ss_cold. Dynamic gmin, true gmin and source stepping failed with every node at NaN, and the transient fallback stopped with a time step too small at `clk`, although the Yosys netlist before the flow converged in the same deck (doc/failures.md).

The flow's netlist costs about 3.5 times as much as the Yosys netlist that the flow replaced (96 cells, estimated wire loads), which read 68.3, 68.7 and 66.7 s a period at tt, ss_cold and ff_hot on 2026-12-22 with the same schedule. Over the first 600 ns at tt outside signoff, the flow's netlist took 4255 time points against 2916 and 74 ms a point against 59 ms. The clock tree and the port buffers add edges at staggered times after every clock edge, but we have not traced which nodes force the extra points. The CPU figure gates nothing, but it is many times what the whole `cycle` bench spends a period (doc/cpu.md), and most of the transistors are evaluated at every time point although they only switch at clock edges. On the Yosys netlist we also ran the first 800 ns of this deck at tt outside signoff. With ngspice's default trapezoidal method and `reltol` it cost 37 s per 400 ns, and 24 s with the time step allowed to grow to 2.5 ns between edges. Both cost more than the whole `cycle` bench, so it uses the fallback in which the flip-flops run in `d_cosim` under Icarus and only the output cells stay transistors (README, "Sequencer in the benches").

## 8-step variant

The 8-step variant's sequencer (`rtl/pclk8_seq.sv`, module `pclk8_seq`) runs the 4-step's logic at 32 counts a period, one step per cycle of the same 40 MHz clock, so a period is 800 ns. The reset and wake synchronisers, the precharge timer (76 cycles of `pre`, then one gap cycle with `pre` low), the latched sleep request, `en1` high in sleep and precharge, and the outputs registered from the next state are all as above. The count is 5 bits wide and the outputs are `en1` to `en9`.

The variant is a sibling file rather than a step-count parameter of `rtl/pclk_seq.sv`. One module cannot carry the 4-step's ports `en1` to `en5` and the variant's `en1` to `en9` without changing the 4-step's ports, and the 4-step's RTL and netlist stay as they are. The two files share no code.

| Port | Direction | Meaning |
|---|---|---|
| `clk`, `rst_n`, `wake` | in | as in the 4-step |
| `en1` to `en9` | out | one-hot switch enables, high closes SK (S2 to S8 join T1 to T7 to `pc`, S9 joins `vdd`) |
| `pre`, `ready` | out | as in the 4-step |
| `phase1`, `phase0` | out | c[4:3], 00 evaluate, 01 hold, 10 recover, 11 wait |

### Schedule

| c | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 to 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 to 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Enable high | `en2` | `en3` | `en4` | `en5` | `en6` | `en7` | `en8` | `en9` | `en8` | `en7` | `en6` | `en5` | `en4` | `en3` | `en2` | `en1` |
| `pc` joined to | T1 | T2 | T3 | T4 | T5 | T6 | T7 | `vdd` | T7 | T6 | T5 | T4 | T3 | T2 | T1 | ground |

The phase is c[4:3], so c = 0 to 7 is evaluate, 8 to 15 hold, 16 to 23 recover and 24 to 31 wait. The flow's netlist holds 33 flip-flops.

### Sleep contract

A falling synchronised `wake` sets the stop request, and the sequencer sleeps on the edge after c = 31. The worst case is a `wake` that falls just after the edge that starts c = 30. It reaches the synchroniser's output on the edge into c = 0, too late for the period that ends there, so the whole next period runs and sleep follows 34 edges after `wake` fell. A `wake` that falls in the last preset cycle or in the gap cycle reaches the synchroniser after cycling has begun, and sleep follows 33 cycles after `pre` falls.

The system must keep `clk` running for at least 40 cycles after `wake` falls before it holds the clock. The 4-step's bound of 24 cycles is too short here: held after 24 cycles the sequencer can freeze mid-period with a tank switch closed and `ready` high.

| Worst case, `scripts/seq_sim.sh bench pclk8_seq` | Cycles |
|---|---|
| sleep after `wake` falls (2 ns after the edge that starts c = 30) | 33.92 |
| sleep after `pre` falls (`wake` falling in the last preset cycle) | 33.00 |

### Verification

`bench/seq/pclk8_seq_tb.sv` follows the 4-step's testbench, with its own cycle model compared with all 13 outputs at every falling clock edge. It checks the schedule, phase and `ready` over several periods, the preset width, the gap cycle, the latched stop request and the asynchronous reset at every count, in precharge (cycles 0, 37, 74 and 75), in the gap cycle and in sleep. For the sleep contract, `wake` falls 2 ns after and 2 ns before the rising edge in every count 0 to 31 and in every precharge cycle including the gap. The testbench then runs `clk` for exactly 40 rising edges, holds it low for 20 cycles, and requires sleep (`en1` alone, `pre` and `ready` low, phase 11) with no output moving during the hold. It also requires that a cycling sequencer enters sleep from the wait phase. On an edited copy of the testbench, a bound of 33 edges failed 4 checks (c = 30 and precharge cycle 75, both offsets) and 34 passed.

| Command | Result |
|---|---|
| `scripts/seq_sim.sh bench pclk8_seq` | failures = 0 (43414 checks) |
| `scripts/seq_sim.sh reset pclk8_seq` | unknown_outputs = 0 |
| `scripts/seq_sim.sh gates pclk8_seq` | failures = 0, unknown_outputs = 0 |

The `gates` mode runs both tests on `build/seq8/pclk8_seq.v` as for the 4-step.

The planted fault `seq8_down_skip` (`tests/faults/seq8_down_skip.patch`) sets the down ramp's shift offset to 15, so c = 16 closes T6, T7 is skipped on the way down, and S1 closes at c = 22. signoff expects the row seq8_bench to fail. With the patch applied to a copy of the project, `scripts/seq_sim.sh bench pclk8_seq` read failures = 1582.

### Place and route

`scripts/seq_sim.sh` and `scripts/seq_flow.sh` take the design as an optional second argument (`pclk_seq` by default). `make seq` runs `scripts/seq_flow.sh run pclk8_seq`, which works in `build/seq8/flow` with the settings in `flow/pclk8_seq/` and writes `build/seq8/pclk8_seq.v` and `.cdl`. `config.mk` differs from the 4-step's only in the design, and `constraint.sdc` only in `current_design`. The variant uses the 4-step's `make_tracks.tcl` and `fastroute.tcl` from `flow/pclk_seq/`, and their hashes are in the variant's stamp. `scripts/seq_netlist.py` writes `build/seq8/pclk8_seq.spice` with the RTL's port order (the Makefile's `SEQ8_PORTS`). The timing report is the 4-step's, with the enable skew taken over the flip-flops of `en1` to `en9` and `pre`.

| Figure | Value | Command |
|---|---|---|
| Cells, fill left out | 159 | `scripts/seq_flow.sh report pclk8_seq` (`cell_count`) |
| Cell area | 2950.2 um2 | same (`cell_area_um2`) |
| Core and die area | 8535 um2 and 16748 um2 | `make seq` (the flow's `6_report.json`) |
| Detailed-route DRC violations | 0 | `scripts/seq_flow.sh report pclk8_seq` (`violations`) |
| Setup slack, slow and fast | 3.819 ns and 4.361 ns | same |
| Hold slack, slow and fast | 0.434 ns and 0.152 ns | same |
| Clock skew between the ten enable flip-flops, fast (slow) | 3.44 ps (3.51 ps) | same (`enable_skew_ps`) |

As in the 4-step, the output budget sets the worst setup slack.

### Stand-in for the whole-macro bench

`bench/pclk8_seq_cosim.spice` holds the subcircuit `pclk8_seq_cosim` with the ports of `pclk8_seq` and `vlogic vss`, built as the 4-step's stand-in. The RTL runs in d_cosim under Icarus through `bench/seq/pclk8_seq_cosim.sv` (compiled by `make seq` into `build/seq8/pclk8_seq_cosim.vvp`). The ten output flip-flops that drive the core (`en1` to `en9`, `pre`) are the kit's sg13g2_dfrbp_1 on transistors, and `ready` and the phase leave through sg13g2_buf_1. The deck that uses it defines the model:

```
.model seqvlog8 d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq8/pclk8_seq_cosim.vvp"] delay = 1n
```

A test deck at tt outside signoff ran reset, wake, the preset and two periods with 7 fF on each enable. It read 76 cycles of `pre`, the gap cycle, no schedule error in the 64 cycles sampled mid-cycle, sleep at the end of the period in which `wake` fell, and `en2` rising 0.30 ns after `clk`.

# Sequencer

The sequencer (`rtl/pclk_seq.sv`) closes the switches S1 to S5 in order and back, one step per cycle of the 40 MHz clock, so a power-clock period is 16 cycles. It also times the tank precharge and handles sleep and wake. It runs on `vlogic` as a Yosys netlist of sg13g2_stdcell cells, and every output comes straight from a flip-flop so that the drivers never see a decoding glitch.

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

## Synthesis and netlist

Yosys reads the RTL with `read_slang`, maps to the typical 1.2 V Liberty file, and writes `build/seq/pclk_seq.v`. Yosys does not expand environment variables in a script, so the caller links the Liberty file into `build/seq` first:

```
mkdir -p build/seq
ln -sf "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" build/seq/stdcell_typ.lib
yosys -q -s scripts/seq_synth.ys
python3 scripts/seq_netlist.py build/seq/pclk_seq.v build/seq/pclk_seq.spice
```

The flip-flop without Q_N (`sg13g2_dfrbpq_1`) is excluded, so that `en1` and the phase, which reset high, come from the Q_N pin of `sg13g2_dfrbp_1` instead of an inverter after Q. The result is 96 cells (28 `sg13g2_dfrbp_1`, one tie cell, the rest gates) and 1328 transistors.

`scripts/seq_netlist.py` writes one X line per cell, in the port order of the kit's cell file, with VDD on `vlogic` and VSS on `vss`. It stops with an error on an unknown cell, a pin it cannot place, a constant, a bus bit outside its declaration, an assign that joins two ports, or a line it cannot parse. Every net with two or more pins gets a wire capacitance to `vss` of 1 fF plus 0.5 fF per pin. This estimate assumes Metal1/Metal2 at about 0.1 fF/um in a block of about 2000 um2, with about 5 um of wire per extra pin, so a two-pin net gets 2 fF and `clk` 15.5 fF. `tests/test_seq_netlist.py` checks the script against hand-written cases in `tests/cases/seq_netlist/`.

## Verification

The logic testbench `bench/seq/pclk_seq_tb.sv` runs under Icarus Verilog. It carries its own cycle model of the sequencer and compares all nine outputs with it at every falling clock edge. It also checks the following directly:

- the one-hot schedule, phase and `ready` over several periods
- `pre` lasting exactly 76 cycles and ending within 80 cycles of the `wake` pin
- sleep entered from the wait phase, within 24 cycles of `wake` falling at every count
- sleep within 24 cycles of `wake` falling in every one of the 76 precharge cycles and in the gap cycle
- the gap cycle itself: `pre` and `ready` low and `en1` high between the preset and c = 0
- a `wake` that falls and rises again within a period being ignored until the period ends
- `rst_n` asserted mid-period (in hold and in precharge), reaching the outputs before the next clock edge

The reset test releases `rst_n`, waits for the synchroniser cycles, and then counts the output bits that are ever X or Z in a run through precharge, cycling, sleep and a second reset. The `gates` mode runs both tests on the Yosys netlist with the kit's Verilog cell models (`sg13g2_stdcell.v` and `sg13g2_udp.v`, zero-delay, compiled with `-gspecify`).

| Command | Result |
|---|---|
| `scripts/seq_sim.sh bench` | failures = 0 (9662 checks) |
| `scripts/seq_sim.sh reset` | unknown_outputs = 0 |
| `scripts/seq_sim.sh gates` | failures = 0, unknown_outputs = 0 |

When the bench was first written, edited copies of the RTL showed that it catches a 75-cycle preset, a swapped step in the schedule, a stop request that is not latched, a precharge that ignores a falling `wake`, a phase one cycle late, and an X on `ready`. Those copies are not kept as planted faults, and they were not run again after the gap cycle was added; the planted logic fault of the specification is still pending.

## Transistor-level run

`bench/seq_tran.sp` simulates the gate netlist on transistors in ngspice with `clk` at 40 MHz through 500 ohm with 0.5 ns edges, `rst_n` and `wake` through 1 kohm, and 5 fF on every output. It runs reset, wake, the preset, the gap cycle and four power-clock periods (`tran 0.5n 3800n`, `method=gear`, `reltol=1e-4`). It prints the preset width in cycles, the count of wrong outputs sampled mid-cycle over the 64 cycles after the preset plus the sleep state before wake (`schedule_errors`), and the CPU seconds per 400 ns period. The CPU time is the ngspice process's user plus system time from `/proc`, read before and after the four periods, because ngspice's own `rusage` only prints it.

Schematic, `signoff sim signoff/pclk.toml seq_tran --corner CORNER`:

| Corner | pre_cycles | schedule_errors | cpu_s_per_period |
|---|---|---|---|
| tt | 76 | 0 | 68.3 |
| ss_cold | 76 | 0 | 68.7 |
| ff_hot | 76.0 | 0 | 66.7 |

A rerun at tt on the same day, after the CPU time moved into `scripts/ngspice_cpu.py`, read the
same schedule and 74.5 s a period. These runs are of 2026-12-22, after the gap cycle was added (before it, tt and ss_cold read 84.9
and 89.3 s a period). `pre` rose at 260.7 ns, three clock edges
after `wake` at 203 ns, at every corner. The CPU figure gates nothing, but it is far over the 15 s per period that the whole `cycle` bench may spend. The cost is the 1332 PSP transistors, which are evaluated at every time point although most of them only switch at clock edges. We also ran the first 800 ns of this deck at tt outside signoff. With ngspice's default trapezoidal method and `reltol` it cost 37 s per 400 ns, and 24 s with the time step allowed to grow to 2.5 ns between edges. Neither meets the budget, so the `cycle` bench uses the fallback in which the flip-flops run in `d_cosim` under Icarus and only the output cells stay transistors (README, "Sequencer in the benches").

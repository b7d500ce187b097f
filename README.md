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
| Core and macro | `ip/pclk_core.spice`, `ip/pclk_macro.spice` |
| Sequencer | `rtl/pclk_seq.sv`, mapped by Yosys onto sg13g2_stdcell |
| Bench load | `bench/pclk_load.spice` |

## Results

No figure of the whole macro has been measured yet. The `cycle` bench, its measurement module
(`pclk/measure.py`) and the macro's netlists are written, and the blocks are first cuts that have
not yet run together. Every row of the specification stands in `signoff/pending` with its reason.

## Use in a system

The system releases `clk` before it raises `wake`, and holds `clk` only while the macro sleeps.
After `wake` falls, `clk` must keep running for at least 24 cycles before it is held. The
sequencer reaches sleep within that time from every state: from precharge in at most four cycles (or, when `wake` falls in the last two cycles of the
preset or in the gap cycle after it, at the end of the one period that then starts),
and from cycling at the end of the current period. A `clk` held sooner can leave `pre` high, and
the precharge ladder on, through the whole power-down.

## Tools

The sign-off tool `signoff` is required, with ngspice, Yosys (with `read_slang`), Icarus Verilog
and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

## Commands

    make cycle      # the whole-macro bench at typical, printing its figures
    make check      # the tests and the whole sign-off run; CI calls this through .ci/run

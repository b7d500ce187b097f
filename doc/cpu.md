# CPU time of the cycle bench

The `cycle` bench simulates 43.4 clocked power-clock periods and a 100 us power-down in one ngspice run, and the architecture gives it at most 15 s of CPU a period at every corner. It is over that budget. The figures below are ngspice's own user and system time, printed by `scripts/ngspice_cpu.py` as `cpu_s_per_period`. They were read on the 8-core development machine with other simulations running beside them, which inflates CPU time by up to about a third.

## Where the time goes

We ran shortened copies of the deck (the first 6.5 us at tt) with parts removed or replaced.

- Device evaluation is about 91% of the CPU (144 of 158 s in one short run). The six sg13g2_dfrbp_1 output flip-flops are 216 of the roughly 330 transistors.
- Each 25 ns clock cycle takes about 112 time points, 41 of them in the nanosecond after the rising edge and 28 around the falling edge.
- The power-down took 162k of the 233k time points of a whole run, because the masked clock source kept setting breakpoints every 12.5 ns. With counted pulse sources it still takes about 100k points, since `tran 1n` caps the step at 1 ns, which costs about 8 s a period.

## Attempts

| Attempt | Change | CPU, s a period | Result |
|---|---|---|---|
| Reference | the deck as it was, on the widened S3 | 42.2 (tt) | energy 36.403%, plateau 0.05630 VDD |
| 1 | clock and PFAL trapezoid as counted pulses, KLU, `xtrtol=7` | 25.6 / 24.1 / 26.5 (tt / ss_cold / ff_hot) | figures as the reference, but "timestep too small" at X2 (4.34 us) and X5 (8.51 us), so rejected |
| 2 | counted pulses and KLU | 32.6 (tt), 31.5 to 33.7 at X2, X4 and X5 on the schematic; 34.4 (tt) and 35.3 (ff_hot) on the extracted core | energy 36.407%, plateau 0.05630 VDD at tt; rejected because at ss_cold on the extracted core KLU found the operating point singular at `g1` and the transient operating point had not finished after 50 minutes |
| 3 | a 5 ns step limit on top of 1 or 2 | about 8.6 on the short run | energy 0.8 to 0.95% low, all of it in the S5 step; rejected |
| 4 | counted pulses alone | 36.5 / 37.1 / 38.7 (tt / ss_cold / ff_hot) on the extracted core, eight runs at once in CI | kept |

The reference and attempts 1 and 2 on the schematic core were run with `signoff sim signoff/pclk.toml cycle --corner CORNER --samples 0 --schematic` (the reference through a working configuration with the deck as it was). The extracted-core figures of attempts 2 and 4 come from clean-clone `.ci/run` runs. Attempt 4 is the committed deck. The remaining lever is the 1 ns step through the power-down: integrating the supply charge inside the simulator would let the step grow there without losing the S5 step's energy, and a trtol between 1 and 7 may pass at X2. Neither was tried. The item stands in `signoff/pending` as `cycle_cpu_budget`.

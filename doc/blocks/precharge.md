# Tank precharge

The precharge presets the three tanks to k·VDD/4 while `pre` is high. It contains a ladder of four rppd segments between a pMOS header and an nMOS footer, and one switch from each tap to its tank. When `pre` is low every switch is open, so the ladder draws no current and the tanks float. Two small inverters make `preb` for the pMOS gates and a buffered `on` for the nMOS gates, which keeps the sequencer's flip-flop loaded by one 1.5 um inverter only.

| Port | Direction | Function |
|---|---|---|
| `pre` | in | preset on when high, from a flip-flop on `vlogic` |
| `t1`, `t2`, `t3` | inout | tanks near VDD/4, VDD/2 and 3VDD/4 |
| `vdd`, `vss` | supply | ladder and switch supply |

## Devices

| Device | Type | W / L | Reason |
|---|---|---|---|
| `xr1`..`xr4` | rppd | 2u / 22.4u (ends 21.79u and 21.82u) | 3.11 kohm per segment at ss_cold, sets τ |
| `xhead` | lv pMOS | 100u / 0.5u, ng=10 | about 75 ohm, low leakage |
| `xfoot` | lv nMOS | 8u / 0.13u, ng=2 | about 80 ohm, low leakage |
| `xs1` | lv nMOS | 8u / 0.13u | tap VDD/4, 235 ohm at ss_cold |
| `xs2n`, `xs2p` | TG | 32u / 0.5u and 10u / 0.13u | tap VDD/2, 254 ohm at ss_cold |
| `xs3` | lv pMOS | 16u / 0.13u | tap 3VDD/4, 392 ohm at ss_cold |
| `xinv1`, `xinv2` | inverters | 0.5u/1u and 1u/1u (pMOS L=0.5u) | gate drive, speed does not matter |

The tap device follows the tap voltage. At VDD/4 an nMOS has 0.81 V of gate drive at ss_cold, and at 3VDD/4 a pMOS has the same. The middle tap is the hard one. At ss_cold both halves of a minimum-length transmission gate see only 0.54 V of drive against a body-biased threshold, and a single-device sweep (not kept in the project) gave about 100 kohm·um at L=0.13u against 13 kohm·um at L=0.5u. The long nMOS therefore carries the middle tap and the short pMOS only helps at tt and ff_hot.

Every pMOS well is on `vdd` and every nMOS body on `vss`. Junction areas for ng>1 assume shared inner diffusions. The schematic carries no wire loads, because every bench that uses the core simulates the drawn core's extraction (doc/blocks/layout.md). The figures below were made with the earlier estimates of 0.15 fF/um over the block's routes (5 fF per ladder node, 15 fF per tank output, 20 to 30 fF on the gate nets), which the 33 pF tanks make negligible.

## Time constant

The three tanks load one ladder, so the slowest mode is τ ≈ (1.71·Rseg + Rswitch)·CT. At ss_cold with res and cap wcs:

τ = (1.71 × 3112 + 254) Ω × 36.3 pF = 0.20 us

That is under the 0.3 us limit. The bench fits τ from the middle tank between 0.9 and 1.4 us after `pre` rises and gets 0.211, 0.172 and 0.140 us at ss_cold, tt and ff_hot. Note that the first 0.6 us are slew-limited when a tank starts at the far rail. T3 from 0 V pulls tap 3 down, which starves the gate drive of its pMOS, and T1 from VDD does the same to its nMOS. Both cases still settle well inside 1.9 us.

## Header and footer shift

A header and footer of resistance r move the taps toward mid-rail by r/(8·Rseg + 4r). With about 80 ohm each and 3.1 kohm segments that is 0.0035·VDD, which is over the 0.001·VDD limit. We kept the switches small to save leakage and shortened the end segments instead, `xr4` by r_head and `xr1` by r_foot at tt (0.58u and 0.61u at 129.6 ohm/um). The residual is the spread of the switch resistance over the corners. The long pMOS varies by 10% and the short nMOS by 18% over the three corners, and the rppd sheet resistance moves the same way, so the shift stays under 0.0006·VDD at every corner.

Sleep leakage sets the switch sizes. At ff_hot an L=0.13u pMOS leaks about 3.2 nA/um and an L=0.5u pMOS about 0.25 nA/um for three times the on-resistance, so the header is long. The nMOS is the opposite (3.7 nA/um at L=0.13u, 26 nA/um at L=0.5u), so the footer stays short. In sleep the ladder floats near 1.2 V at ff_hot, and the footer then sets the leakage.

## Results

All figures come from the schematic, from `signoff sim signoff/pclk.toml precharge --corner CORNER`. Errors are |v(tk) − k·VDD/4| / VDD at 1.9 us after `pre` rises. Tap errors are signed and taken with no tanks. Off currents are taken 0.5 us and 20 us (sleep) after `pre` falls.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| `err_max`, tanks from 0 V | 0.00036 | 0.00003 | 0.00053 |
| `err_max_vdd`, tanks from VDD | 0.00059 | 0.00002 | 0.00053 |
| `tap_err1` | +0.00048 | +0.00001 | +0.00053 |
| `tap_err2` | +0.00037 | −0.00001 | +0.00021 |
| `tap_err3` | +0.00027 | −0.00002 | −0.00012 |
| `tau_fit_ns` | 211 | 172 | 140 |
| `ladder_ua` | 84 | 102 | 124 |
| `r_head`, `r_foot` (ohm) | 80, 94 | 75, 79 | 73, 81 |
| `r_seg` (ohm) | 3112 | 2851 | 2595 |
| `r_sw1`, `r_sw2`, `r_sw3` (ohm) | 235, 254, 392 | 145, 149, 224 | 119, 117, 152 |
| `idd_off_na` / `idd_sleep_na` | 0.012 / 0.012 | 0.35 / 0.35 | 22.6 / 23.6 |
| `itank_off_na` / `itank_sleep_na` | 0.0003 / 0.0003 | 0.002 / 0.002 | 0.31 / 2.0 |

The settled error is set by the tap error, which comes from the footer resistance at ss_cold (94 ohm against the 79 ohm that was compensated). The 2 nA into the tanks at ff_hot flows from the floating ladder into T2 and T3, about 3 mV per tank over a 100 us sleep.

The bench drives `pre` from a sg13g2_buf_1 on `vlogic`, which has the same output devices as the sequencer's flip-flop, behind a 1 kohm source with 0.2 ns edges. Segment mismatch was not simulated here.

## 8-step variant

The variant's precharge (`pclk8_precharge`) presets seven tanks of 14.1 pF while `pre` is high. Its taps sit at the tanks' steady-state levels rather than at k·VDD/8, because with CTT/CL = 9.9 the tanks settle at 0.196, 0.311, 0.426, 0.541, 0.656, 0.770 and 0.885·VDD, and a preset at k·VDD/8 would leave start-up 4.7 to 5.3% off steady state. The ladder is 61 matched rppd units of 3u / 2u (196 ohm at tt). The bottom segment has 12 units and every other segment 7, so tap k sits at (12 + 7k)/61 of the supply, which is 0.1967, 0.3115, 0.4262, 0.5410, 0.6557, 0.7705 and 0.8852.

| Port | Direction | Function |
|---|---|---|
| `pre` | in | preset on when high, from a flip-flop on `vlogic` |
| `t1` .. `t7` | inout | tanks, bottom to top |
| `vdd`, `vss` | supply | ladder and switch supply |

| Device | Type | W / L | Reason |
|---|---|---|---|
| `xr1_1` .. `xr8_7` | rppd | 3u / 2u, `xr1_1` 1.02u, `xr8_7` 1.82u | 1372 ohm a 7-unit segment at tt |
| `xhead` | lv pMOS | 128u / 0.13u, ng=16 | 16 ohm at tt, held on |
| `xfoot1`, `xfoot2` | lv nMOS, stacked | 16u / 0.13u, ng=4, each | 79 ohm at tt, sets the sleep current |
| `xs1`, `xs2` | lv nMOS | 4u / 0.13u | taps 1 and 2 |
| `xs3` | lv nMOS | 16u / 0.5u | tap 3 |
| `xs4n`, `xs4p` | TG | 16u / 0.5u and 4u / 0.5u | tap 4, nMOS-led |
| `xs5n`, `xs5p` | TG | 16u / 0.5u and 8u / 0.5u | tap 5 |
| `xs6`, `xs7` | lv pMOS | 16u / 0.5u and 8u / 0.5u | taps 6 and 7 |
| `xinv1`, `xinv2` | inverters | as in the 4-step | gate drive |

Seven tanks load one ladder of eight segments, so the slowest mode is no longer 1.71·Rseg·CT. An eigenvalue estimate of the ladder with the 12/7 bottom segment (not kept in the project) gives about 7.7·Rseg·CT, plus a few percent for the tap switches. At ss_cold with res and cap wcs that is 7.7 × 1490 Ω × 14.1 pF plus the switches, about 0.18 us, and the bench fits 0.195 us. The segments are therefore about half of the 4-step's, and the ladder draws 83 to 121 uA while `pre` is high. The switches add so little to τ that every device at the middle and upper taps is L=0.5u, the nMOS for its drive at mid-rail and the pMOS for its low leakage. T5 at 0.656·VDD is the weakest tap at ss_cold (2.3 kohm).

The header and footer are sized against the tap shift. With 13 kohm of ladder at tt, every ohm left uncompensated moves the taps by 0.00008·VDD. We shortened `xr1_1` by 43 ohm and `xr8_7` by 16 ohm, near the middle of each switch's spread over the corners after scaling by the rppd sheet resistance. The footer sets the sleep current, so it stays at 16u. It has since become a stack of two 16u devices, with `xr1_1` shortened by about 84 ohm, which halves the sleep current at ff_hot (doc/blocks/switch8.md, Sleep current, has the figures of that change). The header is held on, and the footer alone opens the ladder, which then sits at `vdd`. Every tap nMOS then sits with its gate below its source, and only the long pMOS switches leak into their tanks. Two earlier forms opened the ladder at both ends. With a header and footer of similar leakage it floated within 0.1 V of `vdd` at ff_hot, and small shifts in that balance would move it toward `vss`, where the long nMOS switches leak at about 26 nA/um. With a header that leaks several times more than the footer it was parked within 0.03 V of `vdd`, but only after tens of microseconds. At ff_hot the whole-macro bench then read a drift of the energy over the 24 periods (0.066% left by the fit, over the bench's 0.05%), because the pMOS taps' leakage into T5 to T7 followed the ladder as it rose.

### Results

All figures come from the schematic, from `signoff sim signoff/pclk8.toml precharge8 --corner CORNER --out build/signoff/precharge/precharge8_CORNER` on the ladder opened at both ends, and the last two rows from `--out build/signoff/lead/pre8_CORNER` with the header held on (2026-12-23). Only those two rows moved. The bench drives `pre` as the 4-step's does and places each precharge on `pclk8_tanks` directly. Settling errors are |v(tk) − tap k| / VDD at 1.9 us after `pre` rises, against the taps of an unloaded copy at the same time. Tap errors are signed against (12 + 7k)/61. `tap_leak_max_fc` is the largest net charge of one tank over 800 ns, taken 0.5 us after the preset and in a copy whose tanks are held at the steady levels through 1 kohm with `pre` low. `sleep_na` is taken 20 us after `pre` falls.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| `err_max`, tanks from 0 V | 0.000054 | 0.000004 | 0.0000003 |
| `err_max_vdd`, tanks from VDD | 0.00012 | 0.000006 | 0.0000008 |
| `tap_err1` .. `tap_err7` | −0.00009 .. −0.00024 | −0.00025 .. −0.00006 | +0.00011 .. +0.00017 |
| `tau_fit_ns` | 195 | 157 | 128 |
| `ladder_ua` | 83 | 100 | 121 |
| `r_head`, `r_foot` (ohm) | 20, 47 | 16, 39 | 12, 40 |
| `r_seg` (ohm) | 1491 | 1372 | 1254 |
| `r_sw1` .. `r_sw7` (kohm) | 0.34, 0.64, 0.28, 0.65, 2.28, 0.96, 1.30 | 0.24, 0.36, 0.22, 0.36, 0.75, 0.76, 1.15 | 0.21, 0.27, 0.21, 0.30, 0.45, 0.66, 1.07 |
| `sleep_na`, header held on | 0.38 | 3.1 | 65.6 |
| `tap_leak_max_fc`, header held on | 0.0004 | 0.042 | 2.9 (T6) |

The two crossings were run once each with `--at`, on the ladder opened at both ends. At ss 1.08 V 85 C (`--corner ss_cold --at temp=85`) the tap errors run from +0.00033 at T1 to −0.00030 at T7, τ is 194 ns, `err_max_vdd` is 0.00007, `sleep_na` is 2.2 and `tap_leak_max_fc` is 0.13. At ff 1.08 V 85 C (`--corner ff_hot --at vdd=1.08`, with `vlogic` left at 1.32 V) the footer rises to 50 ohm and the tap errors run from +0.00076 at T1 to +0.00004 at T7, τ is 131 ns, `sleep_na` is 43 and `tap_leak_max_fc` is 2.0.

Every tank is within 0.00012·VDD of its tap at the end of `pre` at every corner and crossing, from empty and from full tanks. Between corners the taps move by about 0.0004·VDD at the three corners and by 0.0010·VDD over all five runs (T1, from −0.00025 at tt to +0.00076 at ff 1.08 V). The off pMOS switches move each tank by at most 2.9 fC a period at ff_hot against the aim of 5 fC, and they push charge into the tanks, against the direction of the switch bank's leakage. Segment mismatch was not simulated here.

### Steady-state levels

The ideal-switch recursion at CTT/CL = 9.9 puts the tanks at 0.196, 0.311, 0.426, 0.541, 0.656, 0.770 and 0.885·VDD, and the taps sit at (12 + 7k)/61 of the supply. The charger model on the variant's block simulations at each corner gives the levels below (`model8` in `signoff run signoff/pclk8.toml`, 2026-12-23, schematic, with each tank's drift while open as `tank_charge`). They lie within 0.0016·VDD of the taps at every corner, so the preset leaves the fifth period 0.03 to 0.10% off steady state in the model and 0.01 to 0.05% in the whole-macro bench, against 4.7 to 5.3% for taps at k·VDD/8.

| Tank | Ideal | Tap | Model tt | Model ss_cold | Model ff_hot |
|---|---|---|---|---|---|
| T1 | 0.196 | 0.1967 | 0.1962 | 0.1970 | 0.1967 |
| T2 | 0.311 | 0.3115 | 0.3110 | 0.3117 | 0.3116 |
| T3 | 0.426 | 0.4262 | 0.4257 | 0.4256 | 0.4267 |
| T4 | 0.541 | 0.5410 | 0.5405 | 0.5397 | 0.5419 |
| T5 | 0.656 | 0.6557 | 0.6555 | 0.6559 | 0.6573 |
| T6 | 0.770 | 0.7705 | 0.7704 | 0.7702 | 0.7718 |
| T7 | 0.885 | 0.8852 | 0.8852 | 0.8848 | 0.8860 |

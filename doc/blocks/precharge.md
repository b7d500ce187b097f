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

# Core layout

The core (switch bank, gate drivers, tank precharge and the three tanks) is drawn as one leaf cell, `pclk_core`, by KLayout Python from the kit's SG13_dev PCells, so it holds the whole power half. Only the load stays schematic. `make layout` runs `layout/pclk_core.py`, which draws each block from its own file and joins them, writes `build/layout/pclk_core.gds` and then the LEF abstract `build/layout/pclk_core.lef`; neither is committed. `make layout-plot` redraws `doc/pclk_core_layout.png` from the GDS.

![Core layout](../pclk_core_layout.png)

## Floorplan

| Block | File | Size (um) | Place |
|---|---|---|---|
| Tanks | `layout/tanks.py` | 301.24 x 225.93 | left, from the lower edge up (doc/blocks/tanks.md) |
| Gate drivers | `layout/driver.py` | 58.20 x 14.60 | lower right, enables on the lower edge |
| Switch bank | `layout/switch.py` | 23.58 x 14.30 | centred above the drivers |
| Precharge | `layout/precharge.py` | 27.89 x 47.38 | centred above the bank |
| Core | `layout/pclk_core.py` | 383.25 x 225.93 (86,588 um²) | |

The blocks other than the tanks are placed from their bounding boxes. The eight gate nets cross an 8 um channel from the drivers' top edge to the bank's bottom edge, each on its own Metal4 track with Metal3 risers. The three tank nets cross an 8 um channel to the precharge on 1.2 um Metal4 tracks at 2 um pitch, which run on to the left under the core to the tanks' TopMetal1 buses. Two 2 um Metal5 straps carry `vss` and `vdd` over the drivers, the bank and the precharge, with `vss` on the side of the tanks. The blocks use Metal1 to Metal3 inside.

`pc` leaves the bank on its 0.65 um Metal2 strip and runs straight to the right edge, 22.1 um beyond the bank. `pre` leaves the precharge on Metal2, comes down the right side on Metal3, and reaches the lower edge on Metal2 beside the enables. The pins are labelled in the top cell:

| Pin | Layer | Place |
|---|---|---|
| `en1` to `en5`, `pre` | Metal2 | lower edge, in that order from left to right, the enables at an 11.64 um pitch from x = 323.55 um and `pre` at x = 381.75 um |
| `pc` | Metal2 | right edge, y = 25.90 to 26.55 um |
| `t1`, `t2`, `t3` | TopMetal1 | inside, on each tank's bus where it meets its Metal4 track |
| `vdd`, `vss` | Metal5 | the supply straps |

## Matching and wells

- The switch bank is one row in gate order (S1, S2n, S2p, S3n, S3p, S4n, S4p, S5), so each transmission gate's two devices stand side by side and each gate runs straight down to its port.
- Every switch's `pc` diffusions sit on one 0.65 um Metal2 strip along the row, which leaves the cell at its right edge. The tank straps run above it with four vias per finger.
- The five driver chains are drawn by one function from their size tables and placed side by side at an 11.64 um pitch in one orientation.
- The four ladder segments are straight, side by side and in one orientation, with a dummy segment at each end whose ends and body sit on vss. LVS drops the dummies.
- Each tank's four units are alike and side by side in one row, with every bottom plate on vss.
- Every pMOS well is on vdd and every nMOS body on vss. The bank has a full-width ptap under its vss rail and a full-width ntap under its vdd rail, and each driver chain has its own pair of taps.

## Checks

`signoff run signoff/pclk_core.toml` runs the kit's KLayout DRC deck and LVS (Magic and netgen) on the core, checks the LEF abstract against the GDS, then simulates the extracted netlist (Magic, capacitance only). Extraction with the twelve MIM units takes about a second.

The capacitance on `pc` inside the core was 92.6 fF on the extracted layout against 75.8 fF on the schematic at tt, from the `pc_cap` bench before the tanks were drawn (every switch open, tanks at their steady levels, `pc` at mid-rail, 1 MHz). With `pc` now drawn to the leaf's edge, the 40 fF estimate for the wire to the macro pin has left `ip/pclk_power.spice`.

| Figure, extracted layout | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst plateau end, `core_plateau` (at most 0.06), / VDD | 0.05408 | 0.05441 | 0.05616 |
| capacitance on `pc` besides CL, PFAL gate inputs included, pF | 0.0712 | 0.0716 | 0.0704 |
| tanks, smallest and largest, pF | 33.09, 33.16 | 36.38, 36.45 | 29.80, 29.87 |
| wiring on `pc`, `t1`, `t2`, `t3`, fF | 15.0, 74.2, 102.7, 96.1 | same | same |

The figures come from `signoff run signoff/pclk_core.toml` and `signoff run signoff/pclk.toml` on merge commit d88fe38 (2026-12-23, both SIGNOFF PASS), the plateau from `core` and the capacitances besides the wiring from `model_blocks`. The wiring is the sum of the extracted capacitors that touch each net in that run's netlist, coupling included. The margin at ff_hot is 0.0038·VDD. Before the switches were narrowed and with the 40 fF estimate on `pc` and the schematic tanks it was 0.0022·VDD (0.05782), and with the tanks drawn on the wider switches 0.0025·VDD (0.05754), when the wiring on `pc` read 21.5 fF, 8.8 fF of it to T3 through the S4 pMOS fingers (`signoff extract signoff/pclk_core.toml` of that layout).

## Layout abstract

The LEF abstract is written by Magic from the GDS (`gds readonly true`, then `lef write -hide`), so it keeps the pins and covers the rest of each layer with obstructions. The configurations list it in the core's `lef` key, and `signoff run` checks that each pin lies on its own net's metal and that all metal is under a pin or an obstruction. Every label is made a port before the abstract is written, because a GDS label alone gives Magic no pin.

# Core layout

The core (switch bank, gate drivers and tank precharge) is drawn as one leaf cell, `pclk_core`, by KLayout Python from the kit's SG13_dev PCells. The tanks and the load stay schematic. `make layout` runs `layout/pclk_core.py`, which draws each block from its own file and joins them, and writes `build/layout/pclk_core.gds`; no GDS is committed. `make layout-plot` redraws `doc/pclk_core_layout.png` from that GDS.

![Core layout](../pclk_core_layout.png)

## Floorplan

| Block | File | Size (um) | Place |
|---|---|---|---|
| Gate drivers | `layout/driver.py` | 56.00 x 19.10 | bottom, enables on the lower edge |
| Switch bank | `layout/switch.py` | 25.08 x 14.30 | centred above the drivers |
| Precharge | `layout/precharge.py` | 27.89 x 47.38 | centred above the bank |
| Core | `layout/pclk_core.py` | 56.00 x 93.78 (5252 um² of drawn area) | |

The eight gate nets cross an 8 um channel from the drivers' top edge to the bank's bottom edge, each on its own Metal4 track with Metal3 risers. The three tank nets cross a 5 um channel to the precharge on 0.6 um tracks. Two 2 um Metal5 straps carry vdd and vss over all three blocks. The blocks use Metal1 to Metal3 inside, and the core's pins are labelled in the top cell (`en1` to `en5` and `pre` on Metal2, `pc` on Metal2 at the bank's right edge, `t1` to `t3` on their Metal4 tracks, `vdd` and `vss` on Metal5).

## Matching and wells

- The switch bank is one row in gate order (S1, S2n, S2p, S3n, S3p, S4n, S4p, S5), so each transmission gate's two devices stand side by side and each gate runs straight down to its port.
- Every switch's `pc` diffusions sit on one 0.65 um Metal2 strip along the row, which leaves the cell at its right edge. The tank straps run above it with four vias per finger.
- The five driver chains are drawn by one function from their size tables and placed side by side at an 11.2 um pitch in one orientation.
- The four ladder segments are straight, side by side and in one orientation, with a dummy segment at each end whose ends and body sit on vss. LVS drops the dummies.
- Every pMOS well is on vdd and every nMOS body on vss. The bank has a full-width ptap under its vss rail and a full-width ntap under its vdd rail, and each driver chain has its own pair of taps.

## Checks

`signoff run signoff/pclk_core.toml` runs the kit's KLayout DRC deck and LVS (Magic and netgen) on the core, then simulates the extracted netlist (Magic, capacitance only). Both checks passed on the drawn core (zero DRC errors, LVS matched). Run alone with scratch configurations, each block also passed DRC and LVS.

The capacitance on `pc` inside the core, from the `pc_cap` bench (every switch open, tanks at their steady levels, `pc` at mid-rail, 1 MHz), is 92.6 fF on the extracted layout against 75.8 fF on the schematic at tt (91.0 and 74.4 fF at ff_hot), so the drawn wiring adds about 17 fF. The extraction puts 19.7 fF of wiring and coupling capacitance on `pc`, most of it to T3 through the S4 pMOS fingers. The 40 fF estimate for the wire from the bank to the macro pin sits in `ip/pclk_power.spice`, outside the drawn cell.

# Core layout

The core (switch bank, gate drivers, tank precharge and the three tanks) is drawn as one leaf cell, `pclk_core`, by KLayout Python from the kit's SG13_dev PCells, so it holds the whole power half. Only the load stays schematic. `make layout` runs `layout/pclk_core.py`, which draws each block from its own file and joins them, writes `build/layout/pclk_core.gds` and then the LEF abstract `build/layout/pclk_core.lef`; neither is committed. `make layout-plot` redraws `doc/pclk_core_layout.png` from the GDS.

Each block's draw function takes its table as an argument: the switch devices (`switch.DEVICES`), the driver chains (`driver.CHAINS`), the precharge devices, ladder and tracks (`precharge.DEVICES`, `precharge.LADDER`, `precharge.TRACKS`) and the tank array (`tanks.ARRAY`). `assemble()` in `layout/pclk_core.py` places and joins the blocks from a floorplan table (`PLAN`). The 8-step variant's leaf `pclk8_core` is drawn by the same functions from the tables in `layout/pclk8_core.py` (see the last section).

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

## Shared functions and the 4-step's GDS

The block functions took their tables as arguments, and the 4-step's assembly became a function of its floorplan table, with the 4-step's tables unchanged. Every new case is a parameter that the 4-step leaves at its old value (the tank array in columns, the precharge's tank lines without a jog, a gate tied to its tank, a strip floorplan), so the 4-step's GDS must not move. We checked this by an XOR in KLayout of `build/layout/pclk_core.gds` at commit 0fc1003 against the GDS built by the same Makefile from commit 1e7cf37, the scripts before the change:

    git archive 1e7cf37 | tar -x -C build/landed && make -C build/landed build/layout/pclk_core.gds
    $PYTHON_EXE -c "
    import sys, pya
    a, b = pya.Layout(), pya.Layout(); a.read(sys.argv[1]); b.read(sys.argv[2])
    keys = {(i.layer, i.datatype) for l in (a, b) for i in l.layer_infos()}
    region = lambda l, k: pya.Region(l.top_cell().begin_shapes_rec(l.layer(*k)))
    texts = lambda l, k: sorted(str(i.shape().text.transformed(i.trans())) for i in l.top_cell().begin_shapes_rec(l.layer(*k)).each() if i.shape().is_text())
    print('differing shapes', sum((region(a, k) ^ region(b, k)).count() for k in keys), 'differing label layers', sum(texts(a, k) != texts(b, k) for k in keys))
    " build/layout/pclk_core.gds build/landed/build/layout/pclk_core.gds

It printed `differing shapes 0 differing label layers 0`, and the LEF abstract written from it is the same file. `signoff run signoff/pclk_core.toml --only drc,lvs` at commit 0fc1003 passed both (zero DRC errors, LVS matched).

The 4-step's layout faults were rebased onto the shared functions. Each patched GDS was built with the new scripts and XORed in the same way against the GDS that the old patch gives with the scripts of 1e7cf37: zero differing shapes for `s2_well_on_tank`, `tank_joint_short`, `s3_min_length` and `s3_finger_width`. Outside CI we then ran the catching check on the patched copies: `signoff run signoff/pclk_core.toml --only lvs` failed for `s2_well_on_tank` (a pMOS body on `t1`) and for `tank_joint_short` (6 cap_cmim in the layout, 3 in the schematic), and `signoff sim signoff/pclk_core.toml core --corner ss_cold` of `s3_min_length` read a worst plateau end of 0.07466·VDD, over the 0.06 of `core_plateau`. `s3_finger_width` was not simulated here; its patched GDS equals the old one, so `model_plateau` sees the same layout as before.

## 8-step variant

The variant's power half is one leaf, `pclk8_core`, drawn by `layout/pclk8_core.py`, which holds the variant's tables and calls `assemble()` with a strip floorplan. One tank a row, as in the 4-step, would give an array of 140 by 489 um, so the fourteen 68.61 um units stand in two rows of seven, each tank a column of two stacked units joined on TopMetal1, with every bottom plate on one `vss` Metal5 plate. The bank, the nine chains and the precharge lie in a strip under the array's long side.

![8-step core layout](../pclk8_core_layout.png)

| Block | Size (um) | Place |
|---|---|---|
| Tanks | 488.67 x 139.62 | top, T1 to T7 from left to right |
| Gate drivers | 101.70 x 15.60 | lower right, enables on the lower edge |
| Switch bank | 27.14 x 15.33 | right-aligned above the drivers |
| Precharge | 263.40 x 31.58 | left, mirrored, its top level with the bank's |
| Core | 488.67 x 199.05 (97,270 um²) | |

The leaf is 2.4% over the 95,000 um² of the floorplan estimate. The strip is 59.4 um tall: the drivers, the 8 um gate channel, the bank, a Metal4 `vdd` bar and the tank channel of seven 1.2 um Metal4 tracks at 2 um pitch.

- The bank's devices stand in the order of the gate ports (S1 to S9), with xm5r, T4's leakage return, beside S5 and its gate tied to T4's strap. Every drain on `pc` sits on one Metal2 strip, which leaves the bank 1.5 um from the leaf's right edge.
- The nine chains are drawn by the 4-step's chain function from the variant's chain table. Chains 1 to 5 have the first stage and the f stage, chains 6 to 9 the first stage and the b and c stages.
- The ladder's footer is a stack of two nMOS beside the ladder, joined on a track of its own (`foot`), as the precharge's other nets are.
- The 61 ladder units (w = 3 um, l = 2 um) stand in one row at a 4 um pitch with a dummy at each end. Neighbours join at alternate ends, and each tap drops to its track from a link between two equal units. The shortened units xr1_1 and xr8_7 are at the two ends of the row, as in the schematic.
- Each tank's track runs under the array from its ports on the bank and the precharge to its own column, where a 3 um TopMetal1 drop comes down from the column's first unit. T5's two tap switches stand on either side of T4's pair, so T5 has two lines into the channel.
- The `vss` straps of the two groups rise to the array's bottom plate. The `vdd` straps end on the Metal4 bar.

| Pin | Layer | Place |
|---|---|---|
| `pre`, `en1` to `en9` | Metal2 | lower edge, in that order from left to right at an 11.3 um pitch, `pre` at x = 377.48 um |
| `pc` | Metal2 | right edge, y = 26.90 to 27.55 um |
| `t1` to `t7` | TopMetal1 | inside, on each column's drop where it meets its track |
| `vdd`, `vss` | Metal5 | the supply straps, two each |

`signoff run signoff/pclk8_core.toml -j 1` on commit 0fc1003 gave SIGNOFF PASS, with `core8_plateau` met at the three corners and `t4_tap_on_t5` caught. Its checks on the leaf: zero errors in the kit's DRC on one thread, LVS matched by netgen, capacitance-only extraction, and the LEF abstract (`build/layout/pclk8_core.lef`, written by Magic as for the 4-step) checked against the GDS. The wiring in that extraction, summed over the capacitors that touch each net, coupling included:

| Net | `pc` | `t1` | `t2` | `t3` | `t4` | `t5` | `t6` | `t7` |
|---|---|---|---|---|---|---|---|---|
| Wiring, fF | 20.4 | 95.6 | 117.4 | 118.9 | 127.4 | 128.1 | 121.7 | 99.3 |

The schematic carried 25 fF on `pc` and 100 fF on each tank before the drawing replaced those estimates. `signoff/pclk8.toml` now lists the leaf with its layout and LEF, so every bench of the variant simulates the extraction, and `ip/pclk8_power.spice` keeps its estimates for the control wires.

`signoff/pclk8_core.toml` is of kind analog and holds one row on the leaf alone, `core8_plateau` (worst plateau end of `core8`, at most 0.080·VDD), in the project's own `signoff/pclk8_core.limits.toml` with the 4-step's three corners. Its planted fault `t4_tap_on_t5` gives T4's tap pMOS T5 as its source in the precharge table, which LVS must refuse.

The variant's benches ran on the extracted leaf outside CI, on commit 0fc1003:

| Figure, extracted leaf, schematic load | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst plateau end, `core8_plateau` (at most 0.080), / VDD | 0.07123 | 0.07238 | 0.07257 |
| least settled step in `core8` | 0.99981 | 0.99098 | 0.99996 |
| energy per period in `core8`, pJ | 3.718 | 3.224 | 4.419 |
| least settled step, `settling8_blocks` (at least 0.985) | 0.99980 | 0.99067 | not run |

The first three rows come from `signoff run signoff/pclk8_core.toml -j 1`, the last from `signoff sim signoff/pclk8.toml model8_blocks --corner CORNER`, whose other rows (`model8_plateau`, `model8_tanks`, `tank8_charge`) were met at both corners. `signoff sim signoff/pclk8.toml core8 --corner tt --samples 0` runs the same deck through the variant's configuration and read the same 0.07123·VDD at tt. `cycle8` and the block benches were not rerun on the extraction here.

The variant's circuit fault `t4_half_width` now halves xm5 in `ip/pclk8_switch.spice` and in the layout's table together, with `build = "make layout"`, because a patch of the schematic alone is simulated nowhere once the leaf is listed with its layout. On a patched copy after `make layout`, `signoff sim signoff/pclk8.toml model8_blocks --corner ss_cold` read `settling8_blocks` at 0.8588, under its 0.985, while `model8_plateau` stayed met at 0.0757·VDD. The planted layout fault `t4_tap_on_t5` was checked the same way: `signoff run signoff/pclk8_core.toml --only drc,lvs` on the patched copy passed DRC and failed LVS (T4 lacks a pMOS source, T5 has one more).

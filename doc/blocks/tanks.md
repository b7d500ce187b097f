# Tanks

Each of the three tanks is four cap_cmim units of 74.11 um a side in parallel, 33.0 pF at the typical corner with the kit's sidewall term. The kit models a unit up to 75 um a side, so four units is the fewest that reach 33 pF. The bottom plates sit on `vss`, so their substrate capacitance loads no signal net. The schematic is `ip/pclk_tanks.spice`, and `ip/pclk_core.spice` instantiates it, because the tanks are drawn inside the core leaf `pclk_core` (doc/blocks/layout.md). The block benches of the switch bank, the drivers and the precharge still use the schematic on its own.

| Port | Direction | Function |
|---|---|---|
| `t1`, `t2`, `t3` | inout | top plates, near VDD/4, VDD/2 and 3·VDD/4 |
| `vss` | supply | bottom plates |

## Drawing

`layout/tanks.py` places the kit's `cmim` PCell twelve times, one unit at a time, in three rows of four. Each row is one tank, T1 at the bottom and T3 at the top, so a tank's units are alike and side by side.

- The units abut on Metal5, so the bottom plates form one plate on `vss`. A 4 um Metal5 bridge along the leaf's lower edge joins it to the core's `vss` strap.
- Within a row, 20 um TopMetal1 joints join the top plates. The rows' top plates stand 2.23 um apart.
- A 3 um TopMetal1 bus per tank runs beside the array from the row's last unit to the tank channel between the switch bank and the precharge. There a via stack drops it to a 1.2 um Metal4 track that reaches the bank and the ladder. T1's bus sits nearest the array, so no row's joint crosses another tank's bus.

The schematic has no wire estimate for the tanks, because LVS refuses an ideal element in a drawn cell's schematic. Magic extracts 75, 102 and 100 fF of wiring on `t1`, `t2` and `t3` (run of `signoff extract signoff/pclk_core.toml`, 2026-12-23). About 21 fF of it is between T1 and T2 and 26 fF between T2 and T3, along the facing edges of the rows' top plates. That is under 0.1% of a tank, and the charge that it moves between tanks is counted in every simulation of the extracted core.

## Measured tanks

`model_blocks` measures each tank on the simulated power half, with the drawn tanks of the extracted core, rather than on a replica. With every switch open, `pc` at mid-rail and the tanks at their steady levels, it drives each tank's source in turn at 1 MHz and reads the capacitance from the current. The figure therefore includes the switches' and the ladder's junctions and the wiring on that net.

The project's row `model_tanks` holds each tank within 3% of 33 pF times the kit's cap_cmim factor of the corner. The factors are those of the kit's area capacitance in its capacitor corners (1.0 typical, 0.9 at cap bcs and 1.1 at cap wcs), and a corner with any other cap setting fails the bench. Tanks of twice the size, as when the power half keeps its schematic tanks beside the drawn ones, read 100%.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| smallest tank, pF | 33.098 | 36.388 | 29.809 |
| largest tank, pF | 33.157 | 36.447 | 29.866 |
| `tank_err_pct` (at most 3), % | 0.47 | 0.41 | 0.56 |
| same, with `tanks_left_in_power` planted, % | 100.48 | 100.38 | 100.60 |

The figures come from the extracted layout (`signoff sim signoff/pclk.toml model_blocks --corner CORNER`, 2026-12-23). The planted row comes from the `faults` check of `signoff run signoff/pclk.toml --only faults` on the same day, which passed with every fault caught and every row of the clean run met. They were made before S2 and S4 were narrowed. The sign-off run of merge commit d88fe38 reads 33.090 to 33.156, 36.380 to 36.447 and 29.801 to 29.866 pF, and a `tank_err_pct` of 0.47, 0.40 and 0.56% at tt, ss_cold and ff_hot.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `tanks_left_in_power` | the power half keeps its schematic tanks beside the drawn core | `model_tanks` |
| `tank_joint_short` | each row's TopMetal1 joints stop one unit short, so three units float | `lvs` of the core |

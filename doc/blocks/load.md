# Bench load

The bench load stands for the adiabatic datapath that the macro drives. It is a 10 pF capacitor on `pc` and one PFAL AND/NAND gate supplied by `pc` (Vetuli, Di Pascoli and Reyneri, "Positive feedback in adiabatic logic"). The gate's outputs drive the inputs of a second, identical gate, so `y` and `yb` see a real next stage.

| Port | Direction | Meaning |
|---|---|---|
| `pc` | supply | power-clock of this gate |
| `a`, `ab` | in | dual-rail input A |
| `b`, `bb` | in | dual-rail input B |
| `y`, `yb` | out | AND and NAND rails |
| `vss` | supply | ground |

## Circuit

- CL is two 57.68 um squares of cap_cmim in parallel. The energy figure divides by this capacitor's value at each corner.
- The gate is the usual PFAL latch: a cross-coupled pMOS pair from `pc` to `y` and `yb`, and a cross-coupled nMOS pair from `y` and `yb` to `vss`. The AND tree (`a` in series with `b`) runs from `pc` to `y`, and the NAND tree (`ab` parallel to `bb`) from `pc` to `yb`.
- The pMOS bodies are tied to `pc`, their common source. A well on `vdd` is not available because the port list has no `vdd`, and a body on `pc` can never forward-bias a pMOS junction because every drain stays between `vss` and `pc`. The rule that puts every well on `vdd` applies to the switch bank and the IP, not to this bench load.
- The second gate has its power-clock pin on `vss` because the next phase is not modelled. Its `b` and `bb` inputs are tied to `vss`, so `y` and `yb` each see one nMOS gate and its wire. Its own outputs float near `vss`.
- Wire loads are 2 fF on `y` and `yb` (about 10 um of Metal1/Metal2 inside the gate and 10 um to the next one, at 0.1 fF/um) and 0.5 fF on the node inside the AND tree.

| Device | W/L (um) | Reason |
|---|---|---|
| pMOS latch pair | 0.5/0.13 | pulls the high rail to `pc` during hold |
| nMOS latch pair | 0.3/0.13 | clamps the low rail, small to keep the gate's own energy low |
| AND and NAND trees | 0.5/0.13 | evaluate early in the ramp while `pc` is low |

Every size is small because the gate's own energy comes out of `pc`. With these sizes the high rail follows `pc` to within 0.6% of VDD at every corner (see below), so we did not size further.

## Testbench

`bench/load_gate.sp` drives `pc` with a 400 ns trapezoid (100 ns ramp up, 100 ns hold at VDD, 100 ns ramp down, 100 ns at 0) through 50 ohm. The dual-rail inputs come through 1 kohm from sources that behave like a preceding PFAL phase 100 ns ahead, so a true rail ramps up during our wait, holds at VDD during our evaluate and ramps down during our hold. Five periods carry (a, b) = 11, 00, 01, 10, 11.

The bench prints two figures:

- `errors`: wrong rails at mid-hold, where a high rail below 0.5 VDD or a low rail above 0.5 VDD counts one error each (ten rails in all).
- `high_min_vdd`: the lowest high rail over every hold window, divided by VDD.

The specification asks for outputs of at least 0.85 VDD during hold at every corner. We checked that the bench fails when the expected pattern is wrong (a swapped period gave `errors = 2`).

## Results

Schematic, `signoff sim signoff/pclk.toml load_gate --corner CORNER`:

| Corner | errors | high_min_vdd |
|---|---|---|
| tt | 0 | 0.9948 |
| ss_cold | 0 | 0.9942 |
| ff_hot | 0 | 0.9953 |
| ff_hot at 1.08 V (`--at vdd=1.08`) | 0 | 0.9953 |

Note that the ideal trapezoid reaches VDD during hold. In the macro the switch bank's S5 sets how close `pc` gets to VDD, so the `cycle` bench is the one that holds the gate to the specification.

# Gate drive energy

The five driver chains and the switch gates that they charge take 5 to 7% of CL·VDD² a period, the largest part of the energy above the charge-sharing floor. This note gives where that energy goes, chain by chain, and what two block benches showed about cutting it. The chains themselves are described in doc/blocks/switch.md, and the stretch budget and the attempts in doc/energy.md.

## Split by chain

The `drive_split` bench runs each chain from its own supply. It places six copies of `pclk_driver` on the real switch bank, tanks and load: copy k drives chain k from the steady-state enables of `bench/pclk_enables.spice` and holds its other four enables low, and a sixth copy holds every enable low. Four fifths of the sixth copy's energy is taken off each chain, as the leakage of its four idle chains. A zero-volt source in each gate net reads the charge that flows into the switch gate while it rises, and the 6 fF wiring estimate of each gate net sits on the driver side of that source. The second period (400 to 800 ns) is measured.

Each chain's own energy is its supply energy less VDD times the charge of its switch gates. It holds the chain's internal nodes and junctions, the crowbar current of its skewed stages, its leakage and the wiring estimate (6 fF on each gate net, 10.5 fJ a rising edge at ff_hot and 7.0 fJ at ss_cold, 147 and 98 fJ a period over the eight nets). The bench cannot part crowbar from the internal nodes.

Every figure below comes from the schematic, by `signoff sim signoff/pclk.toml drive_split --corner CORNER` (2026-12-23). The first table is the design as it was before resizing (S2's nMOS 16 um, S3's 32 um, S4's pMOS 64 um).

| Chain (gates) | ff_hot, chain, fJ | gate charge, fC | own, fJ | ss_cold, chain, fJ | gate charge, fC | own, fJ |
|---|---|---|---|---|---|---|
| 1 (`g1`) | 42.9 | 6.7 | 34.0 | 23.9 | 5.2 | 18.3 |
| 2 (`g2`, `g2b`) | 229.0 | 67.3 + 13.9 | 121.8 | 133.4 | 50.9 + 11.2 | 66.2 |
| 3 (`g3`, `g3b`) | 452.3 | 190.0 + 26.7 | 166.3 | 228.1 | 123.8 + 18.5 | 74.4 |
| 4 (`g4`, `g4b`) | 509.2 | 17.0 + 221.9 | 193.8 | 287.0 | 13.8 + 164.0 | 95.1 |
| 5 (`g5b`) | 60.5 | 10.9 | 46.1 | 33.3 | 8.4 | 24.2 |
| Total | 1294 | 555 (733 fJ) | 562 | 706 | 396 (428 fJ) | 278 |

So the switch gates take 57% of the drive at ff_hot and 61% at ss_cold, and the chains burn the rest. At ff_hot the gate charge per micron of the main devices, per closing, is 2.1 fC/um for S2's nMOS, 3.0 fC/um for S3's nMOS at 0.35 um and 1.7 fC/um for S4's pMOS. These are larger than the gate capacitance times VDD because the overlap and the channel charge at the tank's level come with them.

After resizing (S2's nMOS 9 um, S4's pMOS 28 um, the small devices of the transmission gates 2 um, and the stages that drive them scaled, doc/blocks/switch.md):

| Chain | tt, chain, fJ | own, fJ | ss_cold, chain, fJ | own, fJ | ff_hot, chain, fJ | gate charge, fC | own, fJ |
|---|---|---|---|---|---|---|---|
| 1 | 31.3 | 24.2 | 23.9 | 18.3 | 42.7 | 6.7 | 33.8 |
| 2 | 125.3 | 77.7 | 97.2 | 59.8 | 164.8 | 38.3 + 7.0 | 105.0 |
| 3 | 296.7 | 99.0 | 214.4 | 70.6 | 427.5 | 190.0 + 13.5 | 159.0 |
| 4 | 214.4 | 99.8 | 162.6 | 73.9 | 289.2 | 8.6 + 100.9 | 144.7 |
| 5 | 43.9 | 32.3 | 33.3 | 24.2 | 60.3 | 10.9 | 45.9 |
| Total | 712 | 333 | 531 | 247 | 985 | 376 (496 fJ) | 488 |

The drive falls by 24% at ff_hot. Chain 3 is now the largest, most of it S3's 32 um nMOS gate, and the chains' own energy (488 fJ at ff_hot) is as large as the gates'. The schematic bench reads more than the model's drive energy on the extracted core (0.98 against 0.88 pJ at ff_hot, doc/energy.md). The 6 fF wiring estimates account for up to 0.15 pJ of that, and the difference was not split further.

## Gate charge recycling

`gate_recycle` tests the recycling of S3's nMOS gate through T1 and of S4's pMOS gate through T3, the only tanks at which each switch stays off against every `pc` level next to it. It copies chain 3's f stage and chain 4's c stage with the inputs of the single device and of the stack brought out apart, so that the stage can float while a step switch (a 4 um device with its own inverter) joins the gate to its tank for 0.8 ns. A plain copy of the same stages switches at once. `pc` is forced through 50 ohm along its steady-state levels, and the tanks are sources at the ideal-switch levels, so that the net charge each gate moves in or out of its tank can be read. The bench counts the stage supply, the charge that the stage inputs draw, and the step switch's inverter and input.

| Figure | tt | ss_cold | ff_hot | Bound |
|---|---|---|---|---|
| supply charge a period, plain, fC | 300.1 | 245.2 | 362.6 | |
| same, with recycling, fC | 290.9 | 238.5 | 352.9 | |
| saving, fJ a period | 11.1 | 7.2 | 12.8 | |
| of which the step switches' drive, fC | 102.4 | 88.7 | 119.6 | |
| net charge out of T1 a period, fC | -90.6 | -64.1 | -122.0 | 20 either way |
| net charge out of T3 a period, fC | 71.4 | 58.7 | 84.4 | 20 either way |
| S4's current with `pc` at VDD and `g4b` at T3, uA | 0.65 | 0.003 | 25.6 | |
| S4's current with `pc` at VDD and `g4b` at VDD, nA | 0.39 | 0.001 | 40.6 | |
| later opening of S3 and of S4, ns | 0.84, 0.32 | 0.74, 0.51 | 0.84, 0.73 | |

These are for the bank after the first resizing step (S4's pMOS at 28 um with its 4 um nMOS, chain 4's c stage at 3.5 um) and come from the schematic, by `signoff sim signoff/pclk.toml gate_recycle --corner CORNER` (2026-12-23). On the bank before resizing (S4's pMOS at 64 um, c stage at 8 um) the same bench read a saving of 146 fJ at ff_hot, 122 fC into T1, 159 fC out of T3 and 58 uA through S4 with its gate at T3.

The net exchange is not a second-order effect of the nonlinear gate capacitance. A gate that is stepped through a tank at level v takes C·v from it on the way up and returns C·(VDD - v) on the way down, so a tank away from mid-rail gains or loses C·(VDD - 2v) at every closing. With T1 near 0.3·VDD and T3 near 0.77·VDD, the linear part alone is 0.4 and 0.54 of the gate's C·VDD, far above the 0.02 pC a period that the plateau budget allows. The opening is also delayed by the tank step, which comes off the dead time, and a pMOS gate at T3 while S5 pulls `pc` to VDD lets S4 conduct. Recycling was therefore not built. The figures and the model's reading of them are attempt 2 in doc/energy.md.

# Design failures

Each failure met while building the macro, with its cause and fix.

- **Kit MOS instances rejected.** A bench instance written as `m1 ... sg13_lv_nmos` stopped ngspice
  with "could not find a valid modelname". The kit's devices are subcircuits around the PSP model,
  so every MOS instance is written with an `x` prefix.
- **Load capacitance read 2.5% low in a test record.** The replica's charge was integrated only to
  the end of its ramp on a coarse grid, which cut half a sample of current. The charge is now taken
  well after the ramp, when the replica holds its voltage.
- **Precharge middle tap too slow.** The VDD/2 tap switch read 3.3 kohm at ss_cold and the fitted
  time constant 357 ns, over 0.3 us. A minimum-length gate at mid-rail has about 0.54 V of drive
  there. The tap is now a 32u/0.5u nMOS with a 10u pMOS, 254 ohm (doc/blocks/precharge.md).
- **Precharge sleep leakage.** Header and footer sized for 10 ohm at L = 0.13 um drew 270 nA at
  ff_hot through the off ladder. The header is now 100u/0.5u and the footer 8u, about 80 ohm each,
  23.6 nA at ff_hot.
- **Precharge taps pulled to mid-rail.** About 80 ohm of header and footer against 2.9 kohm segments
  moved the taps by 0.0034 VDD. The end segments are shortened by the switches' typical resistance,
  leaving at most 0.00053 VDD at the three corners.

# Design failures

Each failure met while building the macro, with its cause and fix.

- **Kit MOS instances rejected.** A bench instance written as `m1 ... sg13_lv_nmos` stopped ngspice
  with "could not find a valid modelname". The kit's devices are subcircuits around the PSP model,
  so every MOS instance is written with an `x` prefix.
- **Load capacitance read 2.5% low in a test record.** The replica's charge was integrated only to
  the end of its ramp on a coarse grid, which cut half a sample of current. The charge is now taken
  well after the ramp, when the replica holds its voltage.

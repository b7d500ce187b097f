Design review findings
======================

The plan was reviewed before design work by reviewers who had only the specification and the plan.
This table keeps each finding with its severity, the fix taken into the design, and the test or run
that covers it. A run that is not built yet is named as such, and its item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pMOS wells tied to their own tanks. In hold, ``pc`` sits at VDD while the S2 well sits at
       T1, so the drain junction is forward-biased by about 0.9 V and pumps T1 and the substrate.
     - high
     - Every pMOS well on ``vdd``, every nMOS body on ``vss``, in every block. S3 is sized with the
       resulting body effect.
     - ``switch_wells`` block bench at ff_hot with ``pc`` at VDD and the tanks at their lowest
       levels (doc/blocks/switch.md), and ``cycle`` at ff_hot (energy, pfal_high).
   * - 2
     - Plateau budget summed line by line. Uniform 98.5% settling gives 0.0592 VDD by the
       charge-balance recursion, over the 0.06 limit with parasitics and injection.
     - high
     - S2 and S4 settle to 99.9% (390 ohm at ss_cold), S3 to 98.5% (640 ohm). The model computes
       the plateau as a whole.
     - ``switch_ron`` block bench at ss_cold (doc/blocks/switch.md). The model tests are not built
       yet and stand in the pending list under the model row.
   * - 3
     - S3 at ss_cold is subthreshold at minimum length, while a long device breaks the gate-drive
       budget, so a length picked by rule fails one row or the other.
     - high
     - S3's W and L come from a sweep of on-resistance times gate capacitance at ss_cold and
       mid-rail.
     - ``s3_sweep`` block bench at ss_cold, cited beside the devices and in doc/blocks/switch.md.
   * - 4
     - Precharge time constant set by the shared ladder, (1.71 Rseg + Rswitch) CT, not by the tap
       resistance alone. Header and footer resistance squeezes the taps to mid-rail, and the wake
       synchroniser adds cycles before ``pre``.
     - high
     - Time constant at most 0.3 us at ss_cold with res and cap wcs, header and footer shift under
       0.001 VDD, ``pre`` for 76 cycles after synchronisation.
     - ``precharge`` block bench (doc/blocks/precharge.md); ``cycle`` prints each tank's error
       at the end of the preset or 2 us after the ``wake`` edge, whichever is sooner, and the time
       from ``wake`` to the end of the preset (``tank1_err_vdd`` to ``tank3_err_vdd``,
       ``preset_end_us``). The logic bench checks the 80-cycle bound from the pin.
   * - 5
     - A ``.ic`` near steady state is erased by the precharge of every wake, and a 0.2% agreement
       test of two periods stops about 1% short of steady state.
     - high
     - No ``.ic`` on the tanks. ``cycle`` runs 30 periods after precharge and fails when the
       geometric estimate of the remaining error, fitted over the last 21 periods, exceeds 0.05%.
     - ``tests/test_measure.py``: a geometric sequence with a known limit, one that has not
       converged (must fail), and the command failing on an unsettled record. ``cycle`` prints
       ``steady_rem_pct`` at every corner (README, results).
   * - 6
     - Energy budget stated at 10 pF. At ff_hot CL is 9.0 pF, gate capacitance and leakage are
       higher, and the budget reaches 45% with no margin.
     - high
     - Budget stated at ff_hot with 2.3% margin. Chains taper near fan-out 6 with stacked
       slow-edge devices.
     - ``driver_dead`` block bench prints the drivers' leakage at ff_hot; ``cycle`` at ff_hot.
       The model's budget lines are not built yet (pending under the model row).
   * - 7
     - S5 sized only to settle within its 125 ns leaves ``pc`` at 0.856 VDD when hold starts,
       on the 0.85 limit of the PFAL output.
     - medium
     - S5 time constant at most 20 ns at ss_cold, so ``pc`` is at least 0.9 VDD at c = 4.
     - ``cycle`` prints ``pc_hold_vdd``, the lowest ``pc`` one step after S5 closes, at every
       corner.
   * - 8
     - Separate benches that each reach steady state from precharge, and faults rerun at every
       corner, push CI past 30 minutes.
     - medium
     - One ``cycle`` deck per corner gives every transistor figure. Circuit faults are caught by
       short block benches.
     - The README records CPU time per period (36 to 43 s in the last clean-clone runs, over the
       15 s budget; doc/cpu.md and ``signoff/pending``) and CI's wall and CPU time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - ``wake`` falls during precharge and the system holds ``clk`` at once, since ``ready`` is
       low in precharge as in sleep. The low ``wake`` never passes the synchroniser, so ``pre``
       stays high and the ladder draws about 62 uA through the whole power-down.
     - medium
     - The system keeps ``clk`` running for at least 24 cycles after ``wake`` falls before it
       holds it (README, use in a system). The sequencer returns to sleep from precharge within
       four cycles (or at the end of one period, when ``wake`` falls in the last two preset cycles or
       the gap cycle) and from cycling at the end of the period.
     - The logic bench (``seq_bench`` row, met) checks that sleep is reached within 24 cycles of
       ``wake`` falling in every count of a period, in every precharge cycle and in the gap cycle
       after the preset.

Review of the first cut and of the layout plan
----------------------------------------------

The first cut was read with its clean-clone records at three corners and with ``cycle`` runs of
copies of the design, and the plan for drawing the core was reviewed by a reviewer who had no part
in it. Each case was checked against the records before the work below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - ``vlogic`` at 1.08 V with ``vdd`` at 1.32 V (ff_hot): the drivers' first-stage pMOS keeps
       0.24 V of gate drive, so the drivers draw 1.24 uA with two enables high against 0.038 uA,
       ``cycle`` reads 40.95% against 38.90%, and sleep current rises from 69 nA to 669 nA.
     - medium
     - ``vlogic`` and ``vdd`` are one rail: ``vlogic`` connects to the supply of ``vdd``, at most
       50 mV apart (README, ports and use in a system). The drivers keep their input stage.
     - ``cycle`` and ``driver_dead`` at ff_hot with ``vlogic`` at 1.27 V, the worst pair allowed
       (crossing X5 in doc/crossings.md, energy and sleep current recorded).
   * - 11
     - S3's recover step at ss_cold settles only 97.4% in the whole circuit, because its nMOS source
       is T2 at 0.53 VDD, while the first ``switch_ron`` (ideal gate sources, tanks at 0.28, 0.5
       and 0.72 VDD) read 99.8%.
     - medium
     - ``switch_ron`` now drives the bank through the real drivers from kit-cell enables, starts
       the tanks at their steady levels and measures the second period: it reads 97.1% with the
       24 um nMOS, in agreement with the whole circuit. The nMOS is widened to 32 um (ng=4), which
       settles the step to 99.2%.
     - ``switch_ron`` at ss_cold (doc/blocks/switch.md); ``cycle`` at ss_cold.
   * - 12
     - Plateau margin of 0.0021 VDD at ff_hot, where each 0.1 pF on ``pc`` costs about
       0.0005 VDD, so extraction can break the row.
     - high
     - The five switches' ``pc`` diffusions share one short Metal2 strip, and the junction area on
       ``pc`` stays as simulated. The ``pc_cap`` bench reads 92.6 fF inside the drawn core against
       75.8 fF on the schematic at tt.
     - ``core_plateau`` and the ``cycle`` plateau rows on the extracted core; ``pc_cap``
       (doc/blocks/layout.md).
   * - 13
     - ``cycle`` costs 23 to 25 s of CPU a period, 139 CPU-minutes for CI; on 2 cores the next
       runs would take CI past 120 minutes.
     - high
     - The clock and the PFAL trapezoid are counted pulse sources, so no breakpoints fall in the
       power-down. The supply charge is integrated in the simulator and the step may grow to
       100 ns, paced by a sine during the clock bursts. ``cycle`` costs 17 to 20 s a period and
       CI 125 CPU-minutes. The 15 s budget stands in ``signoff/pending``, with the attempts in
       doc/cpu.md.
     - The clean-clone ``.ci/run`` CPU and wall time in the README.
   * - 14
     - A circuit fault changed in the schematic alone cannot move ``core_plateau``, which simulates
       the extraction of the unchanged layout; only LVS would catch it.
     - high
     - The fault's patch changes ``ip/pclk_switch.spice`` and ``layout/switch.py`` together and
       rebuilds the layout, so LVS stays matched.
     - ``[[fault]]`` ``s3_min_length`` in ``signoff/pclk_core.toml``, caught by
       ``spec:core_plateau`` (0.0749 VDD at ss_cold).
   * - 15
     - A core bench that exits non-zero while the plateau still moves turns the faulted case into
       an error, which the faults check does not count.
     - high
     - The core bench always prints ``plateau_err_vdd``; the fitted remaining drift
       ``plateau_rem_vdd`` has its own row (at most 0.0002 VDD), and a sequence that has not
       converged reads as its whole span. The tanks start at the ideal-switch levels.
     - ``core_plateau`` and ``core_plateau_rem`` at three corners in ``signoff/pclk_core.toml``.
   * - 16
     - Listing only leaf cells drops the blocks that the block benches need, a core schematic that
       names its blocks without including them fails LVS, and listing the tanks or load in the
       analog configuration fails the row for want of a layout.
     - high
     - The three blocks stay listed in ``signoff/pclk.toml``, ``ip/pclk_core.spice`` includes
       them, and ``signoff/pclk_core.toml`` lists the core alone while its deck includes the
       power half, tanks and load.
     - ``signoff run`` on both configurations (LVS matched, rows simulated on the extraction).
   * - 17
     - The 40 fF ``pc`` wire estimate sits inside the drawn core, where LVS refuses an ideal
       element.
     - medium
     - The estimate moves to ``ip/pclk_power.spice``, and the core bench is built on the power
       half.
     - The plateau rows of both configurations.

Review of the model and flow plan
---------------------------------

The plan for the charger model, the sequencer's flow and the datasheet was reviewed in the same
way, with the specification and the landed design, by working its cases through the
charge-balance recursion.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The ``model`` row cannot catch a fault that moves the model, because its block simulations
       and its transistor run read the same patched netlists. With S3 too weak both sides move
       together and ``error_pct`` stays, while only the model's plateau moves.
     - high
     - A short ``model_blocks`` bench runs the block simulations and the model alone, and the
       project's own row ``model_plateau`` (at most 0.06 VDD) holds the model's worst plateau.
       The circuit fault is aimed at that row.
     - ``[[fault]]`` ``s3_finger_width`` in ``signoff/pclk.toml`` (S3's nMOS at 8 um in the
       schematic and the layout script), caught by ``spec:model_plateau``. On a patched copy
       ``model_blocks`` read 0.0840 VDD at ss_cold (``signoff sim``, scratch run).
   * - 19
     - A short transistor run started from the model's own tank levels reads the model back. A
       model 11.7% low would show only 6 to 9% in the first two periods.
     - high
     - The transistor side of ``model`` is the limit of a geometric fit over periods 3 to 12 of
       the extracted core with bench enables. The distance of the last period from that limit is
       printed as ``fit_rem_pct`` and held by the project's own row ``model_fit_rem`` (at most
       1%). Neither bench exits non-zero for a slow convergence.
     - ``model`` at tt, ss_cold and ff_hot (``error_pct`` and ``fit_rem_pct``).
   * - 20
     - On 2 cores, 30-period transistor runs in the model bench and its fault push CI past 120
       minutes of wall time.
     - high
     - The transistor side runs the core with bench enables (no sequencer flip-flops) for 12
       periods, and the fault reruns only ``model_blocks``. A ``model`` run costs about 1.4
       CPU-minutes and a ``model_blocks`` run about 0.4. The ``cycle`` bench now integrates the
       supply charge in the simulator and lets the step grow, at 17 to 20 s of CPU a period.
     - The clean-clone ``.ci/run`` of b06e3f5: 125 CPU-minutes and 27.1 minutes on 8 cores (README).
   * - 21
     - The model's parameters leave out the capacitor corners. On 10 and 33 pF it is 8.8% high at
       ff_hot and 7.8% low at ss_cold before any other error.
     - medium
     - The ``model_blocks`` block simulation charges replicas of the load capacitor and of the
       tanks at the corner and gives their values to the model.
     - ``model`` at ss_cold and ff_hot, which print ``cl_pf`` and ``tank_min_pf`` (11.00 and
       36.34 pF at ss_cold, 9.01 and 29.76 pF at ff_hot).
   * - 22
     - The flow signs a re-synthesised, buffered netlist with a clock tree that no bench simulates,
       and the tree's skew between the enable flip-flops comes off the drivers' dead time.
     - medium
     - ``make seq`` writes the sequencer's transistor netlist from the flow's final database with
       its extracted net capacitance, and ``seq_flow`` reports the clock skew between the six
       flip-flops that drive the core.
     - ``seq_flow`` (0 violations, slack 3.898 ns setup and 0.137 ns hold, skew 0.51 ps at the
       fast corner against 0.47 ns of dead time). ``scripts/seq_sim.sh gates`` on the flow's
       netlist (0 failures, 0 unknown outputs). ``seq_tran`` on it at tt and ff_hot (no schedule
       error); at ss_cold it finds no operating point, which stands in ``signoff/pending``.

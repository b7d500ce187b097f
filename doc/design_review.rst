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
     - The README records CI's wall and CPU time from the last clean-clone run, and doc/cpu.md
       the seconds a period of ``cycle`` with the host that ran it (see 30).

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
       CI 125 CPU-minutes, with the attempts in doc/cpu.md. The budget per period was later
       replaced by one on the whole clean-clone CI run (see 30).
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
       error); at ss_cold it found no operating point until its deck ramped ``vlogic`` (see 31).

Review of the signed macro and of the plan beyond the specification
-------------------------------------------------------------------

The signed macro was read as a designer reads it, from its netlists, the records of a clean-clone
CI run, the model against answers kept apart from the project, and the README's main command run
from a fresh clone. The plan for the drive energy and the drawn tanks was then reviewed with the
specification and the landed design. Each case was checked against the records or by arithmetic
before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A gate stepped through T2 on its way off. With ``g4b`` held at T2 while S5 holds ``pc`` at
       VDD, S4's pMOS sees 0.61 V of Vsg at ff_hot and conducts from VDD into T3. S3's nMOS held
       at T2 with ``pc`` at T1 sees about 0.31 V.
     - high
     - Recycling would step S3's nMOS gate through T1 and S4's pMOS gate through T3 only. It was
       tried on a block bench and not built (see 25), so every gate still swings rail to rail and
       break-before-make stays.
     - ``gate_recycle`` prints S4's current with S5 closed and S4's gate held at T3 (25.6 uA at
       ff_hot, doc/energy.md). ``driver_dead`` at ff_hot with 30 mismatch samples (at least
       0.413 ns) and at ss_cold (at most 1.19 ns); ``switch_ron`` for S3's recover step at
       ss_cold (99.05%), doc/blocks/driver.md and doc/blocks/switch.md.
   * - 24
     - Gate capacitance is nonlinear, so a gate stepped through a tank does not return the charge
       that it took. About 0.06 pC a period out of T2 at ff_hot raises the worst plateau by about
       0.003 VDD, more than the margin there.
     - high
     - The net exchange is measured and entered into the model (``tank_charge``). It is 64 to
       122 fC a period, three to six times the 0.02 pC bound, so nothing is recycled.
     - ``gate_recycle`` at tt, ss_cold and ff_hot, and ``python3 -m pclk.recycle`` on the model
       (energy up 0.15 points, worst plateau up to 0.0054 VDD), doc/energy.md attempt 2.
   * - 25
     - The tank-step switch is itself a mid-rail switch at ss_cold, and its gate, switched four
       times a period, costs more than the recycling saves.
     - medium
     - Recycling is not built, because the block bench shows no net saving once the step
       switches and their inverters are counted (7 to 13 fJ a period saved, 89 to 120 fC of
       their own drive). The switches are resized instead.
     - ``gate_recycle`` at ff_hot and ss_cold, with and without recycling, doc/energy.md
       attempt 2.
   * - 26
     - The model's plateau reads 0.0024 to 0.0045 VDD below the transistors', so a width search
       held to the model alone would shrink S3 past the row at ff_hot.
     - medium
     - The width search (``make sizing``) holds each switch to the settling that ``switch_ron``
       measures at ss_cold and adds each corner's measured model-to-core plateau offset. S2's nMOS
       went from 16 to 9 um and S4's pMOS from 64 to 28 um, and S3's nMOS stays at 32 um because
       30 um settled only 98.7%.
     - doc/sizing.md, written by ``make sizing`` with the model's and the core's plateau side by
       side; ``cycle``, ``core_plateau`` and ``plateau_mismatch`` at three corners on the
       extracted core; ``core`` and ``switch_ron`` at X2 and X3 (doc/energy.md).
   * - 27
     - Convergence options for ``seq_tran`` at ss_cold placed in the configuration's ``[spice]``
       would reach every bench and slow the ``cycle`` runs.
     - medium
     - The options stay in ``bench/seq_tran.sp`` alone, which also ramps ``vlogic`` from zero
       with ``rst_n`` low.
     - ``seq_tran`` at ss_cold (doc/blocks/sequencer.md); the clean-clone ``.ci/run`` CPU time in
       the README.
   * - 28
     - ``make cycle`` fails on a fresh clone, because its target built the sequencer but not the
       layout that every row reads.
     - high
     - ``make cycle`` depends on ``layout`` as well as ``seq``.
     - ``make cycle`` and ``make check``, each from a fresh clone.
   * - 29
     - In sleep each tank sits across its open switch while S1 grounds ``pc``. At ff_hot T2 falls
       from 0.535 to 0.20 VDD in 35 us, so a wake without the preset would find it empty.
     - medium
     - ``cycle`` prints each tank's retention, the time to lose 0.01 VDD in the power-down, and
       the datasheet gives it at each corner. A wake without the preset is not built.
     - ``t1_retention_us`` to ``t3_retention_us`` of ``cycle`` at three corners (datasheet, Tank
       retention in sleep).
   * - 30
     - CPU seconds a period differ twofold between hosts, so a budget per period passes or fails
       by machine.
     - medium
     - The budget is the whole clean-clone ``.ci/run``, at most 180 CPU-minutes, and seconds a
       period are recorded with the host.
     - doc/cpu.md (hosts and their seconds a period); the clean-clone ``.ci/run`` CPU and wall
       time in the README.
   * - 31
     - ``seq_tran`` on the flow's netlist finds no operating point at ss_cold, so the sequencer's
       transistors were never simulated slow and cold.
     - medium
     - ``seq_tran`` ramps ``vlogic`` from zero over 5 ns with ``rst_n`` low, so the operating
       point is the trivial one, and every flip-flop leaves the ramp in reset.
     - ``seq_tran`` at ss_cold: 76 preset cycles and no schedule error (doc/blocks/sequencer.md).
   * - 32
     - Tanks drawn into the leaf while ``pclk_power`` keeps its schematic tanks give every bench
       66 pF tanks. Energy reads about 33.9% at tt, LVS of the leaf still matches, and a
       schematic replica in the model bench keeps reading 33 pF.
     - high
     - The tanks leave ``pclk_power`` in the change that draws them into ``pclk_core``. The
       model bench measures each tank of the simulated power half by an AC run with every switch
       open, and the project's own row ``model_tanks`` holds each within 3% of 33 pF at the
       corner's capacitor factor.
     - ``model_tanks`` at three corners, and the ``[[fault]]`` ``tanks_left_in_power``, caught
       by it at about 100%.
   * - 33
     - The model-to-transistor plateau gap grows with temperature, so it is not injection alone.
       Leakage between ``pc`` and the tanks through the open switches is missing from the model.
     - high
     - The open-switch leakage is not in the model. The offset between the model's plateau and
       the extracted core's is measured again on the chosen widths at every corner and at X2, and
       the width search adds it.
     - doc/sizing.md and doc/energy.md (offset 0.0010, 0.0008 and 0.0031 VDD at tt, ss_cold and
       ff_hot, against 0.0024 to 0.0045 before).
   * - 34
     - The switch gates take only about 0.6 of the 1.15 pJ drive at ff_hot. Resizing the switches
       alone leaves about 0.5 pJ in the chains' own nodes and crowbar, about 36.1%.
     - medium
     - The ``drive_split`` bench runs each chain from its own supply and prints each switch
       gate's charge. The stretch budget has separate lines for the gates and the chains, and
       the chains' final stages shrank with their switches.
     - ``drive_split`` at three corners (doc/blocks/driver.md); ``energy_stretch`` printed at three
       corners by ``signoff run``.
   * - 35
     - Once a chip routes the enables, 85 fF more on ``en3`` than on ``en4`` delays it about
       0.15 ns at the fast corner and takes the S3-to-S4 dead time from 0.448 to about 0.30 ns.
     - medium
     - ``en1`` to ``en5`` and ``pre`` leave the leaf side by side on its lower edge at an
       11.64 um pitch, and the datasheet bounds the enables' wire mismatch at 40 fF.
     - ``driver_dead`` at ff_hot with 30 samples and extra wire on ``en3`` (0.311 ns at 40 fF,
       0.299 ns at 45 fF), doc/blocks/switch.md.
   * - 36
     - T5 at 0.66·VDD has about 0.62 V of pMOS drive at ss_cold with its well on ``vdd``.
       Scaled from S4 it would be about 20 um and settle 52 to 71%, and at full size its drive
       alone would take 3 to 5% at ff_hot. A rule of pMOS-led above mid-rail would also put T4
       on a mid-rail pMOS.
     - high
     - T3 to T5 are sized at their own levels on ``switch8_ron`` at ss_cold: T3 and T4 are
       nMOS-led (14 um at 0.13 um and 22 um at 0.35 um), T5 is pMOS-led (50 um at 0.13 um),
       because T5 itself sags to about 0.58·VDD in its step. The drive budget is made chain by
       chain from ``drive8_split``. The energy limit is 32% with a goal of 28%.
     - ``switch8_ron`` and ``switch8_probe`` at ss_cold, ``drive8_split`` at ff_hot and ss_cold
       (doc/blocks/switch8.md); ``energy8`` and ``energy8_goal`` at three corners.
   * - 37
     - The worst plateau end sits at T1 and T7 (floor 0.0713·VDD), while T4's own floor is
       0.041. T4 at half width, 87% settled, still passes the 0.080 limit in the model, where the
       same slip in the 4-step fails its row.
     - high
     - A settling row: every tank step in steady state settles at least 0.985, measured in the
       whole-macro record (``settling8``) and in the model's short block simulation
       (``settling8_blocks``).
     - ``settling8`` and ``settling8_blocks`` at three corners, and the ``[[fault]]``
       ``t4_half_width``, caught by ``settling8_blocks``.
   * - 38
     - Tank leakage at ff_hot. Copies of S3 at T3 and T4 would lose about 97 and 112 fC a period,
       lower the 14.1 pF tanks by up to 0.027·VDD, move the worst plateau end to 0.080 to
       0.085·VDD and add 0.9 points of energy.
     - high
     - Each tank's net leakage a period at ff_hot is held to 25 fC. S4 takes a short nMOS, which
       leaks a seventh as much. T4's long nMOS still drained 66 fC, so an off pMOS from ``vdd``
       returns it (T4 at -0.4 fC). The model's ``tank_charge`` is each tank's drift while its
       switch is open, from the block simulation at the corner.
     - ``switch8_leak`` at three corners (doc/blocks/switch8.md); the row ``tank8_charge`` on the
       model's block simulation; ``cycle8``'s tank retention and the model against the
       transistors at three corners.
   * - 39
     - The 4-step's sleep contract of 24 clock cycles after ``wake`` falls rests on a 16-count
       period. With 32 counts the sequencer needs up to about 34 cycles, and with ``clk`` held at
       24 it would freeze with T1 closed and ``ready`` high.
     - medium
     - The bound follows the step count: at least 40 cycles for the variant, stated in the
       datasheet. The worst case read 33.92 cycles.
     - ``seq8_bench``, with ``wake`` falling at every count and every preset cycle and ``clk``
       held at the bound (doc/blocks/sequencer.md).
   * - 40
     - CPU. The whole-macro bench needs about 30 periods of 800 ns on about 1.5 times the
       transistors, and a 30-sample dead-time run over whole periods at a 10 ps step would cost
       60 to 120 CPU-minutes more.
     - medium
     - The dead-time bench limits the step only in 4 ns windows around the 16 transitions and is
       a recorded run outside CI. ``cycle8`` runs 30 periods, since the preset at the steady-state
       levels leaves little to converge. CPU is recorded bench by bench.
     - ``driver8_dead`` at ff_hot with 30 samples (286 s) and at ss_cold (doc/blocks/switch8.md);
       the clean-clone ``.ci/run`` with CPU-minutes per configuration (doc/cpu.md).

Review of the one-device switches and the drawn variant
-------------------------------------------------------

The variant's landing was read with its clean-clone records and one steady period of ``cycle8`` at
each corner, and the plan to take one-device switches and draw the variant's power half was given
to one reviewer who had no part in it. Each case was checked against the landed files or the
measured figures before the work below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - Any return of T4's leakage costs the drained charge times the voltage it comes from, so a
       rule that keeps the return only where it saves energy removes it, and T4 then drifts about
       67 fC a period at ff_hot against the 25 fC row. The landed return was a pMOS, which does
       not follow S5's nMOS at fs and sf hot (about ±50 to 60 fC there).
     - high
     - The return stays while ``tank8_charge`` needs it and is booked in the leakage line with no
       energy test. It is now ``xm5r``, an nMOS of S5's length from ``vdd`` with gate and source
       on T4, 56 um in six fingers, sized by measurement at ff_hot.
     - ``switch8_leak`` at tt, ss_cold and ff_hot, and at fs and sf hot (1.32 V, 85 C) as
       recorded crossings: T4 reads +0.83, -0.25, -0.003, -1.07 and -0.51 fC a period and every
       tank stays within 25 fC (doc/blocks/switch8.md); the row ``tank8_charge`` at three
       corners in ``signoff run``.
   * - 42
     - One tank a row, as in the 4-step's script, makes the array 140 by 489 um and the leaf about
       140,000 um², and the 61-unit ladder does not fit a 105 um column beside it.
     - high
     - Two rows of seven units, each tank a column of two stacked units on one ``vss`` plate, with
       the bank, the nine chains and the ladder row in a strip along the array's long side, drawn
       by the 4-step's functions from the variant's tables.
     - ``make layout``: the leaf ``pclk8_core`` is 488.67 by 199.05 um, 97,270 um², 2.4% over the
       budget of 95,000; its LEF passes signoff's ``lef`` check in ``pclk8_core`` and ``pclk8``
       (doc/blocks/layout.md).
   * - 43
     - ``t4_half_width`` carried the minor pMOS as context, so it no longer applies to the
       one-device netlist, and once the leaf is listed with its layout a patch of the schematic
       alone is simulated nowhere. The shared layout functions also move the context of the
       4-step's layout patches.
     - high
     - ``t4_half_width`` halves S5 in the netlist and in the layout's table and is built by
       ``make layout``. The 4-step's layout patches were rebased onto the shared functions, and
       each patched GDS equals the one the old patch gave (XOR). A planted precharge slip,
       ``t4_tap_on_t5``, is the variant leaf's layout fault.
     - Every ``[[fault]]`` of the four configurations in the clean-clone ``.ci/run``;
       ``t4_half_width`` by ``settling8_blocks`` at ss_cold on the extraction (0.859 against
       0.985 in a ``signoff sim`` of a patched copy), ``t4_tap_on_t5`` by ``lvs``.
   * - 44
     - At the start of S6's evaluate step its nMOS carried 5 to 8% of the current, so S6 alone
       would settle about 98.5 to 98.6% at ss_cold, at the settling row's edge.
     - medium
     - Every one-device switch settles at least 99.0% at ss_cold. S6 went from 50 to 53 um and S5
       from 22 to 23 um, and S3, S7 and S8 were trimmed to about 99.0%. The drive was measured
       again after.
     - ``switch8_ron`` at ss_cold (least settled step 0.99048, T7's); ``settling8`` and
       ``settling8_blocks`` at three corners; ``drive8_split`` at ff_hot and ss_cold
       (doc/blocks/switch8.md).
   * - 45
     - CI took 30.5 to 31.2 minutes of wall time against an aim of 30, because the configurations
       ran one after another and ``cycle8`` at ff_hot is one thread, which the extracted leaf
       makes longer.
     - medium
     - The configurations run side by side on shares of the 8 cores. ``cycle8`` stays one bench,
       because at ff_hot its energy takes about 27 periods to settle, so a power-down and wake
       bench of its own would need nearly the whole start-up (doc/failures.md). On the extracted
       leaf ``cycle8`` doubled its time in Sparse's factoring, and its deck now runs on KLU.
     - The clean-clone ``.ci/run`` of 65ba420: 21.1 minutes of wall time and 123.6 CPU-minutes on
       the 8-core development host, with each configuration's time (doc/cpu.md, "Drawn variant
       leaf").
   * - 46
     - The variant's sleep current was 242 nA at ff_hot against the 4-step's 68 nA, and T4 moved
       0.01·VDD within 0.79 us of a power-down, neither in the datasheet.
     - medium
     - The ladder's footer became a stack of two 16 um devices (57 to 24 nA at ff_hot). The
       datasheet gives the sleep current of both variants at every corner, split by source. The
       nMOS return grows as T4 sags through a power-down, so the variant's mean sleep current at
       ff_hot rose, and that is stated there as an open item.
     - ``sleep`` and ``sleep8`` at three corners, and ``cycle8``'s ``sleep_na`` at three corners
       (doc/blocks/switch8.md, datasheet).

Design review
=============

Before any circuit was drawn, the architecture was checked by reading and hand calculation against
the specification. Each finding below was checked against the plan, and the plan was changed. No
requirement was eased. The last column names the bench, test or record that covers the finding;
where that part is not built yet, the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Upper stage k switched from ring node k-1, one delay early. The PMOS ties a top plate still at
       VIN to VOUT, 24 to 44% of each event's charge flows back, and lossless efficiency falls to 53 to 64%.
     - Serious
     - Switch upper stage k from the same lower-stage output that drives bottom plate k, with
       break-before-make from an early tap of the driver chain.
     - ``benches/blocks/upper_stage_switch.sp`` (reverse charge per event); the efficiency rows.
   * - R2
     - Phase inverters injected into the other half's top plates, which the drivers isolate from the
       rings, so the halves ran free. Their capacitors also pumped backwards and capped VOUT at 1.714 VIN.
     - Serious
     - Couple each phase inverter through its cap_cmim DC block into latch node k of the other half.
       Count only the 60 pF of flying capacitors as pumping capacitance. Start half B in the opposite state.
     - The antiphase row (phase error at most 18 degrees); ``benches/blocks/sync_settle.sp`` (start with
       the halves in phase).
   * - R3
     - A coarse step of 8 units re-armed after three decisions in one direction trapped the loop in an
       8-decision limit cycle of 11 units, about 44 mV on VOUT.
     - Serious
     - Binary search: 32 units after reset, halved at each reversal down to 1, back to 32 only after
       16 decisions in one direction at 1 unit.
     - The logic's step sequence in ``benches/blocks/ctrl_cosim.sp``; the ripple row.
   * - R4
     - From a mid-range VCTR, ten decisions moved VCTR by at most 118 mV, too slow to reach the 80 uA
       lock point at slow_cold within the simulation budget.
     - Serious
     - The binary-search step, one decision of loop delay, a starting VCTR written into the deck, 30
       decisions of acquisition, and a measurement that fails when no lock is found.
     - ``ostinato/measure.py`` lock detection and its tests; the CI time.
   * - R5
     - One pump event moved VOUT by 20.8 mV at fast_hot, 32 mV in all with the limit cycle and the
       decision kick.
     - Serious
     - 40 pF of cap_cmim decap on VOUT inside the IP, 6 pF per flying capacitor, and a fine unit of at
       most 0.65% of ring frequency.
     - The ripple row at fast_hot.
   * - R6
     - The upper NMOS switch has its source at VIN and bulk at vss. Its threshold rises by about 0.24 V,
       which leaves 0.1 to 0.3 V of overdrive at slow_cold.
     - Serious
     - Size the switch with body effect at slow_cold. The isolated p-well with bulk at VIN is the
       first alternative.
     - ``benches/blocks/upper_stage_switch.sp`` (on-resistance at slow_cold); the start-up row.
   * - R7
     - A 3 pF kickback filter on the ladder tap has a time constant of one to two decisions at 80 uA,
       which doubles the loop delay and enlarges the limit cycle.
     - Serious
     - Any VDIV filter faster than a fifth of a decision, and kickback held to 2 mV at the comparator.
     - ``benches/blocks/sensing_decisions.sp`` (kickback at the input pair); the vout_accuracy rows.
   * - R8
     - An asynchronous release of rst_n can leave the modulo-5 counter in an unused state. Before rst_n
       the loop is open and VOUT reaches 2.61 V.
     - Minor
     - Asynchronous assertion with release on the ring clock, a self-correcting counter, and sg13_hv on
       every node at VOUT.
     - The logic's reset test (pending); the recorded start-up-to-lock case (pending).
   * - R9
     - A load step from 20 to 80 uA drives VOUT towards VIN within one decision, and with no load VCTR
       sits at its top.
     - Minor
     - The step re-arms to 32 units after 16 decisions in one direction.
     - The recorded load-step case (pending).
   * - R10
     - Ladder units 0.5 um wide mismatch by 0.76%, 15.7 mV of 3 sigma on VOUT against 12 mV.
     - Minor
     - Units at least 0.8 um wide.
     - The vout_accuracy_mismatch row.
   * - R11
     - The locked loop rows need 27 distinct runs, and start-up runs at full ring speed are the longest.
     - Minor
     - Acquisition budget, start-up run ending at 21 us, at most 8 CPU-minutes a closed-loop run.
     - CI's own time.
   * - R12
     - While VOUT is still low, a top plate pumped towards 2 VIN forward-biases the upper PMOS's drain
       diode into a well at VOUT, which injects into the substrate. The kit's models carry no vertical PNP.
     - Minor
     - A well that follows the higher of top plate and VOUT.
     - The upper_stage schematic, read at each review.

Second review of the plan
-------------------------

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With no load the loop leaves VCTR at its top. A step to 80 uA then collapses VOUT within a few
       microseconds to about VIN less a diode, where the comparator and level_up, which run from VOUT,
       stop working. No decision resolves, so VCTR never comes down.
     - Serious
     - A VIN-powered detector that discharges VCTR to 0 whenever VOUT is too low for the comparator.
     - ``collapse_detector`` (C3): trip 1.641, 1.629 and 1.651 V at typical, slow_cold and fast_hot
       (``make blocks``, schematic), and ``make step-record`` from the settled no-load state to 80 uA
       (``doc/records/step.md``). Pending (collapse_recovery): 20.01 us at slow_cold against 20 us.
   * - S2
     - The loop bench starts two identical halves in antiphase, so a synchronizer far too weak for real
       mismatch still passes the ripple and antiphase rows.
     - Serious
     - Slow half B by 3 fF on each latch node in the loop bench, so that a synchronizer too weak to
       hold it drifts within the window, and print the mean and worst phase error and the interleave
       error. Pull-in from far starts belongs to the synchronizer's own bench.
     - The antiphase and ripple rows; ``benches/blocks/sync_settle.sp``. In the CI run of 45648b8 half B
       stayed 1.2 to 4.9 degrees from antiphase wherever the loop locked (5.7 in one mismatch sample),
       and the rows stand in ``signoff/pending`` for the fast_hot run at 80 uA, which stopped.

Review of the first circuit
---------------------------

The first circuit was read, run in CI on a clean clone, and timed on short copies of the loop bench.
Its findings and the revised plan's (D1 to D5) are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Every ring-node kick lands mid-ramp on the other half at antiphase, so the coupling has no
       restoring force within 36 degrees and holds the halves where their pump events coincide.
     - Serious
     - Each phase inverter carries its own half-slot ramp, started by ring node k-1 with the source
       latch, and kicks latches k+1 and k+3 of the other half through two 5 fF cap_cmim DC blocks,
       so the kick lands at the start of a target ramp in antiphase (``doc/blocks/power_train.md``).
     - ``make sync-record`` (``doc/records/sync_settle.md``, schematic, before the phase inverter was
       rebuilt): all 20 slow_cold starts within 18 degrees, and at typical the 5 runs that reached 20
       periods, while 15 stopped with 'timestep too small'. In the CI run of 45648b8 on the extracted half
       half B stays 1.2 to 4.9 degrees from antiphase wherever the loop locked. The antiphase row stands in ``signoff/pending``
       until the loop locks at every corner.
   * - C2
     - A loop run replayed the binary search from reset and cost 32 CPU-minutes, so no loop row was
       measured in CI.
     - Serious
     - The loop bench starts settled in the logic (``benches/cosim/doubler_ctrl_settled_cosim.sv``
       presets single-unit steps with reset released, one period before cmp_clk rises), KLU in every
       transient deck, a window from the second to the fourth reversal, a stop by count, and a stop
       after ten decisions with no reversal. Every case starts at the mean VCTR of a locked run of
       the same case (``make lock-points-sweep``). The step failure at fast_hot is traced to a latch
       flip within one 0.5 ns step, and fast_hot runs at 0.25 ns (``doc/notes/integration.md``).
     - function_typical in CI, and the CPU time of each loop run in the README.
   * - C3
     - A step from no load to 80 uA collapses VOUT below the comparator's range, and no decision
       resolves again.
     - Serious
     - ``collapse_detector``: a VIN-powered detector that clears VCTR when VOUT falls below about
       1.64 V, and holds the logic in reset while it fires, so the loop restarts at 32 units (D3).
     - ``make step-record`` (``doc/records/step.md``, extracted half, before the phase inverter was
       rebuilt): back within 3% after 20.01 us at slow_cold against 20 us, and fast_hot stopped with
       'timestep too small' at 17.02 us. Pending (collapse_recovery).
   * - C4
     - The logic's estimate is five times its budget because every flop is clocked by the ring.
     - Minor
     - Only two flops of the count run on the ring clock. The decision flops run on the fall of cmp_clk,
       the step code behind a clock gate that opens only when it changes, and the pulses come from kit AND
       gates. The estimate is 1.44 uW at 3.75 MHz, against 1.5 uW.
     - ``make flow`` (``spice/logic_power.spice``, which the loop and idle benches read); the logic bench
       and the flow bench in CI.
   * - C5
     - The block benches include scratch copies of the cells and name the kit's path.
     - Minor
     - Every block bench runs through ``signoff sim`` on ``benches/blocks.toml`` (no kit path, no
       cell copies, no corner in the deck), and ``make blocks`` records them.
     - ``make blocks`` (``doc/records/blocks.md``: 13 of 19 runs made), ``make sync-record``,
       ``make step-record``, ``make crossings-record``. Pending (block_benches) for the runs not made.
   * - C6
     - The idle bench measures while VOUT still climbs.
     - Minor
     - The idle bench starts from the no-load state with the logic preset and VCTR near its
       no-load point, runs in one piece, and prints VOUT.
     - The idle row, over two whole periods of the extracted half's floor: 5.21 uA at 43.9 kHz in the
       CI run of 45648b8.
       Before the phase inverter was rebuilt it read 29.8 uA at reltol=1e-3, against 4.26 uA on the
       schematic, because the inverters that sense slow ramps draw crowbar current at the floor.
   * - C7
     - The ring floor (544 kHz typical, 738 kHz fast_hot) pumps ten times the ladder current.
     - Minor
     - An sg13_hv PMOS floor device, 0.3/160 um with its gate at vss and its source on VIN (D2).
     - ``benches/blocks/ring_floor.sp``: 37.2, 15.8 and 78.8 kHz at typical, slow_cold and fast_hot
       (limits 56, 36 and 91 kHz), schematic, ``make blocks`` (``doc/records/blocks.md``).
   * - C8
     - ``make loop`` was silent for half an hour and ended in make's error when a row was missed.
     - Minor
     - ``make loop`` prints the bench's chunk lines while it runs, then the figures and the rows
       missed, and fails only when the run gave no figures.
     - The README's commands on a clean clone.
   * - D1
     - The mid-ramp kick alone also holds a false lock near 290 degrees through the reset edge.
     - Serious
     - The second DC block into latch k+3 restores the offsets that latch k+1 cannot see, which held
       the false locks at 72 and 288 degrees.
     - The kick map in ``doc/blocks/power_train.md`` and ``make sync-record`` (40 of 40 met).
   * - D2
     - No floor meets both 50 kHz at slow_cold and the no-load limit.
     - Serious
     - Floor below each corner's no-load limit with margin (C7).
     - ``ring_floor.sp`` at three corners, and the idle bench's VOUT.
   * - D3
     - Recovery at the decision rate after a collapse takes a millisecond.
     - Serious
     - The collapse detector (C3).
     - ``make step-record`` and ``make load-steps-record`` (``doc/records/``). Pending
       (collapse_recovery).
   * - D4
     - The CPU budget of the CI benches does not close at fifty periods a run.
     - Serious
     - Budget each case as simulated time times the cost of a time point, open the window after two
       reversals, stop by count. The loop, start-up, acquisition and in-phase benches print their
       time points and simulated time, and every loop case starts at its own lock point
       (``make lock-points``).
     - The README's CPU figures. Pending (closed_loop_cpu_time).
   * - D5
     - The phase inverter's gate on the latch node takes full speed at slow_cold below 12 MHz.
     - Minor
     - The phase inverter no longer loads the latch node with a gate. The starve device is a tenth
       wider (1.32 um) and the sense inverter's NMOS 0.7 um, for the drawn half's wiring.
     - ``signoff run signoff/doubler_half.toml``, row ring_full_speed: 12.43 MHz at slow_cold on the
       extracted layout, after the lower stage's sense inverter was halved for efficiency.

Findings on the drawn core
--------------------------

The records and the reference runs on the extracted half found five more cases. E1 and E5 are fixed,
and the others stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - From reset at slow_cold and 50 uA the loop never locks: VCTR starts at 0, VOUT settles 3.5% low
       with the ring at full speed, and every decision is a pull_down, so VOUT most likely falls again
       as the ring nears full speed.
     - Serious
     - VOUT has no peak below full speed. From power-up the gate of the upper stage's PMOS switch
       settled about 1.1 V low, because its clamp capacitor Cboot_pb (25 fF) did not take gpb a threshold
       below VOUT, so the switch never turned off. Cboot_pb is now 6 by 6 um (about 55 fF).
     - ``benches/blocks/power_train_from_reset.sp`` on the extracted half (2.009 V at slow_cold and
       2.338 V at typical from power-up at full speed, against 1.817 and 2.020 V); ``make acquire-record``
       (``doc/records/acquire.md``): slow_cold with the 1 us ramp locks 48.2 us after the ramp starts.
   * - E2
     - After a step from 80 to 20 uA VOUT rises 9.5% and is still outside 3% after 20 us, because the
       search re-arms only after 16 single-unit decisions one way.
     - Serious
     - Re-arm the search sooner, or take a larger step for a large error. The search now re-arms at every
       code, and a model study (``doc/model/release.md``) found a rule that meets 20 us with a coarse
       window of two more comparators and a three-period decision spacing, not built.
     - ``make load-steps-record`` (``doc/records/load_steps.md``). Pending (collapse_recovery).
   * - E3
     - At the 0.1 ns reference setting the typical loop does not regulate: VCTR loses about 0.44 mV a
       decision while the logic runs, more than a single-unit pull_up gives it.
     - Serious
     - Traced with ``benches/drift.sp`` (the logic against a fixed comparator pattern): VCTR drifts with
       no pulse at all, by an amount that depends on the solver setting (+0.09 mV a decision at the rows'
       setting, -0.46 mV at the reference), while the ring puts 13 to 14 mV p-p on the 2 pF hold through
       the starve gates. The hold is now 10 pF and the meters 330 fF, so the unit keeps about 1.2 mV and
       any such current moves VCTR five times less: 46 units of drift at typical, rows' setting.
     - ``benches/drift.sp`` at the corners and the reference; ``make reference-record``
       (``doc/records/reference.md``); ``doc/notes/integration.md``. At the reference the unit is only 7.4
       times the drift with no pulse, and the reference run reversed once in five decisions. Pending
       (loop_vctr_numerics).
   * - E4
     - At fast_hot the efficiency is 48.4% at 50 uA (before the phase inverter was rebuilt), against 60%.
     - Serious
     - Cut the crowbar currents that grow at ff and 70 C.
     - The efficiency row at fast_hot. Pending (efficiency).
   * - E5
     - Halves 0.2% apart stay in phase from power-up.
     - Serious
     - Ring node k's lane coupled 1.7 fF into the other half's latch k. A vss lane now shields it (0.10 fF).
     - Row antiphase_from_power_up (``signoff/doubler_power_up.toml``); ``make inphase-record``.

Findings on the loop of the drawn core
--------------------------------------

A review of the drawn core at three corners found that the loop regulated only from a start within a few
millivolts of its lock-point table, at one solver setting, and walked back one unit a decision once
disturbed. Rows F1 to F5 keep its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At fast_hot and 1.32 V the returning kicks of vctr_pump lift nu to 1.616 V with XMUR's gate at 0,
       and take nd to -0.197 V with XMDR's gate at VIN, so both sg13_lv devices see 1.5 to 1.6 V.
     - Serious
     - XMUR and XMDR are sg13_hv at 0.3/0.45 um. The pump's unit at typical is unchanged (1.132 and
       0.924 mV at the low VCTR end).
     - ``make stress-record`` (``ostinato/stress.py``, the worst voltage across any terminal pair of every
       sg13_lv device over a start-up and a loop run at fast_hot and slow_cold, ``doc/records/stress.md``):
       at slow_cold at most 1.300 V, but at fast_hot the ring's edges take the devices of the drawn half to
       1.47 to 1.50 V. Pending (lv_device_stress).
   * - F2
     - The open-loop lock-point search books full-speed periods against its trial VCTR when the collapse
       detector fires during a trial, so the table held 0.670 V at fast_hot, 1.08 V where the ring needs
       about 0.55 V.
     - Serious
     - A trial in which ``fire`` rose is rejected and counted as VOUT far low. The loop re-arms its step
       at every code, so it need not start on the table.
     - ``make offset-starts-record`` (runs started 20 mV either side of each lock point,
       ``doc/records/offset_starts.md``): every start locked, both fast_hot starts at 21.5 to 21.9 us,
       and the four others, which overshoot at codes 2 and 3, 33 to 35 us after the start. The fast_hot, 1.08 V point was
       searched again with the rejection (its 0.72 V trial fired and was rejected), giving 0.527 V, from
       which the efficiency_vin_low case regulates. Pending (loop_records).
   * - F3
     - loop_lock cannot fail: the window ran from the second to the fourth reversal, so every run that
       had a window counted exactly two reversals.
     - Serious
     - The window is fixed before the run (``benches/loop_window.inc``): it opens at the first ring
       edge of the settled start and lasts five decisions, one limit cycle at lock as the model predicts it and two more. The bench also prints the longest
       one-way run, the largest step code and the span of VCTR's decision means.
     - loop_lock; ``tests/test_measure.py`` (a record that walks off after its fourth reversal, and one
       after its second, which misses the row).
   * - F4
     - The step code re-arms only from code 0 after 16 one-way decisions, so after a disturbance the loop
       walks back one unit a decision: the step from 80 to 20 uA stayed 9.5% high after 20 us.
     - Serious
     - A run of five one-way decisions at code 0, or four at codes 1 to 4, raises the code by one,
       chosen on the model so that the limit cycle at lock stays at one unit. The model shows that no
       count meets 20 us for the load release with the present unit and codes (37 to 46 us over the corners).
     - The logic bench; the model's lock transients (``doc/model/``); ``make load-steps-record`` and
       ``make step-record`` on the 10 pF hold: every step up came back within 3% in 9.0 to 15.6 us, but
       no release from 80 to 20 uA did within 20 us. Pending (collapse_recovery).
   * - F5
     - The power train loses twice its budget, mostly in its floorplan: 2.2 pF of switched wiring costs
       about 18.8 uW at typical, 50 uA.
     - Minor
     - The decision flops are clocked once a decision, which takes the logic from 5.6 to 1.44 uW
       (OpenROAD, 3.75 MHz). The floorplan of stages at their flying capacitors is not done yet.
     - The efficiency rows on the extracted core; ``make flow``. Pending (efficiency).

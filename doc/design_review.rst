=====================
kaitune design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work began, and ten findings (R1 to R10) changed it. A review of the first built cells added R11 to R13 and R15, and the work on R12 added R14. The table below names each finding with its failing case, its severity, the fix taken into the plan and the test or run that covers it. Where the covering part is not built yet, the release step of the plan that adds it is named, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A synchronous divide-by-8 needs about 0.92 ns for its carry path at slow_hot against a 0.83 ns period, so the loop runs away during acquisition.
     - high
     - Ripple of toggle flip-flops, and a rule that the divider's highest frequency at slow_hot on vvdd exceeds the top band at vctrl = vdd.
     - ``divider`` bench at every corner on the extracted cell: ``divider_margin`` (highest clock divided by exactly 8 on vdd - 25 mV, at least 1.1 times the top band at vctrl = vdd) and ``divider_on_vco`` (the VCO's own top-band waveform divided by 8). The first stage is a TSPC flip-flop of the project's own, because the kit's fastest flip-flop failed the margin at slow_hot (``doc/datasheet.rst`` section 5). ``lock`` at slow_hot is step 6, not built yet.
   * - R2
     - With a single supply the sleeping logic current (under 10 uA) cannot be told apart from the VCO's 2 mA on the extracted top.
     - high
     - A ``vdd_logic`` port that feeds only the headers.
     - ``sleep`` printing i(vdd_logic) on the extracted top (step 9, not built yet).
   * - R3
     - The gated domain leaks about 2 uA at fast_hot with no header at all, so a thin, undersized header cannot break the 10 uA row.
     - high
     - Figure taken in the settled gated state. The fault's entry against the row is listed as a miss, and a second entry checks the project's own 0.3 uA bound.
     - ``sleep`` at fast_hot with a wire, the thick header and the thin header (step 9, not built yet).
   * - R4
     - Loop benches from power-up at four corners came to about 560 core-minutes against 120.
     - high
     - Only ``lock`` starts from power-up, loop benches stop early, every bench sets ``minutes`` and costs are kept per bench.
     - ``doc/budget.rst``, which records the measured cost of each bench and check as it lands (this step: ``tune``, DRC, LVS and extraction of ``vco``).
   * - R5
     - A replica-matched charge pump gives 1.8 uA at vctrl = 5 mV at slow_hot, so the loop barely starts from a discharged filter.
     - high
     - vctrl is precharged to mid-range while resetb is low.
     - ``cp`` sweep printing Iup at 0 V and 10 mV at every corner (built: 48.8 uA at slow_hot on the extracted layout), the ``lpf`` precharge of both filter nodes to vdd/2 (built: rows ``lpf_precharge`` and ``lpf_precharge_down`` at four corners), and ``lock`` from power-up at slow_hot (step 6, not built yet).
   * - R6
     - A resynch or wake during the three steps of sleep entry matched no state's exit, so the loop slept for good.
     - high
     - wake is a level sampled in every state, resynch sets a sticky flag, and a request during entry turns back to waking.
     - The controller's digital test over every placement from k-2 to k+4 (step 8, not built yet).
   * - R7
     - With the reference stopped while locked, vctrl falls to the band floor while lock stays high.
     - medium
     - Lock cleared when the detector deasserts, and a VCO-clocked watchdog after 32 periods without a reference edge.
     - The controller's digital test with the reference stopped for 1 us (step 8, not built yet).
   * - R8
     - A divider released from 000 restarts 180 degrees out of phase, and relock takes about 0.9 us against 1 us.
     - medium
     - Reset released through a two-flop synchroniser on the VCO clock, from a state whose first edge comes eight VCO periods later.
     - ``divider_restart`` at every corner on the extracted cell: the first output edge follows the eighth VCO edge after resetb rises, at 1.2 GHz, from the count 6 through a two-flop synchroniser (``doc/datasheet.rst`` section 5). ``relock`` from the gated state, printing the phase error at the first compare, is step 9, not built yet.
   * - R9
     - The droop budget rested on leakage figures that the kit does not give, and a longer lv nmos leaks more.
     - medium
     - A per-contributor budget of 10 nA, idle-branch nodes held at vctrl, thin-oxide gate area on vctrl at most 4 um2, thick-oxide precharge switch.
     - ``droop`` printing each contributor (step 10, not built yet). The ``cp`` bench prints the charge pump's idle leakage into ``cp_out`` at 0.3, 0.6 and 0.9 V (built: at most 0.46 nA at fast_hot against its 4 nA share), and the VCO and charge pump keep 2.6 um2 and 1.2 um2 of thin-oxide gate on vctrl (``tests/test_cells.py`` for the VCO). The ``lpf`` bench prints the off precharge switches' leakage (built: at most 0.80 nA at fast_hot against the 2 nA share, row ``lpf_leak``). The precharge switch became thin-oxide nmos T-switches (P2, Q7 and section 6).
   * - R10
     - The first plan's steps held two to four issues of work each.
     - medium
     - Thirteen steps, each sized from measured bench times.
     - The wall time of each step against the plan, kept outside this repository.
   * - R11
     - With wire resistance extracted, the VCO covers 62.0 % of 1.0 to 1.4 GHz at slow_hot, because its supply network leaves devices 45 to 250 Ohm from the pins.
     - high
     - Every cell extracted with ``parasitics = "rc"``, and a VCO supply network for which wire resistance moves no tune point by more than 2 %.
     - ``lpf`` is extracted with "rc" from its first run. The ``tune`` bench was rebuilt to 6.8 core-minutes for four corners on the "rc" VCO, against about 36 (``doc/budget.rst``). The router now draws TopMetal1 supply trunks, Metal5 straps over every tap row with two-cut stacks, TopMetal1 straps over ``vdd``, a Metal3 rail over ``vg`` and two-cut terminals, for every cell. ``tuning_cover`` holds at 100 % at four corners and at slow_hot with -40 C, with rows ``vco_low_band`` and ``vco_high_band`` (5 % beyond both ends of the range) and ``vco_high_band_cold``. Every tune point with "rc" lies within +1.16 % (tt) and -1.86 % (slow_hot) of "c" (``doc/datasheet.rst`` section 1.7, at the commit that added the network).
   * - R12
     - The extracted charge pump delivers up to 10.3 % charge mismatch per 1 ns pulse at slow_hot while the DC row reads 0.1 to 0.4 %.
     - high
     - A ``cp_charge`` bench with a row of the project's own at 5 %, and a mend of the layout's parasitics. The cause was the wire capacitance on the driver chains' nets, not wire resistance (``doc/datasheet.rst`` section 2.2): every driver is now three times as wide, and the two final stages of the down side are skewed so that the nmos output switch turns on as early and off as late as the pmos one.
     - Row ``cp_charge_mismatch`` on the ``cp_charge`` bench at four corners (built). On the cell extracted with wire resistance the worst of 0.3, 0.6 and 0.9 V fell from 6.08 % to 2.62 % at tt and from 10.66 % to 3.66 % at slow_hot, and the overlap's net charge lies within -1.75 % to +1.71 % (``signoff sim ... cp_charge`` at the commit that sized the drivers).
   * - R14
     - A lone 300 ps pulse, the length of the PFD's reset overlap, delivered 0.8 fC up and 0.4 fC down at slow_hot, and 0.08 fC and 0.02 fC at ss with -40 C, on the extracted charge pump, against about 14 fC on the schematic: the driver chains swallowed it, a dead zone for the loop. Found while mending R12, by charge against pulse width on the extracted netlist. The overlap's net charge cannot show it, since both pulses vanish alike.
     - high
     - The same driver sizing as R12.
     - Row ``cp_short_pulse`` (built): the lesser charge of a lone 300 ps up or dn pulse at 0.6 V must keep 80 % of 0.3 times the 1 ns charge, at four corners and in the crossings run. After the mend a scratch run of the same deck gave 14.6 fC up and 13.7 fC down at slow_hot and 15.6 fC and 14.7 fC at ss with -40 C.
   * - R15
     - Samples 31 to 300 of ``cp`` at tt, seeds that CI never runs, reach 2.09 % DC mismatch (sample 201); none exceeds 5 %.
     - low
     - None: the row holds with more than twice the margin of the worst sample.
     - The review's run of ``signoff sim signoff/pll.toml cp --corner tt --samples 300`` on a clean clone of d9ddbd2, before the supply network and R12's mend; it was not repeated since. The slow_hot sample over 5 % stands in ``signoff/pending`` (``kaitune:cp:mismatch_slow_hot``).
   * - R13
     - At the crossings of transistor and passive corners, Icp reaches 34.8 to 66.8 uA, outside the +/-25 % for which the loop was sized.
     - high
     - The loop is sized and scored over the measured range.
     - ``make crossings`` (built, outside CI) measured Icp from 34.45 to 66.48 uA on the charge pump extracted with wire resistance (``doc/datasheet.rst`` section 4), and ``kaitune size`` (built) scores that range: sized at the centre of the loop-gain range with a nominal 66.5 degrees, the least phase margin at the crossings' Icp is 54.51 degrees, against 49.5 degrees at the plan's values (``doc/loop_model.rst`` section 2, which gives the reason for widening the range rather than changing the bias). The crossings run of the whole loop waits for the pll (step 13).

2. Cases from the second review
===============================

A second reading of the plan and the specification gave five cases (S1 to S5). Each was worked through by reading and hand calculation. None of the parts that they concern is built yet, so none could be simulated at block level in this step. Each rule below is now part of the description of its part in ``doc/plan_changes.rst``, and each case stands in ``signoff/pending`` under the project's own key until its part and covering run land.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A second resynch pulse in acquire sets the request flag again after its entry to waking cleared it. locked may only be left with no request pending, so the loop never sleeps again until resetb.
     - high
     - The flag is set on the rising edge of resynch only and cleared on every entry to acquire. A request that arrives in acquire or locked restarts acquire.
     - The controller's digital test with a second pulse in acquire and one long pulse across waking (step 8, not built yet).
   * - S2
     - locked has no way back to acquire. After a lost reference or any deassertion of the detector, wake falling gates the loop at the wrong frequency with lock low.
     - high
     - locked returns to acquire when the detector deasserts or the watchdog trips, and entering is reached only with lock asserted.
     - The controller's digital test with the reference stopped in locked and wake falling before relock (step 8, not built yet).
   * - S3
     - Sleep has no time limit. At 10 nA on 26 pF vctrl moves 0.38 mV/us, so after 100 us the output is 1.6 to 3.2 % off while lock stays high.
     - medium
     - The controller counts reference periods in sleep and starts a relock of its own after 1024 periods (6.83 us), which leaves lock asserted.
     - The controller's digital test with sleep held for longer than 1024 periods (step 8, not built yet).
   * - S4
     - Precharge stops when resetb is released. C1 charges through R with 148 ns, so a short ramp or resetb pulse leaves vctrl near 0.08 V after charge sharing, where the charge pump is starved.
     - high
     - The precharge drives the C1 node as well as vctrl, so no RC wait remains, and is held for a count of reference periods after resetb is released (expected 64 after the third review, set from a power-up transient of the drawn switches). ``lock`` runs with a 10 ns supply ramp.
     - ``lpf_pre`` and ``lpf_down`` on the extracted ``lpf`` (built: at most 275 ns at the four corners and 339 ns at the slow and cold crossing, against 426 ns), and ``lock`` at slow_hot with a 10 ns ramp (step 6, not built yet).
   * - S5
     - The relock bench starts at the calibrated vctrl with vvdd near vdd, so it hides the droop that relocking must remove and the recharge of vvdd.
     - medium
     - ``relock`` starts from the settled gated state, with vvdd collapsed and the filter nodes offset by +10 mV and by -10 mV.
     - ``relock`` at both signs of offset (step 9, not built yet).

3. Review of the changes
========================

The changes of section 2 were written into ``doc/plan_changes.rst`` and given, with the specification and the plan alone, to a fresh review. It worked event sequences through the state table and ran short ngspice transients of the precharge with kit switches and rppd at tt and slow_hot. Its nine findings (P1 to P9) are listed below with the change that each made to ``doc/plan_changes.rst``. Its cases that closed without a fault were a long resynch pulse, a request or wake at each step of entering, a wake pulse in sleep, the timer arithmetic, the lock budget sum, the ramp length and resetb in sleep.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A resynch pulse of 2 ns between two reference edges is never sampled by a two-flop synchroniser, so no request is made, and a pulse while the reference is stopped is always lost.
     - high
     - A capture flop clocked by resynch itself sets the request, which is synchronised into the reference domain and cleared by handshake on entry to acquire.
     - The controller's digital test with a 2 ns pulse between reference edges and a pulse while the reference is stopped (step 8, not built yet).
   * - P2
     - A thick-oxide precharge switch passing 0.6 V has 0.5 to 0.7 MOhm for 10 um, so after 853 ns C1 reached only 0.34 V at slow_hot in the review's transient.
     - medium
     - C1 is precharged directly, through thin-oxide T-switches whose middle node is held at vctrl while off, and the count is set from a transient of the drawn switches.
     - ``lpf_pre`` on the extracted ``lpf`` at four corners and four crossings (built: C1 within 5 mV of the mid rail in at most 339 ns).
   * - P3
     - A precharge of 853 ns in every lock run and two relock runs per corner brought the CI estimate to about 160 core-minutes against 120.
     - medium
     - Precharge shortened by P2 (to about 64 periods after T8), and one relock run per corner with the sign of offset that ``droop`` prints.
     - ``doc/budget.rst`` as the loop benches land (steps 6 and 9).
   * - P4
     - Clearing lock on every entry to acquire made lock drop for 0.5 to 0.8 us in every timer relock, about 9 % of the time.
     - medium
     - lock is one register with listed set and clear events. It was held through timer relocks, which Q5 revised: it now falls at the divider's restart in a timer relock.
     - The controller's digital test over two timer periods with wake low (step 8, not built yet).
   * - P5
     - The sleep timer wakes the loop at 6.83 us, so the 20 us long form of ``sleep`` never reaches a settled vvdd.
     - medium
     - The long form, a study outside CI, uses a ``power`` netlist with the timer disabled; the signed figure comes from the gated operating point.
     - The ``sleep`` long form (step 9, not built yet).
   * - P6
     - The watchdog's trip is true only while no reference edge arrives, so a controller clocked by the reference never sees it, and a reference lost in sleep woke nothing when it returned.
     - medium
     - A sticky trip flag, cleared on entry to acquire, that sends locked, entering and sleep to acquire or waking.
     - The controller's digital test with the reference stopped for 1 us in locked and in sleep (step 8, not built yet).
   * - P7
     - A request arriving in acquire made lock rise for one reference period before the controller returned to acquire.
     - low
     - With a request pending when the detector asserts, the flag is cleared, the detector restarts and the controller stays in acquire.
     - The controller's digital test with a pulse during acquire (step 8, not built yet).
   * - P8
     - The changes left open whether lock falls on entry to waking or to acquire, so the digital test had no single expected trace.
     - low
     - lock is defined as one register with listed set and clear events (P4).
     - The controller's digital test (step 8, not built yet).
   * - P9
     - With resetb released at the end of the ramp, vctrl starts at 0 V, outside the lock bench's runaway window, so the run would stop at once.
     - low
     - The runaway window is armed when precharge ends.
     - ``lock`` arms the window at the falling edge of ``pre``, in its script and its post step. ``tests/test_lock.py``: on the mock top vctrl at 0 V until precharge ends gives a lock, and vctrl leaving the window after it stops the run as a runaway. Every corner of the release run of ``doc/datasheet.rst`` section 8.4 started from 0 V and locked.

4. Second review of the changes
===============================

The amended changes were given, with the specification and the plan alone, to another fresh review. It worked event sequences through the state table, ran a per-sample Python model of the loop at the plan's values and short ngspice operating points of precharge switches at fast_hot and slow_hot. Its nine findings (Q1 to Q9) and the change that each made to ``doc/plan_changes.rst`` are listed below. Its cases that closed without a fault were the lock budget with a 213 ns precharge (at most 1.62 us), the runaway window armed after precharge, the 10 ns ramp, 2 ns and held resynch pulses, wake in sleep or entering, a reference lost in sleep, entering, waking or precharge, and the 10 mV relock start.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A reference lost in acquire sets the trip flag, which was cleared only on entry to acquire, so up and dn stay idle for good after the reference returns.
     - high
     - The trip flag clears after four reference edges, and the controller then re-enters acquire.
     - The controller's digital test with the reference stopped in every state (step 8, not built yet).
   * - Q2
     - A resynch pulse in acquire left the capture flop set, so either the controller livelocks in acquire or the next pulse makes no edge and is lost.
     - high
     - A four-phase handshake clears the capture flop whenever the flag is consumed, on both paths, until the synchronised output reads low.
     - The controller's digital test with pulses in acquire during a timer relock (step 8, not built yet).
   * - Q3
     - With the flag set by a level, one pulse could give two requests, which adds one detector count (427 ns) and brings relock to about 1.35 us.
     - medium
     - The flag is set by the rising edge of the synchronised output, with the handshake of Q2.
     - The controller's digital test, counting requests per pulse (step 8, not built yet).
   * - Q4
     - The divider's restart is quantised to one VCO period, and in the review's model the worst relock settling moved by about 130 ns between the two restart phases.
     - medium
     - ``relock`` runs each corner at both restart phases and takes the larger time.
     - ``relock`` (step 9, not built yet).
   * - Q5
     - A timer relock disturbs the output by 1 to 3 % for up to 270 ns while lock stayed asserted.
     - medium
     - lock falls at the divider's restart in a timer relock and rises when the detector asserts again.
     - The controller's digital test over two timer periods (step 8, not built yet).
   * - Q6
     - The detector was not restarted on entry to acquire from locked, so lock could rise during cycle slips or the controller could stick in acquire.
     - medium
     - The detector is held in reset for one period on every entry to acquire, and deasserting is defined after that restart.
     - The controller's digital test with the reference stopped in locked (step 8, not built yet).
   * - Q7
     - A thin-oxide pmos in the precharge T-switch leaks about 1.2 nA per 10 um at fast_hot whatever its drain-source voltage, most of the 2 nA share.
     - low
     - nmos-only T-switches, about 40 um, sized from the ``lpf`` transient.
     - ``lpf`` bench (built: the off T-switches leak at most 0.80 nA at fast_hot, row ``lpf_leak``), and the ``droop`` contributors (step 10, not built yet).
   * - Q8
     - At the droop row's limit the gated output can drift by 0.57 % before the timer relocks it while lock is high.
     - low
     - None to the timer, since a shorter count makes Q5's disturbance more frequent. The meaning of lock while gated is stated in ``doc/plan_changes.rst``.
     - The port table of the datasheet when the ``pll`` lands (step 11).
   * - Q9
     - With R opened, vctrl rings without damping inside the runaway window, so every fault rerun goes to the 3.05 us cap (about 24 core-minutes a corner).
     - medium
     - ``lock`` also stops as no lock once vctrl swings by more than 100 mV peak to peak after the first 1 us.
     - The opened-resistor fault and ``doc/budget.rst`` (step 12, not built yet).

5. Third review of the changes
==============================

The changes as amended after section 4 were given, with the specification and the plan alone, to a third fresh review. It worked event sequences, ran ngspice transients of the precharge switches at slow_hot and fast_hot and a behavioural Python model of the loop with an assumed lock-detector window of 0.1 to 0.2 ns. Its findings (T1 to T9) and the change that each made are listed below. Its cases that closed without a fault were power-up to lock (0.90 to 1.28 us in its model), the ring check on healthy loops, a long resynch pulse, a 2 ns pulse while the reference is stopped in sleep, a 1 us reference stop in every state given T9, timer expiry, a request with wake falling in locked, relock within 1 us for waking of at most 22 periods, and the 10 mV relock offset. The amendments of this section have not been through a further review.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A relock started by wake restarts the divider while lock stays high, so lock is asserted while the output is 1 to 3 % off, and for good if the loop fails to relock.
     - high
     - lock is cleared by every restart of the divider at the end of waking.
     - The controller's digital test, asserting lock low from each restart until the detector asserts (step 8, not built yet).
   * - T2
     - Longer lock runs, two relock runs per corner and fault reruns that stop only at 1 us came to about 150 to 170 core-minutes against 120.
     - medium
     - The ring check is armed at 0.8 us with a 75 mV threshold. The rest is re-budgeted from measured run lengths as the benches land.
     - ``doc/budget.rst`` (steps 6, 9 and 12, not built yet).
   * - T3
     - A timer relock disturbs the output by 1 to 3 % every 7.3 us, more than the 0.22 to 0.57 % of drift it removes.
     - medium
     - None yet. A longer count trades drift against fewer disturbances, and the count is chosen from the measured droop in step 10. The meaning of lock while gated is stated as a product rule.
     - ``droop`` and the gating study (steps 7 and 10, not built yet). Open in ``signoff/pending``.
   * - T4
     - ``sleep.pll_ma`` needs the output clock running, which an operating point does not have.
     - medium
     - ``sleep.logic_ua`` from the gated operating point, ``sleep.pll_ma`` from a short transient from the gated state.
     - ``sleep`` (step 9, not built yet).
   * - T5
     - A resynch pulse within the handshake's clear window is merged into the request just consumed.
     - low
     - The merge window (at most three reference periods) is stated in the port table.
     - The controller's digital test with a pulse in the clear window (step 8, not built yet).
   * - T6
     - A detector assertion and a request on the same edge left the winner undefined, so that resynch could leave lock high.
     - low
     - A clear of lock wins over a set, and a rising synchronised request counts as pending on its edge.
     - The controller's digital test with both on one edge (step 8, not built yet).
   * - T7
     - Benches started in sleep by ``.ic`` left the new controller flops unset, so the timer could expire inside a run.
     - low
     - The ``.ic`` of those benches sets the timer count, capture flop, synchroniser, flag and trip flag to zero.
     - ``sleep``, ``relock`` and ``jitter`` (steps 9 and 13, not built yet).
   * - T8
     - Two 40 um switches in series take 173 ns at slow_hot, which leaves 40 ns of a 32-period count.
     - low
     - The count is set from a power-up transient with the mid-rail source and is expected to be 64 periods. The lock budget becomes 1.86 us.
     - ``lpf_pre`` and ``lpf_down`` (built: the 64-period count holds at four corners and four crossings, slowest 339 ns). The count is kept at 64.
   * - T9
     - A synchronous clear of lock in a controller clocked by the missing reference would leave lock high for the whole outage.
     - low
     - The watchdog's trip clears lock asynchronously.
     - The controller's digital test with the reference stopped in locked (step 8, not built yet).

6. Review of the precharge change
=================================

The precharge section of ``doc/plan_changes.rst`` was changed in plan step 3: the middle node of each nmos T-switch is pulled to vdd while off, in place of being held at vctrl by a buffer, and the mid rail is a gated rppd divider. The changed section was given, with the specification and the plan alone, to a fresh review. It ran its own ngspice decks of the circuit the section describes (at the plan's R, C1 and C2, with 40 um switches) and a behavioural model of acquisition. Its cases that closed without a fault were the leakage at fast_cold and at ff, 125 C, 1.08 V, supply ramps of 1 ns to 10 us, the sleeping half of the loop, and the budget arithmetic. The cases that needed an action are listed below as V1 to V7.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A filter left above the mid rail (after a one-period resetb pulse, a runaway or a lost reference) is pulled down by nmos switches whose source sits on the mid rail. At ss, -40 C and 1.08 V the count ended 69 mV off from 0.75 V and 362 mV off from 1.08 V.
     - medium
     - An input ``dis`` pulls the mid rail to vss for the first 8 reference periods of precharge, so the switches discharge the filter with full gate drive, and the switches were widened from 40 um to 70 um by ``kaitune size``. The count stays at 64 periods.
     - ``lpf_down`` from the filter at vdd (row ``lpf_precharge_down`` at four corners, built), and the crossings run of ``lpf_pre`` and ``lpf_down``: 339 ns at ss, -40 C, against 426 ns, 323 ns with the filter resized for 120 um switches, and 324.5 ns with its present 130 um switches (``make crossings``).
   * - V2
     - The section called slow_hot the slowest corner of precharge, but ss at -40 C is slower.
     - low
     - The slowest case is quoted from the crossings run.
     - ``doc/datasheet.rst`` section 3.2.
   * - V3
     - The section does not give the switches' length. At 0.25 um the pair would leak 2.9 nA at fast_hot, over the 2 nA share.
     - low
     - The record holds 0.13 um, the length at which the kit's lv nmos leaks least.
     - ``lpf`` bench, row ``lpf_leak``: 0.80 nA at fast_hot with 70 um switches, 1.38 nA with 120 um switches, and 1.49 nA with the 130 um switches that the filter resized for the crossings' Icp needs.
   * - V4
     - "The pull-ups draw no current" is not literally true: with ``pre`` low the cell draws 0.21 uA at fast_hot, mostly gate tunnelling from the middle nodes.
     - low
     - Wording corrected in ``doc/plan_changes.rst``.
     - Review run only.
   * - V5
     - The weak pull-up must exceed the middle node's own leakage (about 0.2 uA at fast_hot), or the filter side leaks into the middle node.
     - low
     - Pull-ups of 0.3 um by 1 um hold the middle nodes within 0.1 mV of vdd at fast_hot in the operating point of the schematic.
     - ``lpf`` bench, row ``lpf_leak``.
   * - V6
     - Starting from vdd/2 the loop must pull in up to 0.22 V to a calibrated vctrl at the window's edge, against 0.15 V from the plan's 0.6 V. The review's model took 0.84 us at the crossings' Icp against the 0.8 us budget of acquisition.
     - medium
     - ``kaitune size`` computes the lock time with 1.2 GHz at either edge of the calibrated window. At most 1.55 us in all, of which about 0.7 us is acquisition, within the 1.86 us budget.
     - ``tests/test_size.py`` and ``doc/loop_model.rst`` section 3. The ``lock`` bench (step 6, not built yet).
   * - V7
     - A fast rising ``pre`` kicks the middle nodes to 1.86 V at fast_hot for about 0.1 ns, which puts 1.40 V across a thin-oxide switch for 29 ps.
     - low
     - The switch gates were given a buffer of two small inverters. It slows the gate edge to 2.1 ns but does not remove the kick, which comes from the gate overlap charge: on the schematic at fast_hot, with the filter at 0.9 V, the middle node of the vctrl switch still peaks at 1.94 V. No fix is chosen yet. The device sees that voltage only while it turns on, for well under a nanosecond per precharge.
     - A one-off run of the schematic (gate edge 2.1 ns, peak 1.94 V). Open in ``signoff/pending``.

7. Review of the pll top and its lock bench
===========================================

Plan step 6 built the ``pll`` top, the first states of its controller and the ``lock`` bench, and added sections 1.4 and 4 to ``doc/plan_changes.rst``: the loop rows are judged outside CI because one corner of ``lock`` takes longer than a whole CI run. The changed plan, the specification and the new code were given to a fresh review. It worked event sequences through the controller in Icarus Verilog (its own testbench, and the controller beside a behavioural PFD), read the waves of two whole-loop runs at tt with Gear at 40 ps, and ran the tests that need no ngspice. It ran no ngspice. Its findings (L1 to L15) are listed below with the fix taken. Its cases that closed without a fault were the release at the end of the ramp and one period later, resetb pulses of one period and of 2 ns while locked, ld deasserting in locked and ld rising in the restart period, ld's hold time against the controller's clock, a runaway before precharge ends, a lock and a runaway in one 50 ns pause, a 2 MHz ring, a false runaway of a healthy loop, the failing figure of every outcome other than lock, the count of 512 output edges, the first comparison after precharge, the netlists, and the unread wake, resynch and sleep.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring check read vctrl itself, which carries about 45 mV of ripple at the VCO's and the reference's frequencies in a settled loop (44.9 mV over 1.00 to 1.38 us at tt), so a healthy loop that locks after the check is armed could be stopped as ringing.
     - high
     - The ring is judged through an ideal probe of the bench, a buffer and two 3 ns poles, in the script and in the post step alike.
     - ``tests/test_lock.py``: 60 mV of 1.2 GHz ripple on the mock top ends as a lock with under 5 mV through the probe, and a 100 mV, 3 MHz ring still stops the run. Of the runs of the pll top only the lock run at ss, 1.08 V and -40 C of ``doc/datasheet.rst`` section 8.4 reached a whole ring window before it locked, and read 4.0 mV through the probe; over the acquisition before lock the release run of 2026-12-24 read 1 to 5 mV through the probe against 52 to 69 mV on vctrl.
   * - L2
     - The waves are written only at the end, and the first bench time limit (240 minutes) was below a run to the cap (3.06 us at 80 to 100 core-minutes per microsecond), so a run to the cap would end in a time-out with no figure.
     - high
     - ``minutes`` of ``lock`` is 420. Writing the waves at every pause was not taken, because it multiplies the output written.
     - ``signoff/loops_all.toml``. A run that is stopped from outside still leaves no waves, which is listed in ``doc/datasheet.rst`` section 8.6.
   * - L3
     - With ``lock`` left out of ``signoff/pll.toml``, the project's own configuration could never pass ``lock_time``, and the opened-resistor fault had no configuration to run in.
     - high
     - ``signoff/pll.toml`` includes ``signoff/loops_$loops.toml``: ``loops_none.toml`` in CI and ``loops_all.toml``, with ``lock`` and the row ``lock_phase_offset``, in a release run (``signoff run signoff/pll.toml -D loops=all``, ``make lock``). The opened-resistor fault will be an entry of ``loops_all.toml`` (plan step 12).
     - ``make lock``. ``kaitune:fault:open_filter_r`` stays in ``signoff/pending``.
   * - L4
     - The one-period restart of the detector reset the PFD's phase flip-flops too and was released just after a rising reference edge, so a divider edge lagging by 0.5 ns or more set dn alone until the next reference edge: dn pulses of 5.7 to 6.2 ns in the review's model, a kick of about 0.3 V on vctrl and a cycle slip.
     - medium
     - The restart is held from one falling reference edge to the next, half a period away from both edges.
     - ``tests/test_pllctrl.py``: beside a model of the phase detector, every pulse after a restart is the error plus the reset path for errors of -3 ns to +3 ns, and a copy patched to release on the rising edge (``tests/faults/pllctrl_edge_restart.patch``) gives pulses of over 5 ns.
   * - L5
     - The output's mean frequency over the 64 detector periods is bounded to 0.1008 % by the window itself, so that test could only catch a detector fault, and a loop ringing at 8 MHz with 40 ps of phase would pass.
     - medium
     - The output is judged on each of the last 16 divider periods before lock, within 0.1 %. The mean over 64 periods is printed beside it.
     - ``tests/test_lock.py`` (a period 0.11 % off fails, 0.09 % passes, the worst of unequal periods in both orders).
   * - L6
     - No test checked that the script stops early; a script that never paused would pass every mock test and run each corner to the cap.
     - medium
     - ``simulated_us`` is printed, and the mock tests bound it to the decision plus one pause.
     - ``tests/test_lock.py`` for lock, runaway and ring.
   * - L7
     - At slow_hot (1.08 V) the charge pump cannot drive vctrl to the runaway ceiling of 1.05 V, so an upward runaway there runs to the cap.
     - medium
     - None: the window is the plan's, and a runaway that stalls still fails at the cap, at the cost of a run to 3.06 us.
     - Open, listed in ``doc/datasheet.rst`` section 8.6.
   * - L8
     - No row bounds the loop's static phase error against the detector's narrow dn window (52.5 ps at fast_cold); at tt the divider edge led by 26 ps at lock in a Gear run.
     - medium
     - The bench prints the divider edge less the reference edge over the last 20 periods, and the row ``lock_phase_offset`` holds its worst to 40 ps in release runs.
     - ``signoff/loops_all.toml``, ``make lock``.
   * - L9
     - The Gear runs at tt that seemed not to lock by 1.4 us had locked at 1.370 us and 1.377 us; the phase error decays with about 130 ns after vctrl has settled.
     - low
     - None needed. The bench prints the time of the first period inside the window.
     - ``doc/datasheet.rst`` section 8.4.
   * - L10
     - lock rose to 0.42 V during the 10 ns ramp before the reset took hold; a crossing of the threshold there would stop the run as a lock.
     - low
     - lock is looked for only after resetb is released, in the script and the post step.
     - ``tests/test_lock.py`` (a 0.7 V glitch during the ramp).
   * - L11
     - Counted in edges from the release, precharge lasts 63 to 64 periods (420 ns to 427 ns) and dis 7 to 8 periods, while the rows allowed 426 ns and ``lpf_down`` held dis for 53 ns.
     - low
     - ``lpf_precharge`` and ``lpf_precharge_down`` at most 420 ns, and ``lpf_down`` holds dis for 46.7 ns.
     - The ``lpf`` rows in CI.
   * - L12
     - dis is high through the whole reset state, which the plan does not state; the mid-rail divider draws its 0.3 mA throughout a long reset.
     - low
     - Stated in ``doc/datasheet.rst`` section 8.2.
     - Text only.
   * - L13
     - The gated domain is tied to vdd and vdd_logic has no load, so a sleep bench on this top would read almost nothing on vdd_logic.
     - low
     - None in this step: the issue that built the top asks for the tie to vdd, and the power cell replaces it with the headers (plan step 8) before any sleep bench.
     - ``tests/test_pll.py`` holds the tie; the power cell's issue changes it.
   * - L14
     - The controller's comment said that no output can glitch, but an asynchronous reset that clears acq and the restart's hold together can leave a pulse on the PFD's reset as short as their skew.
     - low
     - Comment corrected; the reset that follows makes the pulse harmless.
     - Text only.
   * - L15
     - Stale references: budget without the lock runs, a step figure that matched no run, a datasheet section that did not exist, the lock time per corner, and pending rows that still called the top and the S4 controller unbuilt.
     - low
     - Corrected.
     - This change.
   * - L16
     - Found after this review: at 1.08 V below 125 C the dn flag was set at zero error, so ld never rose.
     - high
     - Arbiters compare the outputs' edges.
     - ``lock_count_low_supply``, ``lock_false_low_supply``.

===========================
kaitune changes to the plan
===========================

The plan of the power-gated PLL is kept outside this repository. The rules below change it where a second review found cases that the plan got wrong (cases S1 to S5 of the design review table), as amended by three reviews of these changes (P1 to P9, Q1 to Q9 and T1 to T9). They are the description that the ``power`` cell, the ``lpf`` precharge and the ``relock`` and ``lock`` benches are built to. Section 4 and section 1.4 were added when the ``pll`` top and its ``lock`` bench were built (plan step 6). Every other part of the plan stands as written.

1. Controller
=============

1.1 Requests
------------

The controller runs on the reference clock in the always-on domain. Its request inputs are handled as follows.

- wake is a level, sampled in every state. While it is high the controller never enters or stays in entering or sleep.
- resynch clocks a capture flop of its own (D tied high), so a pulse of any width sets it, even while the reference is stopped. The capture flop's output passes a two-flop synchroniser into the reference domain, and the rising edge of the synchronised output sets the request flag.
- The request flag is consumed either on entry to acquire or when the detector asserts in acquire with the flag set. Whenever it is consumed, the controller clears the capture flop and keeps its clear applied until the synchronised output reads low (a four-phase handshake). One pulse therefore gives exactly one request, however long it stays high. Pulses that arrive between the flag's setting and the end of the clear, at most three reference periods after consumption, merge into that request, and the port table states this.
- A rising edge of the synchronised output counts as a pending request on the edge at which it appears. Where a clear of lock and a set of lock fall on the same edge, the clear wins.
- A sleep timer counts reference periods while the controller is in sleep. After 1024 periods (6.83 us) it starts a relock of its own. The timer restarts on every entry to sleep.
- The reference-loss watchdog counts VCO periods without a reference edge. After 32 it sets a sticky trip flag in the always-on domain, clears lock at once (asynchronously, because the controller's clock is the missing reference) and holds up and dn idle so that vctrl is kept. The trip flag is cleared once the watchdog has seen four reference edges again. When it clears in acquire or locked, the controller re-enters acquire.

1.2 Lock
--------

lock is one register in the always-on domain. It is set when the lock detector asserts in acquire with no request pending. It is cleared by resetb, by a resynch request, by the watchdog's trip, by the lock detector deasserting in acquire or locked, and by every restart of the divider at the end of waking (after a wake, a request, the trip or the sleep timer), because the restart disturbs the output by 1 to 3 % until the loop settles. It holds its value in every other case.

The lock detector is held in reset for one reference period on every entry to acquire. It deasserts when it goes low after having asserted since that restart.

While the loop is gated, an asserted lock means that the loop was locked at sleep entry. At the droop row's limit and a KVCO of 1 GHz/V the output can then drift by up to 0.57 % before the timer relocks it (0.22 % at the 10 nA design target).

1.3 States
----------

The states are listed below in the order in which they are normally passed.

.. list-table::
   :header-rows: 1

   * - State
     - Headers
     - Clocks
     - Isolation
     - Left when
   * - reset
     - on
     - stopped
     - on
     - resetb is released, to precharge
   * - precharge
     - on
     - stopped
     - on
     - the precharge count has passed since resetb was released, to acquire
   * - acquire
     - on
     - running
     - off
     - the lock detector asserts with no request pending, to locked. If a request is pending when the detector asserts, the flag is cleared, the detector restarts and the controller stays in acquire.
   * - locked
     - on
     - running
     - off
     - a request is pending, the trip flag is set or the detector deasserts, to acquire. Otherwise, wake low with lock asserted, to entering.
   * - entering
     - on, then off
     - stopped
     - on
     - all three steps are done, to sleep. A request, the trip flag or wake rising turns it to waking at the step reached.
   * - sleep
     - off
     - stopped
     - on
     - wake is high, a request is pending, the trip flag is set or the sleep timer expires, to waking
   * - waking
     - on
     - stopped
     - on
     - vvdd has settled (a fixed count of reference periods), to acquire

A reference lost in sleep stalls the controller and sets the trip flag, so the controller wakes and relocks on the first reference edge after the reference returns.

1.4 First states in the top
---------------------------

Until the power cell arrives, the top holds a controller with the states reset, precharge, acquire and locked alone (``kaitune/logic/pllctrl.v``). The PFD has one reset input, which clears its phase flip-flops, its window flags and the detector's count together. The one-period restart of the detector on a return from locked to acquire therefore also skips one phase comparison, which moves vctrl by nothing. resetb is released into the reference domain through two flip-flops, and those two edges are part of the precharge count of 64.

2. Precharge
============

The precharge in ``lpf`` drives both the vctrl node and the C1 node to the middle of the range, each through its own switch, while the input ``pre`` is high. The controller holds ``pre`` high in reset and precharge. Driving C1 directly removes the wait for C1 to charge through R (148 ns at the plan's values, 182 ns at slow_hot). A thick-oxide switch is too weak to pass 0.6 V with a 1.2 V gate drive (about 0.5 to 0.7 MOhm for 10 um), and a thin-oxide pmos leaks about 1.2 nA per 10 um at fast_hot whatever its drain-source voltage. Each switch is therefore a T-switch of two thin-oxide nmos devices.

While ``pre`` is low, a weak pmos pulls the middle node of each T-switch to vdd. The device on the filter side then has its gate at 0 V and both terminals at 0.3 V or more, so its channel leakage is cut by a negative Vgs of at least 0.3 V, and no buffer that follows vctrl is needed. An earlier form held the middle node at vctrl, which needs such a buffer. On the extracted cell at fast_hot the two T-switches leak 0.80 nA into vctrl at 0.3 V and 0.36 nA out of it at 0.9 V (``lpf`` bench), within the 2 nA share of the droop budget. With ``pre`` low the cell draws about 0.2 uA at fast_hot, mostly gate tunnelling from the middle nodes, which the pull-ups supply.

The mid-rail source is an rppd divider of about 2 kOhm per side between a pmos header and an nmos footer, both on only while ``pre`` is high, so it draws about 0.3 mA during precharge and nothing afterwards. It gives vdd/2, which is 0.53 V at slow_hot and 0.66 V at fast_hot.

A filter left above the mid rail, after a short resetb pulse, a runaway or a lost reference, cannot be pulled down within the count by nmos switches whose source sits on the mid rail at ss and -40 C. The controller therefore holds the input ``dis`` high for the first 8 reference periods of precharge, which pulls the mid rail to vss, so the switches first discharge the filter with full gate drive. The switch gates are driven through two small inverters, whose edges take about 2 ns. A rising edge still kicks the middle nodes above vdd, to 1.94 V at fast_hot for a fraction of a nanosecond, through the switches' gate overlap.

The precharge count is set from the ``lpf_pre`` and ``lpf_down`` transients of the drawn switches, from a 10 ns supply ramp and from a filter at vdd, and is 64 reference periods (427 ns). The switches are sized by ``kaitune size`` so that the estimate from the device tables takes half the count at slow_hot, 130 um for the present C1 of 31.2 pF. The extracted cell settles within 5 mV in 324.5 ns at ss, -40 C, 1.08 V, the slowest crossing (``doc/datasheet.rst`` sections 3.2 and 4). A thick-oxide T-switch of 200 um took 2.9 us at slow_hot, in one schematic run made while the switch was chosen.

The lock budget becomes 0.2 us for supply and bias, at most 0.43 us of precharge after release, at most 0.8 us of acquisition and 0.43 us for the lock detector, 1.86 us against the 3 us row.

``lock`` runs with a supply ramp of 10 ns, and resetb is released at the end of the ramp, so a short ramp is the case judged. Its runaway window (vctrl within 0.15 V to 1.05 V) is armed when precharge ends. The run also stops, as no lock, once vctrl swings by more than 75 mV peak to peak over 0.3 us after the first 0.8 us of acquisition, counted from the end of precharge, because a loop with an opened filter resistor rings without damping inside the window until the 3.05 us cap. In the third review's loop model healthy loops swung by at most 49 mV there and opened ones by at least 100 mV.

3. Loop benches
===============

``relock`` starts from the settled gated state: vvdd collapsed to its settled sleep level, the controller in sleep, and both filter nodes offset from the calibrated vctrl by the 10 mV that the droop row allows. The sign of the offset at each corner is the sign of the drift that ``droop`` prints for that corner. Because the divider's restart is quantised to one VCO period, each corner is run with the restart in step with the reference edge and one VCO period late, and the figure is the larger time. The resynch pulse is applied at the start of the run.

The controller's digital test stops the reference for 1 us in every state, and places resynch pulses in every state, including acquire during a timer relock.

Benches that start in sleep from ``.ic`` set the sleep timer's count, the capture flop, the synchroniser, the request flag and the trip flag to zero, as entry to sleep leaves them.

``sleep.logic_ua`` comes from the operating point of the gated state. ``sleep.pll_ma`` needs the output clock running, so it comes from a short transient started from the gated state.

The long form of ``sleep``, run once outside CI, uses a netlist of the ``power`` cell generated with the sleep timer disabled, because the figure it checks is the settled gated current and the timer would wake the loop at 6.83 us.

4. Whole-loop benches and CI
============================

The plan budgets 26 core-minutes for ``lock`` at four corners and about 70 for every loop bench together. The ``lock`` bench on the ``pll`` top with the extracted blocks runs at about 80 core-minutes per simulated microsecond with the trapezoidal rule, a largest step of 15 ps and KLU, and one corner from power-up to lock simulates about 1.3 us (``doc/budget.rst`` gives the runs). One corner of ``lock`` therefore takes longer than the 60 minutes of a whole CI run, and the four corners take about four times the 120 core-minutes of a 2-core CI machine. Of one run's cost the extracted PFD takes about two thirds, the VCO, charge pump and filter a quarter, and the divider and the controller the rest.

The loop rows (``lock_time`` now, and ``sleep_current``, ``sleep_logic_current``, ``relock_time``, ``ref_spur`` and ``period_jitter`` when their benches land) are therefore judged by ``signoff run`` on a scratch configuration outside CI (``make lock``), and stand in ``signoff/pending`` in CI with the figures of the last such run. CI holds, for each loop bench, the digital test of the logic it relies on and a test of its control script and post step on a top made of sources, so that every decision the script takes (lock, runaway, ring, cap, a lock with the output off) is exercised at every push. A loop row is signed off by a run of ``make lock`` (and its successors) at a release, never by CI alone.

A whole-loop transient must resolve the ring's frequency, which sets vctrl at lock. On the extracted VCO alone the frequency read 0.20 % low at 15 ps and 0.08 % low at 10 ps against 5 ps with the trapezoidal rule, and 0.97 % low at 20 ps and 2.1 % low at 40 ps against 5 ps with Gear, so Gear at the plan's 20 to 30 ps would shift vctrl at lock by about 17 to 30 mV (``doc/datasheet.rst`` section 8.3). Loop benches use the trapezoidal rule at 15 ps.

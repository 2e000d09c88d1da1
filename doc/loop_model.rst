==================
kaitune loop model
==================

The loop is a type-II third-order charge-pump PLL. A charge pump of current Icp drives vctrl, which carries C2 to ground and R in series with C1 to ground. The VCO gain is KVCO in Hz/V and the divider divides by N = 8, so a 150 MHz reference gives 1.2 GHz. ``kaitune.loop`` holds the linear phase-domain model, ``kaitune.acquire`` the acquisition from the precharged filter, ``kaitune.devices`` the device tables and ``kaitune.size`` the equations that turn a target into the filter record and score it at every corner.

1. Linear model
===============

The open-loop gain of the phase-domain model is

.. math::

   G(s) = \frac{I_{cp} K_{VCO}}{N} \cdot \frac{1 + s R C_1}{s^2 (C_1 + C_2)(1 + s \tau_p)}, \qquad \tau_p = \frac{R C_1 C_2}{C_1 + C_2}

with KVCO in Hz/V, so that the loop's phase is in cycles. ``loop.unity_gain`` finds the crossover by a root search on log |G| and ``loop.phase_margin`` reads the phase there. The closed-loop step response G/(1 + G) is evaluated exactly by the matrix exponential of its state-space form, and ``loop.settling_time`` takes the last excursion of that response outside a tolerance band.

``loop.design`` places the zero and the second pole geometrically about the crossover fc. With b = C1/C2 the phase margin is

.. math::

   \tan \varphi = \frac{b}{2 \sqrt{1 + b}}

so b follows from the phase margin, and

.. math::

   C_1 + C_2 = \frac{I_{cp} K_{VCO} \sqrt{1 + b}}{N (2 \pi f_c)^2}, \qquad R = \frac{\sqrt{1 + b}}{2 \pi f_c C_1}

At the plan's point (4 MHz, 60 degrees, 50 uA, 0.8 GHz/V, N = 8) this gives b = 12.93, R = 5.415 kOhm, C1 = 27.42 pF and C2 = 2.121 pF, which ``tests/test_loop.py`` checks against its own hand calculation. A phase margin at or above 90 degrees or at or below 0, and a bandwidth above fref/10, are refused.

2. Sizing
=========

``kaitune size`` sizes the default target: a bandwidth of 4 MHz, a nominal phase margin of at least 60 degrees, Icp = 50 uA, N = 8, and a floor of 54 degrees over KVCO 0.5 to 1.0 GHz/V and Icp within +/-25 %. The plan sized the filter at KVCO = 0.8 GHz/V, which puts the loop gain off the centre of that range, so its worst case lay at the low end. ``kaitune size`` sizes at the geometric centre of the range instead,

.. math::

   K_{design} = \sqrt{K_{min} K_{max}} \cdot \sqrt{(1 - s)(1 + s)} = 0.685 \ \text{GHz/V}

with s the Icp spread, and raises the nominal phase margin in steps of 0.5 degrees until the worst corner keeps the floor. Each step is scored at the four corners with the kit's wcs and bcs passives (R and C of rppd and cap_cmim scaled by the sheet resistance and area capacitance of the corner's section of the kit's corner libraries), over the KVCO range and Icp spread, and at the Icp of the crossings (34.45 uA and 66.48 uA, finding R13, from ``make crossings`` on the charge pump extracted with wire resistance). The search stopped at 66.5 degrees, because the least KVCO of the bands with wire resistance, 0.397 GHz/V at slow_hot, meets the crossings' 34.45 uA with the passives of fast_cold. With the review's 34.8 uA it had stopped at 66.0 degrees.

Icp leaves +/-25 % of 50 uA at the crossings because the bias is a Vgs-over-R reference: ss transistors raise Vgs while bcs passives lower R, and ff transistors with wcs passives do the opposite, where the specification's corners pair the shifts so that they cancel. Two answers were open: a bias that tracks the resistor's corner, which would be a new reference block with its own start-up and layout, or a loop sized and scored over the measured range. The second was taken, because the loop keeps the 54 degree floor at the crossings' Icp with a nominal margin raised by 6.5 degrees over the plan's 60, and the bias holds Icp within 48.3 to 51.9 uA at the four corners of the specification. The cost is a bandwidth that moves with Icp: the unity gain at the crossings is not a row, and the lock time at the crossings has not been modelled.

The values below were printed by ``kaitune size`` at the commit that added the ``cp_charge`` bench and took the crossings' Icp from ``make crossings``. The same command writes ``kaitune/records/lpf.toml``, which the ``lpf`` generator and layout read.

.. list-table::
   :header-rows: 1

   * - Value
     - Sized
     - Plan's starting point
   * - R
     - 6.139 kOhm
     - 5.4 kOhm
   * - C1
     - 31.16 pF
     - 27.4 pF
   * - C2
     - 1.409 pF
     - 2.1 pF
   * - Nominal phase margin
     - 66.5 deg
     - 60 deg
   * - Unity gain at the design point
     - 4.000 MHz
     - 4 MHz
   * - MIM area, C1 plus C2
     - 21,580 um2 drawn
     - about 19,500 um2

The worst case of each figure over the corners is listed next. The rows of measured corners and bands use the band frequencies of the extracted VCO and Icp at 0.6 V of the extracted charge pump (``kaitune/records/measured.toml``, copied from the ``tune`` and ``cp`` runs on the cells extracted with wire resistance that section 1.2 and 2.2 of the datasheet name), with the passives of the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - At
     - Greatest
     - At
   * - Phase margin, measured corners and bands
     - 65.73 deg
     - slow_hot, band 7
     - 66.50 deg
     - tt, band 5
   * - Unity gain, measured corners and bands
     - 2.52 MHz
     - slow_hot, band 7
     - 5.23 MHz
     - fast_cold, band 7
   * - Secant KVCO of the bands
     - 0.397 GHz/V
     - slow_hot, band 7
     - 0.970 GHz/V
     - fast_cold, band 7
   * - Icp at 0.6 V
     - 48.30 uA
     - slow_hot
     - 51.85 uA
     - fast_hot
   * - Phase margin over KVCO 0.5 to 1.0 GHz/V and Icp +/-25 %
     - 59.46 deg
     - fast_cold passives, 0.5 GHz/V, 37.5 uA
     -
     -
   * - Phase margin at the crossings' Icp
     - 54.51 deg
     - fast_cold passives, 34.45 uA, 0.397 GHz/V
     -
     -

At the plan's values the same scoring gave 59.3 degrees at least on the measured corners, but 50.4 degrees over the KVCO range and Icp spread with the bcs passives of fast_cold and 49.5 degrees at the crossings. That is why the centre was moved. The worst cases combine a KVCO of one corner with an Icp of another, so they bound what a corner can reach rather than describe one.

3. Acquisition model and lock time
==================================

``acquire.run`` steps the loop from the end of precharge, reference period by reference period, with 16 sub-steps a period and every PFD and divider edge placed inside its sub-step. The filter is integrated exactly for a constant current over each piece: the total charge C1 v1 + C2 vctrl grows with the current, and the voltage across R relaxes with the time constant tau_p towards I tau_p / C2. The VCO phase is integrated with Simpson's rule from the instantaneous vctrl, and the divider edge is found by Newton steps on that integral. The PFD is tri-state with a reset delay of 150 ps, up and dn currents are callables of vctrl that fall to zero within 0.1 V of the rails, and the VCO is a callable of vctrl. The lock detector counts consecutive periods whose phase error lies within a window, 50 ps on either side by default or a pair of limits for the dn and up sides, because the PFD's detector is asymmetric. A run stops at lock, at a count of periods, or when vctrl leaves 0.15 V to 1.05 V.

For the lock time, ``kaitune size`` starts every corner from both filter nodes at vdd/2, the precharge's mid rail, with the band that calibration would pick (1.2 GHz nearest vctrl = 0.6 V on the measured bands), that band's secant KVCO, and Iup and Idn of the extracted charge pump at 0.3 V, 0.6 V and 0.9 V. The divider is started in step with the reference and half a period late, and the longer time is kept. The time counts from the end of the supply ramp: the precharge count of 64 reference periods (427 ns), then acquisition and the detector's 64 periods. The bias settles within the count, so no further time is added. The table gives the figures printed by ``kaitune size`` at the commit that added the ``cp_charge`` bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - KVCO, GHz/V
     - Model lock time
   * - tt
     - 2
     - 0.643
     - 1.460 us
   * - slow_hot
     - 5
     - 0.468
     - 1.573 us
   * - fast_cold
     - 1
     - 0.868
     - 1.413 us
   * - fast_hot
     - 1
     - 0.790
     - 1.447 us

Every corner stays within the plan's budget of 1.86 us and the row's 3.0 us. Section 5.2 compares the acquisition model with the lock bench of the ``pll`` top.

4. Device tables
================

``kaitune.devices`` sweeps sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos of 1 um width at the four sign-off corners, at lengths of 0.13, 0.5 and 2 um (lv) and 0.45, 1 and 2 um (hv). Each sweep is one ngspice DC run with its own folder and one thread: the gate from 0 V to the corner's vdd in 10 mV steps, kept on a 50 mV grid, at drain voltages of 0.05 V to 0.9 V and vdd. The tables store drain current per um, gm/ID, gm/gds and fT, with the gate capacitance taken as the model's intrinsic cgg plus both overlaps, and the off leakage per um at vgs = 0 and vds = vdd. pmos figures are magnitudes. The 48 tables (342 kB of text) are committed in ``kaitune/tables`` and name their generator, ``python -m kaitune.devices``, which rebuilds them in about 8 s of one core. Lookups interpolate bilinearly and refuse points outside the grid.

Off leakage per um of width at fast_hot with vds = 1.32 V is listed next. Note that it depends on width as well as length, and the tables hold 1 um devices only: a 10 um lv nmos of 0.13 um leaks 10.4 nA/um at 0.9 V, about twice the 1 um figure.

.. list-table::
   :header-rows: 1

   * - Device
     - Shortest length
     - Middle length
     - 2 um
   * - sg13_lv_nmos (0.13, 0.5 um)
     - 7.12 nA/um
     - 46.5 nA/um
     - 27.0 nA/um
   * - sg13_lv_pmos (0.13, 0.5 um)
     - 15.1 nA/um
     - 1.57 nA/um
     - 0.59 nA/um
   * - sg13_hv_nmos (0.45, 1 um)
     - 0.087 nA/um
     - 0.016 nA/um
     - 0.013 nA/um
   * - sg13_hv_pmos (0.45, 1 um)
     - 0.116 nA/um
     - 0.028 nA/um
     - 0.013 nA/um

5. Comparisons with a second method
===================================

Each kind of figure that the model or the tables give is compared once with a hand calculation or another simulation. The table names the comparison and where it is run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Result
     - Where
   * - R, C1, C2 of ``loop.design``
     - the arithmetic written out in the test
     - within 2 %
     - ``tests/test_loop.py``
   * - Step response of the acquisition model
     - the linear model's closed-loop step for a small reference step
     - within the tolerance the test states
     - ``tests/test_acquire.py``
   * - Table id/w, gm/ID and fT
     - a fresh ngspice operating point and a 1 MHz AC run of one device
     - id/w and gm/ID to the four stored digits, fT within 5 %
     - ``tests/test_devices.py``
   * - Table threshold and saturation current
     - the kit's process specification, sections 2.1 and 2.2
     - lv nmos 401 uA/um against 380 to 600, lv pmos 212 uA/um against 170 to 270
     - ``tests/test_devices.py``
   * - Precharge time of C1 from the table's on-resistance
     - the ``lpf_pre`` transient of the schematic at slow_hot
     - within 25 %
     - ``tests/test_size.py``
   * - VCO ring current from the device tables
     - the mean current of the ring's sink mn4 in a schematic transient, band 3 at vctrl = 0.531 V, tt
     - 0.891 mA estimated against 0.827 mA simulated at 1.348 GHz, within 35 % in the test
     - ``tests/test_size.py``
   * - R, C1, C2 fitted to the ``lpf`` admittance
     - drawn squares at 260 Ohm per square and drawn MIM area at 1.5 fF/um2
     - schematic within 2 % and 1 %, extracted layout in ``doc/datasheet.rst`` section 3
     - ``tests/test_lpf.py``

5.1 KVCO and Icp against ngspice
--------------------------------

``kaitune size`` predicts the local KVCO at each corner's calibrated point and Icp at 0.6 V from first-order equations and the device tables, and compares them with the ``calibrate`` and ``cp`` benches on the cells extracted with wire resistance (``doc/datasheet.rst`` sections 1.8 and 2.2). The KVCO is the slope of the degenerated V-to-I device (mv over rv, gm from the tables at its solved operating point), times the mirror ratios into the ring's tail for the band code, over 8 C V of the ring, with C and V as in the ring-current estimate of section 4. Icp is eight pu units times the reference current of the charge pump's bias, which puts the Vgs of nv0 at half that current across the four rdeg segments. The table was printed by ``kaitune size`` at the commit that added ``kaitune calibrate``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl
     - KVCO model / ngspice, GHz/V
     - Ratio
     - Icp model / ngspice, uA
     - Ratio
   * - tt
     - 2, 0.677 V
     - 1.194 / 0.665
     - 1.79
     - 49.41 / 49.91
     - 0.99
   * - slow_hot
     - 4, 0.695 V
     - 1.685 / 0.495
     - 3.40
     - 50.05 / 48.30
     - 1.04
   * - fast_cold
     - 1, 0.556 V
     - 0.886 / 0.926
     - 0.96
     - 49.47 / 51.49
     - 0.96
   * - fast_hot
     - 1, 0.477 V
     - 0.886 / 0.846
     - 1.05
     - 49.10 / 51.84
     - 0.95

Icp agrees within 5 % at every corner. The KVCO agrees within 5 % in band 1 at the fast corners, but reads 1.79 times ngspice in band 2 at tt and 3.40 times in band 4 at slow_hot. The model makes the ring's frequency proportional to its tail current, and at 1.2 GHz it gives a ring current within 8 % of the simulated one at tt (section 6), so the simulated frequency must rise far less than in proportion to the tail current at those points. Where this comes from was not simulated. The sink of the ring's tail sits close to triode at slow_hot in the upper bands (``doc/datasheet.rst`` section 1.9), which would compress the current's slope there. ``tests/test_model_proof.py`` fails where a ratio reaches 2, and keeps slow_hot's KVCO there as a listed miss, and tt's and slow_hot's beyond 25 %, which ``signoff/pending`` lists under ``kaitune:test:model_proof``.

With the measured local KVCO and Icp of each corner and that corner's passives, the loop keeps 66.45 to 66.50 degrees of phase margin, least at slow_hot, and its unity gain ranges from 3.09 MHz (slow_hot) to 5.01 MHz (fast_cold), against 4 MHz at the design point.

5.2 Bandwidth and lock time against the pll top
-----------------------------------------------

Both are compared on the ``pll`` top with the blocks extracted with wire resistance. ``python3 -m kaitune.proof`` evaluates the model's side with each corner's calibrated KVCO, the extracted charge pump's Icp at the calibrated vctrl and the extracted filter's R, C1 and C2 from the ``lpf`` rows of the same release run. It reads ngspice's side from ``kaitune/records/loop_proof.toml``, which ``python3 -m kaitune.proof --write`` generates from the release run of the lock bench of 2026-12-25 with the filter rows of the sign-off run beside it (``doc/datasheet.rst`` sections 8.4 and 6.3) and from the loop step runs below, of which there are none yet. ``tests/test_model_proof.py`` repeats both comparisons in CI from the record.

The bandwidth is measured by the loop step bench (``kaitune.loopstep``, ``make loopstep``, ``doc/datasheet.rst`` section 8.5), which advances the reference by 100 ps about 0.8 us after precharge and reads the divider edge less the reference edge at every reference edge. Its post step fits the error's decay with the model's loop, the extracted C1 and C2 held, Icp KVCO and R free, and the acquisition's tail as an offset and a decay at the fitted loop's slowest pole, and reads the fitted loop's unity gain and phase margin. As a second reading, vctrl's area through the bench's probe over the answer must be N fref / KVCO times the phase gained. The test of the fit on the model's own answer recovers a gain and a resistor scaled by 1.3 and 0.8, in both orders, within 0.01 %, and ``tests/test_loopstep.py`` compares the model's error response with ``scipy.signal.step`` of 1 / (1 + G) within 0.05 ps.

Two runs of the bench, at tt and slow_hot with the former detector, were started on 2026-12-24 and left no waves: they had not ended after three hours of one core each, against about 2.5 hours estimated from the lock bench's rate, and were lost with the machine they ran on. The bench was not run on the committed detector. The record therefore holds no step, the bandwidth is not compared, and ``kaitune:test:model_proof`` in ``signoff/pending`` says so. With the measured KVCO and Icp and the extracted filter, the model's loop crosses unity at 3.888 MHz with 66.5 degrees of phase margin at tt and at 3.132 MHz with 66.6 degrees at slow_hot. Its slowest closed-loop pole, at 139 ns at tt and 170 ns at slow_hot, matches the decay of the lock bench's phase error after acquisition in the release run of 2026-12-24 with the former detector, 143 ns at tt and about 173 ns at slow_hot, read from the error sequence at intervals of 20 reference periods; it was not read again from the run of 2026-12-25. That is one of the loop's three poles, so it stands in for the bandwidth only as a check that the model's loop gain and zero are not off by a factor of 2.

The lock time is compared with ``kaitune.acquire.run`` started from the state that the lock bench reached when precharge ended: vctrl on both filter nodes (0.591 V at tt, 0.538 V at slow_hot, 0.659 V at fast_cold and fast_hot) and the first divider edge less the first reference edge after it (+0.980, +1.518, +0.044 and -0.175 ns). The VCO is linear through the calibrated point with the calibrated KVCO, the pump currents follow the extracted cell's over vctrl, and the detector's windows are those of ``make lock-window`` on the extracted PFD driving the extracted charge pump, 112.5 ps on the dn side and 97.5 ps on the up side at tt (``doc/datasheet.rst`` section 6.2). Precharge counts 63.5 reference periods from the end of the ramp, and the detector 64 periods, which end at the controller's lock register. The table gives the ngspice and model times, with precharge, acquisition and detector in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - ngspice, us
     - Model, us
     - Model / ngspice
   * - tt
     - 1.330 (0.424, 0.479, 0.427)
     - 1.357 (0.423, 0.507, 0.427)
     - 1.020
   * - slow_hot
     - 1.464 (0.424, 0.613, 0.427)
     - 1.463 (0.423, 0.613, 0.427)
     - 0.999
   * - fast_cold
     - 1.350 (0.424, 0.500, 0.427)
     - 1.350 (0.423, 0.500, 0.427)
     - 1.000
   * - fast_hot
     - 1.404 (0.424, 0.553, 0.427)
     - 1.423 (0.423, 0.573, 0.427)
     - 1.014

Precharge and detector agree within 1 ns, because both are counts. The model's acquisition is within 28 ns of ngspice's, 6 % at tt and 4 % at fast_hot, and equal to the ns at slow_hot and fast_cold.

The detector's windows in the loop, read from the flags in the release run's waves (``python3 -m kaitune.proof --release DIR`` prints them), agree with ``make lock-window`` on the dn side, between 57.2 and 62.8 ps at fast_cold (67.5 ps alone) and between 63.5 and 68.8 ps at fast_hot (67.5 ps), and are narrower on the up side, between 69.8 and 75.1 ps at tt (97.5 ps) and between 113.5 and 120.6 ps at slow_hot (172.5 ps). The loop crossed only one side at each corner. The window deck now drives the extracted charge pump as the loop does; the rest of the up side's difference was not traced, and the divider's output edge in the loop, which rose in 79 ps from 10 % to 90 % in the release run of 2026-12-24 against 40 ps for the deck's source, is one candidate.

The model also has no static phase offset, while the loop settles to -21.6 ps at tt and -28.5 ps at slow_hot, because the pump delivers more charge up than down under the PFD's overlap. The acquisition's tail heads for that offset. In the release run of 2026-12-24 with the former detector, whose windows in the loop were narrower, the two errors cancelled in the total; scratch evaluations then, not committed, brought the model within 5 % and 2 % at tt and slow_hot with the loop's windows, the PFD's overlap as reset delay and up and dn currents 7 % apart, a figure chosen to give tt's offset. No such evaluation was made for the committed detector. Both inputs stand in ``signoff/pending``: the pump's charge mismatch under the PFD's own overlap (``cp_charge`` reads 1.6 % to 3.6 % for 1 ns pulses), and the up side of the window in the loop.

The table below gathers the four comparisons, each as the model over ngspice.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
   * - KVCO at the calibrated point (section 5.1)
     - 1.79
     - 3.40
     - 0.96
     - 1.05
   * - Icp (section 5.1)
     - 0.99
     - 1.04
     - 0.96
     - 0.95
   * - Unity gain and phase margin
     - not compared
     - not compared
     - not run
     - not run
   * - Slowest closed-loop pole against the acquisition's tail (release run of 2026-12-24)
     - 0.97
     - 0.98
     - not read
     - not read
   * - Lock time
     - 1.020
     - 0.999
     - 1.000
     - 1.014

``tests/test_model_proof.py`` fails where a ratio reaches 2 and lists a miss beyond 25 %: the KVCO at tt and slow_hot, as in section 5.1. The lock time holds within 2 % at every corner, with the model's windows from ``make lock-window`` and no static offset.

6. Limitations
==============

- The loop is scored with the band KVCOs of the VCO extracted with wire resistance. The least, 0.397 GHz/V in band 7 at slow_hot, lies below the 0.5 GHz/V of the range over which the loop is sized, and is scored only on the measured corners and at the crossings' Icp.
- Secant KVCOs over 0.3 V to 0.9 V are used. The local KVCO at the operating point, which the loop sees, is not characterised yet.
- ``kaitune size`` writes the filter record only. For the VCO it prints the ring's node capacitance, current and sink width from the device tables, at first order, against the record's sizes, and does not write them, because the VCO record holds sizes retuned on the extracted layout. The first-order ring current agrees with the ring sink's simulated current within 8 % at tt, but the sink width it suggests (64 um at tt, 137 um at fast_hot, for gm/ID = 8 at 0.25 V) is far below the record's 240 um, which was widened so that the ring's virtual ground stays low in the top bands at slow_hot.
- ``kaitune size`` still scores the lock time with a symmetric window of 50 ps and no static phase offset. Section 5.2 shows that the loop's windows and offset differ from both.
- The optuna search of the plan is not built.

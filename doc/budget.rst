==================
kaitune CI budget
==================

CI must end within 60 minutes on a machine with 2 cores, so a whole ``.ci/run`` has 120 core-minutes. Every bench and check lands with its measured cost here. A cost is the CPU time of the processes (user plus system), which equals wall time for a single-threaded ngspice run.

1. Measured costs
=================

The table below gives the measured cost of each item that runs in CI at this step, with the run that measured it.

.. list-table::
   :header-rows: 1

   * - Item
     - Core-minutes
     - Plan's budget
     - Run that measured it
   * - DRC, LVS and extraction of ``vco``
     - 0.24
     - 10 (all cells)
     - ``signoff run signoff/pll.toml --only drc,lvs,pex`` under ``/usr/bin/time``: 6.0 s wall, 13.0 s user, 1.3 s system
   * - ``tune``, 4 corners, 16 points from their operating points, ``vco`` extracted with capacitance only
     - 3.5
     - 8 (``tune``, ``cp``, ``droop`` and ``divider``)
     - ``signoff sim signoff/pll.toml tune --corner C`` at commit a5b0829 under ``/usr/bin/time``, three corners at a time on 3 cores: 54.2, 51.9, 50.2 and 52.4 core-seconds at tt, slow_hot, fast_cold and fast_hot, extraction included
   * - ``tune`` as above, ``vco`` extracted with wire resistance
     - 6.8
     - the same 8
     - ``signoff sim`` of a copy of ``signoff/pll.toml`` with ``parasitics = "rc"`` on ``vco``, commit 32edbae, under ``/usr/bin/time``: 100.5, 103.5, 103.5 and 98.6 core-seconds at tt, slow_hot, fast_cold and fast_hot, extraction included
   * - ``cp``, 4 corners and 30 mismatch samples, extracted ``cp``
     - 1.7
     - 4 (30 samples) and part of the 8 above
     - one run of the deck at slow_hot on the extracted netlist of ``signoff run signoff/pll.toml``: 3.1 s of one core, times 34 runs
   * - Fault ``cp_half_mirror``: copy, ``make views``, the ``cp_mismatch`` row at 4 corners
     - under 1
     - 14 (all fault reruns)
     - the faults check of the same sign-off run: 13 s wall on 8 cores
   * - ``make test``
     - 1.0
     - 10 (builds and tests)
     - ``OMP_NUM_THREADS=1 taskset -c 5,6,7 .venv/bin/python -m pytest -q tests`` at commit a5b0829 under ``/usr/bin/time``, one worker: 57.4 s wall, 57.3 core-seconds, of which ``tests/test_tune_frequency.py`` takes 10.7 and the charge-pump pulse test 18 (``--durations``)
   * - Whole ``.ci/run`` on a clean clone, VCO only
     - 23.6
     - 120
     - clean clone of the commit that made the VCO latches half-strength, ``taskset -c 0,1``, empty ``HOME``: 12 min 31 s wall, 23 min 37 s user, venv install included
   * - Whole ``.ci/run`` on a clean clone, VCO, charge pump and fault
     - 20.6
     - 120
     - clean clone of the commit that added the charge-pump start-up test, ``taskset -c 0,1``, empty ``HOME``: 11 min 21 s wall, 20 min 38 s user; DRC took 249 s of wall time there, sharing the two cores with the benches
   * - ``lpf``, ``lpf_pre`` and ``lpf_down``, 4 corners, extracted ``lpf`` with "rc"
     - 1.0
     - part of the 8 for ``tune``, ``cp``, ``droop`` and ``divider``
     - ``signoff sim signoff/pll.toml BENCH --corner slow_hot`` under ``/usr/bin/time``: 4.7 to 4.8 s of one core per bench and corner, extraction included
   * - DRC, LVS and extraction of ``vco``, ``cp`` and ``lpf``, ``lpf`` with "rc"
     - 0.3
     - 10 (all cells)
     - the same checks of ``signoff run signoff/pll.toml -v`` at the commit that added the filter's sizing: 9 s wall on 8 cores
   * - Whole ``.ci/run`` on a clean clone, VCO, charge pump, filter, fault and the rebuilt ``tune`` bench
     - 7.7
     - 120
     - clean clone of the commit that merged the rebuilt ``tune`` bench, ``taskset -c 0,1``, empty ``HOME``: 4 min 47 s wall, 7 min 27 s user, 212 tests passed, SIGNOFF OPEN
   * - Whole ``.ci/run`` on a clean clone, every cell extracted with "rc"
     - 20.5
     - 120
     - clean clone of the commit that set ``parasitics = "rc"`` on every cell, ``taskset -c 0,1``, empty ``HOME``: 11 min 27 s wall, 20 min 16 s user, 212 tests passed, SIGNOFF OPEN; the spec check took 522 s of wall time there
   * - ``tune`` as above, ``vco`` with its supply network, extracted with wire resistance
     - 7.2 to 11.2
     - the same 8
     - ``signoff sim signoff/pll.toml tune --corner C --out build/DIR`` under ``/usr/bin/time`` at the commit that added the network: 108.9 and 107.8 core-seconds at tt and slow_hot in one set of runs, and 166.4, 183.8, 167.0 and 156.3 at tt, slow_hot, fast_cold and fast_hot in a later one, two at a time, while a fixed Python loop took 1.4 s and then 1.7 to 2.4 s on the same machine; the same deck and netlist, so the spread is the host's speed
   * - ``tune`` at slow_hot with -40 C, row ``vco_high_band_cold``
     - 1.8 to 2.4
     - the same 8
     - one more run of the deck above at slow_hot, same runs (148.5 core-seconds under load)
   * - ``cp``, 4 corners and 30 mismatch samples, extracted ``cp`` with its supply network
     - 1.7
     - 4 (30 samples) and part of the 8 above
     - not measured again; the deck and the cell's device count are unchanged
   * - Whole ``.ci/run`` on a clean clone, every cell with "rc", the supply network and the resized filter
     - 24.6
     - 120
     - clean clone of commit 8ba478b, all 8 cores, empty ``HOME``, under ``time``: 6 min 58 s wall, 24 min 20 s user, 18 s system, 212 tests passed, SIGNOFF OPEN; the spec check took 273 s of wall time there
   * - ``cp_charge``, 4 corners, extracted ``cp`` with "rc"
     - 8.7 to 10.5
     - part of the 8 for ``tune``, ``cp``, ``droop`` and ``divider``
     - ``signoff sim signoff/pll.toml cp_charge --corner C --out build/DIR`` under ``/usr/bin/time``, four at a time, at the commit that sized the drivers: 115.0, 135.6, 142.0 and 139.8 core-seconds at tt, slow_hot, fast_cold and fast_hot, with twelve transients of 520 ns; the two lone 300 ps pulses added after it make fourteen, about 17 % more by count, not timed alone
   * - ``calibrate``, 4 corners, extracted ``vco`` with "rc"
     - 10.2
     - part of the 8 for ``tune``, ``cp``, ``droop`` and ``divider``
     - ``kaitune calibrate --netlist build/signoff/pll/spec/tune/tt/cells.spice --write`` under ``/usr/bin/time`` at the commit that added the command, the four corners one after another: 609 core-seconds, 14 or 15 transient points in 6 or 7 ngspice runs a corner; the ``calibrate`` bench of ``signoff`` runs the same search
   * - ``make crossings``, outside CI
     - 63.4
     - none (not in CI)
     - ``make crossings`` under ``/usr/bin/time`` at the commit that added the ``cp_charge`` bench, 8 cores: 9 min 7 s wall, 3,805 s user, 11 corners of ``tune``, ``cp``, ``cp_charge`` and the three ``lpf`` benches
   * - Whole ``signoff run``, with ``calibrate`` added
     - 44.7
     - 112 (all benches and checks)
     - ``signoff run signoff/pll.toml -v`` under ``/usr/bin/time`` in ``/work/main`` at the commit that added ``kaitune calibrate``, 8 cores: 7 min 47 s wall, 44 min 23 s user, 18 s system; the spec check took 427 s of wall time, and ``calibrated_vctrl`` read 0.4768 to 0.6952 V, as the record
   * - Whole ``signoff run``, with ``cp_charge``, the sized drivers and the filter resized for the crossings
     - 35.1
     - 112 (all benches and checks)
     - ``signoff run signoff/pll.toml -v`` under ``/usr/bin/time`` in ``/work/main`` at the commit that added the crossings run, 8 cores, while ``make test`` ran beside it: 6 min 18 s wall, 34 min 51 s user, 14 s system; the spec check took 338 s of wall time
   * - Whole ``signoff run``, every cell with "rc", the supply network and the resized filter
     - 25.6
     - 112 (all benches and checks)
     - ``signoff run signoff/pll.toml -v`` under ``/usr/bin/time`` in ``/work/main`` at the commit that added the network, 8 cores: 6 min 1 s wall, 25 min 18 s user, 15 s system
   * - Whole ``signoff run``, VCO, charge pump, filter and fault
     - 18.2
     - 112 (all benches and checks)
     - ``signoff run signoff/pll.toml -v`` under ``/usr/bin/time`` in ``/work/main`` at the commit that added the filter's sizing, 8 cores: 4 min 29 s wall, 18 min 4 s user

   * - ``divider``, 4 corners, extracted ``vco`` and ``divider`` with "rc"
     - 35.9
     - part of the 8 for ``tune``, ``cp``, ``droop`` and ``divider``
     - ``signoff sim signoff/pll.toml divider --corner C --out build/DIR`` under ``/usr/bin/time``, four at a time, with the former sweep of ten clock frequencies: 544, 505, 569 and 554 core-seconds at tt, slow_hot, fast_cold and fast_hot; the sweep was then cut to seven, not timed alone
   * - ``pfd``, 4 corners, extracted ``pfd`` and ``cp`` with "rc"
     - 23.8
     - none (the plan's budget has no PFD bench)
     - ``signoff sim signoff/pll.toml pfd --corner C --out build/DIR`` under ``/usr/bin/time``, four at a time, eleven errors with KLU: 348, 333, 371 and 376 core-seconds at tt, slow_hot, fast_cold and fast_hot
   * - ``pfd_lock``, 4 corners and 8 points at 1.08 V, extracted ``pfd`` and ``cp`` with "rc"
     - 146
     - none (the plan's budget has no lock-detector bench)
     - ``signoff run signoff/pll.toml -v -j 3`` of 2026-12-25, at lower priority beside five lock runs, so that each run had about one core of the eight: 665 to 832 s from the deck's writing to the waves' for each of the 12 runs, 133 reference periods with KLU and Gear into the extracted charge pump (not timed alone under ``/usr/bin/time``); the former form, without the charge pump and at the four corners alone, took 609, 553, 641 and 629 core-seconds
   * - Whole ``signoff run``, with ``divider``, ``pfd`` and ``pfd_lock``
     - 125.1
     - 112 (all benches and checks)
     - ``signoff run signoff/pll.toml -v`` under ``/usr/bin/time`` in ``/work/main`` at the commit that fixed the PFD's window chains, 8 cores: 21 min 49 s wall, 124 min 34 s user, 30 s system, SIGNOFF OPEN

2. Overrun
==========

The ``tune`` bench now costs 3.5 core-minutes for four corners with capacitance only and 6.8 with wire resistance, against 20.8 and about 36 in its former form, which ran 35 ns per point from the supply ramp and took 511 and 487 core-seconds at tt and slow_hot with wire resistance (commit 7ab1a7f). The saving comes from starting every point from its operating point, where the bias is already settled, and from stopping each transient once two periods after 3 ns are complete (``doc/datasheet.rst`` section 1.6). Every point still costs about 1 s of one core for the reset and the operating point, and the ring is still simulated with a largest step of 10 ps. In a single run of band 7 at 0.9 V at fast_cold with wire resistance, 20 ps read 2.379 GHz against 2.403 GHz at 10 ps and 2.409 GHz at 5 ps, so 20 ps was not taken. With ``cp`` at 1.7 core-minutes, ``tune`` and ``cp`` together take 5.2 core-minutes with capacitance only and 8.5 with wire resistance on the VCO, so the 8 core-minutes that the plan gives to ``tune``, ``cp``, ``droop`` and ``divider`` are exceeded once the VCO is extracted with wire resistance, before ``droop`` and ``divider`` exist. The rows of the whole CI runs above were measured with the former bench.

With its supply network the VCO's extracted netlist holds 2,094 resistors, and ``tune`` takes about 7.2 core-minutes for four corners at the speed of the first set of runs (tt and slow_hot measured, times two), within the 8 core-minutes set for it, but 11.2 in a later set on the same machine while it ran about 1.7 times slower. The row ``vco_high_band_cold`` adds one more run at slow_hot with -40 C. ``tune`` and ``cp`` together therefore take 10.7 to 15.3 core-minutes, over the plan's 8 for ``tune``, ``cp``, ``droop`` and ``divider``. A whole ``.ci/run`` stays well inside its 120 core-minutes.

``cp_charge`` adds 8.7 to 10.5 core-minutes for four corners, more than ``tune`` and ``cp`` together cost before it, because each of its fourteen transients runs 520 ns of the extracted pump with a tight local error. ``tune``, ``cp``, ``cp_charge`` and ``calibrate`` now take about 29 to 36 core-minutes against the plan's 8 for ``tune``, ``cp``, ``droop`` and ``divider``. Cheaper forms were not tried: a shorter settling time than the 500 ns that the review's deck used, or one transient per voltage that carries the four pulses in turn. A whole ``signoff run`` took 35 core-minutes before ``calibrate`` and 45 with it, within the 112 that CI leaves it.

The ``divider``, ``pfd`` and ``pfd_lock`` benches add about 100 core-minutes for four corners, twice what every earlier bench took together. ``pfd`` and ``pfd_lock`` simulate the whole PFD cell, 630 transistors and about 10,000 wire elements, and most of its devices belong to the lock detector's count, which switches on every reference edge. ``divider`` carries the extracted VCO in every run of its sweep, switched off after the first, because the deck of a bench can hold only one circuit. KLU, which the kit's start-up file leaves off, was taken for all three after it gave the same pulse widths as the default solver to 1 fs on one PFD case at slow_hot in a quarter of the time (97 s against 25 s). With these benches a whole ``signoff run`` no longer fits the 112 core-minutes that a 2-core CI machine would leave it. On the 8 cores of this machine it ends well inside the 60 minutes. Looser tolerances for the PFD's cases of 0.5 ns and more saved about 20 % but moved the gain at -10 ps at fast_hot from 1.03 to 1.15, so they were not kept. Cheaper forms not tried are a divider bench whose VCO runs in a bench of its own and fewer transfer cases at large errors. ``pfd_lock`` now runs at the four corners and at 1.08 V, -40 C and 25 C with each corner's transistors and passives, twelve runs with the extracted charge pump as the load, about 146 core-minutes against 40.6 before. The whole ``.ci/run`` on a clean clone with an empty HOME took 32 min 22 s of wall time and 11,541 core-seconds of user time at the commit that added the lock run at ss, 1.08 V and -40 C (2f35257), against 28 min 8 s for the run before the change.

3. Whole loop
=============

The ``lock`` bench of the ``pll`` top, with the five blocks extracted with wire resistance and the controller's 42 kit cells, was measured at the four corners in design runs of its deck (``doc/datasheet.rst`` section 8.4), each on one core while 10 to 14 single-threaded runs shared the 8 cores of this machine. The table below gives the rate, the CPU time of the ngspice process over the simulated time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Method and largest step
     - Simulated, us
     - Core-seconds
     - Core-minutes per us
   * - tt
     - trapezoidal, 15 ps, KLU
     - 1.39
     - 7012
     - 84.1
   * - slow_hot
     - trapezoidal, 15 ps, KLU
     - 1.54
     - 7700
     - 83.3
   * - fast_cold
     - trapezoidal, 15 ps, KLU
     - 1.44
     - 7528
     - 87.1
   * - fast_hot
     - trapezoidal, 15 ps, KLU
     - 1.44
     - 7292
     - 84.4
   * - tt
     - Gear, 40 ps, KLU, an earlier controller of 762 transistors
     - 1.39 (locked at 1.370)
     - 4722
     - 56.6

The review's rough loop of 632 transistors ran at 10 to 16 core-minutes per microsecond. The real top is five to eight times dearer. A 60 ns profile at tt (Gear, 20 ps, KLU, before the controller was added) took 195 s with every block extracted, 70 s without the PFD, 136 s with the PFD's schematic in place of its extraction and 50 s with the VCO, charge pump and filter alone, so the extracted PFD takes about two thirds of a run and its wire parasitics about half of that. Per time point the run spends about 60 % in loading the devices and 34 % in KLU's factorisation, with about four Newton iterations per point. The options bypass, maxord, trtol, reltol and abstol changed the rate by less than the spread between runs. The default solver ran more than four times slower than KLU.

One corner of ``lock`` thus takes about two hours of one core, longer than a whole CI run, and the four corners about 500 core-minutes. The projection below gives every loop bench of the plan at the measured rate of 85 core-minutes per microsecond, against the 120 core-minutes of a 2-core CI machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated per run
     - Runs
     - Core-minutes
   * - ``lock``, four corners
     - 1.4 to 1.55 us
     - 4
     - 500
   * - ``sleep``, operating point and a short transient from the gated state
     - 0.05 us
     - 4
     - 20
   * - ``relock``, both divider restart phases (Q4), from the gated state to lock
     - about 0.9 us (waking, acquisition and 64 detector periods)
     - 8
     - 610
   * - ``spur``, locked from .ic
     - 0.2 us
     - 4
     - 70
   * - ``jitter``, tt, at half the step
     - 0.5 us at twice the rate
     - 1
     - 85
   * - opened filter resistor, to the ring stop
     - 1.55 us
     - 1
     - 130
   * - Total
     -
     -
     - about 1,400

The loop benches need about twelve times the whole CI budget. The plan's levers, a precharge count no longer than the filter needs (the filter settles in 325 ns at the slowest crossing, so 52 periods would save 80 ns a run), runs that stop at the first decided figure (built) and benches that start from .ic (relock, spur, jitter), are already in this projection or save under 10 %. The detector's 64 periods are set by the lock row's 0.1 %, and both relock phases by finding Q4. A cheaper PFD for simulation, for example a count with fewer cells or a layout with fewer wire pieces, could take up to half off, which still leaves about six times the budget.

The loop rows are therefore judged in release runs outside CI (``signoff run signoff/pll.toml -D loops=all``, ``make lock``), as ``doc/plan_changes.rst`` section 4 states. On 8 cores such a run takes the whole CI's sign-off (about 125 core-minutes) plus the loop benches, about three hours of wall time once every loop bench has landed. CI runs the controller's digital tests and the lock bench's script and post step on a top of sources, at a cost of about one core-minute (``tests/test_lock.py``, with one extraction of the five blocks, and ``tests/test_pllctrl.py``). ``minutes`` of ``lock`` is 420, a run to the cap of 3.06 us at 100 core-minutes per microsecond with a third to spare.

The loop model's proof against the ``pll`` top runs in CI from ``kaitune/records/loop_proof.toml``: ``tests/test_model_proof.py``, ``tests/test_proof.py`` and ``tests/test_loopstep.py`` together took 4.0 s of wall time and 8.4 core-seconds on this machine, the acquisition model at four corners and the fit included. The runs behind the record stay outside CI. Each run of the loop step bench (``make loopstep``) simulates 1.68 us at tt and 1.85 us at slow_hot, and both had taken more than three hours of one core when this was written, so at least 107 core-minutes per simulated microsecond at tt against 85 for ``lock``. The stepped reference is made of two pulse sources and a switch, which doubles the reference's breakpoints; whether that is the cause was not measured.

The first release run, ``make lock`` of 2026-12-24 under ``/usr/bin/time`` on 8 cores shared with other runs, took 2 h 48 min of wall time and 41,270 core-seconds of user time (688 core-minutes) for the whole sign-off with the four ``lock`` runs; each ``lock`` run took between 2 h 35 min and 2 h 47 min of wall time from its start to its waves. The release run of the lock bench of 2026-12-25 (``signoff sim signoff/pll.toml lock -D loops=all -j 4``, with the committed detector) took 6,739 to 7,591 s from each deck's writing to its log, one core each beside the other runs, which ran at lower priority; it was not timed under ``/usr/bin/time``.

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
   * - ``tune``, 4 corners, 16 points of 35 ns each, extracted ``vco``
     - 20.8
     - 8 (``tune``, ``cp``, ``droop`` and ``divider``)
     - ``signoff run signoff/pll.toml`` at the commit that made the VCO latches half-strength, on 8 cores: 5 min 14 s wall, 20 min 48 s user for the whole run, nearly all of it the 64 ngspice runs
   * - ``cp``, 4 corners and 30 mismatch samples, extracted ``cp``
     - 1.7
     - 4 (30 samples) and part of the 8 above
     - one run of the deck at slow_hot on the extracted netlist of ``signoff run signoff/pll.toml``: 3.1 s of one core, times 34 runs
   * - Fault ``cp_half_mirror``: copy, ``make views``, the ``cp_mismatch`` row at 4 corners
     - under 1
     - 14 (all fault reruns)
     - the faults check of the same sign-off run: 13 s wall on 8 cores
   * - ``make test``
     - 0.8
     - 10 (builds and tests)
     - pytest on 8 cores, one worker: 48 s wall, of which the charge-pump pulse test takes about 30 s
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
   * - Whole ``signoff run``, VCO, charge pump, filter and fault
     - 18.2
     - 112 (all benches and checks)
     - ``signoff run signoff/pll.toml -v`` under ``/usr/bin/time`` in ``/work/main`` at the commit that added the filter's sizing, 8 cores: 4 min 29 s wall, 18 min 4 s user

2. Overrun
==========

The ``tune`` bench alone costs 20.8 core-minutes against the 8 that the plan gives to four benches. Each point of the extracted ring costs 10 to 27 s of one core, because the ring runs at up to 2.5 GHz under a largest step of 10 ps and the run lasts 35 ns, which the bias needs to settle (the frequency moved by 7 % between 9 ns and 13 ns after the supply ramp). A largest step of 20 ps cut the cost of a point by 10 to 45 % but read the frequency up to 1.1 % low at 2.47 GHz, so it was not taken. The whole CI run still ends in about 12 minutes on 2 cores. User time differs between the two whole runs by more than the charge pump's share, so those two figures are good to about 15 %. Later benches must be budgeted against what is left, 96 core-minutes.

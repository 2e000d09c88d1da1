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

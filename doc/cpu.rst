Run time of the benches
=======================

The table gives every bench's run time in the run of `.ci/run` in a clean clone of commit 2f66b51 with an
empty HOME on 8 cores. That run took 43 minutes 13 seconds of wall time and 282 CPU-minutes (16,827 s
user and 89 s system time of the whole script). Each run's time is taken from its folder, from the
command file written at its start to the last write of its log. ngspice runs single-threaded and CI
runs one simulation a core, so these times are close to CPU time. A fault's reruns are listed under the
bench that they rerun. The budget is 230 CPU-minutes, so that CI fits 120 minutes on a 2-core machine,
and it is not met.

The table is written by `make cpu RUN=build/signoff` (benches/cpu.py) from that run's folders.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Minutes a run
     - Minutes
   * - ledgewatch
     - bubble
     - 3
     - 13.9
     - 41.8
   * - ledgewatch
     - trip_fine_over
     - 12
     - 3.2
     - 38.4
   * - ledgewatch
     - trip_coarse_over
     - 12
     - 3.1
     - 37.1
   * - ledgewatch
     - trip_fine_under
     - 12
     - 2.9
     - 35.4
   * - ledgewatch
     - trip_coarse_under
     - 12
     - 2.8
     - 34.1
   * - ledgewatch
     - model
     - 3
     - 7.6
     - 22.9
   * - ledgewatch
     - function
     - 3
     - 4.7
     - 14.0
   * - ledgewatch
     - latency
     - 3
     - 4.5
     - 13.6
   * - ledgewatch
     - overstress
     - 3
     - 2.7
     - 8.2
   * - att
     - att_stress
     - 3
     - 2.4
     - 7.1
   * - ledgewatch
     - filter
     - 3
     - 1.7
     - 5.1
   * - ledgewatch
     - filter (fault)
     - 3
     - 1.7
     - 5.0
   * - ledgewatch
     - powerup
     - 3
     - 1.6
     - 4.8
   * - ledgewatch
     - spike
     - 3
     - 1.6
     - 4.7
   * - obit
     - obit_filter
     - 3
     - 1.4
     - 4.1
   * - ledgewatch
     - ripple
     - 3
     - 0.5
     - 1.5
   * - ledgewatch
     - stability
     - 3
     - 0.3
     - 1.0
   * - ledgewatch
     - taps (fault)
     - 3
     - 0.3
     - 0.8
   * - ledgewatch
     - taps
     - 3
     - 0.2
     - 0.7
   * - ledgewatch
     - idle
     - 1
     - 0.2
     - 0.2
   * - obit
     - obit_layout_short_input (fault)
     - 1
     - 0.0
     - 0.0
   * - all
     -
     - 95
     -
     - 280

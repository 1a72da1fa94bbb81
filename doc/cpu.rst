Run time of the benches
=======================

The table gives every bench's run time in the run of `.ci/run` in a clean clone of commit afabea8 with an
empty HOME on 8 cores. That run took 45 minutes 17 seconds of wall time and 305 CPU-minutes (18,199 s
user and 100 s system time of the whole script). Each run's time is taken from its folder, from the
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
     - trip_fine_under
     - 12
     - 3.5
     - 42.2
   * - ledgewatch
     - trip_coarse_under
     - 12
     - 3.5
     - 41.5
   * - ledgewatch
     - trip_fine_over
     - 12
     - 3.4
     - 40.2
   * - ledgewatch
     - bubble
     - 3
     - 12.7
     - 38.2
   * - ledgewatch
     - trip_coarse_over
     - 12
     - 3.2
     - 37.8
   * - ledgewatch
     - model
     - 3
     - 7.1
     - 21.2
   * - ledgewatch
     - latency
     - 3
     - 5.0
     - 15.0
   * - ledgewatch
     - function
     - 3
     - 3.9
     - 11.7
   * - ledgewatch
     - overstress
     - 3
     - 2.6
     - 7.8
   * - att
     - att_stress
     - 3
     - 2.3
     - 7.0
   * - ledgewatch
     - model_trips
     - 3
     - 2.1
     - 6.4
   * - ledgewatch
     - filter
     - 3
     - 2.1
     - 6.4
   * - ledgewatch
     - model_trips (fault)
     - 3
     - 2.0
     - 5.9
   * - ledgewatch
     - filter (fault)
     - 3
     - 1.8
     - 5.5
   * - ledgewatch
     - powerup
     - 3
     - 1.8
     - 5.5
   * - ledgewatch
     - spike
     - 3
     - 1.6
     - 4.8
   * - obit
     - obit_filter
     - 3
     - 1.6
     - 4.7
   * - ledgewatch
     - ripple
     - 3
     - 0.6
     - 1.8
   * - ledgewatch
     - stability
     - 3
     - 0.3
     - 1.0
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
     - 305

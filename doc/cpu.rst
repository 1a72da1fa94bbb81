Run time of the benches
=======================

The table gives every bench's run time in the run of `.ci/run` in a clean clone of commit a0ac516 with an
empty HOME on 8 cores. That run took 60 minutes 53 seconds of wall time and 368 CPU-minutes (21,940 s
user and 123 s system time of the whole script). Each run's time is taken from its folder, from the
command file written at its start to the last write of its log. ngspice runs single-threaded and CI
runs one simulation a core, so these times are close to CPU time. A fault's reruns are listed under the
bench that they rerun. The budget is 230 CPU-minutes, so that CI fits 120 minutes on a 2-core machine,
and it is not met.

The power-on hold's configuration, signoff/poweron.toml, adds 8.5 minutes. The benches that the run of
commit 2f66b51 also ran took 1.1 to 1.9 times as long a run in this one. The bubble bench, whose events
did not change, took 17.0 minutes a run against 13.9.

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
     - 4.3
     - 52.0
   * - ledgewatch
     - bubble
     - 3
     - 17.0
     - 51.0
   * - ledgewatch
     - trip_fine_over
     - 12
     - 3.8
     - 45.2
   * - ledgewatch
     - trip_coarse_under
     - 12
     - 3.6
     - 43.3
   * - ledgewatch
     - trip_coarse_over
     - 12
     - 3.5
     - 42.1
   * - ledgewatch
     - model
     - 3
     - 9.7
     - 29.1
   * - ledgewatch
     - latency
     - 3
     - 5.7
     - 17.1
   * - ledgewatch
     - function
     - 3
     - 5.1
     - 15.3
   * - att
     - att_stress
     - 3
     - 4.6
     - 13.9
   * - ledgewatch
     - overstress
     - 3
     - 3.0
     - 9.1
   * - ledgewatch
     - filter (fault)
     - 3
     - 2.4
     - 7.3
   * - ledgewatch
     - powerup
     - 3
     - 2.2
     - 6.5
   * - ledgewatch
     - filter
     - 3
     - 1.9
     - 5.8
   * - ledgewatch
     - spike
     - 3
     - 1.8
     - 5.5
   * - obit
     - obit_filter
     - 3
     - 1.8
     - 5.3
   * - poweron
     - hold
     - 12
     - 0.4
     - 4.4
   * - poweron
     - powerup
     - 2
     - 2.1
     - 4.1
   * - ledgewatch
     - ripple
     - 3
     - 0.7
     - 2.2
   * - ledgewatch
     - stability
     - 3
     - 0.4
     - 1.3
   * - ledgewatch
     - taps (fault)
     - 3
     - 0.4
     - 1.1
   * - ledgewatch
     - taps
     - 3
     - 0.3
     - 0.9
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
     - 109
     -
     - 363

Run time of the benches
=======================

The table gives every bench's run time in the run of `.ci/run` in a clean clone of commit 98c805c with an
empty HOME on 8 cores. That run took 68 minutes 37 seconds of wall time and 431 CPU-minutes (25,709 s
user and 135 s system time of the whole script). Each run's time is taken from its folder, from the
command file written at its start to the last write of its log. ngspice runs single-threaded and CI
runs one simulation a core, so these times are close to CPU time. A fault's reruns are listed under the
bench that they rerun. The budget is 230 CPU-minutes, so that CI fits 120 minutes on a 2-core machine,
and it is not met.

The benches took 0.75 to 1.5 times as long a run as in the CI run of commit a0ac516, whose table summed to
363 minutes against 426 here, and the ratios of runs under a minute carry the rounding to 0.1 minute. The attenuator's own stress bench, whose circuit did not change, took 1.09
times as long, and the overstress bench, which now saves every node of the macro, 1.33 times.

The table is written by `make cpu RUN=build/signoff` (benches/cpu.py) from that run's folders.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Minutes a run
     - Minutes
   * - ledgewatch
     - trip_fine_over
     - 12
     - 4.8
     - 57.6
   * - ledgewatch
     - trip_coarse_under
     - 12
     - 4.8
     - 57.5
   * - ledgewatch
     - bubble
     - 3
     - 18.7
     - 56.2
   * - ledgewatch
     - trip_fine_under
     - 12
     - 4.4
     - 53.3
   * - ledgewatch
     - trip_coarse_over
     - 12
     - 4.2
     - 49.8
   * - ledgewatch
     - model
     - 3
     - 10.1
     - 30.2
   * - ledgewatch
     - latency
     - 3
     - 7.7
     - 23.2
   * - ledgewatch
     - function
     - 3
     - 6.3
     - 19.0
   * - att
     - att_stress
     - 3
     - 5.0
     - 15.0
   * - ledgewatch
     - overstress
     - 3
     - 4.0
     - 12.1
   * - ledgewatch
     - powerup
     - 3
     - 2.9
     - 8.8
   * - ledgewatch
     - filter
     - 3
     - 2.6
     - 7.7
   * - ledgewatch
     - spike
     - 3
     - 2.5
     - 7.5
   * - ledgewatch
     - filter (fault)
     - 3
     - 2.3
     - 6.9
   * - obit
     - obit_filter
     - 3
     - 1.9
     - 5.7
   * - poweron
     - hold
     - 12
     - 0.4
     - 4.8
   * - poweron
     - powerup
     - 2
     - 1.9
     - 3.9
   * - ledgewatch
     - ripple
     - 3
     - 1.0
     - 3.0
   * - ledgewatch
     - stability
     - 3
     - 0.5
     - 1.6
   * - ledgewatch
     - taps
     - 3
     - 0.3
     - 0.8
   * - ledgewatch
     - taps (fault)
     - 3
     - 0.3
     - 0.8
   * - ledgewatch
     - idle
     - 1
     - 0.3
     - 0.3
   * - obit
     - obit_layout_short_input (fault)
     - 1
     - 0.0
     - 0.0
   * - all
     -
     - 109
     -
     - 426

Design review
=============

The architecture was reviewed before any circuit existed, by reviewers who worked concrete cases through
it by hand. A second reading of the plan added the range-change case at the end of the table. Each entry
names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The copy's standing current in the capacitor multiplier differs from the returned current by the
       diode-to-copy mismatch, which the buffer turns into an offset of about 30 mV at one sigma against a
       31 mV window for bit 1.
     - serious
     - Each bit has a slow offset servo with large input devices that compares F with ATT through a low-pass
       near 1 us and sets the return source.
     - filter bench (offset_mv), rows stability_servo_over and stability_servo_under, the trip rows with
       mismatch samples
   * - With tau at 1.5 ns the 20 MHz peak loses more than 3 percent at the slow corner once the multiplier's
       own corner and a short-copy DC gain are added.
     - serious
     - Tau is aimed at 1.2 to 1.3 ns at typical, the multiplier corner above 300 MHz at slow, and the copy
       and return source are cascoded for a DC gain of at least 200.
     - row filter_loss
   * - The 80 ns high-pass at ATT lowers the first lobe and raises the second, so a function check that
       assumes a second lobe of 0.6 of the first expects a clear bit that a correct circuit sets.
     - serious
     - The taps are placed to centre the trips at typical, and the function bench takes the lobe ratio of
       ATT from the same run and judges each bit only where its lobe is 30 percent from its trip.
     - rows function and function_tt
   * - A divided VDDA compared with VREF cannot detect a supply level when VREF ramps with VDDA, so reset
       would release halfway up the joint ramp.
     - serious
     - The power-on hold combines a rise-rate sense, a VDDA level that does not follow VREF, a VREF level,
       and a timer of at least five VMID time constants.
     - powerup bench, which prints VDDA at the fall of reset (rows powerup and startup)
   * - In coarse, a spike first divides by 1/2 and relaxes to 1/4 through the switch, so a slow switch lets
       the spike reach its bit.
     - serious
     - The range switch has at most 50 Ohm at the slow corner, with its junctions folded into C2 and C3.
     - spike bench in both ranges (row spike)
   * - At the fast corner every device across the supply already sees 3.6 V, so a limit on all devices has
       no margin.
     - serious
     - The row judges the devices that the clamp protects, those with a terminal on ATT, B or a filter node.
     - overstress bench (row overstress)
   * - Five samples at three corners and the drawn leaves' own configurations put CI well over its time,
       and a train that starts at a row's minimum hides a bit set by its first event.
     - serious
     - Four samples a corner, drawn leaves at nominal corners only, faults aimed at rows without samples,
       trains that start one step below a row's minimum, and 0 V printed for a bit set by the first event.
     - CPU time of each bench in the datasheet, trip benches and their tests
   * - A RANGE edge cleared every latch through the range hold, so firmware that changes the range and then
       reads the code reads 0000.
     - serious
     - The range hold drives a separate line BLK that blocks the latches' set path, asserted before the
       switch moves and held at least 0.4 us. RST is raised only by CLR and power-on.
     - function bench, which reads a stored code after an idle range change

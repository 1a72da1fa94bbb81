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

The first whole circuit was then read as netlists and waveforms, its benches were rerun one corner at a
time, and the plan was revised and read again. The findings follow. A figure named in this table comes from
the schematic unless it says extracted, and from the run that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ngspice stopped with "timestep too small" in 26 of 48 trip trains and in 2 of 3 bubble runs, so
       14 trip rows and the bubble row had no figure.
     - serious
     - R_in (100 Ohm rppd) damps the pin's 2 GHz resonance and bias carries 11 pF of VDDA decoupling. Every
       stop examined since then fell where an undershoot comparator switched within one step, and no
       tolerance, integration method or pin arrangement tried removed it (design failures, eleven runs).
     - every trip, bubble and function run in CI; the rows of stopped runs stay in signoff/pending
   * - CI took 59 minutes on 8 cores and would not fit 120 minutes on 2 cores.
     - serious
     - R_in first, then fewer devices and shorter slots, each checked by one train run both ways. A 225 ns
       slot changed two codes and was dropped, and larger step limits stopped.
     - CI wall time and the CPU time of each bench, in the closing record of each CI run
   * - Scaling the filter capacitor by 1.21 moved tau by 4.9 percent, so parasitics set the time
       constant, and the filter lost 4.4 percent at slow.
     - serious
     - Comparator and servo drains cascoded, the buffer's current raised at the core's density, N raised with
       cascoded repeated copies, so that (N+1)C is at least half of F's capacitance.
     - filter bench with the capacitor's area scaled by 1.21, row filter_loss, row obit_filter_loss (extracted)
   * - The undershoot comparator's 2u x 0.5u pair and 0.6u x 0.5u mirror gave about 19 mV at ATT at one
       sigma against a 31 mV window for bit 1.
     - serious
     - Pair and load areas from the offset budget, under 4 mV at ATT at one sigma for the comparator.
     - offset benches offset_obit and offset_ubit (eight samples each at typical), the trip rows
   * - At the fast corner the range switch's gates rose 16 mV above VDDA and dipped below VSS in a 2.5 V
       coarse event, so the switch saw 3.616 V.
     - serious
     - Both gates swing between rails held 0.1 V inside the supply (100 kOhm rppd and a 1 uA sink, each rail
       held by a 1.9 pF MOS capacitor), and the switch widened from 100 um to 130 um for R_on at slow.
     - rows overstress and att_overstress (extracted att)
   * - The planted circuit fault said that the tool had planted it, and its row already missed at slow.
     - minor
     - The patch says only that it is a deliberate test bug and what it changes, and it is credited once its
       row passes without it.
     - faults check of signoff/ledgewatch.toml
   * - At the plan's first bounds (tau 1.6 ns at slow, A0 of 200, a 300 MHz multiplier corner) the steady
       20 MHz loss is 3.08 percent, and 3.25 percent with the passives' spread.
     - serious
     - Tau at most 1.33 ns at typical and 1.6 ns at slow, A0 at least 300 and the multiplier's corner above
       500 MHz at slow.
     - row filter_loss at the three corners
   * - Seventy percent of F's capacitance in (N+1)C needs 3.6 to 4.8 times the first circuit's gm, 65 to
       75 uA a bit.
     - serious
     - Parasitics counted with the offset-sized pair first, drains cascoded, then the current raised, within
       70 uA a bit and 0.8 mA in all.
     - row supply_current, filter bench
   * - The first CPU levers give a factor of 0.66, not enough for 45 minutes on 8 cores.
     - serious
     - A target of 3 CPU-minutes a train, R_in first, the model bench's transistor trains only around the
       model's trips, faults aimed at cheap benches.
     - CI wall time; open in signoff/pending while it is missed
   * - The offset budget left out the train's step, up to 3.75 mV at ATT for bit 1.
     - minor
     - The step is a line of the budget.
     - the trip rows
   * - R_in of 50 Ohm leaves a Q of 2.3 at the pin.
     - minor
     - R_in is 100 Ohm, Q near 1.2, under 0.01 percent of loss at 20 MHz.
     - the trip rows, whose excursion is measured at the pin ahead of R_in

Figures behind the covering runs of the second table, each from the schematic at typical unless it says
otherwise:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - filter bench, filter capacitor's area scaled by 1.21 (signoff sim filter)
     - obit's tau moved from 1.234 to 1.388 ns (12.5 percent, extracted obit), ubit's from 1.265 to 1.440 ns
       (13.8 percent, the netlist before its last comparator change), so (N+1)C is about 60 and 66 percent of the
       capacitance at F
   * - offset_obit, eight mismatch samples with each of two seeds
     - a sigma of 3.14 and 2.18 mV, against 3.05 mV from the kit's Avt
   * - offset_ubit, eight mismatch samples
     - 7.15, 0.36, -0.64, -0.07, 2.47, 1.10, 3.90 and 2.15 mV, a sigma of 2.54 mV
   * - att_stress of signoff/att.toml, extracted att, CI run of commit 8e14a85
     - 2.972 to 3.495 V over the three corners, the largest at fast
   * - obit_filter of signoff/obit.toml, extracted obit, CI run of commit 8e14a85
     - 1.015 to 1.272 percent over the three corners, the largest at fast
   * - stability at the crossings ff 3.0 V 125 C and ss 3.6 V 125 C
     - every margin 79 deg or more at both

The shortest bench of each block was run once, outside CI, at the crossings of the specification's ranges
beyond the three signed-off corners (`make crossings`, benches/crossings.toml, on commit 80ff481, with the extracted att and obit and the
schematic of every other block): fast_low (ff, 3.0 V, 125 C), slow_high (ss, 3.6 V, 125 C), slow_fast_passives (ss, 3.0 V, -40 C,
resistors and capacitors bcs) and fast_slow_passives (ff, 3.6 V, 125 C, resistors and capacitors wcs). The
slow corner itself (ss, 3.0 V, -40 C) is one of CI's corners. That run gave SIGNOFF PASS on its own rows.
A second run on commit a757f0f, with the power-on hold's new level senses, gave SIGNOFF PASS and every
figure of the table below to the digits shown.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - fast_low
     - slow_high
     - slow_fast_passives
     - fast_slow_passives
   * - stability, smallest margin
     - 76.3 deg
     - 77.1 deg
     - 75.3 deg
     - 77.1 deg
   * - filter, loss_pct (limit 3)
     - 1.55
     - 1.31
     - 0.57
     - 1.33
   * - overstress, vmax_v (limit 3.6)
     - 2.977
     - 3.552
     - 2.989
     - 3.529
   * - powerup, bits set and release
     - 0 bits, 8 of 8 at start-up, RST falls at 18.07 us
     - 0 bits, 8 of 8, 22.20 us
     - 0 bits, 8 of 8, 18.38 us
     - 0 bits, 8 of 8, 22.43 us

Every crossing figure is met. The smallest margin, the undershoot filter's at each crossing, lies 2.5 to
4.4 degrees below the smallest margin of the run of commit 8e14a85, which was made before ubit took its
wire loads from obit's extraction, and the filter loss is lower at three crossings. An earlier run of
commit 5fdb5b0 simulated the overshoot bit's schematic
without its wiring and lost 3.1 to 4.0 percent of the peak in the overshoot filter at the four crossings,
so the filter loss of the whole circuit is judged on the drawn bit.

The Verilog-A model was then compared with the transistors by its own bench (`signoff sim` of the model
bench at each corner, on commit 436b162 less its last edits of documents).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A comparator with one fixed delay, 12.4 ns at the mean overdrive of the trips, left the transistors'
       bit 1 unset at the top of its window at every corner.
     - serious
     - The model's comparator integrates its overdrive to a charge and then adds a fixed delay, both taken
       from steps of 50 and 200 mV (0.452 V ns and 6.76 ns at tt).
     - model bench, 7.5 percent at tt and at slow
   * - At fast the transistors' undershoot bit 1 trips at or below 0.2028 V against the model's 0.2282 V.
     - serious
     - none yet, the comparator law is one for both polarities and fitted at 50 and 200 mV, while bit 1
       trips on overdrives near 20 mV
     - open in signoff/pending
   * - The model's trips must follow a slip in the ladders.
     - minor
     - The taps bench prints each tap's departure from VMID, which sets the model's threshold for its bit,
       against windows scaled from the fine trip rows, and a planted fault draws a lower ladder segment at
       a tenth of its length.
     - rows tap_over_1 to tap_under_4, fault bias_ladder_segment (tap_under_2 at 59.6 mV at tt in
       `signoff sim` on a patched copy); the model bench's rows model_fine_over_1 to model_fine_under_4
       judge the model's own trips


The corner-closed circuit, with att and one obit drawn and extracted, was then read as netlists and as the
waveforms and tables of a clean-clone CI run, and the open rows were worked through by hand against the
netlists, the extracted obit and the model bench.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - UNDER[0] in fine tripped at 0.2349 V at typical, 6 percent below nominal, and at 0.2028 V in one
       fast sample against the 0.1875 V limit, about 1.5 sigma of margin.
     - serious
     - The lower ladder was re-centred on the search's trips once ubit carried its extracted loads, so in
       that run every fine trip at typical lay within 2 percent of nominal and every coarse trip within 3
       percent. After tap 2 was lowered by 4.8 percent, every four-sample mean at typical lies within 3
       percent of nominal in the CI run of commit a0ac516.
     - trip rows; `make record-spread` (16 samples of the fine undershoot trips at fast), whose mean and
       sigma are in the datasheet
   * - ubit carried 1 to 2 fF of estimated wiring on nodes where the extracted obit has 4 to 9 fF, so the
       undershoot code was judged with loads that the drawn bit does not have.
     - serious
     - ubit's wire loads are taken node by node from obit's capacitance-only extraction, as the mirror image
       of the same cell. The servo's nodes take obit's figures too, which belong to its larger servo
       devices, so there the loads likely overstate ubit's own wiring.
     - trip_fine_under and trip_coarse_under, filter bench
   * - The model and the transistors were stepped on the same 4 percent grid, so the agreement row read
       only 0, 3.8, 7.5 or 11.1 percent, and a transistor trip at the first event of its window read 999.
     - serious
     - The model's trips are found on a 0.5 percent grid, the transistors' on the specification's grid by
       the trip benches' search around the model's trips, and each bit is judged against both ends of the
       transistors' bracket. Each bit's comparator is two integrators in series fitted from overdrives of
       20 to 80 mV, and its tap follows ATT by a coupling fitted from the gain run.
     - row model_agreement, 4.01, 6.22 and 4.46 percent at tt, slow and fast in the CI run of commit
       a0ac516
   * - The model held BLK for a fixed 0.4 us and released its power-on hold at a fixed 2.7 V.
     - minor
     - The block time, the hold's level and its delay come from a short ctrl run at the corner.
     - model bench (block_time, hold_level, hold_delay), tests of the compiled model
   * - The trip benches stepped 4 percent with no clear between events, where the specification steps
       3 percent with the latches cleared between events, so every trip read up to 4 percent high.
     - serious
     - Each trip bench searches each bit's grid (3 percent steps from one step below the row's minimum to
       one step above its maximum) with a clear before every event, starting at the bit's trip at the
       run's corner without mismatch and scaling each later bit's start by the bit before it. The bubble
       bench clears before each step.
     - trip rows; tests of the search on an ideal converter in ngspice; the record of two slow samples
       run three ways in doc/design_failures.rst, where the search and the full train differ by one step
       on two of eight bits, through the offset servo's memory of earlier events (open in
       signoff/pending)
   * - CI took about 520 CPU-minutes, more than a 2-core machine can run in 120 minutes.
     - serious
     - The search cuts a trip bench from about 45 events to 8 to 16, starting each bit at its trip at the
       run's corner, quiet slots after a range change no longer clear, the model bench's transistor runs
       use the same search, and the ladder fault fails a bench of seconds.
     - the CPU table in doc/cpu.rst, whose CI run still misses the budget, open in signoff/pending

The disagreement between the search and the full train was then worked through by hand on a copy of a
slow run folder, with fixed tables of events and the bits' internal nodes saved (doc/design_failures.rst,
Event memory of the bits).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A bit's trip depends on the events of the last few microseconds by up to about 1 percent, so a
       search and a rising train of every grid event read one grid step apart on two of eight bits in
       two slow samples.
     - minor
     - none yet. The offset servo's trim node falls with each event and recovers over several
       microseconds. A resistor and capacitor that delay the servo's reference input as the filter delays
       F cut that fall to about a fifth, but moved the undershoot trips by about 1.5 percent, so the
       ladders and the drawn obit would have to follow.
     - Event memory of the bits and Servo input lag in doc/design_failures.rst; open in signoff/pending

Runs of the power-on hold with mismatch at ss, 3.0 V and 125 C added one case.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Two of eight samples there released above 3.0 V, because a copy of the core current set the
       supply level.
     - serious
     - The supply sense sets its own current through rppd, and neither sense has a core-current drop.
     - rows of signoff/poweron.toml

The overstress bench, once it judged every transistor of the macro, added one case.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Each latch drove state 0.35 V below VSS on set and a stack node 0.59 V above VDDA on reset.
     - minor
     - A ratioed latch, one pmos pull-up a side, no stack.
     - overstress_any, open in signoff/pending for the logic's overshoot

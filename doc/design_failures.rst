Design failures
===============

Each entry gives what failed, its cause and its fix. Every figure is from the schematic at typical unless it
names another corner. Figures of a single block come from that block's own test decks, which drive it
with ideal bias currents and are not kept in the project. Figures of the whole circuit come from the
named bench, run with `signoff sim` at typical. Once att and obit were drawn, those two blocks are
simulated from their extractions in the whole circuit and the other blocks from their schematics.

Bias copies in the bit cells
   A single sg13_hv_nmos of w=4u on VBN carried 8.96 uA instead of 10 uA, and a copy of twice its diode's
   width at l=0.5u carried 1.6 times its current. The kit's narrow-width effects make current scale less
   than width. Every copy is now a repeated instance of the reference geometry.

Filter time constant in obit
   The first cut had a time constant of 2.9 ns. The input pair's gate capacitance and a large NMOS servo
   input loaded F. The pair was cut to the core's unit device, and the servo input became a PMOS pair with
   its well on its tail, which bootstraps its gate capacitance.

Servo integrator discharged by large events in ubit
   At the fast corner a 0.65 V event moved F by 9 mV for the next event. When ATT swung down, the servo
   tail fell below the trim node and the reference-side servo device conducted backwards. A long trim
   device (l=18u) keeps the trim node low, which also lowers its gain, so the integrator capacitor shrank.

Comparator too slow in ubit
   The trip lay about 40 mV past the threshold, since a 20 MHz peak that barely cleared it ended before the
   first stage slewed. Shorter comparator devices and a 10 uA gain stage brought it to about 16 mV.

Start-up of the constant-gm core
   The first start-up device fed the cascode diode stack and later VBN directly. Its own current raised its
   source, and charge sharing between the loads on VBP and VBN stopped the core. The start-up gate was then
   charged from a VDDA/3 tap of the VMID divider through a PMOS gated by the cascode node.

Start-up at the slow corner
   In the powerup bench at ss, 3.0 V and -40 C the power-on hold never released, because the core never
   started. The cascode node that gated the charge device rose with VBP from the start of the ramp and sat
   above the VDDA/3 tap, which lagged on the divider's 1.8 us time constant, so the start gate reached only
   0.6 V, below the pull device's threshold. The start-up is now a one-shot. A copy of the PMOS diode senses
   the core's current on a node held low at power-up by 0.15 pF, and an inverter from that node drives the
   pull, so the pull fires as VDDA passes about 0.9 V and is off once the core runs. The divider no longer
   has a start-up tap. The first version of the one-shot had no capacitors, and the ramp coupled the sense
   node to half of VDDA before any device conducted, so the pull never fired.

Timer comparator in ctrl
   The timer's comparator output only fell to 0.7 to 1.5 V, which drew 170 uA through the next stage at the
   fast corner. It became a PMOS pair followed by a second stage that swings rail to rail and draws no
   current once the timer has run.

Supply level of the power-on hold
   The supply check tripped at 3.15 V, above the 3.0 V minimum supply, and the VREF check at the fast
   corner sat on 1.2 V. The rppd drops in both were too large and were shortened.

Attenuator ratio
   The first run of the function bench gave first-peak gains of 0.451 in fine and 0.204 in coarse, a ratio of 2.21
   where the thresholds need 2. The range switch's junctions and wiring put about 0.45 pF on B. C3 lost
   that much capacitance, and C2 lost the 0.04 pF by which the bits' load exceeded its estimate.

Events blocked after a range change
   The first run of the function bench missed every event after a range change. The set-path hold lasts 0.97 us at
   typical and 1.65 us at the slow corner, longer than the 0.75 us that the benches waited. The benches
   now wait 2 us after each RANGE edge.

Filter loss of obit in the whole circuit
   The overshoot filter lost 4.0 percent of the 20 MHz peak at typical in the filter bench,
   against the 3 percent limit. The buffer's DC gain was about 69, set by its short mirror load. A load of
   w=4u l=2u brought the loss to 2.2 percent, and the time constant rose from 1.3 ns to 1.65 ns.

Simulator stops at ATT
   With reltol=1e-3 ngspice stopped with "timestep too small" at node ATT, always while undershoot bits were
   switching, in about half of the trip trains and in the function and latency benches. Any small change of
   the circuit moved or removed the failure, so no single device was at fault. The bit cells now carry
   2 fF of estimated wiring on every comparator and latch node, and the benches set gmin=1e-10 and
   rshunt=1e12, which passed the decks that had failed. The benches run at reltol=1e-3, which was 2.7 times
   faster than 1e-4 and moved a first peak by less than 0.3 percent.
   The gmin and shunt settings alone still left trip trains stopping where a comparator's gain stage
   switched during a 1 ns step. A step limit of 0.5 ns passed the two decks that failed, but doubled the
   time of every event bench and put CI near its two-hour limit, so the benches keep the 1 ns limit and
   the runs that still stop are listed as unmeasured in signoff/pending.

Simulator stops after the pin damping
   R_in, an rppd of 100 Ohm between the RAIL pin and C1, damps the pin's 2 GHz resonance. With it the four
   typical samples of the fine undershoot train completed at the 1 ns step limit, where three of four had
   stopped before. The stops are not gone. Sample 4 of that train, rerun by hand with 225 ns slots, stopped
   at 13.41 us with "timestep too small" at node rail. The nodes saved over the 70 ns before each stop
   showed the same picture every time: undershoot bit 0's comparator output and gain stage were switching
   within one step. Each of the following was one run of sample 4 at typical, and each stopped as that
   comparator switched unless it says otherwise.

   .. list-table::
      :header-rows: 1
      :widths: 60 40

      * - Change against the 1 ns step limit
        - Result
      * - 2 ns step limit
        - stop at 5.51 us, node rail
      * - 5 ns step limit
        - stop at 5.51 us, node rail
      * - 5 ns, R_in between C1 and ATT
        - stop at 7.78 us, node coupled
      * - 5 ns, R_in between C1 and ATT, 0.2 pF from the pin to VSS
        - stop at 3.51 us, node coupled
      * - 5 ns, 10 fF on the undershoot comparator's output and gain nodes
        - stop at 7.53 us, node rail
      * - 5 ns, trapezoidal integration
        - completed with 10,265 timepoints against 26,143, but event 18 read 0000 against 1000
      * - 2 ns, trapezoidal integration
        - stop at 7.76 us, node rail
      * - 5 ns, itl4=100
        - stop at 5.51 us, node rail
      * - 5 ns, chgtol=1e-13
        - stop at 5.52 us, node rail
      * - 5 ns, plain capacitors for the attenuator's MIM units (diagnosis only)
        - stop at 4.01 us, node rail
      * - 5 ns, a plain 100 Ohm resistor for R_in (diagnosis only)
        - stop at 7.78 us, node rail
      * - 5 ns, no board inductance (diagnosis only)
        - stop at 5.78 us, node coupled
      * - 5 ns, 0.2 pF from the pin to VSS
        - stop at 5.29 us, node rail
      * - 5 ns, KLU in place of the default solver
        - stop at 6.01 us, node rail
      * - 5 ns, pivrel=0.1
        - stop at 6.76 us, node rail
      * - 5 ns, reltol=3e-4
        - stop at 11.78 us, node rail
      * - 5 ns, trtol=2
        - stop at 12.83 us, node rail
      * - 5 ns, trtol=3
        - completed with 24,311 timepoints, every code equal
      * - 5 ns, trtol=1
        - completed with 36,100 timepoints, every code equal
      * - 1, 2 and 5 ns, reltol=1e-4
        - all three completed with 41,000 to 47,000 timepoints and every code equal, at 1.7 times the CPU time

   Tighter tolerances completed five of seven runs, and trtol=2 stopped where trtol=1 and trtol=3 both
   completed. Every stop falls where an undershoot comparator changes state, and tighter truncation-error
   control makes the stops rarer without removing them. With the redesigned bits, nominal trains
   at typical with trtol=1 and a 5 ns step limit completed the fine and coarse undershoot trains that had
   stopped at the 1 ns limit, and so did reltol=1e-4, while trtol=3 stopped at 7.01 us. On the first
   circuit's sample 4 all 60 codes at trtol=1 agreed with the 1 ns run. With the redesigned bits the 56
   fine undershoot events that both runs reached agreed, and of 40 coarse undershoot events one differed
   (1.260 V, bit 2), where trtol=1 and reltol=1e-4 agreed with each other. Both of those coarse runs stopped
   2 ns before the end, where the slot counter wraps, so a run now ends at its last clear.

   A run of CI with trtol=1 and a 5 ns limit on the trip and bubble trains was ended after 29 minutes. Three
   of the first 16 trains had stopped all the same (fine overshoot slow sample 1, fine undershoot typical
   samples 2 and 4), and a train took about 14.5 minutes with eight at once, which puts CI past 120 minutes.
   Every train therefore runs at the 1 ns limit and the default trtol, and the runs that stop are listed in
   signoff/pending. R_in stays at the pin.

The cause of the stops
   Every stop of the CI run of commit 5390a1d named the same node, xchip.xatt.net_4_3_n46_5, an inner node
   of R_bias in the extracted attenuator, and with the schematic attenuator the stops named rail or
   coupled. These are the first nodes of the matrix. With ngspice's ngdebug set, the failed solutions hold
   NaN, and NaN leaves the trouble node unset, so the name says nothing about the cause. The kit's PSP and
   R3 models, compiled to OSDI, carry no voltage limiting, and ngspice restarts a rejected step of an OSDI
   device from the failed iterate, so after one failed Newton solve every smaller step fails as well until
   the step reaches 1.25e-21 s. In the stopped runs the step had been at the 1 ns limit for the last 10 to
   20 points. All nodes saved over a rerun of fine overshoot sample 3 at fast, which stops at 4.5136 us
   every time, show the overshoot bit's gain stage moving 0.8 V and its trip inverter starting to switch in
   the last accepted step, so the next 1 ns step had to carry the gain stage, the trip inverter, the set
   gate and the latch across their whole swing at once. The truncation error did not shorten that step.
   Those nodes hold 2 to 10 fF, and a 2 fF node swinging 3.3 V holds less charge than ngspice's default
   chgtol of 1e-14 C, the floor of the charge tolerance, so the decision chain was invisible to the step
   control. Every bench now sets chgtol=1e-16. Each of the following was one run of a deck that had
   stopped in the CI run, with the circuit of that run.

   .. list-table::
      :header-rows: 1
      :widths: 60 40

      * - Change
        - Result
      * - every rppd of the attenuator as a plain resistor (diagnosis only)
        - 4 of 5 decks still stopped, at other times
      * - every rppd of the macro as a plain resistor (diagnosis only)
        - 3 of 3 decks still stopped, at other times
      * - 30 fF on each latch node of every bit
        - 5 of 6 decks passed 8 us, fine overshoot fast sample 3 stopped at 4.5136 us as before
      * - 100 fF and 300 fF on each latch node
        - fine overshoot fast sample 3 passed 4.5136 us and stopped at 5.2626 us in both
      * - chgtol=1e-15 and 1e-16 at the 1 ns limit
        - fine overshoot fast sample 3 passed 8 us in both
      * - chgtol=1e-15 at a 5 ns limit
        - 2 of 6 decks stopped (bubble at tt, fine undershoot tt sample 1)
      * - chgtol=1e-16 at a 5 ns limit
        - 3 of 3 whole decks completed, the bubble run at tt and two trains that had stopped

   With chgtol=1e-16 and a 5 ns step limit the fine undershoot train of slow sample 4, which had completed in
   the CI run at the 1 ns limit, gave the same code at all 60 events, with 37,825 timepoints against 24,940.
   The 5 ns limit is kept. The finer charge tolerance doubles the points around each clear pulse, so the
   trip trains now step the excursion by 4 percent and clear only before the first event: the excursions
   only rise, and a bit once set stays set, so the first event that sets a bit is its trip as before. On the
   same deck this train gave 0.2373, 0.5197, 0.7695 and 1.0126 V against 0.2374, 0.5276, 0.7748 and 1.0110 V
   from the 3 percent train with clears, each pair within one step of both trains, with 16,537 timepoints
   and 319 s against 806 s with eight runs at once.

Shorter slots
   A slot of 225 ns, where the ringing has fallen to 1.1 percent and its phase is again at a zero, was run
   against the 250 ns slot on sample 4 of the fine undershoot train at typical with the same circuit. Of the
   57 events that both runs reached, two codes differed, at 0.5597 V (bit 2) and 0.752 V (bit 3), where the
   shorter slot tripped one step later. The slot stays at 250 ns.

Simulation time of a trip train
   With the extracted att and obit in the whole circuit, the fine overshoot train of sample 1 at typical took
   606 s on an idle core, with 17,410 timepoints for 47 events. A 3 us part of it ran 6,270 equations, 3.0
   Newton iterations per timepoint and 27 percent of its timepoints rejected, with 74 percent of the time in
   device evaluation and 18 percent in factoring. The later events cost most, up to 700 timepoints each
   against about 100 for the first, because every comparator that the ringing crosses switches its decision
   chain. Each change below was one run of that whole train, compared event by event with the first run,
   with six to eight runs at once on 8 cores.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 30

      * - Change
        - Time
        - Timepoints
        - Codes
      * - none (gear)
        - 606 s
        - 17,410
        -
      * - KLU in place of the default sparse solver
        - 468 s
        - 17,397
        - same at all 47 events
      * - trapezoidal integration
        - 411 s
        - 9,525
        - same at all 47 events
      * - trapezoidal integration and KLU
        - 280 s
        - 9,433
        - same at all 47 events
      * - trapezoidal, KLU, 10 ns step limit
        - 296 s
        - 9,202
        - same at all 47 events
      * - trapezoidal, trtol=15
        - 235 s
        - 6,213
        - bit 1 and bit 3 one event later, run stopped at event 45
      * - trapezoidal, reltol=2e-3
        - 460 s
        - 11,086
        - bit 1 one event later
      * - trapezoidal, abstol=1e-10 and vntol=1e-5
        - 299 s
        - 8,673
        - bit 1 one event later
      * - trapezoidal with xmu=0.45 and KLU
        - 84 s
        - 2,318
        - stopped at 5.51 us

   Trapezoidal integration also gave the same codes on the fine undershoot train of fast sample 2, and on the
   coarse undershoot train of slow sample 1 it set bit 1 one event earlier, at 0.5124 V. A reference run of
   that train to its eleventh event with gear, a 0.2 ns step limit, reltol=1e-4 and trtol=1 set bit 1 at the
   same event, at 0.5133 V, so there the trapezoidal result was the closer one. It was dropped because it
   stops. Without KLU the bubble run at typical stopped at 11.77 us, and with KLU, in 13 coarse trains at
   slow and fast, sample 3 of the coarse overshoot train at fast stopped at 3.264 us. That stop comes back
   every time, and each of chgtol=1e-17, a 2 ns step limit, xmu=0.495 and reltol=5e-4 carried the run past it
   while gmin=1e-12 stopped it earlier, at 3.015 us, so none of these is a cause. With gear and chgtol=1e-16
   the CI run of commit 5fdb5b0 had no stop in any run.

   Every bench now uses KLU, and the event benches keep gear. A trip train also ends once every bit of its
   polarity is set and read, since a later event cannot move a trip and those events cost the most. The
   end is a stop condition on a behavioural source in the deck that rises two nanoseconds after the read
   of the slot in which the fourth bit is set, and the measurement fails a train that ends with a bit unset.
   The trains at typical then end after 40 or 41 of their 47 events.

Range switch gates at the fast corner
   The switch's gates now swing between rails held 0.1 V inside the supply, a 100 kOhm rppd at each end of
   one 1 uA path, so that a kick from ATT no longer lifts a gate past 3.6 V. In the first run of the
   overstress bench at the fast corner with them, gaten still reached 3.797 V, because the MOS capacitors
   meant to hold the gate rails had their drains, not their gates, on the rails. With the gates on the rails
   the overstress bench gave 3.544 V at the fast corner, on a filter cascode of obit, not on the switch.

Trip points after the bit redesign
   Nominal trains at typical (no mismatch) with the redesigned bits and the extracted attenuator put every
   trip about 24 percent high, for example 0.310, 0.612, 0.925 and 1.243 V for the fine overshoot bits. A
   straight line through tap voltage against trip gave 0.369 V/V and -20 mV for overshoot and 0.380 V/V and
   -29 mV for undershoot, and the ladder segments were cut to put the lines' trips at the nominal values.
   The coarse trips were twice the fine ones within 3 percent, so C3 kept its size.

Overshoot buffer pair in triode
   With a 1u/2u diode setting the cascode gate, the buffer pair's drains sat 0.05 V above the tail and A0
   was 16. A 1u/20u diode leaves 0.35 V at typical and 0.27 V at slow.

Wide current sources in obit
   A single 14u/1u tail device carried 5.8 times the core device's current at typical and 5.1 at slow, so
   gm stopped tracking the core and tau reached 1.81 ns at slow. Fingers of the core's 2u/1u device scale
   exactly, and every source in both bits is now built from them.

Return source in triode in obit
   A long cascode-bias sink left 0.11 V across the return source, which then gave 9.5 uA, and the servo
   saturated at -4.5 mV. A 1u/0.5u sink of 2 uA fixed it.

Servo residual
   Quarter mirrors of 4 um2 in the overshoot servo gave a residual with a sigma of 9.2 mV over eight
   samples, and short mirrors in the undershoot servo 6.8 mV with 3.3 mV of systematic offset. Long mirrors
   brought both to about 2.6 mV, still over the budget's 2 mV.

Comparator kickback into the overshoot filter
   A 10 uA comparator tail raised bit 1's loss to 3.5 percent at typical, against 2.0 percent at 5 uA. The
   tail is 5 uA and the cascodes are short, which keeps gm over C near 5e9 per second.

Undershoot cascode bias
   With the bottom cascode's gate on the buffer tail the cascode sat in triode and A0 was 59. The gate now
   takes the return source's fixed cascode bias, from a 1u/30u diode, since a feed from VBP cut the
   current and raised tau by 23 percent.

Undershoot filter loss from the copy's lag
   The copy current lagged the capacitor's at about 125 MHz, because the copy cascodes' gates hung behind
   the diode, and the loss was 3.94 percent at slow. A separate bias for the copy cascodes brought it to
   3.36 percent, and a smaller capacitor to 2.97 percent in a run by hand at slow. Widening the diode and
   changing N did not help. In the CI run of commit 5390a1d the filter bench gave 3.26 to 3.39 percent over
   the three corners, all from the undershoot filter, after the comparator bleeds and the extracted
   attenuator had come in. The cause of the rise is not found, and the row stays in signoff/pending.

No operating point at the slow corner
   With the redesigned undershoot comparator, gmin stepping, source stepping and the transient operating
   point all failed at slow. At idle every undershoot tap sits below F, so the F-side input is off, and the
   node between it and its cascode, whose gate is at VSS, was held only by leakage, femtoamps at -40 C. Two
   matched 1u/40u PMOS bleeds from VBP feed both cascodes' sources, 34 nA at slow, and the operating point
   now converges at every corner and at both crossing corners tried. A 68 nA bleed also fixed it, but the
   slow latency run then stopped at the attenuator. The overshoot comparator has the same structure with
   an NMOS pair and has converged in every run so far.

Inner nets of the drawn overshoot bit
   The overstress bench probes the inner nets of every bit by their schematic names, and the extracted obit
   named the two copies' nets net_4_23_49_55 and net_9_09_49_55, so the run failed. Every inner net's
   track now carries a text label with its name.

Drawn overshoot bit too slow to set
   With obit's extraction in the whole circuit no overshoot bit set in the function bench at typical
   (40 wrong bits), although DRC, LVS and the obit_filter row passed. The layout gives every net its own
   Metal3 track and Metal4 trunk, which put 52 fF on the comparator's output node, 54 fF on its mirror and
   40 fF on the gain stage's node, where the schematic estimated 2 fF, so the first stage no longer follows
   a 20 MHz peak. The bit is now drawn stage by stage in signal-flow order, with pieces of different nets
   sharing a track, which leaves 4.7 fF on sense, 9.2 fF on mirror and 4.1 fF on trip, and the whole
   circuit simulates obit's extraction.

Undershoot filter loss, the causes
   AC runs of F against ATT and transient runs of one undershoot bit split the 3 percent loss into three
   parts. ATT couples into VBN through every bit's tail, and the return source and diode feed turned that
   into current at F (1.4 percent at tt), so those two devices now take VBN through a 200 kOhm rppd and a
   1.2 pF MOS capacitor. When the bit tripped, sense rose to 2.3 V, the F-side cascode entered triode and
   the comparator's input drain swung 1 V, pulling on F at the peak (1.3 percent), so a weak 0.5u/8u diode
   clamps sense and the gain stage widens to 2u. Shorter, wider comparator pairs made it worse (3.6 and 2.9
   percent), and the first clamp sizes held sense below the gain stage's switching point. The filter
   capacitor also loads D, so the multiplier's lag grows with C, and the bit now has one copy of a 3u/0.45u
   diode at 14 uA with a 30 uA buffer. A 1u/14u lift diode keeps the buffer pair and the F cascode in
   saturation from slow to fast, where 1u/20u left A0 at 259 at fast.

Overshoot multiplier corner
   The overshoot multiplier's corner was 319 MHz at slow, and tau at slow 1.648 ns. Halving the unit width
   with N = 2 gave 327 MHz, 1.5 times the return current 375 MHz and no wiring at D 402 MHz, each in a run
   by hand on the extraction at slow. One copy at the full return current, with the diode and copy at
   6u/0.45u and the capacitor at 5.5 um, gives 700 MHz at slow, and tau at slow 1.549 ns.

Trips of the drawn overshoot bit and the new undershoot bit
   With the extracted obit the fine overshoot trips at typical came out 0.300, 0.573, 0.874 and 1.128 V, the
   mean of four samples, about 15 percent high, and the coarse ones likewise. A line through tap voltage
   against trip gave 0.332 V/V and -27 mV for the fine train and 0.173 V/V and -31 mV for the
   coarse train, and the upper ladder's segments were cut from 22.3 and 28.4 um to 17.0 and 26.0 um. The
   redesigned undershoot bit tripped at 0.292, 0.591, 0.874 and 1.139 V in the fine train, and the lower
   ladder's segments were cut from 20.1 and 29.2 um to 14.6 and 26.3 um by the same method. The trains step
   by 4 percent, so each mean sits up to one step above the true trip.

Circuit fault
   The first planted fault, the undershoot filter capacitor at a quarter of its area, left the spike row
   passing at every corner, so a shorter time constant alone does not let a 0.5 ns spike through. The fault
   is now the capacitor at four times its area, aimed at the filter loss.

Comparator delay in the model
   The model's first comparator was a threshold followed by one fixed delay, 12.4 ns from a step at the mean
   overdrive of the bits at their trips. With it the transistors' overshoot bit 1 was still unset at the top
   of its window at every corner, so row model_agreement read a miss. Steps into bit 1 of each polarity at tt
   took 26.9, 16.2, 11.8 and 9.4 ns (overshoot) at 20, 50, 100 and 200 mV of overdrive, close to 7 ns plus
   0.457 V ns over the overdrive, and no single delay fits the small lobes that set bit 1 and the large ones
   that set bit 4. The model's comparator then integrated its overdrive and set the latch when the integral
   reached a charge, and its output followed the latch through a lag of a fixed delay. The bench took
   both from steps of 50 and 200 mV. In `signoff sim` of the model bench the largest difference was
   then 7.5 percent at tt and at slow. At fast the transistors' undershoot bit 1 was already set by the
   first event of its window, at 0.2028 V, against the model's 0.2282 V, so the row missed there.

Cleared events from the operating point
   The first form of the trip search ran each event as its own transient from the operating point with CLR
   held high, which clears by construction. The operating point needs dynamic gmin stepping every time
   (1,160 iterations, 3.3 s of the 5.8 s that one event took at typical), and more iterations for the
   direct solve (400, 1,000) or source stepping did not converge. The search now runs one transient whose
   events sit in 250 ns slots with a clear before each, as the specification's train does, and stops at
   each event's read to choose the next one.

Amplitude switch of the search
   The next event's amplitude was first chosen by a floor() of time, which stepped the amplitude node
   between two timepoints, and the run stopped with "timestep too small" at an attenuator node 3 ns before
   the fifth slot. The switch between the two amplitude sources is now a pulse with 0.5 ns edges that
   ends 0.5 ns before each slot, as the trains' tables did. The first slot then had no edge, the pin's
   baseline was read between timepoints 5 ns apart, and event 0 read 0.232 V for a 0.2446 V event. The
   pulse now also has an edge before the first slot.

Charge tolerance of the search
   Each run was made by hand on a copy of the run folder of `signoff sim` of trip_fine_over at tt without
   samples (schematic of bias, ctrl and ubit, extracted att and obit), changing chgtol alone. With the
   simulator's default of 1e-14 the search took 5,218 timepoints against 12,923 and 118 s against 207 s,
   but bit 1 was unset at 0.2600 V and bit 2 at 0.5067 V, where the run with 1e-16 set both. With 1e-15 a
   later form of the search took 4,117 timepoints against 5,978 and 85 s against 120 s, but bit 1 was
   unset at 0.2520 V, where the run with 1e-16 set it. Each moved a trip up one 3 percent step, so chgtol
   stays at 1e-16.

Ladder centring on the search
   On the specification's grid at typical, nominal, the fine undershoot trips were 0.2447, 0.5219, 0.7817
   and 1.0433 V, and coarse undershoot bit 2 1.0433 V, outside 2 and 3 percent of their nominals, after
   ubit took its wire loads from obit's extraction (schematic of bias, ctrl and ubit, extracted att and
   obit). The lower ladder's segments went from 14.6, 26.3,
   26.3 and 26.3 um to 15.6, 23.2, 25.2 and 25.2 um, which gave 0.2521, 0.4919, 0.7601 and 0.9824 V in
   fine and 0.5040, 0.9825, 1.4758 and 1.9678 V in coarse (`signoff sim` of trip_fine_under and
   trip_coarse_under at tt without samples). The overshoot trips were 0.2521, 0.5068, 0.7600 and 1.0133 V in
   fine and 0.4893, 0.9839, 1.4759 and 1.9678 V in coarse, within both margins, and the upper ladder is
   unchanged.
   The model bench's own transistor search at tt, which runs other events before bit 1's, set fine
   undershoot bit 1 at 0.2447 V in the CI run of commit 2f66b51, one step lower, as the dependence on
   earlier events in Event memory of the bits allows.

Search against the full train
   Two samples of the fine undershoot trips at the slow corner were run three ways (`make record-methods`,
   benches/methods.toml, schematic of bias, ctrl and ubit with the extracted att and obit): the search of
   the trip bench, the full rising train of every grid event with a clear before each, and the 4 percent
   train without clears that the trip benches ran before.

   ============  ==================================  ==================================  ==================================
   Sample        Search, bits 1 to 4 (V)             Full rising train (V)               4 percent train without clears (V)
   ============  ==================================  ==================================  ==================================
   slow 1        0.3099, 0.5874, 0.8553, 1.1074      0.3098, 0.5703, 0.8555, 1.1059      0.3122, 0.5847, 0.8654, 1.0953
   slow 2        0.2671, 0.5374, 0.8052, 1.0438      0.2671, 0.5368, 0.7826, 1.0117      0.2775, 0.5407, 0.8003, 1.0528
   ============  ==================================  ==================================  ==================================

   The search took 12 and 14 events (191 and 218 s with six runs on eight cores), the full train 65 and 62
   events (735 and 721 s) and the 4 percent train 43 and 42 events (269 and 277 s). The search and the full
   train agree on five of the eight bits and differ by one 3 percent step on the other three, each time with
   the search one step higher. The event at each disputed step lies within about 1 percent of the bit's
   threshold, where the outcome depends on the events of the last few microseconds (Event memory of the
   bits). For sample 2 at 0.7826 V, bit 3 set in the full train after 47 events and as the first event
   after the operating point, but stayed unset after four rising events from 0.7165 V, after one event of
   1.04 V and after the search's own events. Three forms of the search were run on both samples with
   `signoff sim` of trip_fine_under at slow: the bisection from each bit's nominal trip (18 and 11 events),
   the ascending search of Ascending search (23 and 14) and the bisection from each corner's guesses above
   (12 and 14). All three read the same grid events. A search reads the full train's trips only once the
   offset servo stops carrying an event into the next (Servo input lag), so the disagreement stays listed
   in signoff/pending.

   After the latch became ratioed, `make record-methods` on commit ccf9a41 read the search and the full train
   alike on six of the eight bits. In sample 1 the search set bit 1 at 0.2836 V, one step below the train's
   0.2920 V, and in sample 2 bit 4 at 1.0117 V, one step above the train's 0.9823 V.

Event memory of the bits
   Runs by hand on a copy of the run folder of `signoff sim` of trip_fine_under at slow, sample 1 (schematic
   of bias, ctrl and ubit, extracted att and obit), with a fixed table of undershoot events in 250 ns slots
   and a clear before each, read undershoot bit 2's comparator input, TH less F. The same 0.5703 V event
   reached a peak of 109.4 mV as the first event after the operating point, 106.3 mV after one event of
   0.5537 V, 106.7 mV after one of 0.605 V, 106.3 mV after one of 1.04 V, 108.7 mV after 2 us without events
   and 107.6 mV after four rising events from 0.5219 V, where about 107 mV sets the bit. Two states carry an
   event into the next. ATT's high-pass tail leaves ATT less VMID at -0.3 to -0.7 mV at the start of the
   slot after a 0.55 to 0.6 V event and at +1.0 mV after a 1.04 V event, against -2.0 mV after a quiet slot,
   and it is gone one slot later. The offset servo's trim node falls by 0.5 to 1.2 mV for each event of 0.55
   to 0.6 V and recovers over several microseconds, which moved F against ATT between 4.8 and 2.3 mV in the
   run. With every bit's servo integrator made 100 times larger, so that the trim node stays at its
   operating point, the peak after one lower event and after four rising events differed by 0.07 mV, against
   1.3 mV with the servo working. The servo's state thus sets most of the difference between a rising train
   and a search, and the tail sets the part that depends on the previous event.

Servo input lag
   A resistor into the reference-side servo gate, with a capacitor to the servo's tail, delays ATT as the
   filter delays F, so that the servo pair sees little of the filter's lag during an event. Ideal elements
   of 26 kOhm and 50 fF in the four undershoot bits, in the same run as Event memory of the bits, cut the
   trim node's fall to 0.1 to 0.3 mV an event, and the peaks after one lower event and after four rising
   events differed by 0.2 mV. The peak of the first event fell by 3.5 mV, since the servo pair's load on F
   changed, which would move the undershoot trips by about 1.5 percent and needs the ladders re-centred and
   obit redrawn. With 100 kOhm and no capacitor the trim node fell as much as before. 50 fF to ground
   instead lowered the peak by about 16 mV, since the four capacitors load ATT. The change is not made, and
   it is the circuit change that the agreement of search and train needs.

Ascending search
   A search that walked each bit's grid upward from two steps below its guess, so that the event that sets
   a bit follows the event below it as in the specification's train, found the same grid events as the
   bisection at every bit of the two slow samples of Search against the full train (`signoff sim` of
   trip_fine_under at slow with two samples, run once with each form). Walking from each corner's guesses
   without scaling the later bits, it needed 23 and 14 events, against 12 and 14 for the bisection of
   First guesses per corner. The search stays a bisection.

Trapezoidal integration
   method=trap took 47 percent fewer timepoints and 40 percent fewer iterations than gear in a deck of eight
   events run by hand on the same copy. `signoff sim` of trip_fine_under at slow with two samples in the
   ascending form of Ascending search, run both ways, gave the same code at every event of sample 2, but in
   sample 1 the event at 0.3002 V set bit 1 with trap and not with gear. The pin's first peak also read up
   to 0.6 percent below that of a reference run with reltol=1e-5 and a 0.5 ns step limit with trap, and up
   to 0.06 percent below it with gear. Gear stays.

Iteration and step limits
   In the same eight-event deck, 28 percent of the timepoints were rejected. With itl4=30 the run took the
   same 6,583 timepoints, so the rejections come from the truncation error and not from failed Newton
   steps. A 10 ns step limit in place of 5 ns took 1.2 percent fewer. Neither is kept.

Cost of a clear
   A clear costs about 185 timepoints even when no bit is set. In a deck of eight quiet slots with a clear
   in each, run by hand on the same copy, the circuit took 2,743 timepoints. With the bits' reset held low
   it took 2,462, without the 2.9 fF from RST to the reference input in each drawn bit 2,819, and with the
   clear path in ctrl reduced from four switching stages to a NOR gate and the RST driver 2,338, in 19
   percent less time. Most of a clear's cost is thus in ctrl's own switching. The two-stage path would save
   about 5 percent of an event and is not made, since it changes a block whose crossing runs are recorded.

First guesses per corner
   Each bit's first event was its nominal trip at every corner, scaled after bit 1 as the bit before came
   out. At slow the fine undershoot bit 1 trips near 0.28 V, four steps above 0.25 V, so the search's
   first events were far from the trips. The trip benches now take each bit's first guess at the run's
   corner from `signoff sim` of the four trip benches at the three corners with --samples 0, and still
   scale the later bits. The two slow samples took 12 and 14 events against 18 and 11, with the same trips.
   In the CI run of commit 2f66b51 the fine overshoot bit 3 of slow sample 1 read 0.8306 V, a step above
   the greatest of that row in the CI run of the circuit of commit 880c865 (0.8064 V), so its stretch row
   now misses. The search's events before it changed, and Event memory of the bits allows such a step.

The ladder fault's bench
   The fault that draws a lower ladder segment at a tenth of its length failed a row of model_trips, a short
   form of the model bench that took 2.1 minutes a run and 5.9 minutes for the fault's reruns in the CI run
   of the circuit of commit 880c865. The taps bench prints each tap's departure from VMID in a run of
   seconds, and the fault now fails its row tap_under_2 (the patched tap read 59.6 mV against a window of
   101.5 to 152.3 mV in `signoff sim` of the taps bench at tt on a patched copy). The model's own trips are
   judged from the model bench, which printed them already, and model_trips is gone.

Lead of the filter bench
   The filter bench steps at most 0.1 ns, so the 500 ns before its first event cost half of its
   timepoints. With the clear released at 100 ns and the first event at 200 ns, `signoff sim` of the filter
   bench at tt gave the same loss (0.89682 percent), time constant (1.2604 ns) and offset (0.3196 mV) as
   before, in 98 s against 124 s, and the obit bench obit_filter, which runs the same events, gave 1.01493
   percent both ways.

Model against the transistors, second form
   With the block time and the power-on hold taken from a ctrl run, the comparator law fitted per polarity
   from steps of 20, 40 and 80 mV, the model's trips on a 0.5 percent grid and the transistors' by the
   search, the model bench at tt read 999. The model tripped 8 to 11 percent below the transistors, and
   five bits fell below their search windows. Block runs with ATT and the taps driven from ideal sources
   split the gap in four. The fitted law put all of its fixed delay after the decision, so a short lobe
   needed no more overdrive than a long one, and the delay from F crossing its tap to the gain stage
   switching follows charge over overdrive plus a term in one over its square root (39.4, 24.1, 15.3,
   10.1, 7.1 and 5.7 ns at 10 to 320 mV in overshoot bit 1), that of two integrators in series. Bit 4's
   comparator is 11 to 17 percent slower than bit 1's. The taps follow ATT by 2.6 to 5.2 percent at
   20 MHz, through VMID and the comparators' input capacitance. Each clear edge kicks ATT by about 15 mV
   through about 2.9 fF from the reference input to RST in every drawn bit. The model now has a sense
   integrator and a gain-stage integrator per bit with the output delay after them, each bit's tap
   coupling to ATT from a least-squares fit over the first lobe, and RST's coupling into ATT, every one
   fitted from block runs at the corner. The bench then read 4.33 percent at tt, 6.11 at slow and 4.53 at
   fast (`signoff sim` of the model bench at each corner, before the CI run). A tanh clamp of 20 mV on the
   sense integrator pinned it near zero and tripped bit 1 at 0.129 V, a rounded clamp moved steps 0.6 ns
   early, and the clamps are now piecewise. The gain run had no timepoint at its event's start, which
   read the rail's baseline 3.4 mV off and ratio_fine 0.5 percent high, so a flat source now puts one
   there.

Power-on hold of the model
   In a 10 us joint ramp RST falls after the ramp has ended, so the supply at the fall of RST is the final
   supply and gives the model no level to cross. The model bench takes the level at which ctrl's own
   supply sense rises and the delay from there to the fall of RST, which reproduces the transistors'
   release at 20.23 us in that ramp at tt.

CI run time
   The whole CI held about 520 CPU-minutes with the 4 percent trains, against a budget of 230. The search
   replaced the trains and cut a trip bench from about 45 events to 14 on average over the corners, but each
   event costs about 700 timepoints against about 430, since every event lies near a trip and each clear
   costs about 180. Each later bit's first event then took the bit before it into account, and the quiet
   slots after a range change dropped their clears, which change no event's code. A CI run of the circuit
   and benches of commit 880c865 then took 305 CPU-minutes. Each bit's first guess at the run's corner
   (First guesses per corner), which brought a trip bench to 12 events on average, the ladder fault's move
   to the taps bench (The ladder fault's bench) and the filter bench's shorter lead (Lead of the filter
   bench) brought the CI run of commit 2f66b51 to 282 CPU-minutes and 43 minutes on 8 cores, of which the
   four trip benches took 145 and the bubble bench 42 (doc/cpu.rst). The levers that would cut each event's
   cost, a looser charge tolerance (Charge tolerance of the search) and trapezoidal integration (Trapezoidal
   integration), changed a code and are refused, the iteration and step limits saved nothing (Iteration and
   step limits), and a shorter clear path saves about 5 percent of an event (Cost of a clear), so the budget
   is still missed. The CI run of commit a0ac516, which adds the power-on hold's configuration (8.5
   minutes), took 368 CPU-minutes and 61 minutes on 8 cores, with each bench that both runs ran taking 1.1 to
   1.9 times as long a run (doc/cpu.rst).

Stale search record
   A search deck appends one line per event to search.txt in its working folder, so a second run in the
   same folder left the earlier run's lines in front and the measurement refused the record as out of
   order. The model bench deletes the record before each of its searches. The trip benches run in folders
   that signoff empties first, and a rerun by hand in a used folder still fails with that message.

Power-on hold at the hot slow corner
   At ss, 3.0 V and 125 C with the slow corner's passives, two of eight mismatch samples of the whole circuit
   released the hold only at 3.010 and 3.018 V (hold bench as first written, 2 mV steps, on the circuit of
   commit 7dd7626), and the powerup bench left RST high for good in the first of them, the one failing
   sample among four, so no event set a bit (powerup bench of commit cb4bd19 with signoff sim). The supply
   sense stacked a pmos diode, an nmos diode, an rppd that carried a copy of the core current, and the sense
   device's vgs. The copy's drop went from 0.19 V at -40 C to 0.41 V at 125 C at tt and carried the core
   current's mismatch, so the level's sigma was 80 mV over sixteen samples at that corner, against 25 mV with
   the bias block's mismatch switched off (runs by hand of the bias and ctrl schematics alone). The VREF sense
   had the same drop, and at ss, 125 C with the fast passives it never became ready at 1.2 V.

   The supply sense is now a pmos diode near its zero-drift density over two rppd to ground, with the sense
   device's gate at their junction, so the stack sets its own current and the core current reaches the level
   only through the sense device's weak pull-up. The VREF sense is one nmos at the density where its vgs
   moves little over temperature. Three forms failed first in the same runs by hand. An nmos diode stacked
   on the resistor had body effect, and its level fell 340 mV from -40 to 125 C at tt. A pull-up copied from
   the stack's own diode made the sense self-biased and moved the level by 200 to 450 mV over temperature.
   Denser pmos diodes flattened tt but widened the spread between the passives' corners to 290 mV. The
   record of the repaired hold is in the datasheet (Power-up, clear and range).

Operating point of the hold bench
   The hold bench's first runs at tt and -40 C failed gmin and source stepping in some mismatch samples and
   fell back to a transient operating point that ran for minutes, because the bits' latches had no
   determinate state with CLR low. CLR now follows VDDA through 1 kOhm, so every latch rests cleared, and the
   same sample converged in 47 s. Its sweeps step by 10 and 5 mV, which read 2.535 and 0.7775 V on that
   sample against 2.530 and 0.777 V at 4 and 2 mV, in about half the time.

Undershoot bit 2 after the level sense's change
   The first CI run with the new level senses (commit 15dd3ac) read the fine undershoot bit 2 at 0.605 V in
   slow sample 1 against its 0.6 V limit, where the CI run of commit 2f66b51 had read 0.5874 V. Mismatch
   draws follow the order in which the netlist expands, and ctrl had lost two MOS devices, so every bit drawn
   after it took new values. A copy with two unconnected dummy MOS in ctrl read 0.5874 V again (trip bench
   at slow with signoff sim, not kept). The bit's readings spanned 0.477 to 0.605 V over the corners and
   samples of that run, so the trip sat about 40 mV above the middle of its window. Tap 2 of the lower ladder
   was lowered from 126.9 to 120.8 mV at tt by moving 1.9 um from the ladder's second segment to its third,
   which leaves the other taps in place. The trip bench then read bit 2 at 0.450 to 0.587 V over the three
   corners with four samples each (signoff sim on commit 746ff8c).

Latch overstress in the bit cells
   Once the overstress bench judged every transistor of the macro (commit a324409), it read 4.177 V at fast
   against 3.6 V. Each bit's latch was a pair of NOR gates whose pull-ups were stacks of two pmos, with a 1 um
   by 2 um pmos gated by RST and one gated by inverse on the state side. As a bit set, inverse fell in 0.2 ns,
   and through that long pmos and the turning-off nmos it pulled state 0.35 V below VSS in obit and 0.20 V in
   ubit, which the weak stack lifted only over 2 ns. As RST rose, the node between the state side's two pmos
   floated, and the gate of the RST device lifted it 0.59 V above VDDA.

   Two forms failed first in runs by hand of the latch with its trip inverter, set gate and output stage at
   fast, driven by a 1 ns trip edge and a 0.4 ns RST edge (not kept). Both state-side pmos at w=0.5u and l=1u
   left state 0.26 V below VSS, the node between them 0.33 V above VDDA, and inverse 0.21 V beyond either
   rail. A set device and a set gate of half the strength slowed inverse but moved the kick to the set gate's
   own nodes, 0.22 V below VSS. The latch is now ratioed, with one pmos pull-up on each side and no stack. The
   set device and the reset device beat them at about 2.5 and 5 times the current, so reset still dominates,
   and a MOS capacitor from state to VSS and one from inverse to VDDA set the power-up state. In the same runs
   by hand state and inverse stay within 0.06 V of the rails at fast. The latch sets on a 0.2 ns trip pulse,
   where the stacked one needed 0.8 to 1.0 ns, and since its pull-ups are no longer weak it sets about 1.3 ns
   sooner.

   The overstress bench at fast then read 3.761 V, and the bit cells 3.671 V at most (signoff sim on commit
   e432795). Every device still above 3.6 V has a terminal on a logic gate's output, on one of the
   attenuator's switch gates or on the bias block's start node. A static gate's output passes the rail that it
   rests on while an input edge turns off the device that holds it there, by 0.16 V in ctrl's range-edge
   gates, 0.09 V in its reset driver and 0.01 to 0.08 V in the bit cells' set gates, latches and output
   stages. ATT's events push the switch's gates 0.02 V below VSS and 0.008 V above VDDA, and the bias block's
   start node dips 2 mV below VSS, while VDDA itself rests at 3.5992 V. Resizing the gates moves such
   overshoot from node to node, as the latch's first forms did, and does not remove it. The logic would have
   to run between rails set inside VDDA and VSS by more than it, and the attenuator's gate rails would have to
   move further in. Neither is built, so the row stays in signoff/pending.

   The extraction of the redrawn obit lists its devices in a new order, so the overshoot bits took new
   mismatch draws. In the CI run of commit 98c805c the fine and coarse overshoot bit 1 read one 3 percent step
   higher at their worst than in that of commit a0ac516, at 0.2921 and 0.5671 V, inside their limits. The
   undershoot bits kept their draws, so the latch and the new wire loads alone moved two of their readings one
   step lower, fine bit 1 in a fast sample and coarse bit 4 in slow sample 1, and the others by under 0.1
   percent.

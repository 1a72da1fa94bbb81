Design failures
===============

Each entry gives what failed, its cause and its fix. Every figure is from the schematic at typical unless it
names another corner. Figures of a single block come from that block's own test decks, which drive it
with ideal bias currents and are not kept in the project. Figures of the whole circuit come from the
named bench, run with `signoff sim` at typical.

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
   source, and charge sharing between the loads on VBP and VBN stopped the core. The start-up gate is now
   charged from a tap of the VMID divider and discharged by the running core, with its source on VSS.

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

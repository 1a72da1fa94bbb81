ledgewatch datasheet
====================

ledgewatch is a supply-transient-to-digital converter macro on IHP SG13G2. It watches a 3.3 V board rail
for the 20 MHz ringing that system-level ESD couples in and latches a 4-bit thermometer code for each
polarity, OVER[3:0] for overshoot and UNDER[3:0] for undershoot. It runs from the analog supply VDDA and
draws no current from the watched rail beyond its coupling capacitor's. Every device is an sg13_hv
transistor, an rppd resistor or a cap_cmim capacitor.

A capacitive divider couples the rail's ringing onto ATT, which rests at VMID near half of VDDA. RANGE
selects its ratio. Eight bit cells share ATT. Each cell passes ATT through a current-mirror filter
capacitor, compares the filtered node with its own tap of a resistor ladder about VMID and sets a
reset-dominant latch. The filter's capacitor is a small cap_cmim whose current a mirror multiplies, and its
transconductance comes from a constant-gm core, so its time constant spreads mainly with the capacitor and
the rppd sheet. The filter passes the first peak of the ringing and rejects a 0.5 ns spike. Overshoot bits
have NMOS inputs and undershoot bits PMOS inputs. A bias block forces VREF across an rppd resistor to set
the ladder currents, and a control block derives the clear, the range selection and the power-on hold.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VSS
     - ground
     - 0 V
     - analog ground
   * - RAIL
     - input
     - 3.3 V rail
     - watched rail, a capacitive load of about 0.7 pF
   * - VREF
     - input
     - 1.2 V
     - reference from the chip's bandgap, gate load only
   * - RANGE
     - input
     - VDDA CMOS
     - low selects the fine range, high the coarse range
   * - CLR
     - input
     - VDDA CMOS
     - high holds every latch cleared
   * - OVER[3:0]
     - output
     - VDDA CMOS
     - overshoot code, high when set, OVER[0] holds the lowest trip
   * - UNDER[3:0]
     - output
     - VDDA CMOS
     - undershoot code, ordered as OVER

Operating conditions
--------------------

The macro is characterized at three corners. The rail's DC level equals VDDA at each of them.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 16 46

   * - Corner
     - Transistors
     - VDDA
     - Temperature
     - Resistors, capacitors and HBT models
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - -40 C
     - worst case (high values)
   * - fast
     - ff
     - 3.6 V
     - 125 C
     - best case (low values)

The testbenches drive the rail from an ideal source through 1 Ohm and 10 nH, VDDA through 1 Ohm, and
VREF, RANGE and CLR through 1 kOhm with 1 ns edges. Each output drives 50 fF. An event is
V_rail + A sin(2 pi 20 MHz t) exp(-t/50 ns), starting in either polarity.

Codes and ranges
----------------

The excursion of an event is the departure of its first peak from the rail's DC level, measured at the
RAIL pin. A bit sets when the excursion reaches its trip point and stays set until CLR or the power-on
hold clears it. The four taps of each ladder lie at the same offsets from VMID in both ranges, and only
the attenuator's ratio changes, so the coarse trips are twice the fine trips.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Bit
     - Nominal trip, fine range (RANGE low, ratio 1/2)
     - Nominal trip, coarse range (RANGE high, ratio 1/4)
     - DC threshold at ATT, overshoot and undershoot
   * - OVER[0], UNDER[0]
     - 0.25 V
     - 0.5 V
     - 55.5 and 53.0 mV
   * - OVER[1], UNDER[1]
     - 0.5 V
     - 1.0 V
     - 140.5 and 122.6 mV
   * - OVER[2], UNDER[2]
     - 0.75 V
     - 1.5 V
     - 224.6 and 210.9 mV
   * - OVER[3], UNDER[3]
     - 1.0 V
     - 2.0 V
     - 309.5 and 293.1 mV

The DC thresholds are those that the model bench printed at tt in the CI run of commit 98c805c, from block
runs on the schematic of bias and the undershoot bit and the extracted overshoot bit. They
lie well below the first peak that a nominal trip puts on ATT, because the comparator must integrate its
overdrive over the lobe before the latch sets, and the ladder taps are placed for that.

A bit's trip point is the smallest excursion on its grid that sets it, with the latches cleared before
each event. The grid steps 3 percent from one step below the bit's lower limit to one step above its upper
limit, so a trip point reads high by up to one step. Each trip bench searches the four grids in one run:
an event sits in a 250 ns slot with a clear before the next, the run stops at each event's read to choose
the next excursion, and each bit's search starts at the bit's trip at the run's corner without mismatch,
scaled as the bit before it came out. A bit set by the lowest event of its grid reports that excursion,
and a bit that no event sets reports 9.99 V. The trip points are untrimmed and include mismatch.

A bit's trip also depends on the events of the last few microseconds by up to about 1 percent, mostly
through the offset servo's trim node, which each event pulls and which recovers over several
microseconds. These figures come from runs by hand on a copy of a slow trip run, on the schematic of
bias, ctrl and the undershoot bit with the extracted att and obit (doc/design_failures.rst, Event memory
of the bits). A search and a rising train of every grid event can therefore set a bit one grid step
apart where a grid event lies within that 1 percent of the bit's threshold.

The spread of the fine undershoot trips at the fast corner was recorded with sixteen mismatch samples
(`make record-spread` on the netlists and trip bench of commit 98c805c, with the schematic of bias, ctrl
and the undershoot bit and the extracted att and obit). Bit 1 lies 2.9 sigma above its 0.1875 V limit.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Fast corner, 16 samples
     - UNDER[0]
     - UNDER[1]
     - UNDER[2]
     - UNDER[3]
   * - mean
     - 0.2305 V
     - 0.4571 V
     - 0.7417 V
     - 0.9837 V
   * - sigma
     - 14.8 mV
     - 18.1 mV
     - 14.5 mV
     - 18.6 mV

The sigmas include the grid's quantization, since each sample's trip lies on a 3 percent step.

.. figure:: trip_transfer.png
   :width: 100%

   Bits set against excursion in both ranges, from the events of the four trip searches of the CI run of
   commit 98c805c, four mismatch samples at each corner, on the whole circuit. The searches run only the
   events near each trip, so each step is drawn at its search's bracket. The grey boxes are the limits of
   each bit's trip, and a cross marks a code that is not a thermometer code.

Electrical characteristics
--------------------------

Every figure in this section comes from the CI run of commit 98c805c. In the whole circuit the attenuator
and the overshoot bits are simulated from their extracted layouts, and bias, ctrl and the undershoot bits
from their schematics with junction areas and wire loads, the undershoot bit's taken node by node from
the overshoot bit's extraction. The sign-off table calls these
figures schematic figures. The drawn attenuator and the drawn overshoot bit are also simulated alone from
their extractions, loaded as in the whole circuit. Least and greatest are taken over the corners and
samples that a row runs. Typical is the value at tt, or the mean of the four samples at tt where a row
has samples. The last three rows are not sign-off rows. They are read from the powerup bench's log and
from BLK in the function bench's waveforms.

.. include:: characteristics.rst

.. figure:: filter_response.png
   :width: 100%

   Response of the mirror filter of bit 1 of each polarity from ATT to its filtered node at each corner,
   and the overshoot filter's first peak against ATT's, from the filter bench of the CI run of commit
   98c805c on the whole circuit. The grey line marks 20 MHz.

.. figure:: latched_event.png
   :width: 80%

   A fine-range overshoot event of 1.3 times bit 4's nominal trip at tt, from the latency bench of the CI
   run of commit 98c805c on the whole circuit. The blue line marks the first peak at RAIL and the red line
   OVER[3]'s rise. RST clears the code at the end of the slot.

.. figure:: trip_frequency.png
   :width: 100%

   Trip points against the ringing frequency, from the Verilog-A model's record-frequency run with the
   parameters that the model bench extracts at tt. The decay time scales with the period, so every event rings for as many cycles as the
   20 MHz stimulus.

Power-up, clear and range
-------------------------

RST holds every latch cleared at power-up while VDDA rises faster than about 0.1 V/us, until VDDA exceeds
a level between 2.18 and 2.85 V and VREF one between 0.67 and 0.89 V, and then until a timer of a few
microseconds has run, so that VMID and the offset servos have settled before the first event. The powerup
bench ramps VDDA, the rail and VREF together from 0 V with CLR low, and the table of characteristics gives
the time and the supply at which RST falls, the bits set during the ramp and the bits set by the first
events after it.

The two levels were recorded with sixteen mismatch samples at each of ten corners, which pair tt, ss and ff
transistors with both ends of the temperature range and ss and ff with either corner of the passives, at a
3.0 V supply (`make record-hold` on commit a757f0f, whole circuit with the extracted att and obit). The
supply level's sigma is 22 to 26 mV at each corner, and each corner's mean lies at least 9.1 of its sigmas
below the 3.0 V minimum supply, the least at ss, -40 C with the fast passives. The reference level's sigma is
9 to 11 mV. It moved by 1 mV between a 3.0 and a 3.6 V supply in runs by hand of the bias and ctrl
schematics alone.

CLR is level-sensitive and reset-dominant. While it is high no bit can set. A bit whose comparator is
still above its threshold when CLR falls sets at once, so the code read after a clear can reflect an
event in progress.

A RANGE edge raises an internal hold, BLK, that blocks every latch's set path, so a code latched before
the edge can still be read after it and the charge offset that a change during ringing leaves on ATT sets
no bit. An event that arrives during the hold sets nothing, so firmware should wait for the longest hold
in the table of characteristics after changing RANGE. A range change needs no clear, because the free
plate of the coarse capacitor rests at VMID in the fine range.

Layout
------

The attenuator and one overshoot bit are drawn. Both pass DRC and LVS in signoff and are simulated from
their extractions, which carry wiring capacitance only. The attenuator's capacitors are arrays of one
unit cap_cmim, placed common-centroid with a ring of dummies. In the overshoot bit the comparator pair
and its load are common-centroid, the mirror diode and its copies are interdigitated and the servo pair
is common-centroid. The project's rule script measures the latch-up tie distance (LU.b) and the
wide-metal spacing rules on both layouts.

The sizes are the bounding boxes of the layouts that the CI run of commit 98c805c drew.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Width
     - Height
     - Area
   * - attenuator (att)
     - 167.3 um
     - 142.7 um
     - 23,867 um2
   * - overshoot bit (obit)
     - 98.7 um
     - 102.4 um
     - 10,103 um2

The bias block, the control block and the undershoot bit are not drawn, so the macro has no floorplan
and no total area yet.

.. figure:: att_layout.png
   :width: 100%

   The drawn attenuator, build/layout/att.gds.

.. figure:: obit_layout.png
   :width: 80%

   The drawn overshoot bit, build/layout/obit.gds.

Model
-----

model/ledgewatch.va is a Verilog-A model of the macro with the same pins, compiled with OpenVAF. It holds the
attenuator's two ratios and its high-pass, the coupling of RST's edges into ATT, one first-order filter
for each bit, each bit's DC threshold and its tap's coupling to ATT, a comparator of two integrators in
series (the first stage's sense node and the gain stage) followed by a fixed output delay, reset-dominant
latches with RST and BLK, the block time after a RANGE edge, and the power-on hold as a level of VDDA
followed by a delay. It uses no event functions. The model bench of signoff/ledgewatch.toml extracts every
parameter from short runs of the blocks at the corner, finds the model's fine trips on a 0.5 percent grid
and the transistors' by the trip benches' search across a window around them, and judges each bit against
both ends of the transistors' bracket.

The records below come from the model alone, with the parameters that the model bench extracts at tt, run
by `make record-transfer` and `make record-frequency` on commit 83b6563. The transfer record stepped 1 percent in both ranges and
polarities with a clear between events, 904 events, and found no code that is not a thermometer code and
no bit that drops out above its trip.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Record
     - Bit 1
     - Bit 2
     - Bit 3
     - Bit 4
   * - transfer, fine overshoot
     - 0.2465 V
     - 0.5099 V
     - 0.7590 V
     - 0.9925 V
   * - transfer, fine undershoot
     - 0.2416 V
     - 0.4715 V
     - 0.7439 V
     - 0.9845 V
   * - transfer, coarse overshoot
     - 0.4737 V
     - 0.9797 V
     - 1.4592 V
     - 1.9266 V
   * - transfer, coarse undershoot
     - 0.4737 V
     - 0.9153 V
     - 1.4439 V
     - 1.9076 V
   * - frequency, fine overshoot at 5 MHz
     - 0.2054 V
     - 0.4718 V
     - 0.7294 V
     - 0.9817 V
   * - frequency, fine overshoot at 100 MHz
     - 0.7759 V
     - 1.3243 V
     - 1.7825 V
     - 2.1302 V

The frequency record ran ten frequencies from 5 to 100 MHz in both ranges and polarities at 2 percent
steps and found every bit set in every run. The trips are lowest between 7 and 10 MHz and rise steeply above
40 MHz, where the filter and the comparator's integration take more of each lobe.

Open items
----------

These items stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - overstress of every transistor
     - The largest voltage across any transistor of the macro exceeds 3.6 V at fast. Logic gates in ctrl
       and the bit cells pass the rail that they rest on by up to 0.16 V while an input edge turns off the
       device that holds them, and ATT's events push the attenuator's switch gates 0.02 V past VSS. Logic
       between rails set inside VDDA and VSS would remove it and is not built.
   * - ubit layout
     - The undershoot bit is not drawn, so its own filter-loss row has no configuration.
   * - CPU time
     - The CI run of commit 98c805c took 431 CPU-minutes against a budget of 230, so CI would not fit
       120 minutes on a 2-core machine. doc/cpu.rst gives each bench's share, and the levers that would
       cut an event's cost changed a code and are refused.
   * - trip method
     - In two slow samples of the fine undershoot trips the trip benches' search and the full rising
       3 percent train with a clear before each event differ by one step on two of eight bits, one
       each way, because the offset servo carries each event into the next few microseconds and moves a
       trip by up to about 1 percent.

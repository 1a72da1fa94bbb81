# ledgewatch

ledgewatch is a supply-transient-to-digital converter for a power-management chip on IHP SG13G2. It
watches a 3.3 V board rail for the ringing that system-level ESD couples in, and latches a 4-bit
thermometer code for overshoot and another for undershoot. A pin selects one of two sensitivity ranges
and a clear pin resets the codes. The macro runs from the chip's quiet 3.0 to 3.6 V analog supply, never
from the watched rail, and uses sg13_hv transistors, rppd resistors and cap_cmim capacitors only.

Each bit filters the attenuated rail through a current-mirror filter capacitor. A small cap_cmim on the
output of a unity-gain buffer returns its current through a diode, and a copy of that diode draws N times
as much from the same node, so the node sees (N+1) times the capacitor. The buffer's gm comes from a
constant-gm core, so the time constant spreads mainly with the capacitor and the core's resistor. The
buffer's drains and the comparator's are cascoded, so that (N+1)C is about two thirds of the capacitance
at the filter node. An offset servo with a time constant near 2 us holds the filter node on ATT. The
filter passes the 20 MHz ringing and rejects a 0.5 ns spike.

The attenuator and one overshoot bit are drawn (layout/), and the whole circuit simulates the extraction of
both. The plots are doc/att_layout.png and doc/obit_layout.png. The datasheet, doc/datasheet.rst, gives the
characteristics over the corners, and model/ledgewatch.va is the macro's behavioural model in Verilog-A.

```
 RAIL --R_in--C1--+-- ATT --+------------ 4 x obit (nmos input) ---- OVER[3:0]
                  C2  switch-C3(B)          filter, servo, comparator, latch
                  |    |   R_bias, R_keep to VMID
                 VSS  SEL  clamp  +------- 4 x ubit (pmos input) ---- UNDER[3:0]
 VREF -- bias: reference loop, ladders about VMID (THO, THU), constant-gm core (VBN, VBP), VDDA decoupling
 CLR, RANGE, power-on hold -- ctrl -- RST (clear), BLK (set hold after a range edge), SEL
```

## Results

The tables are spec/table.md of the four configurations in one run of `.ci/run` in a clean clone of commit
98c805c with an empty HOME, which took 69 minutes on 8 cores and 431 CPU-minutes (doc/cpu.rst). In the
whole circuit the attenuator and the overshoot bits are simulated from their extracted layouts and bias,
ctrl and ubit from their schematics with junction areas and wire loads (ubit's taken from obit's
extraction). The sign-off tool labels every row of the whole circuit "on the schematic", so there that
label means partly extracted. The drawn blocks' own rows are on their extracted layouts. Each trip point
is the smallest excursion on the specification's 3 percent grid that sets its bit, with a clear before
every event. The verdict of that run is SIGNOFF OPEN for the whole circuit, whose one open row is
overstress_any, and SIGNOFF PASS for the other three configurations.

signoff/pending holds four items. overstress_any misses at fast, where logic gates in ctrl and the bit cells
pass the rail that they rest on as their inputs switch (doc/design_failures.rst, Latch overstress in the bit
cells), and ubit has no configuration of its own yet. Two items are the project's own: CI's CPU time and the
agreement of the trip search with the full rising train. A bit's trip depends on the events of the last few
microseconds by up to about 1 percent (runs by hand on a copy of a slow trip run, schematic of bias, ctrl and
ubit with the extracted att and obit, in doc/design_failures.rst under Event memory of the bits), so the
search can read a trip one grid step from the full train where a grid event lies that close to the threshold.
Four of the six stretch rows miss, three at slow sample 1, whose undershoot trips are the highest, and one at
slow sample 4.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fine range, overshoot bit 1: first-peak excursion that sets it, nominal 0.25 V | at least 0.1875, at most 0.3125 | 0.29207 | V | slow sample 2 | 0.252 | 0.29207 | met on the schematic |
| fine range, overshoot bit 2: first-peak excursion that sets it, nominal 0.5 V | at least 0.4, at most 0.6 | 0.55353 | V | slow sample 4 | 0.49192 | 0.55353 | met on the schematic |
| fine range, overshoot bit 3: first-peak excursion that sets it, nominal 0.75 V | at least 0.6, at most 0.9 | 0.7829 | V | slow sample 1 | 0.73792 | 0.7829 | met on the schematic |
| fine range, overshoot bit 4: first-peak excursion that sets it, nominal 1 V | at least 0.8, at most 1.2 | 1.0438 | V | slow sample 4 | 0.98344 | 1.0438 | met on the schematic |
| fine range, undershoot bit 1: first-peak excursion that sets it, nominal 0.25 V | at least 0.1875, at most 0.3125 | 0.2836 | V | slow sample 1 | 0.21737 | 0.2836 | met on the schematic |
| fine range, undershoot bit 2: first-peak excursion that sets it, nominal 0.5 V | at least 0.4, at most 0.6 | 0.58747 | V | slow sample 1 | 0.45021 | 0.58747 | met on the schematic |
| fine range, undershoot bit 3: first-peak excursion that sets it, nominal 0.75 V | at least 0.6, at most 0.9 | 0.85549 | V | slow sample 1 | 0.73783 | 0.85549 | met on the schematic |
| fine range, undershoot bit 4: first-peak excursion that sets it, nominal 1 V | at least 0.8, at most 1.2 | 1.1073 | V | slow sample 1 | 0.95419 | 1.1073 | met on the schematic |
| coarse range, overshoot bit 1: first-peak excursion that sets it, nominal 0.5 V | at least 0.375, at most 0.625 | 0.56709 | V | slow sample 2 | 0.48934 | 0.56709 | met on the schematic |
| coarse range, overshoot bit 2: first-peak excursion that sets it, nominal 1 V | at least 0.8, at most 1.2 | 1.0751 | V | slow sample 4 | 0.98367 | 1.0751 | met on the schematic |
| coarse range, overshoot bit 3: first-peak excursion that sets it, nominal 1.5 V | at least 1.2, at most 1.8 | 1.4329 | V | slow sample 2 | 1.4329 | 1.5203 | met on the schematic |
| coarse range, overshoot bit 4: first-peak excursion that sets it, nominal 2 V | at least 1.6, at most 2.4 | 1.9672 | V | fast sample 3 | 1.9672 | 2.0268 | met on the schematic |
| coarse range, undershoot bit 1: first-peak excursion that sets it, nominal 0.5 V | at least 0.375, at most 0.625 | 0.5673 | V | slow sample 1 | 0.44773 | 0.5673 | met on the schematic |
| coarse range, undershoot bit 2: first-peak excursion that sets it, nominal 1 V | at least 0.8, at most 1.2 | 1.1408 | V | slow sample 1 | 0.92619 | 1.1408 | met on the schematic |
| coarse range, undershoot bit 3: first-peak excursion that sets it, nominal 1.5 V | at least 1.2, at most 1.8 | 1.6611 | V | slow sample 1 | 1.4759 | 1.6611 | met on the schematic |
| coarse range, undershoot bit 4: first-peak excursion that sets it, nominal 2 V | at least 1.6, at most 2.4 | 1.9101 | V | fast sample 2 | 1.9101 | 2.0875 | met on the schematic |
| fine range, overshoot bit 2 within 10 percent | at least 0.45, at most 0.55 | 0.55353 | V | slow sample 4 | 0.49192 | 0.55353 | missed on the schematic (stretch) |
| fine range, overshoot bit 3 within 10 percent | at least 0.675, at most 0.825 | 0.7829 | V | slow sample 1 | 0.73792 | 0.7829 | met on the schematic (stretch) |
| fine range, overshoot bit 4 within 10 percent | at least 0.9, at most 1.1 | 1.0438 | V | slow sample 4 | 0.98344 | 1.0438 | met on the schematic (stretch) |
| fine range, undershoot bit 2 within 10 percent | at least 0.45, at most 0.55 | 0.58747 | V | slow sample 1 | 0.45021 | 0.58747 | missed on the schematic (stretch) |
| fine range, undershoot bit 3 within 10 percent | at least 0.675, at most 0.825 | 0.85549 | V | slow sample 1 | 0.73783 | 0.85549 | missed on the schematic (stretch) |
| fine range, undershoot bit 4 within 10 percent | at least 0.9, at most 1.1 | 1.1073 | V | slow sample 1 | 0.95419 | 1.1073 | missed on the schematic (stretch) |
| latch time after the first peak, latest bit, events of 1.3 times each nominal trip in both ranges | at least -30, at most 30 | 9.0572 | ns | slow | 5.0514 | 9.0572 | met on the schematic |
| bits set by 100 mV (amplitude) of 1 MHz ripple on the rail, both ranges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits set by a 10 us joint ramp of VDDA and the rail with CLR released | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| leading-polarity bits set by 1.3 V events of each polarity after the power-up ramp | at least 8, at most 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| bits at or above bit k set by one 0.5 ns spike of 1.5 times bit k's nominal trip | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| codes that are not thermometer codes, 16 amplitude steps per polarity and range | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest voltage between two terminals of any transistor on ATT, the range switch node or a filter node, 2.5 V excursions of either polarity in both ranges | at most 3.6 | 3.5213 | V | fast | 2.9853 | 3.5213 | met on the schematic |
| largest voltage between two terminals of any transistor of the macro, 2.5 V excursions of either polarity in both ranges | at most 3.6 | 3.7614 | V | fast | 3.1879 | 3.7614 | missed on the schematic |
| loss of the 20 MHz peak through the mirror filter | at most 3 | 1.2091 | % | fast | 0.92451 | 1.2091 | met on the schematic |
| phase margin of the reference loop | at least 45 | 80.238 | deg | fast | 80.238 | 83.513 | met on the schematic |
| phase margin of the overshoot mirror filter | at least 45 | 79.041 | deg | fast | 79.041 | 80.764 | met on the schematic |
| phase margin of the undershoot mirror filter | at least 45 | 74.623 | deg | fast | 74.623 | 78.105 | met on the schematic |
| phase margin of the overshoot filter's offset servo | at least 45 | 80.817 | deg | fast | 80.817 | 81.169 | met on the schematic |
| phase margin of the undershoot filter's offset servo | at least 45 | 78.532 | deg | fast | 78.532 | 83.968 | met on the schematic |
| VDDA current, idle, from a transient | at most 0.8 | 0.60561 | mA | tt | 0.60561 | 0.60561 | met on the schematic |
| wrong code bits over a fixed event sequence in both ranges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong code bits over a fixed event sequence in both ranges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest difference between the model's and the transistors' fine-range trip points | at most 10 | 6.5785 | % | slow | 4.4068 | 6.5785 | met on the schematic |
| the model's fine overshoot bit 1 trip, with parameters from block runs at the corner | at least 0.1875, at most 0.3125 | 0.26068 | V | slow | 0.24301 | 0.26068 | met on the schematic |
| the model's fine overshoot bit 2 trip, with parameters from block runs at the corner | at least 0.4, at most 0.6 | 0.52363 | V | slow | 0.51074 | 0.52363 | met on the schematic |
| the model's fine overshoot bit 3 trip, with parameters from block runs at the corner | at least 0.6, at most 0.9 | 0.77379 | V | slow | 0.76254 | 0.77379 | met on the schematic |
| the model's fine overshoot bit 4 trip, with parameters from block runs at the corner | at least 0.8, at most 1.2 | 1.0216 | V | fast | 1.0013 | 1.0216 | met on the schematic |
| the model's fine undershoot bit 1 trip, with parameters from block runs at the corner | at least 0.1875, at most 0.3125 | 0.2267 | V | fast | 0.2267 | 0.26461 | met on the schematic |
| the model's fine undershoot bit 2 trip, with parameters from block runs at the corner | at least 0.4, at most 0.6 | 0.45781 | V | fast | 0.45781 | 0.49831 | met on the schematic |
| the model's fine undershoot bit 3 trip, with parameters from block runs at the corner | at least 0.6, at most 0.9 | 0.77404 | V | slow | 0.74005 | 0.77404 | met on the schematic |
| the model's fine undershoot bit 4 trip, with parameters from block runs at the corner | at least 0.8, at most 1.2 | 1.0117 | V | slow | 0.99136 | 1.0117 | met on the schematic |
| departure of the overshoot bit 1 tap from vmid, which sets the model's threshold for that bit | at least 41.8, at most 69.6 | 55.618 | mV | slow | 55.618 | 55.764 | met on the schematic |
| departure of the overshoot bit 2 tap from vmid, which sets the model's threshold for that bit | at least 112.4, at most 168.5 | 140.23 | mV | slow | 140.23 | 140.59 | met on the schematic |
| departure of the overshoot bit 3 tap from vmid, which sets the model's threshold for that bit | at least 180.1, at most 270.2 | 224.84 | mV | slow | 224.84 | 225.42 | met on the schematic |
| departure of the overshoot bit 4 tap from vmid, which sets the model's threshold for that bit | at least 247.9, at most 371.9 | 309.45 | mV | slow | 309.45 | 310.25 | met on the schematic |
| departure of the undershoot bit 1 tap from vmid, which sets the model's threshold for that bit | at least 38.4, at most 64 | 51.292 | mV | fast | 51.112 | 51.292 | met on the schematic |
| departure of the undershoot bit 2 tap from vmid, which sets the model's threshold for that bit | at least 101.5, at most 152.3 | 120.59 | mV | slow | 120.59 | 121.01 | met on the schematic |
| departure of the undershoot bit 3 tap from vmid, which sets the model's threshold for that bit | at least 167.3, at most 250.9 | 209.47 | mV | fast | 208.75 | 209.47 | met on the schematic |
| departure of the undershoot bit 4 tap from vmid, which sets the model's threshold for that bit | at least 233, at most 349.5 | 291.79 | mV | fast | 290.79 | 291.79 | met on the schematic |

The drawn attenuator (signoff/att.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest voltage between two terminals of any transistor on ATT or B of the drawn attenuator, 2.5 V excursions of either polarity in both ranges | at most 3.6 | 3.4953 | V | fast | 2.9721 | 3.4953 | met |

The drawn overshoot bit (signoff/obit.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loss of the 20 MHz first peak through the mirror filter of the drawn overshoot bit | at most 3 | 1.2927 | % | fast | 1.0436 | 1.2927 | met |

The power-on hold (signoff/poweron.toml), whose levels are DC sweeps of the whole circuit:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest VDDA at which the power-on hold releases, VREF at 1.2 V, four sigma of the level's mismatch below the 3.0 V minimum supply | at most 2.9 | 2.805 | V | slow_hot_fast_passives | 2.225 | 2.805 | met on the schematic |
| lowest VREF at which the power-on hold releases, VDDA at 3.0 V | at most 1.1 | 0.8625 | V | slow_hot_fast_passives | 0.6925 | 0.8625 | met on the schematic |
| lowest VDDA at which the power-on hold releases, mismatch samples at ss, 3.0 V, 125 C | at most 2.9 | 2.605 | V | slow_hot sample 2 | 2.575 | 2.605 | met on the schematic |
| lowest VREF at which the power-on hold releases, mismatch samples at ss, 3.0 V, 125 C | at most 1.1 | 0.8075 | V | slow_hot sample 2 | 0.7975 | 0.8075 | met on the schematic |
| bits set by a 10 us joint ramp of VDDA and the rail with CLR released, mismatch samples at ss, 3.0 V, 125 C | at most 0 | 0 |  | slow_hot sample 1 | 0 | 0 | met on the schematic |
| leading-polarity bits set by 1.3 V events of each polarity after the power-up ramp, mismatch samples at ss, 3.0 V, 125 C | at least 8, at most 8 | 8 |  | slow_hot sample 1 | 8 | 8 | met on the schematic |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | analog ground |
| RAIL | input | 3.3 V rail | watched rail, loaded by C1 in series with the divider |
| VREF | input | 1.2 V | reference from the chip's bandgap, gate load only |
| RANGE | input | VDDA CMOS | 0 selects fine (ratio 1/2), 1 selects coarse (ratio 1/4) |
| CLR | input | VDDA CMOS | 1 holds every latch cleared |
| OVER[3:0] | output | VDDA CMOS | overshoot code, OVER[0] is the lowest trip |
| UNDER[3:0] | output | VDDA CMOS | undershoot code |

Only CLR and the power-on hold clear the codes. A RANGE edge blocks the latches' set path for at least
0.4 us, so a code latched before the edge can still be read after it.

## Use

The project needs ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with its
venv module, and `signoff`, the project's sign-off tool. Only a `SIGNOFF PASS` verdict of `signoff run` is
signed off. `make setup` builds a virtual environment under build/ with NumPy, pytest, gdstk and matplotlib,
and every Python step runs from it.

| Command | What it does |
|---|---|
| `make setup && make demo` | builds the environment, then runs the whole circuit through a fixed event sequence at typical and prints the codes of every event |
| `make test` | the tests of the measurements and of the rule script |
| `make layout` | draws att and obit into build/layout/ from the kit's PCells |
| `make rules` | measures LU.b and the wide-metal spacing rules on both layouts with the project's own script |
| `make bench BENCH=latency CORNER=slow` | one bench at one corner |
| `make signoff` | every check of the whole circuit, as CI runs it (CI also runs signoff/att.toml, signoff/obit.toml and signoff/poweron.toml) |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside CI |
| `make stimuli` | rewrites the generated stimulus and probe files after a table or netlist changes |
| `make model` | compiles the Verilog-A model, model/ledgewatch.va, with OpenVAF into build/model/ |
| `make record-transfer` | the model's code against excursion at 1 percent steps in both ranges and polarities |
| `make record-frequency` | the model's trips against the ringing frequency from 5 to 100 MHz |
| `make record-methods` | two slow samples of the fine undershoot trips found by the search, by the full rising train and by the 4 percent train without clears |
| `make record-spread` | sixteen mismatch samples of the fine undershoot trips at fast, with each bit's mean and sigma |
| `make record-hold` | sixteen mismatch samples of the power-on hold's release levels at each corner of signoff/poweron.toml |
| `make cpu RUN=build/signoff` | the table of every bench's run time from a run's folders, as in doc/cpu.rst |
| `make plots RUN=build/signoff` | the datasheet's plots and its table of characteristics from a run's outputs |

## Files

| Folder | Content |
|---|---|
| netlist | one subcircuit a file (att, bias, ctrl, obit, ubit) and the top, ledgewatch.sp |
| model | the Verilog-A model of the macro |
| benches | the ngspice decks, their shared parts in lib, the event tables and trip searches (stimuli.py), the measurements (measure.py, netlists.py), the model bench (model.py), the model records (records.py), the run-time table (cpu.py) and the configurations of the crossings, of the trip methods' record and of the power-on hold's record |
| layout | one gdstk script a drawn block, their shared drawing helpers (drawing.py), the plot script and the rule script |
| signoff | the configurations of the whole circuit, of the drawn blocks and of the power-on hold, their copies of the locked limits, and the pending list |
| tests | pytest tests of the measurements and the rule script, their cases, and the planted faults |
| doc | the datasheet, its plots and their script, the design review and the design failures |

What is not built or not met yet is listed in `signoff/pending`, which CI prints.

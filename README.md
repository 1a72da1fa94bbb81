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

The tables are spec/table.md of the three configurations in one run of `.ci/run` in a clean clone of commit
42e7322 with an empty HOME, which took 79 minutes on 8 cores. In the whole circuit the attenuator and the
overshoot bits are simulated from their extracted layouts and bias, ctrl and ubit from their schematics with
junction areas and estimated wire loads. The sign-off tool labels every row of the whole circuit "on the
schematic", so there that label means partly extracted. The drawn blocks' own rows are on their extracted
layouts. The verdict of that run is SIGNOFF OPEN for the whole circuit and SIGNOFF PASS for both drawn
blocks, so it is not a sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fine range, overshoot bit 1: first-peak excursion that sets it, nominal 0.25 V | at least 0.1875, at most 0.3125 | 0.27742 | V | slow sample 4 | 0.23716 | 0.27742 | met on the schematic |
| fine range, overshoot bit 2: first-peak excursion that sets it, nominal 0.5 V | at least 0.4, at most 0.6 | 0.51984 | V | slow sample 3 | 0.4804 | 0.51984 | met on the schematic |
| fine range, overshoot bit 3: first-peak excursion that sets it, nominal 0.75 V | at least 0.6, at most 0.9 | 0.83232 | V | slow sample 1 | 0.76934 | 0.83232 | met on the schematic |
| fine range, overshoot bit 4: first-peak excursion that sets it, nominal 1 V | at least 0.8, at most 1.2 | 1.0529 | V | slow sample 1 | 0.97329 | 1.0529 | met on the schematic |
| fine range, undershoot bit 1: first-peak excursion that sets it, nominal 0.25 V | at least 0.1875, at most 0.3125 | 0.2028 | V | fast sample 2 | 0.2028 | 0.26679 | met on the schematic |
| fine range, undershoot bit 2: first-peak excursion that sets it, nominal 0.5 V | at least 0.4, at most 0.6 | 0.56215 | V | slow sample 1 | 0.48043 | 0.56215 | met on the schematic |
| fine range, undershoot bit 3: first-peak excursion that sets it, nominal 0.75 V | at least 0.6, at most 0.9 | 0.83215 | V | slow sample 1 | 0.73988 | 0.83215 | met on the schematic |
| fine range, undershoot bit 4: first-peak excursion that sets it, nominal 1 V | at least 0.8, at most 1.2 | 1.0528 | V | slow sample 1 | 0.97338 | 1.0528 | met on the schematic |
| coarse range, overshoot bit 1: first-peak excursion that sets it, nominal 0.5 V | at least 0.375, at most 0.625 | 0.5336 | V | slow sample 1 | 0.47447 | 0.5336 | met on the schematic |
| coarse range, overshoot bit 2: first-peak excursion that sets it, nominal 1 V | at least 0.8, at most 1.2 | 1.0397 | V | slow sample 1 | 0.96066 | 1.0397 | met on the schematic |
| coarse range, overshoot bit 3: first-peak excursion that sets it, nominal 1.5 V | at least 1.2, at most 1.8 | 1.6007 | V | slow sample 1 | 1.4776 | 1.6007 | met on the schematic |
| coarse range, overshoot bit 4: first-peak excursion that sets it, nominal 2 V | at least 1.6, at most 2.4 | 1.9443 | V | tt sample 2 | 1.9443 | 2.0253 | met on the schematic |
| coarse range, undershoot bit 1: first-peak excursion that sets it, nominal 0.5 V | at least 0.375, at most 0.625 | 0.42121 | V | fast sample 2 | 0.42121 | 0.53305 | met on the schematic |
| coarse range, undershoot bit 2: first-peak excursion that sets it, nominal 1 V | at least 0.8, at most 1.2 | 1.0799 | V | slow sample 1 | 0.961 | 1.0799 | met on the schematic |
| coarse range, undershoot bit 3: first-peak excursion that sets it, nominal 1.5 V | at least 1.2, at most 1.8 | 1.6006 | V | slow sample 1 | 1.478 | 1.6006 | met on the schematic |
| coarse range, undershoot bit 4: first-peak excursion that sets it, nominal 2 V | at least 1.6, at most 2.4 | 1.9444 | V | fast sample 4 | 1.9444 | 2.0251 | met on the schematic |
| fine range, overshoot bit 2 within 10 percent | at least 0.45, at most 0.55 | 0.51984 | V | slow sample 3 | 0.4804 | 0.51984 | met on the schematic (stretch) |
| fine range, overshoot bit 3 within 10 percent | at least 0.675, at most 0.825 | 0.83232 | V | slow sample 1 | 0.76934 | 0.83232 | missed on the schematic (stretch) |
| fine range, overshoot bit 4 within 10 percent | at least 0.9, at most 1.1 | 1.0529 | V | slow sample 1 | 0.97329 | 1.0529 | met on the schematic (stretch) |
| fine range, undershoot bit 2 within 10 percent | at least 0.45, at most 0.55 | 0.56215 | V | slow sample 1 | 0.48043 | 0.56215 | missed on the schematic (stretch) |
| fine range, undershoot bit 3 within 10 percent | at least 0.675, at most 0.825 | 0.83215 | V | slow sample 1 | 0.73988 | 0.83215 | missed on the schematic (stretch) |
| fine range, undershoot bit 4 within 10 percent | at least 0.9, at most 1.1 | 1.0528 | V | slow sample 1 | 0.97338 | 1.0528 | met on the schematic (stretch) |
| latch time after the first peak, latest bit, events of 1.3 times each nominal trip in both ranges | at least -30, at most 30 | 9.7298 | ns | slow | 6.7046 | 9.7298 | met on the schematic |
| bits set by 100 mV (amplitude) of 1 MHz ripple on the rail, both ranges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits set by a 10 us joint ramp of VDDA and the rail with CLR released | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| leading-polarity bits set by 1.3 V events of each polarity after the power-up ramp | at least 8, at most 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| bits at or above bit k set by one 0.5 ns spike of 1.5 times bit k's nominal trip | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| codes that are not thermometer codes, 16 amplitude steps per polarity and range | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest voltage between two terminals of any transistor on ATT, the range switch node or a filter node, 2.5 V excursions of either polarity in both ranges | at most 3.6 | 3.5218 | V | fast | 2.9852 | 3.5218 | met on the schematic |
| loss of the 20 MHz peak through the mirror filter | at most 3 | 1.9259 | % | slow | 1.1865 | 1.9259 | met on the schematic |
| phase margin of the reference loop | at least 45 | 80.238 | deg | fast | 80.238 | 83.513 | met on the schematic |
| phase margin of the overshoot mirror filter | at least 45 | 79.02 | deg | fast | 79.02 | 80.738 | met on the schematic |
| phase margin of the undershoot mirror filter | at least 45 | 87.872 | deg | fast | 87.872 | 91.092 | met on the schematic |
| phase margin of the overshoot filter's offset servo | at least 45 | 80.823 | deg | fast | 80.823 | 81.175 | met on the schematic |
| phase margin of the undershoot filter's offset servo | at least 45 | 79.344 | deg | fast | 79.344 | 84.556 | met on the schematic |
| VDDA current, idle, from a transient | at most 0.8 | 0.60403 | mA | tt | 0.60403 | 0.60403 | met on the schematic |
| wrong code bits over a fixed event sequence in both ranges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong code bits over a fixed event sequence in both ranges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest difference between the model's and the transistors' fine-range trip points | at most 10 | 999 | % | fast | 7.5161 | 999 | missed on the schematic |
| the model's fine overshoot bit 1 trip, with parameters from block runs at the corner | at least 0.1875, at most 0.3125 | 0.23733 | V | fast | 0.23733 | 0.25669 | met on the schematic |
| the model's fine overshoot bit 2 trip, with parameters from block runs at the corner | at least 0.4, at most 0.6 | 0.48078 | V | tt | 0.48078 | 0.49985 | met on the schematic |
| the model's fine overshoot bit 3 trip, with parameters from block runs at the corner | at least 0.6, at most 0.9 | 0.71143 | V | tt | 0.71143 | 0.71166 | met on the schematic |
| the model's fine overshoot bit 4 trip, with parameters from block runs at the corner | at least 0.8, at most 1.2 | 0.93641 | V | fast | 0.93641 | 0.93651 | met on the schematic |
| the model's fine undershoot bit 1 trip, with parameters from block runs at the corner | at least 0.1875, at most 0.3125 | 0.2282 | V | tt | 0.2282 | 0.23733 | met on the schematic |
| the model's fine undershoot bit 2 trip, with parameters from block runs at the corner | at least 0.4, at most 0.6 | 0.46229 | V | tt | 0.46229 | 0.48071 | met on the schematic |
| the model's fine undershoot bit 3 trip, with parameters from block runs at the corner | at least 0.6, at most 0.9 | 0.71143 | V | tt | 0.71143 | 0.71166 | met on the schematic |
| the model's fine undershoot bit 4 trip, with parameters from block runs at the corner | at least 0.8, at most 1.2 | 0.93643 | V | fast | 0.93643 | 0.93651 | met on the schematic |

The drawn attenuator (signoff/att.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest voltage between two terminals of any transistor on ATT or B of the drawn attenuator, 2.5 V excursions of either polarity in both ranges | at most 3.6 | 3.4954 | V | fast | 2.9721 | 3.4954 | met |

The drawn overshoot bit (signoff/obit.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loss of the 20 MHz first peak through the mirror filter of the drawn overshoot bit | at most 3 | 1.2724 | % | fast | 1.015 | 1.2724 | met |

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
| `make signoff` | every check of the whole circuit, as CI runs it (CI also runs signoff/att.toml and signoff/obit.toml) |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside CI |
| `make stimuli` | rewrites the generated stimulus and probe files after a table or netlist changes |
| `make model` | compiles the Verilog-A model, model/ledgewatch.va, with OpenVAF into build/model/ |
| `make record-transfer` | the model's code against excursion at 1 percent steps in both ranges and polarities |
| `make record-frequency` | the model's trips against the ringing frequency from 5 to 100 MHz |
| `make plots RUN=build/signoff` | the datasheet's plots and its table of characteristics from a run's outputs |

## Files

| Folder | Content |
|---|---|
| netlist | one subcircuit a file (att, bias, ctrl, obit, ubit) and the top, ledgewatch.sp |
| model | the Verilog-A model of the macro |
| benches | the ngspice decks, their shared parts in lib, the event tables (stimuli.py), the measurements (measure.py, netlists.py), the model bench (model.py), the model records (records.py) and the crossing configuration |
| layout | one gdstk script a drawn block, their shared drawing helpers (drawing.py), the plot script and the rule script |
| signoff | the configurations of the whole circuit and of the drawn blocks, their copies of the locked limits, and the pending list |
| tests | pytest tests of the measurements and the rule script, their cases, and the planted faults |
| doc | the datasheet, its plots and their script, the design review and the design failures |

What is not built or not met yet is listed in `signoff/pending`, which CI prints.

# ledgewatch

ledgewatch is a supply-transient-to-digital converter for a power-management chip on IHP SG13G2. It
watches a 3.3 V board rail for the ringing that system-level ESD couples in, and latches a 4-bit
thermometer code for overshoot and another for undershoot. A pin selects one of two sensitivity ranges
and a clear pin resets the codes. The macro runs from the chip's quiet 3.0 to 3.6 V analog supply, never
from the watched rail, and uses sg13_hv transistors, rppd resistors and cap_cmim capacitors only.

Each bit filters the attenuated rail through a current-mirror filter capacitor. A small cap_cmim on the
output of a unity-gain buffer returns its current through a diode, and a copy of that diode draws N times
as much from the same node, so the node sees (N+1) times the capacitor. The buffer's gm comes from a
constant-gm core, so the time constant of about 1.25 ns spreads only with the capacitor and the core's
resistor. The filter passes the 20 MHz ringing and rejects a 0.5 ns spike.

```
 RAIL --C1--+-- ATT --+----------------- 4 x obit (nmos input) ---- OVER[3:0]
            C2  switch-C3(B)               filter, servo, comparator, latch
            |    |   R_bias, R_keep to VMID
           VSS  SEL  clamp     +---------- 4 x ubit (pmos input) ---- UNDER[3:0]
 VREF -- bias: reference loop, ladders about VMID (THO, THU), constant-gm core (VBN, VBP)
 CLR, RANGE, power-on hold -- ctrl -- RST (clear), BLK (set hold after a range edge), SEL
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | analog ground |
| RAIL | input | 3.3 V rail | watched rail, about 0.6 pF of load |
| VREF | input | 1.2 V | reference from the chip's bandgap, gate load only |
| RANGE | input | VDDA CMOS | 0 selects fine (ratio 1/2), 1 selects coarse (ratio 1/4) |
| CLR | input | VDDA CMOS | 1 holds every latch cleared |
| OVER[3:0] | output | VDDA CMOS | overshoot code, OVER[0] is the lowest trip |
| UNDER[3:0] | output | VDDA CMOS | undershoot code |

Only CLR and the power-on hold clear the codes. A RANGE edge blocks the latches' set path for at least
0.4 us, so a code latched before the edge can still be read after it.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off tool. Only a `SIGNOFF PASS` verdict of `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make setup && make demo` | installs the Python packages, then runs the whole circuit through a fixed event sequence at typical and prints the codes of every event |
| `make test` | the tests of the benches' measurement code |
| `make bench BENCH=latency CORNER=slow` | one bench at one corner |
| `make signoff` | every check of the specification, as CI runs it |
| `make stimuli` | rewrites the generated stimulus and probe files after a table or netlist changes |

## Files

| Folder | Content |
|---|---|
| netlist | one subcircuit a file (att, bias, ctrl, obit, ubit) and the top, ledgewatch.sp |
| benches | the ngspice decks, their shared parts in lib, the event tables (stimuli.py) and the measurements (measure.py, netlists.py) |
| signoff | the configuration, its copy of the locked limits, and the pending list |
| tests | pytest tests of the measurements, their cases, and the planted faults |
| doc | the design review and the design failures |

What is not built or not met yet is listed in `signoff/pending`, which CI prints.

import math
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimuli  # noqa: E402


def write_wave(path, time, columns, drop=()):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames, without the dropped columns."""
    names = [n for n in columns if n not in drop]
    rows = np.column_stack([time] + [columns[n] for n in names])
    lines = [" time " + " ".join(names)] + [" " + " ".join(f"{v:.9g}" for v in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_stress(folder, resting, scale=1.0, bumps=(), drop=()):
    """stress.txt of the overstress bench's events times scale at RAIL, with the resting nets held still except
    for the given (net, volts, time) bumps."""
    bench = stimuli.bench("overstress")
    time = np.arange(0, bench.stop, 0.5e-9)
    omega = 2 * math.pi * stimuli.RING_HZ
    columns = {"v(rail)": np.full_like(time, 3.3)}
    for index, slot in measure.ring_slots(bench):
        local = time - bench.start(index)
        inside = (local >= 0) & (local < stimuli.PERIOD)
        amplitude = scale * slot.excursion / stimuli.PEAK_FACTOR
        columns["v(rail)"][inside] += amplitude * np.sin(omega * local[inside]) * np.exp(-local[inside] / stimuli.RING_DECAY)
    for net, value in resting.items():
        columns[net] = np.full_like(time, value)
    for net, value, when in bumps:
        columns[net][np.argmin(abs(time - when))] = value
    write_wave(Path(folder) / "stress.txt", time, columns, drop)
    return folder


ATT_RESTING = {"v(vdda)": 3.3, "v(att)": 1.6, "v(xatt.b)": 1.7, "v(xatt.gaten)": 0.1, "v(xatt.gatep)": 3.2}
CHIP_RESTING = {"v(att)": 1.6, "v(vdda)": 3.3, "v(xchip.xover0.mid)": 0.4, "v(xchip.xover0.f)": 1.6,
                "v(xchip.xover0.other)": 0.7}


def att_stress_folder(folder, scale=1.0, bumps=(), drop=()):
    """A run folder as signoff leaves it: the extracted attenuator, the deck, and the overstress bench's wave."""
    shutil.copy(CASES / "att_extracted.spice", folder / "cells.spice")
    shutil.copy(CASES / "att_stress_run.sp", folder / "run.sp")
    return write_stress(folder, ATT_RESTING, scale, bumps, drop)


def overstress_folder(folder, scale=1.0, bumps=(), drop=()):
    """A run folder with the small chip of stress_netlist.sp and the overstress bench's wave."""
    shutil.copy(CASES / "stress_netlist.sp", folder / "run.sp")
    return write_stress(folder, CHIP_RESTING, scale, bumps, drop)


# each stress measure with its folder and the netlist file that a garbled case spoils
STRESS_RUNS = {"att_stress": (att_stress_folder, "cells.spice"), "overstress": (overstress_folder, "run.sp")}

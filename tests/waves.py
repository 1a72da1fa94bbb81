import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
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

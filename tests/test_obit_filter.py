import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimuli  # noqa: E402
import waves  # noqa: E402

RESTING = 1.65


def write_wave(folder, bench, gains, delay=0.0, drop=(), peak=0.2):
    """A wave file where att rings with each ring slot's polarity and f follows att scaled by that slot's gain,
    late by delay."""
    time = np.arange(0, bench.stop, 0.1e-9)
    omega = 2 * math.pi * stimuli.RING_HZ
    att = np.full_like(time, RESTING)
    f = np.full_like(time, RESTING)
    for (index, slot), gain in zip(measure.ring_slots(bench), gains):
        amplitude = peak / stimuli.PEAK_FACTOR * measure.slot_polarity(slot)
        for values, scale, lag in ((att, 1.0, 0.0), (f, gain, delay)):
            local = time - bench.start(index) - lag
            inside = (local >= 0) & (local < stimuli.PERIOD)
            values[inside] += scale * amplitude * np.sin(omega * local[inside]) * np.exp(-local[inside] / stimuli.RING_DECAY)
    columns = {"v(rail)": np.full_like(time, 3.3), "v(vdda)": np.full_like(time, 3.3), "v(att)": att, "v(xover0.f)": f}
    waves.write_wave(folder / "wave.txt", time, columns, drop)
    return folder


def loss(folder):
    return measure.run("obit_filter", folder)["loss_pct"]


def test_a_known_gain_gives_its_loss(tmp_path):
    write_wave(tmp_path, stimuli.bench("filter"), (0.97, 0.97))
    assert loss(tmp_path) == pytest.approx(3.0, abs=0.02)


def test_twice_the_loss_reads_twice(tmp_path):
    write_wave(tmp_path, stimuli.bench("filter"), (0.94, 0.94))
    assert loss(tmp_path) == pytest.approx(6.0, abs=0.02)


def test_a_late_peak_is_still_found(tmp_path):
    write_wave(tmp_path, stimuli.bench("filter"), (0.97, 0.97), delay=1.5e-9)
    assert loss(tmp_path) == pytest.approx(3.0, abs=0.1)


def test_only_the_overshoot_event_counts(tmp_path):
    bench = stimuli.bench("filter")
    assert [measure.slot_polarity(s) for _, s in measure.ring_slots(bench)] == [1, -1]
    write_wave(tmp_path, bench, (0.97, 0.80))
    assert loss(tmp_path) == pytest.approx(3.0, abs=0.02)
    write_wave(tmp_path, bench, (0.80, 0.97))
    assert loss(tmp_path) == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("gains, expected", [((0.97, 0.95), 5.0), ((0.95, 0.97), 5.0)])
def test_the_worst_of_several_overshoot_events_in_either_order(tmp_path, gains, expected):
    bench = stimuli.Bench("filter", [stimuli.Slot(excursion=0.4, kind="ring"), stimuli.Slot(excursion=0.4, kind="ring")])
    write_wave(tmp_path, bench, gains)
    assert measure.measure_obit_filter(bench, measure.load_wave(tmp_path / "wave.txt"))["loss_pct"] == pytest.approx(
        expected, abs=0.02)


def test_an_inverted_filter_node_reads_as_a_large_loss(tmp_path):
    write_wave(tmp_path, stimuli.bench("filter"), (-0.97, -0.97))
    assert loss(tmp_path) > 90


@pytest.mark.parametrize("peak", [-0.2, 0.005])
def test_att_that_does_not_rise_fails(tmp_path, peak):
    write_wave(tmp_path, stimuli.bench("filter"), (0.97, 0.97), peak=peak)
    with pytest.raises(measure.MeasureError):
        loss(tmp_path)


def test_a_bench_without_an_overshoot_event_fails(tmp_path):
    bench = stimuli.Bench("filter", [stimuli.Slot(excursion=-0.4, kind="ring")])
    write_wave(tmp_path, bench, (0.97,))
    with pytest.raises(measure.MeasureError):
        measure.measure_obit_filter(bench, measure.load_wave(tmp_path / "wave.txt"))


@pytest.mark.parametrize("column", ["v(att)", "v(xover0.f)"])
def test_a_missing_node_fails(tmp_path, column):
    write_wave(tmp_path, stimuli.bench("filter"), (0.97, 0.97), drop=(column,))
    with pytest.raises(measure.MeasureError):
        loss(tmp_path)


def test_a_garbled_or_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "obit_filter"]) == 1
    write_wave(tmp_path, stimuli.bench("filter"), (0.97, 0.97))
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["measure.py", "obit_filter"]) == 1


def test_a_wave_that_stops_early_fails(tmp_path):
    bench = stimuli.bench("filter")
    write_wave(tmp_path, bench, (0.97, 0.97))
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    # the run ends 5 ns into the first event, before its first peak
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < bench.start(0) + 5e-9]
    (tmp_path / "wave.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasureError):
        loss(tmp_path)


def test_the_deck_writes_what_the_measurement_reads():
    deck = (ROOT / "benches" / "obit_filter.sp").read_text().lower().splitlines()
    written = next(line for line in deck if line.startswith("wrdata wave.txt")).split()
    assert all(node in written for node in measure.OBIT_FILTER_NODES)
    assert "xover0 att att tho0 rst blk over0 vbn vbp vdda 0 obit" in deck
    assert ".include lib/stim_filter.sp" in deck

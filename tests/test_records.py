import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import records  # noqa: E402
import stimuli  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 3.3


def ring(time, amplitude, frequency):
    omega = 2 * math.pi * frequency
    return amplitude * np.sin(omega * time) * np.exp(-time * frequency)


def synthetic_wave(train, trips, late=(), other_side=False):
    """The rail rings as the train says, and bit k of the train's polarity (of the other one with other_side)
    rises 2 ns after the first peak of every event that reaches trips[k]. Bits listed in late rise only after
    the read instead."""
    time = np.arange(0, train.stop, 1 / (50 * train.frequency))
    rail = np.full_like(time, records.VRAIL)
    outputs = {name: np.zeros_like(time) for name in measure.OVER + measure.UNDER}
    names = measure.code_names(-train.polarity if other_side else train.polarity)
    peak_delay = math.atan(2 * math.pi) / (2 * math.pi * train.frequency)
    for index, excursion in enumerate(train.excursions):
        start = train.start(index)
        local = time - start
        inside = (local >= 0) & (local < train.slot)
        rail[inside] += ring(local[inside], train.polarity * excursion / stimuli.PEAK_FACTOR, train.frequency)
        for bit, (name, trip) in enumerate(zip(names, trips)):
            if excursion >= trip:
                rise = train.read_at(index) + 1e-9 if bit in late else start + peak_delay + 2e-9
                outputs[name][(time >= rise) & (local < train.slot - records.CLEAR_BEFORE_END)] = VDD
    wave = {"time": time, "v(rail)": rail, "v(vdda)": np.full_like(time, VDD)}
    wave.update(outputs)
    return wave


@pytest.mark.parametrize("frequency", [5e6, 20e6, 100e6])
def test_first_peak_reads_the_ring_at_any_frequency(frequency):
    time = np.arange(0, 5 / frequency, 1 / (40 * frequency))
    values = 3.3 + ring(time, 0.8, frequency)
    peak = records.first_peak(time, values, 0.0, 1, 0.5 / frequency)
    assert peak == pytest.approx(0.8 * stimuli.PEAK_FACTOR, rel=2e-3)
    doubled = records.first_peak(time, 3.3 + ring(time, 1.6, frequency), 0.0, 1, 0.5 / frequency)
    assert doubled == pytest.approx(2 * peak, rel=1e-3)


def test_first_peak_follows_the_polarity():
    frequency = 20e6
    time = np.arange(0, 5 / frequency, 1 / (40 * frequency))
    falling = 3.3 + ring(time, -0.8, frequency)
    assert records.first_peak(time, falling, 0.0, -1, 0.5 / frequency) == pytest.approx(
        0.8 * stimuli.PEAK_FACTOR, rel=2e-3)
    assert records.first_peak(time, falling, 0.0, 1, 0.5 / frequency) < 0.01


def test_train_timing_keeps_the_stimulus_at_20_mhz_and_scales_below():
    nominal = records.Train("nominal", 1, False, (0.3,))
    assert nominal.decay == pytest.approx(stimuli.RING_DECAY)
    assert nominal.slot == pytest.approx(stimuli.PERIOD)
    slow = records.Train("slow", 1, False, (0.3,), 5e6)
    assert slow.decay == pytest.approx(200e-9)
    assert slow.slot == pytest.approx(1e-6)
    fast = records.Train("fast", 1, False, (0.3,), 100e6)
    assert fast.slot == pytest.approx(records.SHORTEST_SLOT)
    for train in (nominal, slow, fast):
        assert train.read_at(0) < train.start(1) - records.CLEAR_BEFORE_END


def test_stimulus_sign_and_scale():
    for polarity in (1, -1):
        train = records.Train("signs", polarity, False, (0.4, 0.8))
        text = "\n".join(records.stimulus_lines(train))
        values = [float(x) for x in text.split("vamplitude amplitude 0 pwl(")[1].split("+ )")[0].split()
                  if x != "+"][1::2]
        assert max(values, key=abs) == pytest.approx(polarity * 0.8 / stimuli.PEAK_FACTOR, rel=1e-5)
    deck = records.deck_text(records.Train("order", 1, True, (0.4,), 40e6), Path("/tmp"))
    assert deck.index("chip_model.sp") < deck.index(".param ring_frequency=4e+07 ring_decay=2.5e-08")
    assert "vrangesource rangesource 0 {vdd}" in deck


@pytest.mark.parametrize("polarity,frequency", [(1, 5e6), (-1, 40e6), (1, 100e6)])
def test_read_events_known_answer(polarity, frequency):
    excursions = records.stepped(0.2, 1.3, 1.1)
    train = records.Train("known", polarity, False, excursions, frequency)
    trips = (0.3, 0.55, 0.8, 1.05)
    measured, codes = records.read_events(train, synthetic_wave(train, trips))
    assert measured == pytest.approx(excursions, rel=3e-3)
    summary = records.summarize(measured, codes)
    for trip, found in zip(trips, summary.trips):
        assert trip <= found < trip * 1.1
    assert summary.failures == 0


def test_read_events_reads_its_own_polarity_at_the_read_time():
    train = records.Train("edges", 1, False, records.stepped(0.2, 1.3, 1.1))
    _, codes = records.read_events(train, synthetic_wave(train, (0.3, 0.55, 0.8, 1.05), other_side=True))
    assert not any(any(code) for code in codes)
    _, codes = records.read_events(train, synthetic_wave(train, (0.3, 0.55, 0.8, 1.05), late=(1,)))
    assert all(code[1] == 0 for code in codes)


def test_summarize_flags_each_failure():
    excursions = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    codes = [(1, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 0, 1, 0), (1, 1, 1, 0), (0, 1, 1, 0)]
    summary = records.summarize(excursions, codes)
    assert summary.trips == [0.1, 0.3, 0.4, None]
    assert summary.bubbles == [3, 5]
    assert summary.drops == [(3, 1), (5, 0)]
    assert summary.missed == [3]
    assert summary.unresolved == [0]
    assert summary.failures == 6
    lines = records.failure_lines("case", summary)
    assert "case: bubble at event 3" in lines
    assert "case: bit 4 never set" in lines


def test_summarize_trip_is_the_first_setting_event_in_either_order_of_bits():
    excursions = [0.1, 0.2, 0.3, 0.4]
    low_first = records.summarize(excursions, [(0, 0), (1, 0), (1, 1), (1, 1)])
    assert low_first.trips == [0.2, 0.3]
    assert low_first.failures == 0
    high_first = records.summarize(excursions, [(0, 0), (0, 1), (1, 1), (1, 1)])
    assert high_first.trips == [0.3, 0.2]
    assert high_first.bubbles == [1]


@pytest.mark.parametrize("excursions,codes", [
    ([], []),
    ([0.1, 0.2], [(0, 0)]),
    ([0.2, 0.1], [(0, 0), (1, 0)]),
    ([-0.1, 0.2], [(0, 0), (1, 0)]),
    ([0.1, 0.2], [(0, 0), (1, 0, 0)]),
    ([0.1, 0.2], [(0, 0), (2, 0)]),
])
def test_summarize_refuses_garbled_events(excursions, codes):
    with pytest.raises(records.RecordError):
        records.summarize(excursions, codes)


def test_garbled_or_short_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wave(CASES / "records_garbled.txt")
    with pytest.raises(measure.MeasureError):
        measure.load_wave(tmp_path / "wave.txt")
    train = records.Train("short", 1, False, records.stepped(0.2, 1.3, 1.1))
    wave = synthetic_wave(train, (0.3, 0.55, 0.8, 1.05))
    cut = wave["time"] < train.start(len(train.excursions) - 1)
    with pytest.raises(measure.MeasureError):
        records.read_events(train, {name: values[cut] for name, values in wave.items()})
    del wave["v(rail)"]
    with pytest.raises(measure.MeasureError):
        records.read_events(train, wave)


def test_missing_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "MODEL", tmp_path / "nothing.osdi")
    with pytest.raises(records.RecordError):
        records.simulate(records.Train("nomodel", 1, False, (0.3,)))
    assert records.main(["records.py", "nothing"]) == 2


def test_a_record_failure_or_error_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setitem(records.RECORDS, "transfer", lambda: ["transfer_fine_over: bubble at event 3"])
    assert records.main(["records.py", "transfer"]) == 1
    assert "bubble at event 3" in capsys.readouterr().out
    monkeypatch.setitem(records.RECORDS, "transfer", lambda: [])
    assert records.main(["records.py", "transfer"]) == 0

    def broken():
        raise records.RecordError("ngspice does not start")
    monkeypatch.setitem(records.RECORDS, "frequency", broken)
    assert records.main(["records.py", "frequency"]) == 1

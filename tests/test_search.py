import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimuli  # noqa: E402

VDD = 3.3
VRAIL = 3.3


def walk(values, guess, sets):
    """The deck's bisecting search over one grid: the events it runs, as (index, set), and the index it finds."""
    low, high, middle, stride, setting, clearing, events = 0, len(values), guess, 1, False, False, []
    while low < high:
        latched = sets(values[middle])
        events.append((middle, latched))
        if latched:
            high, setting = middle, True
        else:
            low, clearing = middle + 1, True
        if setting and clearing:
            middle = (low + high) // 2
        else:
            middle = max(low, high - stride) if setting else min(high - 1, low - 1 + stride)
            stride *= 2
    return events, low


def guess(values, want):
    return next((i for i, v in enumerate(values) if v >= want * 0.999999), len(values) - 1)


def search_events(search, trips, corner="tt"):
    """The deck's events over the four bits at a corner, each later bit's guess scaled as the bit before
    came out against its own guess."""
    records, ratio = [], 1.0
    for bit, values in enumerate(search.grids):
        start = stimuli.first_index(search, bit, corner, ratio)
        events, found = walk(values, start, lambda v, trip=trips[bit]: v >= trip)
        records += [(bit + 1, index, values[index]) for index, _ in events]
        if found < len(values):
            ratio = values[found] / search.guesses[corner][bit]
    return records


def write_run(folder, search, trips, step=0.2e-9, drop=None):
    """Search records and a wave of an ideal converter whose bits set at or above their trips. drop leaves
    one event's record out."""
    records = search_events(search, trips)
    time = np.arange(0, search.start(len(records)) + 1e-9, step)
    rail = np.full_like(time, VRAIL)
    names = measure.code_names(search.polarity)
    outputs = {name: np.zeros_like(time) for name in names}
    omega = 2 * math.pi * stimuli.RING_HZ
    for number, (_, _, target) in enumerate(records):
        local = time - search.start(number)
        inside = (local >= 0) & (local < stimuli.PERIOD)
        amplitude = search.polarity * target / stimuli.PEAK_FACTOR
        rail[inside] += amplitude * np.sin(omega * local[inside]) * np.exp(-local[inside] / stimuli.RING_DECAY)
        for name, trip in zip(names, trips):
            if target >= trip:
                outputs[name][(local >= 20e-9) & (local < stimuli.CLEAR_AT)] = VDD
    lines = [f"event {n} bit {bit} index {index} target {target:.6g}" for n, (bit, index, target) in enumerate(records)]
    if drop is not None:
        del lines[drop]
        lines = [line.replace(f"event {n + 1} ", f"event {n} ", 1) if n >= drop else line
                 for n, line in enumerate(lines)]
    (folder / "search.txt").write_text("\n".join(lines) + "\n")
    columns = {"time": time, "v(rail)": rail, "v(vdda)": np.full_like(time, VDD), **outputs}
    header = " ".join(columns)
    rows = np.column_stack(list(columns.values()))
    np.savetxt(folder / "wave.txt", rows, header=header, comments=" ")
    return records


def search(name="trip_fine_over"):
    return stimuli.search_bench(name, *stimuli.SEARCHES[name])


def expected(values, trip):
    return next(v for v in values if v >= trip)


def test_grid_runs_from_one_step_below_to_one_above():
    values = stimuli.grid(0.1875, 0.3125)
    assert values[0] == pytest.approx(0.1875 / 1.03)
    assert values[-2] <= 0.3125 < values[-1] < 0.3125 * 1.03
    assert np.allclose(np.diff(np.log(values)), math.log(1.03))
    with pytest.raises(ValueError):
        stimuli.grid(0.3, 0.2)


@pytest.mark.parametrize("guess", [0, 3, 8, 15])
def test_walk_finds_every_index_within_its_bound(guess):
    values = stimuli.grid(0.4, 0.6)
    bound = stimuli.Search("walk", 1, False, [values]).most_events
    for answer in range(len(values) + 1):
        events, found = walk(values, guess, lambda v: v >= (values[answer] if answer < len(values) else 9))
        assert found == answer
        assert len(events) <= bound
        assert len({i for i, _ in events}) == len(events)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_first_events_are_each_corners_guesses(corner):
    bench = search("trip_coarse_under")
    for bit, values in enumerate(bench.grids):
        want = stimuli.FIRST_GUESSES["trip_coarse_under"][corner][bit]
        first = values[stimuli.first_index(bench, bit, corner)]
        assert want / 1.03 ** 0.5 <= first * (1 + 1e-9) and first < want * 1.03 ** 0.5


def test_each_corner_takes_its_own_guesses():
    bench = search("trip_fine_under")
    text = "\n".join(stimuli.corner_guess(bench, 0))
    guesses = stimuli.FIRST_GUESSES["trip_fine_under"]
    slow, typical, fast = (f"let base = {guesses[c][0]:.6g}" for c in ("slow", "tt", "fast"))
    assert len({slow, typical, fast}) == 3
    assert text.index(slow) < text.index(fast) < text.index(typical)
    assert "if supply < 3.15" in text and "if supply > 3.45" in text


def test_later_guesses_follow_the_bit_before():
    bench = search("trip_fine_under")
    # every trip 12 percent above the slow guesses: after bit 1 each first event lands within a step of its trip
    trips = [g * 1.12 for g in stimuli.FIRST_GUESSES["trip_fine_under"]["slow"]]
    records = search_events(bench, trips, "slow")
    firsts = {}
    for bit, index, value in records:
        firsts.setdefault(bit, value)
    for bit in (2, 3, 4):
        assert abs(math.log(firsts[bit] / trips[bit - 1])) < math.log(1.03) * 1.01
    assert len([r for r in records if r[0] > 1]) <= 3 * 3


def test_windows_come_from_the_locked_rows():
    assert stimuli.trip_windows(1, False)[0] == (0.1875, 0.3125)
    assert stimuli.trip_windows(-1, True)[3] == (1.6, 2.4)


@pytest.mark.parametrize("name", list(stimuli.SEARCHES))
def test_search_finds_the_lowest_setting_grid_event(tmp_path, name):
    bench = search(name)
    scale = 2.0 if bench.coarse else 1.0
    trips = [0.26 * scale, 0.47 * scale, 0.79 * scale, 0.98 * scale]
    records = write_run(tmp_path, bench, trips)
    figures = measure.measure_search(bench, tmp_path)
    for bit, trip in enumerate(trips):
        want = expected(bench.grids[bit], trip)
        assert figures[f"bit{bit + 1}_v"] == pytest.approx(want, rel=0.01)
    assert len(records) <= bench.most_events


def test_search_tells_neighbouring_grid_events_apart(tmp_path):
    bench = search()
    values = bench.grids[1]
    trips = [0.25, values[7] * 1.001, 0.75, 1.0]
    write_run(tmp_path, bench, trips)
    events = measure.read_search(tmp_path, bench)
    found, lowest, highest = measure.bracket(events, 2, len(values))
    assert found == 8
    assert lowest.index == 8 and highest.index == 7
    assert lowest.excursion == pytest.approx(values[8], rel=0.01)
    assert highest.excursion == pytest.approx(values[7], rel=0.01)


def test_a_bit_set_by_the_lowest_event_prints_that_excursion(tmp_path):
    bench = search("trip_fine_under")
    write_run(tmp_path, bench, [0.05, 0.5, 0.75, 1.0])
    figures = measure.measure_search(bench, tmp_path)
    assert figures["bit1_v"] == pytest.approx(0.1875 / 1.03, rel=0.01)
    assert figures["bit1_v"] < 0.1875


def test_a_bit_never_set_prints_the_sentinel(tmp_path):
    bench = search("trip_coarse_over")
    write_run(tmp_path, bench, [0.5, 1.0, 1.5, 9.0])
    figures = measure.measure_search(bench, tmp_path)
    assert figures["bit4_v"] == measure.NEVER_SET
    assert figures["bit3_v"] == pytest.approx(expected(bench.grids[2], 1.5), rel=0.01)


def test_a_missing_event_leaves_the_trip_undecided(tmp_path):
    bench = search()
    records = write_run(tmp_path, bench, [0.26, 0.47, 0.79, 0.98])
    last_of_bit_one = max(n for n, r in enumerate(records) if r[0] == 1)
    write_run(tmp_path, bench, [0.26, 0.47, 0.79, 0.98], drop=last_of_bit_one)
    with pytest.raises(measure.MeasureError):
        measure.measure_search(bench, tmp_path)


def test_a_larger_event_that_leaves_a_bit_unset_fails():
    bench = search()
    code = lambda b: tuple(1 if i == b else 0 for i in range(4))  # noqa: E731
    events = [measure.Event(0, 1, 10, 0.24, 0.24, code(0)), measure.Event(1, 1, 12, 0.26, 0.26, (0, 0, 0, 0))]
    with pytest.raises(measure.MeasureError):
        measure.bracket(events, 1, len(bench.grids[0]))
    swapped = [measure.Event(0, 1, 12, 0.26, 0.26, (0, 0, 0, 0)), measure.Event(1, 1, 10, 0.24, 0.24, code(0))]
    with pytest.raises(measure.MeasureError):
        measure.bracket(swapped, 1, len(bench.grids[0]))


@pytest.mark.parametrize("text", ["", "event 0 bit 1 index 3\n", "event 1 bit 1 index 10 target 0.244645\n",
                                  "event 0 bit 1 index 10 target 0.5\n", "event 0 bit 9 index 10 target 0.244645\n"])
def test_garbled_records_fail(tmp_path, text):
    bench = search()
    write_run(tmp_path, bench, [0.26, 0.47, 0.79, 0.98])
    (tmp_path / "search.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.measure_search(bench, tmp_path)


def test_missing_files_fail(tmp_path):
    bench = search()
    with pytest.raises(measure.MeasureError):
        measure.measure_search(bench, tmp_path)
    write_run(tmp_path, bench, [0.26, 0.47, 0.79, 0.98])
    (tmp_path / "wave.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.measure_search(bench, tmp_path)


def test_a_wave_that_ends_before_the_last_read_fails(tmp_path):
    bench = search()
    records = write_run(tmp_path, bench, [0.26, 0.47, 0.79, 0.98])
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    cut = bench.start(len(records) - 1) + 100e-9
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= cut]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_search(bench, tmp_path)


def test_committed_search_decks_are_current():
    for name in stimuli.SEARCHES:
        committed = (ROOT / "benches" / "lib" / f"stim_{name}.sp").read_text()
        assert committed == stimuli.include_text(name), f"run make stimuli for {name}"


NGSPICE = shutil.which("ngspice")


# trips between grid events, given as (bit, index): the trip lies half a step below that event, so each
# bit must be found exactly there; None is a bit that never sets, and 0 one set by the lowest event
@pytest.mark.parametrize("name, places", [("trip_fine_under", (13, 5, 11, 2)),
                                          ("trip_coarse_over", (0, 12, 7, None))])
def test_search_deck_finds_the_trips_of_an_ideal_converter(tmp_path, name, places):
    assert NGSPICE, "ngspice is needed to run the search deck"
    bench = search(name)
    # the ideal converter sees the rail only at timepoints, so its step is short
    bench.max_step = 0.1e-9
    trips = []
    for values, place in zip(bench.grids, places):
        if place is None:
            trips.append(9.0)
        elif place == 0:
            trips.append(values[0] / 1.1)
        else:
            trips.append(math.sqrt(values[place - 1] * values[place]))
    deck = [f"search deck on an ideal converter, {name}",
            f".include {ROOT / 'tests' / 'cases' / 'search_chip.sp'}",
            ".param " + " ".join(f"trip{i}={t:.6g}" for i, t in enumerate(trips)),
            stimuli.search_include(bench), ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run([NGSPICE, "-b", "-n", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = measure.measure_search(bench, tmp_path)
    for bit, (values, place) in enumerate(zip(bench.grids, places)):
        got = figures[f"bit{bit + 1}_v"]
        if place is None:
            assert got == measure.NEVER_SET
        else:
            assert got == pytest.approx(values[place], rel=0.01)
    records = (tmp_path / "search.txt").read_text().splitlines()
    assert len(records) <= bench.most_events
    walked = [f"event {n} bit {bit} index {index} target {value:.6g}"
              for n, (bit, index, value) in enumerate(search_events(bench, trips))]
    assert records == walked

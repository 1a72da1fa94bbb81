import math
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


def synthetic_wave(bench, trips_over, trips_under, latch_delay=5e-9, step=0.1e-9):
    """A wave that behaves as an ideal converter: the rail rings as the table says, and a bit rises
    latch_delay after the first peak of any event whose excursion reaches its trip."""
    time = np.arange(0, bench.stop, step)
    rail = np.full_like(time, VRAIL)
    outputs = {name: np.zeros_like(time) for name in measure.OVER + measure.UNDER}
    omega = 2 * math.pi * stimuli.RING_HZ
    peak_delay = math.atan(omega * stimuli.RING_DECAY) / omega
    for index, slot in enumerate(bench.slots):
        if slot.kind != "ring":
            continue
        start = bench.start(index)
        local = time - start
        inside = (local >= 0) & (local < stimuli.PERIOD)
        amplitude = slot.excursion / stimuli.PEAK_FACTOR
        rail[inside] += amplitude * np.sin(omega * local[inside]) * np.exp(-local[inside] / stimuli.RING_DECAY)
        polarity = 1 if slot.excursion > 0 else -1
        names = measure.OVER if polarity > 0 else measure.UNDER
        trips = trips_over if polarity > 0 else trips_under
        for name, trip in zip(names, trips):
            if abs(slot.excursion) >= trip:
                high = (local >= peak_delay + latch_delay) & (local < stimuli.CLEAR_AT)
                outputs[name][high] = VDD
    wave = {"time": time, "v(rail)": rail, "v(vdda)": np.full_like(time, VDD)}
    wave.update(outputs)
    return wave


def test_peak_factor_is_the_first_peak_of_the_ring():
    t = np.linspace(0, 50e-9, 200001)
    ring = np.sin(2 * math.pi * 20e6 * t) * np.exp(-t / 50e-9)
    assert stimuli.PEAK_FACTOR == pytest.approx(ring.max(), rel=1e-6)
    assert stimuli.PEAK_FACTOR == pytest.approx(0.789, abs=1e-3)


def test_first_peak_reads_magnitude_and_sign():
    t = np.arange(0, 100e-9, 0.05e-9)
    v = 1.8 + 0.4 * np.sin(2 * math.pi * 20e6 * t) * np.exp(-t / 50e-9)
    up, when = measure.first_peak(t, v, 0.0, 1)
    assert up == pytest.approx(0.4 * stimuli.PEAK_FACTOR, rel=1e-3)
    assert when == pytest.approx(11.24e-9, abs=0.1e-9)
    down, _ = measure.first_peak(t, v, 0.0, -1)
    assert down < 0.01
    coarse = np.arange(0, 100e-9, 1.1e-9)
    ring = 1.8 - 0.4 * np.sin(2 * math.pi * 20e6 * coarse) * np.exp(-coarse / 50e-9)
    assert measure.first_peak(coarse, ring, 0.0, -1)[0] == pytest.approx(0.4 * stimuli.PEAK_FACTOR, rel=5e-4)


def test_landed_train_finds_each_trip_to_one_step():
    bench = stimuli.bench("landed_fine_under")
    trips = [0.26, 0.52, 0.71, 1.05]
    wave = synthetic_wave(bench, [9] * 4, trips)
    figures = measure.measure_trip(bench, wave)
    for bit, trip in enumerate(trips, start=1):
        assert trip <= figures[f"bit{bit}_v"] < trip * stimuli.STEP * 1.01


def test_landed_train_reports_set_by_first_event_and_never_set():
    bench = stimuli.bench("landed_fine_under")
    wave = synthetic_wave(bench, [9] * 4, [0.01, 0.52, 0.71, 50.0])
    figures = measure.measure_trip(bench, wave)
    assert figures["bit1_v"] == 0.0
    assert figures["bit4_v"] == measure.NEVER_SET


def cut(wave, stop):
    kept = wave["time"] <= stop
    return {name: values[kept] for name, values in wave.items()}


def test_landed_train_may_end_once_every_bit_is_set():
    bench = stimuli.bench("landed_fine_under")
    trips = [0.26, 0.52, 0.71, 0.9]
    wave = synthetic_wave(bench, [9] * 4, trips)
    last = next(i for i, s in enumerate(bench.slots) if abs(s.excursion) >= 0.9)
    whole = measure.measure_trip(bench, wave)
    ended = measure.measure_trip(bench, cut(wave, bench.start(last) + stimuli.READ_AT + 2e-9))
    assert ended == whole
    assert 0.9 <= ended["bit4_v"] < 0.9 * stimuli.STEP * 1.01


def test_landed_train_that_ends_with_a_bit_unset_fails():
    bench = stimuli.bench("landed_fine_under")
    wave = synthetic_wave(bench, [9] * 4, [0.26, 0.52, 0.71, 0.9])
    early = next(i for i, s in enumerate(bench.slots) if abs(s.excursion) >= 0.8)
    with pytest.raises(measure.MeasureError, match="before every bit was set"):
        measure.measure_trip(bench, cut(wave, bench.start(early) + stimuli.READ_AT + 2e-9))
    with pytest.raises(measure.MeasureError):
        measure.measure_trip(bench, cut(wave, bench.start(0) + 1e-9))


def test_trip_decks_read_their_own_polarity_only():
    over = stimuli.include_text("trip_coarse_over")
    under = stimuli.include_text("trip_fine_under")
    assert "v(over3)[last]" in over and "v(under0)[last]" not in over
    assert "v(under0)[last]" in under and "v(over0)[last]" not in under
    assert "vrangesource rangesource 0 dc {vdd}" in over and "vrangesource rangesource 0 dc 0" in under
    landed = stimuli.deck_include("landed_fine_under")
    assert "u(v(under0)-{vdd}/2)" in landed and "v(over" not in landed
    assert "vdone done 0 0" in stimuli.deck_include("bubble")


def test_ascending_train_holds_every_grid_event_once_rising():
    bench = stimuli.bench("ascending_fine_under")
    search = stimuli.search_bench("trip_fine_under", -1, False)
    values = [-s.excursion for s in bench.slots]
    assert values == sorted(values)
    assert all(s.clear for s in bench.slots)
    wanted = sorted(v for g in search.grids for v in g)
    assert values == pytest.approx(wanted, rel=1e-12)


def test_ascending_train_takes_each_trip_on_its_own_grid():
    grids = [[0.18, 0.19, 0.2], [0.195, 0.21]]
    targets = [0.18, 0.19, 0.195, 0.2, 0.21]
    excursions = [t * 1.001 for t in targets]
    # bit 1 is first set at 0.195, an event of bit 2's grid, so its own trip is 0.2
    codes = [(0, 0), (0, 0), (1, 0), (1, 0), (1, 1)]
    trips = measure.own_grid_trips(targets, excursions, codes, grids)
    assert trips == pytest.approx([0.2002, 0.21021])
    assert measure.own_grid_trips(targets, excursions, [(0, 0)] * 5, grids) == [measure.NEVER_SET] * 2
    with pytest.raises(measure.MeasureError):
        measure.own_grid_trips(targets, excursions, codes, [[0.5]])


def test_trip_points_rejects_unequal_inputs():
    with pytest.raises(measure.MeasureError):
        measure.trip_points([0.2, 0.3], [(0, 0, 0, 0)])
    with pytest.raises(measure.MeasureError):
        measure.trip_points([], [])


def test_latency_takes_the_latest_in_either_order():
    bench = stimuli.bench("latency")
    wave = synthetic_wave(bench, [0.25, 0.5, 0.75, 1.0], [0.25, 0.5, 0.75, 1.0], latch_delay=7e-9)
    assert measure.measure_latency(bench, wave)["latest_ns"] == pytest.approx(7.0, abs=0.2)
    late_first = synthetic_wave(bench, [0.25, 0.5, 0.75, 1.0], [0.25, 0.5, 0.75, 1.0], latch_delay=3e-9)
    for name in ("v(over0)",):
        slot = next(i for i, s in enumerate(bench.slots) if s.kind == "ring")
        start = bench.start(slot)
        local = late_first["time"] - start
        late_first[name][(local >= 0) & (local < 20e-9)] = 0.0
    assert measure.measure_latency(bench, late_first)["latest_ns"] == pytest.approx(20 - 11.24, abs=0.3)
    late_last = synthetic_wave(bench, [0.25, 0.5, 0.75, 1.0], [0.25, 0.5, 0.75, 1.0], latch_delay=3e-9)
    last = [i for i, s in enumerate(bench.slots) if s.kind == "ring"][-1]
    local = late_last["time"] - bench.start(last)
    late_last["v(under3)"][(local >= 0) & (local < 25e-9)] = 0.0
    assert measure.measure_latency(bench, late_last)["latest_ns"] == pytest.approx(25 - 11.24, abs=0.3)


def test_latency_of_a_bit_that_never_sets_fails():
    bench = stimuli.bench("latency")
    wave = synthetic_wave(bench, [0.25, 0.5, 0.75, 9.0], [0.25, 0.5, 0.75, 1.0])
    assert measure.measure_latency(bench, wave)["latest_ns"] == measure.NO_LATCH_NS


def test_bubble_counts_only_broken_codes():
    bench = stimuli.bench("bubble")
    wave = synthetic_wave(bench, [0.25, 0.5, 0.75, 1.0], [0.25, 0.5, 0.75, 1.0])
    assert measure.measure_bubble(bench, wave)["count"] == 0
    broken = synthetic_wave(bench, [0.25, 2.0, 0.75, 9.0], [0.25, 0.5, 0.75, 1.0])
    assert measure.measure_bubble(bench, broken)["count"] > 0


def test_thermometer():
    assert measure.is_thermometer((1, 1, 0, 0))
    assert measure.is_thermometer((0, 0, 0, 0))
    assert not measure.is_thermometer((1, 0, 1, 0))
    assert not measure.is_thermometer((0, 1, 0, 0))


def test_expected_bits_guard():
    assert measure.expected_bits(0.33, stimuli.FINE_TRIPS) == [1, 0, 0, 0]
    assert measure.expected_bits(0.30, stimuli.FINE_TRIPS) == [None, 0, 0, 0]
    assert measure.expected_bits(2.8, stimuli.COARSE_TRIPS) == [1, 1, 1, 1]


def test_function_counts_wrong_bits_in_both_orders():
    slots = [stimuli.Slot(excursion=1.4, kind="ring"), stimuli.Slot(excursion=-0.17, kind="ring")]
    # the second lobe acts as 1.05 V, so under bits 1 to 3 set and bit 4 is not judged
    right = [{1: (1, 1, 1, 1), -1: (1, 1, 1, 0)}, {1: (0, 0, 0, 0), -1: (0, 0, 0, 0)}]
    ratios = [0.75, 0.75]
    assert measure.function_errors(slots, [1.4, 0.17], ratios, right) == 0
    one_wrong_first = [{1: (1, 1, 1, 0), -1: (1, 1, 1, 1)}, right[1]]
    assert measure.function_errors(slots, [1.4, 0.17], ratios, one_wrong_first) == 1
    two_wrong_last = [right[0], {1: (0, 0, 0, 0), -1: (1, 1, 0, 0)}]
    assert measure.function_errors(slots, [1.4, 0.17], ratios, two_wrong_last) == 2


def test_function_keeps_a_code_across_slots_without_clear():
    slots = [stimuli.Slot(excursion=0.33, kind="ring", clear=False), stimuli.Slot(clear=True)]
    held = [{1: (1, 0, 0, 0), -1: (0, 0, 0, 0)}] * 2
    lost = [held[0], {1: (0, 0, 0, 0), -1: (0, 0, 0, 0)}]
    assert measure.function_errors(slots, [0.33, 0.0], [0.2, 0.0], held) == 0
    assert measure.function_errors(slots, [0.33, 0.0], [0.2, 0.0], lost) == 1


def integrator_closed_loop(frequency, crossing, second_pole=None):
    s = 2j * math.pi * frequency
    loop = 2 * math.pi * crossing / s
    if second_pole:
        loop = loop / (1 + s / (2 * math.pi * second_pole))
    return loop / (1 + loop)


def test_phase_margin_of_known_loops():
    frequency = np.logspace(3, 10, 1401)
    assert measure.crossover_margin(frequency, integrator_closed_loop(frequency, 1e6)) == pytest.approx(90, abs=0.5)
    # a pole at the integrator's unity frequency gives 51.8 degrees
    assert measure.crossover_margin(frequency, integrator_closed_loop(frequency, 1e6, 1e6)) == pytest.approx(51.8, abs=0.5)
    assert measure.crossover_margin(frequency, integrator_closed_loop(frequency, 1e6, 1e5)) < 30


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 5, 101)
    with pytest.raises(measure.MeasureError):
        measure.crossover_margin(frequency, integrator_closed_loop(frequency, 1e8))


def test_bandwidth_tau_of_a_first_order_lag():
    frequency = np.logspace(6, 10, 801)
    tau = 1.25e-9
    ratio = 1 / (1 + 2j * math.pi * frequency * tau)
    assert measure.bandwidth_tau(frequency, ratio) == pytest.approx(tau, rel=0.01)
    assert measure.bandwidth_tau(frequency, 1 / (1 + 2j * math.pi * frequency * 2 * tau)) == pytest.approx(2 * tau, rel=0.01)


def test_load_wave_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" frequency a a b\n 1 0.5 -0.5 2\n 2 0.25 0.1 3\n")
    wave = measure.load_wave(path)
    assert wave["a"][0] == 0.5 - 0.5j
    assert wave["b"][1] == 3


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1 2\n 1 2 3\n",
                                  " time v(a)\n 1 1\n 0 2\n", " time v(a)\n 0 nan\n 1 2\n"])
def test_load_wave_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load_wave(path)


def test_operating_point_file_has_one_row(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v(a) v(b)\n 1.5 1.6\n")
    assert measure.load_wave(path, least_rows=1)["v(b)"][0] == 1.6
    with pytest.raises(measure.MeasureError):
        measure.load_wave(path)
    path.write_text(" v(a) v(b)\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wave(path, least_rows=1)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wave(tmp_path / "absent.txt")


def test_missing_signal_fails():
    bench = stimuli.bench("latency")
    wave = synthetic_wave(bench, [0.25] * 4, [0.25] * 4)
    del wave["v(over2)"]
    with pytest.raises(measure.MeasureError):
        measure.measure_latency(bench, wave)


def test_reading_outside_the_run_fails():
    bench = stimuli.bench("spike")
    wave = synthetic_wave(bench, [0.25] * 4, [0.25] * 4)
    cut = wave["time"] < bench.start(3)
    short = {k: v[cut] for k, v in wave.items()}
    with pytest.raises(measure.MeasureError):
        measure.measure_spike(bench, short)


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "latency"]) == 1
    assert measure.main(["measure.py", "nobench"]) == 1


def test_idle_current_average():
    bench = stimuli.bench("idle")
    time = np.arange(0, bench.stop, 1e-9)
    wave = {"time": time, "v(vdda)": np.full_like(time, 3.3), "v(supplysource)": 3.3 + 0.5e-3 + 0 * time}
    wave["v(supplysource)"][time > bench.start(1) + 0.5e-6] += 0.2e-3
    assert measure.measure_idle(bench, wave)["ivdda_ma"] == pytest.approx(0.6, abs=0.01)


def test_committed_stimuli_are_current():
    for name in stimuli.BENCHES:
        committed = (ROOT / "benches" / "lib" / f"stim_{name}.sp").read_text()
        assert committed == stimuli.deck_include(name), f"run make stimuli for {name}"


def write_taps(folder, over, under, middle=1.5, stop=None):
    """A taps file whose last row puts each tap at middle plus its polarity times its departure in mV."""
    stop = stimuli.bench("idle").stop if stop is None else stop
    names = ["time", "v(xchip.vmid)"] + [f"v(xchip.tho{b})" for b in range(4)] + [f"v(xchip.thu{b})" for b in range(4)]
    last = [stop, middle] + [middle + v / 1e3 for v in over] + [middle - v / 1e3 for v in under]
    first = [0.0, 0.0] + [0.0] * 8
    rows = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in (first, last))
    (folder / "taps.txt").write_text(" ".join(names) + "\n" + rows + "\n")


def test_taps_read_each_departure_in_its_polarity(tmp_path):
    over, under = [55.0, 140.0, 225.0, 310.0], [51.0, 127.0, 209.0, 291.0]
    write_taps(tmp_path, over, under)
    figures = measure.measure_taps(tmp_path)
    for bit in range(4):
        assert figures[f"over{bit + 1}_mv"] == pytest.approx(over[bit], abs=1e-3)
        assert figures[f"under{bit + 1}_mv"] == pytest.approx(under[bit], abs=1e-3)


def test_a_tap_on_the_wrong_side_of_vmid_reads_negative(tmp_path):
    write_taps(tmp_path, [55.0, 140.0, 225.0, 310.0], [-51.0, 127.0, 209.0, 291.0])
    figures = measure.measure_taps(tmp_path)
    assert figures["under1_mv"] == pytest.approx(-51.0, abs=1e-3)
    assert figures["over1_mv"] == pytest.approx(55.0, abs=1e-3)


def test_taps_of_a_short_or_missing_run_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_taps(tmp_path)
    write_taps(tmp_path, [55.0] * 4, [51.0] * 4, stop=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.measure_taps(tmp_path)
    (tmp_path / "taps.txt").write_text("time v(xchip.vmid)\n0 1.5\n1e-6 1.5\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_taps(tmp_path)


def write_hold(folder, name, swept, edge, steady, top, bottom, step, released_high_below=False):
    """A sweep file that falls from top to bottom, with released at the supply above edge and at 0 V below it."""
    values = np.arange(top, bottom - step / 2, -step)
    supply = values if swept == "supply" else np.full_like(values, steady)
    reference = values if swept == "reference" else np.full_like(values, steady)
    high = (values <= edge) if released_high_below else (values >= edge)
    released = np.where(high, supply, 0.0)
    rows = np.column_stack([values, supply, reference, released])
    text = "v-sweep supply reference released\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (folder / name).write_text(text + "\n")


def write_holds(folder, supply_edge=2.615, reference_edge=0.783, vdd=3.0, vref=1.2):
    write_hold(folder, "hold_supply.txt", "supply", supply_edge, vref, 3.6, 1.8, 0.004)
    write_hold(folder, "hold_reference.txt", "reference", reference_edge, vdd, 1.2, 0.4, 0.002)


def test_hold_reads_each_release_level(tmp_path):
    write_holds(tmp_path)
    figures = measure.measure_hold(tmp_path, 3.0, 1.2)
    assert figures["supply_v"] == pytest.approx(2.615, abs=0.004)
    assert figures["reference_v"] == pytest.approx(0.783, abs=0.002)


def test_hold_that_never_releases_reads_the_sentinel(tmp_path):
    write_holds(tmp_path, supply_edge=3.7, reference_edge=1.3)
    figures = measure.measure_hold(tmp_path, 3.0, 1.2)
    assert figures["supply_v"] == measure.NEVER_SET
    assert figures["reference_v"] == measure.NEVER_SET


def test_hold_released_below_its_sweep_fails(tmp_path):
    write_holds(tmp_path, supply_edge=1.5)
    with pytest.raises(measure.MeasureError):
        measure.measure_hold(tmp_path, 3.0, 1.2)


def test_hold_released_only_at_low_supply_fails(tmp_path):
    write_holds(tmp_path)
    write_hold(tmp_path, "hold_supply.txt", "supply", 2.615, 1.2, 3.6, 1.8, 0.004, released_high_below=True)
    with pytest.raises(measure.MeasureError):
        measure.measure_hold(tmp_path, 3.0, 1.2)


def test_hold_at_another_corner_value_fails(tmp_path):
    write_holds(tmp_path, vdd=3.3)
    with pytest.raises(measure.MeasureError):
        measure.measure_hold(tmp_path, 3.0, 1.2)
    write_holds(tmp_path, vref=0.6)
    with pytest.raises(measure.MeasureError):
        measure.measure_hold(tmp_path, 3.0, 1.2)


def test_hold_sweep_short_of_its_range_fails(tmp_path):
    write_holds(tmp_path)
    write_hold(tmp_path, "hold_supply.txt", "supply", 2.615, 1.2, 3.6, 2.4, 0.004)
    with pytest.raises(measure.MeasureError):
        measure.measure_hold(tmp_path, 3.0, 1.2)


def test_hold_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_hold(tmp_path, 3.0, 1.2)
    write_holds(tmp_path)
    (tmp_path / "hold_reference.txt").write_text("v-sweep supply reference released\n1.2 3.0 1.2\n1.1 3.0 x 3.0\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_hold(tmp_path, 3.0, 1.2)

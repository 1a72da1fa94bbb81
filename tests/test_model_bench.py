import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
import stimuli  # noqa: E402
from test_measure import synthetic_wave  # noqa: E402

OMEGA = 2 * math.pi * stimuli.RING_HZ


def ring(time, start, excursion):
    local = np.maximum(time - start, 0)
    return excursion / stimuli.PEAK_FACTOR * np.sin(OMEGA * local) * np.exp(-local / stimuli.RING_DECAY)


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{v:.10e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def gain_wave(path, ratios, tau):
    time = np.arange(0, 850e-9, 0.1e-9)
    rail = 3.3 + ring(time, model.GAIN_EVENTS[0], 0.5) + ring(time, model.GAIN_EVENTS[1], 1.0)
    att = np.full_like(time, 1.65)
    for (start, stop), ratio in zip(((0, model.GAIN_SELECT_AT), (model.GAIN_SELECT_AT, 1)), ratios):
        selected = (time >= start) & (time < stop)
        att[selected] += ratio * model.highpass(time[selected], rail[selected], tau)
    write_wave(path / "gain.txt", {"time": time, "v(rail)": rail, "v(att)": att, "v(vmid)": np.full_like(time, 1.65)})


def test_highpass_of_a_step_decays_with_its_time_constant():
    time = np.linspace(0, 400e-9, 4001)
    step = np.where(time > 0, 1.0, 0.0)
    step[0] = 0.0
    filtered = model.highpass(time, step, 80e-9)
    assert filtered[np.searchsorted(time, 80e-9)] == pytest.approx(math.exp(-1), rel=0.01)
    assert filtered[np.searchsorted(time, 160e-9)] == pytest.approx(math.exp(-2), rel=0.01)


def test_lowpass_of_a_step_rises_with_its_time_constant():
    time = np.linspace(0, 10e-9, 10001)
    step = np.ones_like(time)
    step[0] = 0.0
    filtered = model.lowpass(time, step, 2e-9)
    assert filtered[np.searchsorted(time, 2e-9)] == pytest.approx(1 - math.exp(-1), rel=0.01)


def test_attenuator_parameters_of_a_known_high_pass(tmp_path):
    gain_wave(tmp_path, (0.45, 0.24), 100e-9)
    figures = model.extract_attenuator(tmp_path)
    assert figures["highpass_tau"] == pytest.approx(100e-9, rel=0.02)
    assert figures["ratio_fine"] == pytest.approx(0.45, rel=0.005)
    assert figures["ratio_coarse"] == pytest.approx(0.24, rel=0.01)


def test_attenuator_parameters_follow_the_time_constant(tmp_path):
    gain_wave(tmp_path, (0.5, 0.25), 40e-9)
    figures = model.extract_attenuator(tmp_path)
    assert figures["highpass_tau"] == pytest.approx(40e-9, rel=0.02)
    assert figures["ratio_fine"] == pytest.approx(0.5, rel=0.005)


def test_attenuator_of_the_wrong_sign_fails(tmp_path):
    gain_wave(tmp_path, (-0.45, -0.24), 100e-9)
    with pytest.raises(model.BenchError):
        model.extract_attenuator(tmp_path)


def test_attenuator_without_a_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.extract_attenuator(tmp_path)


def test_attenuator_with_a_flat_rail_fails(tmp_path):
    time = np.arange(0, 850e-9, 0.1e-9)
    flat = np.full_like(time, 1.65)
    write_wave(tmp_path / "gain.txt", {"time": time, "v(rail)": flat + 1.65, "v(att)": flat, "v(vmid)": flat})
    with pytest.raises(model.BenchError):
        model.extract_attenuator(tmp_path)


def test_bit_parameters_of_known_sweeps(tmp_path):
    shutil.copy(CASES / "model_sweep.txt", tmp_path / "sweep.txt")
    shutil.copy(CASES / "model_filter.txt", tmp_path / "filter.txt")
    figures = model.extract_bits(tmp_path)
    for bit, (over, under) in enumerate(zip([0.06, 0.14, 0.22, 0.31], [0.05, 0.13, 0.21, 0.30])):
        assert figures[f"threshold_over{bit}"] == pytest.approx(over, abs=0.5e-3)
        assert figures[f"threshold_under{bit}"] == pytest.approx(under, abs=0.5e-3)
    for bit, (over, under) in enumerate(zip([1.0, 1.2, 1.4, 1.6], [1.1, 1.3, 1.5, 1.7])):
        assert figures[f"tau_over{bit}"] == pytest.approx(over * 1e-9, rel=0.02)
        assert figures[f"tau_under{bit}"] == pytest.approx(under * 1e-9, rel=0.02)


@pytest.mark.parametrize("sweep, filters", [("model_sweep_garbled.txt", "model_filter.txt"),
                                            ("model_sweep.txt", None), (None, "model_filter.txt")])
def test_bit_parameters_from_bad_files_fail(tmp_path, sweep, filters):
    if sweep:
        shutil.copy(CASES / sweep, tmp_path / "sweep.txt")
    if filters:
        shutil.copy(CASES / filters, tmp_path / "filter.txt")
    with pytest.raises(measure.MeasureError):
        model.extract_bits(tmp_path)


def test_switch_point_in_either_direction():
    sweep = np.linspace(-0.3, 0.3, 601)
    falling = 1.65 - 1.6 * np.tanh((sweep - 0.12) / 0.004)
    rising = 1.65 + 1.6 * np.tanh((sweep + 0.07) / 0.004)
    assert model.switch_point(sweep, falling) == pytest.approx(0.12, abs=0.2e-3)
    assert model.switch_point(sweep, rising) == pytest.approx(-0.07, abs=0.2e-3)


def test_switch_point_refuses_a_stuck_or_twice_switching_node():
    sweep = np.linspace(-0.3, 0.3, 601)
    with pytest.raises(model.BenchError):
        model.switch_point(sweep, 1.65 + 0.2 * np.tanh(sweep / 0.004))
    with pytest.raises(model.BenchError):
        model.switch_point(sweep, 1.65 + 1.6 * np.cos(sweep * 20))


def test_threshold_on_the_wrong_side_fails(tmp_path):
    shutil.copy(CASES / "model_filter.txt", tmp_path / "filter.txt")
    text = (CASES / "model_sweep.txt").read_text().splitlines()
    names = text[0].split()
    rows = np.array([[float(v) for v in line.split()] for line in text[1:]])
    column = names.index("v(xover2.trip)")
    rows[:, column] = rows[::-1, column]
    write_wave(tmp_path / "sweep.txt", {n: rows[:, i] for i, n in enumerate(names)})
    with pytest.raises(model.BenchError):
        model.extract_bits(tmp_path)


def delay_wave(path, over_ns, under_ns, threshold=0.05):
    time = np.arange(0, model.DELAY_STOP, 0.05e-9)
    step = time >= model.DELAY_STEP_AT
    local = np.maximum(time - model.DELAY_STEP_AT, 0)
    size = threshold + 0.08
    vmid = np.full_like(time, 1.65)
    over_f = vmid + size * (1 - np.exp(-local / 1.2e-9)) * step
    under_f = vmid - size * (1 - np.exp(-local / 1.2e-9)) * step
    crossing = -1.2e-9 * math.log(1 - threshold / size)
    columns = {"time": time, "v(vdda)": np.full_like(time, 3.3), "v(vmid)": vmid,
               "v(xover0.f)": over_f, "v(xunder0.f)": under_f}
    for name, delay in (("v(over0)", over_ns), ("v(under0)", under_ns)):
        rise = model.DELAY_STEP_AT + crossing + delay * 1e-9
        columns[name] = 3.3 * np.clip((time - rise) / 0.2e-9 + 0.5, 0, 1)
    write_wave(path / "delay.txt", columns)


def test_comparator_delay_of_each_polarity(tmp_path):
    delay_wave(tmp_path, 12.0, 9.0)
    delays = model.extract_delay(tmp_path, 0.05, 0.05)
    assert delays["over"] == pytest.approx(12.0e-9, abs=0.05e-9)
    assert delays["under"] == pytest.approx(9.0e-9, abs=0.05e-9)


def test_comparator_delay_of_an_output_that_never_rises_fails(tmp_path):
    delay_wave(tmp_path, 500.0, 9.0)
    with pytest.raises(model.BenchError):
        model.extract_delay(tmp_path, 0.05, 0.05)


def test_comparator_delay_without_a_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.extract_delay(tmp_path, 0.05, 0.05)


def test_grid_holds_the_trip_train_of_either_polarity():
    values = model.grid(1)
    assert values == model.grid(-1)
    assert np.allclose(np.diff(np.log(values)), math.log(stimuli.STEP))
    for slot in stimuli.bench("trip_fine_over").slots:
        assert values[model.grid_index(values, slot.excursion)] == pytest.approx(slot.excursion, rel=1e-9)
    with pytest.raises(model.BenchError):
        model.grid_index(values, 0.5 * math.sqrt(stimuli.STEP))


def test_windows_about_the_model_trips():
    values = model.grid(1)
    index = model.grid_index(values, 0.5)
    bit_windows = model.windows(values, [0.0, values[index], measure.NEVER_SET, values[-1]])
    assert bit_windows[0] is None and bit_windows[2] is None and bit_windows[3] is None
    assert list(bit_windows[1]) == list(range(index - model.WINDOW_BELOW, index + model.WINDOW_ABOVE + 1))


@pytest.mark.parametrize("polarity", [1, -1])
def test_windowed_train_holds_exactly_the_windows(polarity):
    values = model.grid(polarity)
    trips = nearest(values, (0.195, 0.48, 0.74, 0.77))
    bit_windows = model.windows(values, trips)
    slots, indices = model.window_slots(polarity, values, bit_windows)
    wanted = sorted({i for w in bit_windows for i in w})
    assert indices == wanted
    assert [polarity * s.excursion for s in slots] == pytest.approx([values[i] for i in wanted], rel=1e-9)
    assert all(not s.clear and s.kind == "ring" for s in slots)
    assert all(polarity * (b.excursion - a.excursion) > 0 for a, b in zip(slots, slots[1:]))


def test_windowed_train_needs_a_window():
    with pytest.raises(model.BenchError):
        model.window_slots(1, model.grid(1), [None] * 4)


def nearest(values, excursions):
    return [min(values, key=lambda v: abs(math.log(v / e))) for e in excursions]


def codes_for(indices, trips, values):
    return [tuple(int(values[i] >= t) for t in trips) for i in indices]


def test_window_trips_resolve_trips_inside_their_windows():
    values = model.grid(1)
    model_trips = nearest(values, (0.25, 0.5, 0.75, 1.0))
    bit_windows = model.windows(values, model_trips)
    _, indices = model.window_slots(1, values, bit_windows)
    transistor = [0.24, 0.54, 0.70, 1.0]
    excursions = [values[i] for i in indices]
    results = model.window_trips(excursions, codes_for(indices, transistor, values), indices, bit_windows)
    for (trip, reason), want in zip(results, transistor):
        assert reason == ""
        assert want <= trip < want * stimuli.STEP


def test_window_trips_report_every_kind_of_miss():
    values = model.grid(1)
    model_trips = nearest(values, (0.25, 0.5, 0.75, 1.0))
    bit_windows = model.windows(values, model_trips)
    _, indices = model.window_slots(1, values, bit_windows)
    excursions = [values[i] for i in indices]
    # bit 1 set by its window's first event, bit 2 below its window, bit 3 above it, bit 4 never
    transistor = [0.1, 0.26, 0.95, 5.0]
    results = model.window_trips(excursions, codes_for(indices, transistor, values), indices, bit_windows)
    assert all(trip is None for trip, _ in results)
    assert "first event of its window" in results[0][1]
    assert "below its window" in results[1][1]
    assert "above its window" in results[2][1]
    assert "never set" in results[3][1]


def test_window_trips_without_a_model_window_miss():
    values = model.grid(1)
    bit_windows = model.windows(values, [0.0] + nearest(values, (0.5, 0.75, 1.0)))
    _, indices = model.window_slots(1, values, bit_windows)
    excursions = [values[i] for i in indices]
    results = model.window_trips(excursions, codes_for(indices, [0.25, 0.5, 0.75, 1.0], values), indices, bit_windows)
    assert results[0][0] is None and "outside its train" in results[0][1]
    assert all(trip is not None for trip, _ in results[1:])


def test_window_trips_refuse_unequal_inputs():
    with pytest.raises(model.BenchError):
        model.window_trips([0.2, 0.3], [(0, 0, 0, 0)], [1, 2], [None] * 4)


def test_trip_error_in_percent_of_the_transistor_trip():
    assert model.trip_error(0.5, 0.4) == pytest.approx(25.0)
    assert model.trip_error(0.4, 0.5) == pytest.approx(20.0)
    assert model.trip_error(0.5, None) == model.MISS
    assert model.trip_error(None, 0.5) == model.MISS


def test_comparison_takes_the_worst_in_either_order():
    results = [(0.25, ""), (0.55, ""), (0.70, ""), (1.0, "")]
    model_trips = [0.26, 0.50, 0.72, 1.0]
    errors, misses = model.compare("over", model_trips, results)
    assert misses == []
    assert model.worst(errors) == pytest.approx(100 * 0.05 / 0.55)
    errors, _ = model.compare("over", model_trips[::-1], results[::-1])
    assert model.worst(errors) == pytest.approx(100 * 0.05 / 0.55)


def test_a_miss_is_never_a_pass():
    results = [(0.25, ""), (None, "set above its window, at 0.6 V"), (0.75, ""), (1.0, "")]
    errors, misses = model.compare("under", [0.25, 0.5, 0.75, 1.0], results)
    assert model.worst(errors) == model.MISS
    assert misses == ["miss: undershoot bit 2, set above its window, at 0.6 V"]


def test_comparison_refuses_unequal_or_empty_inputs():
    with pytest.raises(model.BenchError):
        model.compare("over", [0.25], [(0.25, ""), (0.5, "")])
    with pytest.raises(model.BenchError):
        model.worst([])


def test_event_codes_of_a_train_read_each_bit():
    bench = stimuli.bench("trip_fine_under")
    wave = synthetic_wave(bench, [9] * 4, [0.26, 0.52, 0.71, 1.05])
    excursions, codes = model.event_codes(bench, wave, -1)
    trips = measure.trip_points(excursions, codes)
    for trip, want in zip(trips, [0.26, 0.52, 0.71, 1.05]):
        assert want <= trip < want * stimuli.STEP * 1.01


def test_event_codes_of_a_run_that_stops_early_fail():
    bench = stimuli.bench("trip_fine_over")
    wave = synthetic_wave(bench, [0.26, 0.52, 0.71, 50.0], [9] * 4)
    cut = wave["time"] < bench.start(20)
    with pytest.raises(model.BenchError):
        model.event_codes(bench, {k: v[cut] for k, v in wave.items()}, 1)


def test_model_library_path_is_made_absolute(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "ledgewatch.osdi").write_text("")
    chip = tmp_path / "chip_model.sp"
    chip.write_text(".control\npre_osdi ../build/ledgewatch.osdi\n.endc\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    monkeypatch.setattr(model, "MODEL_CHIP", chip)
    assert f"pre_osdi {tmp_path / 'build' / 'ledgewatch.osdi'}" in model.model_chip_text()
    (tmp_path / "build" / "ledgewatch.osdi").unlink()
    with pytest.raises(model.BenchError):
        model.model_chip_text()


def test_a_failing_simulation_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nx1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model.BenchError):
        model.simulate(tmp_path, "broken", deck, ["never.txt"])


def test_bench_without_its_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(model.BenchError):
        model.main()


def test_delay_law_recovers_charge_and_fixed_delay():
    charge, fixed = model.delay_law(0.05, 0.2, 7e-9 + 0.457e-9 / 0.05, 7e-9 + 0.457e-9 / 0.2)
    assert charge == pytest.approx(0.457e-9, rel=1e-6)
    assert fixed == pytest.approx(7e-9, rel=1e-6)


def test_delay_law_rejects_swapped_or_flat_delays():
    with pytest.raises(model.BenchError):
        model.delay_law(0.2, 0.05, 9.3e-9, 16.1e-9)
    with pytest.raises(model.BenchError):
        model.delay_law(0.05, 0.2, 9.3e-9, 16.1e-9)
    with pytest.raises(model.BenchError):
        model.delay_law(0.05, 0.2, 4.9e-9, 5e-9)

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

OMEGA = 2 * math.pi * stimuli.RING_HZ


def ring(time, start, excursion):
    local = np.maximum(time - start, 0)
    return excursion / stimuli.PEAK_FACTOR * np.sin(OMEGA * local) * np.exp(-local / stimuli.RING_DECAY)


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{v:.10e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


OVER_COUPLINGS = (0.02, 0.03, 0.04, 0.05)
UNDER_COUPLINGS = (0.045, 0.035, 0.025, 0.015)


def gain_wave(path, ratios, tau, reset_coupling=0.0, couplings=(OVER_COUPLINGS, UNDER_COUPLINGS), reset=True):
    """The gain run's columns for an attenuator of the given ratios and high-pass, rst coupled into it by
    reset_coupling, and taps that follow att by the given couplings."""
    time = np.arange(0, model.GAIN_STOP, 0.1e-9)
    rail = 3.3 + sum(ring(time, start, excursion) for excursion, start in model.gain_events())
    released = (time >= model.GAIN_RELEASE) & (time < model.GAIN_RELEASE_END)
    level = np.where(released, 0.0, 3.3) if reset else np.full_like(time, 3.3)
    att = np.full_like(time, 1.65)
    for (start, stop), ratio in zip(((0, model.GAIN_SELECT_AT), (model.GAIN_SELECT_AT, 1)), ratios):
        selected = (time >= start) & (time < stop)
        drive = rail[selected] + reset_coupling * level[selected]
        att[selected] += ratio * model.highpass(time[selected], drive, tau)
    columns = {"time": time, "v(rail)": rail, "v(att)": att, "v(vmid)": np.full_like(time, 1.65), "v(reset)": level}
    for side, sign, values in (("o", 1, couplings[0]), ("u", -1, couplings[1])):
        for bit, coupling in enumerate(values):
            columns[f"v(th{side}{bit})"] = 1.65 + sign * 0.08 * (bit + 1) + coupling * (att - 1.65)
    write_wave(path / "gain.txt", columns)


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


def test_reset_coupling_of_a_known_kick(tmp_path):
    for coupling in (0.01, 0.02, -0.01):
        gain_wave(tmp_path, (0.45, 0.24), 100e-9, reset_coupling=coupling)
        assert model.extract_reset_coupling(tmp_path, 0.45, 100e-9) == pytest.approx(coupling, rel=0.02)


def test_reset_coupling_without_a_release_fails(tmp_path):
    gain_wave(tmp_path, (0.45, 0.24), 100e-9, reset_coupling=0.01, reset=False)
    with pytest.raises(model.BenchError):
        model.extract_reset_coupling(tmp_path, 0.45, 100e-9)


def test_reset_coupling_without_its_column_fails(tmp_path):
    gain_wave(tmp_path, (0.45, 0.24), 100e-9)
    wave = measure.load_wave(tmp_path / "gain.txt")
    del wave["v(reset)"]
    write_wave(tmp_path / "gain.txt", wave)
    with pytest.raises(measure.MeasureError):
        model.extract_reset_coupling(tmp_path, 0.45, 100e-9)
    shutil.copy(CASES / "model_gain_garbled.txt", tmp_path / "gain.txt")
    with pytest.raises(measure.MeasureError):
        model.extract_reset_coupling(tmp_path, 0.45, 100e-9)


def test_taps_couplings_of_known_taps(tmp_path):
    gain_wave(tmp_path, (0.45, 0.24), 100e-9, reset_coupling=0.01)
    figures = model.extract_coupling(tmp_path)
    for bit, (over, under) in enumerate(zip(OVER_COUPLINGS, UNDER_COUPLINGS)):
        assert figures[f"coupling_over{bit}"] == pytest.approx(over, rel=1e-3)
        assert figures[f"coupling_under{bit}"] == pytest.approx(under, rel=1e-3)


def test_tap_moving_against_att_fails(tmp_path):
    gain_wave(tmp_path, (0.45, 0.24), 100e-9, couplings=(OVER_COUPLINGS, (0.045, -0.035, 0.025, 0.015)))
    with pytest.raises(model.BenchError):
        model.extract_coupling(tmp_path)


def test_taps_couplings_from_bad_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.extract_coupling(tmp_path)
    gain_wave(tmp_path, (0.45, 0.24), 100e-9)
    wave = measure.load_wave(tmp_path / "gain.txt")
    del wave["v(thu2)"]
    write_wave(tmp_path / "gain.txt", wave)
    with pytest.raises(measure.MeasureError):
        model.extract_coupling(tmp_path)
    shutil.copy(CASES / "model_gain_garbled.txt", tmp_path / "gain.txt")
    with pytest.raises(measure.MeasureError):
        model.extract_coupling(tmp_path)


def test_first_lobe_ends_where_the_departure_returns():
    time = np.arange(0, 300e-9, 0.1e-9)
    for polarity in (1, -1):
        values = 1.65 + polarity * ring(time, 100e-9, 0.4)
        grid, departure = model.first_lobe(time, values, 100e-9, polarity)
        assert grid[0] == pytest.approx(100e-9) and grid[-1] == pytest.approx(125e-9, abs=0.2e-9)
        assert np.max(polarity * departure) == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(model.BenchError):
        model.first_lobe(time, 1.65 - ring(time, 100e-9, 0.4), 100e-9, 1)
    with pytest.raises(model.BenchError):
        model.first_lobe(time, np.full_like(time, 1.65), 100e-9, 1)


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


DECISIONS_NS = {"over0": 12.0, "over1": 13.0, "over2": 14.0, "over3": 15.0,
                "under0": 9.0, "under1": 10.0, "under2": 11.0, "under3": 16.0}
THRESHOLDS = {"over0": 0.05, "over1": 0.14, "over2": 0.22, "over3": 0.31,
              "under0": 0.05, "under1": 0.13, "under2": 0.21, "under3": 0.29}


def delay_wave(path, decisions_ns=DECISIONS_NS, output_ns=(2.8, 3.2), early=None):
    """A delay run in which every bit's filter rises toward 80 mV past its threshold with a 1.2 ns lag, its trip
    node switches the given time after the crossing (rising in obit, falling in ubit), and its output
    follows after its polarity's output delay."""
    time = np.arange(0, model.DELAY_STOP, 0.05e-9)
    local = np.maximum(time - model.DELAY_STEP_AT, 0)
    vmid = np.full_like(time, 1.65)
    columns = {"time": time, "v(vdda)": np.full_like(time, 3.3), "v(vmid)": vmid}
    for polarity, side, output in ((1, "over", output_ns[0]), (-1, "under", output_ns[1])):
        for bit in range(4):
            name = f"{side}{bit}"
            size = THRESHOLDS[name] + 0.08
            columns[f"v(x{name}.f)"] = vmid + polarity * size * (1 - np.exp(-local / 1.2e-9))
            crossing = model.DELAY_STEP_AT - 1.2e-9 * math.log(1 - THRESHOLDS[name] / size)
            decision = crossing + (early if name == "under2" and early else decisions_ns[name]) * 1e-9
            step = np.clip((time - decision) / 0.2e-9 + 0.5, 0, 1)
            columns[f"v(x{name}.trip)"] = 3.3 * (step if polarity > 0 else 1 - step)
            columns[f"v({name})"] = 3.3 * np.clip((time - decision - output * 1e-9) / 0.2e-9 + 0.5, 0, 1)
    write_wave(path / "delay.txt", columns)


def test_decision_and_output_delays_of_every_bit(tmp_path):
    delay_wave(tmp_path)
    delays = model.extract_delay(tmp_path, THRESHOLDS)
    for name, decision in DECISIONS_NS.items():
        assert delays[name][0] == pytest.approx(decision * 1e-9, abs=0.05e-9)
        assert delays[name][1] == pytest.approx((2.8e-9 if name.startswith("over") else 3.2e-9), abs=0.05e-9)


def test_trip_node_switching_before_the_crossing_fails(tmp_path):
    delay_wave(tmp_path, early=-1.0)
    with pytest.raises(model.BenchError):
        model.extract_delay(tmp_path, THRESHOLDS)


def test_output_that_never_rises_fails(tmp_path):
    delay_wave(tmp_path, output_ns=(2.8, 500.0))
    with pytest.raises(model.BenchError):
        model.extract_delay(tmp_path, THRESHOLDS)


def test_delays_from_bad_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.extract_delay(tmp_path, THRESHOLDS)
    delay_wave(tmp_path)
    wave = measure.load_wave(tmp_path / "delay.txt")
    del wave["v(xunder3.trip)"]
    write_wave(tmp_path / "delay.txt", wave)
    with pytest.raises(measure.MeasureError):
        model.extract_delay(tmp_path, THRESHOLDS)
    shutil.copy(CASES / "model_gain_garbled.txt", tmp_path / "delay.txt")
    with pytest.raises(measure.MeasureError):
        model.extract_delay(tmp_path, THRESHOLDS)


def test_passing_in_either_direction():
    time = np.linspace(0, 10e-9, 101)
    assert model.passing(time, time - 4.05e-9, 1e-9) == pytest.approx(4.05e-9)
    assert model.passing(time, 6.05e-9 - time, 1e-9) == pytest.approx(6.05e-9)
    with pytest.raises(model.BenchError):
        model.passing(time, time - 4.05e-9, 5e-9)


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


def law_delays(overdrives, charge, gain_time, tau):
    return [tau + charge / v + math.sqrt(2 * charge * gain_time / v) for v in overdrives]


def test_comparator_law_recovers_charge_and_gain_time():
    overdrives = (0.02, 0.04, 0.08)
    delays = law_delays(overdrives, 0.2e-9, 8e-9, 1.2e-9)
    charge, gain_time = model.comparator_law(overdrives, delays, 1.2e-9)
    assert charge == pytest.approx(0.2e-9, rel=1e-6)
    assert gain_time == pytest.approx(8e-9, rel=1e-6)
    assert model.comparator_law(overdrives[::-1], delays[::-1], 1.2e-9) == pytest.approx((charge, gain_time))


def test_comparator_law_fits_each_bit_on_its_own():
    overdrives = (0.02, 0.04, 0.08)
    fast = model.comparator_law(overdrives, law_delays(overdrives, 0.2e-9, 8e-9, 1.2e-9), 1.2e-9)
    slow = model.comparator_law(overdrives, law_delays(overdrives, 0.4e-9, 16e-9, 1.2e-9), 1.2e-9)
    assert fast == pytest.approx((0.2e-9, 8e-9))
    assert slow == pytest.approx((0.4e-9, 16e-9))


def test_comparator_law_is_a_least_squares_fit():
    overdrives = (0.02, 0.04, 0.08)
    delays = law_delays(overdrives, 0.2e-9, 8e-9, 1.2e-9)
    delays[1] += 0.2e-9
    charge, gain_time = model.comparator_law(overdrives, delays, 1.2e-9)
    assert charge == pytest.approx(0.2e-9, rel=0.1)
    assert gain_time == pytest.approx(8e-9, rel=0.2)
    assert (charge, gain_time) != pytest.approx((0.2e-9, 8e-9), rel=1e-3)


@pytest.mark.parametrize("overdrives, delays, tau", [
    ((0.02, 0.04, 0.08), (13e-9, 18e-9, 27e-9), 1e-9),
    ((0.02, 0.04, 0.08), (27e-9, 27e-9, 13e-9), 1e-9),
    ((0.02, 0.04, 0.08), (27e-9, 18e-9, 13e-9), 20e-9),
    ((0.02, 0.04, 0.08), tuple(1e-9 + 0.4e-9 / v - 0.6e-9 / math.sqrt(v) for v in (0.02, 0.04, 0.08)), 1e-9),
    ((0.02,), (27e-9,), 1e-9),
    ((0.02, 0.04), (27e-9, 18e-9, 13e-9), 1e-9),
    ((0.0, 0.04, 0.08), (27e-9, 18e-9, 13e-9), 1e-9),
])
def test_comparator_law_refuses_rising_flat_short_or_unequal_delays(overdrives, delays, tau):
    with pytest.raises(model.BenchError):
        model.comparator_law(overdrives, delays, tau)


def control_wave(path, sensed=8.4e-6, release=20.2e-6, blocked=30.05e-6, unblocked=31.0e-6, stop=model.CONTROL_STOP):
    time = np.arange(0, stop + 1e-9, 10e-9)
    vdda = 3.3 * np.minimum(time / model.RAMP, 1)

    def logic(rise, fall):
        return np.where((time >= rise) & (time < fall), vdda, 0.0)

    edge = model.RANGE_EDGE_AT
    columns = {"time": time, "v(vdda)": vdda, "v(range)": np.where(time >= edge, vdda, 0.0),
               "v(rst)": logic(0, release), "v(blk)": logic(blocked, unblocked),
               "v(xctrl.high)": logic(sensed, 1)}
    write_wave(path / "control.txt", columns)


def test_control_parameters_of_a_known_ramp(tmp_path):
    control_wave(tmp_path)
    parameters, release_vdda = model.extract_control(tmp_path)
    assert parameters["hold_level"] == pytest.approx(3.3 * 0.84, abs=0.01)
    assert parameters["hold_delay"] == pytest.approx(11.8e-6, abs=0.02e-6)
    assert parameters["block_time"] == pytest.approx(1.0e-6, abs=0.02e-6)
    assert release_vdda == pytest.approx(3.3)


def test_control_parameters_follow_the_edges(tmp_path):
    control_wave(tmp_path, sensed=9e-6, release=15e-6, blocked=30.01e-6, unblocked=30.5e-6)
    parameters, _ = model.extract_control(tmp_path)
    assert parameters["hold_level"] == pytest.approx(3.3 * 0.9, abs=0.01)
    assert parameters["hold_delay"] == pytest.approx(6e-6, abs=0.02e-6)
    assert parameters["block_time"] == pytest.approx(0.5e-6, abs=0.02e-6)


@pytest.mark.parametrize("edges", [{"release": 31e-6}, {"release": 40e-6}, {"sensed": 25e-6},
                                   {"unblocked": 40e-6}, {"blocked": 29e-6, "unblocked": 29.5e-6},
                                   {"stop": 32e-6}])
def test_control_run_without_its_edges_fails(tmp_path, edges):
    control_wave(tmp_path, **edges)
    with pytest.raises(model.BenchError):
        model.extract_control(tmp_path)


def test_control_run_from_a_bad_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.extract_control(tmp_path)
    shutil.copy(CASES / "model_control_garbled.txt", tmp_path / "control.txt")
    with pytest.raises(measure.MeasureError):
        model.extract_control(tmp_path)


def test_parameter_figures_carry_their_units():
    assert model.parameter_figure("comparator_charge_under", 0.37e-9) == ("comparator_charge_under_vns",
                                                                          pytest.approx(0.37))
    assert model.parameter_figure("output_delay_over", 2.8e-9) == ("output_delay_over_ns", pytest.approx(2.8))
    assert model.parameter_figure("gain_time_under2", 36e-9) == ("gain_time_under2_ns", pytest.approx(36))
    assert model.parameter_figure("coupling_over3", 0.041) == ("coupling_over3", pytest.approx(0.041))
    assert model.parameter_figure("reset_coupling", 0.0099) == ("reset_coupling", pytest.approx(0.0099))
    assert model.parameter_figure("highpass_tau", 107e-9) == ("highpass_tau_ns", pytest.approx(107))
    assert model.parameter_figure("tau_under3", 1.2e-9) == ("tau_under3_ns", pytest.approx(1.2))
    assert model.parameter_figure("threshold_over0", 0.055) == ("threshold_over0_v", pytest.approx(0.055))
    assert model.parameter_figure("block_time", 0.99e-6) == ("block_time_us", pytest.approx(0.99))
    assert model.parameter_figure("hold_delay", 11.8e-6) == ("hold_delay_us", pytest.approx(11.8))
    assert model.parameter_figure("hold_level", 2.78) == ("hold_level_v", pytest.approx(2.78))
    assert model.parameter_figure("ratio_fine", 0.455) == ("ratio_fine", pytest.approx(0.455))
    with pytest.raises(model.BenchError):
        model.parameter_figure("gain", 1.0)


def test_model_search_steps_half_a_percent_over_each_window():
    for polarity in (1, -1):
        search = model.model_search(polarity)
        assert search.polarity == polarity and not search.coarse
        assert search.max_step == model.MODEL_MAX_STEP
        for values, (low, high) in zip(search.grids, stimuli.trip_windows(polarity, False)):
            assert np.allclose(np.diff(np.log(values)), math.log(1.005))
            assert values[0] < low <= values[1] and values[-2] <= high < values[-1]


def test_agreement_limit_from_the_limits():
    assert model.agreement_limit(CASES / "model_limits.toml") == pytest.approx(0.12)
    assert 0 < model.agreement_limit() < 1
    with pytest.raises(model.BenchError):
        model.agreement_limit(CASES / "model_limits_without_row.toml")


def test_transistor_window_holds_every_bracket_that_can_pass():
    values = stimuli.grid(0.1875, 0.3125)
    window = model.transistor_window(values, 0.25, 0.10)
    assert window[0] >= 0.25 / 1.1 > window[0] / stimuli.GRID_STEP
    assert window[-1] <= 0.25 / 0.9 < window[-1] * stimuli.GRID_STEP
    assert window == values[values.index(window[0]):values.index(window[-1]) + 1]
    narrow = model.transistor_window(values, 0.25, 0.05)
    assert narrow[0] >= 0.25 / 1.05 and narrow[-1] <= 0.25 / 0.95 and len(narrow) < len(window)


def test_transistor_window_of_a_model_trip_beyond_the_grid():
    values = stimuli.grid(0.1875, 0.3125)
    assert model.transistor_window(values, measure.NEVER_SET, 0.1) == values[-2:]
    assert model.transistor_window(values, 0.05, 0.1) == values[:2]


def test_transistor_search_holds_windows_of_the_specification_grid():
    trips = [0.23, 0.46, 0.68, 0.90]
    search = model.transistor_search(-1, trips, 0.1)
    assert search.polarity == -1 and not search.coarse
    for values, trip, (low, high) in zip(search.grids, trips, stimuli.trip_windows(-1, False)):
        assert values == model.transistor_window(stimuli.grid(low, high), trip, 0.1)
    with pytest.raises(model.BenchError):
        model.transistor_search(1, trips[:3], 0.1)


def events_of(setting, trips):
    """Events of a search that visits each (bit, index, excursion) in setting, with codes from trips."""
    return [measure.Event(n, bit, index, excursion, excursion * 1.001,
                          tuple(int(excursion >= t) for t in trips))
            for n, (bit, index, excursion) in enumerate(setting)]


def test_model_trips_from_search_events():
    search = stimuli.Search("model_over", 1, False, [[0.20, 0.21, 0.22, 0.23], [0.4, 0.5], [0.6, 0.7], [0.8, 0.9]])
    trips = [0.215, 0.35, 0.95, 0.85]
    events = events_of([(1, 2, 0.22), (1, 1, 0.21), (2, 0, 0.4), (3, 1, 0.7), (4, 1, 0.9), (4, 0, 0.8)], trips)
    found = model.model_trips(events, search)
    assert found[0] == (pytest.approx(0.22 * 1.001), True)
    assert found[1] == (pytest.approx(0.4 * 1.001), False)
    assert found[2] == (measure.NEVER_SET, False)
    assert found[3] == (pytest.approx(0.9 * 1.001), True)


def test_judge_takes_the_worse_end_of_the_bracket_in_either_direction():
    events = events_of([(1, 2, 0.26), (1, 1, 0.25)], [0.255, 9, 9, 9])
    error, setting, below, reason = model.judge(0.2510, True, events, 1, 4)
    assert reason == "" and setting == pytest.approx(0.26026) and below == pytest.approx(0.25025)
    assert error == pytest.approx(100 * (0.26026 - 0.2510) / 0.26026)
    error, _, _, _ = model.judge(0.2700, True, events, 1, 4)
    assert error == pytest.approx(100 * (0.2700 - 0.25025) / 0.25025)


def test_judge_passes_only_inside_the_window():
    events = events_of([(1, 1, 0.21), (1, 0, 0.20)], [0.19, 9, 9, 9])
    error, setting, _, reason = model.judge(0.21, True, events, 1, 4)
    assert error == model.MISS and "lowest event of its window" in reason
    events = events_of([(1, 1, 0.21), (1, 2, 0.22), (1, 3, 0.23)], [0.30, 9, 9, 9])
    error, _, below, reason = model.judge(0.23, True, events, 1, 4)
    assert error == model.MISS and "highest event of its window" in reason and below == pytest.approx(0.23023)
    events = events_of([(1, 2, 0.22), (1, 1, 0.21)], [0.215, 9, 9, 9])
    error, _, _, reason = model.judge(0.215, False, events, 1, 4)
    assert error == model.MISS and "outside its grid" in reason


def test_judge_of_an_undecided_bracket_fails():
    events = events_of([(1, 3, 0.23), (1, 0, 0.20)], [0.215, 9, 9, 9])
    with pytest.raises(measure.MeasureError):
        model.judge(0.215, True, events, 1, 4)


def test_worst_error_in_either_order():
    assert model.worst([1.5, 7.2, 3.0]) == 7.2
    assert model.worst([3.0, 7.2, 1.5][::-1]) == 7.2
    assert model.worst([2.0, model.MISS]) == model.MISS
    with pytest.raises(model.BenchError):
        model.worst([])


def test_model_deck_sets_the_parameters_after_the_chip(tmp_path):
    text = model.model_deck(tmp_path / "header.sp", tmp_path / "search.sp", tmp_path / "chip_model.sp",
                            {"comparator_charge_over": 0.3e-9, "comparator_charge_under": 0.6e-9})
    lines = text.splitlines()
    chip = lines.index(f".include {tmp_path / 'chip_model.sp'}")
    assert lines.index(".param model_comparator_charge_over=3e-10") > chip
    assert lines.index(".param model_comparator_charge_under=6e-10") > chip


def model_control_deck(folder, parameters):
    lines = ["model power-on hold and block time", ".param vdd=3.3 vrail=3.3 vref=1.2",
             ".param first_slot=1 slot_period=1",
             "vamplitude amplitude 0 0", "vspike spike 0 0", "vripple ripple 0 0",
             "vclearsource clearsource 0 0", "vramp ramp 0 pwl(0 0 10u 1)",
             "vrangesource rangesource 0 pwl(0 0 20u 0 20.001u 3.3)", model.model_chip_text()]
    lines += [f".param model_{name}={value:g}" for name, value in parameters.items()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 1n 24u 0 10n",
              "wrdata control.txt v(vdda) v(xchip.rst) v(xchip.blk)", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    model.simulate(folder, "deck", (folder / "deck.sp").read_text(), ["control.txt"])
    wave = measure.load_wave(folder / "control.txt")
    half = wave["v(vdda)"] / 2
    release = model.last_crossing(wave["time"], wave["v(xchip.rst)"] - half, 20e-6, rising=False)
    unblocked = model.last_crossing(wave["time"], wave["v(xchip.blk)"] - half, 24e-6, rising=False)
    return release, unblocked


@pytest.mark.parametrize("level, delay, block", [(2.5, 5e-6, 0.8e-6), (3.0, 2e-6, 1.6e-6)])
def test_model_releases_reset_after_the_hold_delay_and_blocks_for_the_block_time(tmp_path, level, delay, block):
    release, unblocked = model_control_deck(tmp_path, {"hold_level": level, "hold_delay": delay, "block_time": block})
    assert release == pytest.approx(10e-6 * level / 3.3 + delay, abs=0.02e-6)
    assert unblocked == pytest.approx(20e-6 + block, abs=0.01e-6)


STEP_AT = 200e-9


def model_step_deck(folder, polarity, parameters):
    """The model with att at vmid plus a step of the given polarity at STEP_AT, through a unit divider with no
    high-pass, and the time at which bit 1 of that polarity sets, or None."""
    side = model.SIDE[polarity]
    size = parameters[f"threshold_{side}0"] + parameters.pop("overdrive")
    lines = ["model step", ".param vdd=3.3 vrail=3.3 vref=1.2", ".param first_slot=1 slot_period=1",
             "vamplitude amplitude 0 0", f"vspike spike 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 0.1e-9:g} {polarity * size:g})",
             "vripple ripple 0 0", "vclearsource clearsource 0 pwl(0 3.3 50n 3.3 51n 0)", "vramp ramp 0 1",
             "vrangesource rangesource 0 0", model.model_chip_text()]
    fixed = {"ratio_fine": 1, "highpass_tau": 1, "reset_coupling": 0, "hold_delay": 10e-9}
    lines += [f".param model_{name}={value:g}" for name, value in {**fixed, **parameters}.items()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.1n {STEP_AT + 150e-9:g} 0 0.1n",
              f"wrdata step.txt v(vdda) v({side}0)", ".endc", ".end"]
    model.simulate(folder, "deck", "\n".join(lines) + "\n", ["step.txt"])
    wave = measure.load_wave(folder / "step.txt")
    try:
        return model.rise_time(wave["time"], wave[f"v({side}0)"] - wave["v(vdda)"] / 2, 0.0, STEP_AT)
    except model.BenchError:
        return None


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("charge, gain_time", [(0.2e-9, 10e-9), (0.4e-9, 10e-9), (0.2e-9, 20e-9)])
def test_model_sets_a_bit_after_the_comparator_law(tmp_path, polarity, charge, gain_time):
    side = model.SIDE[polarity]
    tau, threshold, overdrive = 1.2e-9, 0.05, 0.04
    parameters = {f"tau_{side}0": tau, f"threshold_{side}0": threshold, f"coupling_{side}0": 0,
                  f"comparator_charge_{side}0": charge, f"gain_time_{side}0": gain_time,
                  f"output_delay_{side}": 3e-9, "overdrive": overdrive}
    crossing = STEP_AT - tau * math.log(1 - threshold / (threshold + overdrive))
    expected = crossing + tau + charge / overdrive + math.sqrt(2 * charge * gain_time / overdrive) + 3e-9
    assert model_step_deck(tmp_path, polarity, parameters) == pytest.approx(expected, abs=0.25e-9)


@pytest.mark.parametrize("polarity", [1, -1])
def test_model_taps_follow_att_and_raise_the_trip(tmp_path, polarity):
    side = model.SIDE[polarity]
    parameters = {f"threshold_{side}0": 0.05, f"comparator_charge_{side}0": 0.2e-9, f"gain_time_{side}0": 10e-9,
                  "overdrive": 0.02}
    assert model_step_deck(tmp_path / "still", polarity, {**parameters, f"coupling_{side}0": 0}) is not None
    assert model_step_deck(tmp_path / "coupled", polarity, {**parameters, f"coupling_{side}0": 0.4}) is None

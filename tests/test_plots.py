import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
import stimuli  # noqa: E402


def test_events_known_answer():
    excursions, codes = plots.read_events(CASES / "plots_post.log")
    assert excursions == [0.182, 0.25, 0.51, 0.76, 1.04]
    assert codes[1] == (1, 0, 0, 0)
    assert codes[3] == (1, 1, 1, 0)
    assert [sum(code) for code in codes] == [0, 1, 2, 3, 4]


@pytest.mark.parametrize("name", ["plots_post_garbled.log", "plots_post_skipped.log", "plots_values.csv",
                                  "no_such_post.log"])
def test_events_refuse_bad_input(name):
    with pytest.raises(plots.PlotError):
        plots.read_events(CASES / name)


def test_record_sorted_by_frequency():
    record = plots.read_record(CASES / "plots_frequency.csv")
    frequencies, trips = record[("fine", "over", 1)]
    assert list(frequencies) == [5, 20, 40]
    assert list(trips) == [0.251, 0.255, 0.262]
    assert list(record[("fine", "over", 4)][1]) == [1.001, 1.02, 1.05]
    frequencies, trips = record[("coarse", "under", 4)]
    assert list(frequencies) == [10, 20]
    assert list(trips) == [9.99, 2.04]
    assert len(record) == 8 and ("fine", "under", 1) not in record


def test_record_missing_names_its_target():
    with pytest.raises(plots.PlotError, match="record-frequency"):
        plots.read_record(CASES / "no_such_frequency.csv")


@pytest.mark.parametrize("name", ["plots_frequency_garbled.csv", "plots_frequency_columns.csv"])
def test_record_refuses_bad_input(name):
    with pytest.raises(plots.PlotError):
        plots.read_record(CASES / name)


def test_characteristics_known_answer():
    rows = plots.read_values(CASES / "plots_values.csv")
    for order in (rows, rows[::-1]):
        table = plots.characteristics(order)
        least, typical, greatest, unit, netlist = table["fine_over_1"]
        assert (least, greatest, unit, netlist) == (0.20, 0.30, "V", "schematic")
        assert typical == pytest.approx(0.25)
        assert table["latency"][:3] == (4.0, 5.0, 6.0)
        assert table["att_overstress"][4] == "layout"


def test_characteristics_without_typical():
    rows = [("loss", "slow", 0, 2.0, "%", "layout"), ("loss", "fast", 0, 1.0, "%", "layout")]
    assert plots.characteristics(rows)["loss"][:3] == (1.0, None, 2.0)


@pytest.mark.parametrize("name", ["plots_values_garbled.csv", "plots_frequency.csv", "no_such_values.csv"])
def test_values_refuse_bad_input(name):
    with pytest.raises(plots.PlotError):
        plots.read_values(CASES / name)


def test_sample_folders_in_corner_order(tmp_path):
    for name in ("fast_sample_2", "slow_sample_1", "tt_sample_2", "tt_sample_1", "fast_sample_1"):
        (tmp_path / name).mkdir()
    keys = list(plots.sample_folders(tmp_path))
    assert keys == [("tt", 1), ("tt", 2), ("slow", 1), ("fast", 1), ("fast", 2)]


def test_sample_folders_refuse_an_empty_bench(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.sample_folders(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.sample_folders(tmp_path / "missing")


def test_trip_windows_from_the_limits():
    windows = plots.trip_windows()
    assert windows[("fine", "over", 1)] == (0.1875, 0.3125)
    assert windows[("coarse", "under", 4)] == (1.6, 2.4)
    assert len(windows) == 16


def test_latched_slot_is_the_fine_overshoot_of_bit_four():
    index, slot = plots.latched_slot(stimuli.bench("latency"))
    assert slot.excursion == pytest.approx(1.3)
    assert not slot.coarse and slot.bit == 4


def test_event_plot_fails_without_a_run(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.plot_event(tmp_path, tmp_path / "event.png")


def test_release_known_answer():
    assert plots.read_release(CASES / "plots_powerup.log") == (18.07, 2.999)


@pytest.mark.parametrize("name", ["plots_powerup_garbled.log", "plots_post.log", "no_such_powerup.log"])
def test_release_refuses_bad_input(name):
    with pytest.raises(plots.PlotError):
        plots.read_release(CASES / name)


def test_pulse_widths_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    values = np.where((time > 1e-6) & (time < 2e-6), 3.3, 0.0) + np.where((time > 5e-6) & (time < 8e-6), 3.3, 0.0)
    widths = plots.pulse_widths(time, values, 1.65)
    assert widths == pytest.approx([1e-6, 3e-6], abs=2e-9)


def test_pulse_widths_skip_an_open_pulse_and_refuse_none():
    time = np.linspace(0, 10e-6, 10001)
    values = np.where(time < 1e-6, 3.3, 0.0) + np.where((time > 4e-6) & (time < 6e-6), 3.3, 0.0) \
        + np.where(time > 9e-6, 3.3, 0.0)
    assert plots.pulse_widths(time, values, 1.65) == pytest.approx([2e-6], abs=2e-9)
    with pytest.raises(plots.PlotError):
        plots.pulse_widths(time, np.where(time > 9e-6, 3.3, 0.0), 1.65)


def fake_trains(spec, broken=None):
    for bench in plots.TRAINS.values():
        for corner in ("tt_sample_1", "slow_sample_1"):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            source = "plots_post_garbled.log" if (bench, corner) == broken else "plots_post.log"
            (folder / "post.log").write_text((CASES / source).read_text())


def test_transfer_plot(tmp_path):
    fake_trains(tmp_path)
    plots.plot_transfer(tmp_path, tmp_path / "transfer.png")
    assert (tmp_path / "transfer.png").stat().st_size > 10000


def test_transfer_plot_names_a_broken_run(tmp_path):
    fake_trains(tmp_path, broken=("trip_coarse_under", "slow_sample_1"))
    with pytest.raises(plots.PlotError, match="lacks 1 runs"):
        plots.plot_transfer(tmp_path, tmp_path / "transfer.png")
    assert (tmp_path / "transfer.png").is_file()


def test_frequency_plot(tmp_path, capsys):
    plots.plot_frequency(CASES / "plots_frequency.csv", tmp_path / "frequency.png")
    assert (tmp_path / "frequency.png").stat().st_size > 10000
    assert "1 points never set" in capsys.readouterr().out


def table_rows(text):
    """Rows of a generated list-table as lists of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return {row[0]: row[1:] for row in rows}


def test_characteristics_table_known_answer():
    rows = table_rows(plots.characteristics_table(CASES / "plots_run"))
    assert rows["Trip point of OVER[0], fine range"] == ["0.2", "0.25", "0.3", "0.1875 to 0.3125", "V",
                                                         "whole circuit"]
    assert rows["Trip point of OVER[1], fine range"] == ["not measured", "", "", "0.4 to 0.6, stretch 0.45 to 0.55",
                                                         "V", "whole circuit"]
    assert rows[plots.PARAMETERS["latency"]][:4] == ["4", "5", "6", "-30 to 30"]
    assert rows[plots.PARAMETERS["att_overstress"]] == ["2.97", "3.25", "3.5", "at most 3.6", "V", "att extracted"]
    assert rows[plots.PARAMETERS["obit_filter_loss"]][:3] == ["0.64", "0.64", "1.09"]
    assert rows[plots.PARAMETERS["release"]][:4] == ["18", "18", "22", ""]
    assert rows[plots.PARAMETERS["release_vdda"]][:3] == ["2.999", "3.299", "3.299"]
    assert rows[plots.PARAMETERS["range_hold"]][:4] == ["0.8", "1.25", "1.5", "at least 0.4"]
    assert not any("_tight" in name or "function_tt" in name for name in rows)


def test_characteristics_table_fails_without_a_configuration(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.characteristics_table(tmp_path)


def spread_rows(values, corner="fast"):
    return [(f"fine_under_{bit}", corner, sample, value * bit, "V", "schematic")
            for bit in range(1, 5) for sample, value in enumerate(values, start=1)]


def test_spread_gives_mean_sigma_and_margin():
    rows = spread_rows([0.2, 0.22, 0.24]) + spread_rows([0.5, 0.9], corner="tt")
    bits, margin = plots.spread(rows, "fast")
    mean, sigma, count = bits[1]
    assert (mean, count) == (pytest.approx(0.22), 3)
    assert sigma == pytest.approx(0.02)
    assert bits[2][0] == pytest.approx(0.44) and bits[2][1] == pytest.approx(0.04)
    assert margin == pytest.approx((0.22 - 0.1875) / 0.02)


def test_spread_needs_samples_and_set_bits():
    with pytest.raises(plots.PlotError):
        plots.spread(spread_rows([0.2]), "fast")
    with pytest.raises(plots.PlotError):
        plots.spread(spread_rows([0.2, 0.22]), "slow")
    with pytest.raises(plots.PlotError):
        plots.spread(spread_rows([0.2, 9.99]), "fast")


def test_search_event_lines_are_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("event 0 bit 1 index 11 excursion 0.2520 code 1000\n"
                    "event 1 bit 1 index 10 excursion 0.2447 code 0000\nbit1_v = 0.252\n")
    excursions, codes = plots.read_events(path)
    assert excursions == [0.252, 0.2447] and codes == [(1, 0, 0, 0), (0, 0, 0, 0)]
    path.write_text("event 0 bit 7 index 11 excursion 0.2520 code 1000\n")
    with pytest.raises(plots.PlotError):
        plots.read_events(path)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import waves  # noqa: E402


def test_resting_figures(tmp_path):
    figures = measure.run("overstress", waves.overstress_folder(tmp_path))
    assert figures["vmax_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["vmax_any_v"] == pytest.approx(1.7, abs=1e-6)


def test_a_device_off_the_stressed_nets_counts_only_in_the_whole_macro(tmp_path, capsys):
    folder = waves.overstress_folder(tmp_path, bumps=[("v(xchip.xover0.other)", 3.9, 2.0e-6)])
    figures = measure.run("overstress", folder)
    assert figures["vmax_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["vmax_any_v"] == pytest.approx(3.9, abs=1e-6)
    assert "macro; the largest stress is on xchip.xover0.xm3" in capsys.readouterr().out


@pytest.mark.parametrize("first, second, worst, where", [
    (("v(xchip.xover0.other)", 3.9, 1.0e-6), ("v(vdda)", 4.2, 3.0e-6), 3.9, "xchip.xover0.xm3"),
    (("v(xchip.xover0.other)", 3.7, 1.0e-6), ("v(xchip.xover0.f)", -0.3, 3.0e-6), 3.7, "xchip.xover0.xm3"),
    (("v(xchip.xover0.other)", 3.5, 1.0e-6), ("v(xchip.xover0.f)", -0.3, 3.0e-6), 3.6, "xchip.xover0.xm2"),
])
def test_the_worst_device_wins_in_either_order(tmp_path, capsys, first, second, worst, where):
    for bumps in ([first, second], [second, first]):
        figures = measure.run("overstress", waves.overstress_folder(tmp_path, bumps=bumps))
        assert figures["vmax_any_v"] == pytest.approx(worst, abs=1e-6)
        assert f"macro; the largest stress is on {where}\n" in capsys.readouterr().out


def test_a_latch_node_below_ground_counts(tmp_path):
    folder = waves.overstress_folder(tmp_path, bumps=[("v(xchip.xover0.mid)", -0.32, 2.0e-6), ("v(att)", 3.6, 2.0e-6)])
    assert measure.run("overstress", folder)["vmax_any_v"] == pytest.approx(3.92, abs=1e-6)


def test_a_missing_node_of_any_device_fails(tmp_path):
    waves.overstress_folder(tmp_path, drop=("v(xchip.xover0.other)",))
    with pytest.raises(measure.MeasureError):
        measure.run("overstress", tmp_path)


@pytest.mark.parametrize("name", sorted(waves.STRESS_RUNS))
@pytest.mark.parametrize("scale", [0.5, -1.0, 1.2])
def test_events_of_the_wrong_size_or_sign_fail(tmp_path, name, scale):
    waves.STRESS_RUNS[name][0](tmp_path, scale=scale)
    with pytest.raises(measure.MeasureError):
        measure.run(name, tmp_path)


@pytest.mark.parametrize("name", sorted(waves.STRESS_RUNS))
def test_a_garbled_netlist_fails(tmp_path, name):
    build, netlist = waves.STRESS_RUNS[name]
    build(tmp_path)
    text = (tmp_path / netlist).read_text()
    (tmp_path / netlist).write_text(text.replace(".ends", "", 1))
    with pytest.raises(measure.MeasureError):
        measure.run(name, tmp_path)


@pytest.mark.parametrize("name", sorted(waves.STRESS_RUNS))
def test_missing_files_fail(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", name]) == 1
    waves.STRESS_RUNS[name][0](tmp_path)
    (tmp_path / "stress.txt").unlink()
    assert measure.main(["measure.py", name]) == 1

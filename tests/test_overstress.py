import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
RESTING = {"v(att)": 1.6, "v(vdda)": 3.3, "v(xchip.xover0.mid)": 0.4, "v(xchip.xover0.f)": 1.6,
           "v(xchip.xover0.other)": 0.7}


def overstress_folder(folder, scale=1.0, bumps=(), drop=()):
    """A run folder with the small chip of stress_netlist.sp and the overstress bench's wave."""
    shutil.copy(CASES / "stress_netlist.sp", folder / "run.sp")
    return waves.write_stress(folder, RESTING, scale, bumps, drop)


def test_resting_figures(tmp_path):
    figures = measure.run("overstress", overstress_folder(tmp_path))
    assert figures["vmax_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["vmax_any_v"] == pytest.approx(1.7, abs=1e-6)


def test_a_device_off_the_stressed_nets_counts_only_in_the_whole_macro(tmp_path, capsys):
    folder = overstress_folder(tmp_path, bumps=[("v(xchip.xover0.other)", 3.9, 2.0e-6)])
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
        figures = measure.run("overstress", overstress_folder(tmp_path, bumps=bumps))
        assert figures["vmax_any_v"] == pytest.approx(worst, abs=1e-6)
        assert f"macro; the largest stress is on {where}\n" in capsys.readouterr().out


def test_a_latch_node_below_ground_counts(tmp_path):
    folder = overstress_folder(tmp_path, bumps=[("v(xchip.xover0.mid)", -0.32, 2.0e-6), ("v(att)", 3.6, 2.0e-6)])
    assert measure.run("overstress", folder)["vmax_any_v"] == pytest.approx(3.92, abs=1e-6)


def test_a_missing_node_of_any_device_fails(tmp_path):
    overstress_folder(tmp_path, drop=("v(xchip.xover0.other)",))
    with pytest.raises(measure.MeasureError):
        measure.run("overstress", tmp_path)


@pytest.mark.parametrize("scale", [0.5, -1.0, 1.2])
def test_events_of_the_wrong_size_or_sign_fail(tmp_path, scale):
    overstress_folder(tmp_path, scale=scale)
    with pytest.raises(measure.MeasureError):
        measure.run("overstress", tmp_path)


def test_a_garbled_netlist_fails(tmp_path):
    overstress_folder(tmp_path)
    (tmp_path / "run.sp").write_text((CASES / "stress_netlist.sp").read_text().replace(".ends cell", ""))
    with pytest.raises(measure.MeasureError):
        measure.run("overstress", tmp_path)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "overstress"]) == 1
    overstress_folder(tmp_path)
    (tmp_path / "stress.txt").unlink()
    assert measure.main(["measure.py", "overstress"]) == 1

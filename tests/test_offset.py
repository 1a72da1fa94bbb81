import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def sweep_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "offset.txt")
    return tmp_path


def test_offset_of_a_known_sweep(tmp_path):
    figures = measure.measure_offset(sweep_folder(tmp_path, "offset_positive.txt"))
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["trip_mv"] == pytest.approx(3.5, abs=0.02)


def test_offset_keeps_its_sign(tmp_path):
    figures = measure.measure_offset(sweep_folder(tmp_path, "offset_negative.txt"))
    assert figures["offset_mv"] == pytest.approx(-2.5, abs=0.02)
    assert figures["trip_mv"] == pytest.approx(-3.5, abs=0.02)


def test_offset_through_the_bench_name(tmp_path):
    figures = measure.run("offset_obit", sweep_folder(tmp_path, "offset_positive.txt"))
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("case", ["offset_stuck.txt", "offset_twice.txt", "offset_garbled.txt"])
def test_offset_refuses_a_bad_sweep(tmp_path, case):
    with pytest.raises(measure.MeasureError):
        measure.measure_offset(sweep_folder(tmp_path, case))


def test_offset_refuses_a_missing_sweep(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_offset(tmp_path)


def test_offset_main_fails_without_a_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "offset_obit"]) == 1


def test_offset_through_the_undershoot_bench_name(tmp_path):
    figures = measure.run("offset_ubit", sweep_folder(tmp_path, "offset_negative.txt"))
    assert figures["offset_mv"] == pytest.approx(-2.5, abs=0.02)
    assert figures["trip_mv"] == pytest.approx(-3.5, abs=0.02)


@pytest.mark.parametrize("case", ["offset_stuck.txt", "offset_twice.txt", "offset_garbled.txt"])
def test_offset_undershoot_bench_refuses_a_bad_sweep(tmp_path, case):
    with pytest.raises(measure.MeasureError):
        measure.run("offset_ubit", sweep_folder(tmp_path, case))


def test_offset_undershoot_main_fails_without_a_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "offset_ubit"]) == 1

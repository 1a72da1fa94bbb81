import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cpu  # noqa: E402


def make_run(folder, seconds, start=1_000_000.0, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cmd").write_text("ngspice -b run.sp\n")
    (folder / name).write_text("done\n")
    os.utime(folder / f"{name}.cmd", (start, start))
    os.utime(folder / name, (start + seconds, start + seconds))


def test_costs_group_runs_by_configuration_and_bench(tmp_path):
    make_run(tmp_path / "ledgewatch" / "spec" / "trip_fine_over" / "tt_sample_1", 120)
    make_run(tmp_path / "ledgewatch" / "spec" / "trip_fine_over" / "slow_sample_1", 60)
    make_run(tmp_path / "ledgewatch" / "spec" / "bubble" / "tt", 300)
    make_run(tmp_path / "ledgewatch" / "faults" / "one" / "run" / "spec" / "filter" / "tt", 30)
    # the fault's own run holds its reruns and must not count twice
    make_run(tmp_path / "ledgewatch" / "faults" / "one", 500)
    make_run(tmp_path / "ledgewatch" / "spec" / "model" / "tt", 6, name="command.log")
    make_run(tmp_path / "obit" / "spec" / "obit_filter" / "fast", 84)
    make_run(tmp_path / "obit" / "faults" / "short", 0)
    found = cpu.costs(tmp_path)
    assert found[("ledgewatch", "trip_fine_over")] == pytest.approx([60, 120])
    assert found[("ledgewatch", "filter (fault)")] == pytest.approx([30])
    assert found[("ledgewatch", "model")] == pytest.approx([6])
    assert ("ledgewatch", "one (fault)") not in found and ("obit", "short (fault)") in found
    text, total = cpu.table(found)
    assert total == pytest.approx(10.0)
    # the largest total comes first, whichever order the folders are in
    assert text.index("bubble") < text.index("trip_fine_over") < text.index("obit_filter")
    assert "     - 1.5\n     - 3.0" in text


def test_a_run_without_its_log_or_with_an_older_log_fails(tmp_path):
    with pytest.raises(cpu.CostError):
        cpu.costs(tmp_path)
    make_run(tmp_path / "ledgewatch" / "spec" / "idle" / "tt", -5)
    with pytest.raises(cpu.CostError):
        cpu.costs(tmp_path)
    (tmp_path / "ledgewatch" / "spec" / "idle" / "tt" / "run.log").unlink()
    with pytest.raises(cpu.CostError):
        cpu.costs(tmp_path)
    assert cpu.main(["cpu.py", str(tmp_path)]) == 1

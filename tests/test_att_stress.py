import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import netlists  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
def extracted_devices():
    text = (CASES / "att_extracted.spice").read_text() + (CASES / "att_stress_run.sp").read_text()
    return netlists.chip_devices(text, "xatt")


def test_devices_are_found_by_their_nets_after_extraction():
    chosen = {d.path for d in netlists.stressed(extracted_devices(), measure.ATT_STRESS_NETS)}
    assert chosen == {"xatt.x1", "xatt.x2", "xatt.x3", "xatt.x4"}


def test_the_bits_on_att_are_not_the_attenuators():
    assert all(d.path.startswith("xatt.") for d in extracted_devices())


def test_largest_stress_is_the_worst_pair_of_terminals(tmp_path, capsys):
    folder = waves.att_stress_folder(tmp_path, bumps=[("v(xatt.gaten)", 3.65, 3.0e-6), ("v(att)", -0.3, 1.0e-6)])
    assert measure.run("att_stress", folder)["vmax_v"] == pytest.approx(3.65, abs=1e-6)
    assert "largest stress is on xatt.x1" in capsys.readouterr().out


def test_the_other_device_wins_when_its_stress_is_larger(tmp_path, capsys):
    folder = waves.att_stress_folder(tmp_path, bumps=[("v(xatt.gaten)", 3.55, 3.0e-6), ("v(att)", -0.3, 1.0e-6)])
    assert measure.run("att_stress", folder)["vmax_v"] == pytest.approx(3.6, abs=1e-6)
    assert "largest stress is on xatt.x1" not in capsys.readouterr().out


def test_every_event_reaches_the_pin(tmp_path, capsys):
    waves.att_stress_folder(tmp_path)
    measure.run("att_stress", tmp_path)
    excursions = [line.split()[-2] for line in capsys.readouterr().out.splitlines() if line.startswith("event")]
    assert excursions == ["2.500"] * 4


def test_a_missing_terminal_fails(tmp_path):
    waves.att_stress_folder(tmp_path, drop=("v(xatt.gatep)",))
    with pytest.raises(measure.MeasureError):
        measure.run("att_stress", tmp_path)


def test_a_netlist_without_the_attenuators_devices_fails(tmp_path):
    waves.att_stress_folder(tmp_path)
    cells = (tmp_path / "cells.spice").read_text().splitlines()
    (tmp_path / "cells.spice").write_text("\n".join(line for line in cells if not line.startswith("X")))
    with pytest.raises(measure.MeasureError):
        measure.run("att_stress", tmp_path)


def test_the_deck_writes_every_terminal_of_the_schematics_stressed_devices():
    text = (ROOT / "netlist" / "att.sp").read_text() + "\nxatt rail att vmid sel vbn vdda 0 att\n"
    devices = netlists.stressed(netlists.chip_devices(text, "xatt"), measure.ATT_STRESS_NETS)
    assert devices
    deck = (ROOT / "benches" / "att_stress.sp").read_text().lower().splitlines()
    written = next(line for line in deck if line.startswith("wrdata stress.txt")).split()
    for device in devices:
        for net in device.nets:
            assert net == netlists.GROUND or f"v({net})" in written, f"{device.path} on {net}"

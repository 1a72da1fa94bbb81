import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import netlists  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "stress_netlist.sp").read_text()


def test_flatten_names_nets_as_ngspice_does():
    devices = {d.path: d for d in netlists.chip_devices(CASE)}
    assert devices["xchip.xover0.xm1"].nets == ("xchip.xover0.mid", "att", "0", "0")
    assert devices["xchip.xclamp"].nets == ("att", "0", "0", "0")
    assert devices["xchip.xover0.xm2"].nets == ("xchip.xover0.f", "xchip.xover0.f", "vdda", "vdda")


def test_stressed_devices_are_those_on_the_named_nets():
    devices = netlists.chip_devices(CASE)
    chosen = {d.path for d in netlists.stressed(devices, (r"att", r"xchip\.xover\d\.f"))}
    assert chosen == {"xchip.xover0.xm1", "xchip.xover0.xm2", "xchip.xclamp"}


def wave_for(devices, values):
    time = np.linspace(0, 1e-6, 11)
    wave = {"time": time}
    for device in devices:
        for net in device.nets:
            if net != "0":
                wave[f"v({net})"] = np.full_like(time, values.get(net, 1.0))
    return wave


def test_largest_stress_in_either_order():
    devices = netlists.chip_devices(CASE)
    wave = wave_for(devices, {"att": 3.0, "xchip.xover0.mid": 0.5, "vdda": 3.3, "xchip.xover0.f": 0.0})
    wave["v(att)"][5] = 3.5
    worst, where = measure.largest_stress(devices, wave)
    assert worst == pytest.approx(3.5)
    assert where in ("xchip.xover0.xm1", "xchip.xclamp")
    wave["v(vdda)"][7] = 4.0
    worst, where = measure.largest_stress(devices, wave)
    assert worst == pytest.approx(4.0)
    assert where == "xchip.xover0.xm2"
    assert measure.largest_stress(list(reversed(devices)), wave)[0] == pytest.approx(4.0)


def test_missing_node_fails():
    devices = netlists.chip_devices(CASE)
    wave = wave_for(devices, {})
    del wave["v(xchip.xover0.f)"]
    with pytest.raises(measure.MeasureError):
        measure.largest_stress(devices, wave)


@pytest.mark.parametrize("text", [".subckt a x\nxm1 x x x x sg13_hv_nmos\n", "+ w=1u\n", ".ends\n",
                                  "xchip a b nothing\n", ".subckt top a\n.ends top\nxchip a b top\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(netlists.NetlistError):
        netlists.chip_devices(text)


def test_committed_probe_is_current():
    committed = (ROOT / "benches" / "lib" / "overstress_probe.sp").read_text()
    assert committed == netlists.probe_include(netlists.project_text(ROOT)), "run make stimuli"


def test_probe_writes_every_terminal_of_every_transistor():
    devices = netlists.chip_devices(netlists.project_text(ROOT))
    probe = (ROOT / "benches" / "lib" / "overstress_probe.sp").read_text().lower().splitlines()
    written = set(next(line for line in probe if line.startswith("wrdata stress.txt")).split())
    missing = {n for d in devices for n in d.nets if n != netlists.GROUND and f"v({n})" not in written}
    assert not missing
    assert any(".xunder0.state" in n for d in devices for n in d.nets)

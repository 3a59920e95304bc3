"""VPP capacitor estimate"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import vpp  # noqa: E402

EPSILON = 8.854e-3 * 3.9


def spice_values(text):
    values = {}
    for name in ("ccouple", "cbottoma", "cbottomb"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+([\d.]+)f\b", text, re.M)
        if match is None:
            raise ValueError(f"{name} is missing from the vppcap estimate")
        values[name] = float(match.group(1))
    return values


def test_plate_term_is_the_parallel_plate_formula():
    geometry = vpp.Geometry(fingers=2, length=100.0, width=1e-9, spacing=1.0, via_fill=0.0)
    expected = EPSILON * 2.41 / 1.0 * 100.0
    print(f"two plates 1 um apart: {vpp.coupling_capacitance(geometry):.3f} fF against {expected:.3f} fF")
    assert vpp.coupling_capacitance(geometry) == pytest.approx(expected, rel=1e-3)


def test_coupling_grows_with_fingers_and_falls_with_spacing():
    base = vpp.Geometry()
    doubled = vpp.Geometry(fingers=2 * base.fingers - 1)
    assert vpp.coupling_capacitance(doubled) == pytest.approx(2 * vpp.coupling_capacitance(base), rel=0.01)
    wide = vpp.Geometry(spacing=0.6)
    assert vpp.coupling_capacitance(wide) < 0.6 * vpp.coupling_capacitance(base)


def test_capacitor_is_a_black_box():
    text = (ROOT / "spice" / "vppcap.spice").read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    print(f"vppcap netlist: {lines}")
    assert lines == [".subckt vppcap A B VSS", ".ends vppcap"]


def test_estimate_stays_near_the_model():
    values = spice_values((ROOT / "spice" / "vppcap_estimate.spice").read_text())
    geometry = vpp.Geometry()
    coupling, bottom = vpp.coupling_capacitance(geometry), vpp.bottom_plate_capacitance(geometry)
    print(f"estimate {values} against model {coupling:.2f} fF and {bottom:.2f} fF")
    # extraction adds 9 to 14 % of coupling and counts fringe that the model leaves out (doc/notes/vpp-bottom-plate.md)
    assert 1.0 <= values["ccouple"] / coupling <= 1.2
    assert 2.0 <= values["cbottoma"] / bottom <= 3.0
    assert values["cbottomb"] == pytest.approx(values["cbottoma"], rel=1e-6)
    assert values["ccouple"] >= 25.0


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        spice_values("* VPP coupling capacitor\n.subckt vppcap A B VSS\ncbottoma A VSS 3.89f\n.ends\n")


def test_impossible_geometry_fails():
    with pytest.raises(ValueError):
        vpp.coupling_capacitance(vpp.Geometry(fingers=1))
    with pytest.raises(ValueError):
        vpp.coupling_capacitance(vpp.Geometry(spacing=0))

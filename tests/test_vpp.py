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
            raise ValueError(f"{name} is missing from the vppcap netlist")
        values[name] = float(match.group(1))
    return values


def test_plate_term_is_the_parallel_plate_formula():
    geometry = vpp.Geometry(fingers=2, length=100.0, width=1e-9, spacing=1.0, via_fill=0.0)
    expected = EPSILON * 2.41 / 1.0 * 100.0
    print(f"two plates 1 um apart: {vpp.coupling_capacitance(geometry):.3f} fF against {expected:.3f} fF")
    assert vpp.coupling_capacitance(geometry) == pytest.approx(expected, rel=1e-3)


def test_coupling_grows_with_fingers_and_falls_with_spacing():
    base = vpp.Geometry()
    assert vpp.coupling_capacitance(vpp.Geometry(fingers=47)) == pytest.approx(2 * vpp.coupling_capacitance(base), rel=0.01)
    wide = vpp.Geometry(spacing=0.6)
    assert vpp.coupling_capacitance(wide) < 0.6 * vpp.coupling_capacitance(base)


def test_netlist_matches_model():
    values = spice_values((ROOT / "spice" / "vppcap.spice").read_text())
    geometry = vpp.Geometry()
    print(f"netlist {values} against model {vpp.coupling_capacitance(geometry):.2f} fF")
    assert values["ccouple"] == pytest.approx(vpp.coupling_capacitance(geometry), rel=0.005)
    assert values["cbottoma"] == pytest.approx(vpp.bottom_plate_capacitance(geometry), rel=0.005)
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

"""Capacitor density script"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "capacitor_density"
sys.path.insert(0, str(ROOT / "scripts"))
import capacitor_density  # noqa: E402


def progress(message):
    print(f"capacitor density: {message}", flush=True)


def test_values_take_their_scale():
    progress("SPICE scale suffixes")
    assert capacitor_density.value_ff("58.9774f") == pytest.approx(58.9774, rel=1e-9, abs=0)
    assert capacitor_density.value_ff("1.5p") == pytest.approx(1500.0, rel=1e-9, abs=0)
    assert capacitor_density.value_ff("250a") == pytest.approx(0.25, rel=1e-9, abs=0)
    assert capacitor_density.value_ff("2e-15") == pytest.approx(2.0, rel=1e-9, abs=0)


def test_couplings_sum_both_orders_of_a_pair():
    progress("known extraction")
    pairs = capacitor_density.couplings((CASES / "vpp.spice").read_text())
    assert capacitor_density.between(pairs, "A", "B") == pytest.approx(59.9774, rel=1e-9, abs=0)
    assert capacitor_density.between(pairs, "B", "A") == pytest.approx(59.9774, rel=1e-9, abs=0)
    assert capacitor_density.between(pairs, "A", "VSUBS") == pytest.approx(6.77137, rel=1e-9, abs=0)
    assert capacitor_density.between(pairs, "B", "VSUBS") == pytest.approx(6.2, rel=1e-9, abs=0)


def test_missing_and_garbled_extractions_fail():
    progress("garbled and missing capacitors")
    with pytest.raises(capacitor_density.DensityError, match="unparsed"):
        capacitor_density.couplings((CASES / "garbled.spice").read_text())
    pairs = capacitor_density.couplings((CASES / "vpp.spice").read_text())
    with pytest.raises(capacitor_density.DensityError, match="no capacitor between A and VSS"):
        capacitor_density.between(pairs, "A", "VSS")


def test_density_and_bottom_share():
    progress("density of 150 fF on 300 um2 with 15 fF of bottom plate")
    density, share = capacitor_density.figures(150.0, 15.0, 300.0)
    assert density == pytest.approx(0.5, rel=1e-9, abs=0)
    assert share == pytest.approx(0.1, rel=1e-9, abs=0)
    with pytest.raises(capacitor_density.DensityError):
        capacitor_density.figures(0.0, 15.0, 300.0)


def test_mim_extraction_reads_through_its_device_cell():
    progress("cap_mim_m3_1 of 8.69 um as Magic extracts it, inside its own subcircuit")
    netlist = (ROOT / "tests" / "fixtures" / "capacitor_density" / "mim_869.spice").read_text()
    top, bottom = capacitor_density.mim_plates(netlist)
    assert (top, bottom) == ("xxmim_869/c1_n1015_n869#", "xxmim_869/m3_n1055_n909#")
    pairs = capacitor_density.couplings(netlist)
    assert capacitor_density.between(pairs, top, bottom) == pytest.approx(7.28034, rel=1e-9, abs=0)
    assert capacitor_density.between(pairs, bottom, "VSUBS") == pytest.approx(3.16966, rel=1e-9, abs=0)
    assert capacitor_density.between(pairs, "VSUBS", top) == pytest.approx(0.87471, rel=1e-9, abs=0)


def test_extraction_without_mim_fails():
    progress("extraction that holds no cap_mim_m3_1")
    with pytest.raises(capacitor_density.DensityError, match="expected one sky130_fd_pr__cap_mim_m3_1 in the extraction, found 0"):
        capacitor_density.mim_plates((CASES / "vpp.spice").read_text())

"""Storage capacitance reader"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "storage_capacitance"
SCRIPT = ROOT / "scripts" / "storage_capacitance.py"
sys.path.insert(0, str(ROOT / "scripts"))
import storage_capacitance  # noqa: E402


def run(*arguments, environment=None):
    print(f"storage capacitance: {' '.join(str(a) for a in arguments) or '$SIGNOFF_NETLIST'}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, env=environment)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if " = " in line)}


@pytest.mark.parametrize("case, capp_inp, capn_inn", [
    ("flat_first_smaller.spice", 35.0, 40.0),
    ("flat_second_smaller.spice", 40.0, 35.0),
])
def test_flat_netlist_in_both_orders(case, capp_inp, capn_inn):
    result = run(CASES / case)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["capp_inp_ff"] == pytest.approx(capp_inp, rel=1e-3)
    assert values["capn_inn_ff"] == pytest.approx(capn_inn, rel=1e-3)
    assert values["smaller_ff"] == pytest.approx(35.0, rel=1e-3)


def test_schematic_reads_through_each_instance():
    result = run(CASES / "schematic.spice")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["smaller_ff"] == pytest.approx(79.91, rel=1e-3)


def test_netlist_from_the_environment():
    environment = {"SIGNOFF_NETLIST": str(CASES / "flat_second_smaller.spice"), "PATH": ""}
    result = run(environment=environment)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["smaller_ff"] == pytest.approx(35.0, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("black_box.spice", "no capacitor between capp and inp"),
    ("cut_plate.spice", "no capacitor between capn and inn"),
    ("garbled.spice", "unparsed capacitor value"),
])
def test_bad_netlist_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "smaller_ff" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "can't read" in result.stderr
    result = run(environment={"PATH": ""})
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\nc1 A B 1f\n.ends other\n")
    result = run(netlist)
    assert result.returncode != 0
    assert "no subcircuit sense_amp" in result.stderr


@pytest.mark.parametrize("text, farads", [
    ("79.91f", 79.91e-15), ("20fF", 20e-15), ("0.015p", 15e-15), ("1.43e-18", 1.43e-18),
    ("2meg", 2e6), ("3m", 3e-3), ("10F", 10e-15),
])
def test_unit_suffixes(text, farads):
    assert storage_capacitance.parse_value(text) == pytest.approx(farads, rel=1e-9)


@pytest.mark.parametrize("text", ["{cs}", "abc", "-5f", "1.2.3f"])
def test_unparsed_values(text):
    with pytest.raises(storage_capacitance.CapacitanceError):
        storage_capacitance.parse_value(text)

"""SPICE netlist reader"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spice_netlist"
sys.path.insert(0, str(ROOT / "model"))
import spice_netlist  # noqa: E402


def progress(message):
    print(f"spice netlist: {message}", flush=True)


def read(case):
    return (CASES / case).read_text()


# numbers

@pytest.mark.parametrize("text, value", [
    ("1.2p", 1.2e-12), ("1.2f", 1.2e-15), ("1.2P", 1.2e-12), ("2meg", 2e6), ("2MEG", 2e6), ("2m", 2e-3),
    ("1mil", 25.4e-6), ("3k", 3e3), ("1g", 1e9), ("2t", 2e12), ("4.7n", 4.7e-9), (".5u", 5e-7),
    ("1a", 1e-18), ("20fF", 20e-15), ("10F", 10e-15), ("5mA", 5e-3), ("1e-15", 1e-15), ("-2.5e3", -2500.0),
    ("7", 7.0),
])
def test_number_takes_its_scale(text, value):
    progress(f"{text} is {value:g}")
    assert spice_netlist.parse_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["4x", "1.2.3f", "{cs}", "abc", "", "1e", "f", "1e999", "1p5", "nan"])
def test_unparsed_number_fails(text):
    progress(f"{text!r} is no number")
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.parse_number(text)


def test_capacitance_is_never_negative():
    progress("capacitor values")
    assert spice_netlist.parse_capacitance("0.015p") == pytest.approx(15e-15, rel=1e-12, abs=0)
    with pytest.raises(spice_netlist.NetlistError, match="not a capacitance"):
        spice_netlist.parse_capacitance("-5f")
    with pytest.raises(spice_netlist.NetlistError, match="unparsed capacitor value"):
        spice_netlist.parse_capacitance("5x")


# lines and subcircuits

def test_comments_and_continuations():
    progress("comments dropped, continuations joined")
    lines = spice_netlist.logical_lines(read("known.spice"))
    assert "cmid mid 0 3.3f" in lines
    assert "xpair IN OUT VSS pair" in lines
    assert "ccouple A B 1.2p" in lines
    assert "cbottom A VSS 1.2f" in lines
    assert not [line for line in lines if line.startswith(("*", "+"))]


def test_subcircuits_and_their_ports():
    progress("ports of each subcircuit")
    subcircuits = spice_netlist.read_subcircuits(read("known.spice"))
    assert {name: ports for name, (ports, _) in subcircuits.items()} == {
        "plate": ["a", "b", "vss"], "pair": ["p", "n", "vss"], "top": ["in", "out", "vss"]}
    assert subcircuits["top"][1][0] == ["xpair", "in", "out", "vss", "pair"]


def test_nested_instances_known_answer():
    progress("two plates in series under a top cell")
    found = spice_netlist.flat_capacitors(spice_netlist.read_subcircuits(read("known.spice")), "TOP")
    pairs = spice_netlist.couplings(found)
    print(f"pairs {pairs}")
    assert len(found) == 6
    assert pairs == pytest.approx({
        ("in", "xpair/mid"): 1.2e-12,
        ("out", "xpair/mid"): 1.2e-12,
        ("in", "vss"): 1.2e-15,
        ("vss", "xpair/mid"): 1.2e-15,
        ("0", "xpair/mid"): 3.3e-15,
        ("0", "out"): 2.5e-15,
    }, rel=1e-12, abs=0)


def test_flat_netlist_at_the_top_level():
    progress("flat extraction, control block and lines after .end left out")
    top, subcircuits = spice_netlist.read_netlist(read("flat.spice"))
    assert subcircuits == {}
    assert [words[0] for words in top] == ["c0", "c1", "c2", "c3"]
    pairs = spice_netlist.couplings(spice_netlist.capacitors(top))
    assert spice_netlist.between(pairs, "A", "B") == pytest.approx(59.9774e-15, rel=1e-12, abs=0)
    assert spice_netlist.between(pairs, "B", "A") == pytest.approx(59.9774e-15, rel=1e-12, abs=0)
    assert spice_netlist.between(pairs, "VSUBS", "A") == pytest.approx(6.77137e-15, rel=1e-12, abs=0)
    assert spice_netlist.between(pairs, "B", "VSUBS") == pytest.approx(6.2e-15, rel=1e-12, abs=0)


def test_pair_without_capacitor_fails():
    progress("a pair that no capacitor joins")
    pairs = spice_netlist.couplings(spice_netlist.capacitors(spice_netlist.read_netlist(read("flat.spice"))[0]))
    with pytest.raises(spice_netlist.NetlistError, match="no capacitor between A and VSS"):
        spice_netlist.between(pairs, "A", "VSS")
    with pytest.raises(spice_netlist.NetlistError, match="no capacitor between A and a"):
        spice_netlist.between(pairs, "A", "a")


def test_element_nodes():
    progress("nodes by element kind")
    assert spice_netlist.element_nodes(["x1", "a", "b", "c", "plate", "w=1"]) == ["a", "b", "c"]
    assert spice_netlist.element_nodes(["m1", "d", "g", "s", "b", "nmos", "w=1"]) == ["d", "g", "s", "b"]
    assert spice_netlist.element_nodes(["c1", "a", "b", "1f"]) == ["a", "b"]
    for words in (["q1", "c", "b", "e", "npn"], ["x1", "plate"], ["m1", "d", "g"]):
        with pytest.raises(spice_netlist.NetlistError):
            spice_netlist.element_nodes(words)


# missing and garbled input

@pytest.mark.parametrize("case, message", [
    ("continuation_first.spice", "continuation line opens"),
    ("nested_definition.spice", "subcircuit inner opens inside outer"),
    ("unclosed.spice", "subcircuit cell has no .ends"),
    ("stray_ends.spice", ".ends without a .subckt"),
    ("wrong_ends.spice", ".ends other closes subcircuit cell"),
    ("unclosed_control.spice", ".control without .endc"),
    ("twice_defined.spice", "subcircuit cell is defined twice"),
])
def test_garbled_structure_fails(case, message):
    progress(case)
    with pytest.raises(spice_netlist.NetlistError, match=message):
        spice_netlist.read_netlist(read(case))


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "unparsed capacitor value '1.2.3f'"),
    ("no_value.spice", "capacitor line without a value"),
    ("multiplier.spice", "more than a value"),
    ("negative.spice", "not a capacitance"),
    ("pin_count.spice", "instance x1 has 2 pins, plate has 3"),
    ("recursive.spice", "nest deeper"),
])
def test_garbled_capacitors_fail(case, message):
    progress(case)
    subcircuits = spice_netlist.read_subcircuits(read(case))
    with pytest.raises(spice_netlist.NetlistError, match=message):
        spice_netlist.flat_capacitors(subcircuits, "cell")


def test_missing_cell_fails():
    progress("a cell that the netlist lacks, and an empty netlist")
    with pytest.raises(spice_netlist.NetlistError, match="no subcircuit sense_amp"):
        spice_netlist.flat_capacitors(spice_netlist.read_subcircuits(read("known.spice")), "sense_amp")
    with pytest.raises(spice_netlist.NetlistError, match="no subcircuit top"):
        spice_netlist.flat_capacitors(spice_netlist.read_subcircuits(""), "top")

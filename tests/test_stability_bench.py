"""Stability bench on the extracted wiring"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stability_bench"
FIXTURES = ROOT / "tests" / "fixtures" / "stability_bench"
SCRIPT = ROOT / "scripts" / "stability_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import spice_netlist  # noqa: E402
import stability_bench  # noqa: E402


def progress(message):
    print(f"stability bench: {message}", flush=True)


def read(case):
    return (CASES / case).read_text()


def toy_deck(netlist="netlist.spice", template=None):
    return stability_bench.write_deck(template or read("template.sp"), read(netlist), read("schematic.spice"),
                                      Path("/toy/header.spice"), Path("/toy/cells.spice"))


def capacitors_of(deck):
    return {tuple(sorted(words[1:3])): spice_netlist.parse_number(words[3])
            for words in (line.split() for line in deck.splitlines()) if words and words[0].startswith("cwire")}


def margin(transconductance, output_farads, gate_farads, output_ohms=100e3, switch_ohms=10e3):
    """Crossover and phase margin of the toy loop, worked in closed form."""
    frequency = np.logspace(3, 11, 400001)
    s = 2j * np.pi * frequency
    output = 1 / (1 / output_ohms + s * output_farads)
    series = switch_ohms + 1 / (s * gate_farads)
    node = 1 / (1 / output + 1 / series)
    loop = transconductance * node * (1 / (s * gate_farads)) / series
    index = np.argmax(np.abs(loop) < 1)
    return frequency[index], 180 + np.angle(loop[index], deg=True)


def run(*arguments, environment=None):
    progress(f"running {' '.join(str(argument) for argument in arguments) or 'from the environment'}")
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# where each extracted capacitor lands

def test_capacitors_land_on_the_broken_loop():
    progress("toy extraction, values in both orders and two suffixes")
    deck, placed = toy_deck()
    written = capacitors_of(deck)
    print(f"written {written}")
    assert written == pytest.approx(placed, rel=1e-5, abs=0)
    assert placed == pytest.approx({
        ("capp", "inp"): 100e-15,
        ("capn", "inn"): 100e-15,
        ("0", "yn"): 100e-15,
        ("0", "yp"): 100e-15,
        ("0", "xpreamp.tail"): 5e-15,
    }, rel=1e-12, abs=0)


def test_outputs_go_to_the_preamplifier_side():
    progress("joined output nets")
    parts = {"xpreamp": "preamp"}
    subcircuits = spice_netlist.read_subcircuits(read("netlist.spice"))
    assert stability_bench.bench_node("outp", parts, parts, subcircuits) == "yn"
    assert stability_bench.bench_node("outn", parts, parts, subcircuits) == "yp"
    assert stability_bench.bench_node("vss", parts, parts, subcircuits) == "0"
    assert stability_bench.bench_node("xpreamp_tail", parts, parts, subcircuits) == "xpreamp.tail"


def test_part_that_the_bench_places_otherwise_fails():
    progress("inner net of a part that the bench does not place as the cell does")
    subcircuits = spice_netlist.read_subcircuits(read("netlist.spice"))
    with pytest.raises(stability_bench.StabilityError, match="which the bench does not place"):
        stability_bench.bench_node("xpreamp_tail", {"xpreamp": "preamp"}, {"xpreamp": "strongarm"}, subcircuits)
    with pytest.raises(stability_bench.StabilityError, match="no subcircuit preamp"):
        stability_bench.bench_node("xpreamp_tail", {"xpreamp": "preamp"}, {"xpreamp": "preamp"}, {})


@pytest.mark.parametrize("case, message", [
    ("netlist_no_storage.spice", "no capacitor between capn and inn"),
    ("netlist_stray_net.spice", "net net_3_0_3_m2 that the bench can't place"),
    ("netlist_inner_missing.spice", "preamp has no node bias"),
    ("netlist_garbled.spice", "unparsed capacitor value"),
])
def test_bad_extraction_fails(case, message):
    progress(case)
    with pytest.raises((stability_bench.StabilityError, spice_netlist.NetlistError), match=message):
        toy_deck(case)


def test_extraction_without_the_cell_fails():
    progress("netlist without sense_amp")
    with pytest.raises(spice_netlist.NetlistError, match="no subcircuit sense_amp"):
        stability_bench.write_deck(read("template.sp"), ".subckt other a b\nc1 a b 1f\n.ends other\n",
                                   read("schematic.spice"), Path("h"), Path("n"))


# the deck

def test_deck_replaces_the_storage_instances():
    progress("deck from the toy template")
    deck, _ = toy_deck()
    lines = deck.splitlines()
    assert lines[0] == "Toy auto-zero loop"
    assert lines[1:4] == [".include /toy/header.spice", ".include /toy/cells.spice", ".control"]
    assert "set num_threads=1" in lines
    assert not [line for line in lines if line.startswith(("xcapp", "xcapn", ".include spice/"))]
    assert f".include {ROOT / 'benches' / 'measure' / 'loop_gain.ctl'}" in lines
    assert [line for line in lines if line.startswith(".end") and line != ".endc"] == [".end"]
    assert lines[-1] == ".end"


@pytest.mark.parametrize("change, message", [
    (("xcapn capn inn 0 vppcap_estimate\n", ""), "places xcapn 0 times"),
    (("xcapp capp inp 0 vppcap_estimate\n", "xcapp capp inp 0 vppcap_estimate\n" * 2), "places xcapp 2 times"),
    (("loop_gain.ctl", "loop_phase.ctl"), "benches/measure/loop_phase.ctl, which is missing"),
    ((" capn ", " capb "), "lands on capn, which the bench does not have"),
])
def test_bad_template_fails(change, message):
    progress(f"template with {change[0].strip()!r} changed")
    template = read("template.sp").replace(*change)
    with pytest.raises(stability_bench.StabilityError, match=message):
        toy_deck(template=template)


def test_real_template_and_schematic_agree():
    progress("benches/stability.sp against spice/sense_amp.spice")
    schematic = spice_netlist.read_subcircuits(stability_bench.SCHEMATIC.read_text())
    replaced = [name for name, part in stability_bench.instances(schematic["sense_amp"][1]).items()
                if part == stability_bench.STORAGE]
    assert sorted(replaced) == ["xcapn", "xcapp"]
    title, body = stability_bench.bench_body(stability_bench.TEMPLATE.read_text(), replaced)
    assert title == "Preamplifier auto-zero loop stability"
    assert not [line for line in body if line.lower().startswith("cwire")]


def test_real_extraction_lands_on_the_real_bench():
    progress("extracted sense_amp of a tt run on benches/stability.sp")
    _, placed = stability_bench.write_deck(stability_bench.TEMPLATE.read_text(),
                                           (FIXTURES / "cells_tt.spice").read_text(),
                                           stability_bench.SCHEMATIC.read_text(), Path("h"), Path("n"))
    assert len(placed) == 152
    assert sum(placed.values()) == pytest.approx(567.2052e-15, rel=1e-6, abs=0)
    assert placed[("capp", "inp")] == pytest.approx(150.95e-15, rel=1e-9, abs=0)
    assert placed[("capn", "inn")] == pytest.approx(150.95e-15, rel=1e-9, abs=0)
    assert placed[("yn", "yp")] == pytest.approx(4.06845e-15, rel=1e-9, abs=0)
    assert placed[("inp", "yp")] == pytest.approx(1.04408e-15, rel=1e-9, abs=0)
    assert placed[("inn", "yn")] == pytest.approx(1.04408e-15, rel=1e-9, abs=0)
    assert ("xpreamp.tail", "yp") in placed


# figures from the log

def test_figures_of_a_real_run():
    progress("log of the tt run")
    values = stability_bench.read_figures((FIXTURES / "stability_tt.log").read_text())
    assert set(values) == set(stability_bench.FIGURES)
    assert values["phase_margin_deg"] == pytest.approx(103.622, rel=1e-9, abs=0)
    assert values["crossover_hz"] == pytest.approx(5.73526e7, rel=1e-9, abs=0)
    assert values["preamp_offset_mv"] == pytest.approx(5.92125e-11, rel=1e-9, abs=0)


@pytest.mark.parametrize("change, message", [
    (("phase_margin_deg = 103.622\n", "error: the loop gain never crosses unity\n"), "ngspice said"),
    (("phase_margin_deg = 103.622\n", ""), "printed no phase_margin_deg"),
    (("tail_vds_mv = 6.59485\n", "tail_vds_mv = 6.59485\ntail_vds_mv = 6.6\n"), "printed twice"),
    (("v_az_v = 0.788022", "v_az_v = 0.78.8"), "not a number"),
    (("v_az_v = 0.788022", "v_az_v = nan"), "not finite"),
    (("Note: Simulation", "Error: no such vector v(yp)\nNote: Simulation"), "ngspice said"),
])
def test_bad_log_fails(change, message):
    progress(f"log with {change[1].strip()!r}")
    log = (FIXTURES / "stability_tt.log").read_text().replace(*change)
    with pytest.raises(stability_bench.StabilityError, match=message):
        stability_bench.read_figures(log)


# whole runs

@pytest.mark.ngspice
def test_toy_loop_matches_closed_form(tmp_path):
    result = run("--folder", tmp_path, "--netlist", CASES / "netlist.spice", "--header", CASES / "header.spice",
                 "--template", CASES / "template.sp", "--schematic", CASES / "schematic.spice")
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    crossover, phase = margin(1e-3, 100e-15, 100e-15)
    print(f"phase margin {values['phase_margin_deg']:.2f} deg against {phase:.2f} deg")
    # doubling either capacitance moves the crossover by about 30 % and the margin by 1.5 deg
    assert values["phase_margin_deg"] == pytest.approx(phase, abs=0.5)
    assert values["crossover_hz"] == pytest.approx(crossover, rel=0.02)
    assert values["loop_gain_dc"] == pytest.approx(100, rel=0.01)
    assert (tmp_path / "stability.sp").is_file() and (tmp_path / "stability.log").is_file()


@pytest.mark.ngspice
def test_failed_simulation_exits_non_zero(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text(read("template.sp").replace("ac dec 50 1k 100g\nset current_plot", "set current_plot"))
    result = run("--folder", tmp_path, "--netlist", CASES / "netlist.spice", "--header", CASES / "header.spice",
                 "--template", template, "--schematic", CASES / "schematic.spice")
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_missing_inputs_fail(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    result = run(environment=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    result = run("--folder", tmp_path, "--netlist", tmp_path / "absent.spice", "--header", CASES / "header.spice",
                 environment=environment)
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    result = run("--folder", tmp_path, "--netlist", CASES / "netlist.spice", "--header", tmp_path / "absent.spice",
                 environment=environment)
    assert result.returncode != 0
    assert "no header" in result.stderr
    assert " = " not in result.stdout

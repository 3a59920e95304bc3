"""Model bench: device map, run parsing and shares"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
FIXTURES = ROOT / "tests" / "fixtures" / "model"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import devices  # noqa: E402
import offset as model  # noqa: E402


def bisection(tag, flip, ratio=16e3, gain=3.0, supply=1.8):
    """Step lines as the search deck prints them, for a decision that flips at a bitline signal."""
    low, high = -bench.SEARCH_BOUND, bench.SEARCH_BOUND
    lines = []
    for count in range(bench.SEARCH_STEPS):
        middle = (low + high) / 2
        signal = middle * ratio
        decided_high = signal > flip
        dout = supply if decided_high else 1e-6
        lines.append(f"step {tag} {count} {middle:.12g} {signal:.12g} {signal * gain:.12g} {dout:g}")
        if decided_high:
            high = middle
        else:
            low = middle
    return lines


def standin_circuit(flip, ratio=16e3):
    """A path whose bitline signal is ratio times the cell current from 5.5 ns after the start, and
    whose DOUT is set where that signal exceeds flip."""
    return "\n".join([
        ".param current=0",
        "vdd vdd 0 1.8",
        "vstart start_time 0 1n",
        f"bbitline bl 0 v = {{current * {ratio}}} * u(time - 6.5n)",
        "vbitline_bar blb 0 0",
        ".subckt stage input",
        "boutput outp 0 v = 3 * v(input)",
        "voutput_bar outn 0 0",
        ".ends",
        "xsense bl stage",
        f"bdout dout 0 v = (v(bl) - v(blb) > {flip}) ? 1.8 : 0",
        "rdout dout 0 1k",
    ])


def run_search_deck(tmp_path, monkeypatch, name, searches, flip, probes=None):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(empty))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(empty))
    monkeypatch.setattr(bench, "fixture", lambda path: standin_circuit(flip))
    return bench.run_job(bench.Job(name, bench.search_deck(searches, [], probes), 0), tmp_path)


def test_probes_stop_a_search_in_the_nominal_bracket(tmp_path, monkeypatch):
    nominal = run_search_deck(tmp_path, monkeypatch, "nominal", [("nominal", None, 0.0)], 0.0003)
    probes = bench.nominal_probes(nominal, 1.8)
    print(f"nominal bracket {probes}")
    assert probes[0] < 0.0003 / 16e3 < probes[1]
    # the current is printed to six digits
    assert probes[1] - probes[0] == pytest.approx(2 * bench.SEARCH_BOUND / 2 ** bench.SEARCH_STEPS, rel=1e-4, abs=0)
    same = run_search_deck(tmp_path, monkeypatch, "same", [("same", None, 0.0)], 0.0003, probes)
    moved = run_search_deck(tmp_path, monkeypatch, "moved", [("moved", None, 0.0)], 0.0033, probes)
    flips, _ = bench.read_searches(nominal + same + moved, 1.8)
    print(f"flips {flips}")
    assert same.count("step same") == 2
    assert flips["same"] == flips["nominal"]
    # a flip outside the bracket runs the whole search after the probes
    assert moved.count("step moved") == 2 + bench.SEARCH_STEPS
    assert flips["moved"][0] == pytest.approx(0.0033, rel=0.004, abs=0)


def test_probe_only_search_wider_than_the_resolution_fails():
    lines = ["step xlatch.xinp 0 4e-08 0.00064 0.00192 1e-06", "step xlatch.xinp 1 5e-08 0.0008 0.0024 1.8"]
    with pytest.raises(bench.BenchError, match="wider than the search"):
        bench.read_searches("\n".join(lines), 1.8)


def test_probe_only_search_that_never_flips_fails():
    lines = ["step xlatch.xinp 0 4e-08 0.00064 0.00192 1.8", "step xlatch.xinp 1 4.3e-08 0.000688 0.002064 1.8"]
    with pytest.raises(bench.BenchError, match="never changed"):
        bench.read_searches("\n".join(lines), 1.8)


# device map

def test_fingers_and_dummies_of_a_small_cell():
    schematic = devices.read_subcircuits((CASES / "schematic.spice").read_text())
    extracted = devices.read_subcircuits((CASES / "extracted.spice").read_text())
    found, shorted = devices.map_devices(extracted | schematic, extracted, "sense_amp")
    print(f"matched {[device.name for device in found]}")
    widths = {device.name: device.finger_widths() for device in found}
    print(f"devices {widths}, shorted {[finger.name for finger in shorted]}")
    assert widths == {"xpreamp.xinp": [1.0, 1.0], "xpreamp.xsw": [2.0], "xlatch.xinp": [4.0]}
    assert [finger.name for finger in shorted] == ["x9"]
    assert {device.name: device.block for device in found}["xlatch.xinp"] == "strongarm"


@pytest.mark.parametrize("case, message", [
    ("extracted_narrow.spice", "1 um in the extraction"),
    ("extracted_stray.spice", "matches no schematic device"),
    ("extracted_missing.spice", "has no finger"),
    ("extracted_garbled.spice", "unparsed number"),
])
def test_bad_extraction_fails(case, message):
    schematic = devices.read_subcircuits((CASES / "schematic.spice").read_text())
    with pytest.raises(devices.NetlistError, match=message):
        extracted = devices.read_subcircuits((CASES / case).read_text())
        devices.map_devices(extracted | schematic, extracted, "sense_amp")


def test_switch_on_the_gate_is_in_the_gate_group():
    groups = {device.name: bench.group_of(device) for device in small_cell()}
    assert groups == {"xpreamp.xinp": model.PREAMPLIFIER, "xpreamp.xsw": model.GATE, "xlatch.xinp": model.LATCH}


# decks

def test_fixture_is_the_offset_bench_circuit():
    circuit = bench.fixture(bench.OFFSET_DECK)
    assert "xsense sbl sblb" in circuit
    assert ".include" not in circuit.lower() and ".control" not in circuit.lower()


def test_deck_without_control_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("Bench\nv1 a 0 1\n.end\n")
    with pytest.raises(bench.BenchError, match="no .control"):
        bench.fixture(path)


# run logs

def test_gains_known_answer():
    coefficients, alpha, gain = bench.read_gains((CASES / "gains.log").read_text())
    print(f"alpha {alpha}, A {gain}")
    # 8 mV at the gates for 10 mV of bitline, 28.8 mV at the outputs for the 8 mV
    assert alpha == pytest.approx(0.8, rel=1e-9, abs=0)
    assert gain == pytest.approx(3.6, rel=1e-9, abs=0)
    assert coefficients["pfet_01v8_lvt"] == pytest.approx(1.089e-2, rel=1e-12, abs=0)


@pytest.mark.parametrize("case, message", [
    ("gains_garbled.log", "not a number"),
    ("gains_no_step.log", "no step run"),
    ("gains_error.log", "ngspice said"),
    ("gains_short_line.log", "garbled sample line"),
    ("gains_flat.log", "moved neither"),
])
def test_bad_gains_fail(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_gains((CASES / case).read_text())


@pytest.mark.parametrize("reverse", [False, True])
def test_search_flip_in_either_order(reverse):
    lines = bisection("nominal", 0.0003) + bisection("xlatch.xinp", 0.0033)
    if reverse:
        lines.reverse()
    flips, between = bench.read_searches("\n".join(lines), 1.8)
    print(f"flips {flips}")
    assert between == {"nominal": 0, "xlatch.xinp": 0}
    # the bracket closes to 2 uA / 2^10 of cell current, 31 uV of signal, and the flip lies in it
    assert flips["nominal"][0] == pytest.approx(0.0003, rel=0.04, abs=0)
    assert flips["xlatch.xinp"][0] == pytest.approx(0.0033, rel=0.004, abs=0)
    assert flips["xlatch.xinp"][1] == pytest.approx(3 * 0.0033, rel=0.004, abs=0)


def test_search_that_never_flips_fails():
    lines = [line.rsplit(" ", 1)[0] + " 1e-06" for line in bisection("nominal", 0.5)]
    with pytest.raises(bench.BenchError, match="never changed"):
        bench.read_searches("\n".join(lines), 1.8)


def test_dout_between_the_rails_counts_by_half_supply():
    lines = bisection("nominal", 0.0003)
    flips, _ = bench.read_searches("\n".join(lines), 1.8)
    last = lines[-1].split()
    decided_high = float(last[-1]) > 0.9
    lines[-1] = " ".join(last[:-1] + ["1.0" if decided_high else "0.8"])
    assert bench.read_searches("\n".join(lines), 1.8) == (flips, {"nominal": 1})
    # the same step on the other side of half the supply moves the flip
    lines[-1] = " ".join(last[:-1] + ["0.8" if decided_high else "1.0"])
    assert bench.read_searches("\n".join(lines), 1.8)[0] != flips


def test_dout_between_the_rails_throughout_fails():
    lines = [line.rsplit(" ", 1)[0] + " 0.7" for line in bisection("nominal", 0.0003)]
    with pytest.raises(bench.BenchError, match="never changed"):
        bench.read_searches("\n".join(lines), 1.8)


def test_short_search_fails():
    with pytest.raises(bench.BenchError, match="9 of 10 steps"):
        bench.read_searches("\n".join(bisection("nominal", 0.0003)[:-1]), 1.8)


def test_crossed_decisions_fail():
    lines = bisection("nominal", 0.0003)
    lines[-1] = "step nominal 12 -8e-07 -0.0128 -0.0384 1.8"
    with pytest.raises(bench.BenchError, match="set at"):
        bench.read_searches("\n".join(lines), 1.8)


def test_noise_of_a_real_run():
    terms = bench.read_noise((FIXTURES / "noise_tt.log").read_text())
    print(f"noise terms {terms}")
    assert terms == {"sampled": 0.000508222, "alpha": 0.776147, "gain": 6.17513, "amplify": 0.00189076}
    value = model.noise(terms["sampled"], terms["amplify"], terms["alpha"], terms["gain"])
    # the noise bench printed noise_mv = 0.72285 at tt on the same extraction
    assert value * 1e3 == pytest.approx(0.72285, rel=1e-4, abs=0)


def test_missing_noise_term_fails():
    with pytest.raises(bench.BenchError, match="no amplify"):
        bench.read_noise((CASES / "noise_missing.log").read_text())


# shares from the runs

def small_cell():
    schematic = devices.read_subcircuits((CASES / "schematic.spice").read_text())
    extracted = devices.read_subcircuits((CASES / "extracted.spice").read_text())
    return devices.map_devices(extracted | schematic, extracted, "sense_amp")[0]


COEFFICIENTS = {"nfet_01v8_lvt": 5.456e-3}
FLIPS = {"nominal": (0.0003, 0.0009), "xpreamp.xinp": (0.0006, 0.0004),
         "xpreamp.xsw": (0.00025, 0.0011), "xlatch.xinp": (0.0033, 0.0099)}


def test_sensitivities_and_sigmas():
    result = {share.device: share for share in bench.build_shares(small_cell(), FLIPS, COEFFICIENTS, 0.8)}
    # gates: 0.8 * (0.0006 - 0.0003) / 0.01 and 0.8 * (0.00025 - 0.0003) / 0.01
    # latch input: (0.0099 - 0.0009) / 0.01
    assert result["xpreamp.xinp"].sensitivity == pytest.approx(0.024, rel=1e-9, abs=0)
    assert result["xpreamp.xsw"].sensitivity == pytest.approx(-0.004, rel=1e-9, abs=0)
    assert result["xlatch.xinp"].sensitivity == pytest.approx(0.9, rel=1e-9, abs=0)
    assert result["xpreamp.xsw"].group == model.GATE
    # two fingers of 1 by 1 um, 5.456 mV um each, side by side
    assert result["xpreamp.xinp"].sigma_vth == pytest.approx(5.456e-3 / 2 ** 0.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("missing", ["nominal", "xlatch.xinp"])
def test_missing_search_fails(missing):
    flips = {tag: flip for tag, flip in FLIPS.items() if tag != missing}
    with pytest.raises(bench.BenchError, match="search"):
        bench.build_shares(small_cell(), flips, COEFFICIENTS, 0.8)


def test_missing_coefficient_fails():
    with pytest.raises(bench.BenchError, match="coefficient"):
        bench.build_shares(small_cell(), FLIPS, {"pfet_01v8": 5.856e-3}, 0.8)


def test_bench_outside_signoff_prints_no_figure(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), "--folder", str(tmp_path)],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert " = " not in result.stdout

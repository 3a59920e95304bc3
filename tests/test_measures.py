"""Bench measurements against known answers"""
import re
from pathlib import Path

import numpy as np
import pytest
from ngspice_runner import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", output, re.M)}


def loop_case(transconductance):
    text = (CASES / "loop_two_pole.sp").read_text()
    return text.replace("gp yp 0 gp 0 1m", f"gp yp 0 gp 0 {transconductance}").replace(
        "gn yn 0 gn 0 1m", f"gn yn 0 gn 0 {transconductance}")


def exact_margin(transconductance):
    """Return ratio of the two-pole case, worked in closed form."""
    frequency = np.logspace(3, 11, 400001)
    s = 2j * np.pi * frequency
    output = 1 / (1 / 100e3 + s * 100e-15)
    series = 10e3 + 1 / (s * 100e-15)
    node = 1 / (1 / output + 1 / series)
    loop = transconductance * node * (1 / (s * 100e-15)) / series
    index = np.argmax(np.abs(loop) < 1)
    return frequency[index], 180 + np.angle(loop[index], deg=True)


def test_loop_gain_matches_closed_form(tmp_path):
    values = figures(run_ngspice(loop_case("1m"), tmp_path))
    crossover, margin = exact_margin(1e-3)
    print(f"phase margin {values['phase_margin_deg']:.2f} deg against {margin:.2f} deg")
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert values["crossover_hz"] == pytest.approx(crossover, rel=0.02)
    assert values["loop_gain_dc"] == pytest.approx(100, rel=0.01)


def test_loop_gain_lower_gain_has_more_margin(tmp_path):
    values = figures(run_ngspice(loop_case("0.2m"), tmp_path))
    crossover, margin = exact_margin(0.2e-3)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert values["loop_gain_dc"] == pytest.approx(20, rel=0.01)


def test_loop_gain_positive_feedback_prints_no_margin(tmp_path):
    output = run_ngspice(loop_case("-1m"), tmp_path)
    assert "phase_margin_deg" not in figures(output)
    assert "feedback is positive" in output


def test_loop_gain_below_unity_prints_no_margin(tmp_path):
    output = run_ngspice(loop_case("5u"), tmp_path)
    assert "phase_margin_deg" not in figures(output)
    assert "never crosses unity" in output


def offset_control():
    text = (ROOT / "benches" / "offset.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def deck_lines(text, prefixes):
    """Logical lines of a deck that start with one of prefixes, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines and lines[-1] is not None:
            lines[-1] += " " + line[1:]
        elif line.startswith(prefixes):
            lines.append(line)
        else:
            lines.append(None)
    return [line for line in lines if line is not None]


def comparator_case(threshold, options=()):
    """Offset search around a comparator whose threshold is known, with the bench's own stimulus
    and start state."""
    text = (ROOT / "benches" / "offset.sp").read_text()
    stimulus = deck_lines(text, (".param", "vstart", "vprior", "valternate", "vidle", "icell"))
    return "\n".join([
        "Offset search around a known comparator",
        *options,
        ".param vdd=1.8",
        "vdd vdd 0 {vdd}",
        *stimulus,
        "rbl bl 0 1g",
        "rblb blb 0 1g",
        # the column, mux and sense amplifier seen from each line, so that a microampere gives the
        # bench's 16 mV of bitline signal and the search's last bracket is as narrow as in the bench
        "cload bl 0 78f",
        "cloadb blb 0 78f",
        f"bdecision dout 0 v = (v(bl) - v(blb) > {threshold}) ? {{vdd}} : 0",
        "rdout dout 0 1k",
        offset_control(),
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("threshold", [3e-3, -7e-3, 12e-3, -20e-3])
def test_offset_search_finds_known_threshold(tmp_path, threshold):
    output = run_ngspice(comparator_case(threshold), tmp_path)
    values = figures(output)
    steps = len(re.findall(r"^step \d+:", output, re.M))
    print(f"offset {values['offset_mv']:.3f} mV against {threshold * 1e3:.3f} mV in {steps} steps")
    assert values["offset_mv"] == pytest.approx(threshold * 1e3, abs=0.3)
    # seven steps inside the first probe's 8.3 mV, ten beyond it
    assert steps == (7 if abs(threshold) < 8e-3 else 10)


def test_offset_search_outside_range_prints_no_offset(tmp_path):
    output = run_ngspice(comparator_case(0.5), tmp_path)
    assert "offset_mv" not in figures(output)
    assert "never changed" in output


def start_value(output):
    match = re.search(r"^start state: read 1, write 0, value (\S+), idle 1 cycles, seed (\S+)$", output, re.M)
    assert match, output[-2000:]
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("seed, value", [(3, 1), (2, 0), (50, 0), (49, 1)])
def test_offset_prior_value_follows_the_seed(tmp_path, seed, value):
    output = run_ngspice(comparator_case(3e-3, [f".option seed={seed}"]), tmp_path)
    print(f"seed {seed}: prior value {start_value(output)[0]:g}")
    assert start_value(output) == (value, seed)


@pytest.mark.parametrize("value", [0, 1])
def test_offset_prior_value_given_holds(tmp_path, value):
    case = comparator_case(3e-3, [".option seed=3"]).replace(
        "alternate=1", "alternate=0").replace("prior_data=1", f"prior_data={value}")
    output = run_ngspice(case, tmp_path)
    assert start_value(output) == (value, 3)

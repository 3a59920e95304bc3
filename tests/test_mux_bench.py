"""Judgement of the mux bench"""
import re
from pathlib import Path

import pytest

from ngspice_runner import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DECISIONS = [2.5e-9, 5.5e-9, 8.5e-9, 11.5e-9]
EXPECTED = [1, -1, 1, -1]


def progress(message):
    print(f"mux bench: {message}", flush=True)


def control_block():
    text = (ROOT / "benches" / "mux.sp").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, "benches/mux.sp has no control block"
    return match.group(0)


def split_source(name, node, splits):
    """A source that holds each case's value from 0.5 ns before its decision to 0.5 ns after it."""
    points = ["0 1.8"]
    for decision, value in zip(DECISIONS, splits):
        points.append(f"{decision - 0.5e-9:.4g} {value}")
        points.append(f"{decision + 0.5e-9:.4g} {value}")
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def deck(sense_splits, cell_splits=None, drop=()):
    """Lines of each pair and the sense bitlines, with BLB and SBLB at 1.8 V and the others 1.8 V plus the split."""
    cell_splits = cell_splits or [sign * 0.06 for sign in EXPECTED]
    pair0 = [split if case < 2 else -split for case, split in enumerate(cell_splits)]
    pair1 = [-split if case < 2 else split for case, split in enumerate(cell_splits)]
    lines = ["Mux bench judgement on known splits", "vswing swing 0 0.06"]
    sources = {
        "bl0": split_source("vbl0", "bl0", [1.8 + value for value in pair0]),
        "blb0": "vblb0 blb0 0 1.8",
        "bl1": split_source("vbl1", "bl1", [1.8 + value for value in pair1]),
        "blb1": "vblb1 blb1 0 1.8",
        "sbl": split_source("vsbl", "sbl", [1.8 + value for value in sense_splits]),
        "sblb": "vsblb sblb 0 1.8",
    }
    lines += [source for node, source in sources.items() if node not in drop]
    lines += [f"r{node} {node} 0 1meg" for node in sources if node not in drop]
    lines += [control_block(), ".end"]
    return "\n".join(lines) + "\n"


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)\s*$", output, re.M)
    assert match, output[-2000:]
    return float(match.group(1))


def test_right_splits_give_no_error(tmp_path):
    progress("60 mV of the right sign in every case")
    output = run_ngspice(deck([0.06, -0.06, 0.06, -0.06]), tmp_path)
    assert figure(output, "errors") == 0
    assert figure(output, "smallest_split_mv") == pytest.approx(60, abs=0.01)


def test_a_wrong_sign_is_an_error_in_either_select_state(tmp_path):
    progress("one wrong sign with each select")
    assert figure(run_ngspice(deck([-0.06, -0.06, 0.06, -0.06]), tmp_path), "errors") == 1
    assert figure(run_ngspice(deck([0.06, -0.06, 0.06, 0.06]), tmp_path), "errors") == 1


def test_under_half_the_swing_is_an_error(tmp_path):
    progress("25 mV and 35 mV against the 30 mV threshold")
    assert figure(run_ngspice(deck([0.06, -0.025, 0.06, -0.06]), tmp_path), "errors") == 1
    assert figure(run_ngspice(deck([0.06, -0.035, 0.06, -0.06]), tmp_path), "errors") == 0


def test_smallest_split_in_both_orders(tmp_path):
    progress("smallest split of 50 mV first and last")
    first = run_ngspice(deck([0.05, -0.058, 0.06, -0.06]), tmp_path)
    last = run_ngspice(deck([0.06, -0.06, 0.058, -0.05]), tmp_path)
    assert figure(first, "smallest_split_mv") == pytest.approx(50, abs=0.01)
    assert figure(last, "smallest_split_mv") == pytest.approx(50, abs=0.01)


def test_a_missing_sense_bitline_gives_no_pass(tmp_path):
    progress("no SBL in the deck")
    output = run_ngspice(deck([0.06, -0.06, 0.06, -0.06], drop=("sbl",)), tmp_path)
    assert not re.search(r"^errors = 0\s*$", output, re.M), output[-2000:]
    assert "smallest_split_mv" not in output

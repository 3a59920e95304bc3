"""Bitline loads of the block benches"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bitline_load  # noqa: E402


def progress(message):
    print(f"bitline load: {message}", flush=True)


def bench_capacitor(bench, name):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    match = re.search(rf"^{name} \S+ 0 ([\d.]+)f\b", text, re.M)
    assert match, f"no capacitor {name} in benches/{bench}.sp"
    return float(match.group(1)) * 1e-15


def injection_capacitor(bench, name):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    match = re.search(rf"^{name} \S+ \S+ ([\d.]+)f\b", text, re.M)
    assert match, f"no capacitor {name} in benches/{bench}.sp"
    return float(match.group(1)) * 1e-15


def test_probe_reads_a_known_capacitor(tmp_path):
    progress("probe on 10 fF and 25 fF")
    for value in (10e-15, 25e-15):
        figure = bitline_load.measure("tt", f"cknown probe 0 {value:g}", [], tmp_path)
        assert figure == pytest.approx(value, rel=0.01)


def test_probe_runs_its_preparation_before_the_ac_analysis(tmp_path):
    progress("probe on 10 fF changed to 25 fF before the analysis")
    figure = bitline_load.measure("tt", "cknown probe 0 10f", [], tmp_path, prepare=["alter cknown 25f"])
    assert figure == pytest.approx(25e-15, rel=0.01)


def test_probe_rejects_missing_and_garbled_output():
    progress("probe output without its figure")
    with pytest.raises(bitline_load.LoadError, match="no capacitance_f"):
        bitline_load.parse_capacitance("Note: no analysis\n")
    with pytest.raises(bitline_load.LoadError, match="unparsed"):
        bitline_load.parse_capacitance("capacitance_f = 1.2.3e-15\n")
    with pytest.raises(bitline_load.LoadError, match="not a positive"):
        bitline_load.parse_capacitance("capacitance_f = -1.3e-14\n")


def test_bench_capacitors_follow_the_column(tmp_path):
    progress("column, mux and sense input at tt")
    loads = bitline_load.loads("tt", tmp_path)
    for bench, name in (("offset", "cbitline"), ("offset", "cbitlineb"), ("offset", "cdummy"),
                        ("noise", "cbitline"), ("noise", "cbitlineb"), ("noise", "cdummy"),
                        ("mux", "cbl0"), ("mux", "cblb0"), ("mux", "cbl1"), ("mux", "cblb1")):
        assert bench_capacitor(bench, name) == pytest.approx(loads["cells_and_wire"], rel=0.05), (bench, name)
    for name in ("cbitline", "cbitlineb"):
        assert bench_capacitor("stability", name) == pytest.approx(loads["through_mux"], rel=0.05), name
    for name in ("csense", "csenseb"):
        assert bench_capacitor("mux", name) == pytest.approx(loads["sense_input"], rel=0.05), name
    for line, injection in (("cbitline", "cinjectp"), ("cbitlineb", "cinjectn")):
        total = bench_capacitor("sense", line) + injection_capacitor("sense", injection)
        assert total == pytest.approx(loads["through_mux"], rel=0.05), line

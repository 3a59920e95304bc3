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


def bench_capacitor(bench, name, line=None, root=ROOT):
    text = (root / "benches" / f"{bench}.sp").read_text()
    matches = re.findall(rf"^{name} (\S+) (\S+) ([\d.]+)f\b", text, re.M)
    assert len(matches) == 1, f"expected one capacitor {name} in benches/{bench}.sp, found {len(matches)}"
    first, second, value = matches[0]
    if line is not None:
        assert line in (first, second), f"{name} in benches/{bench}.sp is not on {line}"
    return float(value) * 1e-15


def line_load(bench, line, names, root=ROOT):
    """Every capacitor on a bitline, to ground or to an AC-grounded source, summed."""
    return sum(bench_capacitor(bench, name, line, root) for name in names)


def test_probe_reads_a_known_capacitor(tmp_path):
    progress("probe on 10 fF and 25 fF")
    for value in (10e-15, 25e-15):
        figure = bitline_load.measure("tt", f"cknown probe 0 {value:g}", [], tmp_path)
        assert figure == pytest.approx(value, rel=0.01, abs=0)


def test_probe_runs_its_preparation_before_the_ac_analysis(tmp_path):
    progress("probe on 10 fF changed to 25 fF before the analysis")
    figure = bitline_load.measure("tt", "cknown probe 0 10f", [], tmp_path, prepare=["alter cknown 25f"])
    assert figure == pytest.approx(25e-15, rel=0.01, abs=0)


def test_probe_rejects_missing_and_garbled_output():
    progress("probe output without its figure")
    with pytest.raises(bitline_load.LoadError, match="no capacitance_f"):
        bitline_load.parse_capacitance("Note: no analysis\n")
    with pytest.raises(bitline_load.LoadError, match="unparsed"):
        bitline_load.parse_capacitance("capacitance_f = 1.2.3e-15\n")
    with pytest.raises(bitline_load.LoadError, match="not a positive"):
        bitline_load.parse_capacitance("capacitance_f = -1.3e-14\n")


def test_line_load_sums_every_capacitor(tmp_path):
    progress("line load of a written bench")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "probe.sp").write_text(
        "Probe bench\ncinjp injp bl 5f\ncbitline bl 0 7.9f\ncbitlineb blb 0 2.5f\n")
    assert line_load("probe", "bl", ("cinjp", "cbitline"), tmp_path) == pytest.approx(12.9e-15, rel=1e-9, abs=0)
    assert line_load("probe", "blb", ("cbitlineb",), tmp_path) == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    with pytest.raises(AssertionError, match="cmissing"):
        line_load("probe", "bl", ("cinjp", "cmissing"), tmp_path)
    with pytest.raises(AssertionError, match="not on blb"):
        line_load("probe", "blb", ("cinjp",), tmp_path)


def test_bench_capacitors_follow_the_column(tmp_path):
    progress("extracted column, mux and sense input at tt")
    loads = bitline_load.loads("tt", tmp_path)
    lines = {
        ("offset", "bl1"): ("cdummy",),
        ("offset", "blb1"): ("cdummyb",),
        ("noise", "bl"): ("cbitline",),
        ("noise", "blb"): ("cbitlineb",),
        ("noise", "bl1"): ("cdummy",),
        ("noise", "blb1"): ("cdummyb",),
        ("mux", "bl0"): ("cbl0",),
        ("mux", "blb0"): ("cblb0",),
        ("mux", "bl1"): ("cbl1",),
        ("mux", "blb1"): ("cblb1",),
    }
    for (bench, line), names in lines.items():
        assert line_load(bench, line, names) == pytest.approx(loads["cells_and_wire"], rel=0.05, abs=0), (bench, line)
    for bench, names in (("stability", ("cbitline", "cbitlineb")), ("latch_offset", ("cbitline", "cbitlineb")),
                         ("startup", ("cbitline_low", "cbitlineb_low", "cbitline_high", "cbitlineb_high"))):
        for name in names:
            assert bench_capacitor(bench, name) == pytest.approx(loads["through_mux"], rel=0.05, abs=0), (bench, name)
    for name, line in (("cload_bl", "bl"), ("cload_blb", "blb")):
        assert bench_capacitor("column", name, line) == pytest.approx(loads["mux_and_sense"], rel=0.05, abs=0), name
    for bench in ("mux", "write"):
        for name in ("csense", "csenseb"):
            assert bench_capacitor(bench, name) == pytest.approx(loads["sense_input"], rel=0.05, abs=0), (bench, name)
    for line, names in (("sbl", ("cbitline", "cinjectp")), ("sblb", ("cbitlineb", "cinjectn"))):
        assert line_load("sense", line, names) == pytest.approx(loads["through_mux"], rel=0.05, abs=0), line


def test_probe_refuses_a_missing_extraction(tmp_path):
    progress("extraction folder without the column")
    (tmp_path / "colmux.spice").write_text("* colmux\n")
    with pytest.raises(bitline_load.LoadError, match="column.spice is missing"):
        bitline_load.netlists(tmp_path)

"""Sequencer logic bench tests"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
NETLIST = ROOT / "build" / "sequencer" / "sequencer.v"
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402


def parse(case, bench="sequencer_tb"):
    print(f"logic bench: parsing {case}", flush=True)
    return logic_bench.parse_output((CASES / case).read_text(), bench)


def run(*arguments, environment=None):
    print(f"logic bench: {' '.join(map(str, arguments))}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, env=environment)


@pytest.mark.parametrize("case, bench, checks, failures", [
    ("bench_clean.txt", "sequencer_tb", 7949, 0),
    ("bench_failing.txt", "sequencer_tb", 7949, 11),
    ("reset_failing.txt", "sequencer_reset_tb", 439, 2),
])
def test_known_outputs(case, bench, checks, failures):
    assert parse(case, bench) == (checks, failures)


@pytest.mark.parametrize("case, message", [
    ("stray_line.txt", "unparsed line 2"),
    ("garbled_summary.txt", "unparsed line 2"),
    ("no_summary.txt", "0 summary lines"),
    ("two_summaries.txt", "2 summary lines"),
    ("no_finish.txt", "did not reach $finish"),
    ("no_checks.txt", "no check"),
    ("failures_uncounted.txt", "summary of no failures"),
])
def test_bad_outputs_fail(case, message):
    with pytest.raises(logic_bench.LogicBenchError, match=message.replace("$", r"\$")):
        parse(case)


def test_summary_of_another_bench_fails():
    with pytest.raises(logic_bench.LogicBenchError, match="expected sequencer_tb"):
        parse("reset_failing.txt", "sequencer_tb")


def test_empty_output_fails():
    with pytest.raises(logic_bench.LogicBenchError, match="0 summary lines"):
        logic_bench.parse_output("", "sequencer_tb")


def test_skew_rewires_each_bank():
    text, rising, falling = logic_bench.skew_reset((CASES / "skew_netlist.v").read_text(), 0.03, 0)
    assert (rising, falling) == (1, 1)
    assert ".RESET_B(RST_N)" in text
    assert text.count(".RESET_B(reset_n_rising)") == 1
    assert text.count(".RESET_B(reset_n_falling)") == 1
    assert ".RESET_B(reset_n)" not in text
    assert "  assign #0.03 reset_n_rising = reset_n;\n" in text
    assert "  assign #0 reset_n_falling = reset_n;\n" in text
    assert text.index("wire reset_n_rising;") < text.index("sky130_fd_sc_hd__dfrtp_1 _2_")
    assert text.index("assign #0.03") < text.index("endmodule")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".RESET_B(reset_n)\n  );\nendmodule", ".RESET_B(RST_N)\n  );\nendmodule"),
     "falling-edge flop _3_ is not reset by reset_n"),
    (lambda text: text.replace("dfrtp_1 _2_", "dfxtp_1 _2_"), "0 rising-edge and 1 falling-edge"),
    (lambda text: text.replace("endmodule", ""), "no endmodule"),
    (lambda text: text.replace("module sequencer(", "module other("), "no module sequencer"),
])
def test_skew_of_an_unexpected_netlist_fails(change, message):
    text = change((CASES / "skew_netlist.v").read_text())
    with pytest.raises(logic_bench.LogicBenchError, match=message):
        logic_bench.skew_reset(text, 0.03, 0)


def test_failures_of_every_run_add_up(monkeypatch, tmp_path, capsys):
    results = iter([(100, 3), (50, 0), (100, 0), (50, 2), (100, 0), (100, 7)])
    monkeypatch.setattr(logic_bench, "simulate", lambda run, work, netlist: next(results))
    assert logic_bench.main(["--work", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "failures = 12" in output.splitlines()
    assert "rtl_bench: 100 checks, 3 failures" in output


def test_a_run_that_fails_gives_no_figure(monkeypatch, tmp_path, capsys):
    def simulate(run, work, netlist):
        if run.gates:
            raise logic_bench.LogicBenchError(f"{run.name}: vvp exited with 1")
        return 100, 0
    monkeypatch.setattr(logic_bench, "simulate", simulate)
    assert logic_bench.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "gate_bench: vvp exited with 1" in captured.err


def test_missing_netlist_fails(tmp_path):
    result = run("--work", tmp_path, "--netlist", tmp_path / "absent.v")
    assert result.returncode != 0
    assert "absent.v is missing" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = run("--work", tmp_path, environment=environment)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_kit_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run("--work", tmp_path, environment=environment)
    assert result.returncode != 0
    assert "cell model" in result.stderr
    assert "failures =" not in result.stdout


def test_clean_sequencer_passes(tmp_path):
    # The gate netlist must be built (make sequencer); a missing one fails here
    assert NETLIST.is_file(), "run make sequencer first"
    result = run("--work", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "failures = 0"
    for name in ("rtl_bench", "rtl_reset", "gate_bench", "gate_reset",
                 "gate_bench_rising_reset_late", "gate_bench_falling_reset_late"):
        assert f"{name}: " in result.stdout and f"{name}: 0 checks" not in result.stdout

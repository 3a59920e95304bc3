"""Generated whole-path testbenches"""
import re
import sys
from pathlib import Path

from ngspice_runner import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import write_benches as benches  # noqa: E402


def dout_source(levels, operations):
    """DOUT that holds each given level around its read's decision time."""
    points = ["0 0"]
    for position, operation in enumerate(operations):
        if operation.kind == "read":
            time = benches.start_time(position) + benches.DECISION_TIME
            level = levels[position]
            points.append(f"{time - 1e-9:.6g} {level}")
            points.append(f"{time + 1e-9:.6g} {level}")
    return "vdout dout 0 pwl(" + " ".join(points) + ")"


def checks_deck(levels, operations):
    lines = ["Read checks on a known DOUT", "vdd vdd 0 1.8", dout_source(levels, operations), "rdout dout 0 1k",
             ".control", f"tran 0.1n {benches.end_time(operations):.6g}"]
    lines += benches.read_checks(operations) + ['echo "errors = $&errors"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def errors(output):
    match = re.search(r"^errors = ([-\d.eE+]+)", output, re.M)
    assert match, output[-2000:]
    return float(match.group(1))


OPERATIONS = [benches.read_cycle(3, 1), benches.read_cycle(12, 0), benches.write_cycle(3, 0),
              benches.read_cycle(3, 0), benches.read_cycle(12, 1)]


def test_correct_reads_count_no_error(tmp_path):
    levels = {0: 1.8, 1: 0.0, 3: 0.0, 4: 1.8}
    assert errors(run_ngspice(checks_deck(levels, OPERATIONS), tmp_path)) == 0


def test_wrong_reads_of_both_values_are_counted(tmp_path):
    levels = {0: 0.0, 1: 0.0, 3: 1.8, 4: 1.8}
    output = run_ngspice(checks_deck(levels, OPERATIONS), tmp_path)
    print(output[-400:])
    assert errors(output) == 2


def test_write_data_turns_over_after_the_sampling_edge():
    operations = [benches.write_cycle(5, 1)]
    source = benches.data_source(operations)
    values = [float(value) if value != "{vdd}" else 1.8 for value in re.findall(r"[-\d.e+]+|\{vdd\}", source.split("pwl(")[1])]
    pairs = list(zip(values[0::2], values[1::2]))
    start = benches.start_time(0)
    level_at_edge = [level for time, level in pairs if time <= start][-1]
    level_after = [level for time, level in pairs if time <= start + 0.6 * benches.PERIOD][-1]
    assert level_at_edge == 1.8
    assert level_after == 0


def test_function_pattern_writes_both_values_to_every_row():
    operations = benches.function_operations(list(range(benches.ROWS)))
    written = {(operation.row, operation.value) for operation in operations if operation.kind == "write"}
    read = {(operation.row, operation.value) for operation in operations if operation.kind == "read"}
    assert written == {(row, value) for row in range(benches.ROWS) for value in (0, 1)}
    assert read == written


def test_committed_benches_match_the_writer(tmp_path):
    benches.main(["--output", str(tmp_path)])
    for deck in tmp_path.glob("*.sp"):
        assert deck.read_text() == (ROOT / "benches" / deck.name).read_text(), deck.name

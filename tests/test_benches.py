"""Generated whole-path testbenches"""
import re
import sys
from pathlib import Path

import pytest

from ngspice_runner import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import write_benches as benches  # noqa: E402


def dout_source(levels, operations):
    """DOUT that holds each given level around its read's decision time."""
    points = ["0 0"]
    starts = benches.start_times(operations)
    for position, operation in enumerate(operations):
        if operation.kind == "read":
            time = starts[position] + benches.DECISION_TIME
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
              benches.idle(1), benches.read_cycle(3, 0), benches.reset(), benches.read_cycle(12, 1)]


def test_correct_reads_count_no_error(tmp_path):
    levels = {0: 1.8, 1: 0.0, 4: 0.0, 6: 1.8}
    assert errors(run_ngspice(checks_deck(levels, OPERATIONS), tmp_path)) == 0


def test_wrong_reads_of_both_values_are_counted(tmp_path):
    levels = {0: 0.0, 1: 0.0, 4: 1.8, 6: 1.8}
    output = run_ngspice(checks_deck(levels, OPERATIONS), tmp_path)
    print(output[-400:])
    assert errors(output) == 2


def test_write_data_turns_over_after_the_sampling_edge():
    operations = [benches.write_cycle(5, 1)]
    source = benches.data_source(operations)
    values = [float(value) if value != "{vdd}" else 1.8 for value in re.findall(r"[-\d.e+]+|\{vdd\}", source.split("pwl(")[1])]
    pairs = list(zip(values[0::2], values[1::2]))
    start = benches.start_times(operations)[0]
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


def test_idle_and_reset_move_the_next_operation():
    operations = [benches.read_cycle(3, 1), benches.idle(1), benches.read_cycle(3, 1), benches.reset(),
                  benches.read_cycle(3, 1)]
    starts = benches.start_times(operations)
    period = benches.PERIOD
    assert starts[0] == pytest.approx(benches.edge_time(benches.FIRST_OPERATION_EDGE))
    assert starts[2] - starts[0] == pytest.approx(5 * period)
    assert starts[4] - starts[3] == pytest.approx((benches.RESET_LOW + 3) * period)


def test_reset_source_releases_between_edges():
    operations = [benches.read_cycle(3, 1), benches.reset(), benches.read_cycle(3, 1)]
    source = benches.reset_source(operations)
    times = [float(value) for value in re.findall(r"([-\d.e+]+) (?:0|\{vdd\})", source.split("pwl(")[1])]
    start = benches.start_times(operations)[1]
    low = start + benches.PERIOD / 2
    high = start + (benches.RESET_LOW + 0.5) * benches.PERIOD
    assert any(time == pytest.approx(low) for time in times)
    assert any(time == pytest.approx(high) for time in times)
    assert times == sorted(times)


def test_bench_must_end_with_an_operation():
    with pytest.raises(ValueError):
        benches.end_time([benches.read_cycle(3, 1), benches.idle(1)])


def test_read_bench_covers_every_start_state():
    operations = benches.read_operations()
    seen = set()
    for index, operation in enumerate(operations):
        if operation.kind != "read":
            continue
        before = operations[index - 1] if index else benches.reset()
        if before.kind == "idle":
            gap = "one idle cycle" if before.cycles == 1 else "long idle"
            kind = operations[index - 2].kind
        else:
            gap, kind = "back to back", before.kind
        seen.add((kind, gap, operation.value))
    for value in (0, 1):
        assert ("reset", "back to back", value) in seen
        for kind in ("read", "write"):
            for gap in ("back to back", "one idle cycle", "long idle"):
                assert (kind, gap, value) in seen, (kind, gap, value)
    assert all(operation.cycles >= benches.LONG_IDLE for operation in operations
               if operation.kind == "idle" and operation.cycles > 1)


def idle_current_deck(current):
    """A supply loaded by a known current in the long idle, and by ten times more elsewhere."""
    operations = [benches.write_cycle(3, 1), benches.idle(benches.LONG_IDLE), benches.read_cycle(3, 1)]
    starts = benches.start_times(operations)
    begin, end = starts[1], starts[2]
    source = (f"iload vdd 0 pwl(0 {10 * current} {begin:.6g} {10 * current} {begin + 1e-12:.6g} {current}"
              f" {end:.6g} {current} {end + 1e-12:.6g} {10 * current})")
    lines = ["Idle current on a known load", "vdd vdd 0 1.8", source, ".control",
             f"tran 0.1n {benches.end_time(operations):.6g}", *benches.measure_idle_current(operations), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_idle_current_reads_a_known_load(tmp_path):
    output = run_ngspice(idle_current_deck(20e-6), tmp_path)
    match = re.search(r"^idle_current_ua = ([-\d.eE+]+)", output, re.M)
    assert match, output[-2000:]
    print(f"idle current {float(match.group(1)):.3f} uA against 20 uA")
    assert float(match.group(1)) == pytest.approx(20, rel=0.01)


def steps_source(name, node, base, steps):
    """A PWL source at base that moves by each (time, change) in steps over 20 ps."""
    points, level = [f"0 {base}"], base
    for time, change in sorted(steps):
        points += [f"{time:.6g} {level:.6g}", f"{time + 20e-12:.6g} {level + change:.6g}"]
        level += change
    return f"{name} {node} ground pwl({' '.join(points)})"


def kickback_deck(floating, sensing, release=True):
    """The kickback bench's reads on a stand-in path with known moves of the cell-side lines.

    Each read at the searched swing gets, in order, a floating move of BLB0 alone (a change of
    BL0 - BLB0) between PRE_N rising and the wordline, and a sensing move of BL0 alone after SAE.
    Both lines also step up by 68 mV together at each PRE_N release, which must not count.
    """
    operations = benches.kickback_operations()
    starts = benches.start_times(operations)
    period = benches.PERIOD
    pre_n, sae, bl, blb = [], [], [], []
    searched = 0
    for operation, start in zip(operations, starts):
        if operation.kind != "read":
            continue
        if release:
            pre_n += [(start + period, 1.8), (start + 4 * period, -1.8)]
        sae += [(start + 3 * period, 1.8), (start + 4.5 * period, -1.8)]
        bl += [(start + period, 0.068), (start + 4 * period, -0.068)]
        blb += [(start + period, 0.068), (start + 4 * period, -0.068)]
        if operation.full:
            continue
        blb += [(start + 1.3 * period, -floating[searched]), (start + 4 * period, floating[searched])]
        bl += [(start + 3.3 * period, sensing[searched]), (start + 4 * period, -sensing[searched])]
        searched += 1
    lines = [
        "Kickback windows on known bitline moves",
        "vdd vdd 0 1.8",
        ".subckt path ground",
        steps_source("vpre_n", "pre_n", 0, pre_n),
        steps_source("vsae", "sae", 0, sae),
        steps_source("vbl", "bl0", 1.8, bl),
        steps_source("vblb", "blb0", 1.8, blb),
        ".ends",
        "xdut 0 path",
        ".control",
        f"tran 10p {benches.end_time(operations):.6g}",
        "let half = 0.9",
        *benches.measure_kickback(operations),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("floating, sensing, expected", [
    ((7e-3, 3e-3), (4e-3, 9e-3), (7, 9, 9)),
    ((3e-3, 7e-3), (9e-3, 4e-3), (7, 9, 9)),
    ((12e-3, 3e-3), (2e-3, 4e-3), (12, 4, 12)),
    ((3e-3, 12e-3), (4e-3, 2e-3), (12, 4, 12)),
])
def test_kickback_windows_read_known_moves(tmp_path, floating, sensing, expected):
    output = run_ngspice(kickback_deck(floating, sensing), tmp_path)
    values = {name: float(value) for name, value in
              re.findall(r"^(before_wordline_mv|after_sae_mv|peak_mv) = (\S+)$", output, re.M)}
    print(f"kickback figures {values} against {expected}")
    assert values == pytest.approx(dict(zip(("before_wordline_mv", "after_sae_mv", "peak_mv"), expected)), abs=0.05)


def test_kickback_without_precharge_release_prints_no_figure(tmp_path):
    output = run_ngspice(kickback_deck((7e-3, 3e-3), (4e-3, 9e-3), release=False), tmp_path)
    assert "error: PRE_N has no release" in output
    assert not re.search(r"^peak_mv = ", output, re.M)


def search_deck(swing_one, swing_zero):
    """The wordline search of the delay bench on a stand-in path whose cell swing is a known
    expression of the time that its wordline has been above half the supply, clamped to half the
    pulse width as a short pulse on real edges gives it."""
    operations = benches.pair_operations()
    starts = benches.start_times(operations)
    rise = [benches.wordline_time(start) for start in starts]
    up = [time + benches.EDGE / 2 for time in rise]
    sae = [start + 3 * benches.PERIOD for start in starts]
    rows = [operation.row for operation in operations]
    lines = [
        "Wordline search on a known swing",
        ".param width_one=0.2n width_zero=0.2n",
        "vswing swing 0 0.06",
        ".param vdd=1.8",
        "vdd vdd 0 1.8",
    ]
    # the benches' own wordline sources, each tied to its wordline by 0 V in place of a buffer
    for row in rows:
        lines += [benches.wordline_source(operations, row), f"vlink{row} wl{row} wordline_source{row} 0"]
    lines += [
        ".subckt path ground",
        f"bbitline bl0 ground v = ({swing_one.format(x=f'min(max(time - {up[0]:.6g}, 0), width_one / 2)')})"
        f" - ({swing_zero.format(x=f'min(max(time - {up[1]:.6g}, 0), width_zero / 2)')})",
        "rbitline bl0 ground 1meg",
        "vbitline_bar blb0 ground 0",
        f"vsae sae ground pwl(0 0 {sae[0]:.6g} 0 {sae[0] + 50e-12:.6g} 1.8 {sae[0] + 1e-9:.6g} 1.8 {sae[0] + 1.05e-9:.6g} 0"
        f" {sae[1]:.6g} 0 {sae[1] + 50e-12:.6g} 1.8)",
        ".ends",
        "xdut 0 path",
        ".control",
        *benches.swing_search(operations),
        'echo "converged = $&converged"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_result(output):
    steps = re.findall(r"^search (\d+): widths (\S+) s and (\S+) s, swings (\S+) V and (\S+) V$", output, re.M)
    converged = re.search(r"^converged = (\S+)$", output, re.M)
    assert steps and converged, output[-2000:]
    for step in steps:
        print(f"search {step[0]}: widths {float(step[1]) * 1e12:.2f} ps and {float(step[2]) * 1e12:.2f} ps, "
              f"swings {float(step[3]) * 1e3:.2f} mV and {float(step[4]) * 1e3:.2f} mV")
    last = steps[-1]
    return float(converged.group(1)), len(steps), float(last[1]), float(last[2])


def test_search_finds_known_widths(tmp_path):
    # convex for one, concave for zero: 60 mV with pulses of 50 ps and 70 ps
    swing_one = "0.06 * max({x} - 10p, 0) * max({x} - 10p, 0) / (15p * 15p)"
    swing_zero = "0.06 * sqrt({x} / 35p)"
    converged, steps, width_one, width_zero = search_result(run_ngspice(search_deck(swing_one, swing_zero), tmp_path))
    assert converged == 1
    assert width_one == pytest.approx(50e-12, abs=0.3e-12)
    assert width_zero == pytest.approx(70e-12, abs=2.5e-12)
    assert steps <= 6


def test_search_reports_a_swing_out_of_reach(tmp_path):
    swing_one = "0.05 * (1 - exp(-{x} / 20p))"
    swing_zero = "0.06 * sqrt({x} / 70p)"
    output = run_ngspice(search_deck(swing_one, swing_zero), tmp_path)
    assert "error: the held wordline of row 3 did not make the swing" in output
    assert "error: the wordline search did not reach the swing" in output
    assert re.search(r"^converged = 0$", output, re.M)


def test_committed_benches_match_the_writer(tmp_path):
    benches.main(["--output", str(tmp_path)])
    for deck in tmp_path.glob("*.sp"):
        assert deck.read_text() == (ROOT / "benches" / deck.name).read_text(), deck.name

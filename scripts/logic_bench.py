"""Sequencer logic bench"""
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
BENCHES = ROOT / "tests" / "logic"
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST = ROOT / "build" / "sequencer" / "sequencer.v"
KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")

# Reset clears the flops in an order set by their loads and the reset net's wiring. The
# skewed runs delay the reset of one flop bank, then of the other, to try both orders.
SKEW_NS = 0.03
FLOP_DELAY = "#0.01"
TIME_OUT_S = 600

SUMMARY = re.compile(r"^summary: bench=(\w+) checks=(\d+) failures=(\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")
FLOP = re.compile(r"(sky130_fd_sc_hd__dfrt([pn])_\d+)(\s+\S+\s*\()(.*?)(\);)", re.S)
RESET_PIN = re.compile(r"\.RESET_B\(\s*reset_n\s*\)")
MODULE_HEADER = re.compile(r"^module\s+sequencer\s*\(.*?\);[ \t]*\n", re.S | re.M)


class LogicBenchError(Exception):
    pass


@dataclass
class Run:
    name: str
    top: str
    gates: bool
    rising_delay: float = 0.0
    falling_delay: float = 0.0


RUNS = (
    Run("rtl_bench", "sequencer_tb", gates=False),
    Run("rtl_reset", "sequencer_reset_tb", gates=False),
    Run("gate_bench", "sequencer_tb", gates=True),
    Run("gate_reset", "sequencer_reset_tb", gates=True),
    Run("gate_bench_rising_reset_late", "sequencer_tb", gates=True, rising_delay=SKEW_NS),
    Run("gate_bench_falling_reset_late", "sequencer_tb", gates=True, falling_delay=SKEW_NS),
)


def parse_output(text, bench):
    """The checks and failures that a bench printed; anything unexpected is an error."""
    summaries = []
    failure_lines = 0
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or line.startswith("progress: "):
            continue
        if line.startswith("FAIL: "):
            failure_lines += 1
            continue
        match = SUMMARY.match(line)
        if match:
            summaries.append((match.group(1), int(match.group(2)), int(match.group(3))))
            continue
        if FINISH.match(line):
            finished = True
            continue
        raise LogicBenchError(f"unparsed line {number}: {line!r}")
    if len(summaries) != 1:
        raise LogicBenchError(f"{len(summaries)} summary lines, expected one")
    name, checks, failures = summaries[0]
    if name != bench:
        raise LogicBenchError(f"summary of bench {name}, expected {bench}")
    if not finished:
        raise LogicBenchError("the simulation did not reach $finish")
    if checks == 0:
        raise LogicBenchError("the bench made no check")
    if failures == 0 and failure_lines:
        raise LogicBenchError(f"{failure_lines} FAIL lines under a summary of no failures")
    if failures and not failure_lines:
        raise LogicBenchError(f"{failures} failures in the summary and no FAIL line")
    if failure_lines > failures:
        raise LogicBenchError(f"{failure_lines} FAIL lines, more than the {failures} failures counted")
    return checks, failures


def skew_reset(text, rising_delay, falling_delay):
    """The gate netlist with the internal reset delayed separately at each flop bank."""
    header = MODULE_HEADER.search(text)
    if not header:
        raise LogicBenchError("no module sequencer in the netlist")
    if "reset_n_rising" in text or "reset_n_falling" in text:
        raise LogicBenchError("the netlist already holds a skewed reset")
    counts = {"p": 0, "n": 0}

    def rewire(match):
        cell, edge, name, pins, end = match.groups()
        if not RESET_PIN.search(pins):
            if edge == "n":
                instance = name.strip(" \t\n(")
                raise LogicBenchError(f"falling-edge flop {instance} is not reset by reset_n")
            return match.group(0)
        counts[edge] += 1
        bank = "reset_n_rising" if edge == "p" else "reset_n_falling"
        return cell + name + RESET_PIN.sub(f".RESET_B({bank})", pins) + end

    body = FLOP.sub(rewire, text[header.end():])
    if not counts["p"] or not counts["n"]:
        raise LogicBenchError(f"{counts['p']} rising-edge and {counts['n']} falling-edge flops "
                              "are reset by reset_n, expected some of each")
    end = body.rfind("endmodule")
    if end < 0:
        raise LogicBenchError("the module sequencer has no endmodule")
    declarations = "  wire reset_n_rising;\n  wire reset_n_falling;\n"
    assignments = (f"  assign #{rising_delay:g} reset_n_rising = reset_n;\n"
                   f"  assign #{falling_delay:g} reset_n_falling = reset_n;\n")
    return (text[:header.end()] + declarations + body[:end] + assignments + body[end:],
            counts["p"], counts["n"])


def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicBenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / KIT_VERILOG
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise LogicBenchError(f"the kit's cell model {path} is missing")
    return files


def sources(run, work, netlist):
    """The files and defines that one run compiles."""
    bench = [BENCHES / f"{run.top}.sv"]
    if run.top == "sequencer_tb":
        bench.append(BENCHES / "sequencer_model.sv")
    if not run.gates:
        return bench + [RTL], []
    if not netlist.is_file():
        raise LogicBenchError(f"{netlist} is missing; run make sequencer")
    design = netlist
    if run.rising_delay or run.falling_delay:
        text, rising, falling = skew_reset(netlist.read_text(), run.rising_delay, run.falling_delay)
        design = work / f"{run.name}.v"
        design.write_text(text)
        print(f"{run.name}: reset of {rising} rising-edge flops delayed by {run.rising_delay:g} ns, "
              f"of {falling} falling-edge flops by {run.falling_delay:g} ns", flush=True)
    return bench + [design] + kit_files(), ["FUNCTIONAL", f"UNIT_DELAY={FLOP_DELAY}"]


def simulate(run, work, netlist):
    """Compile and run one bench, and return its checks and failures."""
    files, defines = sources(run, work, netlist)
    for path in files:
        if not path.is_file():
            raise LogicBenchError(f"{path} is missing")
    program = work / f"{run.name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), "-s", run.top,
               *[f"-D{define}" for define in defines], *map(str, files)]
    print(f"{run.name}: compiling", flush=True)
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIME_OUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicBenchError(f"{run.name}: iverilog failed: {error}") from error
    if compiled.returncode != 0 or not program.is_file():
        raise LogicBenchError(f"{run.name}: iverilog exited with {compiled.returncode}:\n"
                              f"{compiled.stderr.strip()}")
    print(f"{run.name}: running", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                                timeout=TIME_OUT_S, cwd=work)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicBenchError(f"{run.name}: vvp failed: {error}") from error
    (work / f"{run.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{run.name}: vvp exited with {result.returncode}:\n"
                              f"{result.stderr.strip()}")
    if result.stderr.strip():
        raise LogicBenchError(f"{run.name}: vvp wrote to stderr:\n{result.stderr.strip()}")
    for line in result.stdout.splitlines():
        if line.startswith("FAIL: "):
            print(f"{run.name}: {line}")
    try:
        return parse_output(result.stdout, run.top)
    except LogicBenchError as error:
        raise LogicBenchError(f"{run.name}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="folder for the compiled benches and logs (default: $SIGNOFF_DIR, "
                             "else build/logic)")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args(argv)
    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for run in RUNS:
            checks, failures = simulate(run, work, arguments.netlist.resolve())
            print(f"{run.name}: {checks} checks, {failures} failures", flush=True)
            total += failures
    except LogicBenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

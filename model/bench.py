#!/usr/bin/env python3
"""Residual-offset model bench"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as netlist  # noqa: E402
import offset as model  # noqa: E402

OFFSET_DECK = ROOT / "benches" / "offset.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
SCHEMATIC = ROOT / "spice" / "sense_amp.spice"
CELL = "sense_amp"
INSTANCE = "xsense"
PARTS = {"preamp": "preamplifier", "strongarm": "latch", "srlatch": None, "vppcap": None}
GATE_NETS = {"inp", "inn"}
MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")

# Threshold step of the searches. At tt a 20 mV and a -10 mV step on the
# StrongARM's pair and cross-coupled NMOS gave the slope of the 10 mV step within 1.5 %.
STEP = 0.01

# Sample points and search of benches/offset.sp, from the start of its read under test, which the
# deck gives as the source vstart. The cell current starts just after the point cell. The search's
# bracket of +-1 uA of cell current is about +-16 mV of bitline signal, and 10 steps close it to
# 2 nA, about 30 uV.
TIMES = {"before": "4.9n", "cell": "5n", "sample": "7.49n", "sae": "7.5n", "gain_end": "7.55n",
         "decision": "10.9n", "end": "11n"}
SEARCH_BOUND = 1e-6
SEARCH_STEPS = 10
DEVICES_A_DECK = 2
RAIL_SHARE = 0.1
RUN_MINUTES = 20

FIGURE = re.compile(r"^(sample|coefficient|step|noise)\s+(.*)$")


class BenchError(Exception):
    pass


def progress(message):
    # Write each line whole, because the runs report from several threads
    sys.stdout.write(f"model: {message}\n")
    sys.stdout.flush()


def fixture(path):
    """The circuit of a bench deck: its lines after the title, up to .control, without .include.

    signoff drops a deck's own includes of models and cells; the model's decks include the
    header and netlist that it was given instead.
    """
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from error
    body = []
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            return "\n".join(body)
        if word.startswith(".include") or word.startswith(".end"):
            continue
        body.append(line)
    raise BenchError(f"{path} has no .control section")


def finger_path(finger, model_name):
    return f"@m.{INSTANCE}.{finger.name}.msky130_fd_pr__{model_name}[delvto]"


def base_lines(devices):
    """Vectors holding each finger's nominal threshold shift, read once before any analysis."""
    lines = []
    for index, device in enumerate(devices):
        for number, finger in enumerate(device.fingers):
            lines.append(f"let base_{index}_{number} = {finger_path(finger, device.model)}")
    return lines


def alter_lines(index, device, step):
    lines = []
    for number, finger in enumerate(device.fingers):
        lines.append(f"let shifted = base_{index}_{number} + ({step:g})")
        lines.append(f"alter {finger_path(finger, device.model)} = shifted")
    return lines


def coefficient_sources():
    return "\n".join(f"vcoefficient_{name} coefficient_{name} 0 "
                     f"{{sw_mm_vth0_sky130_fd_pr__{name} * mismatch_factor}}" for name in MODELS)


def deck(title, circuit, control):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    return "\n".join([title, f".include {header}", f".include {netlist_path}", circuit,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def time_lines():
    """Vectors time_NAME for each point of TIMES, after the deck's own start."""
    lines = ["let start = @vstart[dc]"]
    lines += [f"let time_{name} = start + {offset}" for name, offset in TIMES.items()]
    return lines


def sample(tag):
    return [
        "destroy all",
        "tran 10p $&time_gain_end",
        "let bitline_difference = v(bl) - v(blb)",
        f"let gate_difference = v({INSTANCE}.inp) - v({INSTANCE}.inn)",
        f"let output_difference = v({INSTANCE}.outp) - v({INSTANCE}.outn)",
        "meas tran bitline_before find bitline_difference at=$&time_before",
        "meas tran bitline_after find bitline_difference at=$&time_sample",
        "meas tran gate_at find gate_difference at=$&time_sample",
        "meas tran output_at find output_difference at=$&time_sample",
        f"echo \"sample {tag} $&bitline_before $&bitline_after $&gate_at $&output_at\"",
    ]


def gain_deck():
    """The kit's mismatch coefficients, and the bitline, gate and output differences at SAE
    without and with a 0.16 uA cell current (about 2.6 mV, small enough for the gain to stay
    linear), for alpha and the gate-to-output gain."""
    control = [f"save v(bl) v(blb) v({INSTANCE}.inp) v({INSTANCE}.inn) v({INSTANCE}.outp) v({INSTANCE}.outn)",
               *time_lines()]
    for name in MODELS:
        control += [f"let value = @vcoefficient_{name}[dc]", f"echo \"coefficient {name} $&value\""]
    # sample without and with the cell current
    control += sample("nominal")
    control += ["alterparam current = 0.16e-6", "reset", *sample("step")]
    circuit = fixture(OFFSET_DECK) + "\n* kit mismatch coefficients (V um)\n" + coefficient_sources()
    return deck("Model runs: gains at SAE", circuit, control)


def run_lines(tag, index, step, devices, current):
    """One run of benches/offset.sp at a cell current with the device's threshold raised, which
    prints the current, the bitline signal, the StrongARM's input difference at SAE and DOUT, and
    leaves DOUT in decision."""
    lines = [f"alterparam current = {current}", "reset"]
    if index is not None:
        lines += alter_lines(index, devices[index], step)
    lines += [
        "destroy all",
        "tran 10p $&time_end",
        "let bitline_difference = v(bl) - v(blb)",
        f"let input_difference = v({INSTANCE}.outp) - v({INSTANCE}.outn)",
        "meas tran bitline_cell find bitline_difference at=$&time_cell",
        "meas tran bitline_sae find bitline_difference at=$&time_sae",
        "meas tran input_sae find input_difference at=$&time_sample",
        "meas tran dout_end find v(dout) at=$&time_decision",
        "let signal = bitline_sae - bitline_cell",
        "let decision = dout_end",
        f"echo \"step {tag} $&count {current} $&signal $&input_sae $&dout_end\"",
        "let count = count + 1",
    ]
    return lines


def search_deck(searches, devices, probes=None):
    """The binary search of benches/offset.sp on the cell current, once for each (tag, device
    index or None, threshold step). The threshold step is made after every reset and taken
    back after its search, so nothing depends on what reset keeps.

    With probes, the nominal search's last bracket (low and high current), each device is first
    run at both ends of it. Where the decisions are the nominal's, its flip lies in the same
    bracket, which the whole search would have closed on with the same two runs, and the
    search is left out.
    """
    control = [f"save v(bl) v(blb) v(dout) v({INSTANCE}.outp) v({INSTANCE}.outn)",
               "let shifted = 0", "let middle = 0", "let low_bound = 0", "let high_bound = 0",
               "let count = 0", "let decision = 0", "let agreed = 0", "let half = @vdd[dc] / 2",
               *time_lines(), *base_lines(devices)]
    for tag, index, step in searches:
        control += ["let count = 0", "let agreed = 0"]
        if probes is not None:
            # run both ends of the nominal bracket
            low, high = probes
            control += run_lines(tag, index, step, devices, f"{low:.12g}")
            control += ["if decision <= half", "  let agreed = agreed + 1", "end"]
            control += run_lines(tag, index, step, devices, f"{high:.12g}")
            control += ["if decision > half", "  let agreed = agreed + 1", "end"]
        # bisect the current with the device's threshold raised
        control += [
            "if agreed < 2",
            f"  let low_bound = {-SEARCH_BOUND:g}",
            f"  let high_bound = {SEARCH_BOUND:g}",
            f"  while count < {SEARCH_STEPS + (2 if probes is not None else 0)}",
            "    let middle = (low_bound + high_bound) / 2",
            *["    " + line for line in run_lines(tag, index, step, devices, "$&middle")],
            "    if decision > half",
            "      let high_bound = middle",
            "    else",
            "      let low_bound = middle",
            "    end",
            "  end",
            "end",
        ]
        if index is not None:
            control += alter_lines(index, devices[index], 0)
    return deck("Model runs: decision searches", fixture(OFFSET_DECK), control)


def noise_deck():
    """The noise bench's circuit: the gates' noise in the auto-zero phase, then alpha, the
    bitline-to-output gain and the output noise in the amplify phase."""
    control = [
        "let supply = @vdd[dc]",
        # hold the gates at their auto-zero levels for the amplify phase, as the bench does
        "alter rhold_p noisy = 0",
        "alter rhold_n noisy = 0",
        "op",
        f"let level_p = v({INSTANCE}.inp)",
        f"let level_n = v({INSTANCE}.inn)",
        "alter vhold_p dc = $&level_p",
        "alter vhold_n dc = $&level_n",
        f"noise v({INSTANCE}.inp, {INSTANCE}.inn) vbitline dec 20 1meg 100g",
        "echo \"noise sampled $&onoise_total\"",
        "alter vaz_input dc = $&supply",
        "ac dec 20 1k 100g",
        "let bitline_curve = abs(v(bl) - v(blb))",
        f"let alpha_curve = abs(v({INSTANCE}.inp) - v({INSTANCE}.inn)) / bitline_curve",
        f"let gain_curve = abs(v({INSTANCE}.outp) - v({INSTANCE}.outn)) / bitline_curve",
        "meas ac alpha find alpha_curve at=10meg",
        "meas ac gain find gain_curve at=10meg",
        "echo \"noise alpha $&alpha\"",
        "echo \"noise gain $&gain\"",
        f"noise v({INSTANCE}.outp, {INSTANCE}.outn) vbitline dec 20 1meg 100g",
        "echo \"noise amplify $&onoise_total\"",
    ]
    return deck("Model runs: noise terms", fixture(NOISE_DECK), control)


# reading the runs

def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def records(log, name):
    """The fields of every line that the model's decks print, by kind. A log in which ngspice
    reports an error or a failed measurement fails."""
    found = {kind: [] for kind in ("sample", "coefficient", "step", "noise")}
    for line in log.splitlines():
        text = line.strip()
        if re.search(r"\berror\b|\bfailed\b|no such vector", text, re.I):
            raise BenchError(f"{name}: ngspice said {text!r}")
        match = FIGURE.match(text)
        if match:
            found[match.group(1)].append(match.group(2).split())
    return found


def read_gains(log, name="gains"):
    """The mismatch coefficients by model, and alpha and A at SAE from the nominal and the
    step run: alpha = d(gate) / d(bitline) and A = d(output) / d(gate)."""
    found = records(log, name)
    coefficients = {}
    for fields in found["coefficient"]:
        if len(fields) != 2:
            raise BenchError(f"{name}: garbled coefficient line {' '.join(fields)!r}")
        coefficients[fields[0]] = number(fields[1], f"{name} coefficient of {fields[0]}")
    samples = {}
    for fields in found["sample"]:
        if len(fields) != 5:
            raise BenchError(f"{name}: garbled sample line {' '.join(fields)!r}")
        if fields[0] in samples:
            raise BenchError(f"{name}: the {fields[0]} run is printed twice")
        samples[fields[0]] = [number(text, f"{name} {fields[0]} run") for text in fields[1:]]
    for run in ("nominal", "step"):
        if run not in samples:
            raise BenchError(f"{name}: no {run} run")
    # take each difference against the nominal run
    nominal, step = samples["nominal"], samples["step"]
    bitline = (step[1] - step[0]) - (nominal[1] - nominal[0])
    gate = step[2] - nominal[2]
    output = step[3] - nominal[3]
    if bitline == 0 or gate == 0:
        raise BenchError(f"{name}: the cell current moved neither the bitlines nor the gates")
    return coefficients, gate / bitline, output / gate


def bracket(runs, supply, name):
    """The runs of the highest current that left DOUT low and the lowest that set it."""
    lows = [run for run in runs if run[3] <= supply / 2]
    highs = [run for run in runs if run[3] > supply / 2]
    if not lows or not highs:
        raise BenchError(f"{name}: DOUT never changed, so the flip is outside "
                         f"+-{SEARCH_BOUND:g} A of cell current")
    low = max(lows, key=lambda run: run[0])
    high = min(highs, key=lambda run: run[0])
    if low[0] >= high[0]:
        raise BenchError(f"{name}: DOUT is set at {high[0]:g} V but low at {low[0]:g} V")
    return low, high


def read_steps(log, name):
    """Every step line by tag, as (cell current, bitline signal, StrongARM input, DOUT)."""
    steps = {}
    for fields in records(log, name)["step"]:
        if len(fields) != 6:
            raise BenchError(f"{name}: garbled step line {' '.join(fields)!r}")
        tag = fields[0]
        current, signal, latch_input, dout = (number(text, f"{name} {tag}") for text in fields[2:])
        steps.setdefault(tag, []).append((current, signal, latch_input, dout))
    return steps


def nominal_probes(log, supply):
    """The currents of the nominal search's last bracket, at which each device is run first."""
    steps = read_steps(log, "nominal")
    if set(steps) != {"nominal"} or len(steps["nominal"]) != SEARCH_STEPS:
        raise BenchError("the nominal deck did not run one whole nominal search")
    low, high = bracket(steps["nominal"], supply, "nominal")
    return low[0], high[0]


def read_searches(log, supply, name="search"):
    """Each search's flip, as (bitline signal, StrongARM input difference at SAE), and the
    number of its steps whose DOUT was still between the rails, by tag.

    The flip is the mean of the highest current that left DOUT low and the lowest that set it.
    DOUT is counted against half the supply, as benches/offset.sp counts it. Near the flip the
    cold corners leave DOUT between the rails at 13.4 ns, and its level then still falls
    steadily with the input, so half the supply is a fixed point of that curve.
    """
    steps = read_steps(log, name)
    # bracket each flip by its closest decisions
    flips, between = {}, {}
    for tag, runs in steps.items():
        if len(runs) not in (SEARCH_STEPS, 2, SEARCH_STEPS + 2):
            raise BenchError(f"{name} {tag}: {len(runs)} of {SEARCH_STEPS} steps ran")
        low, high = bracket(runs, supply, f"{name} {tag}")
        # Hold every search to the whole search's resolution, since the run count alone no
        # longer shows it: a search may stop at the two probes
        width, resolution = high[0] - low[0], 2 * SEARCH_BOUND / 2 ** SEARCH_STEPS
        if width > resolution * (1 + 1e-3):
            raise BenchError(f"{name} {tag}: the flip is bracketed by {width:g} A of cell current, wider "
                             f"than the search's {resolution:g} A")
        flips[tag] = ((low[1] + high[1]) / 2, (low[2] + high[2]) / 2)
        between[tag] = sum(RAIL_SHARE * supply < run[3] < (1 - RAIL_SHARE) * supply for run in runs)
    return flips, between


def read_noise(log, name="noise"):
    found = records(log, name)["noise"]
    terms = {}
    for fields in found:
        if len(fields) != 2:
            raise BenchError(f"{name}: garbled noise line {' '.join(fields)!r}")
        if fields[0] in terms:
            raise BenchError(f"{name}: {fields[0]} is printed twice")
        terms[fields[0]] = number(fields[1], f"{name} {fields[0]}")
    for term in ("sampled", "alpha", "gain", "amplify"):
        if term not in terms:
            raise BenchError(f"{name}: no {term} term")
    return terms


# the model from the runs

def sense_devices(netlist_text):
    """The sense amplifier's devices, matched from its schematic to its extraction.

    The netlist holds the extraction of the cell and the schematics of its parts; the cell's own
    schematic level comes from spice/sense_amp.spice.
    """
    try:
        schematic = netlist.read_subcircuits(SCHEMATIC.read_text())
    except OSError as error:
        raise BenchError(f"can't read {SCHEMATIC}: {error}") from error
    cells = netlist.read_subcircuits(netlist_text)
    for part in PARTS:
        if part not in cells:
            raise BenchError(f"the netlist has no subcircuit {part}; list it in the bench's cell")
    return netlist.map_devices(cells | schematic, cells, CELL)


def group_of(device):
    group = PARTS[device.block]
    channel = {finger.drain for finger in device.fingers} | {finger.source for finger in device.fingers}
    if group == model.PREAMPLIFIER and channel & GATE_NETS:
        return model.GATE
    return group


def sigma_of(device, coefficients):
    if device.model not in coefficients:
        raise BenchError(f"no mismatch coefficient for {device.model}")
    return model.device_sigma(device.model, device.finger_widths(), device.length, coefficients[device.model])


def build_shares(devices, flips, coefficients, alpha):
    """Each device's sensitivity at its block's node, weighted by its kit sigma.

    A search gives the flip's bitline signal and the StrongARM's input difference at SAE. A
    StrongARM device is taken at that input; a preamplifier device at the gates, as alpha
    times its bitline shift.
    """
    if "nominal" not in flips:
        raise BenchError("no nominal search")
    nominal_bitline, nominal_input = flips["nominal"]
    result = []
    for device in devices:
        if device.name not in flips:
            raise BenchError(f"no search for {device.name}")
        bitline, latch_input = flips[device.name]
        group = group_of(device)
        if group == model.LATCH:
            sensitivity = (latch_input - nominal_input) / STEP
        else:
            sensitivity = alpha * (bitline - nominal_bitline) / STEP
        result.append(model.Share(device.name, group, sensitivity, sigma_of(device, coefficients)))
    return result


@dataclass
class Job:
    name: str
    text: str
    runs: int


def run_job(job, folder):
    path = folder / f"{job.name}.sp"
    log = folder / f"{job.name}.log"
    path.write_text(job.text)
    progress(f"{job.name}: started, {job.runs} transient or noise runs")
    begin = time.monotonic()
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{job.name}: no end after {RUN_MINUTES} minutes") from error
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{job.name}: ngspice exited with {result.returncode}, see {log}")
    progress(f"{job.name}: done in {time.monotonic() - begin:.0f} s")
    return text


def first_jobs():
    """The decks that need no other run: gains, noise and the nominal search."""
    return [Job("gains", gain_deck(), 2), Job("search_nominal", search_deck([("nominal", None, 0.0)], []), SEARCH_STEPS),
            Job("noise", noise_deck(), 4)]


def device_jobs(devices, probes):
    """The device searches, DEVICES_A_DECK to a deck, so that the pool stays full while some
    searches stop at the probes and others run whole."""
    searches = [(device.name, index, STEP) for index, device in enumerate(devices)]
    jobs = []
    for chunk_number, start in enumerate(range(0, len(searches), DEVICES_A_DECK)):
        chunk = searches[start:start + DEVICES_A_DECK]
        jobs.append(Job(f"search{chunk_number}", search_deck(chunk, devices, probes),
                        len(chunk) * (SEARCH_STEPS + 2)))
    return jobs


def evaluate(devices, logs, supply):
    coefficients, alpha, gain = read_gains(logs["gains"])
    flips, between = {}, {}
    for name, log in logs.items():
        if name.startswith("search"):
            found, counted = read_searches(log, supply, name)
            flips.update(found)
            between.update(counted)
    terms = read_noise(logs["noise"])

    # weigh, combine and refer
    shares = build_shares(devices, flips, coefficients, alpha)
    residual = model.offset(shares, alpha, gain)
    sigma_noise = model.noise(terms["sampled"], terms["amplify"], terms["alpha"], terms["gain"])
    mean = flips["nominal"][0]
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "alpha": alpha,
        "gain": gain,
        "coefficients": coefficients,
        "shares": [asdict(share) | {"sigma": share.sigma} for share in shares],
        "flips": flips,
        "steps_between_rails": between,
        "switches_gate_mv": residual.switches_gate * 1e3,
        "preamplifier_gate_mv": residual.preamplifier_gate * 1e3,
        "latch_input_mv": residual.latch_input * 1e3,
        "switches_mv": residual.switches * 1e3,
        "preamplifier_mv": residual.preamplifier * 1e3,
        "latch_mv": residual.latch * 1e3,
        "sigma_mv": residual.sigma * 1e3,
        "mean_mv": mean * 1e3,
        "noise_terms": terms,
        "noise_mv": sigma_noise * 1e3,
        "swing_1e9_mv": model.swing_for_error(1e-9, residual.sigma, sigma_noise, mean) * 1e3,
    }


FIGURES = ("alpha", "gain", "switches_mv", "preamplifier_mv", "preamplifier_gate_mv", "latch_mv", "latch_input_mv",
           "mean_mv", "noise_mv", "swing_1e9_mv", "sigma_mv")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        # check what signoff passes
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(variable):
                raise BenchError(f"{variable} is not set; run the bench through signoff")
        if arguments.folder is None:
            raise BenchError("no folder given and SIGNOFF_DIR is not set")
        folder = Path(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        supply = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        # match the devices
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        progress(f"reading {netlist_path}")
        devices, shorted = sense_devices(netlist_path.read_text())
        modelled = [device for device in devices if PARTS[device.block] is not None]
        progress(f"{len(devices)} devices matched to the extraction, {len(shorted)} shorted dummies "
                 f"left out, {len(modelled)} of the preamplifier and StrongARM searched")
        # run the decks, the devices once the nominal bracket is known, and stop the rest at
        # the first failure
        begin = time.monotonic()
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = {job.name: pool.submit(run_job, job, folder) for job in first_jobs()}
            try:
                probes = nominal_probes(futures["search_nominal"].result(), supply)
                progress(f"nominal bracket {probes[0]:.6g} A to {probes[1]:.6g} A of cell current")
                for job in device_jobs(modelled, probes):
                    futures[job.name] = pool.submit(run_job, job, folder)
                logs = {name: future.result() for name, future in futures.items()}
            except BaseException:
                for future in futures.values():
                    future.cancel()
                raise
        progress(f"all runs done in {time.monotonic() - begin:.0f} s")

        result = evaluate(modelled, logs, supply)
    except (BenchError, netlist.NetlistError, model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # report the shares, then the figures
    for share in result["shares"]:
        progress(f"{share['device']} ({share['group']}): sigma_vth {share['sigma_vth'] * 1e3:.2f} mV, "
                 f"sensitivity {share['sensitivity']:.4g}, share {share['sigma'] * 1e3:.3f} mV")
    for tag, count in result["steps_between_rails"].items():
        if count:
            progress(f"search {tag}: DOUT between the rails at 13.4 ns in {count} steps")
    (folder / "parameters.json").write_text(json.dumps(result, indent=1) + "\n")
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

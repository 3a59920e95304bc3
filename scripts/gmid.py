#!/usr/bin/env python3
# gm/ID sizing tables

import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = REPOSITORY / "build" / "gmid"
DEFAULT_PLOT = REPOSITORY / "doc" / "plots" / "gmid_tt.png"

PREFIX = "sky130_fd_pr__"
DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.5, 1.0)),
    "pfet_01v8": ("p", (0.15, 0.5, 1.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 1.5)),
}

# Leave out the supply, because a DC sweep of one device never uses it.
CORNERS = {
    "tt": ("tt", 27.0, "nom", "res_typical__cap_typical"),
    "ss_cold": ("ss", -40.0, "high", "res_high__cap_high"),
    "ff_hot": ("ff", 105.0, "low", "res_low__cap_low"),
    "sf_cold": ("sf", -40.0, "nom", "res_typical__cap_typical"),
    "fs_hot": ("fs", 105.0, "nom", "res_typical__cap_typical"),
}
DEFAULT_CORNERS = ("tt", "ss_cold", "sf_cold")

WIDTH = 5.0
END_DIFFUSION = 0.29
VGS_STOP = 1.8
VGS_STEP = 0.025
VGS_POINTS = 73
VDS_VALUES = (0.1, 0.9)
VSB_VALUES = (0.0, 0.3)
SUMMARY_TARGETS = (8.0, 12.0, 16.0, 20.0)

OPERATING_POINT = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
COLUMNS = (
    "vds_v", "vsb_v", "vgs_v", "gm_id_per_v", "id_w_ua_per_um", "gm_gds", "ft_ghz",
    "vth_v", "cgg_w_ff_per_um", "cgs_w_ff_per_um", "cgd_w_ff_per_um",
)


class GmidError(Exception):
    pass


def log(message):
    print(f"gmid: {message}", flush=True)


def short_name(device):
    name = device[len(PREFIX):] if device.startswith(PREFIX) else device
    if name not in DEVICES:
        raise GmidError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return name


def length_tag(length):
    return f"{length:.2f}"


def bias_tag(vds, vsb):
    return f"vds{vds:.2f}_vsb{vsb:.2f}"


def table_path(root, corner, device, length):
    return Path(root) / corner / f"{short_name(device)}_{length_tag(length)}.csv"


# Formulas

def gm_over_id(gm, drain_current):
    return np.abs(np.asarray(gm, dtype=float)) / np.abs(np.asarray(drain_current, dtype=float))


def transit_frequency(gm, cgg):
    return np.asarray(gm, dtype=float) / (2.0 * math.pi * np.asarray(cgg, dtype=float))


def gate_capacitances(record):
    """Return total Cgg, Cgs and Cgd in farads from BSIM4 operating-point values.

    BSIM4 reports cgg, cgs and cgd as intrinsic charge derivatives (cgs and cgd
    negative) and the overlap capacitances separately, so the overlap is added here.
    """
    cgg = record["cgg"] + record["cgso"] + record["cgdo"] + record["cgbo"]
    cgs = -record["cgs"] + record["cgso"]
    cgd = -record["cgd"] + record["cgdo"]
    return cgg, cgs, cgd


def derive_table(record, vds, vsb, width):
    """Turn one raw sweep (PMOS voltages negative) into per-um table columns."""
    drain_current = np.abs(record["id"])
    if np.any(drain_current <= 0.0):
        raise GmidError("sweep has a zero drain current, so gm/ID is undefined")
    cgg, cgs, cgd = gate_capacitances(record)
    if np.any(cgg <= 0.0):
        raise GmidError("sweep has a non-positive gate capacitance")
    count = len(drain_current)
    columns = {
        "vds_v": np.full(count, abs(vds)),
        "vsb_v": np.full(count, abs(vsb)),
        "vgs_v": np.abs(record["sweep"]),
        "gm_id_per_v": gm_over_id(record["gm"], drain_current),
        "id_w_ua_per_um": drain_current / width * 1e6,
        "gm_gds": np.abs(record["gm"]) / np.abs(record["gds"]),
        "ft_ghz": transit_frequency(np.abs(record["gm"]), cgg) * 1e-9,
        "vth_v": np.abs(record["vth"]),
        "cgg_w_ff_per_um": cgg / width * 1e15,
        "cgs_w_ff_per_um": cgs / width * 1e15,
        "cgd_w_ff_per_um": cgd / width * 1e15,
    }
    return columns


# Model header and decks

def kit_directory():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set, so the sky130A models can't be found")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise GmidError(f"model folder {combined} is missing")
    return combined


def model_header_files(corner):
    """Return the combined-model files for one corner, relative to the kit's combined folder."""
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    process, _, resistor, rescap = CORNERS[corner]
    return [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{resistor}.spice",
        f"continuous/parameters_cap_{resistor}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]


def model_header(corner):
    """Return plain-ngspice include lines for the continuous combined models."""
    files = model_header_files(corner)
    combined = kit_directory()
    lines = [f"* sky130A models, {corner}"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    for name in files:
        path = combined / name
        if not path.is_file():
            raise GmidError(f"model file {path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def instance_vector(device, quantity):
    name = PREFIX + short_name(device)
    return f"@m.xdut.m{name}[{quantity}]"


def sweep_file(vds, vsb):
    return f"sweep_{bias_tag(vds, vsb)}.txt"


def sweep_deck(corner, device, length, header_path):
    device = short_name(device)
    polarity = DEVICES[device][0]
    sign = 1.0 if polarity == "n" else -1.0
    temperature = CORNERS[corner][1]
    area = END_DIFFUSION * WIDTH
    perimeter = 2.0 * (WIDTH + END_DIFFUSION)
    vectors = " ".join(instance_vector(device, quantity) for quantity in OPERATING_POINT)

    lines = [
        f"* gm/ID sweep {device} L={length_tag(length)} {corner}",
        f".include {header_path}",
        f".temp {temperature:g}",
        f"xdut d g s b {PREFIX}{device} w={WIDTH:g} l={length:g} "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} $ one finger, per-um results",
        "vd d 0 0",
        "vg g 0 0",
        "vs s 0 0",
        "vb b 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
    ]
    for vds in VDS_VALUES:
        for vsb in VSB_VALUES:
            lines += [
                f"alter vd dc = {sign * vds:g}",
                f"alter vb dc = {-sign * vsb:g}",
                f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
                f"wrdata {sweep_file(vds, vsb)} {vectors}",
            ]
    lines += ["echo gmid_sweep_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Sweep output parser

def parse_sweep(path, device, rows=VGS_POINTS):
    """Read one wrdata file into arrays keyed by operating-point name and 'sweep'."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"sweep output {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"sweep output {path} is empty")

    expected = ["v-sweep"] + [instance_vector(device, quantity) for quantity in OPERATING_POINT]
    if lines[0] != expected:
        raise GmidError(f"sweep output {path} has header {' '.join(lines[0])!r}, "
                        f"expected {' '.join(expected)!r}")

    data = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{path}:{number}: unparsable number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path}:{number}: value is not finite")
        data.append(values)
    if len(data) != rows:
        raise GmidError(f"sweep output {path} has {len(data)} rows, expected {rows}")

    array = np.array(data)
    record = {"sweep": array[:, 0]}
    for index, quantity in enumerate(OPERATING_POINT, start=1):
        record[quantity] = array[:, index]
    return record


# Runs

class Run:
    def __init__(self, corner, device, length, folder):
        self.corner = corner
        self.device = device
        self.length = length
        self.folder = Path(folder)

    @property
    def label(self):
        return f"{self.corner} {self.device} L={length_tag(self.length)}"


def find_ngspice(ngspice):
    path = shutil.which(ngspice)
    if path is None:
        raise GmidError(f"ngspice not found (looked for {ngspice!r} on PATH)")
    return path


def execute(run, ngspice):
    """Simulate one run in its own folder and return its table columns."""
    deck = run.folder / "sweep.cir"
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=run.folder,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False,
    )
    log_path = run.folder / "ngspice.log"
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise GmidError(f"ngspice failed on {run.label} with exit code {result.returncode}, see {log_path}")
    errors = [line for line in result.stdout.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise GmidError(f"ngspice reported {errors[0].strip()!r} on {run.label}, see {log_path}")
    if "gmid_sweep_done" not in result.stdout:
        raise GmidError(f"ngspice stopped before the end of {run.label}, see {log_path}")

    parts = []
    for vds in VDS_VALUES:
        for vsb in VSB_VALUES:
            record = parse_sweep(run.folder / sweep_file(vds, vsb), run.device)
            parts.append(derive_table(record, vds, vsb, WIDTH))
    return {name: np.concatenate([part[name] for part in parts]) for name in COLUMNS}


def write_table(path, columns):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for index in range(len(columns[COLUMNS[0]])):
            writer.writerow([f"{columns[name][index]:.6g}" for name in COLUMNS])


def prepare_runs(corners, output):
    """Write the model headers and one deck per corner, device and length."""
    output = Path(output)
    runs = []
    for corner in corners:
        header_path = output / "runs" / corner / "models.spice"
        header = model_header(corner)
        header_path.parent.mkdir(parents=True, exist_ok=True)
        header_path.write_text(header)
        for device, (_, lengths) in DEVICES.items():
            for length in lengths:
                folder = output / "runs" / corner / f"{device}_{length_tag(length)}"
                folder.mkdir(parents=True, exist_ok=True)
                # remove old results so that a failed run can't leave a stale table behind
                for stale in folder.glob("sweep_*.txt"):
                    stale.unlink()
                table_path(output, corner, device, length).unlink(missing_ok=True)
                (folder / "sweep.cir").write_text(sweep_deck(corner, device, length, header_path.resolve()))
                runs.append(Run(corner, device, length, folder))
    return runs


def build(corners, output, jobs, ngspice="ngspice"):
    """Sweep every device and length at each corner and write the CSV tables."""
    ngspice = find_ngspice(ngspice)
    output = Path(output)
    runs = prepare_runs(corners, output)

    log(f"{len(runs)} runs at {', '.join(corners)} with {jobs} in parallel")
    start = time.monotonic()
    finished = 0
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(execute, run, ngspice): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            if future.cancelled():
                continue
            try:
                columns = future.result()
            except GmidError as error:
                failures.append(str(error))
                for pending in futures:
                    pending.cancel()
                continue
            write_table(table_path(output, run.corner, run.device, run.length), columns)
            finished += 1
            log(f"[{finished}/{len(runs)}] {run.label} done at {time.monotonic() - start:.1f} s")
    if failures:
        raise GmidError("; ".join(failures))
    log(f"tables written under {output}")


# Lookup

_TABLES = {}


def load_table(path):
    path = Path(path)
    key = (path.resolve(), path.stat().st_mtime_ns if path.is_file() else None)
    if key in _TABLES:
        return _TABLES[key]
    if not path.is_file():
        raise GmidError(f"table {path} is missing, build it with: python3 scripts/gmid.py build")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise GmidError(f"table {path} has an unexpected header {header!r}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(field) for field in row]
            except ValueError:
                raise GmidError(f"{path}:{number}: unparsable number") from None
            if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
                raise GmidError(f"{path}:{number}: expected {len(COLUMNS)} finite numbers")
            rows.append(values)
    if not rows:
        raise GmidError(f"table {path} has no rows")
    array = np.array(rows)
    table = {name: array[:, index] for index, name in enumerate(COLUMNS)}
    _TABLES[key] = table
    return table


def select_bias(table, vds, vsb):
    mask = (np.abs(table["vds_v"] - abs(vds)) < 1e-6) & (np.abs(table["vsb_v"] - abs(vsb)) < 1e-6)
    if not mask.any():
        pairs = sorted(set(zip(table["vds_v"], table["vsb_v"])))
        raise GmidError(f"no sweep at VDS={vds:g} V VSB={vsb:g} V, the table has {pairs}")
    selected = {name: values[mask] for name, values in table.items()}
    order = np.argsort(selected["vgs_v"])
    return {name: values[order] for name, values in selected.items()}


def inversion_branch(sweep):
    """Return the indices, rising in VGS, of the branch where gm/ID falls with VGS up to the top of the sweep.

    The pfet_01v8 model has a second gm/ID hump in weak inversion, so the branch
    stops at the first local peak below the top of the sweep to stay single-valued.
    """
    ratio = sweep["gm_id_per_v"]
    indices = [len(ratio) - 1]
    for index in range(len(ratio) - 2, -1, -1):
        if ratio[index] <= ratio[indices[-1]]:
            break
        indices.append(index)
    return np.array(indices[::-1])


def interpolate_at(sweep, gm_id):
    branch = inversion_branch(sweep)
    ratio = sweep["gm_id_per_v"][branch]
    low, high = ratio.min(), ratio.max()
    if not low <= gm_id <= high:
        raise GmidError(f"gm/ID {gm_id:g} is outside the inversion branch, {low:.3g} to {high:.3g} 1/V")

    # interpolate on rising gm/ID, and take ID/W on a log scale because it spans decades
    ratio = ratio[::-1]
    result = {"gm_id_per_v": float(gm_id)}
    for name in COLUMNS:
        if name == "gm_id_per_v":
            continue
        values = sweep[name][branch][::-1]
        if name == "id_w_ua_per_um":
            result[name] = float(np.exp(np.interp(gm_id, ratio, np.log(values))))
        else:
            result[name] = float(np.interp(gm_id, ratio, values))
    return result


def lookup(corner, device, length, gm_over_id, vds=0.9, vsb=0.0, root=DEFAULT_OUTPUT):
    """Interpolate a table row at one gm/ID (1/V). Units follow the CSV column names."""
    table = load_table(table_path(root, corner, device, length))
    return interpolate_at(select_bias(table, vds, vsb), gm_over_id)


def threshold(corner, device, length, vds=0.1, vsb=0.0, root=DEFAULT_OUTPUT):
    """Return the model Vth at the sweep point where VGS equals Vth."""
    table = load_table(table_path(root, corner, device, length))
    sweep = select_bias(table, vds, vsb)
    difference = sweep["vgs_v"] - sweep["vth_v"]
    crossings = np.nonzero((difference[:-1] < 0.0) & (difference[1:] >= 0.0))[0]
    if len(crossings) == 0:
        raise GmidError(f"VGS never reaches Vth in {corner} {device} L={length_tag(length)}")
    i = crossings[0]
    fraction = -difference[i] / (difference[i + 1] - difference[i])
    return float(sweep["vth_v"][i] + fraction * (sweep["vth_v"][i + 1] - sweep["vth_v"][i]))


# Summary and plot

def write_summary(root, corners, path):
    lines = [
        "# gm/ID sizing tables",
        "",
        f"Each table comes from ngspice DC sweeps of one {WIDTH:g} um wide finger with its junction areas, "
        f"with VGS swept from 0 to {VGS_STOP:g} V in {VGS_STEP * 1000:g} mV steps. "
        "PMOS voltages are given as magnitudes. "
        "The rows below are at VDS = 0.9 V and VSB = 0, and the full tables are in the CSV files beside this page. "
        "Query any point with `python3 scripts/gmid.py query --device DEVICE --length L --gm-id VALUE --corner CORNER`.",
        "",
        "Cgg includes the overlap capacitances, and fT = gm / (2 pi Cgg).",
        "",
        "gm/ID is read on the branch that falls from its last peak to the top of the sweep. "
        "The pfet_01v8 model has a second gm/ID hump in weak inversion, so at short L its branch ends "
        "below some of the targets, and those rows give the branch peak instead.",
        "",
    ]
    for device, (_, lengths) in DEVICES.items():
        lines += [f"## {device}", "",
                  "| L (um) | Corner | gm/ID (1/V) | VGS (V) | ID/W (uA/um) | gm/gds | fT (GHz) |",
                  "|---|---|---|---|---|---|---|"]
        for length in lengths:
            for corner in corners:
                sweep = select_bias(load_table(table_path(root, corner, device, length)), 0.9, 0.0)
                for target in SUMMARY_TARGETS:
                    try:
                        row = interpolate_at(sweep, target)
                    except GmidError:
                        peak = sweep["gm_id_per_v"][inversion_branch(sweep)].max()
                        lines.append(f"| {length:g} | {corner} | {target:g} | above the branch peak of {peak:.1f} | | | |")
                        continue
                    lines.append(
                        f"| {length:g} | {corner} | {target:g} | {row['vgs_v']:.3f} | "
                        f"{row['id_w_ua_per_um']:.3g} | {row['gm_gds']:.1f} | {row['ft_ghz']:.2f} |")
        lines.append("")

    lines += ["## Threshold voltage", "",
              "Vth is the model's value at the point where VGS equals it, at VSB = 0.", "",
              "| Device | L (um) | Corner | Vth at VDS 0.1 V (V) | Vth at VDS 0.9 V (V) |",
              "|---|---|---|---|---|"]
    for device, (_, lengths) in DEVICES.items():
        for length in lengths:
            for corner in corners:
                linear = threshold(corner, device, length, 0.1, 0.0, root)
                saturated = threshold(corner, device, length, 0.9, 0.0, root)
                lines.append(f"| {device} | {length:g} | {corner} | {linear:.3f} | {saturated:.3f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    log(f"summary written to {path}")


def plot(root, path, corner="tt", length=0.5):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for device in DEVICES:
        sweep = select_bias(load_table(table_path(root, corner, device, length)), 0.9, 0.0)
        axes.semilogx(sweep["id_w_ua_per_um"], sweep["gm_id_per_v"], label=device)
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"{corner}, L = {length:g} um, VDS = 0.9 V, VSB = 0")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        raise GmidError(f"plot {path} is {size} bytes, above 100 kB")
    log(f"plot written to {path} ({size} bytes)")


# Command line

def format_row(row):
    return (f"VGS={row['vgs_v']:.3f} V  ID/W={row['id_w_ua_per_um']:.4g} uA/um  "
            f"gm/gds={row['gm_gds']:.1f}  fT={row['ft_ghz']:.2f} GHz  Vth={row['vth_v']:.3f} V  "
            f"Cgg/W={row['cgg_w_ff_per_um']:.3f} fF/um  Cgs/W={row['cgs_w_ff_per_um']:.3f} fF/um  "
            f"Cgd/W={row['cgd_w_ff_per_um']:.3f} fF/um")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/ID sizing tables from ngspice sweeps")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="run the sweeps and write tables and summary")
    build_parser.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS), choices=list(CORNERS))
    build_parser.add_argument("--jobs", type=int, default=2)
    build_parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT)
    build_parser.add_argument("--ngspice", default="ngspice")
    build_parser.add_argument("--plot", action="store_true", help=f"also write {DEFAULT_PLOT.relative_to(REPOSITORY)}")

    plot_parser = commands.add_parser("plot", help="plot gm/ID against ID/W from built tables")
    plot_parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT)

    query_parser = commands.add_parser("query", help="print one interpolated row")
    query_parser.add_argument("--device", required=True)
    query_parser.add_argument("--length", type=float, required=True)
    query_parser.add_argument("--gm-id", type=float, required=True)
    query_parser.add_argument("--corner", default="tt")
    query_parser.add_argument("--vds", type=float, default=0.9)
    query_parser.add_argument("--vsb", type=float, default=0.0)
    query_parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT)

    options = parser.parse_args(arguments)
    try:
        if options.command == "build":
            if options.jobs < 1:
                raise GmidError("--jobs must be at least 1")
            build(options.corners, options.output, options.jobs, options.ngspice)
            write_summary(options.output, options.corners, options.output / "summary.md")
            if options.plot:
                plot(options.output, DEFAULT_PLOT)
        elif options.command == "plot":
            plot(options.output, DEFAULT_PLOT)
        else:
            device = short_name(options.device)
            row = lookup(options.corner, device, options.length, options.gm_id,
                         options.vds, options.vsb, options.output)
            print(f"{device} L={options.length:g} {options.corner} VDS={options.vds:g} V "
                  f"VSB={options.vsb:g} V gm/ID={options.gm_id:g}/V: {format_row(row)}")
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bitline loads for the block benches

The noise, stability and mux benches stand in for the sixteen cells, the offset bench for the
unselected pair's, the mux bench for the sense amplifier, and the column bench for the mux and the
sense amplifier, with one capacitor per line. This script measures those loads on the extracted column, mux and sense
amplifier by a small-signal probe at 1 MHz, C = Im(I) / (2 pi f V), so that the benches'
capacitors follow the drawn cells.
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gmid  # noqa: E402

FREQUENCY = 1e6
SUPPLY = 1.8


class LoadError(Exception):
    pass


def probe_deck(corner, circuit, includes, prepare=()):
    """A deck that drives node probe with 1 V ac at VDD and prints its capacitance in F.

    The control lines in prepare run before the ac analysis, to set the circuit's state.
    """
    lines = ["Bitline load probe", gmid.model_header(corner).rstrip()]
    lines += [f".include {path}" for path in includes]
    lines += [
        f"vdd vdd 0 {SUPPLY}",
        f"vhigh high 0 {SUPPLY}",
        f"vprobe probe 0 dc {SUPPLY} ac 1",
        f"vother other 0 dc {SUPPLY}",
        circuit,
        ".control",
        "set num_threads=1",
        *prepare,
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let capacitance = -imag(i(vprobe)) / (2 * pi * {FREQUENCY:g})",
        "echo \"capacitance_f = $&capacitance\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_capacitance(output):
    """Read the probe's figure; a missing or unparsed figure is an error."""
    match = re.search(r"^capacitance_f = (\S+)\s*$", output, re.M)
    if not match:
        raise LoadError("the probe printed no capacitance_f")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise LoadError(f"unparsed capacitance_f {match.group(1)!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise LoadError(f"capacitance_f of {value} is not a positive capacitance")
    return value


def measure(corner, circuit, includes, folder, prepare=()):
    if shutil.which("ngspice") is None:
        raise LoadError("ngspice is not installed")
    deck = Path(folder) / "probe.sp"
    deck.write_text(probe_deck(corner, circuit, includes, prepare))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise LoadError(f"ngspice failed on {deck}:\n{result.stderr[-2000:]}")
    return parse_capacitance(result.stdout)


# Circuits around node probe; the wordlines are low, PRE_N is high and pair 0 is selected
LOW_WORDLINES = " ".join(["0"] * 16)
COLUMN = f"xcolumn probe other {LOW_WORDLINES} high vdd 0 column"
PRECHARGE = "xprecharge probe other high vdd precharge"
COLUMN_AND_MUX = "\n".join([
    f"xcolumn bl other {LOW_WORDLINES} high vdd 0 column",
    f"xdummy bl1 blb1 {LOW_WORDLINES} high vdd 0 column",
    "xcolmux bl other bl1 blb1 high 0 0 high probe sblb vdd 0 colmux",
])

# Sense amplifier and write driver in the read phase: ISOLATE, AZ, SAE and WE low, PA_EN high
# The gate nodes float in the read phase, so an operating point would leave them wherever leakage
# puts them. Hold each at its auto-zero level through 1 GOhm instead, which is under 1 % of the
# gate node's admittance at 1 MHz.
def sense(line, other):
    return "\n".join([
        f"vaz az 0 dc {SUPPLY}",
        "vgate gate 0 dc 0",
        f"xsense {line} {other} 0 az high 0 0 dout dout_n vdd 0 sense_amp",
        "rholdp xsense.inp gate 1g",
        "rholdn xsense.inn gate 1g",
        f"xwdriver {line} {other} 0 0 vdd 0 wdriver",
    ])


SENSE = sense("probe", "other")
MUX_AND_SENSE = "\n".join([
    sense("sbl", "sblb"),
    f"xdummy bl1 blb1 {LOW_WORDLINES} high vdd 0 column",
    "xcolmux probe other bl1 blb1 high 0 0 high sbl sblb vdd 0 colmux",
])
SENSE_PREPARE = (
    "op",
    "let gate_level = v(xsense.inp)",
    "alter vgate dc = $&gate_level",
    "alter vaz dc = 0",
)

# Drawn cells come from their extraction, written by signoff extract
EXTRACTED = ("column", "colmux", "sense_amp", "wdriver")
SCHEMATIC = ("precharge",)


def netlists(folder):
    """The extracted netlist of each drawn cell and the schematic of the rest; a missing one is an error."""
    paths = {}
    for name in EXTRACTED:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise LoadError(f"{path} is missing: run make extract")
        paths[name] = path
    for name in SCHEMATIC:
        paths[name] = ROOT / "spice" / f"{name}.spice"
    return paths


def loads(corner, folder, extracted=ROOT / "build" / "extracted"):
    """Cell-side load without the precharge, the same seen through the mux, the sense input, and
    the mux and sense input seen from the column, in F."""
    folder = Path(folder)
    paths = netlists(extracted)
    figures = {}
    for name, circuit, includes, prepare in (
        ("column", COLUMN, ["column"], ()),
        ("precharge", PRECHARGE, ["precharge"], ()),
        ("column_and_mux", COLUMN_AND_MUX, ["column", "colmux"], ()),
        ("sense_input", SENSE, ["sense_amp", "wdriver"], SENSE_PREPARE),
        ("mux_and_sense", MUX_AND_SENSE, ["column", "colmux", "sense_amp", "wdriver"], SENSE_PREPARE),
    ):
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        print(f"probing {name} at {corner}", flush=True)
        figures[name] = measure(corner, circuit, [paths[cell] for cell in includes], run_folder, prepare)
    return {
        "cells_and_wire": figures["column"] - figures["precharge"],
        "through_mux": figures["column_and_mux"] - figures["precharge"],
        "sense_input": figures["sense_input"],
        "mux_and_sense": figures["mux_and_sense"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the extracted netlists")
    options = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        figures = loads(options.corner, folder, options.extracted)
    print(f"cells and wire per line, beside a precharge instance: {figures['cells_and_wire'] * 1e15:.2f} fF")
    print(f"column and mux seen from SBL, beside a precharge instance: {figures['through_mux'] * 1e15:.2f} fF")
    print(f"sense amplifier and write driver seen from SBL in the read phase: {figures['sense_input'] * 1e15:.2f} fF")
    print(f"mux, sense amplifier and write driver seen from the column in the read phase: {figures['mux_and_sense'] * 1e15:.2f} fF")


if __name__ == "__main__":
    try:
        main()
    except (LoadError, gmid.GmidError) as error:
        sys.exit(f"error: {error}")

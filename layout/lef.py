#!/usr/bin/env python3
"""LEF view of a drawn cell"""
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PIN_DATATYPE = 16

# Magic returns 0 after a failed command in a script, so the script traps its own errors and exits 1.
# A missing cell is no error to Magic, and "cellname list exists" gives the name or 0.
MAGIC_SCRIPT = """\
if {{[catch {{
    gds read {{{gds}}}
    if {{[cellname list exists {cell}] eq "0"}} {{
        error "the GDS holds no cell {cell}"
    }}
    load {cell}
    lef write {{{lef}}} -pinonly
}} message]}} {{
    puts stderr "error: $message"
    exit 1
}}
quit -noprompt
"""


class LefError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: float = 0.0
    height: float = 0.0
    pins: list = field(default_factory=list)


def progress(message):
    print(f"lef: {message}", flush=True)


def top_cell(gds, cell_name):
    if not gds.is_file():
        raise LefError(f"there is no {gds}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    if cell_name not in cells:
        raise LefError(f"{gds} holds no cell {cell_name}")
    return cells[cell_name]


def port_labels(cell):
    """Text labels of the cell that sit on a pin shape of their own layer."""
    found = set()
    for label in cell.labels:
        pins = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (label.layer, PIN_DATATYPE)]
        if any(polygon.contain(label.origin) for polygon in pins):
            found.add(label.text)
    return found


def read_lef(text):
    """Every MACRO of a LEF file with its SIZE and PIN names."""
    words = re.sub(r"#.*", " ", text).replace(";", " ; ").split()
    macros = {}
    macro = None
    index = 0
    while index < len(words):
        word = words[index]
        if macro is None:
            if word == "MACRO":
                if index + 1 >= len(words):
                    raise LefError("MACRO without a name")
                macro = Macro(words[index + 1])
                index += 1
        elif word == "SIZE":
            try:
                if words[index + 2] != "BY":
                    raise ValueError
                macro.width, macro.height = float(words[index + 1]), float(words[index + 3])
            except (IndexError, ValueError):
                raise LefError(f"MACRO {macro.name} has an unreadable SIZE") from None
            index += 3
        elif word == "PIN":
            if index + 1 >= len(words):
                raise LefError(f"MACRO {macro.name} has a PIN without a name")
            macro.pins.append(words[index + 1].replace("\\", ""))
            index += 1
        elif word == "END" and index + 1 < len(words) and words[index + 1] == macro.name:
            if macro.width <= 0 or macro.height <= 0:
                raise LefError(f"MACRO {macro.name} has no SIZE")
            macros[macro.name] = macro
            macro = None
            index += 1
        index += 1
    if macro is not None:
        raise LefError(f"MACRO {macro.name} has no END, so the file is cut off")
    return macros


def check(text, cell_name, ports):
    """The cell's macro, which must hold a PIN for every port label."""
    macros = read_lef(text)
    if cell_name not in macros:
        raise LefError(f"there is no MACRO {cell_name}")
    macro = macros[cell_name]
    missing = sorted(set(ports) - set(macro.pins))
    if missing:
        raise LefError(f"MACRO {cell_name} has no PIN for {', '.join(missing)}")
    return macro


def write_lef(gds, lef, cell_name):
    """Run one batch Magic session that reads the GDS and writes the cell's LEF."""
    if "PDK_ROOT" not in os.environ:
        raise LefError("PDK_ROOT is not set")
    rc_file = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc_file.exists():
        raise LefError(f"there is no {rc_file}")
    folder = lef.parent / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "write_lef.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), lef=lef.resolve(), cell=cell_name))
    log = folder / "magic.log"

    # remove the old view so that a silent Magic cannot leave it standing
    lef.unlink(missing_ok=True)

    progress(f"running Magic on {gds}, log in {log}")
    with open(log, "w") as output:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), script.name],
                                cwd=folder, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise LefError(f"Magic failed with exit code {result.returncode}, see {log}")
    if not lef.exists():
        raise LefError(f"Magic wrote no {lef}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF view of a drawn cell with Magic.")
    parser.add_argument("gds", type=Path, help="build/layout/CELL.gds, whose top cell is CELL")
    parser.add_argument("--output", type=Path, help="the LEF file (default build/lef/CELL.lef)")
    arguments = parser.parse_args(argv)
    cell_name = arguments.gds.stem
    lef = arguments.output or ROOT / "build" / "lef" / f"{cell_name}.lef"

    # read the ports from the GDS
    cell = top_cell(arguments.gds, cell_name)
    ports = port_labels(cell)
    if not ports:
        raise LefError(f"the top cell {cell_name} of {arguments.gds} has no label on a pin shape")
    (x0, y0), (x1, y1) = cell.bounding_box()
    progress(f"{cell_name} is {x1 - x0:.3f} by {y1 - y0:.3f} um, with {len(ports)} port labels: {' '.join(sorted(ports))}")

    write_lef(arguments.gds, lef, cell_name)

    # check the pins
    macro = check(lef.read_text(errors="replace"), cell_name, ports)
    progress(f"wrote {lef}: {macro.width:g} by {macro.height:g} um, {len(macro.pins)} pins")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LefError as error:
        sys.exit(f"error: {error}")

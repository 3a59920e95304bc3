"""Auto-zero loop stability on the extracted wiring"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice_netlist  # noqa: E402

TEMPLATE = ROOT / "benches" / "stability.sp"
SCHEMATIC = ROOT / "spice" / "sense_amp.spice"
CELL = "sense_amp"
STORAGE = "vppcap"
PLATES = (("capp", "inp"), ("capn", "inn"))

# Nets of the extracted cell and the bench nodes they land on. OUTP and OUTN are each joined to
# the far end of an auto-zero switch in the cell. The bench breaks them there and keeps their
# wiring on the preamplifier's side (yn, yp).
NETS = {
    "sbl": "sbl", "sblb": "sblb", "isolate": "isolate", "az": "az", "pa_en": "pa_en", "eq": "eq",
    "sae": "sae", "dout": "dout", "dout_n": "dout_n", "vdd": "vdd", "vss": "0", "0": "0",
    "capp": "capp", "capn": "capn", "inp": "inp", "inn": "inn", "latchp": "latchp", "latchn": "latchn",
    "outp": "yn", "outn": "yp",
}

FIGURES = ("v_az_v", "branch_current_ua", "tail_vds_mv", "loop_gain_dc", "crossover_hz",
           "phase_margin_deg", "preamp_gain", "preamp_offset_mv")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
TROUBLE = re.compile(r"\berror\b|\bfailed\b|no such vector", re.I)


class StabilityError(Exception):
    pass


def progress(message):
    print(f"stability: {message}", flush=True)


def instances(elements):
    """The subcircuit that each instance of a list of element lines places, by instance name."""
    return {words[0]: spice_netlist.subcircuit_of(words) for words in elements if words[0][0] == "x"}


def bench_node(net, cell_parts, bench_parts, subcircuits):
    """The bench node for a net of the extracted cell.

    An inner net of a part (xpreamp_tail) lands on the same node of the bench's own instance of
    that part (xpreamp.tail), which must place the same subcircuit and hold that node.
    """
    if net in NETS:
        return NETS[net]
    for instance in sorted(cell_parts, key=len, reverse=True):
        if not net.startswith(instance + "_"):
            continue
        inner = net[len(instance) + 1:]
        part = cell_parts[instance]
        if bench_parts.get(instance) != part:
            raise StabilityError(f"net {net} lies in {instance} ({part}), which the bench does not place")
        if part not in subcircuits:
            raise StabilityError(f"the netlist has no subcircuit {part}; list it in the bench's cell")
        ports, elements = subcircuits[part]
        nodes = set(ports).union(*(spice_netlist.element_nodes(words) for words in elements))
        if inner not in nodes:
            raise StabilityError(f"net {net}: {part} has no node {inner}")
        return f"{instance}.{inner}"
    raise StabilityError(f"the extracted {CELL} has a net {net} that the bench can't place")


def wiring(subcircuits, cell_parts, bench_parts, bench_nodes):
    """The extracted cell's capacitors summed by the pair of bench nodes they land on, in farads."""
    found = spice_netlist.flat_capacitors(subcircuits, CELL)
    if not found:
        raise StabilityError(f"the extracted {CELL} holds no capacitor")
    pairs = spice_netlist.couplings(found)

    # check that both storage capacitors are there
    for plate, gate in PLATES:
        spice_netlist.between(pairs, plate, gate)

    # sum each pair on the bench nodes it lands on
    placed = {}
    for (first, second), value in pairs.items():
        nodes = [bench_node(net, cell_parts, bench_parts, subcircuits) for net in (first, second)]
        for net, node in zip((first, second), nodes):
            if "." not in node and node not in bench_nodes:
                raise StabilityError(f"net {net} lands on {node}, which the bench does not have")
        if nodes[0] == nodes[1]:
            raise StabilityError(f"the capacitor between {first} and {second} would be shorted on {nodes[0]}")
        key = tuple(sorted(nodes))
        placed[key] = placed.get(key, 0.0) + value
    return placed


def capacitor_lines(placed):
    return [f"cwire{index} {first} {second} {value:.6g}"
            for index, ((first, second), value) in enumerate(sorted(placed.items()))]


def bench_body(template, replaced):
    """The template's title and its lines without the storage instances, the cells' own includes
    and .end; other includes get absolute paths, because the deck runs in the run folder."""
    lines = template.splitlines()
    if not lines or not lines[0].strip():
        raise StabilityError("the template has no title line")
    counts = {name: 0 for name in replaced}
    body = []
    for line in lines[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        if first in counts:
            counts[first] += 1
            continue
        if first == ".end":
            continue
        if first == ".include":
            if len(words) != 2:
                raise StabilityError(f"unreadable include {line!r}")
            path = words[1].strip("'\"")
            if path.startswith("spice/"):
                continue
            if not (ROOT / path).is_file():
                raise StabilityError(f"the template includes {path}, which is missing")
            line = f".include {ROOT / path}"
        body.append(line)
    for name, count in counts.items():
        if count != 1:
            raise StabilityError(f"the template places {name} {count} times, not once")
    return lines[0], body


def write_deck(template, netlist_text, schematic_text, header, netlist_path):
    """The stability deck with the extracted cell's capacitors in place of the storage instances."""
    # find the cell's parts and storage instances
    subcircuits = spice_netlist.read_subcircuits(netlist_text)
    schematic = spice_netlist.read_subcircuits(schematic_text)
    if CELL not in schematic:
        raise StabilityError(f"the schematic has no subcircuit {CELL}")
    cell_parts = instances(schematic[CELL][1])
    replaced = [name for name, part in cell_parts.items() if part == STORAGE]
    if not replaced:
        raise StabilityError(f"the schematic of {CELL} places no {STORAGE}")

    # read the bench without them
    title, body = bench_body(template, replaced)
    bench_elements = spice_netlist.read_netlist("\n".join(body))[0]
    bench_parts = instances(bench_elements)
    bench_nodes = {"0"}.union(*(spice_netlist.element_nodes(words) for words in bench_elements))

    # add the extracted capacitors
    placed = wiring(subcircuits, cell_parts, bench_parts, bench_nodes)
    lines = [
        title,
        f".include {header}",
        f".include {netlist_path}",
        ".control",
        "set num_threads=1",
        ".endc",
        *body,
        "",
        f"* capacitors of the extracted {CELL}, storage capacitors included",
        *capacitor_lines(placed),
        ".end",
        "",
    ]
    return "\n".join(lines), placed


def read_figures(log):
    """The figures that the deck printed. An error, a failed measure or a missing figure fails."""
    figures = {}
    for line in log.splitlines():
        text = line.strip()
        if TROUBLE.search(text):
            raise StabilityError(f"ngspice said {text!r}")
        match = FIGURE.match(text)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise StabilityError(f"{name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise StabilityError(f"{name} = {value} is not a number") from error
        if not math.isfinite(figures[name]):
            raise StabilityError(f"{name} = {value} is not finite")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StabilityError(f"the run printed no {', '.join(missing)}")
    return figures


def run(deck_path):
    log_path = deck_path.with_suffix(".log")
    try:
        with log_path.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=stream,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise StabilityError("ngspice is not installed") from error
    if result.returncode != 0:
        raise StabilityError(f"ngspice exited with {result.returncode}, see {log_path}")
    return log_path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    arguments = parser.parse_args(argv)
    try:
        # check what signoff passes
        for name, variable in (("folder", "SIGNOFF_DIR"), ("netlist", "SIGNOFF_NETLIST"), ("header", "SIGNOFF_HEADER")):
            if getattr(arguments, name) is None:
                raise StabilityError(f"no {name} given and {variable} is not set; run the bench through signoff")
        if not arguments.header.is_file():
            raise StabilityError(f"no header {arguments.header}")
        folder = arguments.folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # write the deck
        progress(f"reading {arguments.netlist}")
        deck, placed = write_deck(arguments.template.read_text(), arguments.netlist.read_text(),
                                  arguments.schematic.read_text(), arguments.header.resolve(),
                                  arguments.netlist.resolve())
        for plate, gate in PLATES:
            progress(f"{plate} to {gate}: {placed[tuple(sorted((plate, gate)))] * 1e15:.2f} fF")
        progress(f"{len(placed)} capacitors, {sum(placed.values()) * 1e15:.1f} fF in all")
        deck_path = folder / "stability.sp"
        deck_path.write_text(deck)

        # run it
        progress(f"running ngspice on {deck_path}")
        figures = read_figures(run(deck_path))
    except (StabilityError, spice_netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: can't read or write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Offset-storage capacitance of the sense amplifier"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice_netlist  # noqa: E402

# plate A and plate B of each VPP capacitor in spice/sense_amp.spice
PLATES = (("capp", "inp"), ("capn", "inn"))

CapacitanceError = spice_netlist.NetlistError
parse_value = spice_netlist.parse_capacitance


def storage_capacitance(text, cell="sense_amp", plates=PLATES):
    """Each plate pair's capacitance in fF, and the smaller of them."""
    subcircuits = spice_netlist.read_subcircuits(text)
    pairs = spice_netlist.couplings(spice_netlist.flat_capacitors(subcircuits, cell))
    figures = {f"{first}_{second}": spice_netlist.between(pairs, first, second) * 1e15
               for first, second in plates}
    return figures, min(figures.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist to read (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="sense_amp")
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("error: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    path = Path(arguments.netlist)
    print(f"reading {path}", flush=True)
    try:
        text = path.read_text()
        figures, smaller = storage_capacitance(text, arguments.cell)
    except (OSError, UnicodeDecodeError) as error:
        print(f"error: can't read {path}: {error}", file=sys.stderr)
        return 1
    except CapacitanceError as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_ff = {value:.4g}")
    print(f"smaller_ff = {smaller:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

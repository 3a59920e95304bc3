"""VPP and MiM capacitor density"""
import argparse
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import bitline_load  # noqa: E402
import common  # noqa: E402
import spice_netlist  # noqa: E402
import vpp  # noqa: E402
import vppcap  # noqa: E402

# Dielectric between neighbouring plate layers, met1 to met4, as the mean of the three via heights
VERTICAL_SPACING = sum(vpp.VIA_HEIGHT.values()) / len(vpp.VIA_HEIGHT)

SPACINGS = (0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0)
VARIANT_FINGERS = 16
VARIANT_LENGTH = 10.0
SUBSTRATE = "VSUBS"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class DensityError(Exception):
    pass


def progress(message):
    print(f"capacitor density: {message}", flush=True)


def value_ff(text):
    """A SPICE capacitance such as 58.97f or 1.2p, in fF."""
    try:
        return spice_netlist.parse_capacitance(text) * 1e15
    except spice_netlist.NetlistError as error:
        raise DensityError(str(error)) from error


def couplings(netlist):
    """Sum every capacitor of an extraction by its pair of nets, in fF, with the top level's nets
    keeping their names and an inner net n of instance x1 named x1/n."""
    try:
        top, subcircuits = spice_netlist.read_netlist(netlist)
        pairs = spice_netlist.couplings(spice_netlist.capacitors(spice_netlist.flatten(top, subcircuits)))
    except spice_netlist.NetlistError as error:
        raise DensityError(str(error)) from error
    return {pair: value * 1e15 for pair, value in pairs.items()}


def between(pairs, first, second):
    try:
        return spice_netlist.between(pairs, first, second)
    except spice_netlist.NetlistError as error:
        raise DensityError(str(error)) from error


def figures(coupling_ff, bottom_ff, area_um2):
    """Density in fF/um2 and the bottom plate as a share of the coupling."""
    if coupling_ff <= 0 or area_um2 <= 0:
        raise DensityError("a capacitor needs a positive coupling and area")
    return coupling_ff / area_um2, bottom_ff / coupling_ff


def run_magic(script, folder, log_name):
    rc_file = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    (folder / f"{log_name}.tcl").write_text("\n".join(script + ["quit -noprompt"]) + "\n")
    with open(folder / f"{log_name}.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), f"{log_name}.tcl"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise DensityError(f"Magic failed, see {folder / log_name}.log")


def extract_script(cell):
    return [f"load {cell}", "select top cell", "extract do local", "extract all",
            "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {cell}.spice"]


def vpp_variants(folder):
    """Draw and extract one capacitor for each finger spacing."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    names = {}
    for spacing in SPACINGS:
        name = f"vpp_{round(spacing * 1000)}"
        library.add(vppcap.vppcap(VARIANT_FINGERS, VARIANT_LENGTH, spacing, name))
        names[spacing] = name
    library.write_gds(str(folder / "variants.gds"))
    script = ["gds read variants.gds"]
    for name in names.values():
        script += extract_script(name)
    progress(f"extracting {len(names)} VPP variants in Magic")
    run_magic(script, folder, "variants")

    rows = []
    for spacing, name in names.items():
        pairs = couplings(read(folder / f"{name}.spice"))
        coupling = between(pairs, "A", "B")
        bottom = max(between(pairs, "A", SUBSTRATE), between(pairs, "B", SUBSTRATE))
        (x0, y0), (x1, y1) = library[name].bounding_box()
        area = (x1 - x0) * (y1 - y0)
        density, bottom_share = figures(coupling, bottom, area)
        rows.append({"capacitor": "vpp", "spacing_um": spacing, "ratio": spacing / VERTICAL_SPACING,
                     "coupling_ff": coupling, "bottom_ff": bottom, "area_um2": area,
                     "density_ff_um2": density, "bottom_share": bottom_share})
        progress(f"spacing {spacing} um: {coupling:.2f} fF on {area:.1f} um2, {density:.3f} fF/um2")
    return rows


def read(path):
    if not path.exists():
        raise DensityError(f"Magic wrote no {path}")
    return path.read_text()


def drawn_vpp(folder):
    """The capacitor as the sense amplifier holds it, on its own."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = vppcap.vppcap(name="vpp_drawn")
    library.add(cell)
    library.write_gds(str(folder / "drawn.gds"))
    run_magic(["gds read drawn.gds"] + extract_script("vpp_drawn"), folder, "drawn")
    pairs = couplings(read(folder / "vpp_drawn.spice"))
    coupling = between(pairs, "A", "B")
    bottom = max(between(pairs, "A", SUBSTRATE), between(pairs, "B", SUBSTRATE))
    (x0, y0), (x1, y1) = cell.bounding_box()
    return coupling, bottom, (x1 - x0) * (y1 - y0)


def mim(folder, side, corner):
    """A cap_mim_m3_1 from Magic's generator: the model's value plus the extracted wiring."""
    name = f"mim_{round(side * 100)}"
    script = [f"load {name}", "box values 0 0 0 0",
              f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 x{name} w {side} l {side}",
              "select top cell", "extract do local", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
              "ext2spice merge conservative", f"ext2spice -o {name}.spice", f"gds write {name}.gds"]
    run_magic(script, folder, name)
    netlist = read(folder / f"{name}.spice")
    top, bottom_net = mim_plates(netlist)
    pairs = couplings(netlist)
    probe_folder = folder / f"{name}_probe"
    probe_folder.mkdir(exist_ok=True)
    model_ff = bitline_load.measure(
        corner, f"xdevice probe 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}", [], probe_folder) * 1e15
    coupling = model_ff + pairs.get(tuple(sorted((top, bottom_net))), 0.0)
    bottom = between(pairs, bottom_net, SUBSTRATE)
    (x0, y0), (x1, y1) = gdstk.read_gds(str(folder / f"{name}.gds"))[name].bounding_box()
    return coupling, bottom, (x1 - x0) * (y1 - y0)


def mim_plates(netlist):
    """The top and bottom plate nets of the one cap_mim_m3_1 in an extraction."""
    try:
        top, subcircuits = spice_netlist.read_netlist(netlist)
        plates = [spice_netlist.element_nodes(words)[:2] for words in spice_netlist.flatten(top, subcircuits)
                  if words[0][0] == "x" and MIM in words]
    except spice_netlist.NetlistError as error:
        raise DensityError(str(error)) from error
    if len(plates) != 1:
        raise DensityError(f"expected one {MIM} in the extraction, found {len(plates)}")
    return plates[0]


def plot(rows, density_path, comparison_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    variants = [row for row in rows if row["capacitor"] == "vpp"]
    drawn = [row for row in rows if row["capacitor"] == "vpp drawn"][0]
    plate = [row for row in rows if row["capacitor"] == "cap_mim_m3_1"][0]

    # density against the spacing ratio
    figure, axes = plt.subplots(figsize=(4.5, 3.2))
    axes.plot([row["ratio"] for row in variants], [row["density_ff_um2"] for row in variants], "o-")
    axes.set_xlabel("finger spacing / metal-to-metal height")
    axes.set_ylabel("density (fF/um$^2$)")
    axes.set_title("VPP, met1 to met4, 0.4 um fingers")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(density_path, dpi=80)
    progress(f"wrote {density_path}")

    # VPP against MiM of the same value
    figure, (left, right) = plt.subplots(1, 2, figsize=(5.5, 3.2))
    labels = ["VPP", "MiM"]
    left.bar(labels, [drawn["density_ff_um2"], plate["density_ff_um2"]])
    left.set_ylabel("density (fF/um$^2$)")
    right.bar(labels, [drawn["bottom_share"] * 100, plate["bottom_share"] * 100])
    right.set_ylabel("bottom plate / plate to plate (%)")
    figure.suptitle(f"drawn VPP and cap_mim_m3_1, both about {drawn['coupling_ff']:.0f} fF")
    figure.tight_layout()
    figure.savefig(comparison_path, dpi=80)
    progress(f"wrote {comparison_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "density")
    parser.add_argument("--density-plot", type=Path, default=ROOT / "doc" / "plots" / "vpp_density.png")
    parser.add_argument("--comparison-plot", type=Path, default=ROOT / "doc" / "plots" / "capacitor_comparison.png")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    for tool in ("magic", "ngspice"):
        if shutil.which(tool) is None:
            raise DensityError(f"{tool} is not installed")
    options.output.mkdir(parents=True, exist_ok=True)

    rows = vpp_variants(options.output)
    coupling, bottom, area = drawn_vpp(options.output)
    density, share = figures(coupling, bottom, area)
    rows.append({"capacitor": "vpp drawn", "spacing_um": vppcap.FINGER_SPACE, "ratio": vppcap.FINGER_SPACE / VERTICAL_SPACING,
                 "coupling_ff": coupling, "bottom_ff": bottom, "area_um2": area,
                 "density_ff_um2": density, "bottom_share": share})
    progress(f"drawn VPP: {coupling:.2f} fF on {area:.1f} um2")

    # size the MiM capacitor to the drawn VPP capacitor from the kit's 2 fF/um2, then correct it once
    side = round((coupling / 2.0) ** 0.5, 2)
    progress(f"cap_mim_m3_1 of {side} by {side} um")
    mim_coupling, mim_bottom, mim_area = mim(options.output, side, options.corner)
    side = round(side * (coupling / mim_coupling) ** 0.5, 2)
    progress(f"cap_mim_m3_1 of {side} by {side} um")
    mim_coupling, mim_bottom, mim_area = mim(options.output, side, options.corner)
    density, share = figures(mim_coupling, mim_bottom, mim_area)
    rows.append({"capacitor": "cap_mim_m3_1", "spacing_um": "", "ratio": "",
                 "coupling_ff": mim_coupling, "bottom_ff": mim_bottom, "area_um2": mim_area,
                 "density_ff_um2": density, "bottom_share": share})
    progress(f"cap_mim_m3_1: {mim_coupling:.2f} fF on {mim_area:.1f} um2")

    with open(options.output / "density.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print("| Capacitor | Spacing (um) | Ratio | Coupling (fF) | Bottom plate (fF) | Area (um2) | Density (fF/um2) | Bottom share |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        ratio = f"{row['ratio']:.2f}" if row["ratio"] != "" else ""
        print(f"| {row['capacitor']} | {row['spacing_um']} | {ratio} | {row['coupling_ff']:.2f} | {row['bottom_ff']:.2f} | "
              f"{row['area_um2']:.1f} | {row['density_ff_um2']:.3f} | {row['bottom_share']:.3f} |")
    plot(rows, options.density_plot, options.comparison_plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DensityError, bitline_load.LoadError, common.LayoutError) as error:
        sys.exit(f"error: {error}")

"""Bitcell and column layout"""
import re
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import bitcell  # noqa: E402
import column  # noqa: E402
import common  # noqa: E402

LAYERS = [common.DIFF, common.TAP, bitcell.POLY, bitcell.NPC, common.LICON, common.LI1, common.MCON,
          common.MET1, common.VIA1, common.MET2, common.NWELL, common.NSDM, common.PSDM]
LABELS = {common.LABEL[common.MET1]: common.MET1, common.LABEL[common.MET2]: common.MET2}


def progress(message):
    print(f"layout: {message}", flush=True)


@pytest.fixture(scope="module")
def cell():
    return bitcell.bitcell()


@pytest.fixture(scope="module")
def flat_column():
    return column.column().flatten()


def shapes(cell, layer):
    return gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")


def mirror(polygons):
    return [gdstk.Polygon([(-x, y) for x, y in polygon.points]) for polygon in polygons]


def difference_area(first, second):
    return sum(polygon.area() for polygon in gdstk.boolean(first, second, "xor"))


def clipped(polygons, x0, y0, x1, y1):
    return gdstk.boolean(polygons, [gdstk.rectangle((x0, y0), (x1, y1))], "and")


def schematic_sizes(path, subcircuit):
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends", text, re.M | re.S).group(0)
    sizes = Counter()
    for line in body.splitlines():
        if line.startswith("x") and "sky130_fd_pr__" in line:
            width = float(re.search(r"\bw=([\d.]+)", line).group(1))
            length = float(re.search(r"\bl=([\d.]+)", line).group(1))
            sizes[(width, length)] += 1
    return sizes


def test_bitcell_halves_are_mirror_images_but_for_the_cross_coupling(cell):
    progress("bitcell mirror symmetry, layer by layer")
    for layer in LAYERS:
        drawn = shapes(cell, layer)
        if layer == common.LI1:
            # the storage nodes cross in li1 inside the PMOS strips, so compare li1 outside them only
            outer = bitcell.PLAN.supply_x + bitcell.HALF_CONTACT + bitcell.LI_BEYOND
            left = clipped(drawn, -bitcell.PLAN.edge, -1, -outer, bitcell.HEIGHT + 1)
            right = clipped(drawn, outer, -1, bitcell.PLAN.edge, bitcell.HEIGHT + 1)
            assert difference_area(left, mirror(right)) < 1e-6
        else:
            assert difference_area(drawn, mirror(drawn)) < 1e-6, layer


def test_bitcell_cross_coupling_is_the_only_asymmetry(cell):
    progress("bitcell li1 asymmetry lies between the PMOS strips")
    drawn = shapes(cell, common.LI1)
    odd = gdstk.boolean(drawn, mirror(drawn), "xor")
    assert odd
    limit = bitcell.PLAN.supply_x + bitcell.HALF_CONTACT + bitcell.LI_BEYOND + 1e-6
    for polygon in odd:
        (x0, _), (x1, _) = polygon.bounding_box()
        assert -limit <= x0 and x1 <= limit


def test_bitcell_devices_have_the_schematic_sizes(cell):
    progress("bitcell channels against spice/bitcell.spice")
    expected = schematic_sizes("spice/bitcell.spice", "bitcell")
    assert expected == Counter({(0.42, 0.5): 2, (0.42, 0.15): 2, (0.42, 0.8): 2})
    drawn = Counter()
    for gate in gdstk.boolean(shapes(cell, bitcell.POLY), shapes(cell, common.DIFF), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        # every bitcell gate runs across a vertical strip, so the width is along x
        drawn[(round(x1 - x0, 3), round(y1 - y0, 3))] += 1
    assert drawn == expected


def test_column_devices_have_the_schematic_sizes(flat_column):
    progress("column channels against spice/bitcell.spice and spice/precharge.spice")
    expected = Counter({size: count * column.CELLS
                        for size, count in schematic_sizes("spice/bitcell.spice", "bitcell").items()})
    expected += schematic_sizes("spice/precharge.spice", "precharge")
    drawn = Counter()
    base = column.CELLS * bitcell.HEIGHT
    for gate in gdstk.boolean(shapes(flat_column, bitcell.POLY), shapes(flat_column, common.DIFF), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        # the precharge gates run along y, across horizontal diffusions
        if y0 > base:
            drawn[(round(y1 - y0, 3), round(x1 - x0, 3))] += 1
        else:
            drawn[(round(x1 - x0, 3), round(y1 - y0, 3))] += 1
    assert drawn == expected


def test_every_wordline_crosses_both_bitlines_alike(flat_column):
    progress("wordline poly and met2 across BL and BLB")
    labels = {label.text: label.origin for label in flat_column.labels}
    poly = shapes(flat_column, bitcell.POLY)
    metal = shapes(flat_column, common.MET2)
    half = bitcell.PLAN.height / 2
    for index in range(column.CELLS):
        x, y = labels[f"WL{index}"]
        low, high = index * bitcell.HEIGHT, (index + 1) * bitcell.HEIGHT
        assert low < y < high
        for layer, drawn in (("poly", poly), ("met2", metal)):
            band = clipped(drawn, -bitcell.PLAN.edge, low, bitcell.PLAN.edge, high)
            assert difference_area(band, mirror(band)) < 1e-6, (index, layer)
            line = [polygon for polygon in band if polygon.contain((0, y))]
            assert len(line) == 1, (index, layer)
            for side in (-1, 1):
                assert line[0].contain((side * bitcell.PLAN.bitline_x, y)), (index, layer, side)
        assert abs(y - low - (half + (bitcell.WORD_Y - half) * (-1 if index % 2 else 1))) < 1e-6


def test_wordlines_rise_from_the_pins(flat_column):
    progress("WL0 next to the pins, WL15 next to the precharge")
    labels = {label.text: label.origin for label in flat_column.labels}
    heights = [labels[f"WL{index}"][1] for index in range(column.CELLS)]
    assert heights == sorted(heights)
    assert labels["BL"][1] < heights[0] and labels["BLB"][1] < heights[0]
    assert labels["PRE_N"][1] > heights[-1]


def test_every_column_port_is_labelled_on_metal_of_the_top_cell():
    progress("labels of spice/column.spice ports")
    text = (ROOT / "spice" / "column.spice").read_text()
    ports = re.search(r"^\.subckt column (.*)$", text, re.M).group(1).split()
    assert len(ports) == 21
    top = column.column()
    found = {}
    for label in top.labels:
        layer = LABELS.get((label.layer, label.texttype))
        assert layer is not None, label.text
        drawn = [polygon for polygon in top.polygons
                 if (polygon.layer, polygon.datatype) == layer and polygon.contain(label.origin)]
        pins = [polygon for polygon in top.polygons
                if (polygon.layer, polygon.datatype) == common.PIN[layer] and polygon.contain(label.origin)]
        assert drawn and pins, label.text
        found[label.text] = layer
    assert sorted(found) == sorted(ports)


def test_column_edges_are_supply_lines(flat_column):
    progress("outermost met1 on both long edges is VSS")
    metal = shapes(flat_column, common.MET1)
    (x0, y0), (x1, y1) = flat_column.bounding_box()
    for side in (-1, 1):
        outer = max(metal, key=lambda polygon: side * polygon.bounding_box()[1 if side > 0 else 0][0])
        (ox0, oy0), (ox1, oy1) = outer.bounding_box()
        assert abs((ox0 + ox1) / 2 - side * bitcell.PLAN.ground_x) < 1e-6
        assert oy1 - oy0 > 0.95 * (y1 - y0)
    labels = {label.text: label.origin for label in flat_column.labels}
    assert abs(labels["VSS"][0] + bitcell.PLAN.ground_x) < 1e-6


def test_schematics_hold_no_ideal_elements():
    progress("no R or C in the drawn schematics")
    for name in ("bitcell", "precharge", "column"):
        for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
            assert not re.match(r"^[rcRC]\w*\s", line), (name, line)

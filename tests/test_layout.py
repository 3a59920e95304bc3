"""Layout script"""
import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402


def progress(message):
    print(f"layout: {message}", flush=True)


def merged(cell, layer):
    """Shapes of one layer joined where they touch, grown by 1 nm so that abutting edges merge."""
    return gdstk.offset(cell.get_polygons(layer=layer[0], datatype=layer[1]), 0.001)


def rectangles(cell, layer, mirror_axis=None):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if mirror_axis is not None:
            x0, x1 = 2 * mirror_axis - x1, 2 * mirror_axis - x0
        found.add(tuple(round(value, 4) for value in (x0, y0, x1, y1)))
    return found


def test_vppcap_footprint_follows_fingers_and_length():
    progress("VPP capacitor of 6 fingers of 3 um")
    cell = draw.vppcap(6, 3.0)
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x1 - x0) == pytest.approx(6 * 0.4 + 5 * 0.3)
    assert (y1 - y0) == pytest.approx(3.0 + 2 * 0.3 + 2 * 0.4)


def test_vppcap_is_two_combs_a_spacing_apart_in_every_layer():
    progress("VPP capacitor combs in met1 to met4")
    cell = draw.vppcap(6, 3.0)
    for layer in draw.PLATE_LAYERS:
        combs = merged(cell, layer)
        assert len(combs) == 2, layer
        # grown by just under and just over half the 0.3 um spacing, the combs must not touch and then touch
        first, second = combs
        for growth, touching in ((0.14, False), (0.16, True)):
            overlap = gdstk.boolean(gdstk.offset([first], growth), gdstk.offset([second], growth), "and")
            assert bool(overlap) == touching, (layer, growth)


def test_vppcap_labels_each_plate_on_its_own_comb():
    progress("VPP capacitor plate labels")
    cell = draw.vppcap(6, 3.0)
    combs = merged(cell, draw.MET1)
    owners = {}
    for label in cell.labels:
        owners[label.text] = [index for index, comb in enumerate(combs) if comb.contain(label.origin)]
    assert sorted(owners) == ["A", "B"]
    assert len(owners["A"]) == 1 and len(owners["B"]) == 1 and owners["A"] != owners["B"]


def test_vppcap_refuses_a_single_finger_and_a_short_length():
    progress("VPP capacitor with one finger, and with fingers too short for a via")
    with pytest.raises(draw.LayoutError, match="two fingers"):
        draw.vppcap(1, 3.0)
    with pytest.raises(draw.LayoutError, match="two fingers"):
        draw.vppcap(6, 0.2)


def test_terminals_refuses_a_device_without_guard_ring():
    progress("device reader on a bare diffusion")
    cell = gdstk.Cell("bare")
    draw.rectangle(cell, draw.DIFF, 0, 0, 1, 1)
    with pytest.raises(draw.LayoutError, match="guard ring"):
        draw.terminals(cell)


def test_colmux_is_mirrored_and_labels_every_port(tmp_path):
    progress("column mux from Magic's devices")
    cell = draw.colmux(draw.generate(draw.MUX_DEVICES, tmp_path))
    (x0, _), (x1, _) = cell.bounding_box()
    axis = (x0 + x1) / 2
    for layer in (draw.MET1, draw.VIA1, draw.MET2):
        assert rectangles(cell, layer) == rectangles(cell, layer, mirror_axis=axis), layer
    origins = {(round(reference.origin[0], 4), round(reference.origin[1], 4)) for reference in cell.references}
    assert origins == {(round(2 * axis - x, 4), y) for x, y in origins}

    header = re.search(r"^\.subckt colmux (.*)$", (ROOT / "spice" / "colmux.spice").read_text(), re.M)
    assert {label.text for label in cell.labels} == set(header.group(1).split())

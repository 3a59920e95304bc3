"""Layout script"""
import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import colmux  # noqa: E402
import common  # noqa: E402
import sense_amp  # noqa: E402
import vppcap  # noqa: E402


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
    cell = vppcap.vppcap(6, 3.0)
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x1 - x0) == pytest.approx(6 * 0.4 + 5 * 0.3)
    assert (y1 - y0) == pytest.approx(3.0 + 2 * 0.3 + 2 * 0.4)


def test_vppcap_is_two_combs_a_spacing_apart_in_every_layer():
    progress("VPP capacitor combs in met1 to met4")
    cell = vppcap.vppcap(6, 3.0)
    for layer in vppcap.PLATE_LAYERS:
        combs = merged(cell, layer)
        assert len(combs) == 2, layer
        # grown by just under and just over half the 0.3 um spacing, the combs must not touch and then touch
        first, second = combs
        for growth, touching in ((0.14, False), (0.16, True)):
            overlap = gdstk.boolean(gdstk.offset([first], growth), gdstk.offset([second], growth), "and")
            assert bool(overlap) == touching, (layer, growth)


def test_vppcap_labels_each_plate_on_its_own_comb():
    progress("VPP capacitor plate labels")
    cell = vppcap.vppcap(6, 3.0)
    combs = merged(cell, common.MET1)
    owners = {}
    for label in cell.labels:
        owners[label.text] = [index for index, comb in enumerate(combs) if comb.contain(label.origin)]
    assert sorted(owners) == ["A", "B"]
    assert len(owners["A"]) == 1 and len(owners["B"]) == 1 and owners["A"] != owners["B"]


def test_vppcap_refuses_a_single_finger_and_a_short_length():
    progress("VPP capacitor with one finger, and with fingers too short for a via")
    with pytest.raises(common.LayoutError, match="two fingers"):
        vppcap.vppcap(1, 3.0)
    with pytest.raises(common.LayoutError, match="two fingers"):
        vppcap.vppcap(6, 0.2)


def test_terminals_refuses_a_device_without_guard_ring():
    progress("device reader on a bare diffusion")
    cell = gdstk.Cell("bare")
    common.rectangle(cell, common.DIFF, 0, 0, 1, 1)
    with pytest.raises(common.LayoutError, match="guard ring"):
        common.terminals(cell)


def test_colmux_is_mirrored_and_labels_every_port(tmp_path):
    progress("column mux from Magic's devices")
    cell = colmux.colmux(common.generate(colmux.MUX_DEVICES, tmp_path))
    (x0, _), (x1, _) = cell.bounding_box()
    axis = (x0 + x1) / 2
    for layer in (common.MET1, common.VIA1, common.MET2):
        assert rectangles(cell, layer) == rectangles(cell, layer, mirror_axis=axis), layer
    origins = {(round(reference.origin[0], 4), round(reference.origin[1], 4)) for reference in cell.references}
    assert origins == {(round(2 * axis - x, 4), y) for x, y in origins}

    header = re.search(r"^\.subckt colmux (.*)$", (ROOT / "spice" / "colmux.spice").read_text(), re.M)
    assert {label.text for label in cell.labels} == set(header.group(1).split())


# sense amplifier
# schematic instances of each drawn role
ROLES = {
    "keeper": ("preamp", ["xkeepp", "xkeepn"]),
    "clamp": ("preamp", ["xclampp", "xclampn"]),
    "isolation": ("preamp", ["xisop", "xison"]),
    "isolate_inverter_p": ("preamp", ["xisolatep"]),
    "isolate_inverter_n": ("preamp", ["xisolaten"]),
    "az_inverter_p": ("preamp", ["xazp"]),
    "az_inverter_n": ("preamp", ["xazn"]),
    "switch_n": ("preamp", ["xazpn", "xaznn"]),
    "switch_p": ("preamp", ["xazpp", "xaznp"]),
    "dummy_n": ("preamp", ["xdumpn", "xdumnn"]),
    "dummy_p": ("preamp", ["xdumpp", "xdumnp"]),
    "pair": ("preamp", ["xinp", "xinn"]),
    "equalizer": ("preamp", ["xequalizep", "xequalizen"]),
    "guard": ("preamp", ["xguardp", "xguardn"]),
    "load": ("preamp", ["xloadp", "xloadn"]),
    "helper": ("preamp", ["xhelpp", "xhelpn"]),
    "tail": ("preamp", ["xtail"]),
    "latch_tail": ("strongarm", ["xtail"]),
    "latch_pair": ("strongarm", ["xinp", "xinn"]),
    "latch_n": ("strongarm", ["xnp", "xnn"]),
    "latch_p": ("strongarm", ["xpp", "xpn"]),
    "reset": ("strongarm", ["xresetop", "xreseton", "xresetdp", "xresetdn"]),
    "nand_n": ("srlatch", ["xnq1", "xnq2", "xnb1", "xnb2"]),
    "nand_p": ("srlatch", ["xpq1", "xpq2", "xpb1", "xpb2"]),
}


def schematic_devices(name):
    """Model, width and length of each MOS instance of spice/NAME.spice."""
    devices = {}
    for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x") and any(word.startswith("w=") for word in words):
            values = dict(word.split("=") for word in words if "=" in word)
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            devices[words[0]] = (model, float(values["w"]), float(values["l"]))
    return devices


@pytest.fixture(scope="module")
def sense(tmp_path_factory):
    progress("sense amplifier from Magic's devices")
    cells = common.generate(sense_amp.sense_devices(), tmp_path_factory.mktemp("devices"))
    layout = sense_amp.SenseAmp(cells, vppcap.vppcap())
    layout.draw()
    return layout


def test_sense_sizes_match_the_schematics():
    progress("sense amplifier sizes against spice/preamp, strongarm and srlatch")
    covered = set()
    for role, (generator, width, length, _, _) in sense_amp.SENSE_SIZES.items():
        name, instances = ROLES[role]
        devices = schematic_devices(name)
        for instance in instances:
            assert devices[instance] == (f"sky130_fd_pr__{generator}", width, length), (role, instance)
            covered.add((name, instance))
    every = {(name, instance) for name in ("preamp", "strongarm", "srlatch") for instance in schematic_devices(name)}
    assert every == covered


def test_sense_draws_each_schematic_width_once(sense):
    progress("drawn fingers add up to the schematic widths")
    for role, (_, width, _, fingers, _) in sense_amp.SENSE_SIZES.items():
        rail = sense_amp.rail(role)
        drawn = [device for row in sense.placed.values() for device in row
                 if device.role == role and set(device.nets) != {rail}]
        assert len(drawn) * width / fingers == pytest.approx(width * len(ROLES[role][1])), role


def test_sense_halves_mirror_with_p_and_n_exchanged(sense):
    progress("sense amplifier halves")
    for row in sense.placed.values():
        found = {(round(device.x, 4), device.role, device.nets) for device in row}
        for x, role, (left, gate, right) in found:
            swap = [sense_amp.MIRROR.get(net, net) for net in (right, gate, left)]
            assert (round(-x, 4), role, tuple(swap)) in found or x == 0, (role, x)


def test_sense_input_pairs_have_dummies_at_their_ends(sense):
    progress("input pairs interdigitated between dummies")
    for row, role in (("switches", "pair"), ("latch", "latch_pair")):
        gates = [device.nets[1] for device in sense.placed[row] if device.role == role]
        pattern = {"pair": ["VSS", "inp", "inn", "VSS"],
                   "latch_pair": ["VSS", "outp", "outn", "outp", "outn", "VSS"]}[role]
        assert gates == pattern, row


def shapes(layout, net, mirrored=False):
    found = set()
    for layer, owner, (x0, y0, x1, y1) in layout.router.shapes:
        if owner == net:
            if mirrored:
                x0, x1 = -x1, -x0
            found.add((layer, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


def test_sense_gate_nodes_and_plates_are_routed_as_mirror_images(sense):
    progress("gate node and plate routes")
    for net, other in (("inp", "inn"), ("capp", "capn"), ("SBL", "SBLB")):
        assert shapes(sense, net) and shapes(sense, net) == shapes(sense, other, mirrored=True), net


def test_sense_clocks_are_symmetric_about_the_axis(sense):
    progress("clock routes")
    for net in ("AZ", "az_n", "PA_EN", "SAE", "ISOLATE", "EQ"):
        assert shapes(sense, net) and shapes(sense, net) == shapes(sense, net, mirrored=True), net


def wiring(layout, net, mirrored=False):
    """Routing shapes of a net in met1 and met3, without the via landings."""
    vias = {common.MET1: common.LANDING, common.MET3: sense_amp.JUMPER_WIDTH}
    found = set()
    for layer, x0, y0, x1, y1 in shapes(layout, net, mirrored):
        if layer not in vias:
            continue
        if abs(x1 - x0 - vias[layer]) < 1e-4 and abs(y1 - y0 - vias[layer]) < 1e-4:
            continue
        found.add((layer, x0, y0, x1, y1))
    return found


def test_sense_crossing_nets_differ_only_in_their_vias(sense):
    progress("stubs and links of crossing tracks")
    for net, other in (("outp", "outn"), ("latchp", "latchn"), ("DOUT", "DOUT_N")):
        assert wiring(sense, net) and wiring(sense, net) == wiring(sense, other, mirrored=True), net


def test_sense_equalizer_stacks_mirror_across_the_axis(sense):
    progress("output equalizer stacks")
    row = sorted(sense.placed["loads"], key=lambda device: device.x)
    stacks = [(index, device) for index, device in enumerate(row) if device.role in ("equalizer", "guard")]
    assert [device.role for _, device in stacks] == ["equalizer", "guard", "guard", "equalizer"]
    (first, left_eq), (second, left_guard), (third, right_guard), (fourth, right_eq) = stacks
    assert second == first + 1 and fourth == third + 1
    assert left_eq.x == pytest.approx(-right_eq.x) and left_guard.x == pytest.approx(-right_guard.x)

    # check the nets of each stack and its inner node
    assert (left_eq.nets, left_guard.nets) == (("outp", "EQ", "equalize_p"), ("equalize_p", "az_n", "outn"))
    assert (right_guard.nets, right_eq.nets) == (("outp", "az_n", "equalize_n"), ("equalize_n", "EQ", "outn"))
    assert shapes(sense, "equalize_p") == shapes(sense, "equalize_n", mirrored=True)


def test_sense_equalizer_stays_above_the_gate_nodes(sense):
    progress("equalizer nets against the gate nodes")
    gate_nodes = max(box[3] for _, net, box in sense.router.shapes if net in ("inp", "inn"))
    preamp = min(y for ys in sense.channels["preamp"]["tracks"].values() for y in ys)
    assert gate_nodes < preamp
    for net in ("EQ", "equalize_p", "equalize_n"):
        assert min(box[1] for _, owner, box in sense.router.shapes if owner == net) > preamp, net


def test_sense_capacitors_share_one_orientation(sense):
    progress("capacitor instances")
    capacitors = [reference for reference in sense.cell.references if reference.cell.name == "vppcap"]
    assert len(capacitors) == 2
    first, second = capacitors
    assert (first.rotation, first.x_reflection) == (second.rotation, second.x_reflection) == (0, False)
    assert first.origin[1] == second.origin[1] and first.origin[0] != second.origin[0]


def test_sense_labels_every_port(sense):
    progress("sense amplifier ports")
    header = re.search(r"^\.subckt sense_amp (.*)$", (ROOT / "spice" / "sense_amp.spice").read_text(), re.M)
    assert {label.text for label in sense.cell.labels} == set(header.group(1).split())


def test_sense_refuses_fingers_it_cannot_draw(monkeypatch):
    progress("sense amplifier sizes that cannot be drawn")
    sizes = dict(sense_amp.SENSE_SIZES)
    sizes["tail"] = ("nfet_01v8", 3.0, 0.15, 3, "split")
    monkeypatch.setattr(sense_amp, "SENSE_SIZES", sizes)
    with pytest.raises(common.LayoutError, match="even number"):
        sense_amp.per_half("tail")
    sizes["pair"] = ("nfet_01v8_lvt", 0.8, 0.5, 2, "side")
    with pytest.raises(common.LayoutError, match="under the 0.42 um minimum"):
        sense_amp.sense_devices()


def test_router_refuses_two_nets_too_close():
    progress("routing check")
    router = sense_amp.Router(gdstk.Cell("scratch"))
    router.add(common.MET2, "inp", 0, 0, 1, 0.32)
    router.add(common.MET2, "inp", 0, 0.4, 1, 0.72)
    router.check()
    router.add(common.MET2, "AZ", 0, 0.82, 1, 1.14)
    with pytest.raises(common.LayoutError, match="inp and AZ"):
        router.check()

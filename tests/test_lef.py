"""LEF view script"""
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"
sys.path.insert(0, str(ROOT / "layout"))
import lef  # noqa: E402


def progress(message):
    print(f"lef: {message}", flush=True)


def small_cell(name):
    """A met1 strap with a port label on its pin shape, and a probe label on bare met1."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (0.5, 3), layer=68, datatype=20))
    cell.add(gdstk.rectangle((0, 0), (0.5, 3), layer=68, datatype=16))
    cell.add(gdstk.Label("A", (0.25, 1.5), layer=68, texttype=5))
    cell.add(gdstk.rectangle((1, 0), (1.5, 3), layer=68, datatype=20))
    cell.add(gdstk.Label("probe", (1.25, 1.5), layer=68, texttype=5))
    return cell


def test_macros_are_read_with_size_and_pins():
    progress("two macros of a known file")
    macros = lef.read_lef((CASES / "good.lef").read_text())
    assert sorted(macros) == ["pair", "spare"]
    assert macros["pair"].width == pytest.approx(4.25)
    assert macros["pair"].height == pytest.approx(2.75)
    assert macros["pair"].pins == ["A", "Y", "VSS"]
    assert macros["spare"].pins == ["Z"]


def test_every_port_has_a_pin():
    progress("ports A, Y and VSS against the good file")
    macro = lef.check((CASES / "good.lef").read_text(), "pair", {"A", "Y", "VSS"})
    assert macro.name == "pair"


def test_a_missing_pin_fails():
    progress("port Y against a file without its pin")
    with pytest.raises(lef.LefError, match="no PIN for Y"):
        lef.check((CASES / "missing_pin.lef").read_text(), "pair", {"A", "Y", "VSS"})


def test_a_missing_macro_fails():
    progress("a cell that the file does not hold")
    with pytest.raises(lef.LefError, match="no MACRO colmux"):
        lef.check((CASES / "good.lef").read_text(), "colmux", {"A"})


def test_a_cut_off_or_garbled_file_fails():
    progress("a file cut off in a pin, and a SIZE without BY")
    with pytest.raises(lef.LefError, match="cut off"):
        lef.read_lef((CASES / "cut_off.lef").read_text())
    with pytest.raises(lef.LefError, match="unreadable SIZE"):
        lef.read_lef((CASES / "garbled_size.lef").read_text())
    with pytest.raises(lef.LefError, match="no MACRO pair"):
        lef.check("", "pair", {"A"})


def test_only_labels_on_pin_shapes_are_ports(tmp_path):
    progress("a port label and a probe label")
    assert lef.port_labels(small_cell("strap")) == {"A"}

    progress("a GDS whose top cell is named otherwise")
    library = gdstk.Library()
    library.add(small_cell("strap"))
    library.write_gds(str(tmp_path / "other.gds"))
    with pytest.raises(lef.LefError, match="holds no cell other"):
        lef.top_cell(tmp_path / "other.gds", "other")


def test_magic_writes_the_pin(tmp_path):
    progress("Magic on a cell of one strap")
    library = gdstk.Library()
    library.add(small_cell("strap"))
    library.write_gds(str(tmp_path / "strap.gds"))
    assert lef.main([str(tmp_path / "strap.gds"), "--output", str(tmp_path / "strap.lef")]) == 0
    macro = lef.check((tmp_path / "strap.lef").read_text(), "strap", {"A"})
    assert macro.pins == ["A"]
    assert macro.width == pytest.approx(1.5)
    assert macro.height == pytest.approx(3.0)

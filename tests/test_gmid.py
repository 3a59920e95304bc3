# gm/ID table tests

import math
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
sys.path.insert(0, str(REPOSITORY / "scripts"))

import gmid  # noqa: E402

TABLES = CASES / "gmid_table"


def progress(message):
    print(f"test_gmid: {message}", flush=True)


# Formulas

def test_transit_frequency_known_value():
    progress("fT formula")
    assert gmid.transit_frequency(2.0 * math.pi * 1e-4, 1e-13) == pytest.approx(1e9, rel=1e-9, abs=0)


def test_gm_over_id_is_positive_for_both_polarities():
    progress("gm/ID formula")
    assert gmid.gm_over_id(1e-3, 1e-4) == pytest.approx(10.0)
    assert gmid.gm_over_id(1e-3, -1e-4) == pytest.approx(10.0)


def test_gate_capacitances_add_overlap_and_flip_sign():
    progress("gate capacitances")
    record = {"cgg": 1e-14, "cgs": -8e-15, "cgd": -1e-16, "cgso": 1e-15, "cgdo": 1e-15, "cgbo": 2e-16}
    cgg, cgs, cgd = gmid.gate_capacitances(record)
    assert cgg == pytest.approx(1.22e-14, rel=1e-9, abs=0)
    assert cgs == pytest.approx(9e-15, rel=1e-9, abs=0)
    assert cgd == pytest.approx(1.1e-15, rel=1e-9, abs=0)


def test_derive_table_mirrors_pmos_sweep():
    progress("PMOS sweep mirrored to magnitudes")
    record = {name: np.array([value]) for name, value in {
        "sweep": -0.8, "id": -5e-5, "gm": 4e-4, "gds": 1e-5, "vth": -0.4, "cgg": 1e-14,
        "cgs": -8e-15, "cgd": -1e-16, "cgso": 1e-15, "cgdo": 1e-15, "cgbo": 0.0}.items()}
    columns = gmid.derive_table(record, -0.9, 0.3, 5.0)
    assert columns["vds_v"][0] == pytest.approx(0.9)
    assert columns["vsb_v"][0] == pytest.approx(0.3)
    assert columns["vgs_v"][0] == pytest.approx(0.8)
    assert columns["vth_v"][0] == pytest.approx(0.4)
    assert columns["gm_id_per_v"][0] == pytest.approx(8.0)
    assert columns["id_w_ua_per_um"][0] == pytest.approx(10.0)
    assert columns["gm_gds"][0] == pytest.approx(40.0)
    assert columns["cgg_w_ff_per_um"][0] == pytest.approx(2.4)
    assert columns["cgs_w_ff_per_um"][0] == pytest.approx(1.8)
    assert columns["cgd_w_ff_per_um"][0] == pytest.approx(0.22)
    assert columns["ft_ghz"][0] == pytest.approx(4e-4 / (2.0 * math.pi * 1.2e-14) * 1e-9, rel=1e-9, abs=0)


def test_derive_table_rejects_zero_current():
    progress("zero current")
    record = {name: np.array([1e-15]) for name in gmid.OPERATING_POINT}
    record["sweep"] = np.array([0.0])
    record["id"] = np.array([0.0])
    with pytest.raises(gmid.GmidError, match="zero drain current"):
        gmid.derive_table(record, 0.9, 0.0, 5.0)


# Sweep parser

def test_parse_sweep_reads_hand_written_output():
    progress("parse hand-written sweep")
    record = gmid.parse_sweep(CASES / "gmid_sweep_nfet.txt", "nfet_01v8", rows=4)
    assert record["sweep"].tolist() == pytest.approx([0.0, 0.6, 0.8, 1.8])
    assert record["gm"][2] == pytest.approx(4e-4)
    assert record["cgs"][2] == pytest.approx(-8e-15, rel=1e-9, abs=0)
    columns = gmid.derive_table(record, 0.9, 0.0, 5.0)
    assert columns["gm_id_per_v"][2] == pytest.approx(8.0)
    assert columns["id_w_ua_per_um"][2] == pytest.approx(10.0)
    assert columns["ft_ghz"][2] == pytest.approx(5.3052, rel=1e-4)


def test_parse_sweep_rejects_other_device_header():
    progress("parse with the wrong device")
    with pytest.raises(gmid.GmidError, match="header"):
        gmid.parse_sweep(CASES / "gmid_sweep_nfet.txt", "pfet_01v8", rows=4)


@pytest.mark.parametrize("name, message", [
    ("gmid_sweep_garbled.txt", "unparsable"),
    ("gmid_sweep_truncated.txt", "rows"),
    ("gmid_sweep_absent.txt", "missing"),
])
def test_parse_sweep_rejects_bad_output(name, message):
    progress(f"parse {name}")
    with pytest.raises(gmid.GmidError, match=message):
        gmid.parse_sweep(CASES / name, "nfet_01v8", rows=4)


def test_parse_sweep_rejects_empty_and_short_lines(tmp_path):
    progress("parse empty and short output")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(gmid.GmidError, match="empty"):
        gmid.parse_sweep(empty, "nfet_01v8", rows=4)
    short = tmp_path / "short.txt"
    lines = (CASES / "gmid_sweep_nfet.txt").read_text().splitlines()
    short.write_text("\n".join(lines[:2] + [" 0.8 5e-05"] + lines[3:]) + "\n")
    with pytest.raises(gmid.GmidError, match="fields"):
        gmid.parse_sweep(short, "nfet_01v8", rows=4)


# Lookup

def test_lookup_interpolates_saturation_table():
    progress("lookup at VDS 0.9")
    row = gmid.lookup("tt", "nfet_01v8_lvt", 0.5, 15.0, root=TABLES)
    assert row["vgs_v"] == pytest.approx(0.45)
    assert row["id_w_ua_per_um"] == pytest.approx(2.0)
    assert row["gm_gds"] == pytest.approx(25.0)
    assert row["ft_ghz"] == pytest.approx(1.25)
    assert row["cgs_w_ff_per_um"] == pytest.approx(1.4)


def test_lookup_selects_bias_and_accepts_kit_prefix():
    progress("lookup at VDS 0.1")
    row = gmid.lookup("tt", "sky130_fd_pr__nfet_01v8_lvt", 0.5, 14.0, vds=0.1, root=TABLES)
    assert row["vgs_v"] == pytest.approx(0.45)
    assert row["id_w_ua_per_um"] == pytest.approx(0.8)
    assert row["gm_gds"] == pytest.approx(4.5)


def test_lookup_stays_on_inversion_branch():
    progress("lookup near the branch peak")
    row = gmid.lookup("tt", "nfet_01v8_lvt", 0.5, 24.5, root=TABLES)
    assert row["vgs_v"] == pytest.approx(0.31)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup("tt", "nfet_01v8_lvt", 0.5, 26.0, root=TABLES)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup("tt", "nfet_01v8_lvt", 0.5, 3.0, root=TABLES)


def test_lookup_rejects_missing_inputs():
    progress("lookup with missing inputs")
    with pytest.raises(gmid.GmidError, match="no sweep"):
        gmid.lookup("tt", "nfet_01v8_lvt", 0.5, 12.0, vsb=0.3, root=TABLES)
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.lookup("ss_cold", "nfet_01v8_lvt", 0.5, 12.0, root=TABLES)
    with pytest.raises(gmid.GmidError, match="unknown device"):
        gmid.lookup("tt", "nokit_nfet", 0.5, 12.0, root=TABLES)


def test_lookup_rejects_garbled_table():
    progress("lookup on a garbled table")
    with pytest.raises(gmid.GmidError, match="unparsable"):
        gmid.lookup("tt", "nfet_01v8", 0.5, 12.0, root=TABLES)


def test_threshold_interpolates_crossing():
    progress("threshold crossing")
    assert gmid.threshold("tt", "nfet_01v8_lvt", 0.5, vds=0.1, root=TABLES) == pytest.approx(0.45)


def test_query_prints_row(capsys):
    progress("query command")
    status = gmid.main(["query", "--device", "nfet_01v8_lvt", "--length", "0.5", "--gm-id", "15",
                        "--corner", "tt", "--output", str(TABLES)])
    output = capsys.readouterr().out
    assert status == 0
    assert "VGS=0.450 V" in output
    assert "ID/W=2 uA/um" in output


# Build failures

@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    combined = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined"
    for corner in gmid.DEFAULT_CORNERS:
        for name in gmid.model_header_files(corner):
            path = combined / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return combined


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_build_fails_without_ngspice(tmp_path, capsys):
    progress("build without ngspice")
    status = gmid.main(["build", "--corners", "tt", "--output", str(tmp_path / "out"),
                        "--ngspice", str(tmp_path / "absent" / "ngspice")])
    assert status == 1
    assert "ngspice not found" in capsys.readouterr().err


def test_build_fails_without_kit(tmp_path, monkeypatch):
    progress("build with a wrong kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.build(["tt"], tmp_path / "out", 1, ngspice=fake_ngspice(tmp_path, "sys.exit(0)"))


def test_build_fails_when_ngspice_fails(tmp_path, fake_kit):
    progress("build with a failing ngspice")
    ngspice = fake_ngspice(tmp_path, "print('simulation interrupted')\nsys.exit(1)")
    with pytest.raises(gmid.GmidError, match="exit code 1"):
        gmid.build(["tt"], tmp_path / "out", 2, ngspice=ngspice)


def test_build_fails_on_reported_error(tmp_path, fake_kit):
    progress("build with an ngspice error line")
    ngspice = fake_ngspice(tmp_path, "print('Error: unknown subckt')\nprint('gmid_sweep_done')")
    with pytest.raises(gmid.GmidError, match="unknown subckt"):
        gmid.build(["tt"], tmp_path / "out", 1, ngspice=ngspice)


def test_build_fails_on_missing_output(tmp_path, fake_kit):
    progress("build with missing sweep output")
    ngspice = fake_ngspice(tmp_path, "print('gmid_sweep_done')")
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.build(["tt"], tmp_path / "out", 2, ngspice=ngspice)
    assert not list((tmp_path / "out").glob("tt/*.csv"))


def test_build_fails_on_garbled_output(tmp_path, fake_kit):
    progress("build with garbled sweep output")
    body = ("from pathlib import Path\n"
            "for vds in ('0.10', '0.90'):\n"
            "    for vsb in ('0.00', '0.30'):\n"
            "        Path(f'sweep_vds{vds}_vsb{vsb}.txt').write_text('v-sweep garbage\\n1 2\\n')\n"
            "print('gmid_sweep_done')")
    with pytest.raises(gmid.GmidError, match="header"):
        gmid.build(["tt"], tmp_path / "out", 1, ngspice=fake_ngspice(tmp_path, body))


# Real sweep

@pytest.mark.ngspice
def test_real_sweep_of_one_device(tmp_path):
    progress("one ngspice sweep at tt")
    ngspice = gmid.find_ngspice("ngspice")
    runs = [run for run in gmid.prepare_runs(["tt"], tmp_path)
            if run.device == "nfet_01v8_lvt" and run.length == 0.5]
    columns = gmid.execute(runs[0], ngspice)
    saturated = (columns["vds_v"] == 0.9) & (columns["vsb_v"] == 0.0)
    assert saturated.sum() == gmid.VGS_POINTS
    vgs = columns["vgs_v"][saturated]
    ratio = columns["gm_id_per_v"][saturated]
    assert vgs[0] == pytest.approx(0.0, abs=1e-9)
    assert vgs[-1] == pytest.approx(1.8, abs=1e-6)
    assert 20.0 < ratio[0] < 40.0
    assert ratio[-1] < 5.0
    assert 0.3 < columns["vth_v"][saturated][30] < 0.7
    assert np.all(columns["cgd_w_ff_per_um"] > 0.0)

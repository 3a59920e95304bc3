"""Read error sweep"""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import error_rate  # noqa: E402


def write(folder, corner, **values):
    path = folder / corner / "parameters.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"corner": corner, **values}))


def test_table_of_known_sigmas(tmp_path):
    write(tmp_path, "tt", sigma_mv=3.0, noise_mv=4.0, mean_mv=2.0)
    write(tmp_path, "fs_hot", sigma_mv=3.0, noise_mv=4.0, mean_mv=-2.0)
    corners = {corner: error_rate.read_parameters(tmp_path, corner) for corner in ("tt", "fs_hot")}
    text = error_rate.table(corners)
    print(text)
    # 5 mV in all, Q((20 - 2) / 5) at 20 mV on the worse polarity, and 5.9978 sigma plus the mean for 1e-9
    for corner in ("tt", "fs_hot"):
        line = next(line for line in text.splitlines() if line.startswith(f"| {corner} |"))
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        assert cells[4] == "1.6e-04"
        assert cells[-1] == "32.0"


def test_curve_falls_with_swing(tmp_path):
    write(tmp_path, "tt", sigma_mv=3.0, noise_mv=4.0, mean_mv=0.0)
    probabilities = error_rate.curve(error_rate.read_parameters(tmp_path, "tt"))
    assert probabilities[0] == pytest.approx(0.02275013, rel=1e-6, abs=0)
    assert all(later <= earlier for earlier, later in zip(probabilities, probabilities[1:]))


@pytest.mark.parametrize("content, message", [
    ("{", "not JSON"),
    ('{"corner": "tt", "sigma_mv": "3.0", "noise_mv": 0.7, "mean_mv": 0.1}', "not a number"),
    ('{"corner": "tt", "noise_mv": 0.7, "mean_mv": 0.1}', "sigma_mv"),
    ('{"corner": "ss_cold", "sigma_mv": 3.0, "noise_mv": 0.7, "mean_mv": 0.1}', "written at corner"),
    ('{"corner": "tt", "sigma_mv": 0.0, "noise_mv": 0.7, "mean_mv": 0.1}', "impossible"),
])
def test_bad_parameters_fail(tmp_path, content, message):
    path = tmp_path / "tt" / "parameters.json"
    path.parent.mkdir()
    path.write_text(content)
    with pytest.raises(error_rate.SweepError, match=message):
        error_rate.read_parameters(tmp_path, "tt")


def test_missing_corner_writes_no_plot(tmp_path):
    write(tmp_path, "tt", sigma_mv=3.0, noise_mv=0.7, mean_mv=0.1)
    plot = tmp_path / "read_error.png"
    status = error_rate.main([str(tmp_path), "--corners", "tt,ss_cold", "--plot", str(plot)])
    assert status != 0
    assert not plot.exists()


def test_plot_of_two_corners(tmp_path):
    write(tmp_path, "tt", sigma_mv=3.8, noise_mv=0.7, mean_mv=0.3)
    write(tmp_path, "fs_hot", sigma_mv=4.7, noise_mv=0.8, mean_mv=0.3)
    plot = tmp_path / "read_error.png"
    assert error_rate.main([str(tmp_path), "--corners", "tt,fs_hot", "--plot", str(plot)]) == 0
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

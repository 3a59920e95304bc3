"""Residual-offset model equations"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import offset as model  # noqa: E402


def test_lvt_sigma_is_the_coefficient_over_root_area():
    sigma = model.finger_sigma("nfet_01v8_lvt", 4.0, 0.25, 5.456e-3)
    print(f"nfet_01v8_lvt 4 by 0.25 um: {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(5.456e-3, rel=1e-9, abs=0)


def test_nfet_01v8_carries_the_kit_geometry_term():
    # 3.356 mV um / sqrt(0.15 um2) * 1.418667 * 1.21 * 1.372333, by hand
    sigma = model.finger_sigma("nfet_01v8", 1.0, 0.15, 3.356e-3)
    print(f"nfet_01v8 1 by 0.15 um: {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(20.413e-3, rel=1e-3, abs=0)


def test_fingers_add_up_to_the_whole_device():
    whole = model.device_sigma("pfet_01v8_lvt", [1.2], 1.5, 1.089e-2)
    split = model.device_sigma("pfet_01v8_lvt", [0.6, 0.6], 1.5, 1.089e-2)
    print(f"one finger {whole * 1e3:.4f} mV, two fingers {split * 1e3:.4f} mV")
    assert split == pytest.approx(whole, rel=1e-9, abs=0)
    assert whole == pytest.approx(1.089e-2 / math.sqrt(1.8), rel=1e-9, abs=0)


@pytest.mark.parametrize("model_name, width, length, coefficient", [
    ("nfet_nokit", 1.0, 0.15, 3e-3),
    ("nfet_01v8_lvt", 0.0, 0.15, 3e-3),
    ("nfet_01v8_lvt", 1.0, 0.15, 0.0),
    ("nfet_01v8_lvt", 1.0, 0.15, float("nan")),
])
def test_impossible_device_fails(model_name, width, length, coefficient):
    with pytest.raises(model.ModelError):
        model.finger_sigma(model_name, width, length, coefficient)


def shares(gate_sensitivity=0.02, preamplifier_sensitivity=0.23, latch_sensitivity=0.85):
    return [
        model.Share("switch", model.GATE, gate_sensitivity, 0.01),
        model.Share("pair", model.PREAMPLIFIER, preamplifier_sensitivity, 0.005),
        model.Share("latch pair", model.LATCH, latch_sensitivity, 0.005),
    ]


def test_offset_refers_each_group_through_its_own_gain():
    # 0.2 mV / 0.8 and 1.15 mV / 0.8 from the gates, 4.25 mV / 3.2 from the latch, in quadrature
    residual = model.offset(shares(), alpha=0.8, gain=4.0)
    print(f"switches {residual.switches * 1e3:.4f} mV, preamplifier {residual.preamplifier * 1e3:.4f} mV, "
          f"latch {residual.latch * 1e3:.4f} mV, total {residual.sigma * 1e3:.4f} mV")
    assert residual.switches == pytest.approx(0.25e-3, rel=1e-9, abs=0)
    assert residual.preamplifier == pytest.approx(1.4375e-3, rel=1e-9, abs=0)
    assert residual.latch == pytest.approx(1.328125e-3, rel=1e-9, abs=0)
    assert residual.sigma == pytest.approx(1.973024e-3, rel=1e-6, abs=0)


def test_preamplifier_gain_divides_the_latch_alone():
    low = model.offset(shares(), alpha=0.8, gain=4.0)
    high = model.offset(shares(), alpha=0.8, gain=8.0)
    assert high.latch == pytest.approx(low.latch / 2, rel=1e-9, abs=0)
    assert high.switches == pytest.approx(low.switches, rel=1e-9, abs=0)
    assert high.preamplifier == pytest.approx(low.preamplifier, rel=1e-9, abs=0)


def test_alpha_divides_every_group():
    full = model.offset(shares(), alpha=0.8, gain=4.0)
    half = model.offset(shares(), alpha=0.4, gain=4.0)
    assert half.sigma == pytest.approx(2 * full.sigma, rel=1e-9, abs=0)


def test_a_sensitivity_of_either_sign_adds_its_size():
    assert model.offset(shares(latch_sensitivity=-0.85), 0.8, 4.0).sigma == \
        pytest.approx(model.offset(shares(), 0.8, 4.0).sigma, rel=1e-12, abs=0)


@pytest.mark.parametrize("alpha, gain", [(0.0, 4.0), (-0.8, 4.0), (2.0, 4.0), (0.8, 0.0), (0.8, -4.0)])
def test_impossible_gains_fail(alpha, gain):
    with pytest.raises(model.ModelError):
        model.offset(shares(), alpha, gain)


def test_a_missing_group_fails():
    with pytest.raises(model.ModelError, match="latch"):
        model.offset(shares()[:2], 0.8, 4.0)


def test_an_unknown_group_fails():
    with pytest.raises(model.ModelError):
        model.offset(shares() + [model.Share("other", "bitline", 1.0, 0.01)], 0.8, 4.0)


def test_noise_refers_each_phase_through_its_gain():
    # 0.5 mV / 0.8 and 1.9 mV / 6 in quadrature
    value = model.noise(0.5e-3, 1.9e-3, alpha=0.8, gain=6.0)
    print(f"noise {value * 1e3:.5f} mV")
    assert value == pytest.approx(0.700644e-3, rel=1e-5, abs=0)


def test_negative_noise_fails():
    with pytest.raises(model.ModelError):
        model.noise(-0.5e-3, 1.9e-3, 0.8, 6.0)


@pytest.mark.parametrize("x, expected", [(0.0, 0.5), (1.0, 0.1586553), (6.0, 9.865876e-10), (-1.0, 0.8413447)])
def test_q_function(x, expected):
    assert model.q_function(x) == pytest.approx(expected, rel=1e-6, abs=0)


def test_read_error_of_each_polarity():
    # total sigma 5 mV from 3 and 4; a +2 mV mean helps the zero and hurts the one
    one, zero = model.read_error(10.0, 3.0, 4.0, mean=2.0)
    print(f"one {one:.6g}, zero {zero:.6g}")
    assert one == pytest.approx(model.q_function(1.6), rel=1e-12, abs=0)
    assert zero == pytest.approx(model.q_function(2.4), rel=1e-12, abs=0)
    assert one == pytest.approx(0.05479929, rel=1e-6, abs=0)


@pytest.mark.parametrize("mean", [2.0, -2.0])
def test_worst_polarity_in_both_orders(mean):
    assert model.worst_read_error(10.0, 3.0, 4.0, mean) == pytest.approx(0.05479929, rel=1e-6, abs=0)


def test_swing_for_one_in_a_billion():
    # Q^-1(1e-9) = 5.997807 sigma, plus the mean on the worse side
    swing = model.swing_for_error(1e-9, 3.0, 4.0)
    shifted = model.swing_for_error(1e-9, 3.0, 4.0, mean=-2.0)
    print(f"swing {swing:.4f} mV, with a -2 mV mean {shifted:.4f} mV")
    assert swing == pytest.approx(29.98904, rel=1e-5, abs=0)
    assert shifted == pytest.approx(31.98904, rel=1e-5, abs=0)


@pytest.mark.parametrize("probability", [0.0, 0.5, 1.0, -1e-9])
def test_impossible_probability_fails(probability):
    with pytest.raises(model.ModelError):
        model.swing_for_error(probability, 3.0, 4.0)


def test_zero_sigma_fails():
    with pytest.raises(model.ModelError):
        model.read_error(10.0, 0.0, 0.0)

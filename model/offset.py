"""Residual offset, noise and read error of the sense path"""
import math
from dataclasses import dataclass

# Every share below is a first-order sensitivity, d(figure) / d(Vth), times that device's own
# threshold sigma.


class ModelError(Exception):
    pass


def _kit_nfet_01v8(width, length):
    # The kit multiplies nfet_01v8's whole swx_vth, mismatch term included, by this geometry term
    # (models_fet.spice), so its sigma is not the plain coefficient over sqrt(W L).
    return ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
            * (0.001 * 56 / (width * length) + 0.999))


KIT_GEOMETRY = {
    "nfet_01v8": _kit_nfet_01v8,
    "nfet_01v8_lvt": lambda width, length: 1.0,
    "pfet_01v8": lambda width, length: 1.0,
    "pfet_01v8_lvt": lambda width, length: 1.0,
}


def finger_sigma(model, width, length, coefficient):
    """Threshold sigma (V) of one kit instance: coefficient / sqrt(W L), W and L in um.

    coefficient is sw_mm_vth0 of the model times mismatch_factor, in V um.
    """
    if model not in KIT_GEOMETRY:
        raise ModelError(f"no mismatch rule for the kit model {model}")
    if width <= 0 or length <= 0:
        raise ModelError(f"{model} of {width} by {length} um has no area")
    if not coefficient > 0:
        raise ModelError(f"mismatch coefficient {coefficient} of {model} is not positive")
    return coefficient / math.sqrt(width * length) * KIT_GEOMETRY[model](width, length)


def device_sigma(model, finger_widths, length, coefficient):
    """Threshold sigma (V) of a device drawn as fingers, each with its own draw.

    A step of the whole device moves every finger, and each finger carries its width's share of
    the device's sensitivity, so sigma^2 = sum((w_f / W)^2 sigma_f^2).
    """
    if not finger_widths:
        raise ModelError(f"{model} has no finger")
    total = sum(finger_widths)
    return math.sqrt(sum((width / total) ** 2 * finger_sigma(model, width, length, coefficient) ** 2
                         for width in finger_widths))


@dataclass
class Share:
    """One device's contribution: sensitivity (V per V of threshold) times its sigma."""
    device: str
    group: str
    sensitivity: float
    sigma_vth: float

    @property
    def sigma(self):
        return abs(self.sensitivity) * self.sigma_vth


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def group_sigma(shares, group):
    return root_sum_square(share.sigma for share in shares if share.group == group)


# Groups and the node where their shares are referred
GATE = "switches"          # auto-zero switches and dummies, at the preamplifier's gates
PREAMPLIFIER = "preamplifier"  # every other preamplifier device, at its gates
LATCH = "latch"            # StrongARM devices, at its inputs (the preamplifier's outputs)
GROUPS = (GATE, PREAMPLIFIER, LATCH)


@dataclass
class Offset:
    """Residual offset sigma referred to the bitline, and its parts."""
    alpha: float
    gain: float
    switches_gate: float
    preamplifier_gate: float
    latch_input: float

    @property
    def switches(self):
        return self.switches_gate / self.alpha

    @property
    def preamplifier(self):
        return self.preamplifier_gate / self.alpha

    @property
    def latch(self):
        return self.latch_input / (self.alpha * self.gain)

    @property
    def sigma(self):
        # sigma_bl^2 = (sigma_sw^2 + sigma_pre^2) / alpha^2 + sigma_latch^2 / (alpha A)^2
        return math.sqrt(self.switches ** 2 + self.preamplifier ** 2 + self.latch ** 2)


def offset(shares, alpha, gain):
    """Combine the shares through alpha (bitline to gate) and A (gate to output) at SAE."""
    if not 0 < alpha <= 1.5:
        raise ModelError(f"alpha {alpha} is not a bitline-to-gate gain")
    if not gain > 0:
        raise ModelError(f"gate-to-output gain {gain} is not positive")
    for share in shares:
        if share.group not in GROUPS:
            raise ModelError(f"{share.device} is in no group of the model ({share.group})")
    for group in GROUPS:
        if not any(share.group == group for share in shares):
            raise ModelError(f"the model has no share in the group {group}")
    return Offset(alpha, gain, group_sigma(shares, GATE), group_sigma(shares, PREAMPLIFIER),
                  group_sigma(shares, LATCH))


def noise(sampled_gate, amplify_output, alpha, gain):
    """Input-referred rms noise: the gates' noise sampled at auto-zero over alpha, and the
    amplify phase's output noise over the bitline-to-output gain G, in quadrature."""
    if not alpha > 0 or not gain > 0:
        raise ModelError(f"noise gains alpha {alpha} and G {gain} must be positive")
    if sampled_gate < 0 or amplify_output < 0:
        raise ModelError("an rms noise is negative")
    return math.sqrt((sampled_gate / alpha) ** 2 + (amplify_output / gain) ** 2)


def q_function(x):
    """Upper tail of the unit Gaussian, Q(x) = erfc(x / sqrt 2) / 2."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def read_error(swing, sigma_offset, sigma_noise, mean=0.0):
    """Probability that one read of each polarity decides wrong.

    The decision is sign(v - v_os - v_n) for a bitline difference v of +swing or -swing, with
    v_os ~ N(mean, sigma_offset) over columns and v_n ~ N(0, sigma_noise) over reads:
    P(one) = Q((swing - mean) / sigma) and P(zero) = Q((swing + mean) / sigma).
    """
    sigma = math.hypot(sigma_offset, sigma_noise)
    if not sigma > 0:
        raise ModelError("the offset and noise sigmas are both zero")
    if swing < 0:
        raise ModelError(f"swing {swing} is negative")
    return q_function((swing - mean) / sigma), q_function((swing + mean) / sigma)


def worst_read_error(swing, sigma_offset, sigma_noise, mean=0.0):
    return max(read_error(swing, sigma_offset, sigma_noise, mean))


def swing_for_error(probability, sigma_offset, sigma_noise, mean=0.0):
    """Least swing whose worse polarity errs with at most this probability."""
    if not 0 < probability < 0.5:
        raise ModelError(f"error probability {probability} is outside (0, 0.5)")
    low, high = 0.0, abs(mean) + 40 * math.hypot(sigma_offset, sigma_noise)
    for _ in range(200):
        middle = (low + high) / 2
        if worst_read_error(middle, sigma_offset, sigma_noise, mean) > probability:
            low = middle
        else:
            high = middle
    return high

# =============================================================================
# matching.py   Miller transform and input network
# =============================================================================

import dataclasses
import math

import numpy as np

from bafle.values import finite, positive

CG_MIN = 10e-12                 # Lg's cold-end bypass
GATE_NETWORK = ("cc1", "l1", "lg", "cg", "rb", "rf", "cf", "gain", "cgs1", "ls", "gm")


class MatchingError(ValueError):
    pass


# ----------------------------------------------------------------- checks

def _positive(name, value):
    return positive(name, value, MatchingError)


def _gain(value):
    array = finite("gain", value, MatchingError, complex_allowed=True)
    if np.any(array == 1):
        raise MatchingError("gain must not be 1, because Rf and Cf then carry no current")
    return array[()]


def _angular(frequency, gain=None):
    omega = 2 * math.pi * _positive("frequency", frequency)
    if gain is not None:
        try:
            np.broadcast_shapes(np.shape(omega), np.shape(gain))
        except ValueError:
            raise MatchingError(f"gain of shape {np.shape(gain)} does not match frequency of shape "
                                f"{np.shape(omega)}") from None
    return omega


def _network(network):
    if not isinstance(network, dict):
        raise MatchingError(f"the gate network must be a dict of {', '.join(GATE_NETWORK)}, got {network!r}")
    for key in GATE_NETWORK:
        if key not in network:
            raise MatchingError(f"the gate network has no {key}")
    unknown = sorted(set(network) - set(GATE_NETWORK))
    if unknown:
        raise MatchingError(f"the gate network has unknown key {unknown[0]}")
    values = {key: _positive(key, network[key]) for key in GATE_NETWORK if key != "gain"}
    values["gain"] = _gain(network["gain"])
    if np.any(values["cg"] < CG_MIN):
        raise MatchingError(f"cg {network['cg']!r} is below the {CG_MIN * 1e12:g} pF that grounds Lg's cold end")
    return values


# ----------------------------------------------------------------- Miller transform

@dataclasses.dataclass(frozen=True)
class MillerImage:
    series_resistance: float
    series_capacitance: float
    parallel_resistance: float      # Rp
    parallel_capacitance: float     # Cp


def miller_impedance(frequency, rf, cf, gain):
    """Rf in series with Cf from drain to gate, seen at the gate: (Rf + 1/(j w Cf)) / (1 - Av)."""
    rf, cf, gain = _positive("rf", rf), _positive("cf", cf), _gain(gain)
    omega = _angular(frequency, gain)
    return (rf + 1 / (1j * omega * cf)) / (1 - gain)


def miller_image(frequency, rf, cf, gain):
    """Series R-C and the parallel Rp, Cp equal to the Miller impedance at each frequency.

    A complex Av can turn the image inductive or give it a negative resistance. The paper's
    equivalent circuit then does not exist, so that case is refused.
    """
    image = np.asarray(miller_impedance(frequency, rf, cf, gain))
    if np.any(image.real <= 0) or np.any(image.imag >= 0):
        raise MatchingError(f"gain {gain!r} leaves no positive resistance in series with a capacitance at the gate")
    omega = np.broadcast_to(_angular(frequency), image.shape)

    series_resistance = image.real
    series_capacitance = -1 / (omega * image.imag)

    quality = 1 / (omega * series_capacitance * series_resistance)
    parallel_resistance = series_resistance * (1 + quality ** 2)
    parallel_capacitance = series_capacitance * quality ** 2 / (1 + quality ** 2)
    return MillerImage(series_resistance[()], series_capacitance[()], parallel_resistance[()],
                       parallel_capacitance[()])


# ----------------------------------------------------------------- Lg-Cp resonator

def resonant_frequency(inductance, capacitance):
    inductance, capacitance = _positive("inductance", inductance), _positive("capacitance", capacitance)
    return 1 / (2 * math.pi * np.sqrt(inductance * capacitance))


def resonator_quality(rp, cp, lg):
    """Q of Lg with Cp loaded by Rp at w0 = 1/sqrt(Lg Cp), that is Rp / (w0 Lg) = Rp sqrt(Cp / Lg)."""
    rp, cp, lg = _positive("rp", rp), _positive("cp", cp), _positive("lg", lg)
    return rp * np.sqrt(cp / lg)


# ----------------------------------------------------------------- gate network

def gate_impedance(frequency, cgs1, ls, gm):
    """M1's gate with source degeneration: 1/(j w Cgs1) + j w Ls + gm Ls / Cgs1."""
    cgs1, ls, gm = _positive("cgs1", cgs1), _positive("ls", ls), _positive("gm", gm)
    omega = _angular(frequency)
    return 1 / (1j * omega * cgs1) + 1j * omega * ls + gm * ls / cgs1


def bias_impedance(frequency, cg, rb):
    """Cg in parallel with RB, the bias feed at Lg's cold end."""
    cg, rb = _positive("cg", cg), _positive("rb", rb)
    omega = _angular(frequency)
    return rb / (1 + 1j * omega * rb * cg)


def input_impedance(frequency, network):
    """Z looking into CC1, network holding every key of GATE_NETWORK in SI units.

    CC1 and L1 lead to the gate node, which carries Lg to the Cg-RB bias feed, the Miller
    image of Rf and Cf and M1's gate. The image is exact at every frequency, because it is
    taken from Av there rather than from one Rp and Cp.
    """
    values = _network(network)
    omega = _angular(frequency, values["gain"])

    inductor_branch = 1j * omega * values["lg"] + bias_impedance(frequency, values["cg"], values["rb"])
    feedback_branch = miller_impedance(frequency, values["rf"], values["cf"], values["gain"])
    device_branch = gate_impedance(frequency, values["cgs1"], values["ls"], values["gm"])
    gate_node = 1 / (1 / inductor_branch + 1 / feedback_branch + 1 / device_branch)

    return 1 / (1j * omega * values["cc1"]) + 1j * omega * values["l1"] + gate_node

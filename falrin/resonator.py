"""Analytic resonance of the bench resonator, bumps and load."""

import numpy as np
from scipy.optimize import fsolve

# Butterworth-Van Dyke model and bumps, as in benches/resonator.inc
C0 = 1.5e-12
CM = 82.26e-15
LM = 68.79e-9
RM = 0.9145
L_BUMP = 50e-12
R_BUMP = 0.1
C_BUMP = 30e-15


def loop_impedance(s, load):
    """Impedance around the motional branch at complex frequency s, with load from res to ground.

    res_gnd is grounded, so only the bump capacitance at res stands beside the load.
    """
    rest = 2 * (R_BUMP + s * L_BUMP) + 1 / (s * (load + C_BUMP))
    outside = 1 / (s * C0 + 1 / rest)
    return RM + s * LM + 1 / (s * CM) + outside


def natural_mode(load, guess=2.15e9):
    """Decay rate (1/s) and frequency (Hz) of the free resonance."""

    def equations(x):
        value = loop_impedance(complex(-x[0] * 1e6, 2 * np.pi * x[1] * 1e9), load)
        return [value.real, value.imag]

    decay, frequency = fsolve(equations, [1 / (2 * LM / RM) / 1e6, guess / 1e9], xtol=1e-14)
    return decay * 1e6, frequency * 1e9

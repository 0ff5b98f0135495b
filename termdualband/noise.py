"""Noise figure from the input-referred noise density of the noise bench."""
import numpy as np

from . import MeasureError
from .bands import points, worst
from .wrdata import read

K = 1.380649e-23  # Boltzmann constant, J/K
T0 = 290.0  # reference temperature of the noise figure, K
RS = 50.0  # source resistance, ohm


def noise_factor(vin, temp_k, rs=RS):
    """F from the input-referred density vin (V/sqrt(Hz)) of a circuit at temp_k, whose source
    resistor ngspice makes noisy at temp_k rather than at T0:

        F = (vin^2 - 4 k (T - T0) Rs) / (4 k T0 Rs)
    """
    return (vin**2 - 4 * K * (temp_k - T0) * rs) / (4 * K * T0 * rs)


def measure(f, vin, temp_c, what="noise"):
    factor = noise_factor(vin, temp_c + 273.15)
    if np.any(factor <= 0):
        raise MeasureError(f"{what}: noise factor {factor.min():.3g} is not positive")
    nf = 10 * np.log10(factor)
    return {"nf_max_db": worst(f, nf, np.max, what), **points(f, nf, "nf", what)}


def figures(path, temp_c):
    cols = read(path)
    return measure(cols["frequency"], cols["inoise_spectrum"], temp_c, str(path))

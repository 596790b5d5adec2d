"""Noise figure from ngspice .noise output."""

import numpy as np
from scipy.constants import Boltzmann

from kabel import MeasurementError


def noise_factor(inoise, resistance=50.0, temperature=290.0):
    """Noise factor F from the input-referred noise of a noiseless source.

    inoise is ngspice's inoise_spectrum in V/sqrt(Hz), referred to the source
    EMF, with a noiseless source and load: the .sp port sources (their z0 is
    silent in .noise), or resistors marked noisy=0. It is then the DUT's own
    noise, and F = 1 + inoise^2 / (4 k T0 Rs).
    """
    values = np.asarray(inoise)
    if np.iscomplexobj(values) or values.dtype.kind not in "fiu":
        raise MeasurementError(f"inoise must be real, got {values.dtype}")
    if values.size == 0:
        raise MeasurementError("inoise is empty")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("inoise must be finite and non-negative")
    try:
        valid = float(resistance) > 0 and float(temperature) > 0
    except (TypeError, ValueError):
        valid = False
    if not valid:
        raise MeasurementError(
            f"source resistance {resistance!r} and temperature {temperature!r} must be positive")

    # F comes from the formula, not from a 290 K source resistor, because ngspice 45
    # adds TNOM to a resistor's temp= and a port source's z0 is noiseless in .noise.
    factor = 1 + values**2 / (4 * Boltzmann * temperature * resistance)
    return float(factor) if factor.ndim == 0 else factor


def noise_figure(inoise, resistance=50.0, temperature=290.0):
    """Noise figure NF = 10 log10 F in dB."""
    return 10 * np.log10(noise_factor(inoise, resistance, temperature))

"""Two-tone intermodulation and intercept."""

import math
from dataclasses import dataclass

import numpy as np

from kabel import MeasurementError
from kabel import transient

# largest distance of the fitted slopes from 1 and 3
FUNDAMENTAL_SLOPE_TOLERANCE = 0.15
IM3_SLOPE_TOLERANCE = 0.3


@dataclass(frozen=True)
class Intercept:
    """Input intercept and the fitted slopes, read as attributes or by key."""

    iip3_dbm: float
    fundamental_slope: float
    im3_slope: float

    def __getitem__(self, name):
        if name not in self.__dataclass_fields__:
            raise KeyError(name)
        return getattr(self, name)


def available_dbm(emf_amplitude, resistance=50.0):
    """Available power in dBm of a sine of peak EMF `emf_amplitude` behind `resistance`."""
    try:
        emf = float(emf_amplitude)
        resistance = float(resistance)
    except (TypeError, ValueError):
        raise MeasurementError(
            f"EMF {emf_amplitude!r} and resistance {resistance!r} must be numbers") from None
    if not (math.isfinite(emf) and emf > 0 and math.isfinite(resistance) and resistance > 0):
        raise MeasurementError(
            f"EMF {emf_amplitude!r} V and resistance {resistance!r} ohm must be positive")
    return 10 * math.log10(emf**2 / (8 * resistance) / 1e-3)


def products(f1, f2):
    """Frequencies of the two tones and of the third-order products below and above them."""
    try:
        f1, f2 = float(f1), float(f2)
    except (TypeError, ValueError):
        raise MeasurementError(f"tone frequencies {f1!r} and {f2!r} must be numbers") from None
    if not (math.isfinite(f1) and math.isfinite(f2) and f1 > 0 and f2 > 0):
        raise MeasurementError(f"tone frequencies {f1!r} and {f2!r} must be positive")
    if f1 == f2:
        raise MeasurementError(f"the two tones are both at {f1:.6g} Hz")
    low, high = min(f1, f2), max(f1, f2)
    if not 2 * low - high > 0:
        raise MeasurementError(
            f"tones at {low:.6g} and {high:.6g} Hz put the lower product at or below 0 Hz")
    return {"f1": f1, "f2": f2, "low": 2 * low - high, "high": 2 * high - low}


def tone_amplitudes(time, values, f1, f2, start, stop):
    """Peak amplitudes of both tones ("f1", "f2") and both third-order products ("low", "high").

    The window [start, stop] must hold whole cycles of all four frequencies.
    """
    frequencies = products(f1, f2)
    try:
        start, stop = float(start), float(stop)
    except (TypeError, ValueError):
        raise MeasurementError(f"window {start!r} to {stop!r} must be numbers") from None

    # check the window against every frequency before measuring any
    for name, frequency in frequencies.items():
        cycles = (stop - start) * frequency
        whole = round(cycles)
        if whole < 1 or abs(cycles - whole) > transient.CYCLE_TOLERANCE * cycles:
            raise MeasurementError(
                f"window {start:.6g} to {stop:.6g} s holds {cycles:.6f} cycles of the "
                f"{name} frequency {frequency:.6g} Hz, not a whole number")

    return {name: transient.amplitude(time, values, frequency, start, stop)
            for name, frequency in frequencies.items()}


def two_tone_levels(fundamentals, im3s):
    """Mean in dB of the two fundamentals and the larger of the two IM3 products, in dB of 1 V peak."""
    levels = []
    for label, pair in (("fundamentals", fundamentals), ("IM3 products", im3s)):
        try:
            amplitudes = [float(value) for value in pair]
        except (TypeError, ValueError):
            raise MeasurementError(f"{label} {pair!r} must be two numbers") from None
        if len(amplitudes) != 2:
            raise MeasurementError(f"{label} {pair!r} must be two amplitudes")
        if not all(math.isfinite(value) and value > 0 for value in amplitudes):
            raise MeasurementError(f"{label} {pair!r} must be finite and positive")
        levels.append([20 * math.log10(value) for value in amplitudes])
    return sum(levels[0]) / 2, max(levels[1])


def series(name, values):
    """Check one sequence of levels and return it as a float array."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} {values!r} must be a sequence of numbers") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be a 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} has a non-finite value: {array.tolist()}")
    return array


def intercept(input_dbm, fundamental_db, im3_db):
    """Input third-order intercept from the levels of a two-tone sweep.

    input_dbm is the available power of each tone, fundamental_db and im3_db
    the output levels in one reference. The intercept is the mean over levels
    of P_in + (fundamental - IM3) / 2, and the slopes are fitted lines.
    """
    power = series("input power", input_dbm)
    fundamental = series("fundamental level", fundamental_db)
    im3 = series("IM3 level", im3_db)

    # check the sweep
    if not power.size == fundamental.size == im3.size:
        raise MeasurementError(
            f"{power.size} input levels, {fundamental.size} fundamental and {im3.size} IM3 levels")
    if power.size < 2:
        raise MeasurementError(f"{power.size} input level, an intercept needs at least 2")
    if np.any(np.diff(power) <= 0):
        raise MeasurementError(f"input levels {power.tolist()} must be strictly increasing")

    # fit and check the slopes
    fundamental_slope = float(np.polyfit(power, fundamental, 1)[0])
    im3_slope = float(np.polyfit(power, im3, 1)[0])
    if abs(fundamental_slope - 1) > FUNDAMENTAL_SLOPE_TOLERANCE:
        raise MeasurementError(
            f"fundamental slope {fundamental_slope:.3f} dB/dB is not within "
            f"{FUNDAMENTAL_SLOPE_TOLERANCE} of 1: the amplifier is not linear over the sweep")
    if abs(im3_slope - 3) > IM3_SLOPE_TOLERANCE:
        raise MeasurementError(
            f"IM3 slope {im3_slope:.3f} dB/dB is not within {IM3_SLOPE_TOLERANCE} of 3: "
            f"the products are not third order (floor, compression or a higher order)")

    iip3 = float(np.mean(power + (fundamental - im3) / 2))
    return Intercept(iip3_dbm=iip3, fundamental_slope=fundamental_slope, im3_slope=im3_slope)

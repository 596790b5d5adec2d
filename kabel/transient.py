"""Transient waveform measurements."""

import numpy as np
from scipy.interpolate import CubicSpline

from kabel import MeasurementError

# A cubic through samples every period/12 reads a sine about 0.001 dB low,
# so a coarser grid is refused rather than measured.
SAMPLES_PER_CYCLE = 12

# The cubic is resampled with this many points a cycle before the transform.
RESAMPLE_PER_CYCLE = 64

# A window whose length is this close to a whole number of cycles counts as whole.
CYCLE_TOLERANCE = 1e-6


def waveform(time, values):
    """Check a sampled waveform and return it as two float arrays."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise MeasurementError("a transient waveform must be real")
    values = values.astype(float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasurementError("time and values must be 1-D arrays")
    if time.size != values.size:
        raise MeasurementError(f"{time.size} time points but {values.size} values")
    if time.size < 2:
        raise MeasurementError(f"{time.size} time points, a waveform needs at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the waveform has a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be strictly increasing")
    return time, values


def window(time, values, start, stop, points=2):
    """Cut the waveform to [start, stop], with both edges interpolated.

    At least `points` simulated samples must lie inside the window.
    """
    time, values = waveform(time, values)
    if not stop > start:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # count the samples inside
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < points:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds {np.count_nonzero(inside)} samples, "
            f"needs {points}")
    inner = (time > start) & (time < stop)

    # interpolate the edges
    edges = np.interp([start, stop], time, values)
    cut_time = np.concatenate(([start], time[inner], [stop]))
    cut_values = np.concatenate(([edges[0]], values[inner], [edges[1]]))
    return cut_time, cut_values


def mean(time, values, start, stop, points=2):
    """Time average over [start, stop] of the linearly interpolated waveform."""
    cut_time, cut_values = window(time, values, start, stop, points)
    area = np.sum(np.diff(cut_time) * (cut_values[1:] + cut_values[:-1]) / 2)
    return area / (stop - start)


def phasor(time, values, frequency, start, stop):
    """Complex amplitude of one frequency over a window of whole cycles.

    The samples are joined by a cubic spline, which follows a sine far closer
    than straight lines do, and the spline is resampled uniformly over the
    window for the transform. The result is the peak amplitude and the phase
    relative to a cosine at `start`.
    """
    if not frequency > 0:
        raise MeasurementError(f"frequency {frequency!r} must be positive")
    period = 1 / frequency
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > CYCLE_TOLERANCE * cycles:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds {cycles:.6f} cycles, not a whole number")
    cut_time, _ = window(time, values, start, stop)

    # check the sample spacing
    steps = np.diff(cut_time)
    widest = np.max(steps)
    if widest > period / SAMPLES_PER_CYCLE:
        where = cut_time[np.argmax(steps)]
        raise MeasurementError(
            f"a {widest:.3g} s step at {where:.6g} s is too coarse for {frequency:.6g} Hz "
            f"(at most period/{SAMPLES_PER_CYCLE})")

    # fit a spline over the window and three samples either side
    time, values = waveform(time, values)
    first = max(np.searchsorted(time, start, side="right") - 4, 0)
    last = min(np.searchsorted(time, stop, side="left") + 4, time.size)
    spline = CubicSpline(time[first:last], values[first:last])

    # resample uniformly and transform
    count = RESAMPLE_PER_CYCLE * whole
    offsets = np.arange(count) * ((stop - start) / count)
    samples = spline(start + offsets)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * offsets))


def amplitude(time, values, frequency, start, stop):
    """Peak amplitude of one frequency over a window of whole cycles."""
    return abs(phasor(time, values, frequency, start, stop))


def crossing(time, values, level, after=None, rising=True):
    """First time after `after` at which the waveform crosses `level`."""
    time, values = waveform(time, values)
    if after is None:
        after = time[0]
    if after < time[0] or after >= time[-1]:
        raise MeasurementError(
            f"{after:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")

    # find the crossings
    above = values >= level if rising else values <= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])

    # take the first one after `after`
    crossings = crossings[crossings >= after]
    if crossings.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:.6g} after {after:.6g} s")
    return crossings[0]


def crossings(time, values, level, start, stop, rising=True):
    """Every time in [start, stop] at which the waveform crosses `level`."""
    cut_time, cut_values = window(time, values, start, stop)
    above = cut_values >= level if rising else cut_values <= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - cut_values[index]) / (cut_values[index + 1] - cut_values[index])
    return cut_time[index] + fraction * (cut_time[index + 1] - cut_time[index])


def logic_levels(time, values, at, threshold):
    """Logic level (0 or 1) of a waveform at each time in `at`."""
    time, values = waveform(time, values)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError(
            f"sample times {at.min():.6g} to {at.max():.6g} s lie outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return (np.interp(at, time, values) > threshold).astype(int)


def running_mean(time, values, span, start, stop):
    """Mean over `span` centred on each sample inside [start + span/2, stop - span/2].

    The mean is exact for the linearly interpolated waveform, so a ripple whose
    period is `span` leaves no trace, whatever the sample spacing.
    """
    if not span > 0:
        raise MeasurementError(f"span {span!r} must be positive")
    cut_time, cut_values = window(time, values, start, stop, points=3)
    area = np.concatenate(([0.0], np.cumsum(np.diff(cut_time) * (cut_values[1:] + cut_values[:-1]) / 2)))
    centres = cut_time[(cut_time >= start + span / 2) & (cut_time <= stop - span / 2)]
    if centres.size < 3:
        raise MeasurementError(
            f"{start:.6g} to {stop:.6g} s holds {centres.size} samples a half span from its ends, needs 3")

    # integrate the linear pieces up to each end of the span
    def integral(at):
        index = np.clip(np.searchsorted(cut_time, at, side="right") - 1, 0, cut_time.size - 2)
        dt = at - cut_time[index]
        slope = (cut_values[index + 1] - cut_values[index]) / (cut_time[index + 1] - cut_time[index])
        return area[index] + dt * (cut_values[index] + slope * dt / 2)

    return centres, (integral(centres + span / 2) - integral(centres - span / 2)) / span


def settling_time(time, values, start, final, tolerance, stop=None):
    """Time from `start` until the waveform stays within final +- tolerance * |final|.

    The waveform must end inside the band at `stop` (the end of the data by
    default), or it has not settled and no time can be given.
    """
    time, values = waveform(time, values)
    if stop is None:
        stop = time[-1]
    if not tolerance > 0 or final == 0:
        raise MeasurementError("settling needs a positive tolerance and a non-zero final value")
    cut_time, cut_values = window(time, values, start, stop, points=3)
    band = tolerance * abs(final)
    error = np.abs(cut_values - final)

    # check the end of the window
    if error[-1] > band:
        raise MeasurementError(
            f"not within {tolerance:.3g} of {final:.6g} at {stop:.6g} s "
            f"(reads {cut_values[-1]:.6g})")

    # find the last excursion
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    edge = final + band if cut_values[index] > final else final - band
    fraction = (edge - cut_values[index]) / (cut_values[index + 1] - cut_values[index])
    return cut_time[index] + fraction * (cut_time[index + 1] - cut_time[index]) - start

"""Touchstone files."""

from pathlib import Path

import numpy as np
import skrf

from kabel import MeasurementError


def merge(wide, band):
    """Join a wide sweep and a band sweep into one network.

    The band sweep replaces every wide point within its span, so no frequency
    appears twice and the band keeps its finer grid.
    """
    for name, network in (("wide", wide), ("band", band)):
        if network.s.shape[1:] != (2, 2) or network.f.size == 0:
            raise MeasurementError(f"the {name} sweep must be a 2-port with at least one point")
    if not (np.allclose(wide.z0, wide.z0[0, 0]) and np.allclose(band.z0, wide.z0[0, 0])):
        raise MeasurementError("the wide and band sweeps must share one real port impedance")

    # keep the wide points outside the band
    outside = (wide.f < band.f[0]) | (wide.f > band.f[-1])
    frequencies = np.concatenate([wide.f[outside], band.f])
    s = np.concatenate([wide.s[outside], band.s])
    order = np.argsort(frequencies, kind="stable")
    frequencies, s = frequencies[order], s[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the merged frequencies are not strictly increasing")

    frequency = skrf.Frequency.from_f(frequencies, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=wide.z0[0, 0].real)


def write(network, path, comments):
    """Write a 2-port as Touchstone 1.0 (Hz, real and imaginary) with header comments."""
    if network.s.shape[1:] != (2, 2):
        raise MeasurementError(f"a .s2p file holds a 2-port, got {network.s.shape[1]} ports")
    path = Path(path)
    if path.suffix != ".s2p":
        raise MeasurementError(f"{path}: a 2-port Touchstone file ends in .s2p")
    path.parent.mkdir(parents=True, exist_ok=True)

    # skrf puts a "!" before each comment line
    copy = network.copy()
    copy.comments = "\n".join(f" {line}" for line in comments)
    copy.write_touchstone(str(path), form="ri")
    return path


def read(path, points=None):
    """Read a 2-port Touchstone file back, refusing an empty or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    # skrf reads a file without data rows as an empty network, so the size is checked here
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.s.shape[1:] != (2, 2):
        raise MeasurementError(f"{path}: {network.s.shape[1]} ports, expected 2")
    if network.f.size == 0:
        raise MeasurementError(f"{path}: no frequency points")
    if points is not None and network.f.size != points:
        raise MeasurementError(f"{path}: {network.f.size} frequency points, expected {points}")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies are not strictly increasing")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: non-finite S-parameter")
    return network

"""Noise figure of a thru and a 6 dB pad from .noise."""

import math

import numpy as np
import pytest

from kabel import MeasurementError
from kabel.noise import noise_factor, noise_figure
from kabel.rf import grid_index
from kabel.spice import read_figures, read_wrdata

CENTER = 1.575e9


def measure(ngspice, case, temp):
    folder = ngspice(case, temp)
    log = folder / "ngspice.log"
    read_figures(log, [])
    assert f"TEMP = {temp:.6f}" in log.read_text()
    data = read_wrdata(folder / "noise.txt", ["inoise_spectrum"], points=3)
    return noise_figure(data["inoise_spectrum"][grid_index(data["scale"], CENTER)])


# The rf bench takes .noise through its .sp port sources, whose z0 is the
# noiseless source and load. The other decks use noisy=0 resistors.
DECKS = {"resistors": ("thru.sp", "pad6.sp"), "port sources": ("thru_ports.sp", "pad6_ports.sp")}


@pytest.mark.parametrize("ports", DECKS)
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_thru(ngspice, ports, temp):
    nf = measure(ngspice, DECKS[ports][0], temp)
    print(f"thru between {ports} at {temp} C: NF {nf:.4f} dB")
    assert abs(nf) < 0.01


# The pad's loss is exactly 4 in power, and F = 1 + (L - 1) T / T0.
@pytest.mark.parametrize("ports", DECKS)
@pytest.mark.parametrize("temp, expected", [(16.85, 6.0206), (27, 6.1331)])
def test_pad(ngspice, ports, temp, expected):
    nf = measure(ngspice, DECKS[ports][1], temp)
    theory = 10 * math.log10(1 + 3 * (temp + 273.15) / 290)
    print(f"pad between {ports} at {temp} C: NF {nf:.4f} dB, theory {theory:.4f} dB")
    assert abs(nf - expected) < 0.001
    assert abs(nf - theory) < 0.001


def test_formula():
    reference = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    print(f"noise of 50 ohm at 290 K: {reference:.4e} V/sqrt(Hz)")
    assert noise_factor(0.0) == 1.0
    assert noise_factor(reference) == pytest.approx(2.0)
    assert noise_figure(reference) == pytest.approx(10 * math.log10(2))
    assert noise_factor(reference, resistance=100.0) == pytest.approx(1.5)
    assert noise_factor(reference, temperature=580.0) == pytest.approx(1.5)
    assert np.allclose(noise_figure(np.array([0.0, reference])), [0, 10 * math.log10(2)])


@pytest.mark.parametrize("inoise", [-1e-9, float("nan"), 1e-9 + 0j, np.array([]), "1e-9"])
def test_bad_inoise(inoise):
    print(f"rejecting inoise {inoise!r}")
    with pytest.raises(MeasurementError):
        noise_factor(inoise)

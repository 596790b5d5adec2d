"""Touchstone files of a 6 dB pad."""

import math
from pathlib import Path

import numpy as np
import pytest

from kabel import MeasurementError, touchstone
from kabel.rf import network, s_db_at
from kabel.spice import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"
CENTER = 1.575e9
VECTORS = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]

# The pi pad of 150, 37.5 and 150 ohm halves the voltage in 50 ohm.
PAD_DB = 20 * math.log10(0.5)


def pad_data(frequencies, s21):
    """S-parameter data of a matched pad in read_wrdata's form."""
    frequencies = np.asarray(frequencies, dtype=float)
    zero = np.zeros(frequencies.size, dtype=complex)
    through = np.full(frequencies.size, s21, dtype=complex)
    return {"scale": frequencies, "S_1_1": zero, "S_2_1": through, "S_1_2": through, "S_2_2": zero}


def test_pad_round_trip(ngspice, tmp_path):
    folder = ngspice("pad6_ports.sp")
    read_figures(folder / "ngspice.log", [])
    pad = network(read_wrdata(folder / "sp.txt", VECTORS, points=3))

    # write and read back
    path = touchstone.write(pad, tmp_path / "pad.s2p", ["6.02 dB pad", "between port sources"])
    back = touchstone.read(path, points=3)
    s21 = s_db_at(back, "s21", CENTER)
    print(f"pad: S21 {s21:.4f} dB from {path.name}, expected {PAD_DB:.4f} dB")

    assert abs(s21 - PAD_DB) < 0.01
    assert abs(s21 - s_db_at(pad, "s21", CENTER)) < 1e-6
    assert np.allclose(back.f, pad.f)
    assert path.read_text().startswith("! 6.02 dB pad\n! between port sources\n")


def test_merge():
    wide = network(pad_data([1.0e9, 1.5e9, 1.57e9, 1.6e9, 2.0e9], 0.4 + 0j))
    band = network(pad_data([1.565e9, 1.575e9, 1.585e9], 0.5 + 0j))
    merged = touchstone.merge(wide, band)
    print("merged grid in GHz:", merged.f / 1e9)

    # the band replaces the wide point at 1.57 GHz
    assert np.allclose(merged.f, [1.0e9, 1.5e9, 1.565e9, 1.575e9, 1.585e9, 1.6e9, 2.0e9])
    assert s_db_at(merged, "s21", CENTER) == pytest.approx(PAD_DB)
    assert s_db_at(merged, "s21", 1.5e9) == pytest.approx(20 * math.log10(0.4))


def test_merged_file(tmp_path):
    wide = network(pad_data(np.geomspace(0.1e9, 10e9, 201), 0.4 + 0j))
    band = network(pad_data(np.linspace(1.565e9, 1.585e9, 21), 0.5 + 0j))
    merged = touchstone.merge(wide, band)
    path = touchstone.write(merged, tmp_path / "merged.s2p", ["merged pad"])
    back = touchstone.read(path, points=merged.f.size)
    s21 = s_db_at(back, "s21", CENTER)
    print(f"merged: {back.f.size} points, S21 {s21:.4f} dB at 1.575 GHz")

    assert back.f.size == 221
    assert np.all(np.diff(back.f) > 0)
    assert abs(s21 - PAD_DB) < 0.01


@pytest.mark.parametrize("case", ["pad6_cut.s2p", "pad6_header.s2p", "pad6_garbled.s2p",
                                  "pad6_missing.s2p"])
def test_bad_file(case):
    print(f"rejecting {case}")
    with pytest.raises(MeasurementError):
        touchstone.read(CASES / case)


def test_bad_input(tmp_path):
    good = network(pad_data([1.565e9, 1.575e9, 1.585e9], 0.5 + 0j))
    print("rejecting a missing sweep, a wrong point count and a file name without .s2p")
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "sp.txt", VECTORS)
    path = touchstone.write(good, tmp_path / "pad.s2p", ["pad"])
    with pytest.raises(MeasurementError, match="expected 4"):
        touchstone.read(path, points=4)
    with pytest.raises(MeasurementError, match="s2p"):
        touchstone.write(good, tmp_path / "pad.txt", ["pad"])

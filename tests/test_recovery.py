"""Figures of the recovery bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from kabel import MeasurementError
import recovery

VDD = 1.2
S21_HIGH = 19.0
STOP = recovery.STOP


def recovery_waveforms(folder, off_ns=640.0, settle_ns=20.0, low_db=7.0, high_db=18.9, stop=STOP,
                       gain_low_rises_ns=495.0, gate_rises=False):
    """Write a recovery.txt whose gain steps from low_db to high_db `settle_ns` after the turn-off.

    The switch gate falls through half supply at `off_ns`. Between the
    turn-off and the settled gain the output has 3 dB less than high_db.
    """
    period = 1 / recovery.FREQUENCY
    time = np.concatenate((np.arange(0, 400e-9, 0.5e-9), np.arange(400e-9, stop, period / 40)))
    time = np.append(time[time < stop - period / 80], stop)
    off = off_ns * 1e-9

    # write the tone at RFOUT
    gain = np.where(time < off, low_db, np.where(time < off + settle_ns * 1e-9, high_db - 3, high_db))
    output = 10 ** (gain / 20) * recovery.EMF / 2 * np.sin(2 * np.pi * recovery.FREQUENCY * time)

    # drive GAIN_LOW and the switch gate
    gain_low = VDD * np.clip((time - gain_low_rises_ns * 1e-9) / 1e-9, 0, 1)
    gain_low *= np.clip((off + 0.5e-9 - time) / 1e-9, 0, 1)
    gate = VDD * np.clip((time - gain_low_rises_ns * 1e-9 - 0.5e-9) / 1e-9, 0, 1)
    gate *= np.clip((off + 1e-9 - time) / 2e-9, 0, 1)
    if gate_rises:
        gate = VDD - gate

    rows = ["time v(rfout) v(gain_low) v(xdut.switch)"]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, output, gain_low, gate)]
    (folder / "recovery.txt").write_text("\n".join(rows) + "\n")


def test_recovery_figures(tmp_path):
    recovery_waveforms(tmp_path)
    figures = recovery.recovery_figures(tmp_path, VDD, S21_HIGH)
    print(figures)

    # The last window that holds part of the 3 dB dip starts under one period
    # before the settled gain, so the gain counts as recovered at most one
    # window past it.
    assert figures["turn_off_ns"] == pytest.approx(640.0, abs=0.01)
    assert 20.0 <= figures["recovery_ns"] <= 20.0 + recovery.WINDOW * 1e9 + 0.7
    assert figures["low_gain_db"] == pytest.approx(7.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(18.9, abs=0.01)


def test_recovery_at_once(tmp_path):
    recovery_waveforms(tmp_path, settle_ns=0.0)
    figures = recovery.recovery_figures(tmp_path, VDD, S21_HIGH)
    print(f"no dip, reads {figures['recovery_ns']:.3f} ns")
    assert figures["recovery_ns"] == pytest.approx(recovery.WINDOW * 1e9, abs=0.01)


def test_recovery_time_doubled(tmp_path):
    recovery_waveforms(tmp_path, settle_ns=40.0)
    figures = recovery.recovery_figures(tmp_path, VDD, S21_HIGH)
    print(f"40 ns dip, reads {figures['recovery_ns']:.3f} ns")
    assert 40.0 <= figures["recovery_ns"] <= 40.0 + recovery.WINDOW * 1e9 + 0.7


def cut_mid_row(path):
    path.write_text(path.read_text()[:-30])


DAMAGES = {
    "low state never held": ({"gain_low_rises_ns": 600.0}, None, "not high"),
    "gate rises at the turn-off": ({"gate_rises": True}, None, "no falling crossing"),
    "gain never steps down": ({"low_db": 15.0}, None, "not held"),
    "gain never recovers": ({"high_db": 17.0}, None, "at the end of the run"),
    "settles at the very end": ({"settle_ns": 70.0}, None, "before the run ends"),
    "turn-off too soon after the tone": ({"off_ns": 610.0}, None, "no settled window"),
    "run ends before MODE changes": ({"stop": 500e-9, "gain_low_rises_ns": 450.0}, None, "before MODE changes"),
    "file cut mid-row": ({}, cut_mid_row, "truncated"),
    "file missing": ({}, Path.unlink, "no such file"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_recovery_figures_refuse(tmp_path, damage):
    settings, change, message = DAMAGES[damage]
    recovery_waveforms(tmp_path, **settings)
    if change is not None:
        change(tmp_path / "recovery.txt")
    with pytest.raises(MeasurementError, match=message) as error:
        recovery.recovery_figures(tmp_path, VDD, S21_HIGH)
    print(f"{damage}: {error.value}")

"""Step figures of the gain step bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from kabel import MeasurementError
import gain_step

VDD = 1.2
CLOCK_PERIOD = 1 / gain_step.CLOCK
TONE_PERIOD = 1 / gain_step.FREQUENCY
STOP = gain_step.WINDOWS[-1][1]


def step_waveforms(folder, step_ns=123.45, decision_ns=120.0, gains_db=(3.0, 3.0), over_edges=(6, 7, 8, 9),
                   stop=STOP, clock_period=CLOCK_PERIOD, gain_falls_at=None, gate_falls=False):
    """Write a gain_step.txt whose switch gate rises through half supply `step_ns` after the tone starts.

    The tone has 15 dB of gain up to the step, gains_db[0] from the step and
    gains_db[1] in the second window. OVER is high around each rising clock
    edge counted in `over_edges` from the first, and GAIN_LOW rises
    `decision_ns` after the tone starts.
    """
    tone_start = gain_step.TONE_START
    fine_start = gain_step.WINDOWS[0][0] - 20e-9
    fine = np.arange(fine_start, stop, TONE_PERIOD / 40)
    time = np.concatenate((np.arange(0, fine_start, 0.25e-9), fine[fine < stop - TONE_PERIOD / 80], [stop]))

    # write the tone at RFOUT
    gain = np.where(time < gain_step.WINDOWS[1][0], gains_db[0], gains_db[1])
    if step_ns is not None:
        gain[time < tone_start + step_ns * 1e-9] = 15.0
    amplitude = 10 ** (gain / 20) * gain_step.EMF / 2
    output = np.where(time >= tone_start, amplitude * np.sin(2 * np.pi * gain_step.FREQUENCY * (time - tone_start)), 0)

    # draw the clock from 5 ns with 1 ns edges
    phase = np.mod(time - 5e-9, clock_period)
    clock = np.interp(phase, [0, 1e-9, clock_period / 2, clock_period / 2 + 1e-9, clock_period], [0, VDD, VDD, 0, 0])
    clock[time < 5e-9] = 0
    over = np.zeros(time.shape)
    for count in over_edges:
        edge = 5.5e-9 + count * clock_period
        over[(time > edge - 5e-9) & (time < edge + 5e-9)] = VDD

    # drive the switch gate and GAIN_LOW
    # The gate pulses high before the tone, which the step search must pass over.
    gate = np.zeros(time.shape)
    gate[(time > 100e-9) & (time < 104e-9)] = 1.0
    if step_ns is not None:
        gate = np.maximum(gate, VDD * np.clip((time - tone_start - step_ns * 1e-9 + 1e-9) / 2e-9, 0, 1))
    if gate_falls:
        gate = VDD - gate
    gain_low = VDD * np.clip((time - tone_start - decision_ns * 1e-9) / 1e-9 + 0.5, 0, 1)
    if gain_falls_at is not None:
        gain_low[time > gain_falls_at] = 0

    rows = ["time v(rfout) v(clk) v(over) v(gain_low) v(xdut.switch)"]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, output, clock, over, gain_low, gate)]
    (folder / "gain_step.txt").write_text("\n".join(rows) + "\n")


def test_step_figures(tmp_path):
    step_waveforms(tmp_path)
    figures = gain_step.step_figures(tmp_path, VDD)
    print(figures)

    # Edge 6 comes 28 ns before the tone and edge 9 32 ns after the step.
    assert figures["step_ns"] == pytest.approx(123.45, abs=0.01)
    assert figures["decision_ns"] == pytest.approx(120.0, abs=0.01)
    assert figures["over_samples"] == 2
    assert figures["gain_db"] == pytest.approx(3.0, abs=0.01)


def test_gain_from_the_later_window(tmp_path):
    step_waveforms(tmp_path, gains_db=(-2.05, -2.0))
    figures = gain_step.step_figures(tmp_path, VDD)
    print(f"windows 0.05 dB apart, reads {figures['gain_db']:.4f} dB")
    assert figures["gain_db"] == pytest.approx(-2.0, abs=0.01)


def cut_mid_row(path):
    path.write_text(path.read_text()[:-30])


DAMAGES = {
    "step never comes": ({"step_ns": None}, None, "no rising crossing"),
    "gate falls at the step": ({"gate_falls": True}, None, "no rising crossing"),
    "step too late": ({"step_ns": (gain_step.WINDOWS[0][0] - gain_step.TONE_START) * 1e9 - 10}, None,
                      "no settled window"),
    "windows disagree": ({"gains_db": (3.0, 3.15)}, None, "has not settled"),
    "gain falls back": ({"gain_falls_at": gain_step.TONE_START + 200e-9}, None, "fell again"),
    "run cut short": ({"stop": STOP - 10e-9}, None, "outside the data"),
    "wrong clock": ({"clock_period": CLOCK_PERIOD * 1.01}, None, "MHz clock"),
    "file cut mid-row": ({}, cut_mid_row, "truncated"),
    "file missing": ({}, Path.unlink, "no such file"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_step_figures_refuse(tmp_path, damage):
    settings, change, message = DAMAGES[damage]
    step_waveforms(tmp_path, **settings)
    if change is not None:
        change(tmp_path / "gain_step.txt")
    with pytest.raises(MeasurementError, match=message) as error:
        gain_step.step_figures(tmp_path, VDD)
    print(f"{damage}: {error.value}")


def test_controller_copy_names_the_image_in_the_run_folder(tmp_path, monkeypatch):
    # ngspice folds sim_args to lower case, so a run folder with capitals must
    # not appear in the path that the copy gives d_cosim.
    import variant
    root = tmp_path / "Clone"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "gain_control.vvp").write_text("image\n")
    (root / "benches").mkdir()
    source = (variant.BENCHES / "controller.spice").read_text()
    (root / "benches" / "controller.spice").write_text(source)
    monkeypatch.setattr(variant, "ROOT", root)
    monkeypatch.setattr(variant, "BENCHES", root / "benches")
    run = tmp_path / "Run"
    run.mkdir()
    text = variant.controller_copy(run).read_text()
    assert (run / "gain_control.vvp").read_text() == "image\n"
    assert 'sim_args=["./gain_control.vvp"]' in text
    line = next(line for line in text.splitlines() if "sim_args" in line)
    assert "$ROOT" not in line and str(tmp_path) not in line


def test_controller_copy_refuses_a_missing_image(tmp_path, monkeypatch):
    import variant
    monkeypatch.setattr(variant, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="make rtl"):
        variant.controller_copy(tmp_path)

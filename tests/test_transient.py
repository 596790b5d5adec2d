"""Transient measurements and the function bench's post script."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kabel import MeasurementError
from kabel import transient
from kabel.spice import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "function_post.py"
FREQUENCY = 1.575e9
PERIOD = 1 / FREQUENCY
RC_VECTORS = ["v(step)", "v(charged)", "v(sine)", "v(filtered)"]


def uneven_grid(start, stop, step, seed=1):
    """A time grid whose spacing wanders between 0.2 and 1.8 times `step`."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.8, int(2 * (stop - start) / step))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tone(time, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase)


# Amplitude of one frequency

def test_amplitude_with_offset_and_harmonics():
    time = uneven_grid(0, 100e-9, PERIOD / 60)
    values = 0.7 + tone(time, 0.0123, 0.4) + tone(2 * time, 0.004) + tone(3 * time, 0.006, 1.1)
    print(f"{time.size} points, steps {np.diff(time).min():.3g} to {np.diff(time).max():.3g} s")

    start = 10 * PERIOD + 0.123e-9
    measured = transient.phasor(time, values, FREQUENCY, start, start + 40e-9)
    expected = 0.0123 * np.exp(1j * (0.4 + 2 * np.pi * FREQUENCY * start))
    print(f"amplitude {abs(measured):.6g} against 0.0123, phase error "
          f"{np.angle(measured / expected):.2e} rad")
    assert abs(measured) == pytest.approx(0.0123, rel=2e-3)
    assert abs(np.angle(measured / expected)) < 2e-3


def test_amplitude_reads_the_right_window():
    time = uneven_grid(0, 100e-9, PERIOD / 60, seed=2)
    values = np.where(time < 50e-9, tone(time, 0.01), tone(time, 0.02)) + 0.3
    early = transient.amplitude(time, values, FREQUENCY, 5e-9, 45e-9)
    late = transient.amplitude(time, values, FREQUENCY, 55e-9, 95e-9)
    print(f"early window {early:.6g} against 0.01, late window {late:.6g} against 0.02")
    assert early == pytest.approx(0.01, rel=2e-3)
    assert late == pytest.approx(0.02, rel=2e-3)


def test_amplitude_refuses_partial_cycles():
    time = uneven_grid(0, 100e-9, PERIOD / 60)
    with pytest.raises(MeasurementError, match="whole number") as error:
        transient.amplitude(time, tone(time, 0.01), FREQUENCY, 10e-9, 10e-9 + 62.5 * PERIOD)
    print(f"62.5 cycles: {error.value}")


def test_amplitude_refuses_a_coarse_grid():
    time = uneven_grid(0, 100e-9, PERIOD / 12)
    with pytest.raises(MeasurementError, match="too coarse") as error:
        transient.amplitude(time, tone(time, 0.01), FREQUENCY, 10e-9, 50e-9)
    print(f"12 points a cycle: {error.value}")


# Mean over a window

def test_mean_over_a_window():
    time = uneven_grid(0, 100e-9, PERIOD / 40)
    values = 2.0 + 1e7 * time + tone(time, 0.5)
    start, stop = 20.05e-9, 20.05e-9 + 63 * PERIOD
    measured = transient.mean(time, values, start, stop)
    expected = 2.0 + 1e7 * (start + stop) / 2
    print(f"mean {measured:.9g} against {expected:.9g}")
    assert measured == pytest.approx(expected, rel=1e-5)


# Settling time

@pytest.mark.parametrize("initial, final", [(0.1, 5.0), (9.0, 1.5)], ids=["rising", "falling"])
def test_settling_of_an_exponential(initial, final):
    tau = 50e-9
    time = uneven_grid(0, 800e-9, 0.7e-9)
    edge = 30.5e-9
    values = np.where(time < edge, initial,
                      final + (initial - final) * np.exp(-(time - edge) / tau))
    measured = transient.settling_time(time, values, edge, final, 0.01)
    expected = tau * math.log(abs(initial - final) / (0.01 * final))
    print(f"{initial} to {final}: settles in {measured * 1e9:.3f} ns, "
          f"expected {expected * 1e9:.3f} ns")
    assert measured == pytest.approx(expected, abs=0.05e-9)


def test_settling_refuses_an_unsettled_waveform():
    time = uneven_grid(0, 200e-9, 0.7e-9)
    values = 5.0 * (1 - np.exp(-time / 50e-9))
    with pytest.raises(MeasurementError, match="not within") as error:
        transient.settling_time(time, values, 0.0, 5.0, 0.01)
    print(f"four time constants: {error.value}")


def test_crossing_of_a_ramp():
    time = uneven_grid(0, 60e-9, 0.4e-9)
    values = np.clip((time - 20e-9) / 20e-9, 0, 1) * 1.2
    measured = transient.crossing(time, values, 0.6)
    print(f"half-supply crossing at {measured * 1e9:.4f} ns")
    assert measured == pytest.approx(30e-9, abs=1e-15)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        transient.crossing(time, values, 0.6, rising=False)


def test_running_mean_removes_a_periodic_ripple():
    period = 1 / 16.368e6
    time = uneven_grid(0, 600e-9, 0.3e-9)
    settle = 5.0 * (1 - np.exp(-time / 50e-9))
    phase = 2 * np.pi * time / period
    ripple = 0.4 * np.sin(phase) + 0.2 * np.cos(3 * phase)
    centres, means = transient.running_mean(time, settle + ripple, period, 0.0, 600e-9)
    expected = transient.running_mean(time, settle, period, 0.0, 600e-9)[1]
    print(f"{centres.size} centres, largest error {np.max(np.abs(means - expected)):.3g}")
    assert centres[0] >= period / 2 and centres[-1] <= 600e-9 - period / 2
    assert np.allclose(means, expected, atol=1e-3)

    # half the span leaves the ripple in
    _, halves = transient.running_mean(time, settle + ripple, period / 2, 0.0, 600e-9)
    assert np.max(np.abs(halves - transient.running_mean(time, settle, period / 2, 0.0, 600e-9)[1])) > 0.05

    # a linear ramp keeps its centre value
    ramp = 2.0 * time / 600e-9
    centres, means = transient.running_mean(time, ramp, period, 0.0, 600e-9)
    assert np.allclose(means, 2.0 * centres / 600e-9, atol=1e-12)


def test_running_mean_refuses_a_short_window():
    time = uneven_grid(0, 100e-9, 1e-9)
    with pytest.raises(MeasurementError, match="half span"):
        transient.running_mean(time, np.ones(time.size), 61e-9, 20e-9, 80e-9)
    with pytest.raises(MeasurementError, match="positive"):
        transient.running_mean(time, np.ones(time.size), 0.0, 0.0, 80e-9)


def test_crossings_of_a_square_clock():
    period = 1 / 16.368e6
    time = uneven_grid(0, 400e-9, 0.05e-9)
    phase = np.mod(time - 5e-9, period)
    values = np.interp(phase, [0, 1e-9, period / 2, period / 2 + 1e-9, period], [0, 1.2, 1.2, 0, 0])
    rising = transient.crossings(time, values, 0.6, 10e-9, 400e-9)
    falling = transient.crossings(time, values, 0.6, 10e-9, 400e-9, rising=False)
    print(f"rising edges at {np.round(rising * 1e9, 3)} ns")
    assert rising.size == 6
    assert np.allclose(np.diff(rising), period, atol=1e-15)
    assert rising[0] == pytest.approx(5.5e-9 + period, abs=1e-15)
    assert falling[0] == pytest.approx(5.5e-9 + period / 2, abs=1e-15)
    assert transient.crossings(time, values, 1.5, 10e-9, 400e-9).size == 0


def test_logic_levels_at_given_times():
    time = uneven_grid(0, 100e-9, 0.5e-9)
    values = np.where(time > 40e-9, 1.2, 0.0)
    levels = transient.logic_levels(time, values, [10e-9, 39e-9, 41e-9, 90e-9], 0.6)
    assert list(levels) == [0, 0, 1, 1]
    with pytest.raises(MeasurementError, match="outside the data"):
        transient.logic_levels(time, values, [10e-9, 120e-9], 0.6)


# Windows and points

def test_window_outside_the_data():
    time = uneven_grid(0, 100e-9, PERIOD / 60)
    values = tone(time, 0.01)
    calls = {
        "amplitude": lambda: transient.amplitude(time, values, FREQUENCY, 70e-9, 110e-9),
        "mean": lambda: transient.mean(time, values, -1e-9, 20e-9),
        "settling": lambda: transient.settling_time(time, values, 50e-9, 1.0, 0.01, stop=120e-9),
        "crossing": lambda: transient.crossing(time, values, 0.0, after=150e-9),
    }
    for name, call in calls.items():
        with pytest.raises(MeasurementError, match="outside the data") as error:
            call()
        print(f"{name}: {error.value}")


def test_too_few_points():
    with pytest.raises(MeasurementError, match="holds 0 samples") as error:
        transient.mean([0.0, 1e-9, 2e-9, 5e-9], [0.0, 1.0, 2.0, 3.0], 2.5e-9, 4.5e-9)
    print(f"no sample in the window: {error.value}")
    with pytest.raises(MeasurementError, match="strictly increasing") as error:
        transient.mean([0.0, 1e-9, 1e-9, 2e-9], [0.0, 1.0, 1.0, 2.0], 0.0, 2e-9)
    print(f"repeated time point: {error.value}")


# ngspice's own grid

@pytest.fixture
def rc_run(ngspice):
    """The RC deck's wrdata file."""
    return ngspice("tran_rc.sp") / "tran.txt"


def test_rc_deck(rc_run):
    data = read_wrdata(rc_run, RC_VECTORS)
    time = data["scale"]
    print(f"{time.size} points, steps {np.diff(time).min():.3g} to {np.diff(time).max():.3g} s")

    # step response
    edge = transient.crossing(time, data["v(step)"], 0.5)
    settled = transient.settling_time(time, data["v(charged)"], edge, 1.0, 0.01)
    ramp = 0.1e-9
    tau = 10e-9
    expected = ramp / 2 + tau * math.log(100 * tau / ramp * (1 - math.exp(-ramp / tau)))
    print(f"RC settles in {settled * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert edge == pytest.approx(10.05e-9, abs=1e-12)
    assert settled == pytest.approx(expected, abs=0.1e-9)

    # low-pass transfer
    frequency = 100e6
    gain = transient.amplitude(time, data["v(filtered)"], frequency, 100e-9, 200e-9)
    source = transient.amplitude(time, data["v(sine)"], frequency, 100e-9, 200e-9)
    expected = 1 / math.hypot(1, 2 * math.pi * frequency * 1e3 * 1.5e-12)
    offset = transient.mean(time, data["v(filtered)"], 100e-9, 200e-9)
    print(f"source {source:.5f} V, low-pass {gain:.5f} against {expected:.5f}, "
          f"offset {offset:.5f} V")
    assert source == pytest.approx(1.0, rel=1e-3)
    assert gain == pytest.approx(expected, rel=2e-3)
    assert offset == pytest.approx(0.25, abs=1e-3)


def test_rc_deck_truncated_and_garbled(rc_run, tmp_path):
    text = rc_run.read_text()
    lines = text.splitlines(keepends=True)
    damaged = {
        "cut mid-row": "".join(lines[:1500]) + lines[1500][:30],
        "garbled number": "".join(lines[:900]) + lines[900].replace("e-", "x-", 1)
        + "".join(lines[901:]),
        "missing column": "".join(lines[:700]) + " ".join(lines[700].split()[:-1]) + "\n"
        + "".join(lines[701:]),
    }
    for label, damage in damaged.items():
        path = tmp_path / "tran.txt"
        path.write_text(damage)
        with pytest.raises(MeasurementError) as error:
            read_wrdata(path, RC_VECTORS)
        print(f"{label}: {error.value}")

    # cut at a row boundary reads, but the late window is gone
    path = tmp_path / "tran.txt"
    path.write_text("".join(lines[:1200]))
    data = read_wrdata(path, RC_VECTORS)
    with pytest.raises(MeasurementError, match="outside the data") as error:
        transient.amplitude(data["scale"], data["v(filtered)"], 100e6, 100e-9, 200e-9)
    print(f"cut at row 1200: {error.value}")


# Function bench post script

CLOCK_PERIOD = 1 / 16.368e6


def function_waveforms(folder, gain_db=15.0, gain_drift_db=0.0, current_drift=0.0, stop=690e-9,
                       over_edges=(), gain_low_at=None, clock_period=CLOCK_PERIOD, log="cosim_loaded.log"):
    """Write a function.txt that the post script's timing fits.

    The supply settles exponentially (tau 50 ns) from EN's half-supply crossing
    at 30.5 ns to 5.4 mA, with a 0.6 mA ripple during the tone at 320 ns.
    The output tone grows by gain_drift_db and the current by current_drift
    per 40 ns window. OVER is high around each rising clock edge counted in
    `over_edges` from the first, and GAIN_LOW rises at `gain_low_at`. The
    run's log is a copy of `log` from tests/cases.
    """
    shutil.copyfile(CASES / log, folder / "run.log")
    vdd = 1.2
    coarse = np.arange(0, 320e-9, 1e-9)
    time = np.concatenate((coarse, uneven_grid(320e-9, stop, PERIOD / 60, seed=3)))
    time = np.unique(np.round(time, 16))

    enable = vdd * np.clip((time - 30e-9) / 1e-9, 0, 1)
    settled = time > 30.5e-9
    current = np.full(time.shape, 0.1e-3)
    current[settled] = 5.4e-3 - 5.3e-3 * np.exp(-(time[settled] - 30.5e-9) / 50e-9)
    playing = time >= 320e-9
    windows = (time - 610e-9) / 40e-9
    current *= 1 + current_drift * np.where(playing, windows, 0)
    current += np.where(playing, 0.6e-3 * np.sin(2 * np.pi * FREQUENCY * (time - 320e-9)), 0)

    amplitude = 10 ** ((gain_db + gain_drift_db * windows) / 20) * math.sqrt(4e-5) / 2
    output = np.where(playing, amplitude * np.sin(2 * np.pi * FREQUENCY * (time - 320e-9)), 0)

    # square clock from 5 ns with 1 ns edges
    phase = np.mod(time - 5e-9, clock_period)
    clock = np.interp(phase, [0, 1e-9, clock_period / 2, clock_period / 2 + 1e-9, clock_period],
                      [0, vdd, vdd, 0, 0])
    clock[time < 5e-9] = 0
    over = np.zeros(time.shape)
    for count in over_edges:
        edge = 5.5e-9 + count * clock_period
        over[(time > edge - 5e-9) & (time < edge + 5e-9)] = vdd
    gain_low = np.zeros(time.shape) if gain_low_at is None else np.where(time > gain_low_at, vdd, 0)

    rows = ["time v(rfout) isupply v(en) v(clk) v(over) v(gain_low)"]
    rows += [f"{t:.12e} {v:.10e} {i:.10e} {e:.10e} {c:.10e} {o:.10e} {g:.10e}"
             for t, v, i, e, c, o, g in zip(time, output, current, enable, clock, over, gain_low)]
    (folder / "function.txt").write_text("\n".join(rows) + "\n")


def test_post_script_figures(tmp_path, post_script):
    function_waveforms(tmp_path)
    code, figures = post_script(POST, tmp_path)
    print(figures)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["gain_early_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.2 * 5.4, rel=1e-3)
    assert figures["idle_ma"] == pytest.approx(0.1, rel=1e-3)
    # The clock-period mean of an exponential lags its value by sinh(x) / x.
    x = CLOCK_PERIOD / (2 * 50e-9)
    assert figures["enable_ns"] == pytest.approx(50 * math.log(5.3 / 0.054 * math.sinh(x) / x), abs=1.0)
    assert figures["over_samples"] == 0
    assert figures["gain_low"] == 0


def test_post_script_counts_over_and_the_step(tmp_path, post_script):
    # The controller acts from edge 8, the eighth after EN, so edge 7 is not counted.
    function_waveforms(tmp_path, over_edges=(2, 7, 8, 9, 11), gain_low_at=660e-9)
    code, figures = post_script(POST, tmp_path)
    print(figures)
    assert code == 0
    assert figures["over_samples"] == 3
    assert figures["gain_low"] == 1


@pytest.mark.parametrize("damage", ["gain drifts", "current drifts", "run cut short", "wrong clock",
                                    "controller not loaded"])
def test_post_script_refuses(tmp_path, post_script, damage):
    settings = {
        "gain drifts": {"gain_drift_db": 0.15},
        "current drifts": {"current_drift": 0.015},
        "run cut short": {"stop": 670e-9},
        "wrong clock": {"clock_period": CLOCK_PERIOD * 1.01},
        "controller not loaded": {"log": "cosim_unloaded.log"},
    }[damage]
    function_waveforms(tmp_path, **settings)
    code, figures = post_script(POST, tmp_path)
    assert code != 0
    assert figures == {}

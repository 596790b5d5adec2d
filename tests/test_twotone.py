"""Two-tone amplitudes and the intercept."""

import math
from pathlib import Path

import numpy as np
import pytest

from kabel import MeasurementError
from kabel import twotone

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "two_tone_post.py"
F1 = 1.575e9
F2 = 1.585e9
STEP = 1 / (2 * F2 - F1) / 40
WINDOW = (5e-9, 205e-9)

# The polynomial's input x is the source EMF, so its intercept is the EMF
# sqrt(4/3 |a1/a3|) taken as available power from 50 ohm, as the benches state
# their tones.
A1 = 10.0
A3 = -40.0
ANALYTIC_IIP3 = twotone.available_dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
LEVELS = (-45.0, -40.0, -35.0)


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def cubic(dbm, first=F1, second=F2, stop=210e-9):
    """Samples of y = a1 x + a3 x^3 with x = E (cos w1 t + cos w2 t)."""
    time = np.arange(0, stop, STEP)
    x = emf(dbm) * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time))
    return time, A1 * x + A3 * x**3


def sweep(first, second):
    """Intercept of the polynomial over LEVELS with the tones in the given order."""
    powers, fundamentals, im3s = [], [], []
    for dbm in LEVELS:
        amplitudes = twotone.tone_amplitudes(*cubic(dbm, first, second), first, second, *WINDOW)
        fundamental, im3 = twotone.two_tone_levels(
            (amplitudes["f1"], amplitudes["f2"]), (amplitudes["low"], amplitudes["high"]))
        powers.append(twotone.available_dbm(emf(dbm)))
        fundamentals.append(fundamental)
        im3s.append(im3)
        print(f"{dbm:.0f} dBm: fundamental {fundamental:.4f} dB, IM3 {im3:.4f} dB")
    return twotone.intercept(powers, fundamentals, im3s)


# Source power

def test_available_power():
    print(f"-40 dBm EMF {emf(-40):.6f} V reads {twotone.available_dbm(emf(-40)):.6f} dBm")
    assert twotone.available_dbm(emf(-40)) == pytest.approx(-40.0, abs=1e-9)
    assert twotone.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert twotone.available_dbm(1.0, 25.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    for amplitude in (0.0, -1.0, math.nan, "1 V"):
        with pytest.raises(MeasurementError) as error:
            twotone.available_dbm(amplitude)
        print(f"EMF {amplitude!r}: {error.value}")


# Cubic with a known intercept

def test_cubic_amplitudes():
    for dbm in LEVELS:
        amplitudes = twotone.tone_amplitudes(*cubic(dbm), F1, F2, *WINDOW)
        e = emf(dbm)
        fundamental = abs(A1 * e + 9 / 4 * A3 * e**3)
        im3 = 3 / 4 * abs(A3) * e**3
        print(f"{dbm:.0f} dBm: fundamentals {amplitudes['f1']:.6g} {amplitudes['f2']:.6g} V "
              f"against {fundamental:.6g}, products {amplitudes['low']:.6g} "
              f"{amplitudes['high']:.6g} V against {im3:.6g}")
        for name in ("f1", "f2"):
            assert amplitudes[name] == pytest.approx(fundamental, rel=1e-4)
        for name in ("low", "high"):
            assert amplitudes[name] == pytest.approx(im3, rel=1e-3)


def test_cubic_intercept():
    result = sweep(F1, F2)
    print(f"IIP3 {result.iip3_dbm:.4f} dBm against {ANALYTIC_IIP3:.4f} dBm, slopes "
          f"{result.fundamental_slope:.4f} and {result.im3_slope:.4f}")
    assert result.iip3_dbm == pytest.approx(ANALYTIC_IIP3, abs=0.1)
    assert result["iip3_dbm"] == result.iip3_dbm
    assert result.fundamental_slope == pytest.approx(1, abs=0.01)
    assert result.im3_slope == pytest.approx(3, abs=0.01)
    assert LEVELS[-1] < ANALYTIC_IIP3 - 20


def test_tone_order():
    forward = sweep(F1, F2)
    backward = sweep(F2, F1)
    print(f"IIP3 {forward.iip3_dbm:.6f} dBm with {F1:.4g} first, "
          f"{backward.iip3_dbm:.6f} dBm with {F2:.4g} first")
    assert backward.iip3_dbm == pytest.approx(forward.iip3_dbm, abs=1e-9)
    assert twotone.products(F2, F1)["low"] == twotone.products(F1, F2)["low"] == 2 * F1 - F2
    assert twotone.products(F2, F1)["high"] == twotone.products(F1, F2)["high"] == 2 * F2 - F1


# Unequal sidebands

@pytest.mark.parametrize("first, second", [(F1, F2), (F2, F1)], ids=["f1 first", "f2 first"])
def test_unequal_sidebands(first, second):
    # triple the lower product by adding twice its own term in phase
    time, values = cubic(-35.0, first, second)
    im3 = 3 / 4 * abs(A3) * emf(-35.0) ** 3
    values = values + 2 * (3 / 4 * A3 * emf(-35.0) ** 3) * np.cos(2 * np.pi * (2 * F1 - F2) * time)
    amplitudes = twotone.tone_amplitudes(time, values, first, second, *WINDOW)
    print(f"products {amplitudes['low']:.6g} V below against {3 * im3:.6g}, "
          f"{amplitudes['high']:.6g} V above against {im3:.6g}")
    assert amplitudes["low"] == pytest.approx(3 * im3, rel=1e-3)
    assert amplitudes["high"] == pytest.approx(im3, rel=1e-3)

    _, worse = twotone.two_tone_levels((amplitudes["f1"], amplitudes["f2"]),
                                       (amplitudes["low"], amplitudes["high"]))
    assert worse == pytest.approx(20 * math.log10(amplitudes["low"]), abs=1e-12)


@pytest.mark.parametrize("im3s", [(1e-5, 3e-5), (3e-5, 1e-5)], ids=["upper worse", "lower worse"])
def test_levels_pick_the_larger_product(im3s):
    fundamental, im3 = twotone.two_tone_levels((0.1, 0.2), im3s)
    print(f"products {im3s}: fundamental {fundamental:.4f} dB, IM3 {im3:.4f} dB")
    assert fundamental == pytest.approx(20 * math.log10(math.sqrt(0.02)), abs=1e-12)
    assert im3 == pytest.approx(20 * math.log10(3e-5), abs=1e-12)
    with pytest.raises(MeasurementError):
        twotone.two_tone_levels((0.1, 0.2), (0.0, 1e-5))


# Runs that can't be measured

def test_truncated_run():
    time, values = cubic(-35.0, stop=150e-9)
    with pytest.raises(MeasurementError, match="outside the data") as error:
        twotone.tone_amplitudes(time, values, F1, F2, *WINDOW)
    print(f"run ends at 150 ns: {error.value}")


def test_garbled_run():
    time, values = cubic(-35.0)
    broken = values.copy()
    broken[4000] = math.nan
    reversed_time = time.copy()
    reversed_time[[3000, 3001]] = reversed_time[[3001, 3000]]
    cases = {
        "NaN sample": (time, broken, WINDOW),
        "time not increasing": (reversed_time, values, WINDOW),
        "window of 100 ns": (time, values, (5e-9, 105e-9)),
        "window of 200.1 ns": (time, values, (5e-9, 205.1e-9)),
    }
    for label, (times, samples, window) in cases.items():
        with pytest.raises(MeasurementError) as error:
            twotone.tone_amplitudes(times, samples, F1, F2, *window)
        print(f"{label}: {error.value}")
    with pytest.raises(MeasurementError) as error:
        twotone.tone_amplitudes(time, values, F1, F1, *WINDOW)
    print(f"equal tones: {error.value}")


def test_slopes_far_from_one_and_three():
    powers = [-40.0, -35.0, -30.0]
    cases = {
        "IM3 constant": ([-20.0, -15.0, -10.0], [-100.0, -100.0, -100.0]),
        "fundamental slope 2": ([-20.0, -10.0, 0.0], [-100.0, -85.0, -70.0]),
        "IM3 slope 2": ([-20.0, -15.0, -10.0], [-100.0, -90.0, -80.0]),
    }
    for label, (fundamentals, im3s) in cases.items():
        with pytest.raises(MeasurementError, match="slope") as error:
            twotone.intercept(powers, fundamentals, im3s)
        print(f"{label}: {error.value}")


def test_sweeps_that_cant_be_fitted():
    cases = {
        "one level": ([-40.0], [-20.0], [-100.0]),
        "unequal lengths": ([-40.0, -35.0], [-20.0, -15.0], [-100.0]),
        "NaN level": ([-40.0, -35.0], [-20.0, math.nan], [-100.0, -85.0]),
        "infinite level": ([-40.0, -35.0], [-20.0, -15.0], [-math.inf, -85.0]),
        "levels falling": ([-35.0, -40.0], [-15.0, -20.0], [-85.0, -100.0]),
        "levels repeated": ([-40.0, -40.0, -35.0], [-20.0, -20.0, -15.0], [-100.0, -100.0, -85.0]),
    }
    for label, levels in cases.items():
        with pytest.raises(MeasurementError) as error:
            twotone.intercept(*levels)
        print(f"{label}: {error.value}")
    result = twotone.intercept([-40.0, -35.0], [-20.0, -15.0], [-100.0, -85.0])
    print(f"two clean levels: {result}")
    assert result.iip3_dbm == pytest.approx(0.0, abs=1e-9)


# Two-tone bench post script

def bench_levels(folder, levels=LEVELS):
    """Write the two_tone_N.txt files of the level decks with the cubic as the amplifier."""
    time = np.arange(95e-9, 300e-9 + STEP / 2, STEP)
    for index, dbm in enumerate(levels, start=1):
        source = emf(dbm) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
        output = A1 * source + A3 * source**3
        rows = ["time v(rfout) v(emf)"]
        rows += [f"{t:.12e} {v:.10e} {e:.10e}" for t, v, e in zip(time, output, source)]
        (folder / f"two_tone_{index}.txt").write_text("\n".join(rows) + "\n")



def test_post_script_figures(tmp_path, post_script):
    bench_levels(tmp_path)
    code, figures = post_script(POST, tmp_path)
    print(f"iip3_dbm {figures.get('iip3_dbm')} against {ANALYTIC_IIP3:.4f}")
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx(ANALYTIC_IIP3, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.01)
    assert figures["level1_in_dbm"] == pytest.approx(LEVELS[0], abs=1e-3)
    # transducer gain into 50 ohm, 20 log10(2 a1) with the EMF as input
    assert figures["level1_gain_db"] == pytest.approx(20 * math.log10(2 * A1), abs=0.01)


@pytest.mark.parametrize("damage", ["level missing", "unequal tones", "steps not pinned"])
def test_post_script_refuses(tmp_path, post_script, damage):
    bench_levels(tmp_path)
    if damage == "level missing":
        (tmp_path / "two_tone_3.txt").unlink()
    elif damage == "steps not pinned":
        # drop every third sample, so most steps are two thirds of the largest
        text = (tmp_path / "two_tone_1.txt").read_text().splitlines()
        rows = [text[0]] + [row for index, row in enumerate(text[1:]) if index % 3 != 1]
        (tmp_path / "two_tone_1.txt").write_text("\n".join(rows) + "\n")
    else:
        text = (tmp_path / "two_tone_2.txt").read_text().splitlines()
        rows = [text[0]]
        for row in text[1:]:
            t, v, e = (float(field) for field in row.split())
            e += 0.01 * emf(LEVELS[1]) * math.cos(2 * np.pi * F2 * t)
            rows.append(f"{t:.12e} {v:.10e} {e:.10e}")
        (tmp_path / "two_tone_2.txt").write_text("\n".join(rows) + "\n")
    code, figures = post_script(POST, tmp_path)
    assert code != 0
    assert figures == {}

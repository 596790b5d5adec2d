"""Measurements of the threshold bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from kabel import MeasurementError
import threshold

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 16.368e6


def clock(edges, stop, vdd=1.2, step=0.05e-9):
    """A clock with 1 ns ramps that starts rising at each of `edges` and falls half a period later."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / 1e-9, 0, 1)
        fall = np.clip((time - start - PERIOD / 2) / 1e-9, 0, 1)
        values = np.maximum(values, vdd * (rise - fall) * (time < start + PERIOD / 2 + 1e-9))
    return time, values


# Clock edges

def test_rising_edges_at_half_supply():
    starts = 5e-9 + PERIOD * np.arange(4)
    time, values = clock(starts, 250e-9)
    edges = threshold.rising_edges(time, values, 0.6)
    print(f"edges {np.round(edges * 1e9, 3)} ns")
    assert edges == pytest.approx(starts + 0.5e-9, abs=1e-12)


def test_rising_edges_ignore_falling_ones():
    time, values = clock([20e-9], 100e-9)
    edges = threshold.rising_edges(time, values, 0.6)
    falling = threshold.rising_edges(time, 1.2 - values, 0.6)
    print(f"rising at {edges * 1e9} ns, the inverted clock rises at {falling * 1e9} ns")
    assert edges == pytest.approx([20.5e-9], abs=1e-12)
    assert falling == pytest.approx([20e-9 + PERIOD / 2 + 0.5e-9], abs=1e-12)


def test_rising_edges_refuse_a_stopped_clock():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="never rises"):
        threshold.rising_edges(time, np.full_like(time, 1.2), 0.6)


def test_rising_edges_refuse_a_garbled_clock():
    time, values = clock([20e-9], 100e-9)
    values[50] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        threshold.rising_edges(time, values, 0.6)
    with pytest.raises(MeasurementError, match="values"):
        threshold.rising_edges(time, values[:-3], 0.6)


# Logic levels at the edges

def test_logic_levels_read_both_states():
    time = np.linspace(0, 100e-9, 1001)
    values = np.where(time < 50e-9, 0.01, 1.19)
    levels = threshold.logic_levels(time, values, [10e-9, 49e-9, 51e-9, 90e-9], 1.2, "OVER")
    print(f"levels {levels}")
    assert list(levels) == [False, False, True, True]


def test_logic_levels_refuse_an_unsettled_output():
    time = np.linspace(0, 100e-9, 1001)
    values = np.clip((time - 40e-9) / 20e-9, 0, 1) * 1.2
    with pytest.raises(MeasurementError, match="not a settled level") as error:
        threshold.logic_levels(time, values, [10e-9, 50e-9, 90e-9], 1.2, "UNDER")
    print(error.value)


def test_logic_levels_refuse_edges_outside_the_data():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError, match="outside"):
        threshold.logic_levels(time, np.zeros_like(time), [50e-9, 120e-9], 1.2, "OVER")


# First assertion in a window

EDGES = PERIOD * np.arange(20)


def test_first_assertion_takes_the_first_high_edge():
    levels = np.zeros(20, dtype=bool)
    levels[[12, 13, 16]] = True
    index = threshold.first_assertion(EDGES, levels, (EDGES[6], EDGES[18]), EDGES[2], "OVER")
    print(f"first high edge {index}")
    assert index == 12

    # the same with the later edge first in time
    levels = np.zeros(20, dtype=bool)
    levels[[10, 16]] = True
    assert threshold.first_assertion(EDGES, levels, (EDGES[6], EDGES[18]), EDGES[2], "OVER") == 10


def test_first_assertion_ignores_edges_before_its_start():
    levels = np.zeros(20, dtype=bool)
    levels[[1, 12]] = True
    assert threshold.first_assertion(EDGES, levels, (EDGES[6], EDGES[18]), EDGES[2], "OVER") == 12


def test_first_assertion_refuses_a_high_before_the_window():
    levels = np.zeros(20, dtype=bool)
    levels[[4, 12]] = True
    with pytest.raises(MeasurementError, match="before its slow window") as error:
        threshold.first_assertion(EDGES, levels, (EDGES[6], EDGES[18]), EDGES[2], "OVER")
    print(error.value)


def test_first_assertion_refuses_a_high_at_the_window_start():
    levels = np.zeros(20, dtype=bool)
    levels[7] = True
    with pytest.raises(MeasurementError, match="edges into its slow window"):
        threshold.first_assertion(EDGES, levels, (EDGES[6], EDGES[18]), EDGES[2], "UNDER")


def test_first_assertion_refuses_a_late_or_missing_high():
    levels = np.zeros(20, dtype=bool)
    with pytest.raises(MeasurementError, match="never asserted"):
        threshold.first_assertion(EDGES, levels, (EDGES[6], EDGES[18]), EDGES[2], "UNDER")
    levels[19] = True
    with pytest.raises(MeasurementError, match="after its slow window"):
        threshold.first_assertion(EDGES, levels, (EDGES[6], EDGES[18]), EDGES[2], "UNDER")


# Static levels from the stairs

LEVELS = np.arange(-40.0, -5.0, 2.0)


def test_static_levels_interpolate_each_crossing():
    attack = 1e-3 * (LEVELS + 13.3)
    release = 0.5e-3 * (LEVELS + 29.9)
    result = threshold.static_levels(LEVELS, attack, release)
    print(f"attack {result['attack'][0]:.3f} dB, release {result['release'][0]:.3f} dB")
    assert result["attack"][0] == pytest.approx(-13.3, abs=1e-9)
    assert result["release"][0] == pytest.approx(-29.9, abs=1e-9)
    assert LEVELS[result["attack"][1]] == -14.0


def test_static_levels_follow_their_own_detector():
    attack = 1e-3 * (LEVELS + 29.9)
    release = 1e-3 * (LEVELS + 13.3)
    result = threshold.static_levels(LEVELS, attack, release)
    assert result["attack"][0] == pytest.approx(-29.9, abs=1e-9)
    assert result["release"][0] == pytest.approx(-13.3, abs=1e-9)


def test_static_levels_take_the_first_rising_crossing():
    # rises through zero at -17 dB, falls back at -13 dB and rises again at -9 dB
    attack = np.interp(LEVELS, [-40, -18, -16, -14, -12, -10, -8], [-5e-3, -1e-3, 1e-3, 1e-3, -1e-3, -1e-3, 1e-3])
    release = 1e-3 * (LEVELS + 29.9)
    level = threshold.static_levels(LEVELS, attack, release)["attack"][0]
    print(f"first crossing at {level:.3f} dB")
    assert level == pytest.approx(-17.0, abs=1e-9)


def test_static_levels_refuse_a_falling_detector():
    with pytest.raises(MeasurementError, match="no crossing") as error:
        threshold.static_levels(LEVELS, -1e-3 * (LEVELS + 13.3), 1e-3 * (LEVELS + 29.9))
    print(error.value)


def test_static_levels_refuse_garbled_stairs():
    release = 1e-3 * (LEVELS + 29.9)
    with pytest.raises(MeasurementError, match="stairs"):
        threshold.static_levels(LEVELS, release[:-1], release)
    broken = release.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        threshold.static_levels(LEVELS, release, broken)


# Stairs and ramp

def test_stair_envelope_holds_each_level():
    points = threshold.stair_envelope([-30.0, -28.0, -26.0], 100e-9)
    print(points)
    expected = [(0.0, -30.0), (100e-9, -30.0), (101e-9, -28.0), (200e-9, -28.0),
                (201e-9, -26.0), (300e-9, -26.0)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)
    assert threshold.pwl(points[:2]) == "0.000000e+00 -30.0000 1.000000e-07 -30.0000"


def test_ramp_envelope_brackets_both_levels():
    for attack, release in ((-14.0, -30.0), (-30.0, -14.0)):
        points, up, top, down = threshold.ramp_envelope(attack, release)
        times = np.array([point[0] for point in points])
        levels = np.array([point[1] for point in points])
        print(f"attack {attack}, release {release}: {len(points)} points to {times[-1] * 1e6:.3f} us")
        assert np.all(np.diff(times) > 0)
        assert np.interp(up, times, levels) == pytest.approx(
            [attack - threshold.WINDOW, attack + threshold.WINDOW])
        assert np.interp(down, times, levels) == pytest.approx(
            [release + threshold.WINDOW, release - threshold.WINDOW])
        assert np.interp(top, times, levels) == pytest.approx([max(attack, release) + threshold.ABOVE] * 2)
        assert up[1] - up[0] == pytest.approx(2 * threshold.WINDOW / threshold.SLOW * 1e-6)
        assert levels[0] == min(attack, release) - threshold.BELOW
        assert up[1] < top[0] < top[1] < down[0] < down[1] < times[-1]


# Input level

def test_input_dbm_from_the_tank():
    assert threshold.input_dbm(0.18, 18.0) == pytest.approx(-30.0, abs=1e-9)
    assert threshold.input_dbm(0.18, 9.0) == pytest.approx(-23.9794, abs=1e-4)
    assert threshold.input_dbm(0.36, 18.0) == pytest.approx(-23.9794, abs=1e-4)


def test_input_dbm_refuses_a_dead_transfer():
    for transfer in (0.0, -3.0, float("nan")):
        with pytest.raises(MeasurementError, match="transfer"):
            threshold.input_dbm(0.18, transfer)


# Detection block of the amplifier

def test_detection_block_copies_the_instances():
    lines = threshold.detection_block((CASES / "threshold_lna.spice").read_text())
    print("\n".join(lines))
    assert lines[0] == ".subckt detection TANK CLK OVER UNDER GAIN_LOW IBIAS VDD VSS"
    assert lines[1] == "Xdetector TANK ATTACK RELEASE REF GAIN_LOW IBIAS VDD VSS detector"
    assert lines[2] == "Xover ATTACK REF CLK OVER IBIAS VDD VSS comparator"
    assert lines[3] == "Xunder REF RELEASE CLK UNDER IBIAS VDD VSS comparator"
    assert lines[4] == ".ends detection"


def test_detection_block_refuses_a_shared_inner_node():
    with pytest.raises(MeasurementError, match="SWITCH") as error:
        threshold.detection_block((CASES / "threshold_lna_stray.spice").read_text())
    print(error.value)


def test_detection_block_refuses_a_missing_detector():
    text = (CASES / "threshold_lna.spice").read_text()
    with pytest.raises(MeasurementError, match="detection instances"):
        threshold.detection_block(text.replace(" detector\n", " gain_switch\n"))
    with pytest.raises(MeasurementError, match="no subcircuit lna"):
        threshold.detection_block(text.replace(".subckt lna ", ".subckt amplifier "))

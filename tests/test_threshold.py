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


def test_static_level_interpolates_the_crossing():
    level, index = threshold.static_level("attack", LEVELS, 1e-3 * (LEVELS + 13.3))
    print(f"attack {level:.3f} dB, stair {index}")
    assert level == pytest.approx(-13.3, abs=1e-9)
    assert LEVELS[index] == -14.0
    level, _ = threshold.static_level("release", LEVELS - 60, 0.5e-3 * (LEVELS + 29.9))
    assert level == pytest.approx(-89.9, abs=1e-9)


def test_static_level_takes_the_first_rising_crossing():
    # rises through zero at -17 dB, falls back at -13 dB and rises again at -9 dB
    difference = np.interp(LEVELS, [-40, -18, -16, -14, -12, -10, -8], [-5e-3, -1e-3, 1e-3, 1e-3, -1e-3, -1e-3, 1e-3])
    level, _ = threshold.static_level("attack", LEVELS, difference)
    print(f"first crossing at {level:.3f} dB")
    assert level == pytest.approx(-17.0, abs=1e-9)


def test_static_level_refuses_a_falling_detector():
    with pytest.raises(MeasurementError, match="no crossing") as error:
        threshold.static_level("attack", LEVELS, -1e-3 * (LEVELS + 13.3))
    print(error.value)


def test_static_level_refuses_garbled_stairs():
    difference = 1e-3 * (LEVELS + 29.9)
    with pytest.raises(MeasurementError, match="stairs"):
        threshold.static_level("release", LEVELS, difference[:-1])
    broken = difference.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        threshold.static_level("release", LEVELS, broken)
    with pytest.raises(MeasurementError, match="rise"):
        threshold.static_level("release", LEVELS[::-1], difference)


# Stairs and ramp

def test_stair_envelope_holds_each_level():
    points = threshold.stair_envelope([-30.0, -28.0, -26.0], 100e-9)
    print(points)
    expected = [(0.0, -30.0), (100e-9, -30.0), (101e-9, -28.0), (200e-9, -28.0),
                (201e-9, -26.0), (300e-9, -26.0)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)
    assert threshold.pwl(points[:2]) == "0.000000e+00 -30.0000 1.000000e-07 -30.0000"


def test_ramp_up_crosses_the_attack_slowly():
    points, window, top = threshold.ramp_up(-55.0)
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])
    print(f"{len(points)} points to {times[-1] * 1e6:.3f} us, slow from {window[0] * 1e9:.1f} ns")
    assert np.all(np.diff(times) > 0)
    assert np.interp(window, times, levels) == pytest.approx([-55.0 - threshold.WINDOW, -55.0 + threshold.WINDOW])
    assert window[1] - window[0] == pytest.approx(2 * threshold.WINDOW / threshold.SLOW * 1e-6)
    assert np.interp(top, times, levels) == pytest.approx([-55.0 + threshold.ABOVE] * 2)
    assert top[1] - top[0] == pytest.approx(threshold.TOP / 16.368e6)
    assert levels[0] == -55.0 - threshold.WINDOW - threshold.BELOW
    assert threshold.SETTLE < window[0] < window[1] < top[0] < top[1] == times[-1]


def test_ramp_down_crosses_the_release_slowly():
    points, top, window = threshold.ramp_down(-59.5, -52.0)
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])
    print(f"{len(points)} points to {times[-1] * 1e6:.3f} us, slow from {window[0] * 1e9:.1f} ns")
    assert np.all(np.diff(times) > 0)
    assert np.interp(top, times, levels) == pytest.approx([-52.0, -52.0])
    assert np.interp(window, times, levels) == pytest.approx([-59.5 + threshold.WINDOW, -59.5 - threshold.WINDOW])
    assert window[1] - window[0] == pytest.approx(2 * threshold.WINDOW / threshold.SLOW * 1e-6)
    assert top[0] == 0 < top[1] < window[0] < window[1] < times[-1]
    assert top[1] == pytest.approx(threshold.TOP_DOWN / 16.368e6)


def test_ramp_down_refuses_a_top_at_the_release():
    with pytest.raises(MeasurementError, match="too close"):
        threshold.ramp_down(-59.5, -58.0)


# Input level

def test_input_dbm_from_the_tank():
    assert threshold.input_dbm(0.18, 18.0) == pytest.approx(-30.0, abs=1e-9)
    assert threshold.input_dbm(0.18, 9.0) == pytest.approx(-23.9794, abs=1e-4)
    assert threshold.input_dbm(0.36, 18.0) == pytest.approx(-23.9794, abs=1e-4)


def test_input_dbm_refuses_a_dead_transfer():
    for transfer in (0.0, -3.0, float("nan")):
        with pytest.raises(MeasurementError, match="transfer"):
            threshold.input_dbm(0.18, transfer)


# Tone level

def test_tone_emf_of_known_levels():
    assert threshold.tone_emf(-20.0) == pytest.approx(np.sqrt(8 * 50 * 1e-5), rel=1e-12)
    assert threshold.tone_emf(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert threshold.input_dbm(threshold.tone_emf(-29.64) / 2 * 18.0, 18.0) == pytest.approx(-29.64, abs=1e-9)
    with pytest.raises(MeasurementError, match="finite"):
        threshold.tone_emf(float("nan"))


# Supply ripple of the stand-in

def test_ripple_mismatch_is_relative_and_complex():
    amplifier = 0.0523 * np.exp(-1j * np.radians(152.3))
    assert threshold.ripple_mismatch(amplifier * 1.05, amplifier) == pytest.approx(0.05)
    # the same size at the opposite sign is a difference of 200%
    assert threshold.ripple_mismatch(-amplifier, amplifier) == pytest.approx(2.0)
    with pytest.raises(MeasurementError, match="non-zero"):
        threshold.ripple_mismatch(amplifier, 0j)


# Closed loop

def closed_loop_case(over_high=(), gain_low_at=None, stop=960e-9, vdd=1.2):
    """Clock from 5 ns, OVER high over the half periods before the edges in `over_high`."""
    starts = 5e-9 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    time, clock_values = clock(starts[starts < stop - PERIOD / 2], stop, vdd)
    over = np.zeros_like(time)
    for edge in over_high:
        over[(time > starts[edge] - PERIOD / 2 + 5e-9) & (time < starts[edge] + 10e-9)] = vdd
    gain_low = np.zeros_like(time)
    if gain_low_at is not None:
        gain_low[time > gain_low_at] = vdd
    return time, clock_values, over, gain_low


def test_closed_loop_counts_over_after_the_tone():
    # edge 8 lies before the tone at 500 ns, edges 10 and 11 after it
    time, clock_values, over, gain_low = closed_loop_case(over_high=(8, 10, 11), gain_low_at=700e-9)
    samples, rose, edges, levels = threshold.closed_loop_figures(time, clock_values, over, gain_low, 1.2, 500e-9)
    print(f"edges {np.round(edges * 1e9, 1)} ns, OVER {levels.astype(int)}, GAIN_LOW {rose}")
    assert samples == 2
    assert rose == 1
    assert edges[0] == pytest.approx(5.5e-9 + 9 * PERIOD, abs=1e-12)
    assert edges.size == 7


def test_closed_loop_reads_a_quiet_run():
    time, clock_values, over, gain_low = closed_loop_case()
    assert threshold.closed_loop_figures(time, clock_values, over, gain_low, 1.2, 500e-9)[:2] == (0, 0)


def test_closed_loop_refuses_a_short_run():
    time, clock_values, over, gain_low = closed_loop_case(stop=850e-9)
    with pytest.raises(MeasurementError, match="detector needs"):
        threshold.closed_loop_figures(time, clock_values, over, gain_low, 1.2, 500e-9)


def test_closed_loop_refuses_a_garbled_clock():
    time, clock_values, over, gain_low = closed_loop_case()
    with pytest.raises(MeasurementError, match="values"):
        threshold.closed_loop_figures(time, clock_values[:-5], over, gain_low, 1.2, 500e-9)
    with pytest.raises(MeasurementError, match="never rises"):
        threshold.closed_loop_figures(time, np.zeros_like(time), over, gain_low, 1.2, 500e-9)
    # a clock at twice the rate
    doubled = np.interp(time * 2 % time[-1], time, clock_values)
    with pytest.raises(MeasurementError, match="clock"):
        threshold.closed_loop_figures(time, doubled, over, gain_low, 1.2, 500e-9)


# Wiring of the amplifier

def test_detection_wiring_finds_the_comparators_inputs():
    outside, others, comparators, nodes = threshold.detection_wiring((CASES / "threshold_lna.spice").read_text())
    print(nodes)
    assert outside == [".include lna_core.spice"]
    assert nodes == {"attack": ("ATTACK", "REF"), "release": ("RELEASE", "REF")}
    assert comparators == ["Xover ATTACK REF CLK OVER IBIAS VDD VSS comparator",
                           "Xunder REF RELEASE CLK UNDER IBIAS VDD VSS comparator"]
    assert others[0] == "Xcore RFIN RFOUT IBIAS EN SRC TANK VDD VSS lna_core"
    assert others[-1] == "Xdetector TANK ATTACK RELEASE REF GAIN_LOW IBIAS VDD VSS detector"


def test_detection_wiring_follows_swapped_comparator_inputs():
    text = (CASES / "threshold_lna.spice").read_text()
    text = text.replace("Xunder REF RELEASE CLK UNDER", "Xunder RELEASE REF CLK UNDER")
    nodes = threshold.detection_wiring(text)[3]
    assert nodes["release"] == ("REF", "RELEASE")


def test_detection_wiring_refuses_what_it_cannot_drive():
    text = (CASES / "threshold_lna.spice").read_text()
    with pytest.raises(MeasurementError, match="ports") as error:
        threshold.detection_wiring(text.replace("OVER UNDER VDD VSS\n", "OVER UNDER VDD VSS VDET\n"))
    print(error.value)
    with pytest.raises(MeasurementError, match="one driving UNDER"):
        threshold.detection_wiring(text.replace("CLK UNDER IBIAS VDD VSS comparator", "CLK UNDER IBIAS VDD VSS latch"))
    with pytest.raises(MeasurementError, match="drives OVER"):
        threshold.detection_wiring(text.replace("CLK UNDER IBIAS", "CLK OVER IBIAS"))
    with pytest.raises(MeasurementError, match="lna_core once"):
        threshold.detection_wiring(text.replace(" lna_core\n", " core\n"))
    with pytest.raises(MeasurementError, match="no subcircuit lna"):
        threshold.detection_wiring(text.replace(".subckt lna ", ".subckt amplifier "))


def test_netlist_cells_copies_the_coils():
    netlist = (CASES / "coil_cells.spice").read_text()
    text = threshold.netlist_cells(netlist, ["ld_coil"])
    print(text)
    assert text.startswith(".subckt ld_coil") and text.rstrip().endswith(".ends ld_coil")
    with pytest.raises(MeasurementError, match="no subcircuit ls"):
        threshold.netlist_cells(netlist, ["ls"])


# Gate bias of the stand-in

def square_law(gate, rest=0.2e-3, threshold_v=0.4, gain=0.1):
    """Supply current of a square-law device over a fixed rest current."""
    return rest + gain * np.clip(gate - threshold_v, 0, None) ** 2


def test_gate_bias_meets_the_target_current():
    gate = np.arange(0, 0.902, 2e-3)
    bias = threshold.gate_bias(gate, square_law(gate), 5.7e-3)
    print(f"gate bias {bias:.5f} V")
    # 0.4 + sqrt(5.7e-3 / 0.1), within the linear interpolation's error
    assert bias == pytest.approx(0.4 + np.sqrt(0.057), abs=1e-5)


def test_gate_bias_refuses_an_unreachable_current():
    gate = np.arange(0, 0.902, 2e-3)
    with pytest.raises(MeasurementError, match="not through") as error:
        threshold.gate_bias(gate, square_law(gate), 50e-3)
    print(error.value)
    with pytest.raises(MeasurementError, match="not through"):
        threshold.gate_bias(gate, square_law(gate)[::-1], 5.7e-3)


def test_gate_bias_refuses_a_garbled_sweep():
    gate = np.arange(0, 0.902, 2e-3)
    supply = square_law(gate)
    with pytest.raises(MeasurementError, match="start at 0 V"):
        threshold.gate_bias(gate + 0.1, supply, 5.7e-3)
    with pytest.raises(MeasurementError, match="matching"):
        threshold.gate_bias(gate, supply[:-1], 5.7e-3)
    supply[100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        threshold.gate_bias(gate, supply, 5.7e-3)


# Stand-in amplifier

def test_stand_in_keeps_the_amplifier_but_its_input_stage(tmp_path):
    netlist = (CASES / "coil_cells.spice").read_text()
    paths, nodes = threshold.stand_in(tmp_path, netlist)
    full = paths["amplifier"].read_text()
    static = paths["amplifier_static"].read_text()
    print(full)
    assert nodes["attack"][0] != nodes["release"][0]

    # includes: the stand-in core, the netlist's coils and the other blocks of ip/
    includes = [line.split()[1] for line in full.splitlines() if line.startswith(".include")]
    assert str(tmp_path / "lna_core.spice") in includes
    assert str(tmp_path / "drawn_cells.spice") in includes
    assert not any(path.endswith(("ld_coil.spice", "ls_coil.spice")) for path in includes)
    coils = (tmp_path / "drawn_cells.spice").read_text()
    assert ".subckt ld_coil" in coils and ".subckt ls_coil" in coils and "inductor2 LA LB" not in coils
    core = (tmp_path / "lna_core.spice").read_text()
    assert f".include {tmp_path / 'input_stage.spice'}" in core
    assert ".subckt input_stage TANK GATE SRC CASC VSS" in (tmp_path / "input_stage.spice").read_text()

    # the comparators come last, and only in the full copy
    body = full.split(".subckt lna ")[1].splitlines()[1:-1]
    comparators = [line for line in body if line.split()[-1] == "comparator"]
    assert len(comparators) == 2 and body[-2:] == comparators
    assert static.split(".subckt lna ")[1].splitlines()[1:-1] == body[:-2]


def test_closed_loop_refuses_a_mismatch_sample(tmp_path, monkeypatch):
    for name, value in (("DIR", tmp_path), ("VDD", "1.2"), ("CORNER", "tt"), ("SEED", "10001"),
                        ("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(MeasurementError, match="nominal corners only") as error:
        threshold.main(["--closed-loop"])
    print(error.value)

"""Summary reader of the controller benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from kabel import MeasurementError
from logic import summary


# Counts that agree with the FAIL lines

def test_summary_reads_zero():
    lines = ["controller: quiet input", "controller: 368195 clocks", "failures = 0"]
    assert summary("controller", lines) == ("failures", 0)


def test_summary_reads_failures_with_their_lines():
    lines = ["FAIL at 1200 ns: GAIN_LOW 0, expected 1", "FAIL at 2400 ns: GAIN_LOW 1, expected 0",
             "failures = 2"]
    assert summary("controller", lines) == ("failures", 2)


def test_summary_reads_the_reset_figure():
    lines = ["FAIL at 90 ns: GAIN_LOW x"] * 3 + ["unknown_outputs = 3"]
    assert summary("reset", lines) == ("unknown_outputs", 3)


# Runs that must fail

def test_summary_refuses_a_count_below_the_fail_lines():
    lines = ["FAIL at 1200 ns: GAIN_LOW 0, expected 1", "failures = 0"]
    with pytest.raises(MeasurementError, match="FAIL lines"):
        summary("controller", lines)


def test_summary_refuses_a_count_above_the_fail_lines():
    lines = ["FAIL at 1200 ns: GAIN_LOW 0, expected 1", "failures = 2"]
    with pytest.raises(MeasurementError, match="FAIL lines"):
        summary("controller", lines)


def test_summary_refuses_a_run_that_stopped_early():
    lines = ["controller: quiet input", "FAIL at 1200 ns: GAIN_LOW 0, expected 1"]
    with pytest.raises(MeasurementError, match="stopped early"):
        summary("controller", lines)


def test_summary_refuses_a_garbled_line():
    with pytest.raises(MeasurementError, match="garbled"):
        summary("controller", ["failures = none"])
    with pytest.raises(MeasurementError, match="garbled"):
        summary("controller", ["failures = -1"])


def test_summary_refuses_two_summary_lines():
    with pytest.raises(MeasurementError, match="2 lines"):
        summary("controller", ["failures = 0", "failures = 0"])


def test_summary_refuses_the_other_bench_figure():
    with pytest.raises(MeasurementError, match="stopped early"):
        summary("reset", ["failures = 0"])

"""Latch-up and wide-metal measures on small drawn cases"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rule_measures.py"
LAYOUTS = ROOT / "tests" / "cases" / "rule_layouts.py"
PREFIXES = ["m1", "m2", "m3", "m4", "m5", "tm2"]
TIMEOUT = 120


def run(command, env=None):
    command = [str(part) for part in command]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} took longer than {TIMEOUT} s")


@pytest.fixture(scope="module")
def python():
    """The kit's Python, which has the klayout module."""
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set")
    result = run([executable, "-c", "import klayout.db"])
    if result.returncode != 0:
        pytest.fail(f"{executable} has no klayout module:\n{result.stderr}")
    return executable


@pytest.fixture
def draw(python, tmp_path):
    """Return a function that writes a case from tests/cases/rule_layouts.py as a GDS."""
    def write(case):
        path = tmp_path / f"{case}.gds"
        result = run([python, LAYOUTS, case, path])
        assert result.returncode == 0, f"drawing {case} failed:\n{result.stderr}"
        return path
    return write


def measure(python, gds, *arguments):
    """Run the script and return its figures by name."""
    print(f"measuring {gds.name}")
    result = run([python, SCRIPT, gds, *arguments])
    assert result.returncode == 0, f"exited with {result.returncode}:\n{result.stderr}"

    # read every line strictly
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
        assert match, f"unexpected line: {line!r}"
        assert match[1] not in figures, f"{match[1]} printed twice"
        figures[match[1]] = float(match[2])

    # check the counts are always there
    for prefix in PREFIXES:
        assert f"{prefix}_wide_lines" in figures and f"{prefix}_wide_space_violations" in figures
    print(f"  LU.b {figures['lub_max_distance_um']} um "
          f"(resolution {figures['lub_resolution_um']} um)")
    return figures


def refused(python, gds, *arguments, env=None):
    """Run the script where it must fail, and return its message."""
    result = run([python, SCRIPT, gds, *arguments], env=env)
    assert result.returncode != 0, f"exited with 0:\n{result.stdout}"
    assert "lub_max_distance_um" not in result.stdout
    print(f"refused: {result.stderr.strip()}")
    return result.stderr


def assert_distance(figures, expected):
    distance, resolution = figures["lub_max_distance_um"], figures["lub_resolution_um"]
    assert 0 < resolution <= 0.05
    assert expected <= distance <= expected + resolution


def assert_no_wide_lines(figures, skip=()):
    for prefix in PREFIXES:
        if prefix not in skip:
            assert figures[f"{prefix}_wide_lines"] == 0, prefix
            assert figures[f"{prefix}_wide_space_violations"] == 0, prefix


# LU.b

def test_strip_30_um_from_tie(python, draw):
    figures = measure(python, draw("strip"))
    assert_distance(figures, 30)
    assert_no_wide_lines(figures)


def test_strip_in_nwell_ignored(python, draw):
    assert_distance(measure(python, draw("strip_and_nwell")), 30)


def test_blocked_activ_ignored(python, draw):
    assert_distance(measure(python, draw("strip_and_blocks")), 30)


def test_tap_without_contact_is_no_tie(python, draw):
    assert_distance(measure(python, draw("strip_and_bare_tap")), 30)


def test_tie_ring(python, draw):
    assert_distance(measure(python, draw("ring"), "top"), 24)


# wide-line spaces

def test_metal2_close_over_long_run(python, draw):
    figures = measure(python, draw("m2_close"))
    print(f"  Metal2 {figures['m2_wide_space_min_um']} um, "
          f"{figures['m2_wide_space_violations']:g} places")
    assert figures["m2_wide_lines"] == 1
    assert figures["m2_wide_space_min_um"] == pytest.approx(0.20, abs=0.001)
    assert figures["m2_wide_space_violations"] == 1
    assert_no_wide_lines(figures, skip=["m2"])


def test_metal2_close_over_short_run(python, draw):
    figures = measure(python, draw("m2_short_run"))
    assert figures["m2_wide_lines"] == 1
    assert figures["m2_wide_space_violations"] == 0
    assert "m2_wide_space_min_um" not in figures


def test_metal2_narrow_lines(python, draw):
    figures = measure(python, draw("m2_narrow"))
    assert_no_wide_lines(figures)
    assert "m2_wide_space_min_um" not in figures


def test_metal2_two_wide_lines_one_place(python, draw):
    figures = measure(python, draw("m2_both_wide"))
    assert figures["m2_wide_lines"] == 2
    assert figures["m2_wide_space_min_um"] == pytest.approx(0.20, abs=0.001)
    assert figures["m2_wide_space_violations"] == 1


def test_metal1_between_its_rule_and_metal2s(python, draw):
    figures = measure(python, draw("m1_clear"))
    assert figures["m1_wide_lines"] == 1
    assert figures["m1_wide_space_min_um"] == pytest.approx(0.23, abs=0.001)
    assert figures["m1_wide_space_violations"] == 0
    assert_no_wide_lines(figures, skip=["m1"])


def test_metal3_very_wide(python, draw):
    figures = measure(python, draw("m3_very_wide"))
    assert figures["m3_wide_lines"] == 2
    assert figures["m3_very_wide_lines"] == 1
    assert figures["m3_wide_space_min_um"] == pytest.approx(0.5, abs=0.001)
    assert figures["m3_very_wide_space_min_um"] == pytest.approx(0.5, abs=0.001)
    assert figures["m3_wide_space_violations"] == 1
    assert_no_wide_lines(figures, skip=["m3"])


def test_topmetal2(python, draw):
    figures = measure(python, draw("tm2_close"))
    assert figures["tm2_wide_lines"] == 1
    assert figures["tm2_wide_space_min_um"] == pytest.approx(4.0, abs=0.001)
    assert figures["tm2_wide_space_violations"] == 1
    assert_no_wide_lines(figures, skip=["tm2"])

    figures = measure(python, draw("tm2_short_run"))
    assert figures["tm2_wide_space_violations"] == 0

    figures = measure(python, draw("tm2_inductor"))
    assert_no_wide_lines(figures)


# inputs that must fail

def test_missing_gds(python, tmp_path):
    refused(python, tmp_path / "none.gds")


def test_garbled_gds(python, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + bytes(range(256)) * 4)
    refused(python, path)


def test_no_nplus(python, draw):
    assert "no N+ area" in refused(python, draw("only_nwell"))


def test_unknown_cell(python, draw):
    refused(python, draw("strip"), "absent_cell")


def test_missing_layer_map(python, draw, tmp_path):
    refused(python, draw("strip"), env={**os.environ, "PDK_ROOT": str(tmp_path)})

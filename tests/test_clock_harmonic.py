"""Post script of the clock harmonic bench."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "clock_harmonic_post.py"
PERIOD = 1 / 16.368e6
VDD = 1.2
HARMONIC_DBM = 10 * math.log10((2e-6) ** 2 / 100 / 1e-3)


def harmonic_waveforms(folder, stop=440e-9, period=PERIOD, vectors=("v(rfout)", "v(clk)"),
                       log="cosim_loaded.log"):
    """Write a clock_harmonic.txt with the clock's 96th harmonic at 2 uV on RFOUT from 280 ns.

    Before 280 ns, between the fifth and sixth rising edges, the harmonic is
    20 uV. RFOUT also carries 5 mV of the clock itself, 8 uV each of the 95th
    and 97th harmonics and a 0.3 mV offset. The run's log is a copy of `log`
    from tests/cases.
    """
    shutil.copyfile(ROOT / "tests" / "cases" / log, folder / "run.log")
    time = np.linspace(0, stop, round(stop / 40e-12) + 1)
    phase = 2 * np.pi * (time - 5.5e-9) / period
    harmonic = np.where(time < 280e-9, 20e-6, 2e-6)
    output = (3e-4 + 5e-3 * np.sin(phase + 0.4) + harmonic * np.cos(96 * phase + 1.3)
              + 8e-6 * np.cos(95 * phase) + 8e-6 * np.sin(97 * phase))

    # draw a square clock from 5 ns with 1 ns edges
    offset = np.mod(time - 5e-9, period)
    clock = np.interp(offset, [0, 1e-9, period / 2, period / 2 + 1e-9, period], [0, VDD, VDD, 0, 0])
    clock[time < 5e-9] = 0

    columns = {"v(rfout)": output, "v(clk)": clock}
    rows = [" ".join(("time",) + vectors)]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *(columns[name] for name in vectors))]
    (folder / "clock_harmonic.txt").write_text("\n".join(rows) + "\n")


def test_harmonic_beside_the_fundamental(tmp_path, post_script):
    harmonic_waveforms(tmp_path)
    code, figures = post_script(POST, tmp_path)
    print(f"{figures}, expected 2 uV and {HARMONIC_DBM:.2f} dBm")
    assert code == 0
    assert figures["clock_harmonic_uv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["clock_harmonic_dbm"] == pytest.approx(HARMONIC_DBM, abs=0.01)


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    fields[1] = fields[1].replace("e", "e+e")
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


DAMAGES = {
    "file missing": ({}, Path.unlink, "no such file"),
    "file cut mid-row": ({}, lambda path: path.write_text(path.read_text()[:-25]), "truncated"),
    "value not a number": ({}, garble, "is not a number"),
    "clock not saved": ({"vectors": ("v(rfout)",)}, None, "v(clk) missing"),
    "run cut short": ({"stop": 420e-9}, None, "7 rising clock edges"),
    "wrong clock": ({"period": PERIOD * 1.01}, None, "not a 16.368 MHz clock"),
    "controller not loaded": ({"log": "cosim_unloaded.log"}, None, "Unable to open input file"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_refuses_a_damaged_run(tmp_path, post_script, capsys, damage):
    settings, change, message = DAMAGES[damage]
    harmonic_waveforms(tmp_path, **settings)
    if change is not None:
        change(tmp_path / "clock_harmonic.txt")
    code, figures = post_script(POST, tmp_path)
    error = capsys.readouterr().out
    print(f"{damage}: exit code {code}, {error.splitlines()[-1]}")
    assert code != 0
    assert figures == {}
    assert message in error

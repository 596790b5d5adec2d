"""Post script of the low-gain rf bench."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import Boltzmann

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "rf_low_post.py"
CENTRE = np.array([1.575e9])
BAND = np.linspace(1.565e9, 1.585e9, 21)
WIDE = np.logspace(8, 10, 201)
NOISE = np.array([1.574e9, 1.575e9, 1.576e9])


def phasor(db, angle):
    return 10 ** (db / 20) * np.exp(1j * angle)


def write_table(path, scale, vectors):
    """Write a wrdata file, where a complex vector takes a real and an imaginary column."""
    names, columns = ["frequency"], [scale]
    for name, values in vectors.items():
        values = np.broadcast_to(values, scale.shape)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = [" ".join(names)] + [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def s_parameters(s11, s21, s12, s22):
    return {"S_1_1": s11, "S_2_1": s21, "S_1_2": s12, "S_2_2": s22}


def rf_low_run(folder, outlier):
    """Write a finished run whose worst S11 and least K lie at index `outlier` of their sweeps."""
    # write a gain step of 12.00 dB
    write_table(folder / "high_sp.txt", CENTRE, s_parameters(phasor(-14, 1), phasor(15, 2.1), 0.01j, 0.2 + 0j))
    write_table(folder / "low_sp.txt", CENTRE, s_parameters(phasor(-9, 1), phasor(3, -0.4), 0.01j, 0.2 + 0j))

    # step the tank 0.30 dB more than RFOUT
    write_table(folder / "high_ac.txt", CENTRE, {"v(xdut.tank)": phasor(20, 0.3), "v(rfout)": phasor(9, 1.0)})
    write_table(folder / "low_ac.txt", CENTRE, {"v(xdut.tank)": phasor(7.7, -1.2), "v(rfout)": phasor(-3, 2.5)})

    # spoil S11 at one band point
    s11 = np.full(BAND.shape, phasor(-15, 0.5))
    s11[outlier] = phasor(-8, -2.0)
    write_table(folder / "low_band.txt", BAND, s_parameters(s11, phasor(3, 1.1), phasor(-30, 0.2), phasor(-12, 3)))

    # With S11 = S22 = 0, K = (1 + x^2) / 2x and |delta| = x for x = |S12 S21|.
    s12 = np.full(WIDE.shape, 0.025 + 0j)
    s12[outlier] = 0.05j
    write_table(folder / "low_wide.txt", WIDE, s_parameters(0j, 10 + 0j, s12, 0j))

    # spread the noise figure over 1, 2 and 3 dB
    inoise = np.sqrt((10 ** (np.array([1.0, 2.0, 3.0]) / 10) - 1) * 4 * Boltzmann * 290 * 50)
    write_table(folder / "low_noise.txt", NOISE, {"inoise_spectrum": inoise})

    shutil.copy(ROOT / "benches" / "rf_low.sp", folder / "run.sp")


@pytest.mark.parametrize("outlier", [0, -1], ids=["worst first", "worst last"])
def test_figures(tmp_path, post_script, outlier):
    rf_low_run(tmp_path, outlier)
    code, figures = post_script(POST, tmp_path)
    print(figures)
    assert code == 0

    # check the gain step
    assert figures["gain_step_db"] == pytest.approx(12.0, abs=1e-3)
    assert figures["tank_step_db"] == pytest.approx(12.3, abs=1e-3)
    assert figures["rfout_step_db"] == pytest.approx(12.0, abs=1e-3)
    assert figures["step_match_db"] == pytest.approx(0.3, abs=1e-3)

    # check the band
    assert figures["s11_low_max_db"] == pytest.approx(-8.0, abs=1e-3)
    assert figures["s11_low_max_at_ghz"] == pytest.approx(BAND[outlier] / 1e9, abs=1e-4)
    assert figures["s21_low_db"] == pytest.approx(3.0, abs=1e-3)
    assert figures["s12_low_db"] == pytest.approx(-30.0, abs=1e-3)
    assert figures["s22_low_db"] == pytest.approx(-12.0, abs=1e-3)

    # check stability and noise
    assert figures["k_low_min"] == pytest.approx(1.25, abs=1e-4)
    assert figures["k_low_min_at_ghz"] == pytest.approx(WIDE[outlier] / 1e9, abs=1e-4)
    assert figures["delta_low_max"] == pytest.approx(0.5, abs=1e-4)
    assert figures["delta_low_max_at_ghz"] == pytest.approx(WIDE[outlier] / 1e9, abs=1e-4)
    assert figures["nf_low_db"] == pytest.approx(2.0, abs=1e-3)


def cut_mid_row(path):
    path.write_text(path.read_text()[:-20])


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[3] = fields[3].replace("e", "#")
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_last_row(path):
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


def swap_ports(path):
    text = path.read_text().replace("V1 boardin", "V1 port").replace("V2 rfout", "V2 boardin")
    path.write_text(text.replace("V1 port", "V1 rfout"))


DAMAGES = {
    "noise run missing": ("low_noise.txt", Path.unlink, "no such file"),
    "band cut mid-row": ("low_band.txt", cut_mid_row, "truncated"),
    "AC level not a number": ("low_ac.txt", garble, "not a number"),
    "wide sweep one point short": ("low_wide.txt", drop_last_row, "200 rows, expected 201"),
    "ports swapped": ("run.sp", swap_ports, "port 1 is on rfout"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_refuses_a_damaged_run(tmp_path, post_script, capsys, damage):
    rf_low_run(tmp_path, 0)
    name, change, message = DAMAGES[damage]
    change(tmp_path / name)
    code, _ = post_script(POST, tmp_path)
    error = capsys.readouterr().out
    print(f"{damage}: exit code {code}, {error.splitlines()[-1]}")
    assert code != 0
    assert message in error

"""Measurements of the compression bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from kabel import MeasurementError
import compression

DRAIN = "v(xdut.xcore.xstage_xu1_n1)"
TERMINALS = compression.devices(DRAIN)
VECTORS = sorted({"v(rfout)", "v(xdut.tank)", compression.SWITCH_CURRENT}
                 | {node for nodes in TERMINALS.values() for node in nodes.values() if node != "0"})
BIAS = {"v(xdut.xcore.casc)": 1.0, DRAIN: 0.5, "v(xdut.xcore.gate)": 0.7, "v(xdut.src)": 0.1,
        "v(vdd)": 1.2, "v(xdut.xswitch.drain)": 0.6, "v(xdut.switch)": 0.0}

# Gain falls 0.3 dB a dB above -20 dBm (high) and 0.15 dB a dB above -10 dBm (low).
SMALL_DB = {"high": 15.0, "low": 3.0}
KNEES = {"high": (-20.0, 0.3), "low": (-10.0, 0.15)}
P1DB = {"high": -20 + 1 / 0.3, "low": -10 + 1 / 0.15}


def emf(level):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))


def write_run(path, gain_db, emf, drift_db=0.0, vectors=VECTORS):
    """Write one tone run whose gain moves by drift_db between the halves of the window."""
    time = np.linspace(0, compression.STOP, round(compression.STOP * compression.FREQUENCY * 32) + 1)
    phase = 2 * np.pi * compression.FREQUENCY * time
    gain = gain_db + drift_db * (time > compression.WINDOW[0] + compression.HALF)
    columns = dict.fromkeys(vectors, np.zeros(time.shape))
    columns.update({name: np.full(time.shape, value) for name, value in BIAS.items() if name in vectors})
    columns["v(rfout)"] = 10 ** (gain / 20) * emf / 2 * np.sin(phase)
    columns["v(xdut.tank)"] = 1.2 + 0.2 * np.sin(phase)
    columns["v(xdut.xswitch.drain)"] = 0.6 + 0.19 * np.sin(phase)
    columns[compression.SWITCH_CURRENT] = 2.5e-3 * np.cos(phase)
    rows = [" ".join(["time", *vectors])]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *(columns[name] for name in vectors))]
    path.write_text("\n".join(rows) + "\n")


def test_measure_one_run(tmp_path):
    write_run(tmp_path / "high_m20.txt", 14.2, emf(-20))
    figures = compression.measure(tmp_path, "high_m20", emf(-20), VECTORS, TERMINALS)
    print({name: round(value, 4) for name, value in figures.items()})
    assert figures["gain_db"] == pytest.approx(14.2, abs=0.01)
    assert figures["tank_max_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["tank_min_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["m2_vds_peak_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["m2_vgd_peak_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["m1_vgs_peak_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["switch_vgb_peak_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["switch_vdb_peak_v"] == pytest.approx(0.79, abs=1e-3)
    assert figures["switch_vgd_peak_v"] == pytest.approx(0.79, abs=1e-3)
    assert figures["switch_ids_peak_ma"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("halves disagree", "not settled"), ("file missing", "no such file"),
    ("file cut mid-row", "truncated"), ("switch current not saved", "missing"),
])
def test_measure_refuses(tmp_path, damage, message):
    path = tmp_path / "low_m10.txt"
    vectors = [name for name in VECTORS if damage != "switch current not saved" or "[ids]" not in name]
    write_run(path, 3.0, emf(-10), drift_db=0.15 if damage == "halves disagree" else 0.0, vectors=vectors)
    if damage == "file missing":
        path.unlink()
    if damage == "file cut mid-row":
        path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError, match=message) as error:
        compression.measure(tmp_path, "low_m10", emf(-10), VECTORS, TERMINALS)
    print(f"{damage}: {error.value}")


def write_kit(folder, limits):
    """Write a header and a parameter file with two model blocks, whose lower limit counts."""
    models = folder / "models"
    models.mkdir()
    blocks = []
    for scale in (1.2, 1.0):
        blocks.append(" ".join(f"{name} = {value * scale:g}" for name, value in limits.items()))
    (models / "sg13g2_moslv_parm.lib").write_text("".join(f".model m{index} nmos\n+ {block}\n"
                                                          for index, block in enumerate(blocks)))
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n")
    return header


def compression_run(tmp_path, monkeypatch, capsys, limits, knees=KNEES, argv=()):
    """Run main() on fake runs of the known curves and return its figures."""
    names = {f"{state}_{compression.level_name(level)}": (state, level)
             for state, levels in compression.LEVELS_DBM.items() for level in levels}

    def simulate(run, name, text, timeout=None):
        state, level = names[name]
        knee, slope = knees[state]
        write_run(run / f"{name}.txt", SMALL_DB[state] - slope * max(level - knee, 0), emf(level))

    # point main at the fake kit and runs
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core in out\nR1 xstage_xu1_n1 out 1k\n.ends lna_core\n")
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_kit(tmp_path, limits)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(compression, "simulate", simulate)
    monkeypatch.setattr(compression, "amplifier_wrapper", lambda run, cells: run / "lna.spice")
    monkeypatch.setattr(compression, "bare_amplifier", lambda run, cells: run / "lna_bare.spice")
    compression.main(list(argv))
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


FLAT = {name: 1.6 for _, _, name in compression.PAIRS.values()}


@pytest.mark.parametrize("limits, margin", [
    ({**FLAT, "VDS_MAX": 1.05}, 0.15), ({**FLAT, "VGD_MAX": 0.89}, 0.1),
], ids=["worst first", "worst on the last device"])
def test_one_db_points_and_least_margin(tmp_path, monkeypatch, capsys, limits, margin):
    figures = compression_run(tmp_path, monkeypatch, capsys, limits)
    print({name: value for name, value in figures.items() if "p1db" in name or "margin" in name})
    for state in ("high", "low"):
        assert figures[f"{state}_p1db_dbm"] == pytest.approx(P1DB[state], abs=0.01)
        assert figures[f"{state}_m40_compression_db"] == 0
        assert figures[f"{state}_m40_switch_peak_v"] == pytest.approx(0.79, abs=1e-3)
        assert figures[f"{state}_m40_m2_vdb_peak_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["high_m16_compression_db"] == pytest.approx(-1.2, abs=1e-3)
    assert figures["vds_max_v"] == pytest.approx(limits["VDS_MAX"])
    for name in ("high_m20_margin_v", "high_m10_margin_v", "low_m20_margin_v", "low_m10_margin_v"):
        assert figures[name] == pytest.approx(margin, abs=1e-3)


def test_refuses_a_curve_that_never_compresses(tmp_path, monkeypatch, capsys):
    knees = {**KNEES, "low": (-10.0, 0.05)}
    with pytest.raises(MeasurementError, match="no falling crossing of -1") as error:
        compression_run(tmp_path, monkeypatch, capsys, FLAT, knees)
    print(f"0.5 dB at 0 dBm: {error.value}")


def test_ratings_refuse_a_missing_limit(tmp_path):
    header = write_kit(tmp_path, {name: 1.6 for name in FLAT if name != "VSB_MAX"})
    with pytest.raises(MeasurementError, match="gives no VSB_MAX"):
        compression.ratings(header)
    header.write_text("* tt\n.lib /elsewhere/cornerMOShv.lib mos_tt\n")
    with pytest.raises(MeasurementError, match="loads no cornerMOSlv.lib") as error:
        compression.ratings(header)
    print(error.value)


def test_rating_between_levels():
    levels = (-40.0, -25.0, -20.0, -15.0)
    assert compression.rating(levels, (0.5, 0.2, -0.3, -0.6)) == pytest.approx(-23.0, abs=1e-9)
    assert compression.rating(levels[::-1][::-1], (0.5, 0.4, 0.1, 0.05)) is None
    print("margins 0.5, 0.2, -0.3 V at -40, -25, -20 dBm: rating -23 dBm")


@pytest.mark.parametrize("levels, margins", [
    ((-40.0, -25.0), (-0.1, -0.2)), ((-25.0, -40.0), (0.5, -0.2)), ((-40.0,), (0.5,)), ((-40.0, -25.0), (0.5,)),
], ids=["over at the first level", "levels falling", "one level", "unequal lengths"])
def test_rating_refuses(levels, margins):
    with pytest.raises(MeasurementError) as error:
        compression.rating(levels, margins)
    print(error.value)


def test_reference_without_blocks(tmp_path, monkeypatch, capsys):
    figures = compression_run(tmp_path, monkeypatch, capsys, FLAT, argv=["--without-blocks"])
    print({name: value for name, value in figures.items() if "p1db" in name or "rating" in name})
    assert figures["high_p1db_dbm"] == pytest.approx(P1DB["high"], abs=0.01)
    assert not any(name.startswith("low_") or "switch" in name for name in figures)

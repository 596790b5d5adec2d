"""Fitted behavioural model of the amplifier."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kabel import MeasurementError
from kabel.model import LINEAR, PORTS, fit_admittance, fit_transfer, pi_section
from kabel.noise import noise_figure
from kabel.rf import grid_index
from kabel.spice import read_figures, read_wrdata
from kabel.twotone import available_dbm, intercept, tone_amplitudes, two_tone_levels

sys.path.insert(0, str(ROOT / "benches"))
from variant import amplifier_wrapper, fill as fill_path, run_deck, subcircuits

DECKS = ROOT / "benches" / "model"
CENTRE = 1.575e9
TONES = (1.575e9, 1.585e9)
WINDOW = (100e-9, 300e-9)
LEVELS_DBM = (-35.0, -30.0, -25.0)
SOURCE = 50.0
BOLTZMANN = 1.380649e-23

# DC sweep either side of the operating point, and the polynomial's span
SWEEP = 0.1
SPAN = 0.04

# Each coil's cell and the pins at the ends of its two-port. The source coil's
# VSS pin also returns its substrate branches, so its far end is taken inside
# the cell, at the winding.
COILS = {"ld": ("ld_coil", "VDD", "TANK"), "ls": ("ls_coil", "SRC", None)}


def fill(template, values):
    """Fill the @NAME@ fields of a deck template of this bench."""
    return fill_path(DECKS / template, values)


def simulate(run, name, text, timeout=900):
    """Run one deck of this bench in the run folder and return its log."""
    return run_deck(run, name, text, "model", timeout=timeout)


def winding_ends(body, cell):
    """The nodes of the one inductor2 in a coil cell, LA's and LB's."""
    spirals = []
    for words in body:
        nodes = [word for word in words if "=" not in word]
        if nodes[0].startswith("x") and nodes[-1] == "inductor2":
            spirals.append(nodes)
    if len(spirals) != 1:
        raise MeasurementError(f"{cell} holds {len(spirals)} inductor2 instances, expected 1")
    return spirals[0][1], spirals[0][2]


def coil_pi(run, common, cells, key):
    """Pi of one coil at the band centre, from an AC run of its cell."""
    cell, near, far = COILS[key]
    if cell not in cells:
        raise MeasurementError(f"the netlist holds no {cell}")
    pins, body = cells[cell]

    # place the two-port's ends
    nodes = {pin: "0" for pin in pins}
    for pin in (near, far):
        if pin is not None and pin.lower() not in pins:
            raise MeasurementError(f"{cell} has no pin {pin} (pins {' '.join(pins)})")
    nodes[near.lower()] = "end_a"
    inside = False
    if far is not None:
        nodes[far.lower()] = "end_b"
        end_b = "end_b"
    else:
        winding = winding_ends(body, cell)[1]
        inside = winding not in pins
        if inside:
            end_b = f"xcoil.{winding}"
        else:
            nodes[winding] = "end_b"
            end_b = "end_b"

    # run both ends
    instance = f"Xcoil {' '.join(nodes[pin] for pin in pins)} {cell}"
    log = simulate(run, f"coil_{key}", fill("coil.sp", {
        **common, "NAME": key, "INSTANCE": instance, "END_A": "end_a", "END_B": end_b,
        "FREQUENCY": f"{CENTRE:.6g}"}), timeout=120)
    read_figures(log, [])

    # A port source's current flows into its positive node, so the current
    # driven into the coil is its negative.
    y = np.zeros((2, 2), dtype=complex)
    for column, end in enumerate("ab"):
        data = read_wrdata(run / f"{key}_{end}.txt", ["i(va)", "i(vb)"], points=1)
        if abs(data["scale"][0] / CENTRE - 1) > 1e-9:
            raise MeasurementError(f"{key}_{end}.txt is at {data['scale'][0]:.6g} Hz, not {CENTRE:.6g} Hz")
        y[0, column] = -data["i(va)"][0]
        y[1, column] = -data["i(vb)"][0]
    return pi_section(y, CENTRE, close_b=inside)


def admittance(run):
    """Admittance matrix over the core's ports, from one AC run a driven port."""
    currents = [f"i(v{port})" for port in PORTS]
    columns = []
    for port in PORTS:
        data = read_wrdata(run / f"ac_{port}.txt", currents)
        # A port source's current flows into its positive node, so the current
        # driven into the core is its negative.
        columns.append([-data[name] for name in currents])
    matrix = np.transpose(np.array(columns), (2, 1, 0))
    return data["scale"], matrix


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    common = {"HEADER": header, "NETLIST": netlist, "PACKAGE": ROOT / "benches" / "package.spice"}
    cells = subcircuits(Path(netlist).read_text())

    # compile the model
    osdi = run / "lna.osdi"
    print("model: compiling model/lna.va", file=sys.stderr)
    result = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(osdi)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasurementError(f"openvaf failed:\n{result.stdout}{result.stderr}")

    # operate the amplifier on transistors
    wrapper = amplifier_wrapper(run, cells)
    log = simulate(run, "amplifier", fill("amplifier.sp", {**common, "LNA": wrapper}))
    point = read_figures(log, ["vdd_v", "gate_v", "src_v", "tank_v", "ibias_v", "s21_transistors_db"])

    # characterise the core
    gate = point["gate_v"]
    log = simulate(run, "core", fill("core.sp", {
        **common, "GATE": f"{gate:.9g}", "SRC": f"{point['src_v']:.9g}",
        "TANK": f"{point['tank_v']:.9g}", "IBIAS": f"{point['ibias_v']:.9g}",
        "VDD": f"{point['vdd_v']:.9g}", "LOW": f"{gate - SWEEP:.6f}", "HIGH": f"{gate + SWEEP:.6f}"}))
    read_figures(log, [])

    # fit the transfer curve
    sweep = read_wrdata(run / "dc.txt", ["i(vtank)"])
    transfer = fit_transfer(sweep["scale"], -sweep["i(vtank)"], gate, SPAN)

    # fit the linear elements
    frequencies, measured = admittance(run)
    parameters, error = fit_admittance(frequencies, measured, transfer.gm)

    # fit the channel noise
    # The drain noise with every port shorted holds M1's channel and the noise
    # of its gate resistance, which the model carries in rg.
    noise = read_wrdata(run / "drain_noise.txt", ["onoise_spectrum"], points=3)
    drain = noise["onoise_spectrum"][grid_index(noise["scale"], CENTRE)] ** 2
    gamma = drain / (4 * BOLTZMANN * kelvin * transfer.gm) - transfer.gm * parameters["rg"]
    if not gamma > 0:
        raise MeasurementError(f"the channel noise fit gave gamma {gamma:.3f}")

    # characterise the coils
    ld = coil_pi(run, common, cells, "ld")
    ls = coil_pi(run, common, cells, "ls")
    coils = {"ld": ld.inductance, "rld": ld.resistance,
             "ld_cvdd": ld.capacitance_a, "ld_gvdd": ld.conductance_a,
             "ld_ctank": ld.capacitance_b, "ld_gtank": ld.conductance_b,
             "ls": ls.inductance, "rls": ls.resistance,
             "ls_csrc": ls.capacitance_a, "ls_gsrc": ls.conductance_a}
    card = {**parameters, "gm": transfer.gm, "g2": transfer.g2, "g3": transfer.g3,
            "gamma": gamma, **coils}
    model = {**common, "OSDI": osdi, "CARD": " ".join(f"{name}={value:.9g}" for name, value in card.items())}

    # print the fit
    print(f"fit_current_ma = {transfer.current * 1e3:.4f}")
    print(f"fit_gm_ms = {transfer.gm * 1e3:.3f}")
    print(f"fit_g2_ma_per_v2 = {transfer.g2 * 1e3:.2f}")
    print(f"fit_g3_ma_per_v3 = {transfer.g3 * 1e3:.2f}")
    print(f"fit_polynomial_residual = {transfer.residual:.2e}")
    for name in LINEAR:
        value = parameters[name]
        if name.startswith("c"):
            print(f"fit_{name}_ff = {value * 1e15:.2f}")
        elif name.startswith("r"):
            print(f"fit_{name}_ohm = {value:.4g}")
        else:
            print(f"fit_{name}_ms = {value * 1e3:.4f}")
    print(f"fit_gamma = {gamma:.3f}")
    print(f"fit_admittance_error = {error:.4f}")
    for name, value in coils.items():
        if name in ("ld", "ls"):
            print(f"fit_{name}_nh = {value * 1e9:.4f}")
        elif name.startswith("r"):
            print(f"fit_{name}_ohm = {value:.4f}")
        elif "_c" in name:
            print(f"fit_{name}_ff = {value * 1e15:.2f}")
        else:
            print(f"fit_{name}_us = {value * 1e6:.2f}")
    for name, pi in (("ld", ld), ("ls", ls)):
        print(f"fit_{name}_series_q = {2 * math.pi * CENTRE * pi.inductance / pi.resistance:.3f}")

    # gain and noise of the model
    log = simulate(run, "small_signal", fill("small_signal.sp", model))
    s21_model = read_figures(log, ["s21_model_db"])["s21_model_db"]
    noise = read_wrdata(run / "model_noise.txt", ["inoise_spectrum"], points=3)
    print(f"s21_transistors_db = {point['s21_transistors_db']:.3f}")
    print(f"s21_model_db = {s21_model:.3f}")
    print(f"s21_error_db = {abs(s21_model - point['s21_transistors_db']):.3f}")
    print(f"nf_model_db = {noise_figure(noise['inoise_spectrum'][grid_index(noise['scale'], CENTRE)]):.3f}")

    # two tones on the model
    emfs = [math.sqrt(8 * SOURCE * 1e-3 * 10 ** (level / 10)) for level in LEVELS_DBM]
    log = simulate(run, "two_tone", fill("two_tone.sp", {
        **model, **{f"EMF{number}": f"{emf:.9g}" for number, emf in enumerate(emfs, start=1)}}))
    read_figures(log, [])
    fundamentals, products = [], []
    for number, emf in enumerate(emfs, start=1):
        wave = read_wrdata(run / f"tone{number}.txt", ["v(rfout)"])
        amplitudes = tone_amplitudes(wave["scale"], wave["v(rfout)"], *TONES, *WINDOW)
        fundamental, product = two_tone_levels((amplitudes["f1"], amplitudes["f2"]),
                                               (amplitudes["low"], amplitudes["high"]))
        fundamentals.append(fundamental)
        products.append(product)
        print(f"tone{number}_input_dbm = {available_dbm(emf, SOURCE):.2f}")
        print(f"tone{number}_fundamental_dbv = {fundamental:.3f}")
        print(f"tone{number}_im3_dbv = {product:.3f}")
    result = intercept([available_dbm(emf, SOURCE) for emf in emfs], fundamentals, products)
    print(f"fundamental_slope = {result.fundamental_slope:.3f}")
    print(f"im3_slope = {result.im3_slope:.3f}")
    print(f"iip3_dbm = {result.iip3_dbm:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

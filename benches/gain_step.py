"""Gain step of a -20 dBm tone with the controller acting."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabel import MeasurementError
from kabel import transient
from kabel.ports import check_ports
from kabel.rf import network, s_db_at
from kabel.spice import check_cosim, read_wrdata
from rf_post import CENTRE, VECTORS
from variant import amplifier_wrapper, controller_copy, fill, signed_off_cells, simulate

DECKS = ROOT / "benches" / "gain_step"
FREQUENCY = 1.575e9
CLOCK = 16.368e6

# timing of the transient
# The gain is read in two 63-cycle windows once the switch has settled.
TONE_START = 400e-9
WINDOWS = ((640e-9, 680e-9), (680e-9, 720e-9))
SWITCH_SETTLING = 20e-9

# tone, -20 dBm available from 50 ohm
EMF = math.sqrt(8 * 50 * 1e-5)

# The two windows must agree this closely, or the gain has not settled.
GAIN_AGREEMENT_DB = 0.1


def report(message):
    print(f"gain_step: {message}", file=sys.stderr, flush=True)


def low_state_s21(run, common):
    """S21 at the band centre of the low state, from its own AC run."""
    deck = run / "low.sp"
    deck.write_text(fill(DECKS / "ac.sp", common))
    check_ports(deck, "boardin", "rfout")
    simulate(deck)
    low = network(read_wrdata(run / "low_sp.txt", VECTORS, points=1))
    return s_db_at(low, "s21", CENTRE)


def step_figures(run, vdd):
    """Step time, OVER samples before it, and the gain after it."""
    data = read_wrdata(run / "gain_step.txt",
                       ["v(rfout)", "v(clk)", "v(over)", "v(gain_low)", "v(xdut.switch)"])
    time = data["scale"]
    report(f"read {time.size} time points up to {time[-1] * 1e9:.1f} ns")

    # find the step
    step = transient.crossing(time, data["v(xdut.switch)"], vdd / 2, after=TONE_START)
    decided = transient.crossing(time, data["v(gain_low)"], vdd / 2, after=TONE_START)
    report(f"GAIN_LOW rises at {decided * 1e9:.2f} ns, the switch gate crosses half supply at "
           f"{step * 1e9:.2f} ns")

    # count OVER samples up to the step
    edges = transient.crossings(time, data["v(clk)"], vdd / 2, time[0], time[-1])
    if edges.size < 2 or abs(np.median(np.diff(edges)) * CLOCK - 1) > 1e-3:
        raise MeasurementError(f"{edges.size} rising clock edges, not a {CLOCK / 1e6} MHz clock")
    sampled = edges[(edges >= TONE_START) & (edges <= step)]
    over = transient.logic_levels(time, data["v(over)"], sampled, vdd / 2)
    report(f"OVER at the edges from the tone to the step: {''.join(str(level) for level in over)}")

    # check that the gain stays low
    if np.min(data["v(gain_low)"][time >= decided]) < vdd / 2:
        raise MeasurementError("GAIN_LOW fell again after the step")
    if step + SWITCH_SETTLING > WINDOWS[0][0]:
        raise MeasurementError(
            f"the step at {step * 1e9:.1f} ns leaves no settled window before {WINDOWS[0][0] * 1e9:.0f} ns")

    # measure both windows
    gains = []
    for start, stop in WINDOWS:
        output = transient.amplitude(time, data["v(rfout)"], FREQUENCY, start, stop)
        gains.append(20 * math.log10(2 * output / EMF))
        report(f"{start * 1e9:.0f} to {stop * 1e9:.0f} ns: gain {gains[-1]:.4f} dB")
    if abs(gains[1] - gains[0]) > GAIN_AGREEMENT_DB:
        raise MeasurementError(
            f"gain moves {gains[1] - gains[0]:+.3f} dB between the windows "
            f"(limit {GAIN_AGREEMENT_DB} dB): it has not settled")

    return {
        "step_ns": (step - TONE_START) * 1e9,
        "decision_ns": (decided - TONE_START) * 1e9,
        "over_samples": int(over.sum()),
        "gain_db": gains[1],
    }


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    report(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd} V, folder {run}")

    # write the shared includes
    common = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "LNA": amplifier_wrapper(run, signed_off_cells()),
        "PACKAGE": ROOT / "benches" / "package.spice",
    }

    # run the low state's AC
    s21_low = low_state_s21(run, common)
    report(f"low state S21 {s21_low:.3f} dB")

    # run the transient
    deck = run / "gain_step.sp"
    deck.write_text(fill(DECKS / "tran.sp", {
        **common,
        "CONTROLLER": controller_copy(run),
        "EMF": f"{EMF:.6g}",
        "TONE_START": f"{TONE_START:.6g}",
        "STOP": f"{WINDOWS[-1][1]:.6g}",
    }))
    check_cosim(simulate(deck, timeout=None))
    values = step_figures(run, vdd)
    values["s21_low_db"] = s21_low
    values["gain_error_db"] = values["gain_db"] - s21_low

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"gain_step: error: {error}", file=sys.stderr)
        sys.exit(1)

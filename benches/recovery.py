"""Recovery of the gain after the switch turns off."""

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

DECKS = ROOT / "benches" / "recovery"
FREQUENCY = 1.575e9

# timing of the transient
# MODE changes between the controller's first acting edge (494 ns) and the
# next one. The switch then turns off at the third rising edge after it,
# near 678 ns, and the run goes on long enough to show the gain settled.
MODE_CHANGE = 520e-9
MODE_EDGE = 1e-9
STOP = 740e-9

# tone, -40 dBm available from 50 ohm
# It starts late, because the run before it is cheaper without it, and the
# low state's gain must have settled by the last window before the turn-off.
EMF = math.sqrt(8 * 50 * 1e-7)
TONE_START = 600e-9
TONE_SETTLING = 20e-9

# sliding windows of whole tone periods, one period apart
WINDOW_CYCLES = 8
WINDOW = WINDOW_CYCLES / FREQUENCY

# The gain counts as recovered within this of the high state's S21.
TOLERANCE_DB = 0.5

# The gain must stay recovered for this long before the run ends.
SETTLED_SPAN = 40e-9

# Before the turn-off the gain must lie at least this far under the high state's.
LOW_STATE_DB = 6.0


def report(message):
    print(f"recovery: {message}", file=sys.stderr, flush=True)


def high_state_s21(run, common):
    """S21 at the band centre of the high state, from its own AC run."""
    deck = run / "high.sp"
    deck.write_text(fill(DECKS / "ac.sp", common))
    check_ports(deck, "boardin", "rfout")
    simulate(deck)
    high = network(read_wrdata(run / "high_sp.txt", VECTORS, points=1))
    return s_db_at(high, "s21", CENTRE)


def gain_db(time, output, start):
    """Gain of the tone over one window from `start`."""
    amplitude = transient.amplitude(time, output, FREQUENCY, start, start + WINDOW)
    if amplitude <= 0:
        raise MeasurementError(f"no tone at RFOUT from {start * 1e9:.2f} ns")
    return 20 * math.log10(2 * amplitude / EMF)


def recovery_figures(run, vdd, s21_high):
    """Turn-off time, the low state's gain before it and the time to recover."""
    data = read_wrdata(run / "recovery.txt", ["v(rfout)", "v(gain_low)", "v(xdut.switch)"])
    time = data["scale"]
    report(f"read {time.size} time points up to {time[-1] * 1e9:.1f} ns")

    # check that the low state is held when MODE changes
    if time[-1] <= MODE_CHANGE:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.1f} ns, before MODE changes")
    if np.interp(MODE_CHANGE, time, data["v(gain_low)"]) < vdd / 2:
        raise MeasurementError(f"GAIN_LOW is not high at {MODE_CHANGE * 1e9:.0f} ns, where MODE changes")

    # find the turn-off
    off = transient.crossing(time, data["v(xdut.switch)"], vdd / 2, after=MODE_CHANGE, rising=False)
    report(f"the switch gate falls through half supply at {off * 1e9:.2f} ns")
    if off - WINDOW < TONE_START + TONE_SETTLING:
        raise MeasurementError(
            f"the turn-off at {off * 1e9:.1f} ns leaves no settled window after the tone starts at "
            f"{TONE_START * 1e9:.0f} ns")
    low = gain_db(time, data["v(rfout)"], off - WINDOW)
    if s21_high - low < LOW_STATE_DB:
        raise MeasurementError(
            f"gain {low:.2f} dB before the turn-off, within {LOW_STATE_DB} dB of the high state's "
            f"{s21_high:.2f} dB: the low state was not held")

    # slide the window from the turn-off
    count = int(math.floor((time[-1] - off - WINDOW) * FREQUENCY + 1e-9)) + 1
    if count < 1:
        raise MeasurementError(f"the run ends {(time[-1] - off) * 1e9:.1f} ns after the turn-off")
    starts = off + np.arange(count) / FREQUENCY
    gains = np.array([gain_db(time, data["v(rfout)"], start) for start in starts])
    outside = np.nonzero(np.abs(gains - s21_high) > TOLERANCE_DB)[0]
    first = outside[-1] + 1 if outside.size else 0
    if first == count:
        raise MeasurementError(
            f"gain {gains[-1]:.2f} dB at the end of the run, not within {TOLERANCE_DB} dB of "
            f"{s21_high:.2f} dB")
    settled = starts[first] + WINDOW
    if time[-1] - settled < SETTLED_SPAN:
        raise MeasurementError(
            f"the gain settles at {settled * 1e9:.1f} ns, under {SETTLED_SPAN * 1e9:.0f} ns before "
            f"the run ends")
    report(f"gain {low:.2f} dB before the turn-off, {gains[0]:.2f} dB over the first window after "
           f"it, {gains[-1]:.2f} dB over the last")

    return {
        "turn_off_ns": off * 1e9,
        "recovery_ns": (settled - off) * 1e9,
        "low_gain_db": low,
        "gain_db": gains[-1],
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

    # run the high state's AC
    s21_high = high_state_s21(run, common)
    report(f"high state S21 {s21_high:.3f} dB")

    # run the transient
    deck = run / "recovery.sp"
    deck.write_text(fill(DECKS / "tran.sp", {
        **common,
        "CONTROLLER": controller_copy(run),
        "EMF": f"{EMF:.6g}",
        "TONE_START": f"{TONE_START:.6g}",
        "MODE_CHANGE": f"{MODE_CHANGE:.6g}",
        "MODE_EDGE": f"{MODE_CHANGE + MODE_EDGE:.6g}",
        "STOP": f"{STOP:.6g}",
    }))
    check_cosim(simulate(deck, timeout=None))
    values = recovery_figures(run, vdd, s21_high)
    values["s21_high_db"] = s21_high
    values["gain_error_db"] = values["gain_db"] - s21_high

    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"recovery: error: {error}", file=sys.stderr)
        sys.exit(1)

"""Function bench figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kabel import MeasurementError
from kabel import transient
from kabel.spice import check_cosim, read_wrdata

# timing of function.sp
IDLE = (10e-9, 30e-9)
TONE_START = 320e-9
WINDOWS = ((610e-9, 650e-9), (650e-9, 690e-9))
CLOCK = 16.368e6
ACTING_EDGE = 8

# tone, -40 dBm available from 50 ohm
FREQUENCY = 1.575e9
EMF = math.sqrt(8 * 50 * 1e-7)

# settled-bias limits
GAIN_AGREEMENT_DB = 0.1
CURRENT_AGREEMENT = 0.01
SETTLING_TOLERANCE = 0.01


def report(message):
    print(f"function_post: {message}", file=sys.stderr, flush=True)


def figures(folder, vdd):
    """Measure the bench's figures from its wrdata file in `folder`."""
    # refuse a run whose controller did not load
    check_cosim(Path(folder) / "run.log")

    # read the waveforms
    data = read_wrdata(Path(folder) / "function.txt",
                       ["v(rfout)", "isupply", "v(en)", "v(clk)", "v(over)", "v(gain_low)"])
    time = data["scale"]
    report(f"read {time.size} time points up to {time[-1] * 1e9:.1f} ns")

    # check the enable edge against the timing above
    enabled = transient.crossing(time, data["v(en)"], vdd / 2, rising=True)
    if not IDLE[1] <= enabled < TONE_START:
        raise MeasurementError(
            f"EN crosses half supply at {enabled * 1e9:.2f} ns, outside "
            f"{IDLE[1] * 1e9:.0f} to {TONE_START * 1e9:.0f} ns: deck and post script disagree")
    enable_high = transient.mean(time, data["v(en)"], IDLE[0], IDLE[1])
    if enable_high > 0.1 * vdd:
        raise MeasurementError(f"EN averages {enable_high:.3f} V in the idle window, not low")

    # measure the idle current
    idle = transient.mean(time, data["isupply"], *IDLE)
    report(f"idle supply current {idle * 1e3:.4f} mA")

    # measure both windows
    gains = []
    currents = []
    for start, stop in WINDOWS:
        output = transient.amplitude(time, data["v(rfout)"], FREQUENCY, start, stop)
        gains.append(20 * math.log10(2 * output / EMF))
        currents.append(transient.mean(time, data["isupply"], start, stop))
        report(f"{start * 1e9:.0f} to {stop * 1e9:.0f} ns: gain {gains[-1]:.4f} dB, "
               f"supply {currents[-1] * 1e3:.4f} mA")

    # check that the bias has settled
    if abs(gains[1] - gains[0]) > GAIN_AGREEMENT_DB:
        raise MeasurementError(
            f"gain moves {gains[1] - gains[0]:+.3f} dB between the windows "
            f"(limit {GAIN_AGREEMENT_DB} dB): the bias has not settled")
    if currents[1] <= 0:
        raise MeasurementError(f"supply current {currents[1] * 1e3:.4f} mA is not positive")
    drift = (currents[1] - currents[0]) / currents[1]
    if abs(drift) > CURRENT_AGREEMENT:
        raise MeasurementError(
            f"supply current moves {drift * 100:+.2f}% between the windows "
            f"(limit {CURRENT_AGREEMENT * 100:.0f}%): the bias has not settled")

    # measure the enable time
    # The tone puts a large 1.575 GHz ripple on the supply current, so settling
    # is judged on the waveform before the tone against the later window's mean.
    # The comparators draw a spike at each clock edge, so the current is
    # averaged over a clock period first. The average starts half a period
    # after EN, which bounds the shortest enable time it can give.
    centres, means = transient.running_mean(time, data["isupply"], 1 / CLOCK, enabled, TONE_START)
    settling = transient.settling_time(centres, means, centres[0], currents[1],
                                       SETTLING_TOLERANCE) + centres[0] - enabled

    # read the clock's edges
    edges = transient.crossings(time, data["v(clk)"], vdd / 2, time[0], time[-1])
    if edges.size < 2 or abs(np.median(np.diff(edges)) * CLOCK - 1) > 1e-3:
        raise MeasurementError(f"{edges.size} rising clock edges, not a {CLOCK / 1e6} MHz clock")

    # count OVER samples and steps once the controller acts
    # Its reset lifts at the second rising edge after EN, and it holds while
    # the detectors settle, so the state first acts at the eighth.
    acting = edges[edges > enabled][ACTING_EDGE - 1]
    sampled = edges[(edges >= acting) & (edges <= WINDOWS[-1][1])]
    over = transient.logic_levels(time, data["v(over)"], sampled, vdd / 2)
    after_enable = time >= enabled
    gain_low = int(np.max(data["v(gain_low)"][after_enable]) > vdd / 2)
    report(f"{sampled.size} clock edges from {acting * 1e9:.1f} ns: OVER at "
           f"{''.join(str(level) for level in over)}, "
           f"GAIN_LOW {'rose' if gain_low else 'stayed low'} after enable")

    return {
        "idle_ma": idle * 1e3,
        "enable_ns": settling * 1e9,
        "gain_db": gains[1],
        "power_mw": vdd * currents[1] * 1e3,
        "gain_early_db": gains[0],
        "gain_late_db": gains[1],
        "power_early_mw": vdd * currents[0] * 1e3,
        "power_late_mw": vdd * currents[1] * 1e3,
        "gain_low": gain_low,
        "over_samples": int(over.sum()),
    }


def main():
    # read the run's settings
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        report(f"error: SIGNOFF_DIR and a numeric SIGNOFF_VDD must be set ({error})")
        return 1
    report(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd} V, "
           f"{os.environ.get('SIGNOFF_TEMP', '?')} C, folder {folder}")

    # measure the figures
    try:
        values = figures(folder, vdd)
    except MeasurementError as error:
        report(f"error: {error}")
        return 1

    # print the figures
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

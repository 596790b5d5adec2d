"""Two-tone bench figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kabel import MeasurementError
from kabel import twotone
from kabel.spice import read_wrdata

# levels in dBm a tone, and the timing and tones of two_tone/level.sp
LEVELS_DBM = (-45.0, -40.0, -35.0)
WINDOW = (100e-9, 300e-9)
F1 = 1.575e9
F2 = 1.585e9
LOAD = 50.0

# largest difference between the two tones' source levels
TONE_AGREEMENT_DB = 0.01

# least share of the window's time steps held at the deck's largest step
# At tt 94% of the steps sat at tmax (15 ps) from -45 to -35 dBm. With reltol
# 1e-5 only 5 to 11% did, and the products read about -81 dBm at both -45 and
# -35 dBm a tone, 33 dB over the run at reltol 1e-4, with the fifth-order
# products and a floor near -115 dBm between them: a step that follows the
# two tones' beat puts spurs at the product frequencies.
PINNED_STEPS = 0.8


def report(message):
    print(f"two_tone_post: {message}", file=sys.stderr, flush=True)


def output_dbm(volts_db):
    """Power in dBm across the load of a sine whose peak is `volts_db` in dB of 1 V."""
    return volts_db + 10 * math.log10(1 / (2 * LOAD) / 1e-3)


def level(path):
    """Source power per tone and the output figures of one level."""
    data = read_wrdata(path, ["v(rfout)", "v(emf)"])
    time = data["scale"]
    report(f"{path.name}: {time.size} time points, {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")

    # check that the steps stay at the largest one
    steps = np.diff(time[(time >= WINDOW[0]) & (time <= WINDOW[1])])
    if steps.size < 2:
        raise MeasurementError(f"{path.name}: the window holds {steps.size + 1} time points")
    pinned = float(np.mean(np.abs(steps - steps.max()) <= 1e-3 * steps.max()))
    if pinned < PINNED_STEPS:
        raise MeasurementError(
            f"{path.name}: {pinned:.1%} of the time steps in the window are at the largest step "
            f"({steps.max() * 1e12:.2f} ps), under {PINNED_STEPS:.0%}: the step control would put "
            f"a spur floor at the product frequencies")

    # read each tone's EMF back from the source
    source = twotone.tone_amplitudes(time, data["v(emf)"], F1, F2, *WINDOW)
    powers = [twotone.available_dbm(source[name]) for name in ("f1", "f2")]
    if abs(powers[0] - powers[1]) > TONE_AGREEMENT_DB:
        raise MeasurementError(
            f"{path.name}: the tones are {powers[0]:.4f} and {powers[1]:.4f} dBm, not equal")

    # measure the output
    output = twotone.tone_amplitudes(time, data["v(rfout)"], F1, F2, *WINDOW)
    fundamental, im3 = twotone.two_tone_levels((output["f1"], output["f2"]),
                                               (output["low"], output["high"]))
    return {
        "in_dbm": sum(powers) / 2,
        "out_dbm": output_dbm(fundamental),
        "im3_dbm": output_dbm(im3),
        "im3_low_dbm": output_dbm(20 * math.log10(output["low"])),
        "im3_high_dbm": output_dbm(20 * math.log10(output["high"])),
    }


def figures(folder):
    """Measure every level in `folder` and the intercept over them."""
    levels = []
    for index in range(1, len(LEVELS_DBM) + 1):
        levels.append(level(Path(folder) / f"two_tone_{index}.txt"))
        entry = levels[-1]
        report(f"level {index}: {entry['in_dbm']:.3f} dBm a tone in, "
               f"{entry['out_dbm']:.3f} dBm out, IM3 {entry['im3_low_dbm']:.3f} dBm below "
               f"and {entry['im3_high_dbm']:.3f} dBm above")

    result = twotone.intercept([entry["in_dbm"] for entry in levels],
                               [entry["out_dbm"] for entry in levels],
                               [entry["im3_dbm"] for entry in levels])
    values = {
        "iip3_dbm": result.iip3_dbm,
        "fundamental_slope": result.fundamental_slope,
        "im3_slope": result.im3_slope,
    }
    for index, entry in enumerate(levels, start=1):
        values[f"level{index}_in_dbm"] = entry["in_dbm"]
        values[f"level{index}_gain_db"] = entry["out_dbm"] - entry["in_dbm"]
        values[f"level{index}_out_dbm"] = entry["out_dbm"]
        values[f"level{index}_im3_dbm"] = entry["im3_dbm"]
        values[f"level{index}_iip3_dbm"] = entry["in_dbm"] + (entry["out_dbm"] - entry["im3_dbm"]) / 2
    return values


def main():
    # read the run's settings
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        report("error: SIGNOFF_DIR must be set")
        return 1
    report(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
           f"{os.environ.get('SIGNOFF_TEMP', '?')} C, folder {folder}")

    # measure the figures
    try:
        values = figures(folder)
    except MeasurementError as error:
        report(f"error: {error}")
        return 1

    # print the figures
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Clock harmonic at RFOUT."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kabel import MeasurementError
from kabel import transient
from kabel.spice import check_cosim, read_wrdata

CLOCK = 16.368e6
HARMONIC = 96

# first edge of the window, after the bias has settled at every corner
FIRST_EDGE = 5


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    check_cosim(folder / "run.log")
    data = read_wrdata(folder / "clock_harmonic.txt", ["v(rfout)", "v(clk)"])
    time = data["scale"]
    print(f"clock_harmonic_post: read {time.size} points up to {time[-1] * 1e9:.1f} ns", file=sys.stderr)

    # find two whole clock periods
    edges = transient.crossings(time, data["v(clk)"], vdd / 2, time[0], time[-1])
    if edges.size < FIRST_EDGE + 3:
        raise MeasurementError(f"{edges.size} rising clock edges, the window needs {FIRST_EDGE + 3}")
    start, stop = edges[FIRST_EDGE], edges[FIRST_EDGE + 2]
    if abs((stop - start) * CLOCK / 2 - 1) > 1e-3:
        raise MeasurementError(f"two clock periods span {(stop - start) * 1e9:.3f} ns, not a {CLOCK / 1e6} MHz clock")

    # measure the harmonic nearest L1
    frequency = HARMONIC * 2 / (stop - start)
    amplitude = transient.amplitude(time, data["v(rfout)"], frequency, start, stop)
    print(f"clock_harmonic_post: {frequency / 1e6:.2f} MHz from {start * 1e9:.2f} to {stop * 1e9:.2f} ns",
          file=sys.stderr)
    print(f"clock_harmonic_uv = {amplitude * 1e6:.6g}")
    print(f"clock_harmonic_dbm = {10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"clock_harmonic_post: error: {error}", file=sys.stderr)
        sys.exit(1)

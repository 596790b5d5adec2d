"""Small-signal figures of the rf bench in both gain states."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kabel import MeasurementError
from kabel.ports import check_ports
from kabel.rf import grid_index, network, s_db_at
from kabel.spice import read_wrdata
from rf_post import CENTRE, VECTORS, band_figures, noise_figures, stability_figures

NODES = ["v(xdut.tank)", "v(rfout)"]


def step_figures(run):
    """Print the gain step and the tank's step less the output's."""
    high = network(read_wrdata(run / "high_sp.txt", VECTORS, points=1))
    low = network(read_wrdata(run / "low_sp.txt", VECTORS, points=1))
    print(f"gain_step_db = {s_db_at(high, 's21', CENTRE) - s_db_at(low, 's21', CENTRE):.3f}")

    # each node's level in both states
    steps = {}
    for node in NODES:
        levels = []
        for state in ("high", "low"):
            data = read_wrdata(run / f"{state}_ac.txt", NODES, points=1)
            levels.append(20 * np.log10(abs(data[node][grid_index(data["scale"], CENTRE)])))
        steps[node] = levels[0] - levels[1]
    print(f"tank_step_db = {steps['v(xdut.tank)']:.3f}")
    print(f"rfout_step_db = {steps['v(rfout)']:.3f}")
    print(f"step_match_db = {steps['v(xdut.tank)'] - steps['v(rfout)']:.3f}")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])

    # check the port order
    check_ports(run / "run.sp", "boardin", "rfout")

    print("rf_low_post: gain step", file=sys.stderr)
    step_figures(run)
    print("rf_low_post: low state", file=sys.stderr)
    band_figures(run, "low_band.txt", "_low")
    stability_figures(run, "low_wide.txt", "_low")
    noise_figures(run, "low_noise.txt", "_low")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"rf_low_post: {error}", file=sys.stderr)
        sys.exit(1)

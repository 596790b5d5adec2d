"""Stability and gain of the schematic core."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabel import MeasurementError
from kabel.spice import read_figures
from rf_post import band_figures, stability_figures
from variant import rf_deck, simulate


def main():
    run = Path(os.environ["SIGNOFF_DIR"])

    # write the rf deck on the schematic
    # The schematic files, the core's estimated wire loads and the coils' oxide
    # and substrate branches are included here, never $SIGNOFF_NETLIST, so the
    # rows hold the schematic after the core and coils are drawn.
    substrate = ROOT / "build" / "coils" / "substrate.spice"
    if not substrate.is_file():
        raise MeasurementError(f"{substrate} is missing; run make layout")
    # The starting guess keeps the operating point at ff_cold to seconds.
    deck = rf_deck(run, "schematic", [os.environ["SIGNOFF_HEADER"], ROOT / "ip" / "lna_core_wires.spice", substrate,
                                      ROOT / "benches" / "schematic_start.spice"])

    # run ngspice
    log = simulate(deck)
    read_figures(log, ["supply_ma"])

    band_figures(run)
    stability_figures(run)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"rf_schematic: {error}", file=sys.stderr)
        sys.exit(1)

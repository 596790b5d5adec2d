"""Small-signal figures with the lumped coils."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabel import MeasurementError
from kabel.spice import read_figures
from rf_post import all_figures
from variant import amplifier, rf_deck, simulate


def main():
    run = Path(os.environ["SIGNOFF_DIR"])

    # write the rf deck with the lumped coils around the signed-off core
    wrapper = amplifier(run, "lna_lumped.spice", os.environ["SIGNOFF_NETLIST"])
    deck = rf_deck(run, "lumped", [os.environ["SIGNOFF_HEADER"]], wrapper, "lna_lumped")

    # run ngspice
    log = simulate(deck)
    read_figures(log, ["supply_ma"])

    all_figures(run)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"rf_lumped: {error}", file=sys.stderr)
        sys.exit(1)

"""Transistor two-tone run, one deck a level."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabel import MeasurementError
from kabel.spice import read_figures
from two_tone_post import LEVELS_DBM, figures
from variant import amplifier_wrapper, bare_amplifier, fill, run_deck, subcircuits

DECK = ROOT / "benches" / "two_tone" / "level.sp"
SOURCE = 50.0


def report(message):
    print(f"two_tone: {message}", file=sys.stderr, flush=True)


def simulate(run, name, text):
    """Run one level's deck in the run folder and check its log."""
    log = run_deck(run, name, text, "two_tone")
    read_figures(log, [])
    report(f"finished {name}")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-blocks", action="store_true",
                        help="leave the gain-step blocks out, for the reference run")
    arguments = parser.parse_args()

    run = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    report(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
           f"folder {run}")

    # write one deck a level
    cells = subcircuits(Path(netlist).read_text())
    wrapper = bare_amplifier(run, cells) if arguments.without_blocks else amplifier_wrapper(run, cells)
    report(f"amplifier {wrapper.name}")
    decks = []
    for index, level in enumerate(LEVELS_DBM, start=1):
        emf = math.sqrt(8 * SOURCE * 1e-3 * 10 ** (level / 10))
        decks.append((f"two_tone_{index}", fill(DECK, {
            "HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": netlist, "LNA": wrapper,
            "PACKAGE": ROOT / "benches" / "package.spice", "EMF": f"{emf:.9g}",
            "NAME": f"two_tone_{index}"})))

    # run the levels side by side
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for job in [pool.submit(simulate, run, name, text) for name, text in decks]:
            job.result()

    # measure
    for name, value in figures(run).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"two_tone: error: {error}", file=sys.stderr)
        sys.exit(1)

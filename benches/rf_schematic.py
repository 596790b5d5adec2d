"""Stability and gain of the schematic core."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabel import MeasurementError
from kabel.ports import check_ports
from kabel.spice import read_figures
from rf_post import band_figures, stability_figures


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])

    # write the rf deck on the schematic
    # The schematic files and their estimated wire loads are included here,
    # never $SIGNOFF_NETLIST, so the rows hold the schematic core even after
    # the core is drawn.
    text = (ROOT / "benches" / "rf.sp").read_text()
    text, count = re.subn(r"(?m)^\.include\s+(\S+)",
                          lambda match: f".include {(ROOT / 'benches' / match.group(1)).resolve()}",
                          text)
    if count != 2:
        raise MeasurementError(f"rf.sp has {count} .include lines, expected 2")
    title, body = text.split("\n", 1)
    wires = ROOT / "ip" / "lna_core_wires.spice"
    deck = run / "schematic.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {wires}\n{body}")
    check_ports(deck, "boardin", "rfout")

    # run ngspice
    print("running the rf deck on the schematic core", file=sys.stderr)
    log = run / "schematic.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {log}")
    read_figures(log, ["m1_id_ma"])

    band_figures(run)
    stability_figures(run)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"rf_schematic: {error}", file=sys.stderr)
        sys.exit(1)

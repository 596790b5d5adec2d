"""Small-signal figures of the rf bench."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kabel import MeasurementError
from kabel.noise import noise_figure
from kabel.ports import check_ports
from kabel.rf import grid_index, network, s_db, s_db_at, stability
from kabel.spice import read_figures, read_wrdata
from kabel.worst import worst

CENTRE = 1.575e9
VECTORS = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]

# M1's drain in xu1: its schematic name, and its name on the drawn core, where a label on the diffusion gives it
DRAINS = ["xdut.xcore.xstage.xu1.n1", "xdut.xcore.xstage_xu1_n1"]


# the source coil's branches, which carry M1's whole current
SOURCE_COIL = re.compile(r"(?m)^(l\.xdut\.xls\.\S+#branch)\s*=")


def operating_figures(run):
    """Print M1's current and drain-source voltage at the operating point."""
    branches = SOURCE_COIL.findall((run / "op.txt").read_text())
    if not branches:
        raise MeasurementError(f"{run / 'op.txt'}: no branch of the source coil xdut.xls")
    current = read_figures(run / "op.txt", [branches[0]])[branches[0]]
    print(f"m1_id_ma = {current * 1e3:.4f}")
    for drain in DRAINS:
        try:
            volts = read_figures(run / "op.txt", [drain, "xdut.src"])
        except MeasurementError:
            continue
        print(f"m1_vds = {volts[drain] - volts['xdut.src']:.4f}")
        return
    raise MeasurementError(f"{run / 'op.txt'}: none of {', '.join(DRAINS)}")


def band_figures(run, source="sp_band.txt", tag=""):
    """Print the in-band figures, each name carrying the state's tag."""
    band = network(read_wrdata(run / source, VECTORS, points=21))
    s11_max, at = worst(dict(zip(band.f, s_db(band, "s11"))), "max")
    print(f"s11{tag}_max_db = {s11_max:.3f}")
    print(f"s11{tag}_max_at_ghz = {at / 1e9:.4f}")
    print(f"s21{tag}_db = {s_db_at(band, 's21', CENTRE):.3f}")
    print(f"s12{tag}_db = {s_db_at(band, 's12', CENTRE):.3f}")
    print(f"s22{tag}_db = {s_db_at(band, 's22', CENTRE):.3f}")


def stability_figures(run, source="sp_wide.txt", tag=""):
    """Print K and |delta| over 0.1 to 10 GHz."""
    wide = network(read_wrdata(run / source, VECTORS, points=201))
    k, delta = stability(wide)
    k_min, k_at = worst(dict(zip(wide.f, k)), "min")
    delta_max, delta_at = worst(dict(zip(wide.f, delta)), "max")
    print(f"k{tag}_min = {k_min:.4f}")
    print(f"k{tag}_min_at_ghz = {k_at / 1e9:.4f}")
    print(f"delta{tag}_max = {delta_max:.4f}")
    print(f"delta{tag}_max_at_ghz = {delta_at / 1e9:.4f}")


def high_figures(run):
    """Print the least K from 10 to 20 GHz, past the specified range."""
    high = network(read_wrdata(run / "sp_high.txt", VECTORS, points=101))
    if abs(high.f[0] - 10e9) > 1e3 or abs(high.f[-1] - 20e9) > 1e3:
        raise MeasurementError(f"sp_high.txt runs from {high.f[0]:.4g} to {high.f[-1]:.4g} Hz, not 10 to 20 GHz")
    k, _ = stability(high)
    k_min, k_at = worst(dict(zip(high.f, k)), "min")
    print(f"k_high_min = {k_min:.4f}")
    print(f"k_high_min_at_ghz = {k_at / 1e9:.4f}")


def noise_figures(run, source="noise.txt", tag=""):
    """Print the noise figure at the band centre."""
    noise = read_wrdata(run / source, ["inoise_spectrum"], points=3)
    index = grid_index(noise["scale"], CENTRE)
    print(f"nf{tag}_db = {noise_figure(noise['inoise_spectrum'][index]):.3f}")


def all_figures(run):
    """Print every figure of a finished rf run."""
    operating_figures(run)
    band_figures(run)
    stability_figures(run)
    high_figures(run)
    noise_figures(run)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])

    # check the port order
    check_ports(run / "run.sp", "boardin", "rfout")

    all_figures(run)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"rf_post: {error}", file=sys.stderr)
        sys.exit(1)

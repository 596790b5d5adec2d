"""Noise contributors of the amplifier at one corner."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kabel import MeasurementError
from kabel.noise import device_noise, noise_factor, noise_shares
from kabel.spice import read_wrdata

CENTRE = 1.575e9
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def core_devices(path):
    """Nets and model of each instance of the extracted core, by lower-case name."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+lna_core\b.*?$(.*?)^\.ends", text)
    if not body:
        raise MeasurementError(f"{path}: no lna_core subcircuit")
    devices = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0][0] in "XxRrCc":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = (nets[:-1], nets[-1]) if words[0][0] in "Xx" else (nets[:2], "wire")
    return devices


def core_role(nets, model):
    """Group of one device of the extracted core."""
    if model in MOS:
        drain, gate, source = nets[:3]
        if drain == gate == source:
            return "dummy fingers"
        return {"gate": "M1", "casc": "M2", "IBIAS": "Mref"}.get(gate, "enable inverter and Moff")
    if model == "rppd":
        for net, role in (("gate", "Rbig"), ("RFOUT", "Rbleed"), ("casc", "Rcg"), ("TANK", "Rtank")):
            if net in nets:
                return role
        return "supply damping resistors"
    if model == "cap_cmim":
        return "MIM capacitors' series loss"
    return "core wiring"


def grouping(devices):
    """Return a function from a noise vector's device name to its group."""
    def group(name):
        path = name.split(".")[1:]
        if path[:2] == ["xpkg", "xlg"]:
            return "Lg"
        if path[:1] == ["xpkg"]:
            return "supply bondwire"
        if path[:2] == ["xdut", "xls"]:
            return "Ls"
        if path[:2] == ["xdut", "xld"]:
            return "Ld"
        if path[:2] == ["xdut", "xcore"] and len(path) in (3, 4) and path[2] in devices:
            return core_role(*devices[path[2]])
        if path[:2] in (["xdut", "xdriver"], ["xdut", "xswitch"]):
            return "gain switch and driver"
        if path[:2] in (["xdut", "xdetector"], ["xdut", "xover"], ["xdut", "xunder"]):
            return "detectors and comparators"
        raise MeasurementError(f"no group for the noise of {name}")
    return group


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/rf/tt/spec/rf/tt"
    print(f"noise_table: reading {folder}", file=sys.stderr)

    # read the devices and the noise figure
    devices = core_devices(folder / "cells.spice")
    shares = noise_shares(device_noise(folder / "noise_parts.txt", CENTRE), grouping(devices))
    noise = read_wrdata(folder / "noise.txt", ["inoise_spectrum"], points=3)
    factor = noise_factor(noise["inoise_spectrum"][1])
    if abs(noise["scale"][1] - CENTRE) > 1:
        raise MeasurementError(f"{folder / 'noise.txt'}: its middle point is not 1.575 GHz")

    # print the table
    print(f"NF {10 * math.log10(factor):.3f} dB at 1.575 GHz\n")
    print("| group | share of the amplifier's output noise | NF without it |")
    print("|---|---|---|")
    for name, share in shares.items():
        without = 10 * math.log10(1 + (factor - 1) * (1 - share / 100))
        print(f"| {name} | {share:.1f}% | {without:.3f} dB |")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"noise_table: {error}", file=sys.stderr)
        sys.exit(1)

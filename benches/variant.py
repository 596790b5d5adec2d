"""Variants of the rf deck."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kabel import MeasurementError
from kabel.ports import check_ports

BENCHES = ROOT / "benches"


def absolute_includes(text, folder):
    """Point every .include of a deck at its file, from the deck's own folder."""
    return re.sub(r"(?m)^\.include\s+(\S+)",
                  lambda match: f".include {(folder / match.group(1)).resolve()}", text)


def amplifier(run, source, netlist):
    """Copy an amplifier file into the run folder around a netlist of the cells.

    The copy includes the netlist where the source includes the core's
    schematic, and the lumped coil by its path.
    """
    text = (ROOT / "ip" / source).read_text()
    text, cores = re.subn(r"(?im)^\.include\s+lna_core\.spice\s*$", f".include {netlist}", text)
    if cores != 1:
        raise MeasurementError(f"ip/{source} must include lna_core.spice once")
    text = absolute_includes(text, ROOT / "ip")
    path = run / source
    path.write_text(text)
    return path


def rf_deck(run, name, preamble, amplifier_file=None, subcircuit="lna"):
    """Write the rf deck into the run folder with more includes after its title.

    With amplifier_file, the deck includes that file in place of ip/lna.spice
    and instances its subcircuit.
    """
    text = (BENCHES / "rf.sp").read_text()
    if amplifier_file is not None:
        text, count = re.subn(r"(?m)^\.include\s+\.\./ip/lna\.spice\s*$", f".include {amplifier_file}", text)
        text, instances = re.subn(r"(?m)^(Xdut\s.*\s)lna\s*$", rf"\g<1>{subcircuit}", text)
        if count != 1 or instances != 1:
            raise MeasurementError("rf.sp must include ../ip/lna.spice and instance lna once each")
    title, body = absolute_includes(text, BENCHES).split("\n", 1)
    deck = run / f"{name}.sp"
    deck.write_text("\n".join([title, *(f".include {path}" for path in preamble), body]))
    check_ports(deck, "boardin", "rfout")
    return deck


def simulate(deck, timeout=600):
    """Run ngspice on a deck in its folder and return the log."""
    print(f"running {deck.name}", file=sys.stderr)
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    return log


def run_deck(run, name, text, tag, timeout=1800):
    """Write one deck into the run folder, run it there and return its log."""
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log = run / f"{name}.log"
    print(f"{tag}: running {name}", file=sys.stderr, flush=True)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    return log


def subcircuits(text):
    """Pins and element lines of every subcircuit of a netlist, by lower-case name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, body = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            if name in found:
                raise MeasurementError(f"the netlist defines {name} twice")
            body = []
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], body)
        elif head == ".ends":
            body = None
        elif body is not None:
            body.append([word.lower() for word in words])
    return found


def fill(template, values):
    """Fill the @NAME@ fields of a deck template, given by its path."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise MeasurementError(f"{Path(template).name}: fields {', '.join(left)} are not filled")
    return text


def signed_off_cells():
    """Names of the subcircuits in $SIGNOFF_NETLIST."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def amplifier_wrapper(run, cells):
    """Write the amplifier for a deck that includes the signed-off cells itself.

    The cell files that ip/lna.spice includes are left out, so no cell is
    defined twice, and its other includes keep their files.
    """
    lines, included = [], []
    for line in (ROOT / "ip" / "lna.spice").read_text().splitlines():
        match = re.fullmatch(r"(?i)\.include\s+(\S+)\s*", line)
        if match:
            path = (ROOT / "ip" / match.group(1)).resolve()
            if path.suffix == ".spice" and path.stem.lower() in cells:
                included.append(path.stem.lower())
                continue
            line = f".include {path}"
        lines.append(line)
    if included.count("lna_core") != 1:
        raise MeasurementError("ip/lna.spice must include lna_core.spice once")
    path = run / "lna.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def bare_amplifier(run, cells):
    """Write the amplifier without its gain-step blocks, for a reference run.

    The switch, its driver, the detector and the comparators are left out with
    their includes. Their ports on the lna subcircuit stay, joined to nothing
    inside it, so a deck written for the whole amplifier runs unchanged.
    """
    blocks = {"gain_switch", "driver", "detector", "comparator"}
    source = amplifier_wrapper(run, cells)
    lines, dropped = [], set()
    for line in source.read_text().splitlines():
        words = line.split()
        include = re.fullmatch(r"(?i)\.include\s+(\S+)\s*", line)
        if include and Path(include.group(1)).stem.lower() in blocks:
            continue
        if words and words[0][0].upper() == "X" and words[-1].lower() in blocks:
            dropped.add(words[-1].lower())
            continue
        lines.append(line)
    if dropped != blocks:
        raise MeasurementError(f"ip/lna.spice instances {sorted(dropped)} of the gain-step blocks "
                               f"{sorted(blocks)}")
    path = run / "lna_bare.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def controller_copy(run):
    """Copy the controller's subcircuit and its Icarus image into the run folder.

    signoff fills $ROOT only in the decks that it runs itself. ngspice folds
    the image's path in sim_args to lower case, so the copy names the image
    by its place in the run folder, where ngspice runs, and not by a path
    that may hold capitals.
    """
    image = ROOT / "build" / "rtl" / "gain_control.vvp"
    if not image.is_file():
        raise MeasurementError(f"{image} is missing; run make rtl")
    shutil.copyfile(image, run / "gain_control.vvp")
    text = (BENCHES / "controller.spice").read_text()
    text, count = re.subn(r'sim_args=\["\$ROOT/build/rtl/gain_control\.vvp"\]',
                          'sim_args=["./gain_control.vvp"]', text)
    if count != 1:
        raise MeasurementError("benches/controller.spice must name $ROOT/build/rtl/gain_control.vvp once")
    path = run / "controller.spice"
    path.write_text(text)
    return path

"""Input compression and device voltages in both gain states."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabel import MeasurementError
from kabel import transient
from kabel.spice import read_figures, read_wrdata
from kabel.twotone import available_dbm
from variant import amplifier_wrapper, bare_amplifier, run_deck, subcircuits

DECK = ROOT / "benches" / "compression.sp"
FREQUENCY = 1.575e9
SOURCE = 50.0

# run length and window
# The gain moved 0.01 dB from the 10 ns window to the 25 ns one at -12 dBm, so
# 30 ns runs are read over their last 16 cycles.
STOP = 30e-9
CYCLES = 16
WINDOW = (STOP - CYCLES / FREQUENCY, STOP)
HALF = (CYCLES // 2) / FREQUENCY
DRIFT_DB = 0.1

# levels of each gain state, the first one small-signal
STATES = {"high": "0", "low": "{vdd}"}
LEVELS_DBM = {"high": (-40, -25, -20, -18, -16, -14, -12, -10),
              "low": (-40, -20, -15, -10, -8, -6, -4, -2, 0)}
STRESS_DBM = (-20, -10)
RUNS_AT_ONCE = 2

# terminal pairs and the kit's limit of each
PAIRS = {"ds": ("d", "s", "VDS_MAX"), "gd": ("g", "d", "VGD_MAX"), "db": ("d", "b", "VDB_MAX"),
         "gs": ("g", "s", "VGS_MAX"), "gb": ("g", "b", "VGB_MAX"), "sb": ("s", "b", "VSB_MAX")}
SWITCH_CURRENT = "@n.xdut.xswitch.xmsw.nsg13_lv_nmos[ids]"


def report(message):
    print(f"compression: {message}", file=sys.stderr, flush=True)


def level_name(level):
    """A level as a figure name part: m20 for -20 dBm, p2 for +2 dBm."""
    return f"m{-level:g}" if level < 0 else f"p{level:g}" if level > 0 else "0"


def finger(cells):
    """M1's drain in the first finger pair, by the name the extraction or the schematic gives it."""
    if "lna_core" not in cells:
        raise MeasurementError("the netlist holds no lna_core")
    if any("xstage_xu1_n1" in words for words in cells["lna_core"][1]):
        return "v(xdut.xcore.xstage_xu1_n1)"
    if "input_unit" in cells:
        return "v(xdut.xcore.xstage.xu1.n1)"
    raise MeasurementError("lna_core names no xstage_xu1_n1 and the netlist holds no input_unit")


def devices(drain):
    """Terminals (drain, gate, source, bulk) of M2, M1 and the switch; "0" is ground."""
    return {
        "m2": {"d": "v(xdut.tank)", "g": "v(xdut.xcore.casc)", "s": drain, "b": "0"},
        "m1": {"d": drain, "g": "v(xdut.xcore.gate)", "s": "v(xdut.src)", "b": "0"},
        "switch": {"d": "v(xdut.xswitch.drain)", "g": "v(xdut.switch)", "s": "0", "b": "0"},
    }


def ratings(header):
    """The sg13_lv devices' voltage limits, from the kit's parameter file beside its MOS corners."""
    text = Path(header).read_text()
    match = re.search(r"""(?im)^\.lib\s+["']?(\S+?)cornerMOSlv\.lib""", text)
    if not match:
        raise MeasurementError(f"{header} loads no cornerMOSlv.lib")
    path = Path(match.group(1)) / "sg13g2_moslv_parm.lib"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    parameters = path.read_text()
    limits = {}
    for _, _, name in PAIRS.values():
        found = re.findall(rf"(?i)\b{name}\s*=\s*([0-9.]+(?:e[+-]?\d+)?)", parameters)
        if not found:
            raise MeasurementError(f"{path} gives no {name}")
        limits[name] = min(float(value) for value in found)
    return limits


def simulate(run, name, text):
    """Run one deck in the run folder, check its log and return it."""
    log = run_deck(run, name, text, "compression")
    read_figures(log, [])
    report(f"finished {name}")
    return log


def measure(run, name, emf, vectors, terminals, switch=True):
    """Gain, tank swing, peak terminal voltages and switch current of one finished run."""
    data = read_wrdata(run / f"{name}.txt", vectors)
    time = data["scale"]

    # gain in both halves of the window
    early = transient.amplitude(time, data["v(rfout)"], FREQUENCY, WINDOW[0], WINDOW[0] + HALF)
    late = transient.amplitude(time, data["v(rfout)"], FREQUENCY, WINDOW[0] + HALF, WINDOW[1])
    drift = 20 * math.log10(late / early)
    if abs(drift) > DRIFT_DB:
        raise MeasurementError(f"{name}: the gain moves {drift:+.3f} dB across the window, not settled")
    output = transient.amplitude(time, data["v(rfout)"], FREQUENCY, *WINDOW)
    result = {"gain_db": 20 * math.log10(2 * output / emf)}

    # tank swing
    _, tank = transient.window(time, data["v(xdut.tank)"], *WINDOW)
    result["tank_max_v"] = float(np.max(tank))
    result["tank_min_v"] = float(np.min(tank))

    # peak voltage across each terminal pair
    zero = np.zeros_like(time)
    for device, nodes in terminals.items():
        for pair, (first, second, _) in PAIRS.items():
            a = zero if nodes[first] == "0" else data[nodes[first]]
            b = zero if nodes[second] == "0" else data[nodes[second]]
            _, across = transient.window(time, a - b, *WINDOW)
            result[f"{device}_v{pair}_peak_v"] = float(np.max(np.abs(across)))

    # switch channel current
    if switch:
        _, current = transient.window(time, data[SWITCH_CURRENT], *WINDOW)
        result["switch_ids_peak_ma"] = float(np.max(np.abs(current))) * 1e3
    return result


def rating(levels, margins):
    """Highest input level at which every device pair stays within its limit.

    margins holds the least margin in volts at each level. The level is
    interpolated in dBm where the margin first turns negative. None means that
    every level stays within the limits.
    """
    levels = np.asarray(levels, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if levels.size != margins.size or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"{levels.size} levels and {margins.size} margins, rising levels needed")
    if margins[0] < 0:
        raise MeasurementError(f"a device pair passes its limit already at {levels[0]:g} dBm")
    over = np.nonzero(margins < 0)[0]
    if over.size == 0:
        return None
    index = over[0]
    fraction = margins[index - 1] / (margins[index - 1] - margins[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-blocks", action="store_true",
                        help="leave the gain-step blocks out and run the high state alone, for the reference")
    arguments = parser.parse_args(argv)

    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = subcircuits(Path(netlist).read_text())
    bare = arguments.without_blocks

    # find the nodes and limits
    terminals = devices(finger(cells))
    if bare:
        del terminals["switch"]
    limits = ratings(header)
    vectors = sorted({"v(rfout)", "v(xdut.tank)"} | (set() if bare else {SWITCH_CURRENT})
                     | {node for nodes in terminals.values() for node in nodes.values() if node != "0"})
    states = {"high": STATES["high"]} if bare else STATES

    # write every deck
    wrapper = bare_amplifier(run, cells) if bare else amplifier_wrapper(run, cells)
    report(f"amplifier {wrapper.name}, states {', '.join(states)}")
    template = DECK.read_text()
    jobs = []
    for state, gain_low in states.items():
        for level in LEVELS_DBM[state]:
            name = f"{state}_{level_name(level)}"
            emf = math.sqrt(8 * SOURCE * 1e-3 * 10 ** (level / 10))
            fields = {"HEADER": header, "NETLIST": netlist, "LNA": wrapper,
                      "PACKAGE": ROOT / "benches" / "package.spice", "GAIN_LOW": gain_low,
                      "EMF": f"{emf:.9g}", "STOP": f"{STOP:.6g}", "NAME": name, "SAVE": " ".join(vectors)}
            text = template
            for key, value in fields.items():
                text = text.replace(f"@{key}@", str(value))
            left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
            if left:
                raise MeasurementError(f"compression.sp: fields {', '.join(left)} are not filled")
            jobs.append((state, level, name, emf, text))

    # run two at a time
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        runs = [pool.submit(simulate, run, name, text) for _, _, name, _, text in jobs]
        for job in runs:
            job.result()

    # measure every level
    results = {}
    for state, level, name, emf, _ in jobs:
        results[state, level] = measure(run, name, emf, vectors, terminals, switch=not bare)
        if abs(available_dbm(emf, SOURCE) - level) > 1e-6:
            raise MeasurementError(f"{name}: the source gives {available_dbm(emf, SOURCE):.3f} dBm")

    # gain against the small-signal level, and the 1 dB point
    for state in states:
        levels = LEVELS_DBM[state]
        small = results[state, levels[0]]["gain_db"]
        compression = [results[state, level]["gain_db"] - small for level in levels]
        for level, value in zip(levels, compression):
            figures = results[state, level]
            print(f"{state}_{level_name(level)}_gain_db = {figures['gain_db']:.3f}")
            print(f"{state}_{level_name(level)}_compression_db = {value:.3f}")
            print(f"{state}_{level_name(level)}_tank_max_v = {figures['tank_max_v']:.3f}")
            print(f"{state}_{level_name(level)}_tank_min_v = {figures['tank_min_v']:.3f}")
            print(f"{state}_{level_name(level)}_m2_vdb_peak_v = {figures['m2_vdb_peak_v']:.3f}")
            if not bare:
                print(f"{state}_{level_name(level)}_switch_ids_peak_ma = {figures['switch_ids_peak_ma']:.3f}")
                switch = max(figures[f"switch_v{pair}_peak_v"] for pair in PAIRS)
                print(f"{state}_{level_name(level)}_switch_peak_v = {switch:.3f}")
        point = transient.crossing(np.array(levels, dtype=float), np.array(compression), -1.0, rising=False)
        print(f"{state}_p1db_dbm = {point:.2f}")

    # device voltages beside the kit's limits
    for name, value in limits.items():
        print(f"{name.lower()}_v = {value:g}")
    for state in states:
        margins = []
        for level in LEVELS_DBM[state]:
            figures = results[state, level]
            worst = None
            for device in terminals:
                for pair, (_, _, limit) in PAIRS.items():
                    value = figures[f"{device}_v{pair}_peak_v"]
                    if level in STRESS_DBM:
                        print(f"{state}_{level_name(level)}_{device}_v{pair}_peak_v = {value:.3f}")
                    margin = limits[limit] - value
                    if worst is None or margin < worst[0]:
                        worst = (margin, f"{device} v{pair}")
            margins.append(worst[0])
            print(f"{state}_{level_name(level)}_margin_v = {worst[0]:.3f}")
            report(f"{state} gain, {level} dBm: least margin {worst[0]:.3f} V, {worst[1]}")

        # input rating
        highest = rating(LEVELS_DBM[state], margins)
        if highest is None:
            print(f"{state}_rating_above_dbm = {LEVELS_DBM[state][-1]:g}")
            report(f"{state} gain: every pair within its limit up to {LEVELS_DBM[state][-1]:g} dBm")
        else:
            print(f"{state}_rating_dbm = {highest:.2f}")
            report(f"{state} gain: the first pair reaches its limit at {highest:.2f} dBm")

if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"compression: {error}", file=sys.stderr)
        sys.exit(1)

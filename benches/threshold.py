"""Attack and release levels of the gain step."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabel import MeasurementError
from kabel import transient
from kabel.spice import read_figures, read_wrdata
from kabel.twotone import available_dbm
from variant import amplifier_wrapper, fill as fill_path, run_deck, subcircuits

DECKS = ROOT / "benches" / "threshold"
FREQUENCY = 1.575e9
CLOCK = 16.368e6
SOURCE = 50.0

# detection blocks and the ports of their wrapper, as named in ip/lna.spice
BLOCKS = ("detector", "comparator")
PORTS = ("TANK", "CLK", "OVER", "UNDER", "GAIN_LOW", "IBIAS", "VDD", "VSS")

# static run: envelope steps in dB of 1 V peak, each read over its last cycles
STAIRS = np.arange(-38.0, -7.0, 2.0)
STAIR = 150e-9
READ_CYCLES = 16

# A stair next to a crossing must hold within this much over its last two reads.
STAIR_SETTLED = 0.5e-3

# ramp in dB/us, its slow windows about each static level, and its ends
# The slow rate moves the tank 0.1 dB a clock period. With half a period from
# the decision to the sampling edge and the detector's 70 ns to 63% of a step,
# the level read lies at most 0.26 dB past the crossing. The static level
# has no comparator in it, so a comparator's offset moves the crossing off
# it: over 16 mismatch samples (.ci/run, 2026-12-25) the attack came 0.07 dB
# before to 0.60 dB past it. Windows of 0.5 dB saved a third of the ramp's
# time at tt but missed two of those samples' crossings.
SLOW = 1.6
FAST = 100.0
WINDOW = 1.0
BELOW = 3.0
ABOVE = 3.0
SETTLE = 100e-9

# clock periods at the top, of which the second half is read
# The release detector turns on as the slow window going up ends, and its
# gate's charge disturbs the shared bias for some 250 ns. With four periods
# one mismatch sample read OVER low at the top (tt sample 4, 2026-12-25).
TOP = 8

# The crossing must come this many edges into its slow window, after the
# detector has caught up with the fast part.
LEAD_EDGES = 3

# cycles read about each clock edge for the tank's amplitude
EDGE_CYCLES = 16


def report(message):
    print(f"threshold: {message}", file=sys.stderr, flush=True)


def fill(template, values):
    """Fill the @NAME@ fields of a deck template of this bench."""
    return fill_path(DECKS / template, values)


def simulate(run, name, text):
    """Run one deck of this bench in the run folder and return its log."""
    return run_deck(run, name, text, "threshold")


def statements(text):
    """Element lines of a netlist with continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def detection_block(text):
    """The detection instances of the lna subcircuit, as a subcircuit of their own.

    The instances of BLOCKS are copied unchanged. Every node they share with
    the rest of the amplifier, or with its ports, must be one of PORTS.
    """
    body, ports, inside = [], None, False
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == "lna":
            ports = {word.upper() for word in words[2:] if "=" not in word}
            inside = True
        elif head == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise MeasurementError("ip/lna.spice holds no subcircuit lna")

    # split the instances
    detection, others = [], []
    for words in body:
        nodes = [word for word in words if "=" not in word]
        if nodes[0][0].upper() == "X" and nodes[-1].lower() in BLOCKS:
            detection.append(words)
        else:
            others.append(nodes[1:-1] if nodes[0][0].upper() == "X" else nodes[1:])
    found = sorted({words[-1].lower() for words in detection})
    if found != sorted(BLOCKS) or sum(words[-1].lower() == "detector" for words in detection) != 1:
        raise MeasurementError(f"lna holds {len(detection)} detection instances of {found}, "
                               f"expected one detector and the comparators")
    if detection[0][-1].lower() != "detector":
        raise MeasurementError("the detector must come first among the detection instances, "
                               "so that it draws the same mismatch as in the static run")

    # check the shared nodes
    inner = {node.upper() for words in detection for node in words[1:-1] if "=" not in node}
    outside = {node.upper() for nodes in others for node in nodes} | ports
    stray = sorted((inner & outside) - set(PORTS))
    if stray:
        raise MeasurementError(f"detection shares nodes {', '.join(stray)} outside {', '.join(PORTS)}")
    missing = sorted(set(PORTS) - inner)
    if missing:
        raise MeasurementError(f"detection leaves {', '.join(missing)} unconnected")
    return [f".subckt detection {' '.join(PORTS)}", *(" ".join(words) for words in detection),
            ".ends detection"]


def stair_envelope(levels, dwell):
    """PWL points of a staircase in dB, with 1 ns between steps."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        if index:
            points.append((index * dwell + 1e-9, level))
        points.append(((index + 1) * dwell, level))
    return points


def pwl(points):
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def static_levels(levels, attack, release):
    """Envelope levels at which each detector output crosses the reference.

    attack and release hold each stair's output less the reference. Both
    must start below zero and end above it, and the first rising crossing is
    interpolated in dB.
    """
    levels = np.asarray(levels, dtype=float)
    result = {}
    for name, difference in (("attack", attack), ("release", release)):
        difference = np.asarray(difference, dtype=float)
        if difference.shape != levels.shape or levels.size < 2:
            raise MeasurementError(f"{name}: {difference.size} stairs for {levels.size} levels")
        if not np.all(np.isfinite(difference)) or np.any(np.diff(levels) <= 0):
            raise MeasurementError(f"{name}: the stairs must be finite and rise")
        if difference[0] >= 0 or difference[-1] <= 0:
            raise MeasurementError(
                f"the {name} detector reads {difference[0] * 1e3:+.2f} mV at {levels[0]:.1f} dB and "
                f"{difference[-1] * 1e3:+.2f} mV at {levels[-1]:.1f} dB against the reference: "
                f"no crossing inside the stairs")
        index = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0][0]
        fraction = -difference[index] / (difference[index + 1] - difference[index])
        result[name] = (levels[index] + fraction * (levels[index + 1] - levels[index]), index)
    return result


def ramp_envelope(attack, release):
    """PWL points of the ramp, its two slow windows and its top.

    The envelope rises across both static levels, slowly about the attack
    level, holds above both for TOP clock periods, and falls again, slowly
    about the release level.
    """
    low = min(attack, release) - BELOW
    high = max(attack, release) + ABOVE
    points = [(0.0, low), (SETTLE, low)]

    def go(level, rate):
        time, start = points[-1]
        if level != start:
            points.append((time + abs(level - start) / rate * 1e-6, level))
        return points[-1][0]

    go(attack - WINDOW, FAST)
    up = (points[-1][0], go(attack + WINDOW, SLOW))
    go(high, FAST)
    top = (points[-1][0], points[-1][0] + TOP / CLOCK)
    points.append((top[1], high))
    go(release + WINDOW, FAST)
    down = (points[-1][0], go(release - WINDOW, SLOW))
    points.append((down[1] + 2 / CLOCK, release - WINDOW))
    return points, up, top, down


def rising_edges(time, clock, level):
    """Times at which the clock rises through `level`, interpolated."""
    time, clock = transient.waveform(time, clock)
    below = clock < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    if index.size == 0:
        raise MeasurementError(f"the clock never rises through {level:.3g} V")
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_levels(time, values, when, vdd, name):
    """Logic levels of a signal at the given times, which must be settled.

    A value between 10% and 90% of the supply is refused.
    """
    time, values = transient.waveform(time, values)
    when = np.asarray(when, dtype=float)
    if when.size and (when[0] < time[0] or when[-1] > time[-1]):
        raise MeasurementError(f"{name}: edges outside the data")
    sampled = np.interp(when, time, values)
    unsettled = np.nonzero((sampled > 0.1 * vdd) & (sampled < 0.9 * vdd))[0]
    if unsettled.size:
        first = unsettled[0]
        raise MeasurementError(f"{name} reads {sampled[first]:.3f} V at the edge at "
                               f"{when[first] * 1e9:.2f} ns, not a settled level")
    return sampled >= 0.5 * vdd


def first_assertion(edges, levels, window, start, name):
    """Index of the first edge inside `window` at which `levels` is high.

    The signal must be low at every edge from `start` to that one, and the
    window must hold LEAD_EDGES edges before it.
    """
    edges = np.asarray(edges, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    watched = np.nonzero(edges >= start)[0]
    high = watched[levels[watched]]
    if high.size == 0:
        raise MeasurementError(f"{name} is never asserted after {start * 1e9:.1f} ns")
    first = high[0]
    if edges[first] > window[1]:
        raise MeasurementError(f"{name} is first asserted at {edges[first] * 1e9:.1f} ns, after its "
                               f"slow window ({window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns)")
    if edges[first] < window[0]:
        raise MeasurementError(f"{name} is first asserted at {edges[first] * 1e9:.1f} ns, before its "
                               f"slow window ({window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns)")
    lead = np.count_nonzero((edges >= window[0]) & (edges < edges[first]))
    if lead < LEAD_EDGES:
        raise MeasurementError(f"{name} is first asserted at {edges[first] * 1e9:.1f} ns, {lead} edges "
                               f"into its slow window from {window[0] * 1e9:.1f} ns "
                               f"(at least {LEAD_EDGES}): the static level missed it")
    return first


def amplitude_at(time, values, when):
    """Tank amplitude over EDGE_CYCLES whole cycles centred on `when`."""
    half = EDGE_CYCLES / 2 / FREQUENCY
    return transient.amplitude(time, values, FREQUENCY, when - half, when + half)


def input_dbm(tank, transfer):
    """Available input power in dBm that swings the tank by `tank` volts.

    transfer is the tank's amplitude per volt of available source amplitude,
    and the EMF is twice the available amplitude.
    """
    if not (math.isfinite(transfer) and transfer > 0):
        raise MeasurementError(f"tank transfer {transfer!r} must be positive")
    return available_dbm(2 * tank / transfer, SOURCE)


def transfers(run, common, lna):
    """Tank amplitude per volt of available source amplitude, high and low gain."""
    result = {}
    for state, gain_low in (("high", "0"), ("low", "{vdd}")):
        log = simulate(run, f"ac_{state}", fill("ac.sp", {**common, "LNA": lna, "GAIN_LOW": gain_low}))
        result[state] = read_figures(log, ["tank_per_volt"])["tank_per_volt"]
        report(f"{state} gain: the tank swings {result[state]:.3f} V per volt available")
    return result


def static_run(run, common):
    """Levels at which each detector meets the reference, from a staircase."""
    points = stair_envelope(STAIRS, STAIR)
    simulate(run, "stairs", fill("stairs.sp", {
        **common, "ENVELOPE": pwl(points), "STOP": f"{points[-1][0]:.6e}",
        "STEP_DB": f"{STAIRS[1] - STAIRS[0]:g}"}))
    data = read_wrdata(run / "stairs.txt", ["v(tank)", "v(attack)", "v(release)", "v(ref)"])
    time = data["scale"]
    read = READ_CYCLES / FREQUENCY

    # read each stair's end
    tank, differences, drifts = [], {"attack": [], "release": []}, {"attack": [], "release": []}
    for index in range(STAIRS.size):
        stop = (index + 1) * STAIR
        tank.append(20 * math.log10(transient.amplitude(time, data["v(tank)"], FREQUENCY, stop - read, stop)))
        for name in differences:
            late = transient.mean(time, data[f"v({name})"] - data["v(ref)"], stop - read, stop)
            early = transient.mean(time, data[f"v({name})"] - data["v(ref)"], stop - 2 * read, stop - read)
            differences[name].append(late)
            drifts[name].append(late - early)
    levels = static_levels(STAIRS, differences["attack"], differences["release"])

    # check the stairs beside each crossing
    result = {}
    for name, (level, index) in levels.items():
        for stair in (index, index + 1):
            if abs(drifts[name][stair]) > STAIR_SETTLED:
                raise MeasurementError(
                    f"the {name} detector still moves {drifts[name][stair] * 1e3:.2f} mV over the "
                    f"last {READ_CYCLES} cycles of the stair at {STAIRS[stair]:.1f} dB")
        fraction = (level - STAIRS[index]) / (STAIRS[index + 1] - STAIRS[index])
        result[name] = (level, tank[index] + fraction * (tank[index + 1] - tank[index]))
        report(f"static {name} level {level:.2f} dB at the source, tank {result[name][1]:.2f} dBV")
    return result


def ramp_run(run, common, lna, levels, vdd):
    """Tank amplitudes at the first OVER going up and the first UNDER going down."""
    detection = run / "detection.spice"
    detection.write_text("\n".join([
        "* Detection as wired in the amplifier",
        f".include {ROOT / 'ip' / 'detector.spice'}",
        f".include {ROOT / 'ip' / 'comparator.spice'}",
        *detection_block(lna.read_text()), ""]))
    points, up, top, down = ramp_envelope(levels["attack"][0], levels["release"][0])
    report(f"ramp: slow up {up[0] * 1e9:.0f} to {up[1] * 1e9:.0f} ns, "
           f"slow down {down[0] * 1e9:.0f} to {down[1] * 1e9:.0f} ns")
    gain_low = f"0 0 {up[1]:.6e} 0 {up[1] + 1e-9:.6e} {vdd}"
    simulate(run, "ramp", fill("ramp.sp", {
        **common, "DETECTION": detection, "ENVELOPE": pwl(points), "STOP": f"{points[-1][0]:.6e}",
        "GAIN_LOW": gain_low}))

    # read the edges
    data = read_wrdata(run / "ramp.txt", ["v(tank)", "v(clk)", "v(over)", "v(under)"])
    time = data["scale"]
    report(f"read {time.size} time points up to {time[-1] * 1e9:.1f} ns")
    edges = rising_edges(time, data["v(clk)"], vdd / 2)
    edges = edges[(edges > SETTLE) & (edges + EDGE_CYCLES / 2 / FREQUENCY < time[-1])]
    over = logic_levels(time, data["v(over)"], edges, vdd, "OVER")
    under = logic_levels(time, data["v(under)"], edges, vdd, "UNDER")

    # check the top of the ramp
    # The fast rise reaches the top well before the slower detector, so only
    # the second half of the top is read.
    settled = (top[0] + top[1]) / 2
    held = np.nonzero((edges >= settled) & (edges <= top[1]))[0]
    if held.size == 0 or not over[held].all() or under[held].any():
        raise MeasurementError(f"OVER must be high and UNDER low at the top of the ramp, "
                               f"{settled * 1e9:.0f} to {top[1] * 1e9:.0f} ns")
    report(f"top of the ramp: OVER high and UNDER low at {held.size} edges")

    # pick the first OVER going up and the first UNDER going down
    attack = first_assertion(edges, over, up, SETTLE, "OVER")
    release = first_assertion(edges, under, down, settled, "UNDER")
    result = {}
    for name, index in (("attack", attack), ("release", release)):
        level = amplitude_at(time, data["v(tank)"], edges[index])
        before = amplitude_at(time, data["v(tank)"], edges[index - 1])
        result[name] = (level, abs(20 * math.log10(level / before)))
        report(f"{name}: tank {level * 1e3:.2f} mV at {edges[index] * 1e9:.1f} ns, "
               f"{result[name][1]:.3f} dB from the edge before")
    return result


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    common = {"HEADER": header, "BIAS": ROOT / "ip" / "bias.spice",
              "DETECTOR": ROOT / "ip" / "detector.spice"}

    # tank transfer in both states
    lna = amplifier_wrapper(run, subcircuits(Path(netlist).read_text()))
    gains = transfers(run, {"HEADER": header, "NETLIST": netlist,
                            "PACKAGE": ROOT / "benches" / "package.spice"}, lna)

    # tap load
    log = simulate(run, "taps", fill("taps.sp", common))
    taps = read_figures(log, ["tap_load_ff", "tap_conductance_us", "tap_load_low_ff",
                              "tap_conductance_low_us"])

    # static and ramped levels
    levels = static_run(run, common)
    ramp = ramp_run(run, common, lna, levels, vdd)

    # refer both to the input
    attack_dbm = input_dbm(ramp["attack"][0], gains["high"])
    release_dbm = input_dbm(ramp["release"][0], gains["low"])
    print(f"tank_high_per_volt = {gains['high']:.4f}")
    print(f"tank_low_per_volt = {gains['low']:.4f}")
    print(f"tank_step_db = {20 * math.log10(gains['high'] / gains['low']):.3f}")
    print(f"tap_load_ff = {taps['tap_load_ff']:.2f}")
    print(f"tap_conductance_us = {taps['tap_conductance_us']:.2f}")
    print(f"tap_load_low_ff = {taps['tap_load_low_ff']:.2f}")
    print(f"tap_conductance_low_us = {taps['tap_conductance_low_us']:.2f}")
    for name in ("attack", "release"):
        print(f"static_{name}_tank_mv = {1e3 * 10 ** (levels[name][1] / 20):.2f}")
        print(f"{name}_tank_mv = {ramp[name][0] * 1e3:.2f}")
    print(f"attack_past_static_db = {20 * math.log10(ramp['attack'][0]) - levels['attack'][1]:.3f}")
    print(f"release_past_static_db = {levels['release'][1] - 20 * math.log10(ramp['release'][0]):.3f}")
    print(f"edge_step_db = {max(ramp['attack'][1], ramp['release'][1]):.3f}")
    print(f"attack_dbm = {attack_dbm:.2f}")
    print(f"release_dbm = {release_dbm:.2f}")
    print(f"hysteresis_db = {attack_dbm - release_dbm:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)

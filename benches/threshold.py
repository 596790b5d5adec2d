"""Attack and release levels of the gain step."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabel import MeasurementError
from kabel import transient
from kabel.spice import check_cosim, read_figures, read_wrdata
from kabel.twotone import available_dbm
from variant import amplifier_wrapper, controller_copy, fill as fill_path, run_deck, subcircuits

DECKS = ROOT / "benches" / "threshold"
FREQUENCY = 1.575e9
CLOCK = 16.368e6
SOURCE = 50.0

# ports of the lna subcircuit, in the order in which every deck instances it
PORTS = ("RFIN", "RFOUT", "IBIAS", "EN", "CLK", "GAIN_LOW", "OVER", "UNDER", "VDD", "VSS")

# ports of the comparator subcircuit
COMPARATOR = ("INP", "INN", "CLK", "OUT", "IBIAS", "VDD", "VSS")

# ports of the input stage, which the stand-in must keep
STAGE = ("TANK", "GATE", "SRC", "CASC", "VSS")

# The stand-in must put the same supply ripple per volt of tank swing on the
# die's VDD as the whole amplifier, within this fraction, in each state.
RIPPLE_AGREEMENT = 0.1

# The cascode's DC current must lie in this range, in mA, and the stand-in's
# M1 must carry it within this fraction at the bias found.
CASCODE_RANGE = (1.0, 20.0)
CASCODE_AGREEMENT = 0.01

# DC sweep of the stand-in's gate bias from 0 V: top and step in volts
GATE_SWEEP = (0.9, 2e-3)

# static run: tank levels in dBV of each state's stairs, each read over its last cycles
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
TOP = 4

# The falling ramp starts from rest at its top, and a detector only a little
# over its level took 190 ns to pass the reference there (swapped-taps fault,
# tt), so that top is two periods longer.
TOP_DOWN = TOP + 2

# The crossing must come this many edges into its slow window, after the
# detector has caught up with the fast part.
LEAD_EDGES = 3

# cycles read about each clock edge for the tank's amplitude
EDGE_CYCLES = 16

# closed loop: tone level under the attack, and timing
# The tone starts after the controller's first acting edge (494 ns) and runs
# 440 ns, five times the detector's 85 ns to 63% of a step, so seven edges
# see it.
UNDER_ATTACK_DB = 1.0
TONE_START = 500e-9
TONE_LENGTH = 440e-9
TONE_SETTLED = 400e-9


def report(message):
    print(f"threshold: {message}", file=sys.stderr, flush=True)


def fill(template, values):
    """Fill the @NAME@ fields of a deck template of this bench."""
    return fill_path(DECKS / template, values)


def simulate(run, name, text):
    """Run one deck of this bench in the run folder and return its log."""
    return run_deck(run, name, text, "threshold")


def simulate_pair(run, decks, timeout=1800):
    """Run two decks of this bench side by side and return their logs by name."""
    processes = {}
    for name, text in decks.items():
        (run / f"{name}.sp").write_text(text)
        report(f"running {name}")
        stream = (run / f"{name}.log").open("w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=stream,
                                            stderr=subprocess.STDOUT), stream)
    failed = []
    for name, (process, stream) in processes.items():
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = "a timeout"
        stream.close()
        if code != 0:
            failed.append(f"ngspice exited with {code} on {run / name}.sp, see {run / name}.log")
    if failed:
        raise MeasurementError("; ".join(failed))
    return {name: run / f"{name}.log" for name in decks}


def statements(text):
    """Element lines of a netlist with continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """Ports, element lines and the lines outside of a subcircuit of a netlist."""
    ports, body, outside, inside = None, [], [], False
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            ports = [word.upper() for word in words[2:] if "=" not in word]
            inside = True
        elif inside and head == ".ends":
            inside = False
        elif inside:
            body.append(line)
        else:
            outside.append(line)
    if ports is None:
        raise MeasurementError(f"the netlist holds no subcircuit {name}")
    return ports, body, outside


def nodes_of(line):
    """Nodes of a subcircuit instance, without its name, subcircuit and parameters."""
    words = [word for word in line.split() if "=" not in word]
    return [word.upper() for word in words[1:-1]]


def detection_wiring(text):
    """Split the lna subcircuit into its comparators and everything else.

    Returns the lines outside the subcircuit, the other element lines, the
    comparator lines, and for the attack and the release the two nodes whose
    difference rises through zero where the comparator's output changes with
    a rising tank: (INP, INN) of the comparator that drives OVER, and (INN,
    INP) of the one that drives UNDER, which is asserted below its level.
    """
    ports, body, outside = subcircuit(text, "lna")
    if tuple(ports) != PORTS:
        raise MeasurementError(f"lna has ports {' '.join(ports)}; the bench drives {' '.join(PORTS)}")

    # find the comparators
    comparators, others, nodes = [], [], {}
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].upper() == "X" and words[-1].lower() == "comparator":
            pins = dict(zip(COMPARATOR, nodes_of(line)))
            if len(nodes_of(line)) != len(COMPARATOR):
                raise MeasurementError(f"comparator instance with {len(nodes_of(line))} nodes: {line}")
            if pins["OUT"] == "OVER" and "attack" not in nodes:
                nodes["attack"] = (pins["INP"], pins["INN"])
            elif pins["OUT"] == "UNDER" and "release" not in nodes:
                nodes["release"] = (pins["INN"], pins["INP"])
            else:
                raise MeasurementError(f"a comparator drives {pins['OUT']}, expected one for OVER and one for UNDER")
            comparators.append(line)
        else:
            others.append(line)
    if sorted(nodes) != ["attack", "release"]:
        raise MeasurementError("lna must hold one comparator driving OVER and one driving UNDER")
    cores = [line for line in others if line.split()[0][0].upper() == "X"
             and [word for word in line.split() if "=" not in word][-1].lower() == "lna_core"]
    if len(cores) != 1:
        raise MeasurementError(f"lna must instance lna_core once, found {len(cores)}")
    return outside, others, comparators, nodes


def netlist_cells(text, names):
    """The subcircuits `names` of a netlist, each copied line for line."""
    found, copy = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            copy = found.setdefault(words[1].lower(), [])
        if copy is not None:
            copy.append(line)
            if words and words[0].lower() == ".ends":
                copy = None
    missing = sorted(set(names) - set(found))
    if missing:
        raise MeasurementError(f"the netlist holds no subcircuit {', '.join(missing)}")
    return "\n".join("\n".join(found[name]) for name in sorted(found)) + "\n"


def stand_in(run, netlist):
    """Write the amplifier with its input stage stood in, with and without comparators.

    Every block but the input stage comes from ip/lna.spice and the files it
    includes, and the coils that the signed-off netlist (given as text)
    holds come from it.
    The comparators are moved to the end of the lna subcircuit, so that every
    other device draws the same mismatch in the copy without them.
    """
    ip = ROOT / "ip"

    # write the input stage
    stage_ports, _, _ = subcircuit((ip / "input_stage.spice").read_text(), "input_stage")
    own_ports, _, _ = subcircuit((DECKS / "input_stage.spice").read_text(), "input_stage")
    if tuple(stage_ports) != STAGE or tuple(own_ports) != STAGE:
        raise MeasurementError(f"input_stage has ports {' '.join(stage_ports)}, the stand-in {' '.join(STAGE)}")
    stage = run / "input_stage.spice"
    shutil.copyfile(DECKS / "input_stage.spice", stage)

    # write the core around it
    text = (ip / "lna_core.spice").read_text()
    _, body, _ = subcircuit(text, "lna_core")
    instances = [line for line in body if line.split()[0][0].upper() == "X"
                 and [word for word in line.split() if "=" not in word][-1].lower() == "input_stage"]
    if len(instances) != 1:
        raise MeasurementError(f"lna_core must instance input_stage once, found {len(instances)}")
    text, count = re.subn(r"(?im)^\.include\s+input_stage\.spice\s*$", f".include {stage}", text)
    if count != 1:
        raise MeasurementError("ip/lna_core.spice must include input_stage.spice once")
    core = run / "lna_core.spice"
    core.write_text(re.sub(r"(?m)^\.include\s+(?!/)(\S+)",
                           lambda match: f".include {(ip / match.group(1)).resolve()}", text))

    # take the drawn coils and the other blocks
    cells = subcircuits(netlist)
    text = (ip / "lna.spice").read_text()
    outside, others, comparators, nodes = detection_wiring(text)
    includes, drawn = [], []
    for line in outside:
        match = re.fullmatch(r"(?i)\.include\s+(\S+)", line)
        if not match:
            raise MeasurementError(f"ip/lna.spice holds {line!r} outside lna, the bench follows only includes")
        path = (ip / match.group(1)).resolve()
        if path.stem.lower() == "lna_core":
            includes.append(f".include {core}")
        elif path.stem.lower() in cells:
            drawn.append(path.stem.lower())
        else:
            includes.append(f".include {path}")
    if drawn:
        coils = run / "drawn_cells.spice"
        coils.write_text(netlist_cells(netlist, drawn))
        includes.append(f".include {coils}")

    # write both copies
    paths = {}
    for name, lines in (("amplifier", others + comparators), ("amplifier_static", others)):
        path = run / f"{name}.spice"
        path.write_text("\n".join(["* LNA with its input stage stood in", *includes, "",
                                   f".subckt lna {' '.join(PORTS)}", *lines, ".ends lna", ""]))
        paths[name] = path
    return paths, nodes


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


def static_level(name, levels, difference):
    """Level at which a detector's output less the reference rises through zero.

    The difference must start below zero and end above it, and the first
    rising crossing is interpolated in dB. Returns the level and the index
    of the stair below it.
    """
    levels = np.asarray(levels, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if difference.shape != levels.shape or levels.size < 2:
        raise MeasurementError(f"{name}: {difference.size} stairs for {levels.size} levels")
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(levels))) or np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"{name}: the stairs must be finite and rise")
    if difference[0] >= 0 or difference[-1] <= 0:
        raise MeasurementError(
            f"the {name} detector reads {difference[0] * 1e3:+.2f} mV at {levels[0]:.1f} dB and "
            f"{difference[-1] * 1e3:+.2f} mV at {levels[-1]:.1f} dB against the reference: "
            f"no crossing inside the stairs")
    index = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0][0]
    fraction = -difference[index] / (difference[index + 1] - difference[index])
    return levels[index] + fraction * (levels[index + 1] - levels[index]), index


def ramp_up(attack):
    """PWL points of the rising ramp, its slow window and its top.

    The envelope rises slowly about the attack level and holds ABOVE dB over
    it for TOP clock periods.
    """
    points = [(0.0, attack - WINDOW - BELOW), (SETTLE, attack - WINDOW - BELOW)]

    def go(level, rate):
        time, start = points[-1]
        points.append((time + abs(level - start) / rate * 1e-6, level))
        return points[-1][0]

    go(attack - WINDOW, FAST)
    window = (points[-1][0], go(attack + WINDOW, SLOW))
    top = (go(attack + ABOVE, FAST), points[-1][0] + TOP / CLOCK)
    points.append((top[1], attack + ABOVE))
    return points, window, top


def ramp_down(release, top_level):
    """PWL points of the falling ramp, its top and its slow window.

    The envelope starts at `top_level` for TOP_DOWN clock periods, falls fast to
    WINDOW dB over the release level, slowly to WINDOW dB under it, and holds
    there for two periods.
    """
    if top_level < release + WINDOW + 1.0:
        raise MeasurementError(f"the top {top_level:.2f} dB lies too close to the release level {release:.2f} dB")
    top = (0.0, TOP_DOWN / CLOCK)
    points = [(0.0, top_level), (top[1], top_level)]

    def go(level, rate):
        time, start = points[-1]
        points.append((time + abs(level - start) / rate * 1e-6, level))
        return points[-1][0]

    go(release + WINDOW, FAST)
    window = (points[-1][0], go(release - WINDOW, SLOW))
    points.append((window[1] + 2 / CLOCK, release - WINDOW))
    return points, top, window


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


def tone_emf(dbm):
    """Peak EMF behind 50 ohm of a tone of `dbm` available power."""
    if not math.isfinite(dbm):
        raise MeasurementError(f"tone level {dbm!r} dBm must be finite")
    return math.sqrt(8 * SOURCE * 10 ** ((dbm - 30) / 10))


def ripple_mismatch(standin, amplifier):
    """Relative difference of two complex ripple ratios, refused past RIPPLE_AGREEMENT."""
    if not (abs(amplifier) > 0 and math.isfinite(abs(standin)) and math.isfinite(abs(amplifier))):
        raise MeasurementError(f"ripple ratios {standin!r} and {amplifier!r} must be finite and non-zero")
    return abs(standin - amplifier) / abs(amplifier)


def closed_loop_figures(time, clock, over, gain_low, vdd, tone_start):
    """OVER samples at the rising clock edges from the tone's start, and whether GAIN_LOW rose."""
    time, clock = transient.waveform(time, clock)
    if time[-1] < tone_start + TONE_SETTLED:
        raise MeasurementError(f"the run ends {(time[-1] - tone_start) * 1e9:.1f} ns after the tone's start, "
                               f"the detector needs {TONE_SETTLED * 1e9:.0f} ns")
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < 2 or abs(np.median(np.diff(edges)) * CLOCK - 1) > 1e-3:
        raise MeasurementError(f"{edges.size} rising clock edges, not a {CLOCK / 1e6} MHz clock")
    edges = edges[edges >= tone_start]
    levels = logic_levels(time, over, edges, vdd, "OVER")
    _, gain_low = transient.waveform(time, gain_low)
    return int(levels.sum()), int(gain_low.max() > vdd / 2), edges, levels


def transfers(run, common):
    """Tank amplitude per volt available, supply current and VDD ripple per tank volt, both states."""
    result = {}
    for state, gain_low in (("high", "0"), ("low", "{vdd}")):
        log = simulate(run, f"ac_{state}", fill("ac.sp", {**common, "GAIN_LOW": gain_low}))
        figures = read_figures(log, ["tank_per_volt", "supply_ma", "ripple_real", "ripple_imag"])
        result[state] = {"transfer": figures["tank_per_volt"], "supply_ma": figures["supply_ma"],
                         "ripple": complex(figures["ripple_real"], figures["ripple_imag"])}
        report(f"{state} gain: the tank swings {figures['tank_per_volt']:.3f} V per volt available, "
               f"VDD {abs(result[state]['ripple']):.4f} V per tank volt, supply {figures['supply_ma']:.3f} mA")
    return result


def gate_bias(gate, supply, target):
    """Gate voltage at which the supply current has risen by `target` over its value at 0 V.

    gate and supply are a DC sweep from 0 V. The rise must cross the target
    once, going up, and is interpolated linearly.
    """
    gate = np.asarray(gate, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if gate.shape != supply.shape or gate.size < 3 or gate[0] != 0:
        raise MeasurementError(f"the gate sweep must start at 0 V and hold matching points ({gate.size}, {supply.size})")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(supply))) or np.any(np.diff(gate) <= 0):
        raise MeasurementError("the gate sweep must be finite and rise")
    rise = supply - supply[0]
    above = rise >= target
    if not above[-1] or above[0]:
        raise MeasurementError(f"the supply current rises by {rise[-1] * 1e3:.3f} mA over the gate sweep, "
                               f"not through {target * 1e3:.3f} mA")
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size != 1:
        raise MeasurementError(f"the supply current crosses {target * 1e3:.3f} mA {index.size} times over the gate sweep")
    index = index[0]
    return gate[index] + (target - rise[index]) / (rise[index + 1] - rise[index]) * (gate[index + 1] - gate[index])


def environment(run, common, amplifier):
    """Gate bias of the stand-in, and its tank transfer and VDD ripple in both states.

    The cascode's DC current is the amplifier's supply current less that of
    the stand-in with M1 off, and the gate bias is set to give it.
    """
    simulate(run, "bias", fill("bias.sp", {**common, "TOP": f"{GATE_SWEEP[0]:g}", "STEP": f"{GATE_SWEEP[1]:g}"}))
    data = read_wrdata(run / "bias.txt", ["supply"])
    cascode = amplifier["high"]["supply_ma"] * 1e-3 - data["supply"][0]
    if not CASCODE_RANGE[0] <= cascode * 1e3 <= CASCODE_RANGE[1]:
        raise MeasurementError(f"the cascode's DC current reads {cascode * 1e3:.3f} mA "
                               f"(amplifier {amplifier['high']['supply_ma']:.3f} mA "
                               f"less {data['supply'][0] * 1e3:.3f} mA)")
    gate = gate_bias(data["scale"], data["supply"], cascode)
    report(f"cascode current {cascode * 1e3:.4f} mA: the amplifier draws {amplifier['high']['supply_ma']:.4f} mA, "
           f"the rest {data['supply'][0] * 1e3:.4f} mA; M1's gate at {gate:.4f} V")

    result = {"cascode_ma": cascode * 1e3, "gate": gate}
    for state, gain_low in (("high", "0"), ("low", "{vdd}")):
        log = simulate(run, f"environment_{state}", fill("environment.sp", {
            **common, "GATE": f"{gate:.6f}", "GAIN_LOW": gain_low}))
        figures = read_figures(log, ["supply_ma", "m1_ma", "tank_per_gate", "ripple_real", "ripple_imag"])

        # check M1's own current
        # The rest of the stand-in can settle to another operating point at
        # the same gate bias: in one mismatch sample at tt the supply read
        # 60 uA over the DC sweep's at the same gate, while M1 carried the
        # cascode current within 0.01%. So M1's current is held, and the
        # supply is only reported.
        drawn = figures["m1_ma"] * 1e-3
        if abs(drawn - cascode) > CASCODE_AGREEMENT * cascode:
            raise MeasurementError(f"the stand-in's M1 carries {drawn * 1e3:.4f} mA in the {state} state, "
                                   f"against {cascode * 1e3:.4f} mA")
        supply_error = figures["supply_ma"] - amplifier[state]["supply_ma"]
        report(f"{state} gain: M1 carries {drawn * 1e3:.4f} mA; the stand-in draws {figures['supply_ma']:.4f} mA, "
               f"the amplifier {amplifier[state]['supply_ma']:.4f} mA")
        ripple = complex(figures["ripple_real"], figures["ripple_imag"])
        error = ripple_mismatch(ripple, amplifier[state]["ripple"])
        report(f"{state} gain: tank {figures['tank_per_gate']:.3f} V per gate volt, VDD {abs(ripple):.4f} V per "
               f"tank volt at {math.degrees(math.atan2(ripple.imag, ripple.real)):.1f} deg, the amplifier "
               f"{abs(amplifier[state]['ripple']):.4f} at "
               f"{math.degrees(math.atan2(amplifier[state]['ripple'].imag, amplifier[state]['ripple'].real)):.1f} deg")
        if error > RIPPLE_AGREEMENT:
            raise MeasurementError(f"the stand-in's VDD ripple differs from the amplifier's by {error:.1%} "
                                   f"in the {state} state (at most {RIPPLE_AGREEMENT:.0%})")
        result[state] = {"tank_per_gate": figures["tank_per_gate"], "ripple": ripple,
                         "supply_error_ma": supply_error}
    return result


# each level's detector state and GAIN_LOW
STATES = {"attack": ("high", "0"), "release": ("low", "{vdd}")}


def static_run(run, common, nodes, tank_per_gate, names=("attack", "release")):
    """Levels at which each detector meets the reference, from a staircase in each state.

    Returns for the attack (high state) and the release (low state) the
    level of the RF on M1's gate in dB of 1 V and the tank's in dBV.
    """
    decks, levels = {}, {}
    for name in names:
        state, gain_low = STATES[name]
        levels[name] = STAIRS - 20 * math.log10(tank_per_gate[state])
        points = stair_envelope(levels[name], STAIR)
        vectors = ["v(xdut.tank)", *(f"v(xdut.{node.lower()})" for node in nodes[name])]
        decks[f"stairs_{state}"] = fill("stairs.sp", {
            **common, "AMPLIFIER": common["STATIC"], "GAIN_LOW": gain_low, "NAME": f"stairs_{state}",
            "ENVELOPE": pwl(points), "STOP": f"{points[-1][0]:.6e}", "VECTORS": " ".join(vectors),
            "STEP_DB": f"{STAIRS[1] - STAIRS[0]:g}"})
    simulate_pair(run, decks)

    result = {}
    read = READ_CYCLES / FREQUENCY
    for name in names:
        state = STATES[name][0]
        plus, minus = (f"v(xdut.{node.lower()})" for node in nodes[name])
        data = read_wrdata(run / f"stairs_{state}.txt", ["v(xdut.tank)", plus, minus])
        time = data["scale"]

        # read each stair's end
        tank, difference, drift = [], [], []
        for index in range(STAIRS.size):
            stop = (index + 1) * STAIR
            tank.append(20 * math.log10(transient.amplitude(time, data["v(xdut.tank)"], FREQUENCY, stop - read, stop)))
            late = transient.mean(time, data[plus] - data[minus], stop - read, stop)
            early = transient.mean(time, data[plus] - data[minus], stop - 2 * read, stop - read)
            difference.append(late)
            drift.append(late - early)
        level, index = static_level(name, levels[name], difference)

        # check the stairs beside the crossing
        for stair in (index, index + 1):
            if abs(drift[stair]) > STAIR_SETTLED:
                raise MeasurementError(
                    f"the {name} detector still moves {drift[stair] * 1e3:.2f} mV over the "
                    f"last {READ_CYCLES} cycles of the stair at {STAIRS[stair]:.1f} dBV")
        fraction = (level - levels[name][index]) / (levels[name][index + 1] - levels[name][index])
        result[name] = (level, tank[index] + fraction * (tank[index + 1] - tank[index]))
        report(f"static {name} level {level:.2f} dBV at the gate in the {state} state, tank {result[name][1]:.2f} dBV")
    return result


def ramp_run(run, common, levels, vdd):
    """Tank amplitudes at the first OVER going up and, with a release level, the first UNDER going down."""
    up, up_window, up_top = ramp_up(levels["attack"][0])
    report(f"ramp: slow up {up_window[0] * 1e9:.0f} to {up_window[1] * 1e9:.0f} ns in the high state")
    decks = {"ramp_high": fill("ramp.sp", {**common, "GAIN_LOW": "0", "NAME": "ramp_high",
                                           "ENVELOPE": pwl(up), "STOP": f"{up[-1][0]:.6e}"})}
    ramps = [("attack", "ramp_high", "over", up_top, up_window)]
    if "release" in levels:
        down, down_top, down_window = ramp_down(levels["release"][0],
                                                max(levels["attack"][0], levels["release"][0]) + ABOVE)
        report(f"ramp: slow down {down_window[0] * 1e9:.0f} to {down_window[1] * 1e9:.0f} ns in the low state")
        decks["ramp_low"] = fill("ramp.sp", {**common, "GAIN_LOW": "{vdd}", "NAME": "ramp_low",
                                             "ENVELOPE": pwl(down), "STOP": f"{down[-1][0]:.6e}"})
        ramps.append(("release", "ramp_low", "under", down_top, down_window))
    simulate_pair(run, decks)

    result = {}
    for name, deck, signal, top, window in ramps:
        data = read_wrdata(run / f"{deck}.txt", ["v(xdut.tank)", "v(clk)", "v(over)", "v(under)"])
        time = data["scale"]
        report(f"{deck}: read {time.size} time points up to {time[-1] * 1e9:.1f} ns")
        edges = rising_edges(time, data["v(clk)"], vdd / 2)
        edges = edges[(edges > EDGE_CYCLES / 2 / FREQUENCY) & (edges + EDGE_CYCLES / 2 / FREQUENCY < time[-1])]
        levels_at = logic_levels(time, data[f"v({signal})"], edges, vdd, signal.upper())

        # check the top
        # The detector lags the fast part, so only the second half of the top is read.
        settled = (top[0] + top[1]) / 2
        held = np.nonzero((edges >= settled) & (edges <= top[1]))[0]
        expected = name == "attack"
        if held.size == 0 or np.any(levels_at[held] != expected):
            raise MeasurementError(f"{signal.upper()} must be {'high' if expected else 'low'} at the top of "
                                   f"the ramp, {settled * 1e9:.0f} to {top[1] * 1e9:.0f} ns")
        report(f"{deck}: {signal.upper()} {'high' if expected else 'low'} at {held.size} edges of the top")

        # pick the first assertion
        start = SETTLE if expected else settled
        index = first_assertion(edges, levels_at, window, start, signal.upper())
        level = amplitude_at(time, data["v(xdut.tank)"], edges[index])
        before = amplitude_at(time, data["v(xdut.tank)"], edges[index - 1])
        result[name] = (level, abs(20 * math.log10(level / before)))
        report(f"{name}: tank {level * 1e3:.2f} mV at {edges[index] * 1e9:.1f} ns, "
               f"{result[name][1]:.3f} dB from the edge before")
    return result


def closed_loop(run, common, attack_dbm, vdd):
    """OVER samples and GAIN_LOW with a tone UNDER_ATTACK_DB under the attack, controller acting."""
    dbm = attack_dbm - UNDER_ATTACK_DB
    log = simulate(run, "closed_loop", fill("closed_loop.sp", {
        **common, "CONTROLLER": controller_copy(run), "DBM": f"{dbm:.2f}", "EMF": f"{tone_emf(dbm):.6g}",
        "TONE_START": f"{TONE_START:.6g}", "STOP": f"{TONE_START + TONE_LENGTH:.6g}"}))
    check_cosim(log)
    data = read_wrdata(run / "closed_loop.txt", ["v(xdut.tank)", "v(clk)", "v(over)", "v(gain_low)"])
    time = data["scale"]
    samples, gain_low, edges, levels = closed_loop_figures(
        time, data["v(clk)"], data["v(over)"], data["v(gain_low)"], vdd, TONE_START)
    report(f"closed loop at {dbm:.2f} dBm: OVER at the edges from {edges[0] * 1e9:.1f} ns: "
           f"{''.join(str(int(level)) for level in levels)}, GAIN_LOW {'rose' if gain_low else 'stayed low'}")
    tank = transient.amplitude(time, data["v(xdut.tank)"], FREQUENCY, time[-1] - 64 / FREQUENCY, time[-1])
    return {"closed_loop_dbm": dbm, "closed_loop_tank_mv": tank * 1e3,
            "closed_loop_over_samples": samples, "closed_loop_gain_low": gain_low}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--closed-loop", action="store_true",
                        help="find the attack alone, then run the whole amplifier with a tone under it")
    arguments = parser.parse_args(argv)

    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    sample = os.environ.get("SIGNOFF_SEED")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    package = ROOT / "benches" / "package.spice"
    report(f"corner {corner}, {vdd} V, {'mismatch seed ' + sample if sample else 'nominal'}, folder {run}")

    # refuse a closed loop on a mismatch sample
    # Its whole amplifier orders the devices otherwise than the stand-in, so
    # it would not draw the same mismatch.
    if arguments.closed_loop and sample:
        raise MeasurementError("the closed loop runs on nominal corners only")

    # tank transfer of the amplifier in both states
    text = Path(netlist).read_text()
    whole = {"HEADER": header, "NETLIST": netlist, "PACKAGE": package,
             "LNA": amplifier_wrapper(run, subcircuits(text))}
    amplifier = transfers(run, whole)

    # environment of the detection
    copies, nodes = stand_in(run, text)
    common = {"HEADER": header, "PACKAGE": package, "AMPLIFIER": copies["amplifier"],
              "STATIC": copies["amplifier_static"]}
    place = environment(run, common, amplifier)
    common["GATE"] = f"{place['gate']:.6f}"

    # static and ramped levels
    names = ("attack",) if arguments.closed_loop else ("attack", "release")
    levels = static_run(run, common, nodes, {state: place[state]["tank_per_gate"] for state in ("high", "low")},
                        names)
    ramp = ramp_run(run, common, levels, vdd)

    # refer both to the input
    attack_dbm = input_dbm(ramp["attack"][0], amplifier["high"]["transfer"])
    figures = {
        "tank_high_per_volt": amplifier["high"]["transfer"],
        "tank_low_per_volt": amplifier["low"]["transfer"],
        "tank_step_db": 20 * math.log10(amplifier["high"]["transfer"] / amplifier["low"]["transfer"]),
        "cascode_ma": place["cascode_ma"],
        "gate_bias_v": place["gate"],
        "tank_high_per_gate": place["high"]["tank_per_gate"],
        "tank_low_per_gate": place["low"]["tank_per_gate"],
    }
    for state in ("high", "low"):
        figures[f"vdd_ripple_{state}"] = abs(amplifier[state]["ripple"])
        figures[f"vdd_ripple_{state}_error"] = ripple_mismatch(place[state]["ripple"], amplifier[state]["ripple"])
        figures[f"standin_supply_{state}_error_ma"] = place[state]["supply_error_ma"]
    for name in names:
        figures[f"static_{name}_tank_mv"] = 1e3 * 10 ** (levels[name][1] / 20)
        figures[f"{name}_tank_mv"] = ramp[name][0] * 1e3
    figures["attack_past_static_db"] = 20 * math.log10(ramp["attack"][0]) - levels["attack"][1]
    figures["attack_dbm"] = attack_dbm
    if arguments.closed_loop:
        figures.update(closed_loop(run, whole, attack_dbm, vdd))
    else:
        release_dbm = input_dbm(ramp["release"][0], amplifier["low"]["transfer"])
        figures["release_past_static_db"] = levels["release"][1] - 20 * math.log10(ramp["release"][0])
        figures["edge_step_db"] = max(ramp["attack"][1], ramp["release"][1])
        figures["release_dbm"] = release_dbm
        figures["hysteresis_db"] = attack_dbm - release_dbm

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")

if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)

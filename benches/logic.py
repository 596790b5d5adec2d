"""Controller benches in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kabel import MeasurementError

RTL = ROOT / "rtl" / "gain_control.sv"
SEED = 1

# sources, top module, summary figure and clock limit of each bench
BENCHES = {
    "controller": (["level_model.sv", "gain_control_tb.sv"], "gain_control_tb", "failures", 500000),
    "reset": (["reset_tb.sv"], "reset_tb", "unknown_outputs", 20000),
}


def cell_models(run):
    """The kit's cell models, with a copy that Icarus compiles.

    Icarus 13 refuses an edge-sensitive path under ifnone ("sorry"), which the
    kit's models use in 68 places. The copy drops the ifnone keyword, so those paths become
    unconditional with the same zero delays, and the logic is untouched.
    """
    if "PDK_ROOT" not in os.environ:
        raise MeasurementError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = folder / "sg13g2_stdcell.v"
    primitives = folder / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    text, count = re.subn(r"^(\s*)ifnone\s*$", r"\1", cells.read_text(), flags=re.MULTILINE)
    print(f"logic: {count} ifnone lines dropped from the cell models", file=sys.stderr)
    copy = run / "sg13g2_stdcell.v"
    copy.write_text(text)
    return [copy, primitives]


def compile_bench(run, name, design):
    """Compile the bench around the design with iverilog."""
    sources, top, _, _ = BENCHES[name]
    image = run / f"{name}.vvp"
    log = run / f"{name}_compile.log"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in design] \
        + [str(ROOT / "benches" / "logic" / source) for source in sources]
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"logic: {version[0] if version else 'iverilog -V printed nothing'}", file=sys.stderr)
    print(f"logic: compiling {name} into {image}", file=sys.stderr)
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(log.read_text(errors="replace")[-3000:])
        raise MeasurementError(f"iverilog exited with {result.returncode}, see {log}")
    return image


def run_bench(run, name, image):
    """Run the compiled bench, echo its lines to stderr, and return them."""
    _, _, _, limit = BENCHES[name]
    log = run / f"{name}.log"
    command = ["vvp", "-n", str(image), f"+seed={SEED}", f"+max_cycles={limit}"]
    print(f"logic: running {name} with seed {SEED} and a limit of {limit} clocks", file=sys.stderr)
    lines = []
    with log.open("w") as stream:
        process = subprocess.Popen(command, cwd=run, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
        for line in process.stdout:
            stream.write(line)
            sys.stderr.write(f"{name}: {line}")
            lines.append(line.rstrip("\n"))
        status = process.wait()
    if status != 0:
        raise MeasurementError(f"vvp exited with {status}, see {log}")
    return lines


def summary(name, lines):
    """The bench's summary figure, checked against its own FAIL lines."""
    _, _, figure, _ = BENCHES[name]
    found = [line for line in lines if line.startswith(figure)]
    if not found:
        raise MeasurementError(f"{name}: no '{figure} = N' line; the run stopped early")
    if len(found) > 1:
        raise MeasurementError(f"{name}: {len(found)} lines start with {figure}")
    match = re.fullmatch(rf"{figure} = (\d+)", found[0])
    if not match:
        raise MeasurementError(f"{name}: garbled summary line {found[0]!r}")
    value = int(match.group(1))

    # Each failure prints one FAIL line, so a count that disagrees with them
    # means the bench itself went wrong.
    reported = sum(1 for line in lines if line.startswith("FAIL"))
    if reported != value:
        raise MeasurementError(f"{name}: {figure} = {value} but {reported} FAIL lines")
    return figure, value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--netlist", type=Path, help="run on this gate netlist instead of the RTL")
    arguments = parser.parse_args()

    if "SIGNOFF_DIR" not in os.environ:
        raise MeasurementError("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    run.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")

    # pick the design
    if arguments.netlist is None:
        design = [RTL]
    else:
        netlist = arguments.netlist.resolve()
        if not netlist.is_file():
            raise MeasurementError(f"{netlist}: no such file; run make synth")
        design = [netlist] + cell_models(run)
    print(f"logic: design {' '.join(path.name for path in design)}", file=sys.stderr)

    image = compile_bench(run, arguments.bench, design)
    lines = run_bench(run, arguments.bench, image)
    figure, value = summary(arguments.bench, lines)
    print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

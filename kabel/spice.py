"""Strict readers for ngspice output."""

import re
from pathlib import Path

import numpy as np

from kabel import MeasurementError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FIGURE = re.compile(r"\s*([^\s=]+)\s*=\s*(\S*)(.*)")
# ngspice carries on when d_cosim can't load its image, with no logic running
# and its outputs at the bridge's undefined level.
COSIM_FAILURES = [
    re.compile(r"unable to open input file", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
]
FAILURES = [
    re.compile(r"^\s*(?:fatal\s+)?error\b(?!\s*=)", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(?:ure)?\s.*\bfailed!", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    *COSIM_FAILURES,
]


def read_rows(path):
    """Text of a table file whose writer ends every row with a newline.

    A file that is missing, empty or cut mid-row is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise MeasurementError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: ends mid-row, the file is truncated")
    return text


def number_rows(path, rows, width):
    """Rows of fields, from the file's second line, as lists of floats of the header's width."""
    table = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {width}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}:{number}: {field!r} is not a number")
        table.append([float(field) for field in fields])
    if not table:
        raise MeasurementError(f"{path}: header but no data")
    return table


def read_wrdata(path, names, points=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, imaginary).
    Returns the scale as "scale" and each named vector as a numpy array.
    """
    text = read_rows(path)
    lines = [line.split() for line in text.splitlines() if line.strip()]

    # header
    header = lines[0]
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns.setdefault(name, []).append(index)
    for name in names:
        if name not in columns:
            raise MeasurementError(f"{path}: vector {name} missing (has {', '.join(columns)})")
        if len(columns[name]) > 2:
            raise MeasurementError(f"{path}: vector {name} appears {len(columns[name])} times")

    # rows
    rows = number_rows(path, lines[1:], len(header))
    if points is not None and len(rows) != points:
        raise MeasurementError(f"{path}: {len(rows)} rows, expected {points}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")

    # vectors
    data = {"scale": table[:, 0]}
    for name in names:
        found = columns[name]
        if len(found) == 2:
            data[name] = table[:, found[0]] + 1j * table[:, found[1]]
        else:
            data[name] = table[:, found[0]]
    return data


def log_lines(path, patterns, tool):
    """Lines of a tool's log, after refusing a log with a line that any pattern matches."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    failures = [f"{path}:{number}: {line.strip()}"
                for number, line in enumerate(lines, start=1)
                if any(pattern.search(line) for pattern in patterns)]
    if failures:
        raise MeasurementError(f"{tool} reported a failure:\n" + "\n".join(failures[:10]))
    return lines


def check_cosim(path):
    """Refuse an ngspice log in which the co-simulated logic did not load."""
    log_lines(path, COSIM_FAILURES, "ngspice's co-simulation")


def read_figures(path, names):
    """Read "name = value" figures from an ngspice log (meas, echo and print lines).

    Raises if the log shows a failed meas, an error line or an aborted analysis,
    or if a requested name is missing or not a real number. Names are matched
    without regard to case, and the last line for a name counts.
    """
    path = Path(path)

    # A failed meas keeps the value of an earlier meas of the same name, so the
    # log is searched for failures before any value is trusted.
    lines = log_lines(path, FAILURES, "ngspice")

    # collect the last line of every name
    found = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE.fullmatch(line)
        if match:
            found[match.group(1).lower()] = (number, match)

    # check the requested names
    figures = {}
    for name in names:
        if name.lower() not in found:
            raise MeasurementError(f"{path}: figure {name} missing")
        number, match = found[name.lower()]
        value, rest = match.group(2), match.group(3).strip()
        if not NUMBER.fullmatch(value) or (rest and not rest.startswith("at=")):
            raise MeasurementError(
                f"{path}:{number}: {name} is not a real number: {match.group(0).strip()}")
        figures[name] = float(value)
    return figures

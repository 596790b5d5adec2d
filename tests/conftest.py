"""Shared ngspice runner for the tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
TIMEOUT = 60


@pytest.fixture
def ngspice(tmp_path):
    """Return a function that runs a case deck in its own folder under tmp_path.

    The function takes the deck name in tests/cases and an optional .temp value,
    and returns the run folder. The log (stdout and stderr) is ngspice.log there.
    """
    def run(case, temp=None):
        executable = shutil.which("ngspice")
        if executable is None:
            pytest.fail("ngspice is not on PATH")

        # write the deck copy
        text = (CASES / case).read_text()
        label = Path(case).stem
        if temp is not None:
            text, count = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temp}", text)
            assert count == 1, f"{case} must hold exactly one .temp line"
            label += f"_{temp}"
        folder = tmp_path / label
        folder.mkdir()
        deck = folder / "deck.sp"
        deck.write_text(text)

        # run ngspice
        print(f"running {case}" + ("" if temp is None else f" at {temp} C"))
        log = folder / "ngspice.log"
        try:
            with log.open("w") as stream:
                result = subprocess.run([executable, "-b", deck.name], cwd=folder,
                                        stdout=stream, stderr=subprocess.STDOUT,
                                        timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            pytest.fail(f"ngspice on {case} took longer than {TIMEOUT} s")
        if result.returncode != 0:
            tail = "\n".join(log.read_text().splitlines()[-20:])
            pytest.fail(f"ngspice on {case} exited with {result.returncode}:\n{tail}")
        return folder

    return run


@pytest.fixture
def post_script():
    """Return a function that runs a bench's post script on a run folder.

    The function takes the script's path and the folder, and returns the exit
    code and the printed figures by name.
    """
    def run(script, folder):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                           SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
        result = subprocess.run([sys.executable, str(script)], cwd=Path(__file__).parent.parent,
                                env=environment, capture_output=True, text=True, timeout=60)
        print(result.stderr.strip())
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return result.returncode, figures

    return run

"""Amplifier copies for reference runs."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from kabel import MeasurementError
import variant


def test_bare_amplifier_drops_the_gain_step_blocks(tmp_path):
    path = variant.bare_amplifier(tmp_path, {"lna_core", "ld_coil", "ls_coil"})
    text = path.read_text()
    print(text)
    instances = {line.split()[-1].lower() for line in text.splitlines() if line[:1].upper() == "X"}
    assert instances == {"lna_core", "ls_coil", "ld_coil"}
    assert not re.search(r"(?im)^\.include\s+\S*(gain_switch|driver|detector|comparator)\.spice", text)
    assert re.search(r"(?im)^\.subckt lna RFIN RFOUT", text)


def test_bare_amplifier_refuses_a_missing_block(tmp_path, monkeypatch):
    source = variant.ROOT / "ip" / "lna.spice"
    copy = tmp_path / "ip" / "lna.spice"
    copy.parent.mkdir()
    copy.write_text(re.sub(r"(?m)^Xswitch .*\n", "", source.read_text()))
    monkeypatch.setattr(variant, "ROOT", tmp_path)
    for name in ("lna_core", "ld_coil", "ls_coil", "gain_switch", "driver", "detector", "comparator"):
        (tmp_path / "ip" / f"{name}.spice").write_text(f"* {name}\n")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasurementError, match="gain-step blocks") as error:
        variant.bare_amplifier(run, {"lna_core", "ld_coil", "ls_coil"})
    print(error.value)

"""Interpolator walk step cap tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pi_walk.tcl"


def write_deck(tmp_path, mode, cap):
    """The .tran line of a walk deck written with the cap override set to cap, or unset."""
    env = {k: v for k, v in os.environ.items() if k != "PI_WALK_STEP_CAP_PS"}
    if cap is not None:
        env["PI_WALK_STEP_CAP_PS"] = cap
    deck = tmp_path / "walk.sp"
    script = (f"set argv0 none; source {{{SCRIPT}}}\n"
              f"if {{[catch {{write_deck {{{deck}}} {mode} header.spice cells.spice {{{ROOT}}}}} message]}} "
              f"{{ puts stderr $message; exit 1 }}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, env=env)
    lines = [line for line in deck.read_text().splitlines() if line.startswith(".tran")] if deck.exists() else []
    return result.returncode, lines, result.stderr


@pytest.mark.parametrize("mode", ["inl", "shift"])
@pytest.mark.parametrize("cap, expected", [(None, "20p"), ("40", "40p"), ("62.5", "62.5p")])
def test_step_cap_reaches_the_deck(tmp_path, mode, cap, expected):
    print(f"{mode} walk deck with the step cap override {cap}")
    code, lines, error = write_deck(tmp_path, mode, cap)
    assert code == 0, error
    assert len(lines) == 1
    assert re.fullmatch(rf"\.tran 20p [0-9.]+n 0 {re.escape(expected)} uic", lines[0]), lines[0]


@pytest.mark.parametrize("cap", ["", "forty", "40p", "0", "-20"])
def test_bad_step_cap_fails(tmp_path, cap):
    print(f"walk deck with the step cap override '{cap}'")
    code, lines, error = write_deck(tmp_path, "inl", cap)
    assert code != 0
    assert "step cap" in error
    assert not lines

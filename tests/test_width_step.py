"""The width-step probe (benches/width_step.py): its reading of Magic's flags, and the finding it prints."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import width_step  # noqa: E402


def test_flags_count_each_rules_boxes() -> None:
    line = ("DRCRESULT {poly spacing to Diffusion < 0.075um (poly.4)} {{200 164 203 206}} "
            "{N-diff distance to P-tap must be < 15.0um (LU.2)} {{40 80 123 206} {153 164 203 206}}")
    assert width_step.flags(line) == {"poly.4": 1, "LU.2": 2}
    assert width_step.flags("DRCRESULT ") == {}


@pytest.mark.parametrize("line", ("DRC {x (poly.4)} {{1 2 3 4}}", "DRCRESULT {x (poly.4)} {{1 2 3 4}} junk",
                                  "DRCRESULT {no rule here} {{1 2 3 4}}"))
def test_flags_of_a_garbled_line_fail(line: str) -> None:
    with pytest.raises(SystemExit, match="width_step"):
        width_step.flags(line)


def test_probe_flags_a_step_at_one_column_and_none_at_a_column_and_a_half() -> None:
    run = subprocess.run([sys.executable, "benches/width_step.py"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert run.stdout.splitlines() == ["pitch_um = 0.46  step_um = 0.25  poly.4 = 1  poly.7 = 0",
                                       "pitch_um = 0.46  step_um = 0.155  poly.4 = 0  poly.7 = 1",
                                       "pitch_um = 0.69  step_um = 0.25  poly.4 = 0  poly.7 = 0"]

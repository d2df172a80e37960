"""Tests of the test summary: it reads what make test wrote, and fails on a missing or garbled part."""
from __future__ import annotations

from pathlib import Path

import pytest

from ignel import summary

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/leaves.toml"
PENDING = "# open items\n\nignel:slice  architecture, section 6: not built\n# a comment\nignel:macro  not built\n"


def written(tmp_path: Path, pytest_text: str = "....\n448 passed in 60.24s (0:01:00)\n",
            signoff_text: str = "drc  PASS\nSIGNOFF PASS\n", pending: str = PENDING) -> tuple[Path, Path]:
    """A build/test folder and a pending list as make test leaves them."""
    out = tmp_path / "test"
    out.mkdir()
    if pytest_text is not None:
        (out / "pytest.txt").write_text(pytest_text)
    if signoff_text is not None:
        (out / "leaves.signoff.txt").write_text(signoff_text)
    rows = tmp_path / "pending"
    if pending is not None:
        rows.write_text(pending)
    return out, rows


def test_summary_lines(tmp_path: Path) -> None:
    out, rows = written(tmp_path)
    assert summary.summary(out, [CONFIG], rows) == [
        "pytest: 448 passed", f"signoff {CONFIG}: SIGNOFF PASS", f"{rows}: 2 open items"]


def test_open_verdict_and_warnings_are_read(tmp_path: Path) -> None:
    out, rows = written(tmp_path, "12 passed, 1 warning in 3.10s\n", "SIGNOFF OPEN\n\n")
    assert summary.summary(out, [CONFIG], rows)[:2] == ["pytest: 12 passed", f"signoff {CONFIG}: SIGNOFF OPEN"]


def test_main_prints_the_summary(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    out, rows = written(tmp_path)
    assert summary.main([str(out), CONFIG, "--pending", str(rows)]) == 0
    assert capsys.readouterr().out.splitlines()[:2] == ["== summary", "pytest: 448 passed"]


@pytest.mark.parametrize("parts, says", [
    ({"pytest_text": None}, "pytest.txt: missing"),
    ({"pytest_text": ""}, "empty"),
    ({"pytest_text": "1 failed, 447 passed in 60.00s\n"}, "not 'N passed"),
    ({"pytest_text": "447 passed, 1 skipped in 60.00s\n"}, "not 'N passed"),
    ({"pytest_text": "Interrupted: 1 error during collection\n"}, "not 'N passed"),
    ({"signoff_text": None}, "leaves.signoff.txt: missing"),
    ({"signoff_text": "SIGNOFF FAIL\n"}, "SIGNOFF FAIL"),
    ({"signoff_text": "SIGNOFF PARTIAL\n"}, "SIGNOFF PARTIAL"),
    ({"signoff_text": "SIGNOFF PASS\nTraceback (most recent call last):\n"}, "no signoff verdict"),
    ({"pending": None}, "pending: missing"),
    ({"pending": "ignel:slice not built\n"}, "pending:1: not 'KEY  reason'"),
])
def test_a_missing_or_garbled_part_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str], parts: dict, says: str) -> None:
    out, rows = written(tmp_path, **parts)
    with pytest.raises(summary.SummaryError, match=says):
        summary.summary(out, [CONFIG], rows)
    assert summary.main([str(out), CONFIG, "--pending", str(rows)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and says.split(":")[-1].strip() in captured.err


def test_an_empty_pending_list_counts_zero_items(tmp_path: Path) -> None:
    out, rows = written(tmp_path, pending="# nothing open\n\n")
    assert summary.summary(out, [CONFIG], rows)[-1] == f"{rows}: 0 open items"


def test_no_configuration_fails(tmp_path: Path) -> None:
    out, rows = written(tmp_path)
    with pytest.raises(summary.SummaryError, match="no signoff configuration"):
        summary.summary(out, [], rows)


def test_the_committed_pending_list_parses() -> None:
    keys = summary.open_items(ROOT / "signoff" / "pending")
    assert keys and len(keys) == len(set(keys))

"""Test summary: pytest's count, each signoff configuration's verdict and the open items, as `make test` wrote them.

`make test` tees pytest's output into OUT/pytest.txt and each `signoff run signoff/NAME.toml` into
OUT/NAME.signoff.txt; this reads them back. A missing file or a line it cannot parse fails (exit 1);
it never prints a zero for what it could not read.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

PYTEST_LINE = re.compile(r"(\d+) passed(?:, (\d+) warnings?)? in [0-9.]+s(?: \(\d+:\d\d:\d\d\))?")
VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b.*")
SIGNED = ("PASS", "OPEN")  # the verdicts signoff exits 0 with on a whole run
PENDING_ROW = re.compile(r"(\S+)\s{2,}(\S.*)")


class SummaryError(RuntimeError):
    """A part of the summary is missing or cannot be read."""


def last_line(path: Path) -> str:
    """The last non-blank line of a file."""
    if not path.is_file():
        raise SummaryError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SummaryError(f"{path}: empty")
    return lines[-1]


def passed(path: Path) -> int:
    """Tests passed, from pytest -q's last line; a failure, error, skip or xfail there fails."""
    line = last_line(path)
    found = PYTEST_LINE.fullmatch(line.strip("= "))
    if not found:
        raise SummaryError(f"{path}: last line is not 'N passed in ...': {line!r}")
    return int(found[1])


def verdict(path: Path) -> str:
    """A signoff run's verdict, its last line; one other than PASS or OPEN fails."""
    line = last_line(path)
    found = VERDICT.fullmatch(line)
    if not found:
        raise SummaryError(f"{path}: last line is no signoff verdict: {line!r}")
    if found[1] not in SIGNED:
        raise SummaryError(f"{path}: {line}")
    return line


def open_items(path: Path) -> list[str]:
    """The keys of the rows of signoff/pending (KEY, two or more spaces, reason); a row of another form fails."""
    if not path.is_file():
        raise SummaryError(f"{path}: missing")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = PENDING_ROW.fullmatch(line.rstrip())
        if not found:
            raise SummaryError(f"{path}:{number}: not 'KEY  reason': {line!r}")
        keys.append(found[1])
    return keys


def signoff_file(out: Path, config: str) -> Path:
    """Where `make test` tees the run of one configuration."""
    return out / f"{Path(config).stem}.signoff.txt"


def summary(out: Path, configs: list[str], pending: Path) -> list[str]:
    """The summary lines."""
    if not configs:
        raise SummaryError("no signoff configuration named")
    lines = [f"pytest: {passed(out / 'pytest.txt')} passed"]
    lines += [f"signoff {config}: {verdict(signoff_file(out, config))}" for config in configs]
    lines.append(f"{pending}: {len(open_items(pending))} open items")
    return lines


def main(argv: list[str] | None = None) -> int:
    """python -m ignel.summary OUT CONFIG ... [--pending FILE]."""
    parser = argparse.ArgumentParser(prog="python -m ignel.summary")
    parser.add_argument("out", type=Path, help="folder where make test wrote pytest.txt and NAME.signoff.txt")
    parser.add_argument("configs", nargs="+", help="the signoff configurations make test ran (signoff/NAME.toml)")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"), help="the open items (default: signoff/pending)")
    args = parser.parse_args(argv)
    try:
        lines = summary(args.out, args.configs, args.pending)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print("== summary")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

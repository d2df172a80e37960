"""Hand check of the hold bench: TH22's hold1 path alone (benches/hold_path.sp), 1 uA pushed into Z.

Copies a corner's header from a signoff run (models, .temp, .param vdd) into the run folder as header.spice,
runs the deck once (one ngspice process, one thread) and prints `name = value`: z_mv and n2_mv, the nodes
under 1 uA, and the on-resistance of each device, r_xn3_kohm ((z - n2) / 1 uA) and r_xn5_kohm (n2 / 1 uA).
The deck's w_um must equal the width of XN3 and XN5 in cells/ignel_ncl__th22_1.spice.

    python3 benches/hold_path.py --header build/signoff/leaves.sim.hold/spec/hold/ss/header.spice
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the project's ignel, also in a copy

from ignel import netlist  # noqa: E402

DECK = ROOT / "benches" / "hold_path.sp"
CELL = "ignel_ncl__th22_1"
PATH_DEVICES = ("XN3", "XN5")
TEST_CURRENT_UA = 1.0      # i1 in the deck
NAMES = ("z_mv", "n2_mv")
OUT = Path("build") / "hold_path"
ONE_THREAD = "ignel_hold_path_one_thread"  # echoed by the .spiceinit, so the log shows ngspice read it
SPICEINIT = f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\necho {ONE_THREAD}\n"
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix|no such vector|"
                    r"unable to open|could not find", re.IGNORECASE)


class HoldPathError(RuntimeError):
    """The check could not run or could not read what it ran."""


def deck_width_um(text: str) -> float:
    """The deck's `.param w_um = N`; missing, repeated or not a number fails."""
    found = re.findall(r"(?im)^\.param\s+w_um\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise HoldPathError(f"the deck sets w_um {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise HoldPathError(f"the deck's w_um is {found[0]!r}, no number") from None


def cell_widths_um(path: Path) -> dict[str, float]:
    """Width of each hold1 path device (XN3, XN5) in the leaf's netlist; a missing device fails."""
    devices = {device.name.upper(): device for device in netlist.read(path).devices}
    missing = [name for name in PATH_DEVICES if name not in devices]
    if missing:
        raise HoldPathError(f"{path} has no {missing[0]}")
    return {name: devices[name].w for name in PATH_DEVICES}


def check_width(deck_um: float, cell_um: dict[str, float]) -> None:
    """The deck's width equals each path device's width in the leaf, to 1 nm."""
    for name, width in cell_um.items():
        if abs(width - deck_um) > 1e-3:
            raise HoldPathError(f"the deck's w_um = {deck_um:g} but {CELL} {name} has w = {width:g}")


def parse(log: str) -> dict[str, float]:
    """z_mv and n2_mv from ngspice's output; an error, or a missing, repeated or garbled value, fails."""
    values: dict[str, float] = {}
    for line in log.splitlines():
        if _ERROR.search(line):
            raise HoldPathError(f"ngspice: {line.strip()[:200]}")
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1].lower() not in NAMES:
            continue
        name = match[1].lower()
        if name in values:
            raise HoldPathError(f"ngspice printed {name} twice")
        try:
            values[name] = float(match[2])
        except ValueError:
            raise HoldPathError(f"ngspice printed {name} = {match[2]!r}, no number") from None
        if not math.isfinite(values[name]):
            raise HoldPathError(f"{name} is not a finite number")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise HoldPathError(f"ngspice printed no {missing[0]}")
    return values


def figures(values: dict[str, float], current_ua: float = TEST_CURRENT_UA) -> list[tuple[str, float]]:
    """z_mv, n2_mv and each device's on-resistance (its drain-source voltage over the test current)."""
    z, n2 = values["z_mv"], values["n2_mv"]
    return [("z_mv", z), ("n2_mv", n2), ("r_xn3_kohm", (z - n2) / current_ua), ("r_xn5_kohm", n2 / current_ua)]


def simulate(header: Path, folder: Path) -> str:
    """Copy the header and deck into the folder, run ngspice once with its .spiceinit (one thread); the log's text."""
    if not header.is_file():
        raise HoldPathError(f"no header {header} (run signoff sim signoff/leaves.toml hold --corner C first)")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, folder / "header.spice")
    shutil.copyfile(DECK, folder / "hold_path.sp")
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment["OMP_NUM_THREADS"] = "1"
    done = subprocess.run(["ngspice", "-b", "hold_path.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, check=False)
    text = done.stdout + "\n" + done.stderr
    (folder / "hold_path.log").write_text(text)
    if done.returncode != 0:
        raise HoldPathError(f"ngspice exited with {done.returncode}; see {folder / 'hold_path.log'}")
    if ONE_THREAD not in text:
        raise HoldPathError(f"ngspice did not read {folder / '.spiceinit'}, which sets one thread")
    return text


def main(argv: list[str]) -> int:
    """python3 benches/hold_path.py --header HEADER [--out FOLDER]; prints `name = value` figures."""
    parser = argparse.ArgumentParser(prog="benches/hold_path.py")
    parser.add_argument("--header", type=Path, required=True, help="a corner's header.spice from a signoff run")
    parser.add_argument("--out", type=Path, default=OUT, help=f"run folder (default {OUT})")
    args = parser.parse_args(argv)
    try:
        check_width(deck_width_um(DECK.read_text()), cell_widths_um(netlist.cell_path(CELL, ROOT)))
        found = figures(parse(simulate(args.header.resolve(), args.out)))
    except (HoldPathError, netlist.NetlistError, OSError) as error:
        print(f"hold path failed: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

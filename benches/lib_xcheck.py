"""Lib cross-check: one figure of each kind in lib/ignel_ncl__tt.lib against a second simulation and a hand calculation.

`python3 benches/lib_xcheck.py` runs benches/lib_xcheck.sp from the project's root in one ngspice process (one
thread: ignel.char's .spiceinit; the kit's models from $PDK_ROOT), reads the Liberty at the same points with
ignel.char's readers, works out INV's pin capacitance from its gate area (the kit's toxe and epsrox) and the
extracted wiring on A, and prints each row as `name = value` lines and the percentage apart
(Liberty less the second figure, over the second figure). A missing netlist, library, model file or
measure fails (exit 1, naming it). No bound: the rows are read against a factor of 2 or a swapped edge.
"""
from __future__ import annotations

import argparse
import contextlib
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the project's ignel, also in a copy

from ignel import char  # noqa: E402

DECK = Path("benches") / "lib_xcheck.sp"
LIB = Path("lib") / f"{char.LIBRARY}__tt.lib"
TH22, INV = "ignel_ncl__th22_1", "ignel_ncl__inv_1"
NETLISTS = tuple(Path("build") / "extracted" / f"{cell}.spice" for cell in (TH22, INV))
CORNER = ("tt", 1.8, 25.0)        # the deck's models section, supply and temperature
TH22_AT = (0.1, 0.012)            # the deck's TH22 point: input slew ns (20-80%), load pF
INV_AT = (0.01, 0.0005)           # the deck's INV energy point
FET_MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
EPS0_FF_PER_UM = 8.8541878128e-3  # vacuum permittivity, fF/um
MEASURES = ("leak_a0_pw", "leak_a1_pw", "cin_a0_ff", "cin_a1_ff", "rise_delay_ns", "rise_slew_ns",
            "fall_delay_ns", "cycle_energy_fj")


class XcheckError(RuntimeError):
    """The cross-check cannot run or cannot read what it ran; the message names what."""


def index(value: float, grid: tuple[float, ...], what: str) -> int:
    """Where a point of the deck lies on the Liberty's grid (off the grid fails)."""
    found = [k for k, g in enumerate(grid) if math.isclose(g, value, rel_tol=1e-9)]
    if not found:
        raise XcheckError(f"the deck's {what} {value:g} is not on ignel.char's grid {grid}")
    return found[0]


def models(pdk: str | None) -> Path:
    """The kit's combined model file under $PDK_ROOT (unset or missing fails)."""
    if not pdk:
        raise XcheckError("PDK_ROOT is not set")
    if not (Path(pdk) / char.MODELS).is_file():
        raise XcheckError(f"PDK_ROOT={pdk} holds no sky130A models ({char.MODELS})")
    return Path(pdk) / char.MODELS


def inputs(root: Path) -> None:
    """The deck, its extracted netlists and the library must exist, and the corner be the deck's."""
    for path in (DECK, *NETLISTS, LIB):
        if not (root / path).is_file():
            raise XcheckError(f"{root / path}: missing")
    try:
        tt = char.corners(root)["tt"]
    except (char.CharError, KeyError) as error:
        raise XcheckError(f"cannot read the corner tt: {error}") from None
    if (tt.process, tt.vdd, tt.temp) != CORNER:
        raise XcheckError(f"the deck is at {CORNER}, the corner tt at {(tt.process, tt.vdd, tt.temp)}")


def simulate(root: Path, folder: Path) -> str:
    """One ngspice process on the deck from the project's root, as ignel.char runs its decks (one thread, its
    .spiceinit); its output, also in folder/lib_xcheck.log."""
    inputs(root)
    models(os.environ.get("PDK_ROOT"))
    try:
        with contextlib.chdir(root):
            return char.simulate((root / DECK).read_text(), (folder / "lib_xcheck").resolve())
    except char.CharError as error:
        raise XcheckError(str(error)) from None


def measures(text: str) -> dict[str, float]:
    """The deck's printed figures by name; a missing, failed or garbled one, or an ngspice error, fails."""
    try:
        return char.parse(text, list(MEASURES))
    except char.CharError as error:
        raise XcheckError(str(error)) from None


def liberty(root: Path) -> dict[str, float]:
    """The Liberty's figures at the deck's points, read with ignel.char's readers."""
    lib = root / LIB
    if not lib.is_file():
        raise XcheckError(f"{lib}: missing")
    at = (index(TH22_AT[0], char.SLEWS_NS, "slew"), index(TH22_AT[1], char.loads_pf(TH22), "load"))
    slew, load, delays = char.delays(TH22, lib, at)
    _, _, slews = char.slews(TH22, lib, at)
    if (slew, load) != TH22_AT:
        raise XcheckError(f"{lib}: {TH22}'s tables give ({slew:g}, {load:g}) at {at}, not the deck's {TH22_AT}")
    inv_at = (index(INV_AT[0], char.SLEWS_NS, "slew"), index(INV_AT[1], char.loads_pf(INV), "load"))
    energy = char.energies(INV, lib, inv_at)["A"]
    states = char.leakage_states_nw(INV, lib)
    if "A" not in states:
        raise XcheckError(f"{lib}: {INV} has no leakage_power group when A")
    return {"th22_rise_ns": delays["A"]["rise"], "th22_fall_ns": delays["A"]["fall"], "th22_slew_ns": slews["A"]["rise"],
            "inv_cap_ff": char.pin_caps(INV, lib)["A"] * 1e3, "inv_leak_a_nw": states["A"],
            "inv_leak_nw": char.leakage_nw(INV, lib), "inv_rise_fj": energy["rise"], "inv_fall_fj": energy["fall"]}


def oxide(text: str, device: str) -> tuple[float, float]:
    """(epsrox, toxe in m) of a device's subckt in the kit's model file; every bin must give one value of each."""
    body = re.search(rf"(?ms)^\.subckt\s+{device}\s.*?^\.ends", text)
    if not body:
        raise XcheckError(f"the kit's models have no subckt {device}")
    found = []
    for key in ("epsrox", "toxe"):
        values = {float(v) for v in re.findall(rf"(?i)\b{key}\s*=\s*([-+0-9.eE]+)", body[0])}
        if len(values) != 1:
            raise XcheckError(f"{device}: {len(values)} values of {key} in the kit's models, not one")
        found.append(values.pop())
    return found[0], found[1]


def gate_um2(netlist: str, pin: str) -> dict[str, float]:
    """Gate area W x L (um2) of the devices whose gate is the pin, by kind (n, p), in an extracted subckt."""
    area = {kind: 0.0 for kind in DEVICES}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[2] != pin:
            continue
        kind = [k for k, model in DEVICES.items() if words[5] == model]
        sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
        if not kind or set(sizes) != {"w", "l"}:
            raise XcheckError(f"cannot read the device line {line.strip()!r}")
        area[kind[0]] += float(sizes["w"]) * float(sizes["l"])
    if not all(area.values()):
        raise XcheckError(f"no nfet or no pfet has its gate on {pin}")
    return area


def wiring_ff(netlist: str, pin: str) -> float:
    """The extracted capacitors on a pin (fF), each counted once."""
    total, count = 0.0, 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and pin in words[1:3]:
            try:
                total += float(words[3]) * 1e15
            except (IndexError, ValueError):
                raise XcheckError(f"cannot read the capacitor line {line.strip()!r}") from None
            count += 1
    if not count:
        raise XcheckError(f"no extracted capacitor on {pin}")
    return total


def hand(root: Path, pdk: str | None) -> dict[str, float]:
    """INV's pin capacitance: each gate's W x L x epsrox eps0 / toxe, plus the extracted wiring on A."""
    kit = models(pdk).parent / "continuous" / "models_fet.spice"
    if not kit.is_file():
        raise XcheckError(f"{kit}: missing")
    text, netlist = kit.read_text(), (root / NETLISTS[1]).read_text()
    found, gate = {}, gate_um2(netlist, "A")
    for kind, device in DEVICES.items():
        epsrox, toxe = oxide(text, device)
        found[f"tox_{kind}_nm"] = toxe * 1e9
        found[f"cox_{kind}_ff_per_um2"] = epsrox * EPS0_FF_PER_UM / (toxe * 1e6)
        found[f"gate_{kind}_um2"] = gate[kind]
    found["epsrox"] = epsrox
    found["gate_ff"] = sum(found[f"cox_{k}_ff_per_um2"] * found[f"gate_{k}_um2"] for k in DEVICES)
    found["wiring_ff"] = wiring_ff(netlist, "A")
    found["cap_ff"] = found["gate_ff"] + found["wiring_ff"]
    return found


def rows(lib: dict[str, float], deck: dict[str, float], calc: dict[str, float]) -> list[tuple[str, str, float, str, float]]:
    """(row, unit, Liberty figure, source, second figure) of each comparison."""
    return [("th22_a_y_rise_delay", "ns", lib["th22_rise_ns"], "deck", deck["rise_delay_ns"]),
            ("th22_a_y_fall_delay", "ns", lib["th22_fall_ns"], "deck", deck["fall_delay_ns"]),
            ("th22_a_y_rise_slew", "ns", lib["th22_slew_ns"], "deck", deck["rise_slew_ns"]),
            ("inv_a_cap_ac_a0", "ff", lib["inv_cap_ff"], "deck", deck["cin_a0_ff"]),
            ("inv_a_cap_ac_a1", "ff", lib["inv_cap_ff"], "deck", deck["cin_a1_ff"]),
            ("inv_a_cap_gate_wiring", "ff", lib["inv_cap_ff"], "hand", calc["cap_ff"]),
            ("inv_leak_when_a", "nw", lib["inv_leak_a_nw"], "deck", deck["leak_a1_pw"] * 1e-3),
            ("inv_leak_mean", "nw", lib["inv_leak_nw"], "deck", (deck["leak_a0_pw"] + deck["leak_a1_pw"]) / 2 * 1e-3),
            ("inv_a_energy_rise_plus_fall", "fj", lib["inv_rise_fj"] + lib["inv_fall_fj"], "deck", deck["cycle_energy_fj"])]


def apart_pct(first: float, second: float, row: str) -> float:
    """The Liberty's figure less the second, in % of the second (a second figure of 0 fails)."""
    if second == 0 or not math.isfinite(second):
        raise XcheckError(f"{row}: the second figure is {second}, nothing to compare with")
    return round((first - second) / second * 100, 2) + 0.0  # + 0.0: no -0.00


def report(lib: dict[str, float], deck: dict[str, float], calc: dict[str, float]) -> list[str]:
    """The printed lines: the hand calculation's parts, then each row's figures and the percentage apart."""
    lines = [f"* {LIB} (tt, 1.8 V, 25 C) against {DECK} and a hand calculation; TH22 at 0.1 ns, 12 fF; INV energy at 0.01 ns, 0.5 fF"]
    lines += [f"inv_a_hand_{name} = {value:.5g}" for name, value in calc.items()]
    lines += [f"inv_a_energy_rise_liberty_fj = {lib['inv_rise_fj']:.5g}", f"inv_a_energy_fall_liberty_fj = {lib['inv_fall_fj']:.5g}"]
    for row, unit, first, source, second in rows(lib, deck, calc):
        lines += [f"{row}_liberty_{unit} = {first:.5g}", f"{row}_{source}_{unit} = {second:.5g}",
                  f"{row}_apart_pct = {apart_pct(first, second, row):+.2f}"]
    return lines


def main(argv: list[str]) -> int:
    """python3 benches/lib_xcheck.py [--root DIR] [--log FILE]."""
    parser = argparse.ArgumentParser(prog="python3 benches/lib_xcheck.py", description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=str(ROOT), help="the project's root (default: this file's)")
    parser.add_argument("--log", help="read this saved ngspice output of the deck instead of running it")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        if args.log:
            inputs(root)
            if not Path(args.log).is_file():
                raise XcheckError(f"{args.log}: missing")
            text = Path(args.log).read_text()
        else:
            folder = root / "build" / "lib_xcheck"
            folder.mkdir(parents=True, exist_ok=True)
            text = simulate(root, folder)
        print("\n".join(report(liberty(root), measures(text), hand(root, os.environ.get("PDK_ROOT")))))
    except (XcheckError, char.CharError) as error:
        print(f"lib_xcheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Hold bench: 1 uA drawn from and pushed into Z in every held state of each leaf; Y must stay near its rail.

A signoff [[bench]] command (architecture, section 7, "Per-leaf bench benches/hold"): run once per corner,
from the project's root, as `python3 benches/hold.py CELL ...`. It writes one plain ngspice deck into
$SIGNOFF_DIR that includes $SIGNOFF_HEADER and a copy of $SIGNOFF_NETLIST, runs one ngspice process
(one thread), and prints per leaf and held state `held_<leaf>_<state>_<from> = 1 | 0` and `worst_droop_mv`.

Held states are the input sets whose weighted sum is above 0 and below the threshold (ignel.threshold.GATES),
each entered from DATA (all inputs 1, then the others fall: Y = 1) and from NULL (all 0, then the set rises:
Y = 0). In each, a 1 uA source draws from Z (one instance) or pushes into Z (a second instance) for 1 us;
the state is held when Y stays within 10% of vdd of its rail over the whole window, in both instances.
A Z held only by its charge flips within nanoseconds under 1 uA; one held by the hold network moves by
about the hold path's on-resistance times 1 uA.
"""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the project's ignel, also in a copy

from ignel.threshold import GATES, Gate  # noqa: E402

TEST_CURRENT_A = 1e-6
HOLD_FRACTION = 0.10     # Y within 10% of vdd of its rail
T_EDGE_NS = 0.1          # input edges
T_DATA_NS = 2.0          # all inputs rise (entry from DATA)
T_STATE_NS = 10.0        # inputs move to the held state
T_START_NS = 30.0        # test current starts to ramp
T_RAMP_NS = 1.0
T_HOLD_NS = 1000.0       # test current at full value
T_STOP_NS = T_START_NS + T_RAMP_NS + T_HOLD_NS + T_RAMP_NS + 5.0
T_MAX_STEP_NS = 1.0
ENTRIES = ("data", "null")
POLARITIES = ("draw", "push")
PREFIX = "ignel_ncl__"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEASURE = re.compile(r"^\s*((?:ymin|ymax|zmin|zmax)_\w+)\s*=\s*(\S+)(?:\s+at\s*=\s*(\S+))?\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"no such vector|unable to open|failed!|is not a valid .* line|too (few|many) parameters",
                    re.IGNORECASE)


class HoldError(RuntimeError):
    """The bench could not run or could not read what it ran."""


@dataclasses.dataclass(frozen=True)
class Window:
    """One instance of a leaf: a held state, entered from DATA or NULL, under one test-current polarity."""

    leaf: str
    state: tuple[str, ...]
    entry: str
    polarity: str

    @property
    def state_name(self) -> str:
        return "".join(self.state)

    @property
    def tag(self) -> str:
        """Lower-case name of the instance's nets and measures."""
        return f"{self.leaf}_{self.state_name}_{self.entry}_{self.polarity}".lower()

    @property
    def figure(self) -> str:
        return f"held_{self.leaf}_{self.state_name}_{self.entry}"

    @property
    def y_high(self) -> bool:
        """Y's rail in the held state: 1 entered from DATA, 0 from NULL."""
        return self.entry == "data"


def leaf_name(cell: str) -> str:
    """ignel_ncl__th22_1 -> th22."""
    return re.sub(r"_\d+$", "", cell.removeprefix(PREFIX))


def held_states(gate: Gate) -> list[tuple[str, ...]]:
    """Input sets whose weighted sum is above 0 and below the threshold, smallest first, in pin order."""
    found = []
    for size in range(1, len(gate.inputs) + 1):
        for combo in itertools.combinations(gate.inputs, size):
            if 0 < sum(gate.weight(pin) for pin in combo) < gate.threshold:
                found.append(combo)
    return found


def gate_of(cell: str) -> Gate:
    """The threshold gate of a leaf; a leaf without hysteresis holds nothing and is refused."""
    gate = GATES.get(cell)
    if gate is None:
        raise HoldError(f"{cell} is not a threshold gate of ignel.threshold.GATES")
    if not gate.hysteresis or not held_states(gate):
        raise HoldError(f"{cell} has no held state (no hysteresis), so the hold bench has nothing to measure")
    return gate


def windows(cells: list[str]) -> list[Window]:
    """Every (leaf, held state, entry, polarity), in a fixed order."""
    return [Window(leaf_name(cell), state, entry, polarity)
            for cell in cells for state in held_states(gate_of(cell))
            for entry in ENTRIES for polarity in POLARITIES]


def _subckts(text: str) -> dict[str, tuple[list[str], str]]:
    """{cell in lower case: (ports, body)} of a netlist's subcircuits."""
    found = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt[ \t]+(\S+)[ \t]*([^\n]*)\n(.*?)^\.ends\b", text.replace("\n+", " ")):
        found[name.lower()] = (ports.split(), body)
    return found


def z_net(cell: str, ports: list[str], body: str) -> str:
    """Z: the one gate net of the transistors with a source or drain on Y (the output inverter's input).

    Found by structure, since under a layout fault the extracted netlist names only the labelled nets;
    where the netlist does name a net Z (schematic names carried), it must be this one.
    """
    output = next((port for port in ports if port.upper() == "Y"), None)
    if output is None:
        raise HoldError(f"{cell} has no port Y")
    gates = set()
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and re.search(r"fet", line, re.IGNORECASE):
            drain, gate, source = words[1:4]
            if output.lower() in (drain.lower(), source.lower()):
                gates.add(gate)
    if len(gates) != 1 or {net.lower() for net in gates} & {port.lower() for port in ports}:
        raise HoldError(f"{cell}: no single internal net Z drives the transistors on Y (found {sorted(gates) or 'none'})")
    z = gates.pop()
    named = re.search(r"(?<=\s)z(?=\s)", body, re.IGNORECASE)
    if named and z.lower() != "z":
        raise HoldError(f"{cell}: the net named Z is not the one that drives Y's transistors ({z})")
    return z


def with_z_port(text: str, cells: list[str]) -> tuple[str, dict[str, list[str]]]:
    """The netlist with each cell's internal net Z appended to its .subckt port list, and the new port lists.

    As a port, Z can take the test current source; the cell is otherwise unchanged.
    """
    found, ports = _subckts(text), {}
    for cell in cells:
        if cell.lower() not in found:
            raise HoldError(f"the netlist has no .subckt {cell}")
        old, body = found[cell.lower()]
        if any(port.upper() == "Z" for port in old):
            raise HoldError(f"{cell} already has a port Z")
        z = z_net(cell, old, body)
        ports[cell] = old + ["Z"]
        line = re.compile(rf"(?im)^(\.subckt[ \t]+{re.escape(cell)}[ \t][^\n]*?)[ \t]*$")
        text, count = line.subn(lambda match: f"{match[1]} {z}", text, count=1)
        if count != 1:
            raise HoldError(f"the .subckt line of {cell} could not be rewritten")
    return text, ports


def _pwl(points: list[tuple[float, str]]) -> str:
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def input_source(window: Window, pin: str) -> str:
    """The level (dc 0) or pwl of one threshold input of an instance."""
    high, low, edge = "{vdd}", "0", T_EDGE_NS
    inside = pin in window.state
    if window.entry == "data":
        rise = [(0.0, low), (T_DATA_NS, low), (T_DATA_NS + edge, high)]
        return _pwl(rise if inside else rise + [(T_STATE_NS, high), (T_STATE_NS + edge, low)])
    return _pwl([(0.0, low), (T_STATE_NS, low), (T_STATE_NS + edge, high)]) if inside else "dc 0"


def current_source(window: Window, current_a: float) -> str:
    """A current source line: draw takes current out of Z to ground, push drives it into Z."""
    amps = f"{current_a:g}"
    wave = _pwl([(0.0, "0"), (T_START_NS, "0"), (T_START_NS + T_RAMP_NS, amps),
                 (T_START_NS + T_RAMP_NS + T_HOLD_NS, amps), (T_START_NS + 2 * T_RAMP_NS + T_HOLD_NS, "0")])
    z = f"z_{window.tag}"
    plus, minus = (z, "0") if window.polarity == "draw" else ("0", z)
    return f"i_{window.tag} {plus} {minus} {wave}"


def instance(window: Window, cell: str, ports: list[str], inputs: tuple[str, ...]) -> list[str]:
    """Sources and instance line of one window. Input pins that are not threshold inputs (RST) stay low."""
    lines, nets = [], []
    for port in ports:
        key = port.upper()
        if key in inputs:
            net = f"{key.lower()}_{window.tag}"
            lines.append(f"v{key.lower()}_{window.tag} {net} 0 {input_source(window, key)}")
        else:
            net = {"Y": f"y_{window.tag}", "Z": f"z_{window.tag}", "VPWR": "vpwr", "VGND": "0"}.get(key, "0")
        nets.append(net)
    lines.append(f"x_{window.tag} {' '.join(nets)} {cell}")
    return lines


def measures(window: Window) -> list[str]:
    """Least and greatest Y and Z over the test-current window."""
    start, stop = T_START_NS, T_START_NS + T_RAMP_NS + T_HOLD_NS
    return [f".meas tran {kind}{way}_{window.tag} {way} v({kind}_{window.tag}) from={start:g}n to={stop:g}n"
            for kind in ("y", "z") for way in ("min", "max")]


def deck(cells: list[str], ports: dict[str, list[str]], header: str, netlist: str, current_a: float = TEST_CURRENT_A) -> str:
    """The whole bench as one ngspice deck: every window of every leaf side by side in one transient."""
    lines = ["* ignel hold bench: written by benches/hold.py; 1 uA test current on Z in each held state",
             f'.include "{header}"', f'.include "{netlist}"', "", "vsup vpwr 0 {vdd}"]
    by_leaf = {leaf_name(cell): cell for cell in cells}
    chosen = windows(cells)
    for window in chosen:
        cell = by_leaf[window.leaf]
        lines += [f"* {window.leaf} {window.state_name} from {window.entry}, {window.polarity}"]
        lines += instance(window, cell, ports[cell], GATES[cell].inputs)
        lines.append(current_source(window, current_a))
    lines += ["", f".tran 10p {T_STOP_NS:g}n 0 {T_MAX_STEP_NS:g}n"]
    for window in chosen:
        lines += measures(window)
    return "\n".join(lines + [".end", ""])


def parse(log: str, chosen: list[Window]) -> dict[str, float]:
    """{measure: value} from ngspice's log; an error, a failed, missing, repeated or garbled measure fails."""
    wanted = {f"{kind}{way}_{window.tag}" for window in chosen for kind in ("y", "z") for way in ("min", "max")}
    values: dict[str, float] = {}
    for line in log.splitlines():
        if _ERROR.search(line):
            raise HoldError(f"ngspice: {line.strip()[:200]}")
        head = re.match(r"^\s*(?:ymin|ymax|zmin|zmax)_", line, re.IGNORECASE)
        if not head:
            continue
        match = _MEASURE.match(line)
        if not match or not re.fullmatch(_NUMBER, match[2]) or match[3] is not None and not re.fullmatch(_NUMBER, match[3]):
            raise HoldError(f"unparsed line in the ngspice log: {line.strip()[:200]}")
        name = match[1].lower()
        if name not in wanted:
            raise HoldError(f"the ngspice log has a measure this deck did not ask for: {name}")
        if name in values:
            raise HoldError(f"the ngspice log has {name} twice")
        values[name] = float(match[2])
        if not math.isfinite(values[name]):
            raise HoldError(f"{name} is not a finite number")
    if missing := sorted(wanted - set(values)):
        raise HoldError(f"{len(missing)} measures missing from the ngspice log, first {missing[0]}")
    return values


def droop_v(window: Window, values: dict[str, float], vdd: float) -> float:
    """Largest departure of Y from its rail over the window, in V."""
    rail = vdd if window.y_high else 0.0
    low, high = values[f"ymin_{window.tag}"], values[f"ymax_{window.tag}"]
    return max(abs(low - rail), abs(high - rail))


def z_shift_v(window: Window, values: dict[str, float], vdd: float) -> float:
    """Largest departure of Z from its rail (0 when Y is 1, vdd when Y is 0) over the window, in V."""
    rail = 0.0 if window.y_high else vdd
    low, high = values[f"zmin_{window.tag}"], values[f"zmax_{window.tag}"]
    return max(abs(low - rail), abs(high - rail))


def judge(chosen: list[Window], values: dict[str, float], vdd: float) -> list[tuple[str, float]]:
    """Figures: held_<leaf>_<state>_<from> (1 when every polarity keeps Y within 10% of vdd), worst droop, worst Z shift."""
    if not vdd > 0:
        raise HoldError(f"vdd {vdd} is not a supply")
    limit = HOLD_FRACTION * vdd
    held: dict[str, int] = {}
    for window in chosen:
        ok = droop_v(window, values, vdd) <= limit
        held[window.figure] = held.get(window.figure, 1) & int(ok)
    figures: list[tuple[str, float]] = [(name, float(flag)) for name, flag in held.items()]
    figures.append(("worst_droop_mv", 1e3 * max(droop_v(window, values, vdd) for window in chosen)))
    figures.append(("worst_z_shift_mv", 1e3 * max(z_shift_v(window, values, vdd) for window in chosen)))
    return figures


ONE_THREAD = "ignel_hold_one_thread"  # echoed by the .spiceinit, so the log shows ngspice read it


def one_thread(folder: Path) -> Path:
    """A .spiceinit in the deck's folder that sets one thread (ngspice reads it before the deck); other lines kept."""
    path = folder / ".spiceinit"
    old = path.read_text() if path.is_file() else ""
    if ONE_THREAD not in old:
        path.write_text(old + ("" if not old or old.endswith("\n") else "\n") + f"set num_threads=1\necho {ONE_THREAD}\n")
    return path


def simulate(deck_path: Path) -> str:
    """Run ngspice once in batch mode, one thread, in the deck's folder; the log's text."""
    log, err = deck_path.with_suffix(".log"), deck_path.with_suffix(".err")
    one_thread(deck_path.parent)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out, open(err, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=out, stderr=errors,
                              env=environment, check=False)
    text = log.read_text(errors="replace") + "\n" + err.read_text(errors="replace")
    if done.returncode != 0:
        raise HoldError(f"ngspice exited with {done.returncode}; see {log}")
    if ONE_THREAD not in text:
        raise HoldError(f"ngspice did not read {deck_path.parent / '.spiceinit'}, which sets one thread")
    return text


def _environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise HoldError(f"${name} is not set: run this bench through signoff (signoff sim CONFIG hold)")
    return value


def run(cells: list[str], current_a: float = TEST_CURRENT_A) -> list[tuple[str, float]]:
    """One corner: write the netlist copy and the deck into $SIGNOFF_DIR, simulate, judge."""
    folder = Path(_environment("SIGNOFF_DIR"))
    header, source = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
    try:
        vdd = float(_environment("SIGNOFF_VDD"))
    except ValueError:
        raise HoldError(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    chosen = windows(cells)
    text, ports = with_z_port(source.read_text(), cells)
    copy = folder / "hold_cells.spice"
    copy.write_text("* copy of $SIGNOFF_NETLIST written by benches/hold.py: net Z added to each .subckt port list\n" + text)
    path = folder / "hold.sp"
    path.write_text(deck(cells, ports, str(header), copy.name, current_a))
    return judge(chosen, parse(simulate(path), chosen), vdd)


def main(argv: list[str]) -> int:
    """python3 benches/hold.py CELL ... [--current-ua N]; prints `name = value` figures."""
    parser = argparse.ArgumentParser(prog="benches/hold.py")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--current-ua", type=float, default=TEST_CURRENT_A * 1e6, help="test current (default 1 uA)")
    args = parser.parse_args(argv)
    try:
        figures = run(args.cells, args.current_ua * 1e-6)
    except (HoldError, OSError) as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:g}" if name.startswith("held_") else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

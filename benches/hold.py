"""Hold bench: 1 uA drawn from and pushed into Z in every held state of each leaf; Y must stay near its rail.

A signoff [[bench]] command (architecture, section 7, "Per-leaf bench benches/hold"): run once per corner,
from the project's root, as `python3 benches/hold.py CELL ...`. It writes one plain ngspice deck into
$SIGNOFF_DIR that includes $SIGNOFF_HEADER and a copy of $SIGNOFF_NETLIST, runs one ngspice process
(one thread), and prints per leaf and held state `held_<leaf>_<state>_<from> = 1 | 0` and `worst_droop_mv`;
for a leaf with RST, also `reset_<leaf>_<state>_<from> = 1 | 0` and `worst_reset_droop_mv`.

Held states are the input sets whose weighted sum is above 0 and below the threshold (ignel.threshold.GATES),
each entered from DATA (all inputs 1, then the others fall: Y = 1) and from NULL (all 0, then the set rises:
Y = 0), with RST low. In each, a 1 uA source draws from Z (one instance) or pushes into Z (a second instance)
for 1 us; the state is held when Y stays within 10% of vdd of its rail over the whole window, in both instances.
A Z held only by its charge flips within nanoseconds under 1 uA; one held by the hold network moves by
about the hold path's on-resistance times 1 uA.

Reset (a leaf with RST): from every held state, each way, and from DATA (all inputs 1, Y = 1), RST rises
and stays high; Y must be within 10% of vdd of its entry rail just before RST rises and within 10% of vdd
of 0 over the same window of test current, both polarities.
"""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the project's ignel and benches, also in a copy

from benches import spice_run  # noqa: E402
from ignel.threshold import GATES, Gate  # noqa: E402

TEST_CURRENT_A = 1e-6
HOLD_FRACTION = 0.10     # Y within 10% of vdd of its rail
T_EDGE_NS = 0.1          # input edges
T_DATA_NS = 2.0          # all inputs rise (entry from DATA)
T_STATE_NS = 10.0        # inputs move to the held state
T_RESET_NS = 20.0        # RST rises (reset windows) and stays high
T_BEFORE_RESET_NS = 19.0  # Y read at its entry rail before RST rises
T_START_NS = 30.0        # test current starts to ramp
T_RAMP_NS = 1.0
T_HOLD_NS = 1000.0       # test current at full value
T_STOP_NS = T_START_NS + T_RAMP_NS + T_HOLD_NS + T_RAMP_NS + 5.0
T_MAX_STEP_NS = 1.0
ENTRIES = ("data", "null")
POLARITIES = ("draw", "push")
PREFIX = "ignel_ncl__"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_KINDS = ("ymin", "ymax", "zmin", "zmax", "ypre")
_MEASURE = re.compile(r"^\s*((?:ymin|ymax|zmin|zmax|ypre)_\w+)\s*=\s*(\S+)(?:\s+at\s*=\s*(\S+))?\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"no such vector|unable to open|failed!|is not a valid .* line|too (few|many) parameters",
                    re.IGNORECASE)


class HoldError(RuntimeError):
    """The bench could not run or could not read what it ran."""


@dataclasses.dataclass(frozen=True)
class Window:
    """One instance of a leaf: a state entered from DATA or NULL, under one test-current polarity; RST rises in a reset window."""

    leaf: str
    state: tuple[str, ...]
    entry: str
    polarity: str
    reset: bool = False

    @property
    def state_name(self) -> str:
        return "".join(self.state)

    @property
    def tag(self) -> str:
        """Lower-case name of the instance's nets and measures."""
        reset = "_reset" if self.reset else ""
        return f"{self.leaf}_{self.state_name}_{self.entry}{reset}_{self.polarity}".lower()

    @property
    def figure(self) -> str:
        return f"{'reset' if self.reset else 'held'}_{self.leaf}_{self.state_name}_{self.entry}"

    @property
    def entry_high(self) -> bool:
        """Y's rail once the state is entered: 1 from DATA, 0 from NULL."""
        return self.entry == "data"

    @property
    def y_high(self) -> bool:
        """Y's rail over the test-current window: the entry rail when held, 0 under reset."""
        return self.entry_high and not self.reset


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


def reset_states(gate: Gate) -> list[tuple[tuple[str, ...], str]]:
    """(state, entry) from which RST is raised: every held state each way, then DATA (all inputs 1); none without RST."""
    if not gate.reset:
        return []
    return [(state, entry) for state in held_states(gate) for entry in ENTRIES] + [(gate.inputs, "data")]


def gate_of(cell: str) -> Gate:
    """The threshold gate of a leaf; a leaf without hysteresis holds nothing and is refused."""
    gate = GATES.get(cell)
    if gate is None:
        raise HoldError(f"{cell} is not a threshold gate of ignel.threshold.GATES")
    if not gate.hysteresis or not held_states(gate):
        raise HoldError(f"{cell} has no held state (no hysteresis), so the hold bench has nothing to measure")
    return gate


def windows(cells: list[str]) -> list[Window]:
    """Every (leaf, held state, entry, polarity), then the reset windows of a leaf with RST, in a fixed order."""
    if len(set(cells)) != len(cells):
        raise HoldError(f"a leaf is named twice: {' '.join(cells)}")
    found = []
    for cell in cells:
        gate = gate_of(cell)
        found += [Window(leaf_name(cell), state, entry, polarity)
                  for state in held_states(gate) for entry in ENTRIES for polarity in POLARITIES]
        found += [Window(leaf_name(cell), state, entry, polarity, reset=True)
                  for state, entry in reset_states(gate) for polarity in POLARITIES]
    return found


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


def reset_source(window: Window) -> str:
    """RST of an instance: rises at T_RESET_NS and stays high in a reset window, low (dc 0) otherwise."""
    if not window.reset:
        return "dc 0"
    return _pwl([(0.0, "0"), (T_RESET_NS, "0"), (T_RESET_NS + T_EDGE_NS, "{vdd}")])


def instance(window: Window, cell: str, ports: list[str], gate: Gate) -> list[str]:
    """Sources and instance line of one window; a port that is neither an input, RST, Y, Z nor a rail fails."""
    lines, nets = [], []
    for port in ports:
        key = port.upper()
        if key in gate.inputs or key == "RST" and gate.reset:
            net = f"{key.lower()}_{window.tag}"
            level = input_source(window, key) if key in gate.inputs else reset_source(window)
            lines.append(f"v{key.lower()}_{window.tag} {net} 0 {level}")
        elif key in ("Y", "Z", "VPWR", "VGND"):
            net = {"Y": f"y_{window.tag}", "Z": f"z_{window.tag}", "VPWR": "vpwr", "VGND": "0"}[key]
        else:
            raise HoldError(f"{cell}: port {port} is not an input, RST, Y, Z or a rail")
        nets.append(net)
    lines.append(f"x_{window.tag} {' '.join(nets)} {cell}")
    return lines


def measure_names(window: Window) -> list[str]:
    """The measures of one window: least and greatest Y and Z; Y before RST rises in a reset window."""
    kinds = _KINDS if window.reset else _KINDS[:4]
    return [f"{kind}_{window.tag}" for kind in kinds]


def measures(window: Window) -> list[str]:
    """Least and greatest Y and Z over the test-current window; in a reset window, Y just before RST rises."""
    start, stop = T_START_NS, T_START_NS + T_RAMP_NS + T_HOLD_NS
    lines = [f".meas tran {kind}{way}_{window.tag} {way} v({kind}_{window.tag}) from={start:g}n to={stop:g}n"
             for kind in ("y", "z") for way in ("min", "max")]
    if window.reset:
        lines.append(f".meas tran ypre_{window.tag} find v(y_{window.tag}) at={T_BEFORE_RESET_NS:g}n")
    return lines


def deck(cells: list[str], ports: dict[str, list[str]], header: str, netlist: str, current_a: float = TEST_CURRENT_A) -> str:
    """The whole bench as one ngspice deck: every window of every leaf side by side in one transient."""
    lines = ["* ignel hold bench: written by benches/hold.py; 1 uA test current on Z in each held state",
             f'.include "{header}"', f'.include "{netlist}"', "", "vsup vpwr 0 {vdd}"]
    by_leaf = {leaf_name(cell): cell for cell in cells}
    chosen = windows(cells)
    for window in chosen:
        cell = by_leaf[window.leaf]
        reset = ", RST rises" if window.reset else ""
        lines += [f"* {window.leaf} {window.state_name} from {window.entry}{reset}, {window.polarity}"]
        lines += instance(window, cell, ports[cell], GATES[cell])
        lines.append(current_source(window, current_a))
    # Gear integration: under the trapezoidal rule a Y that has just switched (RST) rings by tens of mV
    # from step to step at the 1 ns steps of the window, a figure of the method and not of the leaf
    lines += ["", ".option method=gear", f".tran 10p {T_STOP_NS:g}n 0 {T_MAX_STEP_NS:g}n"]
    for window in chosen:
        lines += measures(window)
    return "\n".join(lines + [".end", ""])


def parse(log: str, chosen: list[Window]) -> dict[str, float]:
    """{measure: value} from ngspice's log; an error, a failed, missing, repeated or garbled measure fails."""
    wanted = {name for window in chosen for name in measure_names(window)}
    values: dict[str, float] = {}
    for line in log.splitlines():
        if _ERROR.search(line):
            raise HoldError(f"ngspice: {line.strip()[:200]}")
        head = re.match(r"^\s*(?:ymin|ymax|zmin|zmax|ypre)_", line, re.IGNORECASE)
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


def entry_v(window: Window, values: dict[str, float], vdd: float) -> float:
    """Departure of Y from its entry rail just before RST rises (reset windows), in V."""
    return abs(values[f"ypre_{window.tag}"] - (vdd if window.entry_high else 0.0))


def judge(chosen: list[Window], values: dict[str, float], vdd: float) -> list[tuple[str, float]]:
    """Figures: held_* and reset_* (1 when every polarity keeps Y within 10% of vdd), worst droops, worst Z shift.

    A reset figure also needs Y within 10% of vdd of its entry rail before RST rises. worst_droop_mv and
    worst_z_shift_mv are over the held windows, worst_reset_droop_mv over the reset windows (printed when there are any).
    """
    if not vdd > 0:
        raise HoldError(f"vdd {vdd} is not a supply")
    limit = HOLD_FRACTION * vdd
    flags: dict[str, int] = {}
    for window in chosen:
        ok = droop_v(window, values, vdd) <= limit and (not window.reset or entry_v(window, values, vdd) <= limit)
        flags[window.figure] = flags.get(window.figure, 1) & int(ok)
    held = [window for window in chosen if not window.reset]
    reset = [window for window in chosen if window.reset]
    if not held:
        raise HoldError("no held window to judge")
    figures: list[tuple[str, float]] = [(name, float(flag)) for name, flag in flags.items()]
    figures.append(("worst_droop_mv", 1e3 * max(droop_v(window, values, vdd) for window in held)))
    if reset:
        figures.append(("worst_reset_droop_mv", 1e3 * max(droop_v(window, values, vdd) for window in reset)))
    figures.append(("worst_z_shift_mv", 1e3 * max(z_shift_v(window, values, vdd) for window in held)))
    return figures


def worst_by_leaf(chosen: list[Window], values: dict[str, float], vdd: float) -> list[str]:
    """Per leaf, held windows then reset windows: the largest Y droop and Z shift, in mV, with the windows that made them."""
    lines = []
    for leaf in dict.fromkeys(window.leaf for window in chosen):
        for reset in (False, True):
            group = [window for window in chosen if window.leaf == leaf and window.reset == reset]
            if not group:
                continue
            droop = max(group, key=lambda window: droop_v(window, values, vdd))
            shift = max(group, key=lambda window: z_shift_v(window, values, vdd))
            lines.append(f"{leaf} {'reset' if reset else 'held'}: Y droop {1e3 * droop_v(droop, values, vdd):.4f} mV "
                         f"({droop.tag}), Z shift {1e3 * z_shift_v(shift, values, vdd):.2f} mV ({shift.tag})")
    return lines


ONE_THREAD = "ignel_hold_one_thread"  # echoed by the .spiceinit, so the log shows ngspice read it


def one_thread(folder: Path, user: Path | None = None) -> Path:
    """The deck folder's .spiceinit: one thread after its own and signoff's lines (benches/spice_run.py)."""
    return spice_run.one_thread(folder, ONE_THREAD, user)


def simulate(deck_path: Path) -> str:
    """Run ngspice once in batch mode, one thread, in the deck's folder; the log's text."""
    return spice_run.simulate(deck_path, ONE_THREAD, HoldError)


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
    """python3 benches/hold.py CELL ... [--current-ua N]; prints `name = value` figures.

    With --log LOG --vdd V it simulates nothing: it reads the log of an earlier run of the same cells and
    prints the figures, then each leaf's worst windows.
    """
    parser = argparse.ArgumentParser(prog="benches/hold.py")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--current-ua", type=float, default=TEST_CURRENT_A * 1e6, help="test current (default 1 uA)")
    parser.add_argument("--log", type=Path, help="read this ngspice log of an earlier run instead of simulating")
    parser.add_argument("--vdd", type=float, help="the supply of that run, in V (with --log)")
    args = parser.parse_args(argv)
    if (args.log is None) != (args.vdd is None):
        parser.error("--log and --vdd go together")
    try:
        if args.log is None:
            figures, worst = run(args.cells, args.current_ua * 1e-6), []
        else:
            chosen = windows(args.cells)
            values = parse(args.log.read_text(errors="replace"), chosen)
            figures, worst = judge(chosen, values, args.vdd), worst_by_leaf(chosen, values, args.vdd)
    except (HoldError, OSError) as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:g}" if name.startswith(("held_", "reset_")) else f"{name} = {value:.4f}")
    for line in worst:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Slice bench: the extracted bit slice through the eight (a, b, cin) cases, DATA then NULL, under the handshake.

A signoff [[bench]] command (Ignel: architecture, section 6), run once per corner from the project's root as
`python3 benches/slice_bench.py`. It writes one plain ngspice deck into $SIGNOFF_DIR that includes
$SIGNOFF_HEADER, the slice netlist ($SIGNOFF_NETLIST, or --netlist PATH) and the extracted inverter leaf
(build/extracted/ignel_ncl__inv_1.spice, `make extracted`), runs one ngspice process (one thread) and prints
`cases`, `mismatches`, `sum_delay_ns`, `carry_delay_ns` and `longest_wait_points` as `name = value`.

The environment is the macro's, for one bit: ki (the input register's Ki) is the output register's Ko, an
ignel_ncl__inv_1 on done_s; req is the handshake script's, high to ask for DATA, low once done_s rises (the
sample), high again once done_s falls; cin enters unregistered on ci0/ci1; every lane is tied low. Per case the
deck's .control script applies DATA on one rail of a, b and cin, waits for done_a and done_b to rise, then for
done_s; samples s and co, lowers req and applies NULL; waits for done_a and done_b to fall, then for done_s; raises
req. Each wait ends at its condition or after WAIT_POINTS time points, and one that runs out ends the script.

A case is a mismatch when a wait ran out, when at the sample the sum or carry rail of the full adder is not
above vdd/2 or the other rail of the pair is, when a rail is above vdd/2 once NULL has returned, or when both
rails of s or of co are above vdd/2 together anywhere in the case. sum_delay_ns and carry_delay_ns are the
worst over the cases of the 50% crossing of the DATA input rails to that of the sum rail's and the carry-out
rail's rise (the rail that rose). A missing netlist or inverter, a failed ngspice run, an error in its log, a
missing, repeated or unparsed figure fails the run (exit 1).

With --liberty LIB it simulates nothing: it sums the Liberty's rising delays along the slice's paths (an
operand's input register TH22N A to Y, TH23 to the carry, A from a and B from b; then TH34w2 A and the output
register TH22N to the sum) at the bench's input slew and the pin loads of each net in the slice's schematic, and
prints the worst of the four paths (a or b, rail 0 or 1) as lib_carry_delay_ns and lib_sum_delay_ns.
"""
from __future__ import annotations

import argparse
import bisect
import dataclasses
import itertools
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the project's benches, also in a copy

from benches import spice_run  # noqa: E402

CELL = "ignel_add4_bit"
INVERTER = Path("build") / "extracted" / "ignel_ncl__inv_1.spice"
INVERTER_CELL = "ignel_ncl__inv_1"
SCHEMATIC = Path("cdl") / f"{CELL}.cdl"

EDGE_NS = 0.1            # full ramp of every bench edge: 20-80% slew 0.06 ns, a Liberty index
T_RESET_NS = 1.0         # rst falls (all rails NULL, req high before)
T_FIRST_NS = 2.0         # the script takes over
GAP_NS = 1.0             # DATA ramps start this long after the step before (req high, ki settled)
WAIT_POINTS = 2000       # time points a wait may take before it runs out
T_MAX_STEP_NS = 0.01     # largest time step; the script's ramps are no breakpoints of ngspice's
WAITS = ("ack_data", "done_data", "ack_null", "done_null")
OUTPUTS = ("s0", "s1", "co0", "co1")
INPUT_RAILS = ("a0", "a1", "b0", "b1", "ci0", "ci1")
SAVED = INPUT_RAILS + OUTPUTS + ("done_a", "done_b", "done_s", "ki", "req", "rst", "vpwr")
SUPPLY_TOLERANCE_V = 1e-3

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(r"^\s*((?:case\d+_|supply_)\w*)\s*=\s*(\S+)(?:\s+at\s*=\s*(\S+))?\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"no such vector|unable to open|failed!|is not a valid .* line|too (few|many) parameters|"
                    r"ambiguous output redirect|not available or has zero length|unknown subckt|could not find",
                    re.IGNORECASE)


class BenchError(RuntimeError):
    """The bench could not run or could not read what it ran; the message names what."""


@dataclasses.dataclass(frozen=True)
class Case:
    """One (a, b, cin) triple of the full adder."""

    a: int
    b: int
    cin: int

    @property
    def sum(self) -> int:
        return (self.a + self.b + self.cin) % 2

    @property
    def carry(self) -> int:
        return (self.a + self.b + self.cin) // 2

    @property
    def rails(self) -> tuple[str, str, str]:
        """The input rails that rise for DATA: one of a0/a1, b0/b1, ci0/ci1."""
        return f"a{self.a}", f"b{self.b}", f"ci{self.cin}"


CASES = [Case(a, b, cin) for a, b, cin in itertools.product((0, 1), repeat=3)]
# a time point advances at most T_MAX_STEP_NS, so the waits run out before this; reaching it is a wait that ran out
T_STOP_NS = 2 * (T_FIRST_NS + len(CASES) * (GAP_NS + len(WAITS) * WAIT_POINTS * T_MAX_STEP_NS))


# ---- netlist and deck --------------------------------------------------------------------------------------------

def subckt_ports(text: str, cell: str) -> list[str]:
    """The port list of `.subckt CELL` in a netlist (continuation lines joined); none fails."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?im)^\.subckt[ \t]+{re.escape(cell)}[ \t]+([^\n]*)$", joined)
    if len(found) != 1:
        raise BenchError(f"the netlist has {len(found) or 'no'} .subckt {cell}" + (" (twice)" if found else ""))
    return [word for word in found[0].split() if "=" not in word]


def port_net(port: str) -> str:
    """The deck's net on one port of the slice: its own name, the supplies, ground for every lane."""
    key = port.lower()
    if re.fullmatch(r"lane\[\d+\]", key):
        return "0"
    if key in ("vpwr", "vgnd"):
        return {"vpwr": "vpwr", "vgnd": "0"}[key]
    if key in INPUT_RAILS + OUTPUTS + ("ki", "req", "rst", "done_a", "done_b", "done_s"):
        return key
    raise BenchError(f"{CELL}: port {port} is none the bench drives or reads")


def instance(ports: list[str]) -> str:
    """The slice's instance line; a port missing from the netlist's list fails."""
    nets = [port_net(port) for port in ports]
    wanted = set(INPUT_RAILS + OUTPUTS) | {"ki", "req", "rst", "done_a", "done_b", "done_s", "vpwr"}
    if missing := sorted(wanted - set(nets)) + ([] if any(p.lower() == "vgnd" for p in ports) else ["VGND"]):
        raise BenchError(f"{CELL} has no port {', '.join(missing)}")
    if len(set(p.lower() for p in ports)) != len(ports):
        raise BenchError(f"{CELL} names a port twice")
    return f"xslice {' '.join(nets)} {CELL}"


def _ramp(t0: str, t1: str, start: str, end: str) -> str:
    """A pwl vector for alter: level start until the vector t0, a straight ramp to end at the vector t1."""
    return f"[ 0 {start} $&{t0} {start} $&{t1} {end} ]"


def _wait(k: int, wait: str, vh: float) -> list[str]:
    """One bounded wait: stop at the condition or after WAIT_POINTS time points; print whether it was met."""
    high, low = f"gt {vh:g}", f"lt {vh:g}"
    condition, check = {
        "ack_data": (f"when v(done_a) {high} when v(done_b) {high}", f"(v(done_a)[n-1] {high}) and (v(done_b)[n-1] {high})"),
        "done_data": (f"when v(done_s) {high}", f"v(done_s)[n-1] {high}"),
        "ack_null": (f"when v(done_a) {low} when v(done_b) {low}", f"(v(done_a)[n-1] {low}) and (v(done_b)[n-1] {low})"),
        "done_null": (f"when v(done_s) {low}", f"v(done_s)[n-1] {low}"),
    }[wait]
    name = f"case{k}_{wait}"
    return [f"  let first = length(time)",
            f"  let limit = first + {WAIT_POINTS}",
            f"  stop {condition}",
            "  stop after $&limit",
            "  resume",
            "  delete all",
            "  let n = length(time)",
            f"  let {name}_points = n - first",
            f"  let {name}_met = {check}",
            f"  print {name}_met",
            f"  print {name}_points",
            f"  let ok = {name}_met"]


def _case(k: int, case: Case, vdd: float, vh: float) -> list[str]:
    """The script of one case: DATA, two waits, sample, req low and NULL, two waits, req high."""
    name = f"case{k}"
    level = f"{vdd:g}"
    lines = [f"* case {k}: a = {case.a}, b = {case.b}, cin = {case.cin}; sum {case.sum}, carry {case.carry}",
             "if ok",
             f"  let {name}_t0 = time[length(time) - 1] + {GAP_NS:g}n",
             f"  let {name}_t1 = {name}_t0 + {EDGE_NS:g}n"]
    lines += [f"  alter @v{rail}[pwl] = {_ramp(f'{name}_t0', f'{name}_t1', '0', level)}" for rail in case.rails]
    lines += [f"  let {name}_data_ns = {name}_t0 * 1e9", f"  print {name}_data_ns"]
    lines += _wait(k, "ack_data", vh) + ["end", "if ok"] + _wait(k, "done_data", vh)
    lines += ["end", "if ok"]
    lines += [f"  let {name}_{out}_v = v({out})[n-1]" for out in OUTPUTS]
    lines += [f"  print {name}_{out}_v" for out in OUTPUTS]
    lines += ["  let tn = time[n-1]", f"  let tn1 = tn + {EDGE_NS:g}n",
              f"  alter @vreq[pwl] = {_ramp('tn', 'tn1', level, '0')}"]
    lines += [f"  alter @v{rail}[pwl] = {_ramp('tn', 'tn1', level, '0')}" for rail in case.rails]
    lines += _wait(k, "ack_null", vh) + ["end", "if ok"] + _wait(k, "done_null", vh)
    lines += ["end", "if ok"]
    lines += [f"  let {name}_null_{out}_v = v({out})[n-1]" for out in OUTPUTS]
    lines += [f"  print {name}_null_{out}_v" for out in OUTPUTS]
    lines += [f"  let {name}_t9 = time[n-1]", "  let tn = time[n-1]", f"  let tn1 = tn + {EDGE_NS:g}n",
              f"  alter @vreq[pwl] = {_ramp('tn', 'tn1', '0', level)}",
              f"  let {name}_complete = 1", "end"]
    return lines


def _crossing(name: str, signal: str, after: str, vh: float) -> str:
    """A measure of the first rise of a signal through vdd/2 after a time."""
    return f"meas tran {name} when v({signal})={vh:g} rise=1 td=$&{after}"


def _afterwards(vh: float) -> list[str]:
    """Once the cases are run: the supply, and per complete case both-high maxima and the crossings.

    The DATA ramps of a case's three input rails are one waveform, so the a rail's crossing is theirs. Of a
    pair of output rails, the first that is above vdd/2 at the sample is measured; neither when neither is.
    """
    lines = ["* after the cases: the supply; per complete case the both-high maxima and the crossings",
             "let n = length(time)", "let supply_v = v(vpwr)[n-1]", "print supply_v",
             "let both_s = (v(s0) + v(s1) - abs(v(s0) - v(s1))) / 2",
             "let both_co = (v(co0) + v(co1) - abs(v(co0) - v(co1))) / 2"]
    for k, case in enumerate(CASES):
        name = f"case{k}"
        lines += [f"if {name}_complete",
                  f"  meas tran {name}_both_s_v max both_s from=$&{name}_t0 to=$&{name}_t9",
                  f"  meas tran {name}_both_co_v max both_co from=$&{name}_t0 to=$&{name}_t9",
                  f"  {_crossing(f'{name}_data_at', case.rails[0], f'{name}_t0', vh)}"]
        for kind, (first, second) in (("sum", ("s1", "s0")), ("carry", ("co1", "co0"))):
            high, other = f"{name}_{first}_v gt {vh:g}", f"{name}_{second}_v gt {vh:g}"
            for rail, condition in ((first, high), (second, f"(not ({high})) and ({other})")):
                lines += [f"  if {condition}", f"    {_crossing(f'{name}_{kind}_at', rail, f'{name}_t0', vh)}", "  end"]
        lines.append("end")
    return lines


def control(vdd: float) -> list[str]:
    """The handshake as a .control script: reset, then each case, every wait bounded by a count of time points."""
    vh = vdd / 2
    lines = [".control", f"save {' '.join(SAVED)}",
             f"* reset: rst high, every rail NULL, req high; rst falls at {T_RESET_NS:g} ns",
             f"stop when time gt {T_FIRST_NS:g}n",
             f"tran 10p {T_STOP_NS:g}n 0 {T_MAX_STEP_NS:g}n",
             "delete all", "let ok = 1"]
    lines += [f"let case{k}_complete = 0" for k in range(len(CASES))]
    for k, case in enumerate(CASES):
        lines += _case(k, case, vdd, vh)
    return lines + _afterwards(vh) + [".endc"]


def deck(ports: list[str], header: str, netlist: str, inverter: str, vdd: float) -> str:
    """The whole bench as one ngspice deck."""
    null = f"pwl(0n 0 {T_FIRST_NS:g}n 0)"
    lines = [f"* ignel slice bench: written by benches/slice_bench.py; {CELL} through {len(CASES)} cases, DATA then NULL",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{inverter}"', "",
             "vsup vpwr 0 {vdd}",
             f"vrst rst 0 pwl(0n {{vdd}} {T_RESET_NS:g}n {{vdd}} {T_RESET_NS + EDGE_NS:g}n 0)",
             "* request for DATA; the script lowers and raises it",
             f"vreq req 0 pwl(0n {{vdd}} {T_FIRST_NS:g}n {{vdd}})",
             "* the input rails, NULL; the script moves them (cin unregistered on ci0, ci1)"]
    lines += [f"v{rail} {rail} 0 {null}" for rail in INPUT_RAILS]
    lines += ["* ki: the output register's Ko, the inverse of done_s",
              f"xki done_s ki vpwr 0 {INVERTER_CELL}",
              "* the slice; every lane tied low", instance(ports), "",
              ".option method=gear", ""]
    return "\n".join(lines + control(vdd) + [".end", ""])


# ---- log and judgement -------------------------------------------------------------------------------------------

def figure_names() -> set[str]:
    """Every name the deck may print."""
    names = {"supply_v"}
    for k in range(len(CASES)):
        names |= {f"case{k}_data_ns", f"case{k}_both_s_v", f"case{k}_both_co_v", f"case{k}_data_at",
                  f"case{k}_sum_at", f"case{k}_carry_at"}
        names |= {f"case{k}_{wait}_{what}" for wait in WAITS for what in ("met", "points")}
        names |= {f"case{k}_{prefix}{out}_v" for prefix in ("", "null_") for out in OUTPUTS}
    return names


def parse(log: str) -> dict[str, float]:
    """{name: value} of the figures in ngspice's log; an error, a repeated, unknown or garbled figure fails."""
    known = figure_names()
    values: dict[str, float] = {}
    for line in log.splitlines():
        if _ERROR.search(line):
            raise BenchError(f"ngspice: {line.strip()[:200]}")
        if not re.match(r"^\s*(?:case\d+_|supply_)", line, re.IGNORECASE):
            continue
        match = _FIGURE.match(line)
        if not match or not re.fullmatch(_NUMBER, match[2]) or match[3] is not None and not re.fullmatch(_NUMBER, match[3]):
            raise BenchError(f"unparsed line in the ngspice log: {line.strip()[:200]}")
        name = match[1].lower()
        if name not in known:
            raise BenchError(f"the ngspice log has a figure this deck does not print: {name}")
        if name in values:
            raise BenchError(f"the ngspice log has {name} twice")
        values[name] = float(match[2])
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not a finite number")
    return values


@dataclasses.dataclass
class Verdict:
    """One case as judged: run, complete, its problems, its delays in ns (None where no rail rose)."""

    case: Case
    complete: bool
    problems: list[str]
    sum_ns: float | None
    carry_ns: float | None
    points: int


def _need(values: dict[str, float], name: str) -> float:
    """A figure the judgement needs; missing fails."""
    if name not in values:
        raise BenchError(f"{name} is missing from the ngspice log")
    return values[name]


def _pair(values: dict[str, float], prefix: str, rails: tuple[str, str], want: int, vh: float) -> list[str]:
    """Problems of a rail pair at the sample: the wanted rail not above vh, or the other one above it."""
    on, off = rails[want], rails[1 - want]
    problems = []
    if not _need(values, f"{prefix}_{on}_v") > vh:
        problems.append(f"{on} not high at the sample")
    if _need(values, f"{prefix}_{off}_v") > vh:
        problems.append(f"{off} high at the sample")
    return problems


def judge_case(k: int, case: Case, values: dict[str, float], vdd: float) -> Verdict:
    """A case that the script ran: its waits, the sample, NULL, both-high maxima and delays."""
    vh, name = vdd / 2, f"case{k}"
    problems: list[str] = []
    points = 0
    for wait in WAITS:
        met = _need(values, f"{name}_{wait}_met")
        points = max(points, int(_need(values, f"{name}_{wait}_points")))
        if met < 0.5:
            return Verdict(case, False, problems + [f"wait {wait} ran out"], None, None, points)
        if wait == "done_data":
            problems += _pair(values, name, ("s0", "s1"), case.sum, vh)
            problems += _pair(values, name, ("co0", "co1"), case.carry, vh)
    problems += [f"{out} high after NULL" for out in OUTPUTS if _need(values, f"{name}_null_{out}_v") > vh]
    problems += [f"{pair} both high" for pair in ("s", "co") if _need(values, f"{name}_both_{pair}_v") > vh]
    delays = []
    start = _need(values, f"{name}_data_at")
    for kind, rails in (("sum", ("s0", "s1")), ("carry", ("co0", "co1"))):
        rose = any(values[f"{name}_{rail}_v"] > vh for rail in rails)
        delays.append(1e9 * (_need(values, f"{name}_{kind}_at") - start) if rose else None)
        if not rose and f"{name}_{kind}_at" in values:
            raise BenchError(f"{name}_{kind}_at printed though no {kind} rail rose")
    return Verdict(case, True, problems, delays[0], delays[1], points)


def judge(values: dict[str, float], vdd: float) -> tuple[list[tuple[str, float]], list[Verdict]]:
    """Figures: cases run, mismatches, worst delays, the longest wait in time points; and each case's verdict."""
    if not vdd > 0:
        raise BenchError(f"vdd {vdd} is not a supply")
    supply = _need(values, "supply_v")
    if abs(supply - vdd) > SUPPLY_TOLERANCE_V:
        raise BenchError(f"the deck's supply is {supply:g} V, not the corner's {vdd:g} V")
    verdicts: list[Verdict] = []
    for k, case in enumerate(CASES):
        if f"case{k}_data_ns" not in values:
            break
        verdicts.append(judge_case(k, case, values, vdd))
        if not verdicts[-1].complete:
            break
    if stray := sorted(name for name in values if name.startswith("case")
                       and int(re.match(r"case(\d+)", name)[1]) >= len(verdicts)):
        raise BenchError(f"the ngspice log has {stray[0]} after the script stopped")
    figures: list[tuple[str, float]] = [("cases", float(len(verdicts))),
                                        ("mismatches", float(sum(bool(v.problems) for v in verdicts)))]
    for kind in ("sum", "carry"):
        found = [getattr(v, f"{kind}_ns") for v in verdicts if getattr(v, f"{kind}_ns") is not None]
        if found:
            figures.append((f"{kind}_delay_ns", max(found)))
    if verdicts:
        figures.append(("longest_wait_points", float(max(v.points for v in verdicts))))
    return figures, verdicts


def table(verdicts: list[Verdict]) -> list[str]:
    """One line a case: the triple, its delays and its problems."""
    lines = []
    for k, verdict in enumerate(verdicts):
        case = verdict.case
        delays = " ".join(f"{kind} {value:.4f} ns" if value is not None else f"{kind} -"
                          for kind, value in (("sum", verdict.sum_ns), ("carry", verdict.carry_ns)))
        state = "; ".join(verdict.problems) or "ok"
        lines.append(f"case {k}: a {case.a} b {case.b} cin {case.cin} (s {case.sum} co {case.carry}): {delays}; {state}")
    return lines


# ---- run ---------------------------------------------------------------------------------------------------------

ONE_THREAD = "ignel_slice_bench_one_thread"  # echoed by the .spiceinit, so the log shows ngspice read it


def one_thread(folder: Path, user: Path | None = None) -> Path:
    """The deck folder's .spiceinit: one thread after its own and signoff's lines (benches/spice_run.py)."""
    return spice_run.one_thread(folder, ONE_THREAD, user)


def simulate(deck_path: Path) -> str:
    """Run ngspice once in batch mode, one thread, in the deck's folder; the log's text."""
    return spice_run.simulate(deck_path, ONE_THREAD, BenchError)


def _environment(name: str) -> str:
    """A variable that signoff sets; unset fails."""
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (signoff sim CONFIG slice)")
    return value


def _vdd() -> float:
    """$SIGNOFF_VDD as a number."""
    try:
        return float(_environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None


def run(netlist: Path | None) -> tuple[list[tuple[str, float]], list[Verdict]]:
    """One corner: the deck into $SIGNOFF_DIR, one ngspice run, the judgement."""
    folder = Path(_environment("SIGNOFF_DIR"))
    header = Path(_environment("SIGNOFF_HEADER"))
    source = netlist if netlist is not None else Path(_environment("SIGNOFF_NETLIST"))
    vdd = _vdd()
    for path, what in ((source, "slice netlist"), (INVERTER, "inverter leaf (make extracted)"), (header, "header")):
        if not path.is_file():
            raise BenchError(f"{path}: missing ({what})")
    text = source.read_text()
    ports = subckt_ports(text, CELL)
    if re.search(rf"(?im)^\.subckt[ \t]+{INVERTER_CELL}\b", text):
        raise BenchError(f"{source} defines {INVERTER_CELL}, which the bench includes from {INVERTER}")
    path = folder / "slice_bench.sp"
    path.write_text(deck(ports, str(header.resolve()), str(source.resolve()), str(INVERTER.resolve()), vdd))
    return judge(parse(simulate(path)), vdd)


# ---- Liberty path ------------------------------------------------------------------------------------------------

LIB_PREFIX = "ignel_ncl__"
SLEW_NS = 0.6 * EDGE_NS  # the bench's input slew, 20-80% of its straight ramp


def paths(rail: int, operand: str) -> tuple[tuple[str, str, str], ...]:
    """(stage, leaf instance of the schematic, input pin) from operand rail `rail` (a or b) through its input
    register to carry rail `rail` (TH23 A for a, B for b), then on through the other rail's sum gate (its
    weight-2 input A) and output register to sum rail 1 - rail."""
    return (("input register", f"Xin_{operand}{rail}", "A"), ("carry", f"Xcarry{rail}", "AB"["ab".index(operand)]),
            ("sum", f"Xsum{1 - rail}", "A"), ("output register", f"Xout_s{1 - rail}", "A"))


CARRY_STAGES = 2  # the first two stages of a path end on the carry rail


def schematic_leaves(text: str) -> dict[str, tuple[str, list[str]]]:
    """{instance: (leaf, nets)} of the slice's subcircuit in its CDL."""
    body = re.search(rf"(?ims)^\.subckt[ \t]+{CELL}\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{SCHEMATIC} has no .SUBCKT {CELL}")
    leaves = {}
    for line in body[1].splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            leaves[words[0]] = (words[-1], words[1:-1])
    return leaves


def leaf_ports(leaf: str, root: Path) -> list[str]:
    """The port order of a leaf, from its CDL (cdl/LEAF.cdl)."""
    path = root / "cdl" / f"{leaf}.cdl"
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    found = re.search(rf"(?im)^\.subckt[ \t]+{re.escape(leaf)}[ \t]+([^\n]*)$", path.read_text())
    if not found:
        raise BenchError(f"{path} has no .SUBCKT {leaf}")
    return found[1].split()


def liberty_cell(text: str, cell: str) -> str:
    """The cell group of a leaf in a library written by ignel.char."""
    found = re.search(rf"(?ms)^  cell \({re.escape(cell)}\) {{\n(.*?)^  }}\n", text)
    if not found:
        raise BenchError(f"the Liberty has no cell {cell}")
    return found[1]


def pin_caps(text: str, cell: str) -> dict[str, float]:
    """Input pin capacitance of a leaf in pF."""
    caps = {}
    for pin, body in re.findall(r"(?ms)^    pin \((\w+)\) \{\n      direction : input;\n(.*?)^    \}\n", liberty_cell(text, cell)):
        found = re.findall(r"(?m)^      capacitance : (\S+);$", body)
        if len(found) != 1 or not re.fullmatch(_NUMBER, found[0]):
            raise BenchError(f"the Liberty's {cell} pin {pin} has no capacitance")
        caps[pin] = float(found[0])
    if not caps:
        raise BenchError(f"the Liberty's {cell} has no input pin")
    return caps


def liberty_table(text: str, cell: str, pin: str, kind: str) -> tuple[list[float], list[float], list[list[float]]]:
    """The slowest of the pin's timing groups' tables of one kind (cell_rise, rise_transition), entry by entry."""
    chosen: list[list[float]] | None = None
    axes: tuple[list[float], list[float]] | None = None
    for block in re.findall(r"(?ms)^      timing \(\) \{\n(.*?)^      \}\n", liberty_cell(text, cell)):
        found = re.search(rf"(?s){kind} \(\w+\) \{{(.*?)\}}", block)
        if not re.search(rf'related_pin : "{re.escape(pin)}";', block) or not found:
            continue
        index = [re.search(rf'index_{k} \("([^"]*)"\)', found[1]) for k in (1, 2)]
        rows = re.findall(r'"([^"]*)"', found[1].split("values", 1)[-1])
        try:
            grid = ([float(x) for x in index[0][1].split(",")], [float(x) for x in index[1][1].split(",")])
            values = [[float(x) for x in row.split(",")] for row in rows]
        except (TypeError, ValueError):
            raise BenchError(f"the Liberty's {cell} {kind} table of {pin} cannot be read") from None
        if len(values) != len(grid[0]) or any(len(row) != len(grid[1]) for row in values):
            raise BenchError(f"the Liberty's {cell} {kind} table of {pin} does not fit its indexes")
        if axes is not None and grid != axes:
            raise BenchError(f"the Liberty's {cell} {kind} tables of {pin} have different indexes")
        axes = grid
        chosen = values if chosen is None else [[max(x, y) for x, y in zip(r, s)] for r, s in zip(chosen, values)]
    if chosen is None or axes is None:
        raise BenchError(f"the Liberty has no {kind} of {cell} from {pin}")
    return axes[0], axes[1], chosen


def interpolate(slews: list[float], loads: list[float], values: list[list[float]], slew: float, load: float) -> float:
    """Bilinear in slew and load inside the table; a point outside it fails (no extrapolation)."""
    def bracket(grid: list[float], x: float, what: str) -> tuple[int, float]:
        """The table index below x and the fraction of the step to x."""
        if not grid[0] <= x <= grid[-1]:
            raise BenchError(f"{what} {x:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
        i = min(max(bisect.bisect_right(grid, x) - 1, 0), len(grid) - 2)
        return i, (x - grid[i]) / (grid[i + 1] - grid[i])
    i, u = bracket(slews, slew, "slew")
    j, w = bracket(loads, load, "load")
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


def path_sum(lib_path: Path, root: Path, rail: int, operand: str, edge: str = "rise") -> list[tuple[str, str, float, float, float, float]]:
    """Each stage of one path: (stage, arc, input slew ns, load pF, delay ns, output slew ns), every output
    rising (edge "fall" reads the falling tables instead: what a swapped edge would give). A net's load is the
    Liberty capacitance of every leaf input on it in the slice (no wiring: the stand-in has none)."""
    if edge not in ("rise", "fall"):
        raise BenchError(f"edge {edge!r} is neither rise nor fall")
    for path in (lib_path, root / SCHEMATIC):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    lib = lib_path.read_text()
    leaves = schematic_leaves((root / SCHEMATIC).read_text())
    ports = {leaf: leaf_ports(leaf, root) for leaf in {leaf for leaf, _ in leaves.values()}}
    stages, slew = [], SLEW_NS
    for stage, name, pin in paths(rail, operand):
        if name not in leaves:
            raise BenchError(f"{SCHEMATIC} has no leaf {name}")
        leaf, nets = leaves[name]
        out = dict(zip(ports[leaf], nets))["Y"]
        load = sum(cap for other, on in leaves.values() for port, net in zip(ports[other], on)
                   if net == out for pin_, cap in pin_caps(lib, other).items() if pin_ == port)
        delay = interpolate(*liberty_table(lib, leaf, pin, f"cell_{edge}"), slew, load)
        out_slew = interpolate(*liberty_table(lib, leaf, pin, f"{edge}_transition"), slew, load)
        stages.append((stage, f"{leaf.removeprefix(LIB_PREFIX)} {pin} to Y ({out})", slew, load, delay, out_slew))
        slew = out_slew
    return stages


def liberty_report(lib: Path, root: Path, edge: str = "rise") -> list[str]:
    """The four paths (a or b, rail 0 or 1) stage by stage, then the worst carry and sum as lib_carry_delay_ns
    and lib_sum_delay_ns."""
    lines, carry, total = [], [], []
    for operand, rail in itertools.product("ab", (0, 1)):
        stages = path_sum(lib, root, rail, operand, edge)
        for stage, arc, slew, load, delay, out_slew in stages:
            lines.append(f"{operand}{rail}, {stage}: {arc}, slew {slew:.4f} ns, load {load * 1e3:.3f} fF: "
                         f"delay {delay:.4f} ns, output slew {out_slew:.4f} ns")
        carry.append(sum(stage[4] for stage in stages[:CARRY_STAGES]))
        total.append(sum(stage[4] for stage in stages))
    return lines + [f"lib_carry_delay_ns = {max(carry):.4f}", f"lib_sum_delay_ns = {max(total):.4f}"]


def main(argv: list[str]) -> int:
    """python3 benches/slice_bench.py [--netlist PATH]; prints `name = value` figures.

    With --log LOG --vdd V it simulates nothing: it judges the log of an earlier run and prints the figures, then
    a line a case. With --liberty LIB it prints the Liberty's path sum (stages, then sum and carry figures).
    """
    parser = argparse.ArgumentParser(prog="benches/slice_bench.py")
    parser.add_argument("--netlist", type=Path, help="the slice netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--log", type=Path, help="judge this ngspice log of an earlier run instead of simulating")
    parser.add_argument("--vdd", type=float, help="the supply of that run, in V (with --log)")
    parser.add_argument("--liberty", type=Path, help="sum this Liberty's delays along the slice's path instead")
    parser.add_argument("--edge", choices=("rise", "fall"), default="rise",
                        help="with --liberty: the output edge of every stage (fall: a swapped edge, for contrast)")
    args = parser.parse_args(argv)
    if (args.log is None) != (args.vdd is None):
        parser.error("--log and --vdd go together")
    try:
        if args.liberty is not None:
            for line in liberty_report(args.liberty, Path.cwd(), args.edge):
                print(line)
            return 0
        if args.log is None:
            figures, verdicts = run(args.netlist)
            lines: list[str] = []
        else:
            figures, verdicts = judge(parse(args.log.read_text(errors="replace")), args.vdd)
            lines = table(verdicts)
    except (BenchError, OSError) as error:
        print(f"slice bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:g}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Slice sim: the bit slice alone and four stacked, in Icarus, every printed line against a Python reference.

`python3 benches/slice_sim.py` compiles benches/slice_tb.v and benches/stack4_tb.v, each with the built slice
(build/verilog/ignel_add4_bit.v, python -m ignel slice) and the leaves' views (verilog/ignel_ncl__*.v), runs each in vvp and
judges every line: sums and carries against a full adder (a dual-rail one with NULL inputs for the stack's hold
cases), lanes against the positions worked out here from ignel.slice's lane ports (Ignel: architecture, section 6).
Prints name = value figures (also in OUT/figures.txt; the tools' output in OUT/*.log). Fails (exit 1) on a missing
tool or file, a warning or error of a tool, a line it cannot parse, a missing or extra case, a wait that ran out
or any mismatch.
"""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the project's ignel, also in a copy

from ignel import slice as bitslice  # noqa: E402

BITS = 4  # the benches' width: four slices in stack4_tb.v, and 3 x 4 + 1 lanes in both benches
BENCHES = {"slice": "slice_tb", "stack": "stack4_tb"}
RAIL = "01-x"  # a dual-rail value as printed: 1, 0, NULL, both rails high or unknown
HELD = tuple(f"{op}{bit}" for op in "ab" for bit in range(BITS)) + ("cin",)
LINE = re.compile(r"^(case|null|hold) ((?:\w+=\S+ ?)+)$")
LANE_BUS = re.compile(r"^\s*inout\s+wire\s+\[(\d+):0\]\s+lane\b", re.M)

Trit = int | None  # a dual-rail value: 0, 1 or NULL


class SimError(RuntimeError):
    """A run that cannot be made or judged; the message names the file, tool or line."""


@dataclasses.dataclass
class Verdict:
    """What one bench's lines showed: figures, and a line for each mismatch and each wait that ran out."""

    figures: dict[str, int]
    problems: list[str]


# ---- reference ---------------------------------------------------------------------------------------------------

def full_add(a: int, b: int, cin: int) -> tuple[int, int]:
    """Sum and carry of one bit."""
    return (a + b + cin) % 2, (a + b + cin) // 2


def ncl_add(a: list[Trit], b: list[Trit], cin: Trit) -> tuple[list[Trit], Trit]:
    """Dual-rail ripple adder, bit 0 first: a carry rail is set by two inputs at its value, a sum only by all three."""
    sums: list[Trit] = []
    carry = cin
    for x, y in zip(a, b):
        known = [v for v in (x, y, carry) if v is not None]
        sums.append(full_add(x, y, carry)[0] if len(known) == 3 else None)
        carry = 1 if known.count(1) >= 2 else 0 if known.count(0) >= 2 else None
    return sums, carry


def lane_index(crossing: str) -> int:
    """k of the crossing 'lanek'."""
    hit = re.fullmatch(r"lane(\d+)", crossing)
    if not hit:
        raise SimError(f"ignel.slice: lane port on crossing {crossing!r}, not a lane")
    return int(hit[1])


def top_lanes(below: dict[int, str], bit: int, bits: int = BITS) -> dict[int, str]:
    """What each top-edge lane of slice `bit` carries: its own done outputs (NAME + bit) and its bottom lanes' nets."""
    top: dict[int, str] = {}
    for port in bitslice.lane_ports(bits):
        if port.edge == "top":
            top[lane_index(port.crossing)] = f"{port.name}{bit}"
        elif port.edge == "both":
            low, high = lane_index(port.crossing), lane_index(port.top_crossing)
            if low in below:
                top[high] = below[low]
    return top


def lane_count(bits: int = BITS) -> int:
    """Lanes of a slice: its top-edge lanes (done outputs and lane bus)."""
    return sum(len([c for c in p.crossings() if c[0] == "top"]) for p in bitslice.lane_ports(bits))


def stack_lanes(bits: int = BITS) -> list[str]:
    """The source of each top-edge lane of the last bit, lane 0 first, for bits slices on the carry-in's lane 0."""
    lanes = {0: "cin"}  # the carry-in slice feeds the first lane of bit 0
    for bit in range(bits):
        lanes = top_lanes(lanes, bit, bits)
    return in_order(lanes, bits)


def in_order(lanes: dict[int, str], bits: int) -> list[str]:
    """The sources of the top-edge lanes, lane 0 first; a lane with none, or one too many, fails."""
    count = lane_count(bits)
    if sorted(lanes) != list(range(count)):
        raise SimError(f"ignel.slice: a slice's top edge carries lanes {sorted(lanes)}, not 0 .. {count - 1}")
    return [lanes[k] for k in range(count)]


def slice_lanes(bits: int = BITS) -> list[str]:
    """The source of each top-edge lane of one slice whose bottom lanes k are named 'bottomk', lane 0 first."""
    bus = sum(p.edge == "both" for p in bitslice.lane_ports(bits))
    return in_order(top_lanes({k: f"bottom{k}" for k in range(bus)}, 0, bits), bits)


def done_values(a: list[Trit], b: list[Trit], cin: Trit) -> dict[str, int]:
    """Each completion after a DATA wave: done_a, done_b, done_s of every bit and the carry-in's, 1 when complete."""
    sums, _ = ncl_add(a, b, cin)
    values = {"cin": int(cin is not None)}
    for bit, (x, y, s) in enumerate(zip(a, b, sums)):
        values |= {f"done_a{bit}": int(x is not None), f"done_b{bit}": int(y is not None),
                   f"done_s{bit}": int(s is not None)}
    return values


def alike(signatures: dict[str, tuple[int, ...]]) -> list[tuple[str, str]]:
    """Pairs of lanes whose values agree in every hold case (a check that cannot tell them apart)."""
    return [(p, q) for p, q in itertools.combinations(sorted(signatures), 2) if signatures[p] == signatures[q]]


# ---- lines -------------------------------------------------------------------------------------------------------

def parse(text: str, where: str) -> tuple[list[tuple[str, dict[str, str]]], list[str]]:
    """The case, null and hold lines of a bench's output and its timeout lines; any other line, or no 'end', fails."""
    lines = text.strip().splitlines()
    if not lines or lines[-1].strip() != "end":
        raise SimError(f"{where}: the bench did not reach its end (no 'end' line)")
    found, timeouts = [], []
    for line in lines[:-1]:
        if line.startswith("timeout "):
            timeouts.append(line.strip())
            continue
        hit = LINE.match(line.strip())
        if not hit:
            raise SimError(f"{where}: cannot parse {line.strip()!r}")
        fields = dict(pair.split("=", 1) for pair in hit[2].split())
        found.append((hit[1], fields))
    return found, timeouts


def field(fields: dict[str, str], name: str, length: int, alphabet: str, line: str) -> str:
    """One field of a line: present, of its length, of its characters."""
    value = fields.get(name)
    if value is None or len(value) != length or any(c not in alphabet for c in value):
        raise SimError(f"{line}: field {name} = {value!r}: expected {length} of {alphabet!r}")
    return value


def word(text: str) -> list[Trit]:
    """A printed word (bit 3 first, '-' NULL) as trits, bit 0 first."""
    return [None if c == "-" else int(c) for c in reversed(text)]


def printed(values: list[Trit]) -> str:
    """Trits, bit 0 first, as the bench prints a word (last bit first)."""
    return "".join("-" if v is None else str(v) for v in reversed(values))


def compare(where: str, name: str, got: str, want: str, problems: list[str]) -> int:
    """1 and a problem line when got differs from want, else 0."""
    if got == want:
        return 0
    problems.append(f"{where}: {name} = {got}, expected {want}")
    return 1


def judge_slice(text: str, bits: int = BITS) -> Verdict:
    """benches/slice_tb.v: 8 case and 8 null lines, each (a, b, cin) once; sum, carry and lanes against Python."""
    lines, timeouts = parse(text, "slice bench")
    lanes = slice_lanes(bits)
    bus = sum(source.startswith("bottom") for source in lanes)
    want_keys = set(itertools.product((0, 1), repeat=3))
    seen: dict[str, set[tuple[int, ...]]] = {"case": set(), "null": set()}
    problems = list(timeouts)
    mismatches = lane_mismatches = 0
    for kind, fields in lines:
        where = f"slice {kind} " + " ".join(f"{k}={fields.get(k)}" for k in ("a", "b", "cin"))
        if kind not in seen:
            raise SimError(f"{where}: a {kind} line in the slice bench")
        key = tuple(int(field(fields, k, 1, "01", where)) for k in ("a", "b", "cin"))
        if key in seen[kind]:
            raise SimError(f"{where}: an extra {kind} line for this case")
        seen[kind].add(key)
        s, co = full_add(*key) if kind == "case" else ("-", "-")
        bad = compare(where, "s", field(fields, "s", 1, RAIL, where), str(s), problems)
        bad |= compare(where, "co", field(fields, "co", 1, RAIL, where), str(co), problems)
        mismatches += bad
        bottom = field(fields, "bottom", bus, "01xz", where)
        done = "1" if kind == "case" else "0"
        want = "".join(bottom[int(src[6:])] if src.startswith("bottom") else done for src in lanes)
        lane_mismatches += compare(where, "lanes", field(fields, "lanes", len(lanes), "01xz", where), want, problems)
    for kind, keys in seen.items():
        if keys != want_keys:
            raise SimError(f"slice bench: no {kind} line for (a, b, cin) {sorted(want_keys - keys)}")
    figures = {"slice_cases": len(seen["case"]), "slice_null_waves": len(seen["null"]),
               "slice_mismatches": mismatches, "slice_lane_mismatches": lane_mismatches,
               "slice_timeouts": len(timeouts)}
    return Verdict(figures, problems)


def held_signal(a: list[Trit], b: list[Trit], cin: Trit) -> str:
    """The one signal a hold line holds NULL (a0 .. b3, cin)."""
    held = [f"a{k}" for k, v in enumerate(a) if v is None] + [f"b{k}" for k, v in enumerate(b) if v is None]
    held += ["cin"] if cin is None else []
    if len(held) != 1:
        raise SimError(f"hold line with NULL on {held or 'nothing'}: a hold case holds exactly one signal")
    return held[0]


def judge_stack(text: str, bits: int = BITS) -> Verdict:
    """benches/stack4_tb.v: every (a, b, cin) once and each hold case once; sums, carries, lanes against Python."""
    lines, timeouts = parse(text, "stack bench")
    lanes = stack_lanes(bits)
    nulls = {source: 0 for source in lanes}
    problems = list(timeouts)
    cases: set[tuple[int, int, int]] = set()
    holds: dict[str, tuple[int, ...]] = {}
    mismatches = lane_mismatches = 0
    for kind, fields in lines:
        where = f"stack {kind} " + " ".join(f"{k}={fields.get(k)}" for k in ("a", "b", "cin"))
        if kind == "null":
            raise SimError(f"{where}: a null line in the stack bench (its case lines carry the NULL wave)")
        alphabet = "01" if kind == "case" else "01-"
        a = word(field(fields, "a", bits, alphabet, where))
        b = word(field(fields, "b", bits, alphabet, where))
        cin = word(field(fields, "cin", 1, alphabet, where))[0]
        if kind == "case":  # the words' sum and carry out
            key = (int(printed(a), 2), int(printed(b), 2), cin)
            if key in cases:
                raise SimError(f"{where}: an extra case line for this case")
            cases.add(key)
            total = sum(key)
            sums, carry = [total >> k & 1 for k in range(bits)], total >> bits
        else:
            held = held_signal(a, b, cin)
            if held in holds:
                raise SimError(f"{where}: an extra hold line for {held}")
            sums, carry = ncl_add(a, b, cin)
        values = done_values(a, b, cin)
        want_lanes = "".join(str(values[source]) for source in lanes)
        bad = compare(where, "s", field(fields, "s", bits, RAIL, where), printed(sums), problems)
        bad |= compare(where, "co", field(fields, "co", 1, RAIL, where), printed([carry]), problems)
        bad |= compare(where, "null_s", field(fields, "null_s", bits, RAIL, where), "-" * bits, problems)
        bad |= compare(where, "null_co", field(fields, "null_co", 1, RAIL, where), "-", problems)
        mismatches += bad
        bad = compare(where, "lanes", field(fields, "lanes", len(lanes), "01xz", where), want_lanes, problems)
        bad |= compare(where, "null_lanes", field(fields, "null_lanes", len(lanes), "01xz", where),
                       "".join(str(nulls[source]) for source in lanes), problems)
        lane_mismatches += bad
        if kind == "hold":
            holds[held] = tuple(int(c) for c in want_lanes)
    want_cases = set(itertools.product(range(2 ** bits), range(2 ** bits), (0, 1)))
    if cases != want_cases:
        raise SimError(f"stack bench: {len(want_cases - cases)} cases missing, first {min(want_cases - cases)}")
    if set(holds) != set(HELD):
        raise SimError(f"stack bench: no hold line for {sorted(set(HELD) - set(holds))}")
    signatures = {lanes[k]: tuple(holds[h][k] for h in HELD) for k in range(len(lanes))}
    same = alike(signatures)
    problems += [f"stack bench: the hold cases do not tell lanes {p} and {q} apart" for p, q in same]
    figures = {"stack_cases": len(cases), "stack_hold_cases": len(holds), "stack_lanes": len(lanes),
               "stack_lanes_told_apart": len(set(signatures) - {lane for pair in same for lane in pair}),
               "stack_mismatches": mismatches, "stack_lane_mismatches": lane_mismatches,
               "stack_timeouts": len(timeouts)}
    return Verdict(figures, problems)


# ---- runs --------------------------------------------------------------------------------------------------------

def tool(name: str) -> str:
    """Path of a tool on the PATH; a missing one fails."""
    found = shutil.which(name)
    if found is None:
        raise SimError(f"{name} not on PATH: the slice benches cannot run")
    return found


def quiet(text: str, where: str) -> None:
    """Fail on a tool's warning or error line."""
    bad = [line for line in text.splitlines() if re.search(r"\b(warning|error|sorry)\b", line, re.I)]
    if bad:
        raise SimError(f"{where}: {bad[0].strip()}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))


def lane_bus(built: Path, bits: int = BITS) -> int:
    """Width of the built slice's lane bus, which must be that of a bits-wide slice."""
    if not built.is_file():
        raise SimError(f"{built}: missing (python -m ignel slice)")
    hit = LANE_BUS.search(built.read_text())
    want = sum(p.edge == "both" for p in bitslice.lane_ports(bits))
    if not hit:
        raise SimError(f"{built}: no lane bus in it")
    if int(hit[1]) + 1 != want:
        raise SimError(f"{built}: lane bus of {int(hit[1]) + 1}, the benches stack {bits} slices of {want}")
    return want


def run(command: list[str], log: Path) -> subprocess.CompletedProcess:
    """Run one tool, its output in log; a non-zero exit fails. No limit in seconds: each bench ends itself after
    its fixed cases, and every wait in it is bounded by a count of steps."""
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise SimError(f"{Path(command[0]).name} exited {done.returncode} (log {log}): {' | '.join(tail)}")
    return done


def simulate(bench: str, built: Path, views: list[Path], out: Path) -> str:
    """Icarus: compile one bench with the built slice and the views (no warning allowed, specify delays on),
    run it; its output."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    top = BENCHES[bench]
    source = ROOT / "benches" / f"{top}.v"
    for path in (source, *views):
        if not path.is_file():
            raise SimError(f"{path}: missing")
    if not views:
        raise SimError("no leaf Verilog view given")
    lane_bus(built)
    out.mkdir(parents=True, exist_ok=True)
    binary = out / f"{top}.vvp"
    done = run([iverilog, "-g2012", "-gspecify", "-Wall", "-s", top, "-o", str(binary), str(source), str(built),
                *map(str, views)], out / f"{top}_iverilog.log")
    quiet(done.stdout + done.stderr, "iverilog")
    done = run([vvp, "-n", str(binary)], out / f"{top}_vvp.log")
    quiet(done.stderr, "vvp")
    return done.stdout


JUDGES = {"slice": judge_slice, "stack": judge_stack}


def main(argv: list[str]) -> int:
    """python3 benches/slice_sim.py [--bench slice|stack ...] [--slice V] [--verilog DIR] [--out DIR]."""
    parser = argparse.ArgumentParser(prog="python3 benches/slice_sim.py")
    parser.add_argument("--bench", choices=list(BENCHES), action="append",
                        help="bench to run: slice (one bit slice) or stack (four); default both")
    parser.add_argument("--slice", type=Path, default=ROOT / "build" / "verilog" / f"{bitslice.NAME}.v",
                        help="the built slice's Verilog (default build/verilog/ignel_add4_bit.v)")
    parser.add_argument("--verilog", type=Path, default=ROOT / "verilog", help="folder of the leaves' Verilog views")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "slice_sim", help="folder of the runs' files")
    args = parser.parse_args(argv)
    figures: dict[str, int] = {}
    problems: list[str] = []
    try:
        for bench in args.bench or list(BENCHES):
            text = simulate(bench, args.slice.resolve(), sorted(args.verilog.resolve().glob("ignel_ncl__*.v")),
                            args.out.resolve())
            verdict = JUDGES[bench](text)
            figures |= verdict.figures
            problems += verdict.problems
    except SimError as error:
        print(f"slice-sim: {error}", file=sys.stderr)
        return 1
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (args.out / "figures.txt").write_text("# figures of benches/slice_sim.py\n" + text)
    print(text, end="")
    for line in problems:
        print(f"slice-sim: {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))

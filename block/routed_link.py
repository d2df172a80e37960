"""The routed block's netlist, fill leaves included, simulated in Icarus and linked in OpenSTA (make routed-link).

Icarus compiles build/block/6_final.v with block/routed_bench.v and the leaves' Verilog views (verilog/ignel_ncl__*.v),
and vvp runs the bench (every operand case, a DATA and a NULL wave each). OpenSTA (block/link.tcl) reads the
Liberty of each corner and links the netlist. Fails on a missing tool or file, any warning or error of a tool,
a bench mismatch, a figure that is missing, or an instance that some library lacks. Prints name = value figures
and writes them to build/block/link.txt; the tools' logs are build/block/link_*.log.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the ignel package of this repository, for its corners
from ignel import char  # noqa: E402

TOP = "ncl_bit"
BENCH_TOP = "routed_bench"
WAVES = 17  # the reset's NULL wave, then a DATA and a NULL wave for each of the 8 operand cases
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(")


class LinkError(RuntimeError):
    """A run that cannot be made or judged, or whose result fails; the message names the file or tool."""


def tool(name: str) -> str:
    """Path of a tool on the PATH; a missing one fails."""
    found = shutil.which(name)
    if found is None:
        raise LinkError(f"{name} not on PATH: the routed netlist cannot be checked")
    return found


def instances(netlist: Path) -> dict[str, int]:
    """Instances of the netlist's modules by master, counted from the Verilog text (a second count to OpenSTA's)."""
    if not netlist.is_file():
        raise LinkError(f"{netlist}: missing (make routed)")
    text = netlist.read_text()
    if not re.search(r"^module\s+\w+", text, re.M) or "endmodule" not in text:
        raise LinkError(f"{netlist}: no module in it")
    found: dict[str, int] = {}
    for line in text.splitlines():
        hit = INSTANCE.match(line)
        if hit and hit[1] not in KEYWORDS:
            found[hit[1]] = found.get(hit[1], 0) + 1
    if not found:
        raise LinkError(f"{netlist}: no instance in it")
    return found


def figures(text: str, where: str) -> dict[str, int]:
    """The name = value lines of a tool's output."""
    found = {}
    for line in text.splitlines():
        hit = FIGURE.match(line.strip())
        if hit:
            found[hit[1]] = int(hit[2])
    if not found:
        raise LinkError(f"{where}: no figure printed")
    return found


def quiet(text: str, where: str) -> None:
    """Fail on a tool's warning or error line."""
    bad = [line for line in text.splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]
    if bad:
        raise LinkError(f"{where}: {bad[0].strip()}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))


def judge_bench(stdout: str) -> dict[str, int]:
    """The bench's figures: every wave run, no mismatch, and its last line 'done'."""
    lines = stdout.strip().splitlines()
    if not lines or lines[-1].strip() != "done":
        raise LinkError("routed bench did not reach its end")
    found = figures(stdout, "routed bench")
    for name in ("bench_waves", "bench_mismatches"):
        if name not in found:
            raise LinkError(f"routed bench printed no {name}")
    if found["bench_waves"] != WAVES:
        raise LinkError(f"routed bench ran {found['bench_waves']} waves, expected {WAVES}")
    if found["bench_mismatches"] != 0:
        wrong = [line for line in lines if "expected" in line]
        raise LinkError(f"routed bench: {found['bench_mismatches']} mismatches, first: {wrong[0] if wrong else '?'}")
    return {k: found[k] for k in ("bench_waves", "bench_mismatches")}


def judge_sta(stdout: str, libraries: list[str], counted: dict[str, int]) -> dict[str, int]:
    """OpenSTA's figures: its instance counts equal the netlist's, and no library lacks an instance's master."""
    quiet(stdout, "OpenSTA")
    found = figures(stdout, "OpenSTA")
    fills = sum(n for master, n in counted.items() if master.startswith("ignel_ncl__fill_"))
    want = {"sta_instances": sum(counted.values()), "sta_fill_instances": fills}
    for name, value in want.items():
        if found.get(name) != value:
            raise LinkError(f"OpenSTA: {name} = {found.get(name)}, the netlist holds {value}")
    unlinked = {k: v for k, v in found.items() if k.startswith("sta_unlinked_")}
    if sorted(unlinked) != sorted(f"sta_unlinked_{lib}" for lib in libraries):
        raise LinkError(f"OpenSTA: unlinked counts for {sorted(unlinked)}, libraries read {libraries}")
    for name, value in unlinked.items():
        if value != 0:
            raise LinkError(f"OpenSTA: {name} = {value}: instances whose master that library lacks")
    return want | unlinked


def library_name(lib: Path) -> str:
    """The name of a Liberty file's library group."""
    if not lib.is_file():
        raise LinkError(f"{lib}: missing (make lib)")
    hit = re.search(r"^\s*library\s*\(\s*(\w+)\s*\)", lib.read_text(), re.M)
    if not hit:
        raise LinkError(f"{lib}: no library group")
    return hit[1]


def run(command: list[str], log: Path, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """Run one tool, its output in log; a non-zero exit fails. No limit in seconds: the bench ends itself
    after its fixed waves (block/routed_bench.v), and reading and linking one netlist has no loop to run away."""
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise LinkError(f"{Path(command[0]).name} exited {done.returncode} (log {log}): {' | '.join(tail)}")
    return done


def simulate(netlist: Path, bench: Path, views: list[Path], out: Path) -> dict[str, int]:
    """Icarus: compile the netlist, the bench and the views (no warning allowed), then run the bench."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for path in [bench, *views]:
        if not path.is_file():
            raise LinkError(f"{path}: missing")
    if not views:
        raise LinkError("no leaf Verilog view given")
    out.mkdir(parents=True, exist_ok=True)
    binary = out / "link_bench.vvp"
    # OpenROAD writes no `timescale in 6_final.v: that one warning class is off, every other is on
    done = run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", BENCH_TOP, "-o", str(binary),
                str(netlist), str(bench), *map(str, views)], out / "link_iverilog.log")
    quiet(done.stdout + done.stderr, "iverilog")
    done = run([vvp, "-n", str(binary)], out / "link_vvp.log")
    quiet(done.stderr, "vvp")
    return judge_bench(done.stdout)


def link(netlist: Path, libs: list[Path], script: Path, out: Path, counted: dict[str, int]) -> dict[str, int]:
    """OpenSTA: read every library, link the netlist (no warning allowed), count what linked."""
    sta = tool("sta")
    if not script.is_file():
        raise LinkError(f"{script}: missing")
    names = [library_name(lib) for lib in libs]
    env = dict(os.environ, LIBS=" ".join(map(str, libs)), NETLIST=str(netlist), TOP=TOP)
    done = run([sta, "-no_init", "-no_splash", "-exit", str(script)], out / "link_sta.log", env)
    return judge_sta(done.stdout + done.stderr, names, counted)


def check(netlist: Path, bench: Path, views: list[Path], libs: list[Path], script: Path, out: Path) -> dict[str, int]:
    """Every figure of the run; a LinkError at the first failure."""
    counted = instances(netlist)
    fills = sum(n for master, n in counted.items() if master.startswith("ignel_ncl__fill_"))
    if fills == 0:
        raise LinkError(f"{netlist}: no fill leaf in it, so nothing of the fills is checked")
    result = {"routed_instances": sum(counted.values()), "routed_fill_instances": fills}
    result |= simulate(netlist, bench, views, out)
    return result | link(netlist, libs, script, out, counted)


def default_libs() -> list[Path]:
    """lib/ignel_ncl__CORNER.lib of each corner of the locked limits and the configuration (ignel.char.corners)."""
    try:
        return [ROOT / "lib" / f"{char.LIBRARY}__{corner}.lib" for corner in char.corners(ROOT)]
    except char.CharError as error:
        raise LinkError(str(error)) from None


def main(argv: list[str]) -> int:
    """python3 block/routed_link.py [--netlist V] [--lib LIB ...] [--verilog DIR] [--out DIR]."""
    parser = argparse.ArgumentParser(prog="python3 block/routed_link.py")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "block" / "6_final.v")
    parser.add_argument("--lib", type=Path, action="append",
                        help="Liberty to link against (default: lib/ignel_ncl__CORNER.lib of every corner ignel.char reads)")
    parser.add_argument("--verilog", type=Path, default=ROOT / "verilog", help="folder of the leaves' Verilog views")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "block")
    args = parser.parse_args(argv)
    try:
        libs = args.lib or default_libs()
        result = check(args.netlist, Path(__file__).with_name("routed_bench.v"), sorted(args.verilog.glob("ignel_ncl__*.v")),
                       libs, Path(__file__).with_name("link.tcl"), args.out)
    except LinkError as error:
        print(f"routed-link: {error}", file=sys.stderr)
        return 1
    text = "".join(f"{name} = {value}\n" for name, value in result.items())
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "link.txt").write_text("# figures of block/routed_link.py (make routed-link)\n" + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))

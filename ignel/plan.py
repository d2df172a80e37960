"""Plan step: a leaf's columns and wires (the order and the route), the column model, and the saved plan."""
from __future__ import annotations

import dataclasses
import json
from collections import Counter
from pathlib import Path

from ignel import netlist
from ignel.rules import Rules, nm

Node = tuple[int, int, str]  # (half column, track, layer)


class PlanError(RuntimeError):
    """A saved plan that is missing or cannot be read."""


class FrameError(RuntimeError):
    """A leaf frame that the rule table does not allow (rows, contacts or poly contacts do not fit)."""


@dataclasses.dataclass(frozen=True)
class Slot:
    """One device in one column."""

    device: str
    left: str
    right: str


@dataclasses.dataclass(frozen=True)
class Column:
    """One gate column: a pfet slot over an nfet slot; gate None for a diffusion break column."""

    gate: str | None
    p: Slot | None
    n: Slot | None


@dataclasses.dataclass
class Order:
    """A leaf's columns left to right, break columns included, with the solver's figures."""

    cell: str
    columns: list[Column]
    breaks: int
    crossing: int
    status: str
    solver_stats: dict


# ---------------------------------------------------------------- column model


def gate_columns(cell: netlist.Cell) -> dict[str, int]:
    """Columns per gate signal: max(pfets, nfets) with that gate."""
    p = Counter(d.gate for d in cell.row("p"))
    n = Counter(d.gate for d in cell.row("n"))
    return {g: max(p[g], n[g]) for g in sorted(set(p) | set(n))}


def right_net(slot: Slot | None) -> str | None:
    """Net on a slot's right side; None for an empty slot."""
    return None if slot is None else slot.right


def left_net(slot: Slot | None) -> str | None:
    """Net on a slot's left side; None for an empty slot."""
    return None if slot is None else slot.left


def row_shares(left: str | None, right: str | None) -> bool:
    """One row at one boundary: both slots empty, or both occupied with one diffusion net."""
    if left is None or right is None:
        return left is None and right is None
    return left == right


def is_break(left: Column, right: Column) -> bool:
    """A diffusion break between two device columns: either row cannot share."""
    p = row_shares(right_net(left.p), left_net(right.p))
    n = row_shares(right_net(left.n), left_net(right.n))
    return not (p and n)


def crossing_nets(cell: netlist.Cell) -> list[str]:
    """Non-rail nets with a diffusion terminal in both rows."""
    p = {net for d in cell.row("p") for net in d.ends}
    n = {net for d in cell.row("n") for net in d.ends}
    return sorted((p & n) - set(netlist.RAILS))


def exposed(columns: list[Column], kind: str) -> list[set[str]]:
    """Nets one row exposes at each boundary index 0..len(columns)."""
    out: list[set[str]] = [set() for _ in range(len(columns) + 1)]
    for i, column in enumerate(columns):
        slot = column.p if kind == "p" else column.n
        if slot is not None:
            out[i].add(slot.left)
            out[i + 1].add(slot.right)
    return out


def crossing(cell: netlist.Cell, columns: list[Column]) -> int:
    """Nets that must cross between the rows: no boundary where both rows expose them."""
    both = [p & n for p, n in zip(exposed(columns, "p"), exposed(columns, "n"))]
    return sum(1 for net in crossing_nets(cell) if not any(net in b for b in both))


def with_breaks(devices: list[Column], width: int) -> list[Column]:
    """Insert `width` empty columns at every diffusion break between device columns."""
    out: list[Column] = []
    for i, column in enumerate(devices):
        if i and is_break(devices[i - 1], column):
            out.extend(Column(None, None, None) for _ in range(width))
        out.append(column)
    return out


def count_breaks(columns: list[Column]) -> int:
    """Diffusion breaks between adjacent device columns."""
    devices = [c for c in columns if c.gate is not None]
    return sum(is_break(a, b) for a, b in zip(devices, devices[1:]))


# ---------------------------------------------------------------- vertical plan


def row_widths(cell: netlist.Cell) -> tuple[float, float]:
    """The widest nfet and the widest pfet of a leaf (um): the height each diffusion row takes."""
    n = [d.w for d in cell.row("n")]
    p = [d.w for d in cell.row("p")]
    if not n or not p:
        raise FrameError(f"{cell.name}: a leaf needs an nfet and a pfet to have diffusion rows")
    return max(n), max(p)


def tap_half(r: Rules) -> int:
    """Half the height of the taps under the rails: a licon1 and its licon.5a enclosure (nm)."""
    return nm(r.value("licon.1")) // 2 + nm(r.value("licon.5a"))


def contact_y(t: int, toward: int, r: Rules) -> int:
    """The y (nm) of a diffusion contact's licon1 on track t: li.5 toward its rail (toward -1 down, 1 up),
    so that its li1 pad (li.5 above and below) ends on the far side where a wire on the track ends."""
    return t * nm(r.grid("track_um")) + toward * nm(r.value("li.5"))


def diffusion_rows(tracks: int, n_track: int, p_track: int, r: Rules,
                   wn: float, wp: float) -> tuple[tuple[int, int], tuple[int, int]]:
    """The n and p diffusion rows (nm, bottom and top): each next to its tap (difftap.3).

    A diffusion contact sits li.5 from its track toward its rail (contact_y); at the end of a diffusion
    its licon1 has licon.5a across, so the row must enclose it by licon.5c above and below (Magic's full
    rules) as well as by licon.5a.
    """
    track, height = nm(r.grid("track_um")), tracks * nm(r.grid("track_um"))
    licon, enc, c5 = nm(r.value("licon.1")), nm(r.value("licon.5a")), nm(r.value("licon.5c"))
    edge = tap_half(r) + nm(r.value("difftap.3"))
    reach = licon // 2 + max(enc, c5)
    yn, yp = contact_y(n_track, -1, r), contact_y(p_track, 1, r)
    ndiff, pdiff = (edge, edge + nm(wn)), (height - edge - nm(wp), height - edge)
    for kind, (lo, hi), y in (("n", ndiff, yn), ("p", pdiff, yp)):
        if y - lo < reach or hi - y < reach:
            raise FrameError(f"{kind} row {lo}..{hi} nm cannot enclose its contact at {y} nm by licon.5a and "
                             f"licon.5c next to its tap (difftap.3)")
    if ndiff[1] > pdiff[0]:
        raise FrameError(f"the n row ({ndiff[0]}..{ndiff[1]} nm) and p row ({pdiff[0]}..{pdiff[1]} nm) overlap "
                         f"at {tracks} tracks")
    return ndiff, pdiff


def poly_tracks(tracks: int, r: Rules, ndiff: tuple[int, int], pdiff: tuple[int, int]) -> tuple[int, ...]:
    """Tracks where a poly contact keeps licon.14 from the n row and licon.9 + psd.5a from the p row."""
    track, licon = nm(r.grid("track_um")), nm(r.value("licon.1"))
    to_n = nm(r.value("licon.14"))
    to_p = max(to_n, nm(r.value("licon.9")) + nm(r.value("psd.5a")))
    return tuple(t for t in range(1, tracks)
                 if t * track - licon // 2 - to_n >= ndiff[1] and t * track + licon // 2 + to_p <= pdiff[0])


# ---------------------------------------------------------------- wires


@dataclasses.dataclass(frozen=True)
class Frame:
    """Where things lie on the grid of one leaf."""

    half_columns: int          # cell width in half columns (the edges are 0 and this)
    tracks: int                # top rail track (10 for a 10-track leaf)
    n_track: int               # track of the n-row diffusion contacts
    p_track: int               # track of the p-row diffusion contacts
    gate_tracks: tuple[int, ...]  # tracks where a poly contact may sit
    met1_tracks: tuple[int, ...]  # tracks met1 may use (clear of the rails)

    def boundary_x(self, b: int) -> int:
        """Half column of diffusion boundary b (0 = left end of column 0)."""
        return 2 + 2 * b

    def gate_x(self, c: int) -> int:
        """Half column of column c's gate."""
        return 3 + 2 * c


@dataclasses.dataclass
class Route:
    """A routed leaf: for each net its li1 and met1 segments, vias, poly contacts and diffusion contacts."""

    cell: str
    frame: Frame
    segments: dict[str, list[tuple[Node, Node]]]
    vias: dict[str, list[tuple[int, int]]]
    poly_contacts: dict[int, int]                  # column -> track
    sd_contacts: list[tuple[str, int, int]]        # (net, half column, track)
    rail_contacts: list[tuple[str, int, int]]
    status: str
    objective: int
    stats: dict


# ---------------------------------------------------------------- saved plan


def save_plan(order: Order, rt: Route, path: Path) -> Path:
    """Write the order and route of a leaf as JSON (build/plan/CELL.json), so views redraw without solving."""
    slot = lambda s: None if s is None else [s.device, s.left, s.right]  # noqa: E731
    data = {
        "order": {"cell": order.cell, "breaks": order.breaks, "crossing": order.crossing, "status": order.status,
                  "solver_stats": order.solver_stats,
                  "columns": [[col.gate, slot(col.p), slot(col.n)] for col in order.columns]},
        "route": {"cell": rt.cell, "frame": dataclasses.asdict(rt.frame),
                  "segments": {n: [[list(a), list(b)] for a, b in s] for n, s in rt.segments.items()},
                  "vias": {n: [list(v) for v in vs] for n, vs in rt.vias.items()},
                  "poly_contacts": {str(k): v for k, v in rt.poly_contacts.items()},
                  "sd_contacts": [list(x) for x in rt.sd_contacts], "rail_contacts": [list(x) for x in rt.rail_contacts],
                  "status": rt.status, "objective": rt.objective, "stats": rt.stats},
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True))
    return path


def load_plan(path: Path) -> tuple[Order, Route]:
    """Read a plan written by save_plan; a missing or garbled file fails, naming it."""
    if not path.is_file():
        raise PlanError(f"{path}: no plan; run python -m ignel draw first")
    try:
        return _plan(json.loads(path.read_text()))
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise PlanError(f"{path}: not a plan written by ignel.plan ({type(error).__name__}: {error})") from None


def _plan(data: dict) -> tuple[Order, Route]:
    """Order and route from the JSON of a saved plan."""
    o, r = data["order"], data["route"]
    slot = lambda s: None if s is None else Slot(*s)  # noqa: E731
    order = Order(o["cell"], [Column(g, slot(p), slot(n)) for g, p, n in o["columns"]],
                  o["breaks"], o["crossing"], o["status"], o["solver_stats"])
    frame = Frame(**{k: tuple(v) if isinstance(v, list) else v for k, v in r["frame"].items()})
    node = lambda n: (n[0], n[1], n[2])  # noqa: E731
    rt = Route(r["cell"], frame, {n: [(node(a), node(b)) for a, b in s] for n, s in r["segments"].items()},
               {n: [tuple(v) for v in vs] for n, vs in r["vias"].items()},
               {int(k): v for k, v in r["poly_contacts"].items()},
               [tuple(x) for x in r["sd_contacts"]], [tuple(x) for x in r["rail_contacts"]],
               r["status"], r["objective"], r["stats"])
    return order, rt


def plan_path(cell: str, root: Path | str = ".") -> Path:
    """Where draw keeps a leaf's order and route."""
    return Path(root) / "build" / "plan" / f"{cell}.json"

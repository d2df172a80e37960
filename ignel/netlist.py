"""Netlist step: read a leaf's SPICE subcircuit into transistor graphs."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import networkx as nx

from ignel.rules import Rules, load as load_rules

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RAILS = ("VPWR", "VGND")
_NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(u|n)?$", re.IGNORECASE)


class NetlistError(ValueError):
    """A SPICE file that cannot be read; the message names the file and line."""


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor: kind 'n' or 'p', drain, gate, source, width and length in um."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    @property
    def ends(self) -> tuple[str, str]:
        """The two diffusion terminals."""
        return (self.drain, self.source)


@dataclasses.dataclass
class Cell:
    """A leaf subcircuit: name, ports in order, transistors."""

    name: str
    ports: list[str]
    devices: list[Device]

    def row(self, kind: str) -> list[Device]:
        """The devices of one diffusion row ('p' or 'n')."""
        return [d for d in self.devices if d.kind == kind]

    def graph(self, kind: str) -> nx.MultiGraph:
        """Transistor graph of one row: nets are nodes, devices are edges keyed by name."""
        g = nx.MultiGraph()
        for d in self.row(kind):
            g.add_edge(d.drain, d.source, key=d.name, gate=d.gate, w=d.w)
        return g

    def nets(self) -> set[str]:
        """Every net named by a port or a device terminal."""
        found = set(self.ports)
        for d in self.devices:
            found |= {d.drain, d.gate, d.source}
        return found


def _microns(text: str, where: str) -> float:
    m = _NUMBER.match(text)
    if not m:
        raise NetlistError(f"{where}: cannot read size '{text}'")
    value = float(m.group(1))
    return value * 1e-3 if (m.group(2) or "").lower() == "n" else value


def _lines(path: Path) -> list[tuple[int, str]]:
    """Logical lines with their first physical line number; '+' continues a line."""
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{number}: continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((number, line.strip()))
    return out


def _device(words: list[str], where: str) -> tuple[Device, str]:
    """One transistor line, and its bulk net."""
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            nodes.append(word)
    if len(nodes) != 5:
        raise NetlistError(f"{where}: a transistor needs drain gate source bulk model, got {' '.join(words)}")
    drain, gate, source, bulk, model = nodes
    kinds = {NFET: "n", PFET: "p"}
    if model not in kinds:
        raise NetlistError(f"{where}: unknown model '{model}' (expected {NFET} or {PFET})")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: transistor {words[0]} has no w= or l=")
    w, l = _microns(params["w"], where), _microns(params["l"], where)
    return Device(words[0], kinds[model], drain, gate, source, w, l), bulk


def check_device(device: Device, where: str, r: Rules) -> None:
    """W on the manufacturing grid and not below difftap.2; L the drawn gate length poly.1a."""
    grid, least, length = r.grid("manufacturing_um"), r.value("difftap.2"), r.value("poly.1a")
    for field, value in (("w", device.w), ("l", device.l)):
        if abs(value / grid - round(value / grid)) > 1e-6:
            raise NetlistError(f"{where}: {device.name} {field}={value:g} um is off the manufacturing grid "
                               f"(manufacturing_um {grid:g})")
    if device.w < least - 1e-9:
        raise NetlistError(f"{where}: {device.name} w={device.w:g} um is below difftap.2 ({least:g} um), "
                           f"the narrowest diffusion that forms a transistor")
    if abs(device.l - length) > 1e-9:
        raise NetlistError(f"{where}: {device.name} l={device.l:g} um is not the drawn gate length "
                           f"poly.1a ({length:g} um)")


def check_ports(cell: Cell, bulks: set[str], lines: dict[str, int], path: Path) -> None:
    """Every port used by a device (a fill leaf's rails excepted); every gate net a port or driven by a device."""
    used = bulks | {net for d in cell.devices for net in (d.drain, d.gate, d.source)}
    for port in cell.ports:
        if port not in used and (cell.devices or port not in RAILS):
            raise NetlistError(f"{path}:{lines['.subckt']}: port {port} of {cell.name} is used by no device")
    driven = set(cell.ports) | {net for d in cell.devices for net in d.ends}
    for d in cell.devices:
        if d.gate not in driven:
            raise NetlistError(f"{path}:{lines[d.name]}: net {d.gate}, the gate of {d.name}, is not a port of "
                               f"{cell.name} and no device drives it")


def read(path: Path | str, name: str | None = None, empty: bool = False, rules: Rules | None = None) -> Cell:
    """Read the subcircuit `name` (default: the first) from a SPICE file; empty=True admits one with no device (a fill leaf)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such SPICE file")
    r = rules or load_rules()
    cell: Cell | None = None
    done: Cell | None = None
    lines: dict[str, int] = {}  # '.subckt' and each device name -> its line, in the cell being read
    bulks: set[str] = set()     # bulk nets of the cell being read
    done_lines, done_bulks = lines, bulks
    for number, line in _lines(path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {cell.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            cell = Cell(words[1], words[2:], [])
            lines, bulks = {".subckt": number}, set()
        elif head == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if done is None and (name is None or cell.name == name):
                done, done_lines, done_bulks = cell, lines, bulks
            cell = None
        elif head.startswith("."):
            continue
        elif cell is None:
            raise NetlistError(f"{where}: device outside a .subckt: {line}")
        elif head[0] in "xm":
            device, bulk = _device(words, where)
            if device.name in lines:
                raise NetlistError(f"{where}: device {device.name} is named twice in {cell.name} (first at line {lines[device.name]})")
            check_device(device, where, r)
            cell.devices.append(device)
            lines[device.name] = number
            bulks.add(bulk)
        else:
            raise NetlistError(f"{where}: cannot read line: {line}")
    if cell is not None:
        raise NetlistError(f"{path}: .subckt {cell.name} has no .ends")
    if done is None:
        raise NetlistError(f"{path}: no subcircuit {name or ''}".rstrip())
    if not done.devices and not empty:
        raise NetlistError(f"{path}: subcircuit {done.name} has no transistors")
    check_ports(done, done_bulks, done_lines, path)
    return done


def cell_path(cell: str, root: Path | str = ".") -> Path:
    """The committed SPICE file of a leaf."""
    return Path(root) / "cells" / f"{cell}.spice"

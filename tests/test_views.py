"""Views step: LEF against the drawing, CDL against the SPICE source, and the views command."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ignel import draw, netlist, plan, threshold
from ignel.views import cdl, lef, write
from test_draw import drawn
from test_route import INV, LEAVES, ROOT, leaf

GENERATOR = "ignel views (tests)"
CELLS = [name for name in threshold.LEAVES if netlist.cell_path(name, ROOT).is_file()]  # leaves with devices, not fills


def lef_nm(text: str) -> int:
    """A LEF figure in um as integer nm."""
    return round(float(text) * 1000)


def parse_macro(text: str) -> dict:
    """SIZE, SITE, pins in order with their rectangles per layer, and OBS rectangles per layer, in nm."""
    found: dict = {"pins": {}, "obs": {}, "size": None, "site": None}
    where, layer = None, None
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "SIZE":
            found["size"] = (lef_nm(words[1]), lef_nm(words[3]))
        elif words[0] == "SITE" and len(words) == 3:
            found["site"] = words[1]
        elif words[0] == "PIN":
            where = found["pins"].setdefault(words[1], {})
        elif words[0] == "OBS":
            where = found["obs"]
        elif words[0] == "END" and len(words) == 1 and where is found["obs"]:
            where = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            if where is None:
                raise AssertionError(f"RECT outside a PIN or OBS: {raw}")
            where.setdefault(layer, set()).add(tuple(lef_nm(v) for v in words[1:5]))
    return found


@pytest.fixture(scope="module", params=LEAVES)
def leaf_lef(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory) -> tuple[draw.Drawn, str]:
    d = drawn(request.param)
    path = lef.write(d, tmp_path_factory.mktemp("lef"), GENERATOR)
    assert path.name == f"{request.param}.lef" and path.parent.name == "lef"
    return d, path.read_text()


# ---------------------------------------------------------------- LEF


def test_lef_names_its_generator(leaf_lef: tuple[draw.Drawn, str]) -> None:
    d, text = leaf_lef
    assert text.splitlines()[0] == f"# {d.cell.name}: written by {GENERATOR}; do not edit"


def test_lef_size_is_the_drawing(leaf_lef: tuple[draw.Drawn, str]) -> None:
    d, text = leaf_lef
    assert parse_macro(text)["size"] == (d.geometry.width, d.geometry.height)


def test_lef_site_and_port_order(leaf_lef: tuple[draw.Drawn, str]) -> None:
    d, text = leaf_lef
    macro = parse_macro(text)
    assert macro["site"] == "ignel_ncl"
    assert list(macro["pins"]) == d.cell.ports
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == d.cell.ports


def test_lef_directions_and_uses(leaf_lef: tuple[draw.Drawn, str]) -> None:
    d, text = leaf_lef
    for port in d.cell.ports:
        block = text.split(f"  PIN {port}\n", 1)[1].split(f"  END {port}\n", 1)[0]
        want = {"VPWR": "USE POWER", "VGND": "USE GROUND", "Y": "DIRECTION OUTPUT"}.get(port, "DIRECTION INPUT")
        assert want in block, port


def test_lef_holds_every_routing_rectangle(leaf_lef: tuple[draw.Drawn, str]) -> None:
    d, text = leaf_lef
    macro = parse_macro(text)
    tagged: dict[tuple[str, str], set] = {}
    for (layer, net), rects in d.canvas.nets.items():
        tagged.setdefault((layer, net), set()).update(rects)
    for layer in ("li1", "met1"):
        owner = {rect: net for (lay, net), rects in tagged.items() if lay == layer for rect in rects}
        for rect in d.canvas.rects[layer]:
            net = owner.get(rect)
            home = macro["pins"].get(net, {}) if net in d.cell.ports else macro["obs"]
            assert rect in home.get(layer, set()), (layer, net, rect)
        listed = set().union(*(p.get(layer, set()) for p in macro["pins"].values()), macro["obs"].get(layer, set()))
        assert listed == set(d.canvas.rects[layer]), layer


def test_lef_obstructs_inner_nets() -> None:
    d = drawn("ignel_ncl__th22_1")
    macro = parse_macro(lef.macro(d, GENERATOR))
    inner = {net for (_, net) in d.canvas.nets} - set(d.cell.ports)
    assert inner >= {"Z"}
    assert macro["obs"].get("li1") and macro["obs"].get("met1")


def test_site_lef(tmp_path: Path) -> None:
    path = write.site(tmp_path)
    assert path == tmp_path / "lef" / "ignel_ncl_site.lef"
    text = path.read_text()
    assert text.splitlines()[0].startswith("# ignel_ncl site: written by python -m ignel views")
    assert "SITE ignel_ncl" in text and "  SIZE 0.460 BY 3.400 ;" in text.splitlines()


# ---------------------------------------------------------------- CDL


def devices(cell: netlist.Cell) -> list[tuple]:
    return [(d.kind, d.drain, d.gate, d.source, d.w, d.l) for d in cell.devices]


@pytest.mark.parametrize("name", CELLS)
def test_cdl_reads_back_as_its_source(tmp_path: Path, name: str) -> None:
    source = netlist.read(netlist.cell_path(name, ROOT))
    path = cdl.write(source, tmp_path, GENERATOR)
    assert path == tmp_path / "cdl" / f"{name}.cdl"
    back = netlist.read(path)
    assert (back.name, back.ports, devices(back)) == (source.name, source.ports, devices(source))
    assert path.read_text().splitlines()[0].startswith(f"* {name}: written by {GENERATOR}")


def test_cdl_pin_kinds() -> None:
    text = cdl.text(leaf("ignel_ncl__th22_1").cell, GENERATOR)
    assert "*.PININFO A:I B:I Y:O VPWR:P VGND:G" in text.splitlines()


def test_cdl_of_a_garbled_source_fails(tmp_path: Path) -> None:
    bad = tmp_path / "cells" / f"{INV}.spice"
    bad.parent.mkdir()
    bad.write_text(netlist.cell_path(INV, ROOT).read_text().replace("w=0.63", "w=wide"))
    with pytest.raises(netlist.NetlistError, match="w=wide|wide"):
        write.one("cdl", INV, tmp_path, tmp_path / "out")
    assert not (tmp_path / "out" / "cdl").exists()


# ---------------------------------------------------------------- views command


def views(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ignel", "views", *args], cwd=ROOT, capture_output=True, text=True)


def test_views_cdl_command(tmp_path: Path) -> None:
    run = views("cdl", INV, "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    path = tmp_path / "cdl" / f"{INV}.cdl"
    assert run.stdout.strip() == str(path)
    assert path.read_text() == cdl.text(leaf(INV).cell, "python -m ignel views cdl")


def test_views_lef_without_plan_names_the_plan(tmp_path: Path) -> None:
    (tmp_path / "cells").mkdir()
    shutil.copy(netlist.cell_path(INV, ROOT), tmp_path / "cells")
    run = views("lef", INV, "--root", str(tmp_path), "--out", str(tmp_path / "out"))
    assert run.returncode != 0
    assert str(plan.plan_path(INV, tmp_path)) in run.stderr
    assert not (tmp_path / "out" / "lef").exists()


def test_views_lef_from_a_saved_plan(tmp_path: Path) -> None:
    lf = leaf(INV)
    (tmp_path / "cells").mkdir()
    shutil.copy(netlist.cell_path(INV, ROOT), tmp_path / "cells")
    plan.save_plan(lf.order, lf.route, plan.plan_path(INV, tmp_path))
    assert write.main(["lef", INV, "--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "lef" / f"{INV}.lef").read_text()
    assert text == lef.macro(drawn(INV), "python -m ignel views lef")

"""LEF antenna areas against a second count on the GDS (KLayout's netlist extraction of build/gds/CELL.gds).

GDS count: nets are traced through diff (not under poly), poly, licon1, li1, mcon and met1, named by the li1 and
met1 labels. Gate area of a pin = poly AND diff on the pin's poly net; diffusion area of Y = the diff NOT poly
pieces on net Y. The LEF figures come from the netlist (W x L) and the plan (strips cut at their gates).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ignel import draw, netlist, threshold
from ignel.views import lef

ROOT = Path(__file__).resolve().parent.parent
CELLS = threshold.LEAVES
UM2 = 1e-6  # LEF areas have six decimals: the two counts must agree to the last one


class CountError(RuntimeError):
    """A GDS whose antenna areas cannot be counted."""


def gds_areas(path: Path, cell: str, pins: list[str]) -> tuple[dict[str, float], float]:
    """({pin: gate area um2}, diffusion area on Y um2) counted on a leaf's GDS."""
    if not path.is_file():
        raise CountError(f"{path}: missing (make {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path})")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CountError(f"{path}: not a GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise CountError(f"{path}: no cell {cell}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layer = lambda name: l2n.make_layer(layout.layer(*draw.LAYERS[name]), name)  # noqa: E731
    text = lambda name: l2n.make_text_layer(layout.layer(*draw.LAYERS[name]), name)  # noqa: E731
    diff, poly, licon, li1, mcon, met1 = (layer(n) for n in ("diff", "poly", "licon1", "li1", "mcon", "met1"))
    li_label, met1_label = text("li1.label"), text("met1.label")
    sd, gate = diff - poly, diff & poly
    l2n.register(sd, "sd")
    l2n.register(gate, "gate")
    for a, b in ((sd, licon), (poly, licon), (licon, li1), (li1, mcon), (mcon, met1), (poly, gate),
                 (li1, li_label), (met1, met1_label)):
        l2n.connect(a, b)
    for one in (sd, poly, li1, met1):
        l2n.connect(one)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    if circuit is None:
        raise CountError(f"{path}: no circuit {cell} after extraction")

    def area(net_name: str, shapes: kdb.Region) -> float:
        net = circuit.net_by_name(net_name)
        if net is None:
            raise CountError(f"{path}: no net labelled {net_name}")
        return l2n.shapes_of_net(net, shapes, True).area() * layout.dbu ** 2

    return {pin: area(pin, gate) for pin in pins}, area("Y", sd)


def lef_areas(text: str) -> dict[str, dict[str, float]]:
    """{pin: {ANTENNAGATEAREA: um2, ANTENNADIFFAREA: um2}} of a LEF macro."""
    found: dict[str, dict[str, float]] = {}
    pin = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = found.setdefault(words[1], {})
        elif words[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]):
            if pin is None or len(words) != 3 or words[2] != ";":
                raise AssertionError(f"cannot read {line!r}")
            pin[words[0]] = float(words[1])
    return found


def compare(cell: str, lef_text: str, gds: Path) -> list[str]:
    """Differences between a LEF's antenna areas and the GDS count (empty when they agree)."""
    source = netlist.read(netlist.cell_path(cell, ROOT))
    pins = [p for p in source.ports if p not in lef.RAILS]
    gates, diff_y = gds_areas(gds, cell, pins)
    found = lef_areas(lef_text)
    problems = []
    for pin in pins:
        want = {"ANTENNAGATEAREA": gates[pin]} | ({"ANTENNADIFFAREA": diff_y} if pin == "Y" else {})
        got = {k: v for k, v in found.get(pin, {}).items()}
        for key in set(want) | set(got):
            if key == "ANTENNAGATEAREA" and want[key] == 0 and key not in got:
                continue
            if key not in want or key not in got or abs(want[key] - got[key]) > UM2 / 2:
                problems.append(f"{cell} {pin} {key}: LEF {got.get(key)}, GDS {want.get(key)}")
    return problems


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_antenna_equals_gds_count(cell: str) -> None:
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    assert compare(cell, text, ROOT / "build" / "gds" / f"{cell}.gds") == []
    assert "ANTENNADIFFAREA" in text.split("  PIN Y\n", 1)[1].split("  END Y\n", 1)[0]


def test_inverter_areas_written_out() -> None:
    """inv_1: A gates 0.63 x 0.15 + 0.64 x 0.15; Y's diffusion is one end piece a row, 0.28 um long
    (half column 0.23 + licon1 0.17 / 2 + licon.5a 0.04, less half the gate 0.075) by 0.63 and 0.64."""
    gates, diff_y = gds_areas(ROOT / "build" / "gds" / "ignel_ncl__inv_1.gds", "ignel_ncl__inv_1", ["A", "Y"])
    assert gates == {"A": pytest.approx(0.63 * 0.15 + 0.64 * 0.15, abs=1e-9), "Y": 0.0}
    assert diff_y == pytest.approx(0.28 * (0.63 + 0.64), abs=1e-9)
    assert lef_areas((ROOT / "lef" / "ignel_ncl__inv_1.lef").read_text()) == {
        "A": {"ANTENNAGATEAREA": 0.1905}, "Y": {"ANTENNADIFFAREA": 0.3556}, "VPWR": {}, "VGND": {}}


def test_compare_catches_one_step_off_either_way() -> None:
    """Just past the limit: Y's diffusion area 0.000001 um2 above and below the GDS count."""
    cell = "ignel_ncl__th22_1"
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert compare(cell, text, gds) == []
    value = re.search(r"ANTENNADIFFAREA (\S+) ;", text)[1]
    for shift in (1e-6, -1e-6):
        bad = text.replace(f"ANTENNADIFFAREA {value} ;", f"ANTENNADIFFAREA {float(value) + shift:.6f} ;")
        assert bad != text
        assert [p.split(":")[0] for p in compare(cell, bad, gds)] == [f"{cell} Y ANTENNADIFFAREA"]


def test_compare_catches_a_missing_and_a_doubled_gate_area() -> None:
    cell = "ignel_ncl__th23_1"
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    value = re.search(r"  PIN B\n(?:.*\n)*?    ANTENNAGATEAREA (\S+) ;", text)[1]
    doubled = text.replace(f"  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA {value} ;",
                           f"  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA {2 * float(value):.6f} ;")
    assert doubled != text
    assert [p.split(":")[0] for p in compare(cell, doubled, gds)] == [f"{cell} B ANTENNAGATEAREA"]
    missing = doubled.replace(f"    ANTENNAGATEAREA {2 * float(value):.6f} ;\n", "")
    assert [p.split(":")[0] for p in compare(cell, missing, gds)] == [f"{cell} B ANTENNAGATEAREA"]


def test_missing_gds_fails(tmp_path: Path) -> None:
    with pytest.raises(CountError, match="missing"):
        gds_areas(tmp_path / "none.gds", "ignel_ncl__inv_1", ["A"])


def test_garbled_gds_fails(tmp_path: Path) -> None:
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds at all")
    with pytest.raises(CountError, match="not a GDS"):
        gds_areas(bad, "ignel_ncl__inv_1", ["A"])


def test_unlabelled_pin_fails() -> None:
    with pytest.raises(CountError, match="no net labelled Q"):
        gds_areas(ROOT / "build" / "gds" / "ignel_ncl__inv_1.gds", "ignel_ncl__inv_1", ["Q"])


def test_lef_without_diffusion_on_y_fails() -> None:
    d = draw.redraw("ignel_ncl__inv_1", ROOT)
    d.canvas.rects["diff"] = []
    with pytest.raises(lef.AntennaError, match="Y is joined to no diffusion"):
        lef.macro(d, "test")


def test_lef_with_an_uncut_strip_fails() -> None:
    d = draw.redraw("ignel_ncl__inv_4", ROOT)
    d.canvas.rects["poly"] = d.canvas.rects["poly"][1:]
    with pytest.raises(lef.AntennaError, match="slots and .* pieces"):
        lef.macro(d, "test")


def test_lef_with_poly_short_of_the_strip_fails() -> None:
    d = draw.redraw("ignel_ncl__inv_1", ROOT)
    x0, y0, x1, y1 = d.canvas.rects["poly"][0]
    d.canvas.rects["poly"][0] = (x0, d.geometry.ndiff[0] + 5, x1, y1)
    with pytest.raises(lef.AntennaError, match="does not cross the diff strip"):
        lef.macro(d, "test")

"""The bit slice routed: strap vias and edge keep-outs of the placed DEF, the routed GDS's labels, the figures of
slices/route.tcl (slices/figures.tcl in tclsh, slices/figures.py) and their second count from the DEF."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ignel import place, rules, slice as bitslice, spec
from ignel.views import placed as placed_view

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "slices"))
import figures  # noqa: E402

KIT = rules.load(ROOT / "rules" / "sky130A.toml")
SPEC = spec.read(ROOT / "specs" / "add4.toml", ROOT / "lef")
BIT = bitslice.bit_slice(SPEC.bits)
BUILD = ROOT / "build" / "slices"


def built(path: Path) -> Path:
    """A file `make slices` writes; the test fails (never skips) where it is missing."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: make slices first")
    return path


# ---------------------------------------------------------------- strap vias


def test_strap_via_of_the_spec() -> None:
    """A 1.20 um strap on a 0.48 um rail: 3 cuts across (3 x 0.15 + 2 x 0.17 = 0.79 um, and 2 x m2.4 0.055 leaves
    0.90 <= 1.20; 4 cuts would need 1.22), 1 along (2 cuts and via.4a need 0.58 > 0.48). The cuts at -0.32, 0, 0.32 um;
    met1 0.79 + 2 x via.5a wide, 0.15 + 2 x via.4a tall; met2 the strap's width, 0.15 + 2 x m2.5 tall."""
    via = placed_view.strap_via("VGND", 1.20, 0.48, KIT)
    assert (via.columns, via.rows) == (3, 1)
    assert via.cuts == ((-395, -75, -245, 75), (-75, -75, 75, 75), (245, -75, 395, 75))
    assert via.met1 == (-480, -130, 480, 130)
    assert via.met2 == (-600, -160, 600, 160)
    assert via.name == "strap_via_VGND"


@pytest.mark.parametrize(("width", "columns"), [(0.255, 0), (0.26, 1), (0.575, 1), (0.58, 2), (1.215, 3),
                                                (1.22, 4)])
def test_cuts_across_a_strap_at_each_limit(width: float, columns: int) -> None:
    """n cuts need n x via.1a + (n - 1) x via.2 + 2 x m2.4: 0.26, 0.58, 0.90, 1.22 um; 5 nm short of each, one fewer."""
    assert placed_view.cuts_across(width, KIT.value("m2.4"), KIT) == columns


def test_a_strap_no_cut_fits_fails() -> None:
    with pytest.raises(place.PlaceError, match="no via cut fits a 0.255 um strap"):
        placed_view.strap_via("VPWR", 0.255, 0.48, KIT)


def test_rail_ys() -> None:
    """Rows 0 .. rows - 1, the lowest upright: VGND on the even rails, VPWR on the odd."""
    assert placed_view.rail_ys(2, 3.4) == {"VGND": [0.0, 6.8], "VPWR": [3.4]}
    four = placed_view.rail_ys(4, 3.4)
    assert four["VGND"] == pytest.approx([0.0, 6.8, 13.6]) and four["VPWR"] == pytest.approx([3.4, 10.2])


@pytest.fixture(scope="module")
def def_text() -> str:
    """The placed DEF of the committed placement (build/slices/ignel_add4_bit.place.json), written again."""
    placement = json.loads(built(BUILD / "ignel_add4_bit.place.json").read_text())
    views = place.views(BIT, ROOT / "lef", SPEC.column_um)
    return placed_view.def_text(placement, BIT, SPEC, views)


def special_vias(text: str) -> dict[str, list[tuple[int, int, str]]]:
    """Each special net's vias (x, y, via name), read from the SPECIALNETS section."""
    section = re.search(r"(?ms)^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text)[1]
    found: dict[str, list[tuple[int, int, str]]] = {}
    for block in section.split(";"):
        net = re.search(r"^\s*- (\S+)", block)
        if net:
            found[net[1]] = [(int(x), int(y), v) for x, y, v in
                             re.findall(r"NEW met1 0 \( (\d+) (\d+) \) (\S+)", block)]
    return found


def test_a_via_on_every_rail_of_each_strap(def_text: str) -> None:
    """Two rows: VGND's strap (x 9.43) on the rails at y 0 and 6.80, VPWR's (x 29.67) on the one at 3.40."""
    vias = special_vias(def_text)
    assert vias == {"VGND": [(9430, 0, "strap_via_VGND"), (9430, 6800, "strap_via_VGND")],
                    "VPWR": [(29670, 3400, "strap_via_VPWR")]}
    assert re.search(r"\+ ROUTED met2 1200 \( 9430 0 \) \( 9430 6800 \)", def_text)  # the strap's full height
    assert re.search(r"\+ ROUTED met2 1200 \( 29670 0 \) \( 29670 6800 \)", def_text)
    vias_section = re.search(r"(?ms)^VIAS 2 ;(.*?)^END VIAS", def_text)[1]
    assert vias_section.count("+ RECT via ") == 6  # three cuts a via, two vias


@pytest.mark.parametrize("spans", [[(10, 20), (50, 60)], [(50, 60), (10, 20)]])
def test_edge_keepouts_leave_out_each_span_in_any_order(spans: list[tuple[int, int]]) -> None:
    assert placed_view.edge_keepouts(spans, 100) == [(0, 10), (20, 50), (60, 100)]


def test_edge_keepouts_at_the_ends_and_overlapping() -> None:
    assert placed_view.edge_keepouts([(0, 10), (5, 30), (90, 100)], 100) == [(30, 90)]
    assert placed_view.edge_keepouts([], 100) == [(0, 100)]


def test_keepouts_open_over_every_crossing_pin_and_strap(def_text: str) -> None:
    """The met2 bands (m2.2 / 2 = 0.07 um) end at each pin's and strap's edge on their edge, and nowhere else."""
    section = re.search(r"(?ms)^BLOCKAGES 4 ;(.*?)^END BLOCKAGES", def_text)[1]
    rects = [(layer, [tuple(int(v) for v in r) for r in
                      re.findall(r"RECT \( (\d+) (\d+) \) \( (\d+) (\d+) \)", body)])
             for layer, body in re.findall(r"- LAYER (\w+) (.*?) ;", section)]
    assert [layer for layer, _ in rects] == ["met2", "met2", "met3", "met3"]
    for (_, boxes), edge, (y0, y1) in zip(rects, ("bottom", "top"), ((0, 70), (6730, 6800))):
        assert all((b[1], b[3]) == (y0, y1) for b in boxes)
        open_spans = [(a[2], b[0]) for a, b in zip(boxes, boxes[1:])]
        wanted = sorted([(round(SPEC.carry_x_um[c] * 1000) - 70, round(SPEC.carry_x_um[c] * 1000) + 70)
                         for p in BIT.ports for e, c in p.crossings() if e == edge]
                        + [(round(s.x_um * 1000) - 600, round(s.x_um * 1000) + 600) for s in SPEC.straps.values()])
        assert open_spans == wanted
    assert rects[2][1] == [(0, 0, 37260, 150)] and rects[3][1] == [(0, 6650, 37260, 6800)]  # m3.2 / 2


# ---------------------------------------------------------------- the routed GDS's labels


def test_every_port_labelled_on_its_met2_pin_shape() -> None:
    """Labels in the top cell on met2's label purpose, each on a met2 pin shape: a net straight through (ki, req, rst,
    lane[k]) twice, on both edges, under the net's name; every other port once; VPWR and VGND on their straps."""
    layout = db.Layout()
    layout.read(str(built(BUILD / "ignel_add4_bit.gds")))
    top = layout.cell("ignel_add4_bit")
    assert [c.name for c in layout.top_cells()] == ["ignel_add4_bit"]
    pins = [s.box for s in top.shapes(layout.layer(69, 16)).each()]
    labels: dict[str, list[tuple[int, int]]] = {}
    for shape in top.shapes(layout.layer(69, 5)).each():
        labels.setdefault(shape.text_string, []).append((shape.text.x, shape.text.y))
        assert sum(b.contains(db.Point(shape.text.x, shape.text.y)) for b in pins) == 1, shape.text_string
    wanted = {p.name: 2 if p.edge == "both" else 1 for p in BIT.ports} | {"VPWR": 1, "VGND": 1}
    assert {name: len(at) for name, at in labels.items()} == wanted
    for port in BIT.ports:
        if port.edge == "both":
            assert sorted(y for _, y in labels[port.name]) == [70, 6730], port.name
    for net, strap in SPEC.straps.items():
        assert labels[net] == [(round(strap.x_um * 1000), 3400)]


# ---------------------------------------------------------------- figures: slices/figures.tcl


HEADER = "tool net total_wl #pins #vias li1_wl met1_wl met2_wl met3_wl met4_wl met5_wl \n"


def tcl(report: Path) -> subprocess.CompletedProcess[str]:
    """wire_figures of slices/figures.tcl on one report, in tclsh."""
    script = f"source {{{ROOT / 'slices' / 'figures.tcl'}}}\nputs [wire_figures {{{report}}}]\n"
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, check=False)


def test_wire_figures_sum_each_column(tmp_path: Path) -> None:
    report = tmp_path / "wl.txt"
    report.write_text(HEADER + "drt: a 1.5 2 3 0 0.5 1.0 0 0 0\ndrt: b 10.0 3 4 0 2.0 3.0 5.0 0 0\n")
    run = tcl(report)
    assert run.returncode == 0, run.stderr
    values = dict(zip(run.stdout.split()[::2], run.stdout.split()[1::2]))
    assert float(values["wire_length_um"]) == pytest.approx(11.5)
    assert values["signal_vias"] == "7" and values["nets"] == "2"
    assert float(values["wire_met1_um"]) == pytest.approx(2.5) and float(values["wire_met3_um"]) == 5.0


@pytest.mark.parametrize(("text", "message"), [
    (None, "no wire-length report"),
    ("tool net total_wl #pins \ndrt: a 1 2\n", "does not start with the header"),
    (HEADER + "drt: a 1.5 2 x 0 0.5 1.0 0 0 0\n", "cannot read the line"),
    (HEADER + "drt: a 1.5 2 3 0 0.5\n", "cannot read the line"),
    (HEADER, "no net in the report"),
])
def test_wire_figures_refuse_a_missing_or_garbled_report(tmp_path: Path, text: str | None, message: str) -> None:
    report = tmp_path / "wl.txt"
    if text is not None:
        report.write_text(text)
    run = tcl(report)
    assert run.returncode != 0 and message in run.stderr


# ---------------------------------------------------------------- figures: slices/figures.py

FIGURES = """# figures of slices/route.tcl
router_violations = 0
nets = 2
wire_length_um = 4.10
wire_li1_um = 0.00
wire_met1_um = 1.00
wire_met2_um = 3.10
wire_met3_um = 0.00
signal_vias = 2
strap_vias = 1
gcell_um = 2.55
or_seed = 42
droute_end_iter = 64
route_s = 1.0
"""
# two nets: a (met2 0.40 + 2.70 um, a via), b (met1 1.00 um, a via, a RECT patch of met1); one strap via
ROUTED_DEF = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
SPECIALNETS 1 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met2 1200 ( 9430 0 ) ( 9430 6800 )
      NEW met1 0 ( 9430 0 ) strap_via_VGND ;
END SPECIALNETS
NETS 2 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED met2 ( 70 5270 0 ) ( 470 * )
      NEW met2 ( 470 5270 ) ( * 2570 )
      NEW met1 ( 470 2570 ) M1M2_PR ;
    - b ( PIN b ) ( u2 Y ) + USE SIGNAL
      + ROUTED met1 ( 1000 100 ) ( 2000 * )
      NEW met1 ( 2000 100 ) RECT ( -620 -150 0 150 )
      NEW li1 ( 1000 100 ) L1M1_PR ;
END NETS
END DESIGN
"""


def test_figures_read(tmp_path: Path) -> None:
    path = tmp_path / "route_figures.txt"
    path.write_text(FIGURES)
    read = figures.read_figures(path)
    assert read["router_violations"] == 0 and read["wire_met2_um"] == 3.1 and read["signal_vias"] == 2


@pytest.mark.parametrize(("text", "message"), [
    (None, "no figures file"),
    (FIGURES.replace("nets = 2", "nets = two"), r":3: cannot read 'nets = two'"),
    (FIGURES.replace("nets = 2", "nets 2"), r":3: cannot read"),
    (FIGURES.replace("strap_vias = 1\n", ""), "no strap_vias"),
    (FIGURES + "nets = 3\n", "nets given twice"),
])
def test_a_missing_or_garbled_figures_file_fails(tmp_path: Path, text: str | None, message: str) -> None:
    path = tmp_path / "route_figures.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(figures.FiguresError, match=message):
        figures.read_figures(path)


def test_def_second_count() -> None:
    """Counted from the DEF text above: met2 0.40 + 2.70 um, met1 1.00 um (the RECT patch no wire), two signal vias
    (M1M2_PR, L1M1_PR), one strap via."""
    counted = figures.def_figures(ROUTED_DEF)
    assert counted["nets"] == 2
    assert counted["wire_met2_um"] == pytest.approx(3.1) and counted["wire_met1_um"] == pytest.approx(1.0)
    assert counted["wire_length_um"] == pytest.approx(4.1)
    assert counted["signal_vias"] == 2 and counted["strap_vias"] == 1


def test_figures_and_second_count_agree(tmp_path: Path) -> None:
    path = tmp_path / "route_figures.txt"
    path.write_text(FIGURES)
    pairs = figures.compare(figures.read_figures(path), figures.def_figures(ROUTED_DEF))
    assert [key for key, _, _ in pairs][:3] == ["nets", "signal_vias", "strap_vias"]


@pytest.mark.parametrize(("first", "second", "parts"), [(1.00, 1.04, False), (1.04, 1.00, False),
                                                         (1.00, 1.06, True), (1.06, 1.00, True)])
def test_wire_length_apart_either_way(first: float, second: float, parts: bool) -> None:
    """5% apart is the bar, taken of the larger of the two, whichever count it is."""
    run = dict.fromkeys(figures.KEYS, 0.0) | {"wire_met1_um": first, "wire_length_um": first}
    counted = {"nets": 0.0, "signal_vias": 0.0, "strap_vias": 0.0, "wire_met1_um": second, "wire_length_um": second}
    if parts:
        with pytest.raises(figures.FiguresError, match="wire_length_um = .* more than 5% apart"):
            figures.compare(run, counted)
    else:
        figures.compare(run, counted)


@pytest.mark.parametrize(("first", "second"), [(110, 111), (111, 110)])
def test_a_via_count_apart_fails(first: int, second: int) -> None:
    run = dict.fromkeys(figures.KEYS, 0.0) | {"signal_vias": first}
    counted = {"nets": 0.0, "signal_vias": second, "strap_vias": 0.0}
    with pytest.raises(figures.FiguresError, match=f"signal_vias = {first} from the run, {second} counted"):
        figures.compare(run, counted)


def test_a_def_with_no_nets_fails() -> None:
    with pytest.raises(figures.FiguresError, match="no NETS section"):
        figures.def_figures("UNITS DISTANCE MICRONS 1000 ;\nSPECIALNETS 0 ;\nEND SPECIALNETS\n")


def test_the_command_fails_on_a_missing_file(tmp_path: Path) -> None:
    run = subprocess.run([sys.executable, str(ROOT / "slices" / "figures.py"), str(tmp_path / "none.txt"),
                          str(tmp_path / "none.def")], capture_output=True, text=True, check=False)
    assert run.returncode == 1 and "no figures file" in run.stderr

"""Tests of the slice spec reader: each field at its limit and just past it; missing and garbled files and LEFs."""
from __future__ import annotations

import copy
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from ignel import spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "add4.toml"
with SPEC.open("rb") as handle:
    GOOD = tomllib.load(handle)
BUILT = spec.built_leaves(ROOT / "lef")
INV_LEF = f"{ROOT / 'lef' / 'ignel_ncl__inv_1.lef'}"


def changed(**fields) -> dict:
    """The committed spec with some fields replaced (None removes one)."""
    table = copy.deepcopy(GOOD)
    for key, value in fields.items():
        if value is None:
            table.pop(key)
        else:
            table[key] = value
    return table


def carry(**nets) -> dict:
    """The committed crossings with some x replaced (None removes one)."""
    return {k: v for k, v in {**GOOD["carry_x_um"], **nets}.items() if v is not None}


def strap(net: str, **fields) -> dict:
    """The committed straps with some fields of one replaced (None removes one)."""
    straps = copy.deepcopy(GOOD["strap"])
    straps[net].update(fields)
    straps[net] = {k: v for k, v in straps[net].items() if v is not None}
    return straps


def laid(bits: int, lanes: int | None = None) -> dict:
    """The committed spec at another bit count: its lanes from 33.35 um on (past req), the width to fit them."""
    lanes = 3 * bits + 1 if lanes is None else lanes
    nets = {k: v for k, v in GOOD["carry_x_um"].items() if not k.startswith("lane")}
    nets.update({f"lane{k}": round(33.35 + 0.46 * k, 2) for k in range(lanes)})
    return changed(bits=bits, carry_x_um=nets, width_um=round(33.12 + 0.46 * max(lanes, 1), 2))


def frame(tracks: int = 10, rail: float = 0.48) -> spec.Frame:
    """A made-up built frame."""
    height = round(tracks * 0.34, 6)
    return spec.Frame(height, rail, f"made-up.lef: SIZE 1.380 BY {height:.3f}",
                      f"made-up.lef: PIN VPWR met1 RECT 0.000 0.000 1.380 {rail:.3f}")


def check(table: dict, leaves: spec.Frame = BUILT) -> spec.SliceSpec:
    return spec.parse(table, "spec", leaves)


def refused(table: dict, message: str, leaves: spec.Frame = BUILT) -> None:
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        check(table, leaves)


# ---------------------------------------------------------------- the committed spec and the scalar fields


def test_committed_spec_reads() -> None:
    s = spec.read(SPEC, ROOT / "lef")
    assert (s.bits, s.rows, s.row_tracks, s.columns, s.lanes) == (4, 2, 10, 81, 13)
    assert s.height_um == pytest.approx(6.8) and s.width_um == pytest.approx(37.26)
    assert s.straps == {"VPWR": spec.Strap(29.67, 1.2), "VGND": spec.Strap(9.43, 1.2)}
    assert list(s.carry_x_um)[:5] == ["c0", "c1", "ki", "req", "rst"]


def test_the_built_frame() -> None:
    assert (BUILT.height_um, BUILT.rail_um) == (3.4, 0.48)
    assert BUILT.height_from == f"{INV_LEF}: SIZE 1.380 BY 3.400"


@pytest.mark.parametrize("rows", [3, 5])
def test_odd_rows_rejected(rows: int) -> None:
    refused(changed(rows=rows), f"field rows = {rows} must be even")


@pytest.mark.parametrize("field, good, bad", [
    ("rows", 8, 10), ("rows", 2, 0), ("row_tracks", 24, 25), ("row_tracks", 8, 7),
    ("rail_width_um", 0.14, 0.135), ("rail_width_um", 0.85, 0.855), ("tap_spacing_um", 15.0, 15.005),
])
def test_limits(field: str, good, bad) -> None:
    """Each against a made-up frame of the good value's height and rail, so only the range is judged."""
    built = frame(good, 0.48) if field == "row_tracks" else frame(10, good) if field == "rail_width_um" else BUILT
    check(changed(**{field: good}), built)
    with pytest.raises(spec.SpecError, match=f"field {field}"):
        check(changed(**{field: bad}), built)


@pytest.mark.parametrize("good, bad", [(64, 65), (1, 0)])
def test_bits_limits(good: int, bad: int) -> None:
    assert check(laid(good)).lanes == 3 * good + 1
    refused(laid(bad), f"field bits = {bad} must be a whole number from 1 to 64")


def test_missing_field_named() -> None:
    refused(changed(rail_width_um=None), "field rail_width_um is missing")


def test_unknown_field_named() -> None:
    refused(changed(slices=6), "unknown field slices")


@pytest.mark.parametrize("field, value", [("met1_pitch_um", 0.36), ("column_um", 0.48), ("rail_layer", "met2")])
def test_fixed_fields(field: str, value) -> None:
    with pytest.raises(spec.SpecError, match=f"field {field}"):
        check(changed(**{field: value}))


# ---------------------------------------------------------------- width_um


@pytest.mark.parametrize("value", [37.265, 0, -37.26])
def test_width_off_the_column_grid(value: float) -> None:
    refused(changed(width_um=value), f"field width_um = {value} must be a positive whole number of columns (0.46 um)")


def test_width_missing_or_not_a_number() -> None:
    refused(changed(width_um=None), "field width_um is missing")
    refused(changed(width_um="37.26"), "field width_um must be a number")


# ---------------------------------------------------------------- the met2 track grid (finding R19)


@pytest.mark.parametrize("x", [0.23, 0.69, 37.03])
def test_crossing_on_the_met2_grid_reads(x: float) -> None:
    assert check(changed(carry_x_um=carry(c0=x))).carry_x_um["c0"] == x


@pytest.mark.parametrize("x", [0.235, 0.225, 14.26])  # 14.26: on the column grid, off the met2 tracks
def test_crossing_off_the_met2_grid(x: float) -> None:
    refused(changed(carry_x_um=carry(c0=x)), f"field carry_x_um.c0 = {x} is off the met2 track grid, 0.23 + k x 0.46 um")


def test_strap_on_and_off_the_met2_grid() -> None:
    assert check(changed(strap=strap("VGND", x_um=9.89))).straps["VGND"].x_um == 9.89
    refused(changed(strap=strap("VGND", x_um=9.895)), "field strap.VGND.x_um = 9.895 is off the met2 track grid")
    refused(changed(strap=strap("VGND", x_um="9.89")), "field strap.VGND.x_um = '9.89' must be a positive x in um")


def test_carry_x_shared_by_two_nets() -> None:
    refused(changed(carry_x_um={"c0": 0.69, "c1": 0.69}), "carry_x_um.c1 = 0.69 is the x of c0 too")


@pytest.mark.parametrize("value", [0, -0.23, "0.23", True])
def test_carry_x_not_a_positive_number(value) -> None:
    with pytest.raises(spec.SpecError, match="carry_x_um.c0"):
        check(changed(carry_x_um={"c0": value}))


# ---------------------------------------------------------------- m2.2 between the met2 shapes on the edge


@pytest.mark.parametrize("x", [4.83, 2.99])  # two tracks right of ki (3.91), and two left
def test_strap_to_pin_spacing(x: float) -> None:
    """Strap 1.42 um wide two tracks from ki: 0.92 - 0.71 - 0.07 = 0.14 um (m2.2); 1.43 wide: 0.135 um."""
    check(changed(strap=strap("VGND", x_um=x, width_um=1.42)))
    refused(changed(strap=strap("VGND", x_um=x, width_um=1.43)),
            f"field strap.VGND.x_um: its met2 ({x - 0.715:g} to {x + 0.715:g} um) stands 0.135 um from that of "
            f"carry_x_um.ki (3.84 to 3.98 um), under m2.2 = 0.14 um")


@pytest.mark.parametrize("x", [10.81, 8.05])  # VPWR three tracks right of VGND (9.43), and three left
def test_strap_to_strap_spacing(x: float) -> None:
    """Two straps three tracks apart: 1.24 um each leave 1.38 - 1.24 = 0.14 um; one 1.25 wide leaves 0.135 um."""
    both = {"VPWR": {"x_um": x, "width_um": 1.24}, "VGND": {"x_um": 9.43, "width_um": 1.24}}
    check(changed(strap=both))
    both["VPWR"]["width_um"] = 1.25
    refused(changed(strap=both), "field strap.VGND.x_um: its met2 (8.81 to 10.05 um) stands 0.135 um from that of "
                                 f"strap.VPWR.x_um ({x - 0.625:g} to {x + 0.625:g} um), under m2.2 = 0.14 um")


def test_strap_over_a_crossing() -> None:
    refused(changed(strap=strap("VGND", x_um=14.03)), "field strap.VGND.x_um: its met2 (13.43 to 14.63 um) overlaps "
                                                       "that of carry_x_um.c0 (13.96 to 14.1 um)")


# ---------------------------------------------------------------- inside the slice width


def test_crossing_outside_the_width() -> None:
    check(changed(carry_x_um=carry(c0=37.03)))
    refused(changed(carry_x_um=carry(c0=37.49)), "field carry_x_um.c0 = 37.49: its met2 pin (0.14 um, m2.1) spans "
                                                 "37.42 to 37.56 um, outside the slice (0 to 37.26 um)")


@pytest.mark.parametrize("net, x", [("VGND", 0.69), ("VPWR", 36.57)])
def test_strap_outside_the_width(net: str, x: float) -> None:
    """A 1.38 um strap three half-tracks from an edge touches it; 1.39 um hangs 0.005 um over."""
    check(changed(strap=strap(net, x_um=x, width_um=1.38)))
    refused(changed(strap=strap(net, x_um=x, width_um=1.39)), f"field strap.{net}.x_um = {x}: its met2 strap (1.39 um) "
            f"spans {x - 0.695:g} to {x + 0.695:g} um, outside the slice (0 to 37.26 um)")


def test_strap_hanging_over_the_edge() -> None:
    refused(changed(strap=strap("VGND", x_um=0.23)),
            "field strap.VGND.x_um = 0.23: its met2 strap (1.2 um) spans -0.37 to 0.83 um, outside the slice")


# ---------------------------------------------------------------- crossing names and lanes


@pytest.mark.parametrize("lanes", [12, 14])
def test_lane_count_other_than_bits(lanes: int) -> None:
    refused(laid(4, lanes), f"field carry_x_um holds {lanes} lanes; 13 expected from bits = 4 (3 x bits + 1)")


def test_lane_gap() -> None:
    refused(changed(carry_x_um=carry(lane5=None, lane13=33.35)),
            "field carry_x_um.lane5 is missing (lanes run lane0 ... lane12 with no gap)")


def test_five_bits_with_sixteen_lanes_reads() -> None:
    assert check(laid(5)).lanes == 16


@pytest.mark.parametrize("net", ["c0", "ki"])
def test_missing_crossing(net: str) -> None:
    refused(changed(carry_x_um=carry(**{net: None})), f"field carry_x_um.{net} is missing")


@pytest.mark.parametrize("net", ["cout", "lane05"])
def test_unknown_crossing(net: str) -> None:
    refused(changed(carry_x_um=carry(**{net: 33.35})), f"field carry_x_um.{net} is an unknown crossing "
                                                       "(c0, c1, ki, req, rst, lane0 ... lane12)")


# ---------------------------------------------------------------- straps


@pytest.mark.parametrize("net", ["VPWR", "VGND"])
def test_missing_strap(net: str) -> None:
    straps = copy.deepcopy(GOOD["strap"])
    straps.pop(net)
    refused(changed(strap=straps), f"field strap.{net} is missing")


def test_no_strap_table() -> None:
    refused(changed(strap=None), "field strap.VPWR is missing")
    refused(changed(strap=1.2), "field strap must be a table of the VPWR and VGND straps")
    refused(changed(strap=strap("VPWR") | {"VDD": {"x_um": 0.69, "width_um": 0.14}}), "field strap.VDD is an unknown strap")
    refused(changed(strap=strap("VPWR") | {"VGND": 9.43}), "field strap.VGND must be a table of x_um and width_um")


@pytest.mark.parametrize("field", ["x_um", "width_um"])
def test_strap_field_missing(field: str) -> None:
    refused(changed(strap=strap("VPWR", **{field: None})), f"field strap.VPWR.{field} is missing")


def test_strap_field_unknown() -> None:
    refused(changed(strap=strap("VPWR", layer="met2")), "field strap.VPWR.layer is unknown (a strap has x_um and width_um)")


@pytest.mark.parametrize("good, bad", [(3.0, 3.005), (0.14, 0.13)])
def test_strap_width_limits(good: float, bad: float) -> None:
    assert check(changed(strap=strap("VGND", width_um=good))).straps["VGND"].width_um == good
    refused(changed(strap=strap("VGND", width_um=bad)),
            f"field strap.VGND.width_um = {bad} must lie from 0.14 (m2.1) to 3 um (m2.3b")


def test_strap_width_off_the_double_grid() -> None:
    """A strap centred on a track needs an even count of 5 nm steps: 1.205 um puts both edges off the grid."""
    refused(changed(strap=strap("VGND", width_um=1.205)), "field strap.VGND.width_um = 1.205 must be on the 0.01 um grid")


# ---------------------------------------------------------------- the built leaves (finding R18)


def test_row_tracks_other_than_built() -> None:
    refused(changed(row_tracks=11), f"field row_tracks = 11 must equal the built leaves' height, 10 tracks "
                                    f"({INV_LEF}: SIZE 1.380 BY 3.400)")
    refused(changed(), "field row_tracks = 10 must equal the built leaves' height, 11 tracks "
                       "(made-up.lef: SIZE 1.380 BY 3.740)", frame(11))


def test_rail_width_other_than_built() -> None:
    refused(changed(rail_width_um=0.34), f"field rail_width_um = 0.34 must equal the built leaves' met1 rail, 0.48 um "
                                         f"({INV_LEF}: PIN VPWR met1 RECT 0.000 3.160 1.380 3.640)")
    refused(changed(), "field rail_width_um = 0.48 must equal the built leaves' met1 rail, 0.34 um (made-up.lef: ",
            frame(10, 0.34))


def lefs(tmp_path: Path) -> Path:
    """A copy of the committed leaf LEFs."""
    return Path(shutil.copytree(ROOT / "lef", tmp_path / "lef"))


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert text.count(old) >= 1, (path, old)
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("cell, old, new, message", [
    ("inv_1", "  SIZE 1.380 BY 3.400 ;\n", "", "0 SIZE lines, one expected"),
    ("inv_1", "  SIZE 1.380 BY 3.400 ;\n", "  SIZE 1.380 BY 3.400 ;\n  SIZE 1.380 BY 3.400 ;\n", "2 SIZE lines"),
    ("th12_1", "  PIN VGND", "  PIN GND", "no PIN VGND"),
    ("th12_1", "RECT 0.000 -0.240 2.300 0.240", "RECT 0.000 -0.240 2.000 0.240",
     "PIN VGND has no met1 rect across the leaf (x 0 to 2.3)"),
    ("fill_4", "RECT 0.000 -0.240 1.840 0.240", "RECT 0.000 -0.170 1.840 0.170",
     "the met1 rails differ: PIN VPWR 0.48 um, PIN VGND 0.34 um"),
])
def test_garbled_lef(tmp_path: Path, cell: str, old: str, new: str, message: str) -> None:
    path = lefs(tmp_path) / f"ignel_ncl__{cell}.lef"
    edit(path, old, new)
    with pytest.raises(spec.SpecError, match=re.escape(f"{path}: {message}")):
        spec.built_leaves(path.parent)


def test_lef_not_text(tmp_path: Path) -> None:
    path = lefs(tmp_path) / "ignel_ncl__th44_1.lef"
    path.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(spec.SpecError, match=re.escape(f"{path}: not a text file")):
        spec.built_leaves(path.parent)


def test_missing_lef(tmp_path: Path) -> None:
    with pytest.raises(spec.SpecError, match=re.escape(f"{tmp_path / 'lef' / 'ignel_ncl__inv_1.lef'}: missing")):
        spec.read(SPEC, tmp_path / "lef")
    (lefs(tmp_path) / "ignel_ncl__fill_2.lef").unlink()
    with pytest.raises(spec.SpecError, match=re.escape(f"{tmp_path / 'lef' / 'ignel_ncl__fill_2.lef'}: missing")):
        spec.read(SPEC, tmp_path / "lef")


@pytest.mark.parametrize("cell", ["inv_1", "th12_1"])  # the first leaf read, and a later one
def test_leaves_disagree_on_height(tmp_path: Path, cell: str) -> None:
    folder = lefs(tmp_path)
    size = re.search(r"  SIZE (\S+) BY 3.400 ;", (folder / f"ignel_ncl__{cell}.lef").read_text()).group(1)
    edit(folder / f"ignel_ncl__{cell}.lef", f"SIZE {size} BY 3.400", f"SIZE {size} BY 4.080")
    with pytest.raises(spec.SpecError, match=re.escape(f"{folder / 'ignel_ncl__th12_1.lef'}: SIZE ")) as caught:
        spec.built_leaves(folder)
    assert "the leaves' heights disagree" in str(caught.value) and "ignel_ncl__inv_1.lef: SIZE " in str(caught.value)


def test_leaves_disagree_on_rail(tmp_path: Path) -> None:
    folder = lefs(tmp_path)
    edit(folder / "ignel_ncl__th44_1.lef", "3.160 ", "3.230 ")
    edit(folder / "ignel_ncl__th44_1.lef", "3.640 ;", "3.570 ;")
    edit(folder / "ignel_ncl__th44_1.lef", "-0.240 ", "-0.170 ")
    edit(folder / "ignel_ncl__th44_1.lef", " 0.240 ;", " 0.170 ;")
    with pytest.raises(spec.SpecError, match=re.escape(f"{folder / 'ignel_ncl__th44_1.lef'}: PIN VPWR met1 RECT")) as caught:
        spec.built_leaves(folder)
    assert "the leaves' met1 rails disagree" in str(caught.value)


# ---------------------------------------------------------------- files and the command


def test_missing_and_garbled_files(tmp_path: Path) -> None:
    with pytest.raises(spec.SpecError, match="no such spec file"):
        spec.read(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("bits = = 4\n")
    with pytest.raises(spec.SpecError, match="bad.toml: cannot read"):
        spec.read(bad)


def test_command_prints_one_line(capsys: pytest.CaptureFixture) -> None:
    assert spec.main([str(SPEC), "--lef", str(ROOT / "lef")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and "width_um=37.26 columns=81 lanes=13" in out[0] and "VGND@9.43/1.2" in out[0]


def test_command_fails_on_a_bad_spec(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    bad = tmp_path / "odd.toml"
    bad.write_text(SPEC.read_text().replace("rows = 2", "rows = 3"))
    assert spec.main([str(bad), "--lef", str(ROOT / "lef")]) == 1
    assert "field rows = 3 must be even" in capsys.readouterr().out


def test_command_fails_without_the_lefs(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    assert spec.main([str(SPEC), "--lef", str(tmp_path)]) == 1
    assert capsys.readouterr().out == f"spec: {tmp_path / 'ignel_ncl__inv_1.lef'}: missing; the built leaves' height " \
                                      "and rails are read from it (make views)\n"

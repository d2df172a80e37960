"""Stack GDS (ignel.views.stack): two references of the slice's label-free copy, the stack's labels, and failures."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from ignel import cli, slice as bitslice, spec
from ignel.views import stack as stack_view

ROOT = Path(__file__).resolve().parent.parent
HEIGHT = 6.8  # two rows of 3.4 um (specs/add4.toml)
SIDE_Y = {"a0": 1.0, "a1": 1.5, "b0": 2.0, "b1": 2.5, "s0": 4.0, "s1": 4.5}
M2, M2_PIN, M2_LABEL = (69, 20), (69, 16), (69, 5)


def slice_library(drop: tuple[str, float] | None = None, no_pin: tuple[str, float] | None = None) -> gdstk.Library:
    """A made-up routed slice: a leaf with its own label, met2 drawn and pin shapes and a label for every port pin
    (crossing x from the spec, on the edge it stands on), VPWR and VGND labelled on their straps; drop leaves one
    label out, no_pin one pin shape (each by its text and y)."""
    x_of = spec.read(ROOT / "specs" / "add4.toml").carry_x_um
    leaf = gdstk.Cell("leafx")
    leaf.add(gdstk.rectangle((0, 0), (1, 1), layer=67, datatype=20), gdstk.Label("A", (0.5, 0.5), layer=67, texttype=5))
    top = gdstk.Cell(bitslice.NAME)
    top.add(gdstk.Reference(leaf, (2, 2)))
    pins = []
    for port in bitslice.bit_slice(4).ports:
        for edge, crossing in port.crossings():
            pins.append((port.name, x_of[crossing], 0.07 if edge == "bottom" else HEIGHT - 0.07))
        if port.edge in ("left", "right"):
            pins.append((port.name, 0.07 if port.edge == "left" else 37.19, SIDE_Y[port.name]))
    pins += [("VGND", 9.43, 3.0), ("VPWR", 29.67, 3.0)]
    for name, x, y in pins:
        top.add(gdstk.rectangle((x - 0.07, y - 0.07), (x + 0.07, y + 0.07), layer=M2[0], datatype=M2[1]))
        if (name, y) != no_pin:
            top.add(gdstk.rectangle((x - 0.07, y - 0.07), (x + 0.07, y + 0.07), layer=M2_PIN[0], datatype=M2_PIN[1]))
        if (name, y) != drop:
            top.add(gdstk.Label(name, (x, y), layer=M2_LABEL[0], texttype=M2_LABEL[1]))
    library = gdstk.Library()
    library.add(leaf, top)
    return library


def built_stack(source: gdstk.Library) -> gdstk.Library:
    bit = bitslice.bit_slice(4)
    return stack_view.stack_gds(source, bit, bitslice.stack(bit), HEIGHT)


def cells(library: gdstk.Library) -> dict[str, gdstk.Cell]:
    return {cell.name: cell for cell in library.cells}


def test_two_references_of_the_label_free_copy() -> None:
    found = cells(built_stack(slice_library()))
    top = found[bitslice.STACK]
    body = found[bitslice.NAME + stack_view.UNLABELLED]
    assert [(ref.cell.name, tuple(ref.origin), ref.rotation, ref.x_reflection) for ref in top.references] == \
        [(body.name, (0.0, 0.0), 0.0, False), (body.name, (0.0, HEIGHT), 0.0, False)]
    drawn = [p for p in cells(slice_library())[bitslice.NAME].polygons if (p.layer, p.datatype) == M2]
    assert body.labels == [] and len(body.polygons) == len(drawn)  # no pin shape: the stack draws its own
    assert [label.text for label in found["leafx"].labels] == ["A"]  # the leaves keep their own
    assert bitslice.NAME not in found


def expected_labels() -> set[tuple[str, float, float]]:
    """The stack's labels, written out from the lane rule: bit 0's bottom pins by the slice's names, bit 1's top
    lane k bit 1's done output (k < 3), bit 0's (k < 6), else the stack's lane[k - 6]; side pins per bit."""
    x_of = spec.read(ROOT / "specs" / "add4.toml").carry_x_um
    found = set()
    for name in ("ci0", "ci1", "ki", "req", "rst", *(f"lane[{k}]" for k in range(10))):
        crossing = {"ci0": "c0", "ci1": "c1"}.get(name, name.replace("[", "").replace("]", ""))
        found.add((name, x_of[crossing], 0.07))
    top = {"c0": "co0", "c1": "co1", "ki": "ki", "req": "req", "rst": "rst"}
    for k, done in enumerate(("done_a[1]", "done_b[1]", "done_s[1]", "done_a[0]", "done_b[0]", "done_s[0]")):
        top[f"lane{k}"] = done
    top |= {f"lane{k + 6}": f"lane[{k}]" for k in range(7)}
    found |= {(name, x_of[crossing], 2 * HEIGHT - 0.07) for crossing, name in top.items()}
    for j in (0, 1):
        for name, y in SIDE_Y.items():
            found.add((f"{name}[{j}]", 0.07 if name[0] in "ab" else 37.19, y + j * HEIGHT))
        found |= {("VGND", 9.43, 3.0 + j * HEIGHT), ("VPWR", 29.67, 3.0 + j * HEIGHT)}
    return found


def test_the_stack_labels_every_port_on_its_edges() -> None:
    top = cells(built_stack(slice_library()))[bitslice.STACK]
    labels = {(label.text, round(label.origin[0], 3), round(label.origin[1], 3)) for label in top.labels}
    assert labels == {(text, round(x, 3), round(y, 3)) for text, x, y in expected_labels()}
    assert {(label.layer, label.texttype) for label in top.labels} == {M2_LABEL}
    assert len(top.labels) == len(labels)
    # each label over its own copy of the slice's pin shape, moved with its bit
    assert {(p.layer, p.datatype) for p in top.polygons} == {M2_PIN} and len(top.polygons) == len(top.labels)
    for label in top.labels:
        assert sum(p.contain(label.origin) for p in top.polygons) == 1, label.text


def test_a_label_on_no_pin_shape_fails() -> None:
    with pytest.raises(bitslice.SliceError, match=re.escape("label ki at (3.910, 6.730) um stands on no met2 pin")):
        built_stack(slice_library(no_pin=("ki", HEIGHT - 0.07)))


@pytest.mark.parametrize("drop, port, edge", [
    (("lane[8]", 0.07), "lane[8]", "bottom"),
    (("lane[0]", HEIGHT - 0.07), "done_a[0]", "top"),  # bit 1's top lane 3 carries bit 0's done_a
    (("s1", SIDE_Y["s1"]), "s1[0]", "side"),
])
def test_a_slice_missing_a_label_fails(drop: tuple[str, float], port: str, edge: str) -> None:
    with pytest.raises(bitslice.SliceError, match=re.escape(f"port {port} has no label on its {edge} pin")):
        built_stack(slice_library(drop))


def test_a_slice_missing_a_supply_label_fails() -> None:
    with pytest.raises(bitslice.SliceError, match="no VPWR label"):
        built_stack(slice_library(("VPWR", 3.0)))


@pytest.mark.parametrize("y, edge", [(0.5, "bottom"), (HEIGHT - 0.5, "top"), (0.51, ""), (HEIGHT - 0.51, "")])
def test_a_crossing_label_stands_on_an_edge(y: float, edge: str) -> None:
    label = gdstk.Label("ki", (3.91, y))
    if edge:
        assert stack_view.label_edge(label, HEIGHT) == edge
    else:
        with pytest.raises(bitslice.SliceError, match="is on neither edge"):
            stack_view.label_edge(label, HEIGHT)


def test_a_gds_without_the_slice_fails() -> None:
    library = gdstk.Library()
    library.add(gdstk.Cell("other"))
    with pytest.raises(bitslice.SliceError, match="no top cell ignel_add4_bit .* \\(top cells: other\\)"):
        built_stack(library)


def test_the_command_writes_the_stack(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(ROOT)
    slice_library().write_gds(str(tmp_path / "slice.gds"))
    out = tmp_path / "stack.gds"
    assert cli.main(["views", "stack-gds", "--slice", str(tmp_path / "slice.gds"), "--out", str(out)]) == 0
    assert [cell.name for cell in gdstk.read_gds(str(out)).top_level()] == [bitslice.STACK]


@pytest.mark.parametrize("text, says", [(None, "no GDS of the routed slice"), (b"not a gds", "not a GDS file")])
def test_a_missing_or_garbled_slice_gds_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                               capsys: pytest.CaptureFixture, text: bytes | None, says: str) -> None:
    monkeypatch.chdir(ROOT)
    path = tmp_path / "slice.gds"
    if text is not None:
        path.write_bytes(text)
    assert cli.main(["views", "stack-gds", "--slice", str(path), "--out", str(tmp_path / "stack.gds")]) == 1
    err = capsys.readouterr().err.strip()
    assert err.startswith(f"ignel views: {path}: {says}") and "\n" not in err
    assert not (tmp_path / "stack.gds").exists()


def lef_of(tmp_path: Path, library: gdstk.Library) -> str:
    """The stack's LEF from a stack GDS written under tmp_path."""
    path = tmp_path / f"{bitslice.STACK}.gds"
    library.write_gds(str(path))
    return stack_view.stack_lef(path, spec.read(ROOT / "specs" / "add4.toml", ROOT / "lef"))


def test_the_stack_lef(tmp_path: Path) -> None:
    text = lef_of(tmp_path, built_stack(slice_library()))
    lines = text.splitlines()
    assert lines[0] == f"# {bitslice.STACK}: written by {stack_view.LEF_GENERATOR} from {tmp_path / bitslice.STACK}.gds; do not edit"
    assert "  CLASS BLOCK ;" in lines and "  SIZE 37.260 BY 13.600 ;" in lines
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert pins == [p.name for p in bitslice.stack(bitslice.bit_slice(4)).ports] + ["VPWR", "VGND"]
    ki = text.split("  PIN ki\n")[1].split("  END ki")[0]
    assert ki.count("    PORT") == 2 and "RECT 3.840 0.000 3.980 0.140 ;" in ki and "RECT 3.840 13.460 3.980 13.600 ;" in ki
    lane9 = text.split("  PIN lane[9]\n")[1].split("  END lane[9]")[0]
    assert lane9.count("    PORT") == 1  # bit 0's lane[9] leaves bit 0 in lane 12, where bit 1 has no net
    assert text.split("  PIN VGND\n")[1].split("  END VGND")[0].count("    PORT") == 2  # a strap in each bit


def test_a_missing_stack_gds_fails_in_one_line(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                               capsys: pytest.CaptureFixture) -> None:
    monkeypatch.chdir(ROOT)
    path = tmp_path / "none.gds"
    assert cli.main(["views", "stack-lef", "--gds", str(path), "--out", str(tmp_path / "x.lef")]) == 1
    assert capsys.readouterr().err.strip() == f"ignel views: {path}: no GDS (make slices)"
    assert not (tmp_path / "x.lef").exists()

"""Tests of the slice spec reader: each field at its limit and just past it; missing and garbled files."""
from __future__ import annotations

import copy
import tomllib
from pathlib import Path

import pytest

from ignel import spec

ROOT = Path(__file__).resolve().parent.parent
with (ROOT / "specs" / "add4.toml").open("rb") as handle:
    GOOD = tomllib.load(handle)


def changed(**fields) -> dict:
    """The committed spec with some fields replaced (None removes one)."""
    table = copy.deepcopy(GOOD)
    for key, value in fields.items():
        if value is None:
            table.pop(key)
        else:
            table[key] = value
    return table


def test_committed_spec_reads() -> None:
    s = spec.read(ROOT / "specs" / "add4.toml")
    assert (s.bits, s.rows, s.row_tracks) == (4, 2, 10)
    assert s.height_um == pytest.approx(6.8)


@pytest.mark.parametrize("rows", [3, 5])
def test_odd_rows_rejected(rows: int) -> None:
    with pytest.raises(spec.SpecError, match="field rows = .* must be even"):
        spec.parse(changed(rows=rows))


@pytest.mark.parametrize("field, good, bad", [
    ("bits", 64, 65), ("bits", 1, 0), ("rows", 8, 10), ("rows", 2, 0), ("row_tracks", 24, 25), ("row_tracks", 8, 7),
    ("rail_width_um", 0.14, 0.135), ("rail_width_um", 0.85, 0.855), ("tap_spacing_um", 15.0, 15.005),
])
def test_limits(field: str, good, bad) -> None:
    spec.parse(changed(**{field: good}))
    with pytest.raises(spec.SpecError, match=f"field {field}"):
        spec.parse(changed(**{field: bad}))


def test_carry_x_off_the_column_grid() -> None:
    spec.parse(changed(carry_x_um={"c0": 0.46, "c1": 0.92}))
    with pytest.raises(spec.SpecError, match=r"field carry_x_um.c1 = 0.925 is off the 0.46 um column grid"):
        spec.parse(changed(carry_x_um={"c0": 0.46, "c1": 0.925}))


def test_carry_x_shared_by_two_nets() -> None:
    with pytest.raises(spec.SpecError, match="carry_x_um.c1 = 0.92 is the x of c0 too"):
        spec.parse(changed(carry_x_um={"c0": 0.92, "c1": 0.92}))


@pytest.mark.parametrize("value", [0, -0.46, "0.46", True])
def test_carry_x_not_a_positive_number(value) -> None:
    with pytest.raises(spec.SpecError, match="carry_x_um.c0"):
        spec.parse(changed(carry_x_um={"c0": value}))


def test_missing_field_named() -> None:
    with pytest.raises(spec.SpecError, match="field rail_width_um is missing"):
        spec.parse(changed(rail_width_um=None))


def test_unknown_field_named() -> None:
    with pytest.raises(spec.SpecError, match="unknown field slices"):
        spec.parse(changed(slices=6))


@pytest.mark.parametrize("field, value", [("met1_pitch_um", 0.36), ("column_um", 0.48), ("rail_layer", "met2")])
def test_fixed_fields(field: str, value) -> None:
    with pytest.raises(spec.SpecError, match=f"field {field}"):
        spec.parse(changed(**{field: value}))


def test_missing_and_garbled_files(tmp_path: Path) -> None:
    with pytest.raises(spec.SpecError, match="no such spec file"):
        spec.read(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("bits = = 4\n")
    with pytest.raises(spec.SpecError, match="bad.toml: cannot read"):
        spec.read(bad)


def test_command_fails_on_a_bad_spec(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    bad = tmp_path / "odd.toml"
    bad.write_text((ROOT / "specs" / "add4.toml").read_text().replace("rows = 2", "rows = 3"))
    assert spec.main([str(bad)]) == 1
    assert "field rows = 3 must be even" in capsys.readouterr().out

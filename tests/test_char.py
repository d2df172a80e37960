"""Char step: arcs and their when, the runs that reach each state, ngspice measures, the worst-state merge."""
from __future__ import annotations

import itertools
import json
import os
from pathlib import Path

import pytest

from ignel import char
from ignel.views import liberty

TH22, TH23, TH34W2, TH22N = "ignel_ncl__th22_1", "ignel_ncl__th23_1", "ignel_ncl__th34w2_1", "ignel_ncl__th22n_1"


def arc(cell: str, name: str) -> char.Arc:
    """One arc of a leaf by run name."""
    return {a.name: a for a in char.arcs(cell)}[name]


def on(a: char.Arc) -> set[tuple[int, ...]]:
    """The side vectors on which the arc's when holds."""
    return {v for v in itertools.product((0, 1), repeat=len(a.side)) if char.holds(a.when, dict(zip(a.side, v)))}


def test_th22_when():
    assert arc(TH22, "A_rise").when == "B" and arc(TH22, "A_fall").when == "!B"
    assert arc(TH22, "B_rise").states == ((1,),) and arc(TH22, "B_fall").states == ((0,),)
    assert {a.sense for a in char.arcs(TH22)} == {"positive_unate"}


def test_th23_set_arc_needs_exactly_one_side_input():
    a = arc(TH23, "A_rise")
    assert a.side == ("B", "C") and set(a.states) == {(0, 1), (1, 0)} == on(a)
    assert on(arc(TH23, "A_fall")) == {(0, 0)}


def test_th34w2_set_arc_from_a_is_where_a_completes_the_sum():
    a = arc(TH34W2, "A_rise")  # A weighs 2: B + C + D is 1 or 2 before it
    wanted = {v for v in itertools.product((0, 1), repeat=3) if 1 <= sum(v) <= 2}
    assert a.side == ("B", "C", "D") and set(a.states) == wanted == on(a)
    b = arc(TH34W2, "B_rise")  # 2A + C + D is exactly 2 before B
    assert b.side == ("A", "C", "D") and set(b.states) == {(1, 0, 0), (0, 1, 1)} == on(b)
    assert on(arc(TH34W2, "B_fall")) == {(0, 0, 0)}


def test_every_when_holds_exactly_on_its_states():
    for cell in char.LEAVES:
        for a in char.arcs(cell):
            assert on(a) == set(a.states), (cell, a.name, a.when)


def test_th22n_rst_is_a_clear_and_its_release_sets():
    clear, release = arc(TH22N, "RST_fall"), arc(TH22N, "RST_rise")
    assert (clear.kind, clear.sense, set(clear.states)) == ("clear", "negative_unate", {(0, 1), (1, 0), (1, 1)})
    assert (release.kind, release.when) == ("combinational", "A&B")
    assert arc(TH22N, "A_rise").when == "B&!RST"


def test_arc_count():
    assert sum(len(char.arcs(c)) for c in char.LEAVES) == 46


def test_fill_has_no_function():
    with pytest.raises(char.CharError):
        char.arcs("ignel_ncl__fill_1")


def test_path_reaches_held_states_from_a_forced_one():
    assert char.path(TH22, (0, 1), 0) == [(0, 0), (0, 1)]
    assert char.path(TH22, (1, 0), 1) == [(1, 1), (1, 0)]
    assert char.path(TH22N, (1, 1, 1), 0) == [(1, 1, 1)]


def test_garbled_when_fails():
    with pytest.raises(char.CharError):
        char.holds("A; import os", {"A": 1})


GOOD = """delay_s_0_0_0       =  1.484036e-10 targ=  3.431739e-09 trig=  3.283335e-09
slew_s_0_0_0        =  6.514568e-11 targ=  3.465857e-09 trig=  3.400712e-09
"""


def test_parse_reads_measures():
    assert char.parse(GOOD, ["delay_s_0_0_0", "slew_s_0_0_0"]) == {"delay_s_0_0_0": 1.484036e-10, "slew_s_0_0_0": 6.514568e-11}


def test_parse_missing_measure_fails():
    with pytest.raises(char.CharError, match="no value"):
        char.parse(GOOD, ["delay_s_0_0_0", "slew_s_0_0_0", "qdd_c_0_0_0"])


def test_parse_failed_measure_fails():
    with pytest.raises(char.CharError, match="failed"):
        char.parse(GOOD + " meas tran qdd_c_0_0_0 integ i(vvpwr) from=1n to=2n failed!\n", ["delay_s_0_0_0"])


def test_parse_garbled_value_fails():
    with pytest.raises(char.CharError, match="no number"):
        char.parse(GOOD.replace("1.484036e-10", "1.48x"), ["delay_s_0_0_0"])


def test_parse_error_line_fails():
    with pytest.raises(char.CharError):
        char.parse("Error: no such vector y\n" + GOOD, ["delay_s_0_0_0"])


def test_worst_takes_the_slower_state_in_either_order():
    slow, fast = [[2.0, 1.0]], [[1.0, 3.0]]
    assert char.worst([slow, fast]) == [[2.0, 3.0]] == char.worst([fast, slow])


def test_worst_of_nothing_or_unequal_shapes_fails():
    with pytest.raises(char.CharError):
        char.worst([])
    with pytest.raises(char.CharError):
        char.worst([[[1.0, 2.0]], [[1.0]]])


def values(a: char.Arc, corner: char.Corner, yend: float) -> dict[str, float]:
    """Made-up measures of every point of an arc, with Y ending at yend volts."""
    found = {}
    for s, i, j in itertools.product(range(len(a.states)), range(len(char.SLEWS_NS)), range(len(char.LOADS_PF))):
        key = f"{s}_{i}_{j}"
        found |= {f"delay_s_{key}": 1e-10, f"slew_s_{key}": 5e-11, f"qdd_c_{key}": -1e-14, f"idd_a_{key}": 0.0,
                  f"qin_c_{key}": -7e-15, f"iin_a_{key}": 0.0, f"yend_v_{key}": yend}
    return found


def test_output_just_off_its_rail_fails():
    corner, a = char.Corner("tt", "tt", 1.8, 25.0), arc(TH22, "A_rise")
    ok = char.figures(TH22, corner, a, values(a, corner, 1.8 - 0.019 * 1.8))
    assert ok["delay_ns"][0][0][0] == pytest.approx(0.1)
    assert ok["charge_fc"][0][0][0] == pytest.approx(7.0)
    with pytest.raises(char.CharError, match="not at its rail"):
        char.figures(TH22, corner, a, values(a, corner, 1.8 - 0.021 * 1.8))


def test_energy_leaves_out_the_load_on_a_rise():
    corner, a = char.Corner("tt", "tt", 1.8, 25.0), arc(TH22, "A_rise")
    got = char.figures(TH22, corner, a, values(a, corner, 1.8))
    load = char.loads_pf(TH22)[2]
    assert got["energy_fj"][0][0][2] == pytest.approx(1.8 * 10.0 - load * 1e3 * 1.8 ** 2)


def test_statetable_of_th22n():
    rows = " ".join(char.statetable(TH22N))
    assert '("A B RST", "IQ")' in rows and "- - H : - : L" in rows and "H H L : - : H" in rows
    assert "H L L : - : N" in rows and "L L L : - : L" in rows


def test_leakage_states_name_y_only_where_held():
    assert char.rest_when(TH22, (0, 1), 1) == "!A&B&Y"
    assert char.rest_when(TH22, (1, 1), 1) == "A&B"
    assert len(char.rests(TH22)) == 6


def test_corners_missing_or_garbled_fail(tmp_path: Path):
    with pytest.raises(char.CharError, match="missing"):
        char.corners(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / char.LIMITS).write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(char.CharError, match="cannot read"):
        char.corners(tmp_path)


ROOT = Path(__file__).resolve().parent.parent
FF = '[[corner]]\nname = "ff"\nprocess = "ff"\nvdd = 1.95\ntemp = -40\nlib = ["lib/ignel_ncl__ff.lib"]\n'
LOCKED_LIB = '[[corner]]\nname = "tt"\nlib = ["lib/ignel_ncl__tt.lib"]\n'


def configured(tmp_path: Path, text: str) -> Path:
    """A root with the locked limits and a configuration of the given [[corner]] text."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / char.LIMITS).write_text((ROOT / char.LIMITS).read_text())
    (tmp_path / char.CONFIG).write_text('include = "signoff/leaves.limits.toml"\n' + text)
    return tmp_path


def test_corners_are_the_locked_ones_then_the_configuration_s():
    table = char.corners(ROOT)
    assert list(table) == ["tt", "ss", "ff"]
    assert table["ff"] == char.Corner("ff", "ff", 1.95, -40.0)
    assert table["ss"] == char.Corner("ss", "ss", 1.6, 100.0)


def test_ff_is_read_from_the_configuration(tmp_path: Path):
    assert list(char.corners(configured(tmp_path, LOCKED_LIB))) == ["tt", "ss"]
    table = char.corners(configured(tmp_path, LOCKED_LIB + FF))
    assert list(table) == ["tt", "ss", "ff"] and table["ff"] == char.Corner("ff", "ff", 1.95, -40.0)


@pytest.mark.parametrize("text", [FF + FF, LOCKED_LIB + LOCKED_LIB, FF + '[[corner]]\nname = "ss"\nvdd = 1.6\n',
                                  '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'])
def test_a_corner_named_twice_fails(tmp_path: Path, text: str):
    with pytest.raises(char.CharError, match=r"leaves\.toml: corner (ff|ss|tt) is named twice"):
        char.corners(configured(tmp_path, text))


@pytest.mark.parametrize("text", [FF.replace("vdd = 1.95", 'vdd = "high"'), FF.replace("temp = -40\n", ""),
                                  FF.replace("temp = -40", "temp = nan"), FF.replace('process = "ff"', "process = 3"),
                                  FF.replace('name = "ff"\n', ""), FF.replace("vdd = 1.95", "vdd = 1.95.0"),
                                  'corner = "ff"\n'])
def test_a_garbled_ff_entry_fails(tmp_path: Path, text: str):
    with pytest.raises(char.CharError, match=r"leaves\.toml: cannot read the corners"):
        char.corners(configured(tmp_path, text))


def test_a_missing_configuration_fails(tmp_path: Path):
    configured(tmp_path, FF)
    (tmp_path / char.CONFIG).unlink()
    with pytest.raises(char.CharError, match=r"signoff/leaves\.toml: missing"):
        char.corners(tmp_path)


def test_stamp_is_rewritten_only_when_the_corner_changes(tmp_path: Path):
    out = tmp_path / "corner" / "ff.txt"
    ff = char.Corner("ff", "ff", 1.95, -40.0)
    assert char.stamp(ff, out).read_text() == "ff ff 1.95 V -40 C\n"
    os.utime(out, (1, 1))
    char.stamp(ff, out)
    assert out.stat().st_mtime == 1
    char.stamp(char.Corner("ff", "ff", 1.9, -40.0), out)
    assert out.stat().st_mtime > 1 and out.read_text() == "ff ff 1.9 V -40 C\n"


def test_missing_or_garbled_run_fails(tmp_path: Path):
    corner = char.Corner("tt", "tt", 1.8, 25.0)
    with pytest.raises(char.CharError, match="missing"):
        char.results_of(TH22, corner, tmp_path)
    folder = char.run_dir(tmp_path, "tt", TH22)
    folder.mkdir(parents=True)
    for name in [a.name for a in char.arcs(TH22)] + ["leakage"]:
        (folder / f"{name}.json").write_text(json.dumps({}))
    (folder / "A_rise.json").write_text("{ not json")
    with pytest.raises(char.CharError, match="not JSON"):
        char.results_of(TH22, corner, tmp_path)


def test_missing_netlist_fails(tmp_path: Path):
    with pytest.raises(char.CharError, match="missing"):
        char.deck(TH22, char.Corner("tt", "tt", 1.8, 25.0), arc(TH22, "A_rise"), tmp_path)


def test_leakage_state_just_off_its_level_fails():
    corner = char.Corner("tt", "tt", 1.8, 25.0)
    states = char.rests(TH22)
    values = {f"leak_w_{k}": 2e-10 for k in range(len(states))}
    values |= {f"y_v_{k}": y * 1.8 + (0.09 * 1.8 if y == 0 else -0.09 * 1.8) for k, (_, y) in enumerate(states)}
    assert char.leakage_figures(TH22, corner, values)["states"][0]["power_nw"] == pytest.approx(0.2)
    k = next(k for k, (_, y) in enumerate(states) if y == 0)
    with pytest.raises(char.CharError, match="loses"):
        char.leakage_figures(TH22, corner, values | {f"y_v_{k}": 0.11 * 1.8})


def test_timing_groups_share_a_when_only_where_it_is_one():
    names = {c: {a.name: {} for a in char.arcs(c)} for c in ("ignel_ncl__th12_1", TH22, TH22N)}
    assert len(char._groups("ignel_ncl__th12_1", names["ignel_ncl__th12_1"])) == 2
    assert len(char._groups(TH22, names[TH22])) == 4
    assert len(char._groups(TH22N, names[TH22N])) == 6
    with pytest.raises(char.CharError, match="no run"):
        char._groups(TH22, {"A_rise": {}})


def library(rise: tuple[float, float]) -> str:
    """A library written here, cut down: TH22 with two timing groups on A, one on B."""
    def group(pin: str, edge: str, value: float) -> str:
        rows = ", \\\n".join(f'"{value + 1}, {value + 2}"' if k else f'"{value - 1}, {value}"' for k in range(2))
        return (f'      timing () {{\n        related_pin : "{pin}";\n        cell_{edge} (ignel_ncl_delay) {{\n'
                f'          index_1 ("0.01, 0.03");\n          index_2 ("0.0005, 0.002");\n          values ( \\\n{rows});\n        }}\n      }}\n')
    body = group("A", "rise", rise[0]) + group("A", "rise", rise[1]) + group("A", "fall", 5) + group("B", "rise", 6) + group("B", "fall", 7)
    return f"library (x) {{\n  cell ({TH22}) {{\n    pin (Y) {{\n{body}    }}\n  }}\n}}\n"


def test_specify_takes_the_slower_group_in_either_order(tmp_path: Path):
    lib = tmp_path / "x.lib"
    for rise in ((3.0, 4.0), (4.0, 3.0)):
        lib.write_text(library(rise))
        lines = char.specify(TH22, lib)
        assert "(A => Y) = (6.000, 7.000);" in lines[2] and "(B => Y) = (8.000, 9.000);" in lines[3]
        assert "0.03 ns input slew, 2 fF load" in lines[0]


def test_specify_missing_or_garbled_fails(tmp_path: Path):
    with pytest.raises(char.CharError, match="missing"):
        char.specify(TH22, tmp_path / "none.lib")
    lib = tmp_path / "x.lib"
    lib.write_text(library((3.0, 4.0)).replace('"4.0, 5.0"', '"4.0"'))
    with pytest.raises(char.CharError, match="cannot be read"):
        char.specify(TH22, lib)
    lib.write_text(library((3.0, 4.0)).replace('related_pin : "B"', 'related_pin : "A"'))
    with pytest.raises(char.CharError, match="lacks"):
        char.specify(TH22, lib)
    with pytest.raises(char.CharError, match="no cell"):
        char.specify("ignel_ncl__th23_1", lib)


def run_files(tmp_path: Path, cell: str, corner: char.Corner) -> None:
    """Made-up run files of every arc and the leakage of a leaf, as `char --run` writes them."""
    folder = char.run_dir(tmp_path, corner.name, cell)
    folder.mkdir(parents=True)
    for a in char.arcs(cell):
        data = char.figures(cell, corner, a, values(a, corner, corner.vdd * a.out_edge))
        (folder / f"{a.name}.json").write_text(json.dumps(data))
    leak = {f"leak_w_{k}": 1e-10 * (k + 1) for k in range(len(char.rests(cell)))}
    leak |= {f"y_v_{k}": y * corner.vdd for k, (_, y) in enumerate(char.rests(cell))}
    (folder / "leakage.json").write_text(json.dumps(char.leakage_figures(cell, corner, leak)))


def test_fragment_and_merge(tmp_path: Path):
    corner = char.Corner("tt", "tt", 1.8, 25.0)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / f"{TH22N}.lef").write_text("MACRO x\n  SIZE 6.440 BY 4.080 ;\nEND x\n")
    run_files(tmp_path, TH22N, corner)
    text = char.write_fragment(TH22N, corner, tmp_path).read_text()
    assert text.startswith("/*") and "written by ignel.char" in text.splitlines()[0]
    assert "area : 26.2752;" in text and 'state_function : "IQ";' in text and "timing_type : clear;" in text
    assert text.count("timing () {") == 6 and text.count("leakage_power () {") == len(char.rests(TH22N))
    assert "capacitance : 0.00388889;" in text  # 7 fC over 1.8 V
    whole = liberty.merge(corner, tmp_path, (TH22N,), ()).read_text()
    assert whole.splitlines()[0].startswith("/* ignel_ncl__tt: written by ignel.views.liberty")
    assert whole.count("cell (") == 1 and whole.rstrip().endswith("}")
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.merge(corner, tmp_path, (TH22,), ())


@pytest.mark.parametrize("corner, name", [(char.Corner("tt", "tt", 1.8, 25.0), "tt_025C_1v80"),
                                          (char.Corner("ss", "ss", 1.6, 100.0), "ss_100C_1v60"),
                                          (char.Corner("ff", "ff", 1.95, -40.0), "ff_n40C_1v95")])
def test_operating_conditions_name_has_no_minus_sign(corner: char.Corner, name: str):
    head = char.library_header(corner, ["test"])
    assert f"operating_conditions ({name}) {{" in head and f"default_operating_conditions : {name};" in head
    assert f"nom_temperature : {corner.temp:g};" in head


def test_deck_needs_the_kit_models(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "ignel_ncl__inv_1.spice").write_text("* empty\n")
    corner = char.Corner("tt", "tt", 1.8, 25.0)
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(char.CharError, match="PDK_ROOT=/nonexistent/nokit holds no sky130A models"):
        char.header("ignel_ncl__inv_1", corner, tmp_path, "title")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(char.CharError, match="PDK_ROOT is not set"):
        char.header("ignel_ncl__inv_1", corner, tmp_path, "title")


def slew_library(rise: tuple[float, float], fall: str = "5") -> str:
    """A library written here, cut down: INV with two timing groups on A, each with its transition tables."""
    def group(value: float, fall_value: str) -> str:
        tables = ""
        for edge, v in (("rise", f"{value}"), ("fall", fall_value)):
            tables += (f"        {edge}_transition (ignel_ncl_delay) {{\n          index_1 (\"0.01, 0.03\");\n"
                       f"          index_2 (\"0.0005, 0.002\");\n          values ( \\\n\"0.1, 0.2\", \\\n\"0.3, {v}\");\n        }}\n")
        return f'      timing () {{\n        related_pin : "A";\n{tables}      }}\n'
    body = group(rise[0], fall) + group(rise[1], "4")
    return f"library (x) {{\n  cell (ignel_ncl__inv_1) {{\n    pin (Y) {{\n{body}    }}\n  }}\n}}\n"


def test_slews_take_the_slower_group_in_either_order(tmp_path: Path, monkeypatch: pytest.MonkeyPatch):
    monkeypatch.setattr(char, "SPECIFY_AT", (1, 1))
    lib = tmp_path / "x.lib"
    for rise in ((3.0, 4.5), (4.5, 3.0)):
        lib.write_text(slew_library(rise))
        assert char.slews("ignel_ncl__inv_1", lib) == (0.03, 0.002, {"A": {"rise": 4.5, "fall": 5.0}})
    assert char.slews("ignel_ncl__inv_1", lib, at=(0, 1)) == (0.01, 0.002, {"A": {"rise": 0.2, "fall": 0.2}})


def test_slews_missing_or_garbled_fail(tmp_path: Path, monkeypatch: pytest.MonkeyPatch):
    monkeypatch.setattr(char, "SPECIFY_AT", (1, 1))
    with pytest.raises(char.CharError, match="missing"):
        char.slews("ignel_ncl__inv_1", tmp_path / "none.lib")
    lib = tmp_path / "x.lib"
    for garbled in ("x", "nan"):
        lib.write_text(slew_library((3.0, 4.0), fall=garbled))
        with pytest.raises(char.CharError, match="fall_transition table that cannot be read"):
            char.slews("ignel_ncl__inv_1", lib)
    lib.write_text(slew_library((3.0, 4.0)).replace("fall_transition", "fall_other"))
    with pytest.raises(char.CharError, match="lacks a rise or fall slew"):
        char.slews("ignel_ncl__inv_1", lib)
    lib.write_text(slew_library((3.0, 4.0)))
    with pytest.raises(char.CharError, match="cannot be read"):
        char.slews("ignel_ncl__inv_1", lib, at=(2, 0))  # a third row the tables do not have


def test_delays_at_another_point(tmp_path: Path):
    lib = tmp_path / "x.lib"
    lib.write_text(library((3.0, 4.0)))
    assert char.delays(TH22, lib, at=(0, 0)) == (0.01, 0.0005, {"A": {"rise": 3.0, "fall": 4.0}, "B": {"rise": 5.0, "fall": 6.0}})


LEAK_LIB = """library (x) {{
  leakage_power_unit : "{unit}";
  cell (ignel_ncl__inv_1) {{
    cell_leakage_power : {mean};
    leakage_power () {{
      when : "!A";
      value : {low};
      related_pg_pin : VPWR;
    }}
    leakage_power () {{
      when : "A";
      value : 0.2;
      related_pg_pin : VPWR;
    }}
  }}
}}
"""


def leak_lib(tmp_path: Path, unit: str = "1nW", mean: str = "0.1", low: str = "0.004") -> Path:
    lib = tmp_path / "x.lib"
    lib.write_text(LEAK_LIB.format(unit=unit, mean=mean, low=low))
    return lib


def test_leakage_reads_the_mean_and_each_state(tmp_path: Path):
    lib = leak_lib(tmp_path)
    assert char.leakage_nw("ignel_ncl__inv_1", lib) == 0.1
    assert char.leakage_states_nw("ignel_ncl__inv_1", lib) == {"!A": 0.004, "A": 0.2}


@pytest.mark.parametrize("reader", (char.leakage_nw, char.leakage_states_nw))
def test_leakage_missing_or_garbled_fails(tmp_path: Path, reader):
    with pytest.raises(char.CharError, match="missing"):
        reader("ignel_ncl__inv_1", tmp_path / "none.lib")
    with pytest.raises(char.CharError, match="no leakage_power_unit of 1nW"):
        reader("ignel_ncl__inv_1", leak_lib(tmp_path, unit="1pW"))
    with pytest.raises(char.CharError, match="no cell"):
        reader("ignel_ncl__inv_4", leak_lib(tmp_path))


def test_leakage_mean_missing_twice_or_garbled_fails(tmp_path: Path):
    lib = leak_lib(tmp_path, mean="0.1x")
    with pytest.raises(char.CharError, match="cell_leakage_power '0.1x' is no number"):
        char.leakage_nw("ignel_ncl__inv_1", lib)
    lib.write_text(LEAK_LIB.format(unit="1nW", mean="0.1", low="0.004").replace("    cell_leakage_power : 0.1;\n", ""))
    with pytest.raises(char.CharError, match="0 cell_leakage_power lines"):
        char.leakage_nw("ignel_ncl__inv_1", lib)
    lib.write_text(LEAK_LIB.format(unit="1nW", mean="0.1;\n    cell_leakage_power : 0.2", low="0.004"))
    with pytest.raises(char.CharError, match="2 cell_leakage_power lines"):
        char.leakage_nw("ignel_ncl__inv_1", lib)


def test_leakage_states_garbled_doubled_or_missing_fail(tmp_path: Path):
    with pytest.raises(char.CharError, match="when !A 'inf' is no finite number"):
        char.leakage_states_nw("ignel_ncl__inv_1", leak_lib(tmp_path, low="inf"))
    lib = leak_lib(tmp_path)
    lib.write_text(lib.read_text().replace('when : "A";', 'when : "!A";'))
    with pytest.raises(char.CharError, match="two leakage_power groups when !A"):
        char.leakage_states_nw("ignel_ncl__inv_1", lib)
    lib.write_text(leak_lib(tmp_path).read_text().replace("      value : 0.2;\n", ""))
    with pytest.raises(char.CharError, match="without one when and one value"):
        char.leakage_states_nw("ignel_ncl__inv_1", lib)
    lib.write_text(leak_lib(tmp_path).read_text().replace("leakage_power ()", "other_power ()"))
    with pytest.raises(char.CharError, match="no leakage_power group"):
        char.leakage_states_nw("ignel_ncl__inv_1", lib)


CAP_LIB = """library (x) {{
  cell (ignel_ncl__inv_1) {{
    pin (A) {{
      direction : input;
{cap}      related_power_pin : VPWR;
    }}
    pin (Y) {{
      direction : output;
      max_capacitance : 0.05;
    }}
  }}
}}
"""


def test_pin_caps_missing_or_garbled_fail(tmp_path: Path):
    lib = tmp_path / "x.lib"
    lib.write_text(CAP_LIB.format(cap="      capacitance : 0.00213716;\n"))
    assert char.pin_caps("ignel_ncl__inv_1", lib) == {"A": 0.00213716}
    with pytest.raises(char.CharError, match="missing"):
        char.pin_caps("ignel_ncl__inv_1", tmp_path / "none.lib")
    lib.write_text(CAP_LIB.format(cap="      capacitance : 0.0021.3;\n"))
    with pytest.raises(char.CharError, match="pin A capacitance '0.0021.3' is no number"):
        char.pin_caps("ignel_ncl__inv_1", lib)
    lib.write_text(CAP_LIB.format(cap=""))  # Y's max_capacitance is not A's
    with pytest.raises(char.CharError, match="lacks the capacitance of some input pin"):
        char.pin_caps("ignel_ncl__inv_1", lib)

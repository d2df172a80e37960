"""Tests of block/def_length.py: a small DEF written here, its length counted in the test's comment."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import def_length  # noqa: E402

DEF = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
NETS 2 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED met1 ( 0 0 ) ( 1000 * )
      NEW met2 ( 1000 0 ) ( * 500 )
      NEW met1 ( 1000 0 ) M1M2_PR ;
    - b ( PIN b ) ( u2 A ) + USE SIGNAL
      + ROUTED met3 ( 460 20740 0 ) ( 5290 * ) ;
END NETS
"""


def test_lengths_by_count() -> None:
    # a: 1000 along met1 plus 500 up met2, the via adds none: 1.5 um; b: 5290 - 460 = 4830: 4.83 um
    assert def_length.net_lengths(DEF) == {"a": 1.5, "b": 4.83}


def test_missing_nets_section_fails() -> None:
    with pytest.raises(def_length.DefError):
        def_length.net_lengths(DEF.replace("NETS 2 ;", "").replace("END NETS", ""))


def test_command(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    path = tmp_path / "b.def"
    path.write_text(DEF)
    assert def_length.main([str(path)]) == 0
    assert "wire_length_um = 6.3" in capsys.readouterr().out
    assert def_length.main([str(tmp_path / "none.def")]) == 2

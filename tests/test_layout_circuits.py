import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import circuits  # noqa: E402


def test_lines_join_continuations_and_drop_comments(tmp_path):
    deck = tmp_path / "block.spice"
    deck.write_text("* title\n"
                    ".subckt block a b vss\n"
                    "xm1 a b vss vss sg13_lv_nmos w=1.5u\n"
                    "* a comment between the line and its continuation\n"
                    "+ l=130n ng=2 $ inline comment\n"
                    "xc1 a b cap_cmim w = 20u l=20u ; another\n"
                    "xr1 a vss vss rppd w=0.5u l={length}\n"
                    ".ends block\n")
    block = circuits.read(str(deck))["block"]
    assert block.ports == ["a", "b", "vss"]
    mos = block.element("xm1")
    assert mos.nodes == ["a", "b", "vss", "vss"]
    assert mos.model == "sg13_lv_nmos"
    assert mos.params["w"] == pytest.approx(1.5e-6)
    assert mos.params["l"] == pytest.approx(130e-9)
    assert mos.params["ng"] == 2
    assert block.element("xc1").params["w"] == pytest.approx(20e-6)
    assert block.element("xr1").params["l"] == "{length}"


def test_includes_are_read_beside_the_including_file(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a\nxc a a cap_cmim w=1p l=1p\n.ends\n")
    (tmp_path / "top.spice").write_text(".include leaf.spice\n.subckt top a\nx1 a leaf\n.ends top\n")
    subcircuits = circuits.read(str(tmp_path / "top.spice"))
    assert set(subcircuits) == {"leaf", "top"}
    assert subcircuits["top"].element("x1").model == "leaf"


def test_values_take_scale_suffixes():
    assert circuits.value("2u") == pytest.approx(2e-6)
    assert circuits.value("3.16n") == pytest.approx(3.16e-9)
    assert circuits.value("0.5p") == pytest.approx(0.5e-12)
    assert circuits.value("10meg") == pytest.approx(1e7)
    assert circuits.value("1e-3") == pytest.approx(1e-3)
    assert circuits.value("vdd") == "vdd"


def test_the_core_reads_with_every_block():
    subcircuits = circuits.read(str(ROOT / "circuits" / "lna_core.spice"))
    core = subcircuits["lna_core"]
    assert [element.model for element in core.elements] == [
        "lna_input_pair", "lna_cascode", "lna_bleeder", "lna_load", "lna_bias"]
    for element in subcircuits["lna_bias"].elements:
        assert isinstance(element.params["w"], float)


def test_a_continuation_with_no_line_is_refused(tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text("+ w=1u\n")
    with pytest.raises(circuits.CircuitError):
        circuits.read(str(deck))

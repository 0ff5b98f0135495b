import pytest

from termdualband import MeasureError
from termdualband.gate_resistance import GATE, drawn, temperature, with_resistor
from test_gate_path import by_hand, write_case

M1 = "X0 src g1 mid vss sg13_lv_nmos l=0.13u w=192u ng=48"
CELLS = "\n".join([
    ".subckt other a g1 b",
    "X0 b g1 a vss sg13_lv_nmos l=0.13u w=4u ng=1",
    ".ends",
    ".subckt lna_core gin src drn pd fc vdd vss",
    M1,
    "X1 drn vcas mid vss sg13_lv_nmos l=0.13u w=192u ng=48",
    "X2 g1 pd vss vss sg13_lv_nmos l=0.13u w=1u ng=1",
    "X3 vb fc g1 vss sg13_lv_nmos l=0.13u w=4u ng=1",
    "X4 vb pd vss vss sg13_lv_nmos l=0.13u w=1u ng=1",
    "X5 vcas pd vss vss sg13_lv_nmos l=0.13u w=1u ng=1",
    "X6 divp pd vdd vdd sg13_lv_pmos l=0.25u w=2u ng=1",
    "X7 ref pd vdd vdd sg13_lv_pmos l=0.25u w=40u ng=1",
    "C0 g1 src 6.41f",
    ".ends",
    ""])


@pytest.mark.parametrize("temp", [27.0, 85.0])
def test_drawn_gate_and_wiring(tmp_path, temp):
    print(f"gate_resistance: gate and wiring of a small drawn path at {temp} C")
    gate, wiring = drawn(write_case(tmp_path), temp)
    parts = by_hand(temp)
    assert gate == pytest.approx(parts["gate"], rel=1e-9)
    assert wiring == pytest.approx(sum(parts.values()) - parts["gate"], rel=1e-9)


def test_drawn_without_layout_fails(tmp_path):
    print("gate_resistance: no drawn layout")
    with pytest.raises(MeasureError):
        drawn(tmp_path / "lna_core.gds", 27.0)


def test_resistor_moves_only_m1_gate():
    print("gate_resistance: M1's gate moved in lna_core alone")
    lines = with_resistor(CELLS, 16.1).splitlines()
    assert lines[1] == "X0 b g1 a vss sg13_lv_nmos l=0.13u w=4u ng=1"
    assert lines[4] == M1.replace(" g1 ", f" {GATE} ")
    assert lines[-2:] == [f"rgate g1 {GATE} 16.1", ".ends"]
    assert sum(GATE in line for line in lines) == 2
    assert "X2 g1 pd vss vss" in lines[6] and "C0 g1 src" in lines[-3]


def test_core_without_m1_fails():
    print("gate_resistance: no M1")
    with pytest.raises(MeasureError):
        with_resistor(CELLS.replace(M1 + "\n", ""), 2.2)


@pytest.mark.parametrize("deck, value", [(".temp 27\n.end\n", 27.0), (".temp 85\n", 85.0)])
def test_temperature_of_deck(deck, value):
    assert temperature("* run\n" + deck) == value


def test_deck_without_temperature_fails():
    with pytest.raises(MeasureError):
        temperature("* run\n.end\n")

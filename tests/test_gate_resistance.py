import pytest

from termdualband import MeasureError
from termdualband.gate_resistance import GATE, finger_resistance, gate_resistance, \
    wiring_resistance, temperature, with_resistor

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


def test_finger_and_gate_by_hand():
    print("gate_resistance: one finger and 48 in parallel")
    channel = 7.0 * 4.0 / 0.13 / 3
    outside = 7.0 * 0.18 / 0.13 + 7.0 * 0.21 / 0.16
    assert finger_resistance() == pytest.approx(channel + outside + 15.0, rel=1e-9)
    assert gate_resistance() == pytest.approx(finger_resistance() / 48, rel=1e-9)
    assert gate_resistance() == pytest.approx(2.20, abs=0.01)


def test_wiring_by_hand():
    print("gate_resistance: strap, via and Metal2 riser")
    strap = 0.110 * 23.97 / 0.26 / 3 + 0.110 * 0.8 / 0.26
    assert wiring_resistance() == pytest.approx(strap + 9.0 + 0.088 * 6.65 / 0.5, rel=1e-9)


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

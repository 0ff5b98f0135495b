import pytest

from termdualband import MeasureError
from termdualband.gate_wiring import GATE, TOP, bench_deck, with_resistor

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
    "X6 divp pd vdd vdd sg13_lv_pmos l=0.25u w=4u ng=2",
    "X7 ref pd vdd vdd sg13_lv_pmos l=0.25u w=40u ng=1",
    "C0 g1 src 6.41f",
    ".ends",
    ""])


def test_resistor_moves_only_m1_gate():
    print("gate_wiring: M1's gate moved in lna_core alone")
    lines = with_resistor(CELLS, 4.25).splitlines()
    assert lines[1] == "X0 b g1 a vss sg13_lv_nmos l=0.13u w=4u ng=1"
    assert lines[4] == M1.replace(" g1 ", f" {GATE} ")
    assert lines[-2:] == [f"rgate g1 {GATE} 4.25", ".ends"]
    assert sum(GATE in line for line in lines) == 2
    assert "X2 g1 pd vss vss" in lines[6] and "C0 g1 src" in lines[-3]


def test_core_without_m1_fails():
    print("gate_wiring: no M1")
    with pytest.raises(MeasureError):
        with_resistor(CELLS.replace(M1 + "\n", ""), 2.2)


def test_deck_reads_the_top_level_through_the_run(write, tmp_path, monkeypatch):
    print("gate_wiring: the bench's deck with the run's netlist ahead of the top level")
    header = write("header.spice", ".temp 85\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    deck = write("noise.sp", f"* Noise\n{TOP}\nvdd vdd 0 {{vdd}}\n.end\n")
    lines = bench_deck(deck, tmp_path).splitlines()
    assert lines[0] == "* Noise"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {tmp_path / 'cells_gate.spice'}"
    assert lines[3].endswith("circuits/lna.spice") and lines[4].endswith("buffers.spice")
    assert lines[5] == "vdd vdd 0 {vdd}"


def test_deck_reads_its_parts_from_the_benches(write, tmp_path, monkeypatch):
    print("gate_wiring: the deck's shared parts are included from beside the deck")
    monkeypatch.setenv("SIGNOFF_HEADER", str(write("header.spice", ".temp 27\n")))
    deck = write("sparam.sp", f"* S\n{TOP}\n.include parts/ports.inc\n.end\n")
    lines = bench_deck(deck, tmp_path / "run").splitlines()
    assert lines[-2] == f".include {tmp_path / 'parts' / 'ports.inc'}"
    assert lines[1:5] == [line for line in lines if line.startswith(".include")][:4]


def test_deck_without_one_top_level_fails(write, tmp_path, monkeypatch):
    print("gate_wiring: a deck with no top level, or two, and a missing deck")
    monkeypatch.setenv("SIGNOFF_HEADER", str(write("header.spice", ".temp 27\n")))
    with pytest.raises(MeasureError, match="expected one"):
        bench_deck(write("a.sp", "* A\n.end\n"), tmp_path)
    with pytest.raises(MeasureError, match="expected one"):
        bench_deck(write("b.sp", f"* B\n{TOP}\n{TOP}\n.end\n"), tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        bench_deck(tmp_path / "absent.sp", tmp_path)

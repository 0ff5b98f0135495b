import pytest

from termdualband import MeasureError
from termdualband.devices import CORES
from termdualband.gate_wiring import GATE, TOP, bench_deck, top_line, with_resistor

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


def test_deck_parts_are_found_from_the_deck_folder(write, tmp_path, monkeypatch):
    print("gate_wiring: a shared part included by a relative path is read from the deck's folder")
    monkeypatch.setenv("SIGNOFF_HEADER", str(write("header.spice", ".temp 27\n")))
    deck = write("noise.sp", f"* Noise\n{TOP}\n.include parts/noise.inc\n.end\n")
    lines = bench_deck(deck, tmp_path / "run").splitlines()
    assert lines[-2] == f".include {tmp_path / 'parts' / 'noise.inc'}"
    assert lines[-1] == ".end"


def test_deck_without_one_top_level_fails(write, tmp_path, monkeypatch):
    print("gate_wiring: a deck with no top level, or two, and a missing deck")
    monkeypatch.setenv("SIGNOFF_HEADER", str(write("header.spice", ".temp 27\n")))
    with pytest.raises(MeasureError, match="expected one"):
        bench_deck(write("a.sp", "* A\n.end\n"), tmp_path)
    with pytest.raises(MeasureError, match="expected one"):
        bench_deck(write("b.sp", f"* B\n{TOP}\n{TOP}\n.end\n"), tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        bench_deck(tmp_path / "absent.sp", tmp_path)


REUSE = "\n".join([
    ".subckt lna_reuse_core gin src d1 m y pd fc vdd vss",
    "X0 src g1 d1 vss sg13_lv_nmos l=0.13u w=192u ng=48",
    "X1 vdd g3 y vdd sg13_lv_pmos l=0.13u w=192u ng=48",
    "X2 g1 pd vss vss sg13_lv_nmos l=0.13u w=1u ng=1",
    "X3 vb pd vss vss sg13_lv_nmos l=0.13u w=1u ng=1",
    "X4 ref pd vdd vdd sg13_lv_pmos l=0.25u w=40u ng=1",
    "X5 g3 d1 cap_cmim l=30u w=30u",
    ".ends",
    ""])


def test_resistor_moves_m1_gate_of_the_reuse_core():
    print("gate_wiring: M1's gate moved in lna_reuse_core, M3's left alone")
    core = CORES["lna_reuse_core"]
    lines = with_resistor(REUSE, 3.96, core).splitlines()
    assert lines[1] == f"X0 src {GATE} d1 vss sg13_lv_nmos l=0.13u w=192u ng=48"
    assert lines[2] == "X1 vdd g3 y vdd sg13_lv_pmos l=0.13u w=192u ng=48"
    assert lines[-2:] == [f"rgate g1 {GATE} 3.96", ".ends"]
    with pytest.raises(MeasureError):
        with_resistor(REUSE, 3.96)


def test_reuse_deck_reads_its_own_top_level(write, tmp_path, monkeypatch):
    print("gate_wiring: the current-reuse deck's top level replaced by the run's netlist")
    core = CORES["lna_reuse_core"]
    monkeypatch.setenv("SIGNOFF_HEADER", str(write("header.spice", ".temp 85\n")))
    assert top_line(core) == ".include ../../circuits/lna_reuse.spice"
    deck = write("noise.sp", f"* Noise\n{top_line(core)}\n.end\n")
    lines = bench_deck(deck, tmp_path, core).splitlines()
    assert lines[2] == f".include {tmp_path / 'cells_gate.spice'}"
    assert lines[3].endswith("circuits/lna_reuse.spice")
    with pytest.raises(MeasureError, match="expected one"):
        bench_deck(write("cascode.sp", f"* Noise\n{TOP}\n.end\n"), tmp_path, core)

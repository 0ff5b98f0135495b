import pytest

from signals import CASES
from termdualband import MeasureError
from termdualband.devices import CORES, classify, select, transistors
from termdualband.fingers import join, main

SIZES = "l=0.13u pre_layout=0"


def netlist(*lines):
    return "\n".join([".subckt lna_core gin src drn pd fc vdd vss", *lines, ".ends", ""])


def mos(name, drain, gate, source, w="4u", ng=None, area=("1.36p", "0.76p"),
        perimeter=("8.68u", "4.38u"), tail=SIZES):
    words = [name, drain, gate, source, "vss", "sg13_lv_nmos", f"w={w}"]
    words += [f"ng={ng}"] if ng else []
    words += [f"as={area[0]}", f"ad={area[1]}", f"ps={perimeter[0]}", f"pd={perimeter[1]}", tail]
    return " ".join(words)


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def devices(text):
    """Joined MOS lines by name, each as its words before the parameters and its parameters."""
    joined, _ = join(text)
    lines = [line for line in joined.splitlines() if "sg13_lv" in line]
    return {line.split()[0]: (line.split()[1:6], parameters(line)) for line in lines}, joined


def test_three_fingers_become_one_device():
    print("fingers: three equal fingers")
    found, _ = devices(netlist(*(mos(f"x{k}", "mid", "g1", "src") for k in range(3))))
    assert list(found) == ["x0"]
    words, params = found["x0"]
    assert words == ["mid", "g1", "src", "vss", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(12e-6, rel=1e-9)
    assert params["ng"] == "3"
    assert float(params["as"]) == pytest.approx(4.08e-12, rel=1e-9)
    assert float(params["ad"]) == pytest.approx(2.28e-12, rel=1e-9)
    assert float(params["ps"]) == pytest.approx(26.04e-6, rel=1e-9)
    assert float(params["pd"]) == pytest.approx(13.14e-6, rel=1e-9)
    assert (params["l"], params["pre_layout"]) == ("0.13u", "0")


def test_finger_of_two_gates_counts_both():
    print("fingers: a line of ng=2 with a line of one finger")
    found, _ = devices(netlist(mos("x1", "mid", "g1", "src", w="8u", ng=2),
                               mos("x2", "mid", "g1", "src")))
    _, params = found["x1"]
    assert float(params["w"]) == pytest.approx(12e-6, rel=1e-9)
    assert params["ng"] == "3"


# the second finger's source side is the first finger's drain side, in either order
@pytest.mark.parametrize("first, second, expected", [
    (("mid", "src"), ("src", "mid"), {"as": 8e-12, "ad": 7e-12, "ps": 16e-6, "pd": 15e-6}),
    (("src", "mid"), ("mid", "src"), {"as": 8e-12, "ad": 7e-12, "ps": 16e-6, "pd": 15e-6}),
])
def test_swapped_finger_exchanges_its_sides(first, second, expected):
    print(f"fingers: {first} then {second}")
    text = netlist(mos("xa", first[0], "g1", first[1], area=("1p", "2p"), perimeter=("3u", "4u")),
                   mos("xb", second[0], "g1", second[1], area=("5p", "7p"),
                       perimeter=("11u", "13u")))
    found, _ = devices(text)
    assert list(found) == ["xa"]
    words, params = found["xa"]
    assert words[:3] == [first[0], "g1", first[1]]
    for key, value in expected.items():
        assert float(params[key]) == pytest.approx(value, rel=1e-9), key


def test_devices_on_other_nets_stay_apart():
    print("fingers: M1 and M2 fingers interleaved")
    lines = []
    for k in range(4):
        lines.append(mos(f"x{2 * k}", "mid", "g1", "src"))
        lines.append(mos(f"x{2 * k + 1}", "drn", "vcas", "mid"))
    lines.append(mos("x8", "mid", "g1", "vss"))
    found, _ = devices(netlist(*lines))
    assert list(found) == ["x0", "x1", "x8"]
    assert [found[name][1]["ng"] for name in found] == ["4", "4", "1"]
    assert found["x1"][0][:3] == ["drn", "vcas", "mid"]


@pytest.mark.parametrize("other", [{"w": "2u"}, {"tail": "l=0.25u pre_layout=0"},
                                   {"tail": "l=0.13u pre_layout=1"}, {"w": "8u", "ng": 4}])
def test_unequal_fingers_stay_apart(other):
    print(f"fingers: a finger with {other} beside two of 4 um")
    text = netlist(mos("x1", "mid", "g1", "src"), mos("x2", "mid", "g1", "src", **other),
                   mos("x3", "src", "g1", "mid"))
    found, _ = devices(text)
    assert list(found) == ["x1", "x2"]
    assert found["x1"][1]["ng"] == "2"
    assert float(found["x2"][1]["w"]) == pytest.approx(float(other.get("w", "4u")[:-1]) * 1e-6)


def test_same_length_in_other_units_joins():
    print("fingers: l=0.13u beside l=130n")
    found, _ = devices(netlist(mos("x1", "mid", "g1", "src"),
                               mos("x2", "mid", "g1", "src", tail="l=130n pre_layout=0")))
    assert list(found) == ["x1"]


def test_same_nets_in_another_subcircuit_stay_apart():
    print("fingers: two subcircuits")
    text = netlist(mos("x1", "mid", "g1", "src")) + netlist(mos("x1", "mid", "g1", "src"))
    _, drawn = join(text)
    assert [device.parts for device in drawn] == [1, 1]


def test_every_other_element_is_kept_in_place():
    print("fingers: capacitors, resistors and MIMs around the fingers")
    others = ["X13 vss vdiv vss rhigh l=12.5u w=0.5u b=0", "C0 g1 src 6.41f",
              "X21 vb vss cap_cmim l=30u w=30u", "C1 mid vss 11.2f", "R1 a b 2",
              "X34 vb ref vss rppd l=9u w=1.04u b=0"]
    text = netlist(mos("x0", "src", "g1", "mid"), others[0], others[1],
                   mos("x1", "mid", "g1", "src"), others[2], others[3],
                   mos("x2", "src", "g1", "mid"), others[4], others[5])
    _, joined = devices(text)
    lines = joined.splitlines()
    assert lines[0] == ".subckt lna_core gin src drn pd fc vdd vss"
    assert lines[1].startswith("x0 src g1 mid vss sg13_lv_nmos")
    assert lines[2:-1] == others
    assert lines[-1] == ".ends"


def test_case_file_gives_m1_and_m2_as_drawn():
    print("fingers: the extraction-style case file")
    joined, drawn = join((CASES / "core_extracted.spice").read_text())
    found = classify(transistors(joined))
    m1 = found["m1"]
    assert len(m1) == 1
    assert (m1[0].fingers, m1[0].w) == (48, pytest.approx(192e-6, rel=1e-9))
    cascode = [d for d in transistors(joined) if d.gate == "vcas"]
    assert [(d.fingers, d.w) for d in cascode] == [(48, pytest.approx(192e-6, rel=1e-9))]
    assert sum(device.parts for device in drawn) == len(transistors(
        (CASES / "core_extracted.spice").read_text()))


def test_main_writes_the_joined_netlist(tmp_path):
    print("fingers: main on a file")
    source, target = tmp_path / "in.spice", tmp_path / "out" / "joined.spice"
    source.write_text(netlist(mos("x0", "mid", "g1", "src"), mos("x1", "src", "g1", "mid")))
    assert main([str(source), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0].startswith("*")
    assert sum("sg13_lv_nmos" in line for line in lines) == 1


def test_missing_file_fails(tmp_path, capsys):
    print("fingers: a missing file")
    target = tmp_path / "joined.spice"
    assert main([str(tmp_path / "nothing.spice"), str(target)]) != 0
    assert "cannot read" in capsys.readouterr().err
    assert not target.exists()


def test_wrong_arguments_fail():
    assert main(["only.spice"]) != 0


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("  \n* a comment\n", "empty"),
    (mos("x0", "mid", "g1", "src") + "\n.ends\n", "no .subckt"),
    (".subckt lna_core gin src\n" + mos("x0", "mid", "g1", "src") + "\n", "no .ends"),
    (netlist("C0 g1 src 6.41f"), "no kit MOS"),
])
def test_netlist_without_devices_fails(text, message):
    print(f"fingers: netlist that fails with '{message}'")
    with pytest.raises(MeasureError, match=message):
        join(text)


@pytest.mark.parametrize("line", [
    mos("x1", "mid", "g1", "src", w="4x?"),
    mos("x1", "mid", "g1", "src", area=("1.36p", "")),
    mos("x1", "mid", "g1", "src", tail="l=0.13u? pre_layout=0"),
    mos("x1", "mid", "g1", "src", tail="l= pre_layout=0"),
    mos("x1", "mid", "g1", "src", tail="pre_layout=0"),
    mos("x1", "mid", "g1", "src", w="0"),
    mos("x1", "mid", "g1", "src", ng="1.5"),
    "x1 mid g1 src sg13_lv_nmos w=4u l=0.13u",
    "x1 mid g1 src vss vss sg13_lv_nmos w=4u l=0.13u",
    "x1 mid g1 src vss sg13_lv_nmoss w=4u l=0.13u",
    "x1 mid g1 src vss sg13_lv_nmos w=4u l=0.13u = 3",
])
def test_garbled_finger_fails(line):
    print(f"fingers: {line}")
    with pytest.raises(MeasureError):
        join(netlist(mos("x0", "mid", "g1", "src"), line))


def pmos(name, drain, source, w="4u", tail=SIZES):
    return (f"{name} {drain} g3 {source} vdd sg13_lv_pmos w={w} as=0.76p ad=1.36p ps=4.38u "
            f"pd=8.68u {tail}")


def test_pmos_fingers_in_their_well_join_beside_m1():
    print("fingers: M3's PMOS fingers on vdd, both orientations, between M1's fingers")
    lines = [".subckt lna_reuse_core gin src d1 m y pd fc vdd vss"]
    for k in range(48):
        lines.append(mos(f"x{2 * k}", *(("d1", "g1", "src") if k % 2 else ("src", "g1", "d1"))))
        lines.append(pmos(f"x{2 * k + 1}", *(("y", "vdd") if k % 2 else ("vdd", "y"))))
    lines += [pmos("x96", "m", "g3", w="8u"), "X97 g3 d1 cap_cmim l=30u w=30u", ".ends", ""]
    joined, drawn = join("\n".join(lines))
    devices = transistors(joined, "lna_reuse_core")
    core = CORES["lna_reuse_core"]
    for chosen in (select(devices, *core.m1), select(devices, *core.m3)):
        assert [(d.fingers, d.w) for d in chosen] == [(48, pytest.approx(192e-6, rel=1e-9))]
    m3 = next(device for device in drawn if device.model == "sg13_lv_pmos" and device.parts == 48)
    assert m3.nets == ["vdd", "g3", "y", "vdd"]
    assert m3.values["as"] == pytest.approx(24 * 0.76e-12 + 24 * 1.36e-12, rel=1e-9)
    assert sum(device.parts for device in drawn) == 97
    assert "X97 g3 d1 cap_cmim l=30u w=30u" in joined

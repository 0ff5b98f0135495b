"""Sequencer wiring of the wakeup_seq deck"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from signals import settled_cascode, wakeup_record
from termdualband import MeasureError
from termdualband.wakeup import cascode_step, figures

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_sequencer.sv"
DECKS = {"lna": ROOT / "benches" / "wakeup_seq.sp",
         "lna_reuse": ROOT / "benches" / "reuse" / "wakeup_seq.sp"}
MACRO_PINS = ("rfin", "rfout", "pd", "fc", "vdd", "vss")  # subckt lna and subckt lna_reuse
BUFFER = "sg13g2_buf_4"  # pins X A VDD VSS


class WiringError(Exception):
    pass


def ports(text, module="wake_sequencer"):
    """[(direction, name, width)] of an ANSI port list, in declaration order."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;", text, re.S)
    if not found:
        raise WiringError(f"no port list of module {module}")
    result = []
    for item in found[1].split(","):
        item = item.strip()
        port = re.fullmatch(r"(input|output)\s+(?:logic\s+|wire\s+|reg\s+)?"
                            r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)", item)
        if not port:
            raise WiringError(f"port {item!r} is not read")
        width = abs(int(port[2]) - int(port[3])) + 1 if port[2] else 1
        result.append((port[1], port[4], width))
    if not result:
        raise WiringError(f"module {module} has no ports")
    return result


def deck_text(path):
    """Text of a deck with the shared parts that it includes put in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\.include\s+(\S*parts/\S+)", line, re.I)
        lines.append(deck_text(Path(path).parent / found[1]) if found else line)
    return "\n".join(lines) + "\n"


@pytest.fixture(params=DECKS)
def macro(request):
    return request.param


@pytest.fixture
def deck(macro):
    return deck_text(DECKS[macro])


def logical_lines(text):
    """Lines without comments, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError("continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_deck(text):
    """Instances of code models (name, [in], [out], model), other elements by name, and models
    by name with their type."""
    lines = logical_lines(text)
    models = {}
    for line in lines:
        found = re.match(r"\.model\s+(\S+)\s+(\w+)", line, re.I)
        if found:
            models[found[1].lower()] = found[2].lower()
    bridges, elements = [], {}
    for line in lines:
        if line[0] in "aA":
            found = re.fullmatch(r"(\S+)\s*\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)", line)
            if not found:
                raise WiringError(f"code model instance {line!r} is not read")
            bridges.append((found[1].lower(), found[2].lower().split(), found[3].lower().split(),
                            found[4].lower()))
        elif not line.startswith("."):
            words = line.lower().split()
            elements[words[0]] = words[1:]
    return bridges, elements, models


def source_value(words, count, vdd=1.0):
    """DC value of a voltage source whose value is a braced expression of count and vdd."""
    found = re.fullmatch(r"\{(.*)\}", " ".join(words[2:]))
    if not found:
        raise WiringError(f"source {words} has no braced level")
    return eval(found[1], {"__builtins__": {}},
                {"floor": math.floor, "count": count, "vdd": vdd})


def check(rtl, deck, macro="lna"):
    """Raise WiringError unless the deck's d_cosim instance follows the module's ports.
    d_cosim maps its input and output vectors onto the ports in declaration order, each port
    most significant bit first, and pd and fc must reach the macro's pins."""
    declared = ports(rtl)
    bridges, elements, models = parse_deck(deck)
    cosim = [b for b in bridges if models.get(b[3]) == "d_cosim"]
    if len(cosim) != 1:
        raise WiringError(f"{len(cosim)} d_cosim instances, not one")
    _, ins, outs, _ = cosim[0]
    bits_in = [(n, w) for d, n, w in declared if d == "input"]
    bits_out = [(n, w) for d, n, w in declared if d == "output"]
    if len(ins) != sum(w for _, w in bits_in) or len(outs) != sum(w for _, w in bits_out):
        raise WiringError(f"vectors of {len(ins)} and {len(outs)} bits; the module has "
                          f"{bits_in} in and {bits_out} out")

    # inputs: from the analog node through an adc_bridge
    analog_of = {}
    for _, a_in, a_out, model in bridges:
        if models.get(model) == "adc_bridge":
            analog_of.update(zip(a_out, a_in))
    at = 0
    for name, width in bits_in:
        nodes = [analog_of.get(d) for d in ins[at:at + width]]
        at += width
        if None in nodes:
            raise WiringError(f"input {name} is not fed by an adc_bridge")
        if width == 1:
            if nodes[0] != name.lower():
                raise WiringError(f"input {name} gets node {nodes[0]}")
            continue
        # a bus of constant levels: the levels, most significant bit first, spell the number
        drivers = {words[0]: words for key, words in elements.items()
                   if key[0] == "v" and words[1] == "0"}
        for value in range(2 ** width):
            got = 0
            for node in nodes:
                if node not in drivers:
                    raise WiringError(f"bit node {node} of {name} has no source to ground")
                level = source_value(drivers[node], value)
                if level not in (0, 1):
                    raise WiringError(f"{name} = {value} puts {level:g} vdd on bit node {node}, "
                                      f"not 0 or vdd")
                got = 2 * got + level
            if got != value:
                raise WiringError(f"{name} = {value} reaches the sequencer as {got}")

    # outputs: through a dac_bridge and a buffer to the macro's pin of the same name
    analog_out = {}
    for _, a_in, a_out, model in bridges:
        if models.get(model) == "dac_bridge":
            analog_out.update(zip(a_in, a_out))
    instances = [words for key, words in elements.items()
                 if key[0] == "x" and words[-1] == macro]
    if len(instances) != 1:
        raise WiringError(f"{len(instances)} instances of {macro}, not one")
    buffers = {words[1]: words[0] for key, words in elements.items()
               if key[0] == "x" and words[-1] == BUFFER}
    for (name, _), digital in zip(bits_out, outs):
        node = analog_out.get(digital)
        if node is None:
            raise WiringError(f"output {name} reaches no dac_bridge")
        pin = buffers.get(node)
        if pin is None:
            raise WiringError(f"output {name} reaches no {BUFFER}")
        if pin not in instances[0] or instances[0].index(pin) != MACRO_PINS.index(name.lower()):
            raise WiringError(f"output {name} drives node {pin}, not the macro's {name} pin")


def test_module_ports_are_read_in_order():
    assert ports(RTL.read_text()) == [("input", "clk", 1), ("input", "rst_n", 1),
                                      ("input", "wake", 1), ("input", "count", 4),
                                      ("output", "pd", 1), ("output", "fc", 1)]


def test_deck_follows_the_module(deck, macro):
    check(RTL.read_text(), deck, macro)


def test_swapped_outputs_fail(deck, macro):
    edited = deck.replace("[d_pd d_fc] seq", "[d_fc d_pd] seq", 1)
    assert edited != deck
    with pytest.raises(WiringError, match="not the macro's pd pin"):
        check(RTL.read_text(), edited, macro)


def test_reversed_count_bits_fail(deck, macro):
    edited = deck.replace("d_cnt3 d_cnt2 d_cnt1 d_cnt0] [d_pd",
                    "d_cnt0 d_cnt1 d_cnt2 d_cnt3] [d_pd", 1)
    assert edited != deck
    with pytest.raises(WiringError, match="count = 1 reaches the sequencer as 8"):
        check(RTL.read_text(), edited, macro)


def test_swapped_wake_and_reset_fail(deck, macro):
    edited = deck.replace("[d_clk d_rst_n d_wake d_cnt3 d_cnt2 d_cnt1 d_cnt0] [d_pd",
                    "[d_clk d_wake d_rst_n d_cnt3 d_cnt2 d_cnt1 d_cnt0] [d_pd", 1)
    assert edited != deck
    with pytest.raises(WiringError, match="input rst_n gets node wake"):
        check(RTL.read_text(), edited, macro)


def test_wrong_count_level_fails(deck, macro):
    edited = deck.replace("floor(count / 4) - 2 * floor(count / 8)",
                    "floor(count / 4) - 2 * floor(count / 4)", 1)
    assert edited != deck
    with pytest.raises(WiringError, match="count = 4 puts -1 vdd on bit node cnt2"):
        check(RTL.read_text(), edited, macro)


def test_missing_cosim_instance_fails(deck, macro):
    edited = "\n".join(line for line in deck.splitlines() if not line.startswith("aseq"))
    with pytest.raises(WiringError, match="0 d_cosim instances"):
        check(RTL.read_text(), edited, macro)


def test_module_with_a_missing_port_fails(deck, macro):
    rtl = RTL.read_text().replace("input  logic       wake,", "", 1)
    assert rtl != RTL.read_text()
    with pytest.raises(WiringError, match="vectors of 7 and 2 bits"):
        check(rtl, deck, macro)


@pytest.mark.parametrize("rtl", ["", "module other (input logic a);\nendmodule\n",
                                 "module wake_sequencer (input logic [3:] count);\nendmodule\n"])
def test_garbled_module_fails(rtl):
    with pytest.raises(WiringError):
        ports(rtl)


# Count 0: fc never rises

def test_deck_measures_nothing_on_fc(deck):
    lines = logical_lines(deck)
    measures = [line for line in lines if line.lower().startswith("meas")]
    assert len(measures) == 3
    assert not [line for line in measures if "v(fc)" in line.lower()]
    printed = [line.split()[1] for line in lines if line.lower().startswith("print")]
    assert sorted(printed) == ["fc_count", "reset_down_ns", "wake_to_pd_ns"]


def test_reuse_deck_is_the_cascode_one_on_its_own_nets():
    cascode, reuse = (logical_lines(deck_text(path)) for path in DECKS.values())
    assert [line for line in reuse if line not in cascode] == [
        ".include ../../circuits/lna_reuse.spice", "xdut rfin rfout pdcore fc vdd 0 lna_reuse", ".save v(xdut.xcore.g1)",
        "wrdata wakeup.txt v(rfout) v(pdcore) v(fc)",
        "meas tran t_g1_down when v(xdut.xcore.g1)=1m fall=1",
        "let reset_down_ns = (t_wake - t_g1_down) * 1e9"]


def test_count_0_gives_every_figure_from_the_enable_edge(write):
    edge, hold = 190e-9, 4 / 2.44e9
    rec = wakeup_record(lambda t: np.where(t > edge, 0.05, 0.0), t_edge=edge, fc_width=0,
                        step=25e-12, vcas=settled_cascode(edge, final=0.95, tau=40e-9))
    got = figures(write("wakeup.txt", rec), vdd=1.2, pulse_optional=True)
    assert got["fc_width_ns"] == 0.0
    assert got["settle_ns"] < 2 and got["settled_gain_db"] > 10

    # pd falls over 10 ns, so its 90% and 10% points lie 4 ns either side of the edge
    start = 4e-9 + 2e-9
    after = -0.95 * 40e-9 / hold * (np.exp(-start / 40e-9) - np.exp(-(start + hold) / 40e-9))
    assert got["vcas_before_mv"] == pytest.approx(-950.0, abs=0.01)
    assert got["vcas_after_mv"] == pytest.approx(after * 1e3, abs=0.02)
    assert got["vcas_step_mv"] == pytest.approx(950.0, abs=0.01)


def test_count_0_without_an_enable_edge_fails():
    rec = wakeup_record(lambda t: np.full_like(t, 0.05), fc_width=0)
    with pytest.raises(MeasureError, match="never falls"):
        cascode_step(rec["time"], rec["v(xdut.xcore.vcas)"], rec["v(fc)"],
                     np.full_like(rec["time"], 1.2), vdd=1.2, pulse_optional=True)

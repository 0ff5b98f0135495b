"""Fingers joined into drawn devices"""
import sys
from pathlib import Path

from . import MeasureError
from .devices import MODELS, logical_lines, number, tokens

SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def finger(count, line):
    """(name, nets, model, params, values) of a kit MOS line, or None for any other element."""
    words = tokens(line)
    if words[0][0].lower() != "x":
        return None
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    model = words[first - 1].lower()
    if model not in MODELS:
        # A net may hold a model's name, but a garbled model or parameter must not pass.
        if any(name in word.lower() for word in words[first - 1:] for name in MODELS):
            raise MeasureError(f"line {count}: cannot read {words[0]} as a kit MOS")
        return None
    nets = [net.lower() for net in words[1:first - 1]]
    if len(nets) != 4:
        raise MeasureError(f"line {count}: {words[0]} has {len(nets)} nets, not 4")

    # read every parameter as a number
    params, values = {}, {}
    for word in words[first:]:
        key, sep, value = word.partition("=")
        key = key.lower()
        if not sep or not key or not value:
            raise MeasureError(f"line {count}: cannot read parameter {word!r} of {words[0]}")
        params[key] = value
        values[key] = number(value, f"line {count} {words[0]} {key}")
    for key in ("w", "l"):
        if key not in params:
            raise MeasureError(f"line {count}: {words[0]} has no {key}")
    values.setdefault("ng", 1.0)
    if values["w"] <= 0 or values["l"] <= 0 or values["ng"] < 1 \
            or values["ng"] != round(values["ng"]):
        raise MeasureError(f"line {count}: {words[0]} has w={params['w']}, l={params['l']}, "
                           f"ng={values['ng']:g}")
    return words[0], nets, model, params, values


class Drawn:
    """One drawn transistor: the first finger's name and orientation, with the summed sizes."""

    def __init__(self, name, nets, model, params, values):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.values = {key: values[key] for key in SUMMED if key in values}
        self.parts = 1

    def add(self, values, swapped):
        for key in SUMMED:
            if key in values:
                target = SWAPPED.get(key, key) if swapped else key
                self.values[target] += values[key]
        self.parts += 1

    def line(self):
        words = [self.name, *self.nets, self.model]
        words += [f"{key}={value}" for key, value in self.params.items() if key not in SUMMED]
        for key, value in self.values.items():
            words.append(f"{key}={round(value)}" if key == "ng" else f"{key}={value:.6g}")
        return " ".join(words)


def key_of(nets, model, values):
    """What two fingers must share to be one device: nets with drain and source unordered, the
    model, the finger width, the same summed parameters given and every other parameter's value."""
    drain, gate, source, bulk = nets
    width = round(values["w"] / values["ng"] * 1e9, 3)  # nm
    given = tuple(key for key in SUMMED if key in values)
    others = tuple(sorted((key, float(f"{value:.9g}")) for key, value in values.items()
                          if key not in SUMMED))
    return frozenset((drain, source)), gate, bulk, model, width, given, others


def join(text):
    """The netlist with each drawn transistor's fingers joined, every other line as it was."""
    lines = logical_lines(text)
    if not lines:
        raise MeasureError("the netlist is empty")
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise MeasureError("the netlist has no .subckt")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise MeasureError("the netlist has no .ends")

    # group the fingers, keeping each device at its first finger's place
    out, drawn, slots = [], {}, {}
    scope = 0
    for count, line in lines:
        parsed = finger(count, line)
        if parsed is None:
            if line.lower().startswith(".subckt"):
                scope += 1
            out.append(line)
            continue
        name, nets, model, params, values = parsed
        key = (scope, key_of(nets, model, values))
        if key in drawn:
            device = drawn[key]
            device.add(values, swapped=nets[0] != device.nets[0])
        else:
            drawn[key] = Drawn(name, nets, model, params, values)
            slots[len(out)] = key
            out.append(None)
    if not drawn:
        raise MeasureError("the netlist holds no kit MOS")

    text = [drawn[slots[k]].line() if entry is None else entry for k, entry in enumerate(out)]
    return "\n".join(text) + "\n", list(drawn.values())


def main(argv):
    if len(argv) != 2:
        print("usage: python -m termdualband.fingers EXTRACTED.spice JOINED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        try:
            text = source.read_text()
        except OSError as err:
            raise MeasureError(f"{source}: cannot read ({err.strerror})") from None
        joined, drawn = join(text)
    except MeasureError as err:
        print(f"fingers: error: {err}", file=sys.stderr)
        return 1
    parts = sum(device.parts for device in drawn)
    print(f"fingers: {parts} MOS of {source} joined into {len(drawn)} devices")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with the fingers of each drawn transistor joined, "
                      f"written by termdualband.fingers\n" + joined)
    print(f"fingers: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Post step of the benches"""
import os
import sys
from pathlib import Path

from . import MeasureError, leak, noise, print_figures, sparam, startup, supply, tones, \
    wakeup


def environment(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"${name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"${name} = {text!r} is not a number") from None


BENCHES = {
    "sparam": lambda run: sparam.figures(run / "lna.s2p"),
    "noise": lambda run: noise.figures(run / "noise.txt", environment("SIGNOFF_TEMP")),
    "supply": lambda run: supply.figures(run / "supply.txt"),
    "tones": lambda run: tones.figures(run / "tones.txt", run / "tone_alone.txt"),
    "tones_reuse": lambda run: tones.figures(run / "tones.txt", run / "tone_alone.txt",
                                             reuse=True),
    "wakeup": lambda run: wakeup.figures(run / "wakeup.txt", environment("SIGNOFF_VDD")),
    "wakeup_reuse": lambda run: wakeup.figures(run / "wakeup.txt", environment("SIGNOFF_VDD"),
                                               cascode=False),
    "wakeup_seq": lambda run: wakeup.figures(run / "wakeup.txt", environment("SIGNOFF_VDD"),
                                             pulse_optional=True),
    "wakeup_seq_reuse": lambda run: wakeup.figures(run / "wakeup.txt", environment("SIGNOFF_VDD"),
                                                   pulse_optional=True, cascode=False),
    "core_leak": lambda run: leak.figures(run / "leak.txt"),
    "core_leak_reuse": lambda run: leak.figures(run / "leak.txt", leak.REUSE),
    "startup": lambda run: startup.figures(run / "startup.txt", environment("SIGNOFF_VDD")),
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"post: unknown bench {' '.join(argv)!r}; usage: python -m termdualband.post "
              f"{{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    def measure():
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("$SIGNOFF_DIR is not set")
        run = Path(os.environ["SIGNOFF_DIR"])
        print(f"post {bench}: reading {run}", file=sys.stderr)
        return BENCHES[bench](run)

    return print_figures(f"post {bench}", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

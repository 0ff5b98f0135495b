"""Small ngspice outputs for the tests"""
import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

RC = """* RC divider: r1 = 50 ohm, c1 = 1 pF
v1 a 0 dc 0 ac 1 sin(0 1 1e9)
r1 a b 50
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
ac lin 4 1e9 2.5e9
wrdata {here}/ac.txt v(b) v(a)
tran 10p 1n
linearize v(b) i(v1)
wrdata {here}/tran.txt v(b) i(v1)
.endc
.end
"""


def ngspice(deck, cwd):
    (Path(cwd) / "deck.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=cwd, check=True, capture_output=True)


def main():
    with tempfile.TemporaryDirectory() as tmp:
        # twoport.s2p on a sweep too coarse for the band figures
        deck = (HERE / "twoport.cir").read_text()
        ngspice(deck.replace("sp lin 1191 0.1e9 12e9", "sp lin 25 0.1e9 12e9"), tmp)
        (HERE / "twoport.s2p").write_text((Path(tmp) / "lna.s2p").read_text())

        # ac.txt with complex vectors, tran.txt with real ones
        ngspice(RC.format(here=HERE), tmp)


if __name__ == "__main__":
    main()

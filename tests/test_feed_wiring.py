import pytest

from termdualband import MeasureError
from termdualband.feed_wiring import PLATES, main, with_feed

PLATE_LINES = ["X23 m vss cap_cmim l=60.1u w=60.1u", "X51 vss m cap_cmim l=60.1u w=60.1u",
               "X76 m mdb cap_cmim l=60.1u w=60.1u", "X99 m mda cap_cmim l=60.1u w=60.1u"]
CELLS = "\n".join([
    ".subckt other m b",
    "X0 m b cap_cmim l=10u w=10u",
    ".ends",
    ".subckt lna_reuse_core gin src d1 m y pd fc vdd vss",
    "X1 vdd g3 y vdd sg13_lv_pmos l=0.13u w=192u ng=48",
    PLATE_LINES[0], PLATE_LINES[1],
    "X31 g3 d1 cap_cmim l=30u w=30u",
    "X46 m g3 vss rhigh l=3.6u w=0.5u b=0",
    PLATE_LINES[2], PLATE_LINES[3],
    "C5 m vss 61.8f",
    ".ends lna_reuse_core",
    ""])


def test_feed_moves_the_four_plates_only():
    print("feed_wiring: the m plate of each of the four MIMs on m, whichever terminal it is")
    lines = with_feed(CELLS, 9.49e-12, 0.94).splitlines()
    assert lines[1] == "X0 m b cap_cmim l=10u w=10u"
    moved = [line for line in lines if PLATES in line.split()[1:3] and "cap_cmim" in line]
    assert [line.split()[0] for line in moved] == ["X23", "X51", "X76", "X99"]
    assert moved[1] == f"X51 vss {PLATES} cap_cmim l=60.1u w=60.1u"
    assert "X31 g3 d1 cap_cmim l=30u w=30u" in lines and "X46 m g3 vss rhigh l=3.6u w=0.5u b=0" in lines
    assert "C5 m vss 61.8f" in lines
    assert lines[-3:] == ["lfeed m m_feed 9.49e-12", f"rfeed m_feed {PLATES} 0.94", ".ends lna_reuse_core"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace(PLATE_LINES[3] + "\n", ""),
    lambda text: text.replace("X31 g3 d1", "X31 m d1"),
    lambda text: text.replace(PLATE_LINES[0], "X23 m m cap_cmim l=60.1u w=60.1u"),
    lambda text: text.replace("lna_reuse_core gin", "lna_core gin"),
])
def test_other_than_four_plates_fails(change):
    print("feed_wiring: three plates, five, one on m at both ends, or no current-reuse core")
    with pytest.raises(MeasureError):
        with_feed(change(CELLS), 1e-11, 1.0)


def test_scale_must_be_positive():
    with pytest.raises(SystemExit):
        main(["--scale", "0"])

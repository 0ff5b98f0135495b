import pytest

from termdualband import MeasureError
from termdualband.benchtime import benches, check_run, table


def test_bench_names_in_order(write):
    print("benchtime: the bench names of a configuration, in its order")
    config = write("a.toml", '[[bench]]\nname = "sparam"\n[[bench]]\nname = "noise"\n')
    assert benches(config) == ["sparam", "noise"]


def test_missing_or_garbled_configuration_fails(write, tmp_path):
    print("benchtime: a missing file, a garbled file and one with no bench fail")
    with pytest.raises(MeasureError, match="cannot read"):
        benches(tmp_path / "none.toml")
    with pytest.raises(MeasureError, match="no readable"):
        benches(write("b.toml", "[[bench]\nname = 1\n"))
    with pytest.raises(MeasureError, match="no \\[\\[bench\\]\\]"):
        benches(write("c.toml", 'include = "x"\n'))


def test_missed_row_counts_and_unmeasured_row_fails():
    print("benchtime: a missed row is a run; a row with no value or no row at all is not")
    check_run(0, "row gain, met on the schematic: 13 dB\n", "sim")
    check_run(1, "row iip3, missed on the schematic: -12.8 dBm\n", "sim")
    with pytest.raises(MeasureError, match="not measured"):
        check_run(1, "row gain, not measured: 1 of 1 runs gave no value\n", "sim")
    with pytest.raises(MeasureError, match="exited with 1"):
        check_run(1, "SIGNOFF ERROR: something\n", "sim")
    with pytest.raises(MeasureError, match="exited with 2"):
        check_run(2, "row gain, met on the schematic: 13 dB\n", "sim")


def test_table_rows():
    print("benchtime: one table row for each bench, seconds rounded")
    text = table([("lna", "sparam", 12.4, 3.6), ("lna_reuse", "tones", 140.0, 30.2)])
    assert "| lna | sparam | 12 s | 4 s |" in text
    assert "| lna_reuse | tones | 140 s | 30 s |" in text

import pytest

from termdualband import MeasureError
from termdualband.tables import (crossing_table, main, mismatch_yield, read_values, rows_of,
                                 write_crossings)

ROWS = {"gain": {"name": "gain", "min": 10, "unit": "dB"},
        "input_match": {"name": "input_match", "max": -8, "unit": "dB"}}


def values_csv(records):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,schematic" for row, where, value in records]
    return "\n".join(lines) + "\n"


GAIN = [("gain", "tt sample 1", 12.5), ("gain", "tt sample 2", 9.5), ("gain", "tt sample 3", 14.0),
        ("gain", "tt sample 4", 11.0)]
MATCH = [("input_match", "tt sample 1", -12.0), ("input_match", "tt sample 2", -7.5),
         ("input_match", "tt sample 3", -9.0), ("input_match", "tt sample 4", -7.9)]


@pytest.mark.parametrize("order", [1, -1])
def test_yield_counts_and_worst_sample(write, order):
    records = read_values(write("values.csv", values_csv((GAIN + MATCH)[::order])))
    got = mismatch_yield(records, ROWS)
    assert got["gain"]["samples"] == 4 and got["gain"]["met"] == 3
    assert got["gain"]["worst"] == 9.5 and got["gain"]["where"] == "tt sample 2"
    assert got["input_match"]["met"] == 2
    assert got["input_match"]["worst"] == -7.5 and got["input_match"]["where"] == "tt sample 2"
    assert got["input_match"]["least"] == -12.0 and got["input_match"]["greatest"] == -7.5


def test_limit_edges_count_as_met(write):
    records = read_values(write("values.csv", values_csv([
        ("gain", "tt sample 1", 10.0), ("gain", "tt sample 2", 11.0),
        ("input_match", "tt sample 1", -8.0), ("input_match", "tt sample 2", -9.0)])))
    got = mismatch_yield(records, ROWS)
    assert got["gain"]["met"] == 2 and got["input_match"]["met"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_mean_sigma_and_distance_to_limit(write, order):
    print("tables: mean, sigma and sigmas to the limit of four samples")
    records = read_values(write("values.csv", values_csv((GAIN + MATCH)[::order])))
    got = mismatch_yield(records, ROWS)
    # gain 12.5, 9.5, 14, 11: mean 11.75, squares about the mean sum to 11.25 over 3
    assert got["gain"]["mean"] == pytest.approx(11.75)
    assert got["gain"]["sigma"] == pytest.approx((11.25 / 3) ** 0.5)
    assert got["gain"]["sigmas"] == pytest.approx(1.75 / (11.25 / 3) ** 0.5)
    # match -12, -7.5, -9, -7.9: mean -9.1, an upper bound of -8 lies above it
    assert got["input_match"]["mean"] == pytest.approx(-9.1)
    sigma = (((-12 + 9.1) ** 2 + (-7.5 + 9.1) ** 2 + 0.1 ** 2 + 1.2 ** 2) / 3) ** 0.5
    assert got["input_match"]["sigmas"] == pytest.approx(1.1 / sigma)


def test_mean_outside_the_limit_is_negative_and_one_sample_fails(write):
    records = read_values(write("values.csv", values_csv([
        ("gain", "tt sample 1", 9.0), ("gain", "tt sample 2", 8.0),
        ("input_match", "tt sample 1", -9.0)])))
    with pytest.raises(MeasureError, match="too few"):
        mismatch_yield(records, ROWS)
    got = mismatch_yield(records, {"gain": ROWS["gain"]})
    assert got["gain"]["sigmas"] == pytest.approx(-1.5 / 0.5 ** 0.5)


def test_crossings_keep_corner_order_and_mark_misses(write, tmp_path):
    csv_path = write("values.csv", values_csv([("gain", "ss_cold_high", 12.0), ("gain", "ff_hot_low", 9.0),
                                               ("input_match", "ss_cold_high", -10.0),
                                               ("input_match", "ff_hot_low", -9.0)]))
    corners, table = crossing_table(read_values(csv_path), ROWS)
    assert corners == ["ss_cold_high", "ff_hot_low"]
    out = tmp_path / "crossings.md"
    write_crossings(read_values(csv_path), ROWS, out, "values.csv")
    gain_line = next(line for line in out.read_text().splitlines() if line.startswith("| gain"))
    assert "| 12 | 9 * |" in gain_line


def test_row_without_values_fails(write):
    records = read_values(write("values.csv", values_csv(GAIN)))
    with pytest.raises(MeasureError, match="input_match"):
        mismatch_yield(records, ROWS)
    with pytest.raises(MeasureError, match="input_match"):
        crossing_table(records, ROWS)


def test_missing_or_garbled_input_fails(write, tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(MeasureError, match="not a values table"):
        read_values(write("values.csv", "corner;figure\ntt;1\n"))
    with pytest.raises(MeasureError, match="no number"):
        read_values(write("values.csv", values_csv([("gain", "tt", "nan-ish")])))
    with pytest.raises(MeasureError, match="spec"):
        rows_of(write("config.toml", 'kind = "models"\n'))
    assert main(["montecarlo", str(tmp_path / "absent.csv"), str(tmp_path / "c.toml"),
                 str(tmp_path / "out.md")]) == 1

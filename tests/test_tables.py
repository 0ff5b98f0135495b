import pytest

from termdualband import MeasureError
from termdualband.tables import (cells_of, crossing_table, main, mismatch_yield, read_values,
                                 rows_of, write_crossings)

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


CONFIG_ROWS = """
[[spec]]
name = "gain"
figure = "sparam.s21_min_db"
min = 10
unit = "dB"

[[spec]]
name = "input_match"
figure = "sparam.s11_max_db"
max = -8
unit = "dB"
"""


def config_text(cell, extracted=False):
    drawn = f'extracted = "build/extracted/{cell}_joined.spice"\n' if extracted else ""
    return (f'kind = "models"\n\n[[cell]]\nname = "{cell}"\nschematic = "circuits/{cell}.spice"\n'
            + drawn + CONFIG_ROWS)


def test_crossings_keep_corner_order_and_mark_misses(write, tmp_path):
    print("tables: one configuration's crossings, corner order and misses")
    csv_path = write("values.csv", values_csv([("gain", "ss_cold_high", 12.0), ("gain", "ff_hot_low", 9.0),
                                               ("input_match", "ss_cold_high", -10.0),
                                               ("input_match", "ff_hot_low", -7.5)]))
    corners, table = crossing_table(read_values(csv_path), ROWS)
    assert corners == ["ss_cold_high", "ff_hot_low"]
    config = write("cascode.toml", config_text("lna_core", extracted=True))
    out = tmp_path / "crossings.md"
    write_crossings([(csv_path, config)], out)
    lines = out.read_text().splitlines()
    gain_line = next(line for line in lines if line.startswith("| gain"))
    assert "| 12 | 9 * |" in gain_line
    match_line = next(line for line in lines if line.startswith("| input_match"))
    assert "| -10 | -7.5 * |" in match_line
    assert "## Cascode version" in lines
    assert "`lna_core` is simulated as its extracted layout" in out.read_text()


@pytest.mark.parametrize("order", [1, -1])
def test_two_configurations_in_the_given_order(write, tmp_path, order):
    print("tables: crossings of two configurations, each with its own corners and netlist note")
    cascode = (write("cascode.csv", values_csv([("gain", "ss_hot_bcs", 13.8),
                                                ("input_match", "ss_hot_bcs", -9.3)])),
               write("cascode.toml", config_text("lna_core", extracted=True)))
    reuse = (write("reuse.csv", values_csv([("gain", "ff_cold_wcs", 15.5), ("gain", "ss_hot_bcs", 12.0),
                                            ("input_match", "ff_cold_wcs", -12.0),
                                            ("input_match", "ss_hot_bcs", -7.2)])),
             write("reuse.toml", config_text("lna_reuse_core")))
    runs = [cascode, reuse][::order]
    out = tmp_path / "crossings.md"
    write_crossings(runs, out)
    text = out.read_text()
    sections = text.split("\n## ")[1:]
    titles = [section.splitlines()[0] for section in sections]
    assert titles == ["Cascode version", "Current-reuse version"][::order]
    by_title = dict(zip(titles, sections))
    assert "simulated as its extracted layout" in by_title["Cascode version"]
    assert "simulated as its extracted layout" not in by_title["Current-reuse version"]
    assert "`lna_reuse_core` included" in by_title["Current-reuse version"]
    assert "| ss_hot_bcs | Netlist |" in by_title["Cascode version"]
    assert "| ff_cold_wcs | ss_hot_bcs | Netlist |" in by_title["Current-reuse version"]
    assert "| -12 | -7.2 * |" in by_title["Current-reuse version"]
    assert "| -9.3 |" in by_title["Cascode version"]
    assert main(["crossings", *map(str, runs[0]), *map(str, runs[1]), str(out)]) == 0
    assert out.read_text() == text


def test_crossings_arguments_and_cells_must_be_whole(write, tmp_path):
    csv_path = write("values.csv", values_csv([("gain", "ss_hot_bcs", 12.0),
                                               ("input_match", "ss_hot_bcs", -9.0)]))
    config = write("reuse.toml", config_text("lna_reuse_core"))
    out = tmp_path / "crossings.md"
    assert main(["crossings", str(csv_path), str(config), str(csv_path), str(out)]) == 2
    assert main(["crossings", str(out)]) == 2
    with pytest.raises(MeasureError, match="cell"):
        cells_of(write("bare.toml", 'kind = "models"\n' + CONFIG_ROWS))
    with pytest.raises(MeasureError, match="no crossings run"):
        write_crossings([], out)
    assert main(["crossings", str(csv_path), str(tmp_path / "absent.toml"), str(out)]) == 1
    assert not out.exists()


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

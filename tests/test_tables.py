import pytest

from termdualband import MeasureError
from termdualband.tables import (cells_of, crossing_table, main, mismatch_yield, read_values,
                                 rows_of, supply_limits, write_crossings, write_montecarlo)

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


# Mismatch sections of both versions

SUPPLY_ROW = """
[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 10
unit = "mA"
about = "Supply current, enabled"
"""

BUDGET_ROW = """
[[spec]]
name = "supply_current_reuse"
figure = "supply.idd_ma"
max = 4.5
unit = "mA"
about = "Supply current, enabled, against the version's own budget"
"""


def montecarlo_run(write, name, cell, supply, budget=True):
    """values.csv and configuration of a mismatch run with gain and supply rows; supply holds
    the samples' currents."""
    records = [("gain", f"tt sample {n}", 12.0 + n) for n in range(1, len(supply) + 1)]
    rows = ["supply_current"] + (["supply_current_reuse"] if budget else [])
    records += [(row, f"tt sample {n}", value) for row in rows
                for n, value in enumerate(supply, start=1)]
    gain = CONFIG_ROWS.split("[[spec]]\nname = \"input_match\"")[0]
    config = config_text(cell, extracted=True).replace(
        CONFIG_ROWS, gain + SUPPLY_ROW + (BUDGET_ROW if budget else ""))
    return write(f"{name}.csv", values_csv(records)), write(f"{name}.toml", config)


def supply_line(section, row):
    found = [line for line in section.splitlines() if f"| {row} |" in line and "sigma |" in line
             and line.startswith(("| Row of", "| Budget of"))]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


@pytest.mark.parametrize("order", [1, -1])
def test_montecarlo_sections_give_supply_against_their_limits(write, tmp_path, order):
    print("tables: mismatch sections of two versions, supply mean to 10 mA and to 4.5 mA")
    # cascode 8.0, 8.5, 9.0, 8.5: mean 8.5, sigma sqrt(0.5 / 3); reuse 4.0 to 4.6: mean 4.3,
    # sigma sqrt(0.2 / 3)
    cascode = montecarlo_run(write, "cascode", "lna_core", [8.0, 8.5, 9.0, 8.5], budget=False)
    reuse = montecarlo_run(write, "reuse", "lna_reuse_core", [4.0, 4.2, 4.4, 4.6])
    runs = [cascode, reuse][::order]
    out = tmp_path / "montecarlo.md"
    write_montecarlo(runs, out)
    text = out.read_text()
    assert text.startswith("# Mismatch yield at tt\n")
    sections = text.split("\n## ")[1:]
    titles = [section.splitlines()[0] for section in sections]
    assert titles == ["Cascode version", "Current-reuse version"][::order]
    by_title = dict(zip(titles, sections))
    cascode_text, reuse_text = by_title["Cascode version"], by_title["Current-reuse version"]
    assert f"the run of `signoff run {cascode[1]}`" in cascode_text
    assert f"From `{reuse[0]}`, the run of `signoff run {reuse[1]}`" in reuse_text
    assert "`build/extracted/lna_reuse_core_joined.spice`" in reuse_text
    assert "mean of 8.5 mA and a sigma of 0.408 mA" in cascode_text
    assert "mean of 4.3 mA and a sigma of 0.258 mA" in reuse_text
    assert supply_line(cascode_text, "supply_current")[-1] == f"{1.5 / (0.5 / 3) ** 0.5:.2f} sigma"
    # the 4.5 mA budget is a row of the current-reuse version only
    assert "| supply_current_reuse |" not in cascode_text
    assert supply_line(reuse_text, "supply_current")[-1] == f"{5.7 / (0.2 / 3) ** 0.5:.2f} sigma"
    assert supply_line(reuse_text, "supply_current_reuse")[1:] == \
        ["supply_current_reuse", "at most 4.5 mA", f"{0.2 / (0.2 / 3) ** 0.5:.2f} sigma"]
    budget_row = next(line for line in reuse_text.splitlines()
                      if line.startswith("| Supply current, enabled, against"))
    assert "| 4 | 3 | 75.0% | 4.6 | tt sample 4 |" in budget_row
    assert "Every sample meets every row." in cascode_text
    assert "The rows missed are supply_current_reuse in 1 of 4 samples" in reuse_text
    assert main(["montecarlo", *map(str, runs[0]), *map(str, runs[1]), str(out)]) == 0
    assert out.read_text().split("\n", 3)[3] == text.split("\n", 3)[3]


def test_montecarlo_reports_the_samples_that_miss(write, tmp_path):
    reuse = montecarlo_run(write, "reuse", "lna_reuse_core", [4.0, 4.7, 4.4, 4.6])
    out = tmp_path / "montecarlo.md"
    write_montecarlo([reuse], out)
    budget_row = next(line for line in out.read_text().splitlines()
                      if line.startswith("| Supply current, enabled, against"))
    assert "| 4 | 2 | 50.0% | 4.7 | tt sample 2 |" in budget_row
    assert ("The rows missed are supply_current_reuse in 2 of 4 samples (worst 4.7 mA at "
            "tt sample 2).") in out.read_text()
    assert "Every sample meets" not in out.read_text()


def test_montecarlo_without_a_supply_limit_fails(write, tmp_path):
    cascode = montecarlo_run(write, "cascode", "lna_core", [8.0, 8.5, 9.0], budget=False)
    out = tmp_path / "montecarlo.md"
    with pytest.raises(MeasureError, match="supply row supply_current_reuse"):
        write_montecarlo([cascode], out)
    assert main(["montecarlo", *map(str, cascode), str(out)]) == 1
    assert main(["montecarlo", str(cascode[0]), str(out)]) == 2
    assert not out.exists()
    with pytest.raises(MeasureError, match="no mismatch run"):
        write_montecarlo([], out)


def test_supply_limits_must_agree_and_bound_the_supply(write):
    reuse = montecarlo_run(write, "reuse", "lna_reuse_core", [4.0, 4.2])[1]
    other = write("other.toml", reuse.read_text().replace("max = 4.5", "max = 5"))
    with pytest.raises(MeasureError, match="limits 4.5 and 5"):
        supply_limits([reuse, other])
    moved = write("moved.toml", reuse.read_text().replace(
        'figure = "supply.idd_ma"\nmax = 4.5', 'figure = "supply.ipd_ua"\nmax = 4.5'))
    with pytest.raises(MeasureError, match="not an upper bound on supply.idd_ma"):
        supply_limits([moved])
    assert [row["max"] for row in supply_limits([reuse, reuse])] == [10, 4.5]


def test_montecarlo_section_without_supply_row_fails(write, tmp_path):
    reuse = montecarlo_run(write, "reuse", "lna_reuse_core", [4.0, 4.2])
    bare = montecarlo_run(write, "bare", "lna_core", [8.0, 8.5], budget=False)
    bare_config = write("bare.toml", bare[1].read_text().replace(SUPPLY_ROW, ""))
    bare_csv = write("bare.csv", values_csv([("gain", "tt sample 1", 12.0),
                                             ("gain", "tt sample 2", 13.0)]))
    with pytest.raises(MeasureError, match="no row judges supply.idd_ma"):
        write_montecarlo([reuse, (bare_csv, bare_config)], tmp_path / "montecarlo.md")

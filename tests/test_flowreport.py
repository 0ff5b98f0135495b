import json
import math

import pytest

from signals import CASES
from termdualband import MeasureError
from termdualband.flowreport import CORNER_REPORT, DRC_REPORT, FINAL_METRICS, RESULTS, \
    ROUTE_METRICS, corner_slacks, figures, load_metrics, main, metric, route_violations, \
    worst

CORNERS = ["slow", "fast"]


# flow_corner_slack.rpt, flow_6_report.json and flow_5_2_route.json are excerpts of a run of
# flow/run.sh, and the other flow_* cases are written by hand in the same formats.
def case(name):
    return (CASES / name).read_text()


def good_slacks():
    return corner_slacks(case("flow_corner_slack.rpt"), CORNERS)


def test_corner_slacks_are_read_by_corner():
    assert good_slacks() == {"slow": {"setup_slack_ns": 23.1232, "hold_slack_ns": 0.2939},
                             "fast": {"setup_slack_ns": 24.2331, "hold_slack_ns": 0.1092}}


def test_good_run_gives_the_worst_of_both_corners():
    found = figures(good_slacks(), load_metrics(CASES / "flow_6_report.json"),
                    load_metrics(CASES / "flow_5_2_route.json"), "")
    # setup is worst at the slow corner, listed first; hold at the fast one, listed second
    assert found["setup_slack_ns"] == pytest.approx(23.1232, abs=1e-9)
    assert found["hold_slack_ns"] == pytest.approx(0.1092, abs=1e-9)
    assert found["setup_slack_slow_ns"] == pytest.approx(23.1232, abs=1e-9)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.2939, abs=1e-9)
    assert found["route_violations"] == 0
    assert found["cell_count"] == 48
    assert found["core_area_um2"] == pytest.approx(3657.83, abs=1e-6)


def test_negative_slacks_keep_their_sign():
    slacks = corner_slacks(case("flow_corner_slack_negative.rpt"), CORNERS)
    found = figures(slacks, load_metrics(CASES / "flow_6_report_negative.json"),
                    load_metrics(CASES / "flow_5_2_route.json"), "")
    assert found["setup_slack_ns"] == pytest.approx(-0.4210, abs=1e-9)
    assert found["hold_slack_ns"] == pytest.approx(-0.0870, abs=1e-9)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.3170, abs=1e-9)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0530, abs=1e-9)


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_corner_is_picked_in_either_order(order):
    sections = {"slow": "corner slow\nsetup_slack_ns -0.4210\nhold_slack_ns 0.0530\n",
                "fast": "corner fast\nsetup_slack_ns 1.3170\nhold_slack_ns -0.0870\n"}
    slacks = corner_slacks("".join(sections[name] for name in order), CORNERS)
    assert list(slacks) == order
    assert worst(slacks, "setup_slack_ns") == (pytest.approx(-0.4210), "slow")
    assert worst(slacks, "hold_slack_ns") == (pytest.approx(-0.0870), "fast")


def test_missing_corner_section_fails():
    with pytest.raises(MeasureError, match="no section for corner fast"):
        corner_slacks(case("flow_corner_slack_missing.rpt"), CORNERS)


def test_missing_figure_in_a_corner_fails():
    text = case("flow_corner_slack.rpt").replace("hold_slack_ns 0.1092\n", "")
    with pytest.raises(MeasureError, match="corner fast has no hold_slack_ns"):
        corner_slacks(text, CORNERS)


def test_garbled_number_fails():
    with pytest.raises(MeasureError, match="'0.1O92' is not a number"):
        corner_slacks(case("flow_corner_slack_garbled.rpt"), CORNERS)


@pytest.mark.parametrize("text, message", [
    ("corner slow\nsetup_slack_ns 1\nhold_slack_ns 1\ncorner fast\nsetup_slack_ns 1\n"
     "hold_slack_ns 1\nworst slack max 1\n", "cannot read"),
    ("setup_slack_ns 1\n", "before any corner"),
    ("corner slow\nsetup_slack_ns 1\nsetup_slack_ns 2\n", "given twice"),
    ("corner slow\nsetup_slack_ns 1\nhold_slack_ns 1\ncorner slow\n", "given twice"),
    ("corner slow\nsetup_slack_ns 1\nhold_slack_ns 1\ncorner fast\nsetup_slack_ns 1\n"
     "hold_slack_ns 1\ncorner typ\nsetup_slack_ns 1\nhold_slack_ns 1\n", "typ not among"),
    ("corner slow\nsetup_slack_ns 1e+30\nhold_slack_ns 1\n", "no constrained path"),
    ("corner slow\nsetup_slack_ns nan\nhold_slack_ns 1\n", "not a number"),
    ("", "no section for corner slow"),
])
def test_unreadable_corner_report_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        corner_slacks(text, CORNERS)


def test_metrics_that_disagree_with_the_corners_fail():
    # the good run's metrics against the negative corners: a swapped or lost corner
    slacks = corner_slacks(case("flow_corner_slack_negative.rpt"), CORNERS)
    with pytest.raises(MeasureError, match="finish__timing__setup__ws is 23.1232 ns"):
        figures(slacks, load_metrics(CASES / "flow_6_report.json"),
                load_metrics(CASES / "flow_5_2_route.json"), "")


@pytest.mark.parametrize("key", ["finish__timing__hold__ws", "finish__design__core__area",
                                 "finish__flow__errors__count"])
def test_missing_metric_fails(key):
    metrics = load_metrics(CASES / "flow_6_report.json")
    del metrics[key]
    with pytest.raises(MeasureError, match=f"no metric {key}"):
        figures(good_slacks(), metrics, load_metrics(CASES / "flow_5_2_route.json"), "")


@pytest.mark.parametrize("value", ["23.1232", None, True, [23.1232]])
def test_garbled_metric_fails(value):
    metrics = load_metrics(CASES / "flow_6_report.json")
    metrics["finish__timing__setup__ws"] = value
    with pytest.raises(MeasureError, match="not a number"):
        figures(good_slacks(), metrics, load_metrics(CASES / "flow_5_2_route.json"), "")


def test_flow_errors_fail():
    metrics = load_metrics(CASES / "flow_6_report.json")
    metrics["finish__flow__errors__count"] = 1
    with pytest.raises(MeasureError, match="1 error"):
        figures(good_slacks(), metrics, load_metrics(CASES / "flow_5_2_route.json"), "")


@pytest.mark.parametrize("text, message", [
    ('{"finish__timing__setup__ws": NaN}', "NaN is not a number"),
    ('{"finish__timing__setup__ws": 23.1', "not JSON"),
    ('[23.1]', "not a table"),
])
def test_unreadable_metrics_fail(write, text, message):
    with pytest.raises(MeasureError, match=message):
        load_metrics(write("metrics.json", text))


def test_metric_given_twice_fails_only_where_read(write):
    # the flow writes power once for each corner under one key
    metrics = load_metrics(write("metrics.json", '{"power": 1.4e-05, "power": 2.2e-05, '
                                                 '"ws": 0.5, "ws": 0.5, "hold": 0.1, '
                                                 '"hold": 0.2, "hold": 0.3}'))
    assert metric(metrics, "ws", "test") == 0.5
    with pytest.raises(MeasureError, match="metric power is given as 1.4e-05 and 2.2e-05"):
        metric(metrics, "power", "test")
    with pytest.raises(MeasureError, match="given as 0.1 and 0.2 and 0.3"):
        metric(metrics, "hold", "test")


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load_metrics(tmp_path / FINAL_METRICS)


def test_route_violations_are_counted():
    found = figures(good_slacks(), load_metrics(CASES / "flow_6_report.json"),
                    load_metrics(CASES / "flow_5_2_route_violations.json"),
                    case("flow_route_drc.rpt"))
    assert found["route_violations"] == 2


def test_route_count_that_disagrees_with_the_report_fails():
    with pytest.raises(MeasureError, match="gives 0 violations .* lists 2"):
        route_violations(load_metrics(CASES / "flow_5_2_route.json"), case("flow_route_drc.rpt"))
    with pytest.raises(MeasureError, match="gives 2 violations .* lists 0"):
        route_violations(load_metrics(CASES / "flow_5_2_route_violations.json"), "")


@pytest.mark.parametrize("value", [-1, 1.5, "0"])
def test_garbled_route_count_fails(value):
    with pytest.raises(MeasureError, match="detailedroute__route__drc_errors"):
        route_violations({"detailedroute__route__drc_errors": value}, "")


def flow_tree(tmp_path):
    logs, reports, results = (tmp_path / name for name in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir()
    (logs / FINAL_METRICS).write_text(case("flow_6_report.json"))
    (logs / ROUTE_METRICS).write_text(case("flow_5_2_route.json"))
    (reports / CORNER_REPORT).write_text(case("flow_corner_slack.rpt"))
    (reports / DRC_REPORT).write_text("")
    for name in RESULTS:
        (results / name).write_text("built\n")
    return ["--logs", str(logs), "--reports", str(reports), "--results", str(results),
            "--corners", *CORNERS]


def test_command_prints_figures(tmp_path, capsys):
    assert main(flow_tree(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["setup_slack_ns"]) == pytest.approx(23.1232, abs=1e-9)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.1092, abs=1e-9)
    assert printed["route_violations"] == "0"
    assert all(math.isfinite(float(value)) for value in printed.values())


@pytest.mark.parametrize("missing", ["reports/" + CORNER_REPORT, "reports/" + DRC_REPORT,
                                     "logs/" + FINAL_METRICS, "logs/" + ROUTE_METRICS,
                                     "results/6_final.gds"])
def test_command_fails_on_a_missing_file(tmp_path, capsys, missing):
    arguments = flow_tree(tmp_path)
    (tmp_path / missing).unlink()
    assert main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flowreport: error" in captured.err


def test_command_fails_on_an_empty_result(tmp_path):
    arguments = flow_tree(tmp_path)
    (tmp_path / "results/6_final.odb").write_text("")
    assert main(arguments) == 1


def test_command_fails_on_a_garbled_metric(tmp_path):
    arguments = flow_tree(tmp_path)
    metrics = json.loads(case("flow_6_report.json"))
    metrics["finish__timing__hold__ws"] = "0.1O9"
    (tmp_path / "logs" / FINAL_METRICS).write_text(json.dumps(metrics))
    assert main(arguments) == 1

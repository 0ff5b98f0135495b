import json

import pytest

from termdualband import MeasureError
from termdualband.spacing import FIGURES, main, record

VALUES = {"iip3_low_dbm": -8.95, "iip3_high_dbm": -6.61, "iip3_model_low_dbm": -8.54,
          "iip3_model_high_dbm": -6.08, "iip3_model_error_low_db": 0.41,
          "iip3_model_error_high_db": 0.53, "im3_slope_low": 3.05, "im3_slope_high": 3.02}


def run_folder(root, spacing=4.0, drop=None, garble=None, name="tt_spacing_4000000.0"):
    folder = root / "spec" / "two_tone" / name
    folder.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in {**VALUES, "spacing_mhz": spacing}.items()
             if name != drop]
    if garble:
        lines = [line.replace(f"{garble} = ", f"{garble} = x") for line in lines]
    (folder / "command.log").write_text("two_tone: tones 4 MHz apart\n" + "\n".join(lines) + "\n")
    return root


def test_record_keeps_every_figure_and_the_view(tmp_path):
    found = record(run_folder(tmp_path))
    assert {name: found[name] for name in FIGURES} == VALUES
    assert found["spacing_hz"] == 4e6
    assert found["view"] == "joined extraction" and found["corner"] == "tt"


def test_a_plain_tt_folder_is_read_and_two_runs_fail(tmp_path):
    assert record(run_folder(tmp_path, name="tt"))["iip3_low_dbm"] == -8.95
    run_folder(tmp_path / "two", name="tt")
    run_folder(tmp_path / "two", name="tt_spacing_4000000.0")
    with pytest.raises(MeasureError, match="2 two_tone runs"):
        record(tmp_path / "two")


def test_a_run_at_another_spacing_fails(tmp_path):
    with pytest.raises(MeasureError, match="40 MHz apart"):
        record(run_folder(tmp_path, spacing=40.0))


@pytest.mark.parametrize("name", ["iip3_low_dbm", "iip3_model_high_dbm", "spacing_mhz"])
def test_a_missing_figure_fails(tmp_path, name):
    with pytest.raises(MeasureError, match=name):
        record(run_folder(tmp_path, drop=name))


def test_a_garbled_figure_or_no_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        record(run_folder(tmp_path / "garbled", garble="iip3_high_dbm"))
    with pytest.raises(MeasureError):
        record(tmp_path / "none")


def test_main_writes_both_versions_and_leaves_the_file_on_a_failure(tmp_path):
    out = tmp_path / "two_tone_4mhz.json"
    lna, reuse = run_folder(tmp_path / "lna"), run_folder(tmp_path / "reuse")
    assert main([str(out), f"lna={lna}", f"lna_reuse={reuse}"]) == 0
    data = json.loads(out.read_text())
    assert data["lna"]["iip3_low_dbm"] == -8.95 and data["lna_reuse"]["spacing_hz"] == 4e6
    before = out.read_text()
    assert main([str(out), f"lna={lna}", f"lna_reuse={tmp_path / 'none'}"]) == 1
    assert main([str(out), f"nokit={lna}"]) == 1
    assert main([str(out), f"lna={lna}", f"lna={lna}"]) == 1
    assert out.read_text() == before

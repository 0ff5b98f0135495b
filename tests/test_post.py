import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from signals import from_db, touchstone_text, tones_record, unequal_steps, unilateral, \
    wakeup_record, wrdata_text
from termdualband.noise import K

ROOT = Path(__file__).resolve().parent.parent
NAMES = {
    "sparam": ["s21_min_db", "s11_max_db", "mu_min", "mu_min_ghz", "rejection_3g7_db",
               "s21_2g40_db", "s21_2g44_db", "s21_2g48_db", "s21_5g15_db", "s21_5g25_db",
               "s21_5g35_db", "s11_2g44_db", "s11_5g25_db", "s22_2g44_db", "s22_5g25_db",
               "s12_2g44_db", "s12_5g25_db", "rezin_min_ohm", "rezin_min_ghz"],
    "noise": ["nf_max_db", "nf_2g40_db", "nf_2g44_db", "nf_2g48_db", "nf_5g15_db",
              "nf_5g25_db", "nf_5g35_db"],
    "supply": ["idd_ma", "ipd_ua"],
    "tones": ["gain_2g44_db", "gain_5g25_db", "gain_min_db", "gain_5g25_alone_db",
              "desense_db", "drain_swing_pk_v", "m2_vds_pk_v"],
    "tones_reuse": ["gain_2g44_db", "gain_5g25_db", "gain_min_db", "gain_5g25_alone_db",
                    "desense_db", "y_swing_pk_v"],
    "wakeup": ["settle_ns", "settled_gain_db", "edge_ns", "fc_width_ns", "vcas_before_mv",
               "vcas_after_mv", "vcas_step_mv"],
    "wakeup_seq": ["settle_ns", "settled_gain_db", "edge_ns", "fc_width_ns", "vcas_before_mv",
                   "vcas_after_mv", "vcas_step_mv"],
    "wakeup_reuse": ["settle_ns", "settled_gain_db", "edge_ns", "fc_width_ns"],
    "wakeup_seq_reuse": ["settle_ns", "settled_gain_db", "edge_ns", "fc_width_ns"],
    "core_leak": ["ipd_ua", "i_vdd_na", "i_drn_na", "i_src_na", "i_gin_na", "i_pd_na",
                  "i_fc_na"],
    "core_leak_reuse": ["ipd_ua", "i_vdd_na", "i_d1_na", "i_m_na", "i_y_na", "i_src_na",
                        "i_gin_na", "i_pd_na", "i_fc_na"],
    "startup": ["startup_error_pct", "stack_ma", "stack_at_check_ma", "supply_ma"],
}
LEAK_SOURCES = {"core_leak": ["i(vvdd)", "i(vdrn)", "i(vsrc)", "i(vgin)", "i(vpd)", "i(vfc)"],
                "core_leak_reuse": ["i(vvdd)", "i(vd1)", "i(vm)", "i(vy)", "i(vsrc)", "i(vgin)",
                                    "i(vpd)", "i(vfc)"]}


def bench_files(bench):
    """The files of a run of bench, of known figures."""
    if bench == "sparam":
        f = np.linspace(0.1e9, 12e9, 1191)
        n = len(f)
        s = unilateral(f, from_db(np.full(n, -12.0)), from_db(np.full(n, 15.0)),
                       np.full(n, 0.3 + 0j))
        s[:, 0, 1] = from_db(np.full(n, -40.0))
        return {"lna.s2p": touchstone_text(f, s)}
    if bench == "noise":
        f = np.linspace(2e9, 6e9, 401)
        return {"noise.txt": {"frequency": f,
                              "inoise_spectrum": np.full(f.shape, np.sqrt(8 * K * 290 * 50))}}
    if bench == "supply":
        t = unequal_steps(3.2e-6, 10e-9)
        return {"supply.txt": {"time": t, "i(vdd)": np.where(t < 2e-6, -5e-3, -2e-6)}}
    if bench in ("tones", "tones_reuse"):
        both = tones_record(0.05, 0.02, stop=110e-9)
        if bench == "tones_reuse":
            both = {"time": both["time"], "v(rfout)": both["v(rfout)"],
                    "v(xdut.y)": both["v(xdut.drn)"]}
        return {"tones.txt": both, "tone_alone.txt": tones_record(0.0, 0.025, stop=110e-9)}
    if bench.startswith("wakeup"):
        rec = wakeup_record(lambda t: np.where(t > 190e-9, 0.05, 0.0), t_edge=190e-9,
                            step=25e-12, fc_width=0 if bench.startswith("wakeup_seq") else 62.5e-9)
        if bench.endswith("reuse"):
            del rec["v(xdut.xcore.vcas)"]
        return {"wakeup.txt": rec}
    if bench == "startup":
        t = np.union1d(unequal_steps(5e-6, 5e-9), [1e-6])
        stack = np.where(t > 1e-6, 4e-3 * (1 - np.exp(-(t - 1e-6) / 200e-9)), 0.0)
        return {"startup.txt": {"time": t, "v(vdd)": 1.2 * np.clip(t / 1e-6, 0, 1),
                                "i_stack": stack, "i(vdd)": -stack - 0.09e-3}}
    t = unequal_steps(1e-6, 2e-9)
    return {"leak.txt": {"time": t, **{name: np.full(t.shape, -1e-9)
                                       for name in LEAK_SOURCES[bench]}}}


def post(run, *args, **env):
    """Run the post step; an env value of None leaves that variable unset."""
    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "16.85", **env}
    base = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    base.update(OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "termdualband.post", *args], cwd=ROOT,
                          capture_output=True, text=True,
                          env={**base, **{k: v for k, v in env.items() if v is not None}})


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def make_run(tmp_path, bench):
    for name, content in bench_files(bench).items():
        (tmp_path / name).write_text(content if isinstance(content, str)
                                     else wrdata_text(content))
    return tmp_path


@pytest.mark.parametrize("bench", NAMES)
def test_each_bench_prints_its_figures(tmp_path, bench):
    result = post(make_run(tmp_path, bench), bench)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert list(got) == NAMES[bench]
    want = {"sparam": ("s12_5g25_db", -40.0), "noise": ("nf_max_db", 3.0103),
            "supply": ("idd_ma", 5.0), "tones": ("gain_min_db", 6.0206),
            "tones_reuse": ("y_swing_pk_v", 0.4 - 0.2 / np.pi),
            "wakeup": ("settled_gain_db", 13.9794), "wakeup_seq": ("fc_width_ns", 0.0),
            "wakeup_reuse": ("fc_width_ns", 62.5), "wakeup_seq_reuse": ("fc_width_ns", 0.0),
            "core_leak": ("ipd_ua", 0.002), "core_leak_reuse": ("ipd_ua", 0.004),
            "startup": ("startup_error_pct", 100 * np.exp(-5))}[bench]
    assert got[want[0]] == pytest.approx(want[1], abs=2e-4)


def test_figures_have_at_least_4_significant_digits(tmp_path):
    result = post(make_run(tmp_path, "tones"), "tones")
    value = dict(line.split(" = ") for line in result.stdout.splitlines())["gain_2g44_db"]
    assert len(value.replace(".", "").lstrip("-0")) >= 4


def test_unknown_or_missing_bench_exits_2(tmp_path):
    assert post(tmp_path, "sp").returncode == 2
    assert post(tmp_path).returncode == 2


@pytest.mark.parametrize("bench, missing", [("tones", "tone_alone.txt"), ("sparam", "lna.s2p"),
                                            ("core_leak", "leak.txt"),
                                            ("startup", "startup.txt")])
def test_missing_file_fails(tmp_path, bench, missing):
    make_run(tmp_path, bench)
    (tmp_path / missing).unlink()
    result = post(tmp_path, bench)
    assert result.returncode == 1 and result.stdout == ""
    assert missing in result.stderr


def test_nan_fails(tmp_path):
    run = make_run(tmp_path, "supply")
    text = (run / "supply.txt").read_text().splitlines()
    text[50] = text[50].rsplit(" ", 1)[0] + " nan"
    (run / "supply.txt").write_text("\n".join(text) + "\n")
    result = post(run, "supply")
    assert result.returncode == 1 and result.stdout == "" and "nan" in result.stderr


@pytest.mark.parametrize("bench, variable, value", [
    ("wakeup", "SIGNOFF_VDD", None), ("wakeup", "SIGNOFF_VDD", "1.2V"),
    ("noise", "SIGNOFF_TEMP", None), ("supply", "SIGNOFF_DIR", None),
    ("startup", "SIGNOFF_VDD", None)])
def test_missing_or_garbled_environment_fails(tmp_path, bench, variable, value):
    result = post(make_run(tmp_path, bench), bench, **{variable: value})
    assert result.returncode == 1 and result.stdout == ""
    assert variable in result.stderr


@pytest.mark.parametrize("bench, files, missing", [
    ("tones", "tones_reuse", "v(xdut.drn)"), ("wakeup", "wakeup_reuse", "v(xdut.xcore.vcas)"),
    ("core_leak", "core_leak_reuse", "i(vdrn)"), ("tones_reuse", "tones", "v(xdut.y)"),
    ("core_leak_reuse", "core_leak", "i(vd1)")])
def test_post_of_the_other_version_fails(tmp_path, bench, files, missing):
    result = post(make_run(tmp_path, files), bench)
    assert result.returncode == 1 and result.stdout == ""
    assert f"no column '{missing}'" in result.stderr

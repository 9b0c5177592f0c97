"""The datasheet generator (docs/datasheet.py) on a made-up run built from tests/cases/datasheet_*."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "docs" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)

COMMIT = "0123456789abcdef0123456789abcdef01234567"
# What each mixer run of the values case printed (post.log), by its folder under spec/mixer/: the
# figures that values.csv holds agree with it; mode EQ low's runs carry the eq parameter.
POINTS = {
    "tt_fc_100000000.0": dict(hr3=40.5, hr5=38.9, ir=53.6, gain=9.20, power=13.3, drift=0.021),
    "tt_fc_400000000.0": dict(hr3=41.8, hr5=40.9, ir=53.0, gain=8.78, power=16.7, drift=0.034),
    "ss_cold_fc_100000000.0": dict(hr3=39.1, hr5=39.3, ir=53.4, gain=9.34, power=10.3, drift=0.05),
    "ss_cold_fc_400000000.0": dict(hr3=39.6, hr5=40.0, ir=48.2, gain=8.60, power=13.0, drift=0.012),
    "tt_eq_0_fc_100000000.0": dict(hr3=37.5, hr5=38.2, ir=51.0, gain=10.1, power=13.2, drift=0.008),
    "tt_eq_0_fc_400000000.0": dict(hr3=41.1, hr5=40.8, ir=50.5, gain=9.6, power=16.6, drift=0.062),
}
# What the post printed after measure.mixer's figures in each run: the model at the run's corner,
# tones and bins, in the run's mode (HR3, HR5, gain); the errors are |model - transistors|, and
# the mode EQ high runs' HR3 errors are values.csv's model_agreement rows.
MODEL = {
    "tt_fc_100000000.0": (41.7, 40.0, 9.5),
    "tt_fc_400000000.0": (43.9, 40.1, 9.0),
    "ss_cold_fc_100000000.0": (38.6, 41.0, 9.6),
    "ss_cold_fc_400000000.0": (41.2, 39.0, 8.9),
    "tt_eq_0_fc_100000000.0": (38.0, 39.0, 10.4),
    "tt_eq_0_fc_400000000.0": (42.0, 41.5, 9.9),
}
POST = ("hr3_db = {hr3}\nhr5_db = {hr5}\nhr_min_db = {hmin}\nir_db = {ir}\ngain_db = {gain}\n"
        "offset_i_mv = -0.0110\noffset_q_mv = 0.0230\npower_mw = {power}\nimd_max_dbc = -50.3\n"
        "imd_bin = 9\nphase_order = 1\ndrift_i_mv = -0.0031\ndrift_q_mv = 0.0024\n"
        "drift_frac = {drift}\n")
MODEL_POST = ("hr3_model_db = {m3}\nhr5_model_db = {m5}\ngain_model_db = {mg}\n"
              "model_hr3_err_db = {e3:.6g}\nmodel_hr5_err_db = {e5:.6g}\n")


def post_log(name):
    f, (m3, m5, mg) = POINTS[name], MODEL[name]
    return (POST.format(hmin=min(f["hr3"], f["hr5"]), **f) +
            MODEL_POST.format(m3=m3, m5=m5, mg=mg, e3=abs(m3 - f["hr3"]), e5=abs(m5 - f["hr5"])))


def mixer_par(fc):
    """mixer.par as the fixture writes it, nw = 64, with a made-up settling of 24 periods at
    100 MHz and 60 at 400 MHz (unequal, so that a swapped band edge shows)."""
    nset = max(24, round(150e-9 * fc))
    return (f"fc={fc:.0E} nw=64 tstart={nset / fc:.6G} tstop={(nset + 64) / fc:.6G} vdd=1.2 "
            "kw=4 k3=2 k5=-1\n")


def make_run(tmp_path, values_lines=None):
    """A run folder as signoff leaves it, from the cases; values_lines replaces values.csv."""
    run = tmp_path / "run"
    (run / "spec" / "seq_flow" / "tt").mkdir(parents=True)
    (run / "netlists").mkdir()
    shutil.copy(CASES / "datasheet_report.json", run / "report.json")
    (run / "spec" / "table.md").write_text("| Row |\n")
    values = (CASES / "datasheet_values.csv").read_text()
    if values_lines is not None:
        values = "\n".join(values_lines) + "\n"
    (run / "spec" / "values.csv").write_text(values)
    for name, f in POINTS.items():
        folder = run / "spec" / "mixer" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post_log(name))
        (folder / "mixer.par").write_text(mixer_par(float(name.rsplit("_", 1)[1])))
    (run / "spec" / "seq_flow" / "tt" / "command.log").write_text(
        "setup_slack_ns = 0.1111\ngl_failures = 0\n")
    (run / "netlists" / "apus_core_side.spice").write_text("* apus_core_side, extracted by the project\n")
    (run / "netlists" / "apus_rfa.schematic.spice").write_text("* apus_rfa\n")
    return run


def generate(tmp_path, run, model=None, readme=None):
    out = tmp_path / "docs" / "datasheet.md"
    argv = [str(run), "--model", str(model or CASES / "datasheet_model.json"), "--out", str(out),
            "--commit", COMMIT, "--pending", str(CASES / "datasheet_pending"),
            "--limits", str(CASES / "datasheet_limits.toml")]
    if readme:
        argv += ["--readme", str(readme)]
    return datasheet.main(argv), out


def test_known_run_gives_the_right_lines(tmp_path):
    code, out = generate(tmp_path, make_run(tmp_path))
    assert code == 0
    text = out.read_text()
    assert "| 3rd harmonic rejection, I and Q | at least 35 dB | 39.10 dB | ss_cold, 100 MHz | transistors |" in text
    assert "| 5th harmonic rejection, I and Q | at least 35 dB | 38.90 dB | tt, 100 MHz | transistors |" in text
    assert "| lowest HR over the mismatch run | at least 28 dB | 35.50 dB | tt, 400 MHz, sample 2 | transistors |" in text
    assert "| supply power, 400 MHz, typical | at most 20 mW | 16.70 mW | tt, 400 MHz | transistors |" in text
    assert "| sequencer RTL bench: failed checks | at most 0 | 0 | RTL, no corner | RTL, Icarus |" in text
    assert "not measured | pending: the model bench is not built yet | model |" in text
    assert "| ss_cold | 100 | 39.10 | 39.30 | 53.4 | 9.34 | -0.01 / 0.02 | 10.3 | -50.3 | 0.050 |" in text
    assert "lowest HR 35.50 dB (sample 2), HR per sample 35.50 to 40.20 dB" in text
    assert "self-checking bench on the routed gate-level netlist: 0 failed checks" in text
    assert "| ctl_stop | a made-up open item for the generator's test |" in text
    assert "apus_core_side extracted (capacitance only), the other blocks as schematics" in text
    for png in ("datasheet_hr_band.png", "datasheet_hr_population.png", "datasheet_noise.png"):
        data = (out.parent / png).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 60_000
        assert f"]({png})" in text


def test_worst_is_the_same_in_both_orders(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    code, out = generate(tmp_path, make_run(tmp_path, [lines[0]] + lines[:0:-1]))
    assert code == 0
    assert "| 3rd harmonic rejection, I and Q | at least 35 dB | 39.10 dB | ss_cold, 100 MHz |" in out.read_text()


@pytest.mark.parametrize("sense, expected", [("at least", 1.0), ("at most", 3.0)])
def test_worst_by_sense_in_both_orders(sense, expected):
    rows = [{"value": v} for v in (2.0, 1.0, 3.0)]
    assert datasheet.worst(rows, sense)["value"] == expected
    assert datasheet.worst(rows[::-1], sense)["value"] == expected


def test_worst_disagreeing_with_the_report_fails(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    lines = [l.replace("ss_cold fc=100000000.0,39.1", "ss_cold fc=100000000.0,39.9") for l in lines]
    code, out = generate(tmp_path, make_run(tmp_path, lines))
    assert code != 0 and not out.exists()


def test_header_says_generated(tmp_path):
    run = make_run(tmp_path)
    code, out = generate(tmp_path, run)
    first = out.read_text().splitlines()[0]
    assert first.startswith("<!-- Generated by docs/datasheet.py")
    assert str(run) in first and COMMIT in first and "Do not edit by hand" in first


def _garble_values(run):
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nhr3,tt fc=100000000.0,fourty,dB,schematic\n")


def _garble_header(run):
    (run / "spec" / "values.csv").write_text("row;where;value\nhr3;tt;40\n")


def _no_values(run):
    (run / "spec" / "values.csv").unlink()


def _no_post(run):
    (run / "spec" / "mixer" / "ss_cold_fc_400000000.0" / "post.log").unlink()


@pytest.mark.parametrize("spoil", [_garble_values, _garble_header, _no_values, _no_post])
def test_bad_run_fails_and_writes_nothing(tmp_path, spoil):
    run = make_run(tmp_path)
    spoil(run)
    code, out = generate(tmp_path, run)
    assert code != 0
    assert not out.exists() and not (out.parent / "datasheet_hr_band.png").exists()


def _model_variants(tmp_path):
    good = json.loads((CASES / "datasheet_model.json").read_text())
    cut = (CASES / "datasheet_model.json").read_text()[:300]
    short = json.loads(json.dumps(good))
    short["population"]["hr_min_draws_400_db"] = short["population"]["hr_min_draws_400_db"][:5]
    no_noise = {k: v for k, v in good.items() if k != "noise"}
    text = json.loads(json.dumps(good))
    text["band"]["hr3_db"][2] = "high"
    return {"cut": cut, "short": json.dumps(short), "no_noise": json.dumps(no_noise),
            "text": json.dumps(text)}


@pytest.mark.parametrize("variant", ["missing", "cut", "short", "no_noise", "text"])
def test_bad_model_fails_and_keeps_the_old_datasheet(tmp_path, variant):
    run = make_run(tmp_path)
    out = tmp_path / "docs" / "datasheet.md"
    out.parent.mkdir()
    out.write_text("old datasheet\n")
    model = tmp_path / "model.json"
    if variant != "missing":
        model.write_text(_model_variants(tmp_path)[variant])
    code, _ = generate(tmp_path, run, model=model)
    assert code != 0
    assert out.read_text() == "old datasheet\n"


def test_readme_block_is_rewritten_between_the_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\ntail\n")
    code, _ = generate(tmp_path, make_run(tmp_path), readme=readme)
    assert code == 0
    text = readme.read_text()
    assert text.startswith("intro\n") and text.endswith(f"{datasheet.README_END}\ntail\n")
    assert "old table" not in text and "| 3rd harmonic rejection, I and Q |" in text


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("intro\n| a table |\n")
    code, out = generate(tmp_path, make_run(tmp_path), readme=readme)
    assert code != 0 and not out.exists() and readme.read_text() == "intro\n| a table |\n"


def test_agreement_table_reads_each_mixer_run(tmp_path):
    """Every corner and band edge in mode EQ high, from the post.log of the mixer run itself."""
    run = make_run(tmp_path)
    values = datasheet.read_values(str(run / "spec" / "values.csv"))
    table = datasheet.agreement_table(values, str(run)).splitlines()
    assert "HR5 error" in table[0] and len(table) == 2 + 4
    assert table[3] == ("| tt | 400 | 41.80 | 43.90 | 2.10 | 40.90 | 40.10 | 0.80 | 8.78 | 9.00 | "
                        "0.034 |")
    assert table[4] == ("| ss_cold | 100 | 39.10 | 38.60 | 0.50 | 39.30 | 41.00 | 1.70 | 9.34 | "
                        "9.60 | 0.050 |")


def test_agreement_table_in_the_datasheet(tmp_path):
    code, out = generate(tmp_path, make_run(tmp_path))
    assert code == 0
    text = out.read_text()
    assert "| tt | 400 | 41.80 | 43.90 | 2.10 | 40.90 | 40.10 | 0.80 | 8.78 | 9.00 | 0.034 |" in text
    assert ("| model HR3 against the transistors | at most 3 dB | 2.10 dB | tt, 400 MHz | model |"
            in text)


def _agree_garbled(n):
    good = post_log("ss_cold_fc_400000000.0")
    return [good.replace("model_hr5_err_db = 1\n", ""),                   # HR5's error missing
            good.replace("hr5_model_db = 39.0", "hr5_model_db = 39,0"),    # not a number
            good + "hr3_model_db = 41.2\n",                               # printed twice
            good.replace("model_hr5_err_db = 1\n", "model_hr5_err_db = 2\n"),  # not |model - tran|
            good.replace("hr3_model_db = 41.2", "hr3_model_db = 40.0"),    # HR3's sides disagree
            good.replace("model_hr3_err_db = 1.6", "model_hr3_err_db = 1.9"),   # not values.csv's
            good.split("hr3_model_db")[0]][n]                               # no model: a sample's


@pytest.mark.parametrize("n", range(7))
def test_agreement_table_refuses_a_garbled_log(tmp_path, n):
    run = make_run(tmp_path)
    log = run / "spec" / "mixer" / "ss_cold_fc_400000000.0" / "post.log"
    assert log.read_text() != _agree_garbled(n)
    log.write_text(_agree_garbled(n))
    values = datasheet.read_values(str(run / "spec" / "values.csv"))
    with pytest.raises(datasheet.InputError):
        datasheet.agreement_table(values, str(run))
    code, out = generate(tmp_path, run)
    assert code != 0 and not out.exists()


def test_agreement_table_is_none_without_the_row(tmp_path):
    values = datasheet.read_values(str(CASES / "datasheet_values.csv"))
    rest = [r for r in values if r["row"] != "model_agreement"]
    assert len(rest) == len(values) - 4
    assert datasheet.agreement_table(rest, str(tmp_path)) is None


# ---- the modes (pin EQ) ---------------------------------------------------------------------

def test_values_name_the_mode_from_the_eq_parameter():
    values = datasheet.read_values(str(CASES / "datasheet_values.csv"))
    low = [r for r in values if r["row"] == "eqlow_hr"]
    assert [r["mode"] for r in low] == ["low", "low"]
    assert low[0]["folder"] == "tt_eq_0_fc_100000000.0" and low[0]["fc"] == 100e6
    assert {r["mode"] for r in values if r["row"] == "hr3"} == {"high"}
    assert datasheet.parse_where("tt eq=1.0 fc=4e8")[1] == {"eq": "1.0", "fc": "4e8"}
    with pytest.raises(datasheet.InputError):
        datasheet.mode_of({"eq": "0.5"}, "tt eq=0.5")


EQ_LOW_HR = ("| mode EQ low, typical: lower of HR3 and HR5, I and Q | at least 35 dB | 37.50 dB | "
             "tt, 100 MHz, mode EQ low | transistors |")
EQ_LOW_GAIN = ("| mode EQ low, typical: conversion gain from the source EMF | at least 3 dB | 9.60 dB | "
               "tt, 400 MHz, mode EQ low | transistors |")


@pytest.mark.parametrize("reverse", [False, True])
def test_eq_low_rows_are_lines_of_their_own_in_both_orders(tmp_path, reverse):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    if reverse:
        lines = [lines[0]] + lines[:0:-1]
    code, out = generate(tmp_path, make_run(tmp_path, lines))
    assert code == 0
    text = out.read_text()
    assert EQ_LOW_HR in text and EQ_LOW_GAIN in text
    # the EQ high rows keep their own worst (the EQ low run's 37.5 dB is lower than all of them)
    assert "| 5th harmonic rejection, I and Q | at least 35 dB | 38.90 dB | tt, 100 MHz |" in text
    assert "| 3rd harmonic rejection, I and Q | at least 35 dB | 39.10 dB | ss_cold, 100 MHz |" in text
    assert ("| tt, mode EQ low | 100 | 37.50 | 38.20 | 51.0 | 10.10 | -0.01 / 0.02 | 13.2 | -50.3 "
            "| 0.008 |") in text
    # the corner table: EQ high's lines first, EQ low's after them
    table = text[text.index("| corner | fc (MHz) | HR3 (dB)"):]
    assert table.index("| ss_cold | 400 |") < table.index("| tt, mode EQ low | 100 |")


@pytest.mark.parametrize("line", ["hr3,tt eq=0 fc=100000000.0,37.5,dB,schematic",
                                  "eqlow_gain,tt fc=100000000.0,10.1,dB,schematic"])
def test_a_row_in_the_wrong_mode_fails(tmp_path, line):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines() + [line]
    code, out = generate(tmp_path, make_run(tmp_path, lines))
    assert code != 0 and not out.exists()


def test_no_eq_low_runs_fails(tmp_path):
    lines = [l for l in (CASES / "datasheet_values.csv").read_text().splitlines()
             if not l.startswith("eqlow")]
    code, out = generate(tmp_path, make_run(tmp_path, lines))
    assert code != 0 and not out.exists()


def _swap_eq_low_logs(run):
    a = run / "spec" / "mixer" / "tt_eq_0_fc_100000000.0" / "post.log"
    b = run / "spec" / "mixer" / "tt_eq_0_fc_400000000.0" / "post.log"
    ta, tb = a.read_text(), b.read_text()
    a.write_text(tb)
    b.write_text(ta)


def _swap_modes(run):
    a = run / "spec" / "mixer" / "tt_eq_0_fc_400000000.0" / "post.log"
    b = run / "spec" / "mixer" / "tt_fc_400000000.0" / "post.log"
    ta, tb = a.read_text(), b.read_text()
    a.write_text(tb)
    b.write_text(ta)


def _no_eq_low_post(run):
    (run / "spec" / "mixer" / "tt_eq_0_fc_400000000.0" / "post.log").unlink()


def _no_par(run):
    (run / "spec" / "mixer" / "tt_fc_100000000.0" / "mixer.par").unlink()


def _par_other_window(run):
    par = run / "spec" / "mixer" / "ss_cold_fc_400000000.0" / "mixer.par"
    par.write_text(par.read_text().replace("nw=64", "nw=96"))


def _no_drift(run):
    post = run / "spec" / "mixer" / "tt_fc_400000000.0" / "post.log"
    post.write_text(post.read_text().replace("drift_frac", "drift_fraction"))


@pytest.mark.parametrize("spoil", [_swap_eq_low_logs, _swap_modes, _no_eq_low_post, _no_par,
                                   _par_other_window, _no_drift])
def test_mixer_runs_that_disagree_or_are_missing_fail(tmp_path, spoil):
    run = make_run(tmp_path)
    spoil(run)
    code, out = generate(tmp_path, run)
    assert code != 0 and not out.exists()


def test_modes_side_by_side_at_typical(tmp_path):
    code, out = generate(tmp_path, make_run(tmp_path))
    assert code == 0
    text = out.read_text()
    assert ("| figure, typical | EQ high, 100 MHz | EQ low, 100 MHz | EQ high, 400 MHz | "
            "EQ low, 400 MHz | from |") in text
    assert "| HR3 (dB) | 40.50 | 37.50 | 41.80 | 41.10 | transistors, mixer bench, sign-off run" in text
    assert "| gain (dB) | 9.20 | 10.10 | 8.78 | 9.60 | transistors, mixer bench" in text
    assert "| HR5 (dB) | 39.50 | 38.10 | 41.00 | 40.60 | model, " in text
    assert "| gain (dB) | 9.30 | 11.40 | 8.80 | 10.80 | model, " in text
    # 0.07557 fc and 0.05331 fc (iir_corner's known answer below), at 100 and 400 MHz
    assert "| IIR corner, the channel's bandwidth (MHz) | 7.6 | 5.3 | 30.2 | 21.3 | model" in text
    assert "| DSB noise figure (dB) | - | - | 9.10 | 8.20 | model" in text


def test_noise_parts_in_both_modes(tmp_path):
    code, out = generate(tmp_path, make_run(tmp_path))
    assert code == 0
    text = out.read_text()
    # sqrt(4e-18) = 2.00 nV/sqrt(Hz) in mode EQ high, sqrt(6.4e-18) = 2.53 in mode EQ low
    assert "| source: the source's own noise" in text and "| 2.00 | 2.53 |" in text
    assert "| DSB noise figure (dB) | 9.10 | 8.20 |" in text
    # sqrt(13.5e-18) = 3.67, sqrt(19.7e-18) = 4.44 nV/sqrt(Hz)
    assert "| all parts (their power sum) | 3.67 | 4.44 |" in text
    assert "pair's differential noise" in text


def test_test_signal_and_transfer_from_the_runs(tmp_path):
    code, out = generate(tmp_path, make_run(tmp_path))
    assert code == 0
    text = out.read_text()
    assert "a window of nw = 64 carrier periods, a bin being fc/64" in text
    assert "the wanted at fc + 4 bins (0.0625 fc)" in text
    assert "24 carrier periods at 100 MHz (240 ns); 60 carrier periods at 400 MHz (150 ns)" in text
    assert "Largest drift in the run: 0.062 of the smaller residue" in text
    assert "at tt, 400 MHz, mode EQ low." in text
    assert "mode EQ high: 0.0756 fc, 7.56 MHz at 100 MHz, 30.23 MHz at 400 MHz" in text
    assert "mode EQ low: 0.0533 fc, 5.33 MHz at 100 MHz, 21.32 MHz at 400 MHz" in text


def _model(**change):
    m = {"path": "m.json", "c_hist": {"IP": 200.0, "IN": 200.0},
         "modes": {"high": {"sum_c": {"IP": 96.0, "IN": 96.0}},
                   "low": {"sum_c": {"IP": 68.0, "IN": 68.0}}}}
    m.update(change)
    return m


def test_iir_corner_known_answer():
    # one pole a period: (200/212)^8 = 0.6274 in mode EQ high, (200/212)^4 (200/205)^4 = 0.7176
    # in mode EQ low; cos(2 pi x) = 1 - (1 - r)^2/(2 r)
    x, r, _ = datasheet.iir_corner(_model(), "high")
    assert r == pytest.approx(0.62741, rel=1e-4) and x == pytest.approx(0.075572, rel=1e-4)
    x, r, _ = datasheet.iir_corner(_model(), "low")
    assert r == pytest.approx(0.71760, rel=1e-4) and x == pytest.approx(0.053306, rel=1e-4)
    # twice the history capacitance: about half the corner
    x2, _, _ = datasheet.iir_corner(_model(c_hist={"IP": 400.0, "IN": 400.0}), "low")
    assert x2 == pytest.approx(x / 2, rel=0.05)


def test_iir_corner_takes_the_lowest_node_in_both_orders():
    for hist in ({"IP": 200.0, "IN": 300.0}, {"IN": 300.0, "IP": 200.0}):
        x, _, node = datasheet.iir_corner(_model(c_hist=hist), "high")
        assert node == "IN"


def test_iir_corner_without_the_history_capacitance_fails():
    with pytest.raises(datasheet.InputError):
        datasheet.iir_corner(_model(c_hist={"IP": 200.0}), "high")


def _model_json(change):
    data = json.loads((CASES / "datasheet_model.json").read_text())
    change(data)
    return json.dumps(data)


MODEL_SPOILS = {
    "no_eq_low": lambda d: d.pop("eq_low"),
    "no_c_hist": lambda d: d.pop("c_hist_f"),
    "eq_low_no_noise": lambda d: d["eq_low"].pop("noise"),
    "eq_low_no_sum_c": lambda d: d["eq_low"]["noise"].pop("sum_c_node_f"),
    "eq_low_short_band": lambda d: d["eq_low"]["band"]["hr3_db"].pop(),
    "eq_low_nf_disagrees": lambda d: d["figures"].update(nf_dsb_eqlow_db=7.0),
    "no_eqlow_figure": lambda d: d["figures"].pop("hr_pop_mean_eqlow_db"),
    "eq_low_other_parts": lambda d: d["eq_low"]["noise"]["contributions_v2hz"].pop("ktc"),
    "no_band_edge": lambda d: d["eq_low"]["band"].update(
        fc_hz=[1.1e8] + d["eq_low"]["band"]["fc_hz"][1:]),
}


@pytest.mark.parametrize("spoil", sorted(MODEL_SPOILS))
def test_model_without_both_modes_fails_and_writes_nothing(tmp_path, spoil):
    model = tmp_path / "model.json"
    model.write_text(_model_json(MODEL_SPOILS[spoil]))
    code, out = generate(tmp_path, make_run(tmp_path), model=model)
    assert code != 0 and not out.exists()


def test_model_with_both_modes_passes(tmp_path):
    model = tmp_path / "model.json"
    model.write_text(_model_json(lambda d: None))
    code, out = generate(tmp_path, make_run(tmp_path), model=model)
    assert code == 0 and out.exists()


# ---- the model rows' own words: the noise point, and the model's population against the run ----

def test_mean_known_answer_and_no_rows_fails():
    rows = [{"value": v} for v in (40.2, 35.5, 37.0)]
    assert datasheet.mean(rows) == pytest.approx(37.5667, abs=1e-4)
    assert datasheet.mean(rows[::-1]) == pytest.approx(37.5667, abs=1e-4)
    with pytest.raises(datasheet.InputError):
        datasheet.mean([])


def test_reads_high_or_low_in_both_orders():
    assert datasheet.reads(56.6, 42.3) == "the model reads high"
    assert datasheet.reads(42.3, 56.6) == "the model reads low"
    assert datasheet.reads(42.301, 42.299) == "the model agrees"


@pytest.mark.parametrize("reverse", [False, True])
def test_row_labels_name_the_offset_and_the_runs_mean(reverse):
    values = datasheet.read_values(str(CASES / "datasheet_values.csv"))
    samples = [r for r in values if r["row"] == "hr_mismatch"]
    model = datasheet.read_model(str(CASES / "datasheet_model.json"))
    samples = samples[::-1] if reverse else samples
    labels = datasheet.row_labels([model], datasheet.mismatch_means(model, samples), len(samples))
    assert labels["nf_dsb"] == "DSB noise figure, 400 MHz, 16.7 MHz offset (model)"
    # the case's samples 40.2, 35.5 and 37.0 dB; its 20 model draws at 400 MHz average 39.64 dB
    assert labels["hr_population_mean"] == (
        "mean HR over mismatch populations (model, stretch; the model reads high: the mismatch "
        "run's 3 samples average 37.57 dB)")


def test_model_outputs_with_different_noise_points_fail():
    values = datasheet.read_values(str(CASES / "datasheet_values.csv"))
    samples = [r for r in values if r["row"] == "hr_mismatch"]
    a = datasheet.read_model(str(CASES / "datasheet_model.json"))
    b = json.loads(json.dumps(a))
    b["modes"]["high"]["noise_offset"] = 25e6
    with pytest.raises(datasheet.InputError):
        datasheet.row_labels([a, b], datasheet.mismatch_means(a, samples), len(samples))


def test_datasheet_says_the_noise_figure_is_a_spot_figure(tmp_path):
    code, out = generate(tmp_path, make_run(tmp_path))
    assert code == 0
    text = out.read_text()
    assert ("| DSB noise figure, 400 MHz, 16.7 MHz offset (model) | at most 12 dB | not measured |"
            in text)
    assert ("The DSB noise figure is a spot figure at 16.7 MHz offset. Toward DC the output "
            "buffers' flicker noise raises it, and at the lowest offsets of the channel it exceeds "
            "the specification's 12 dB.") in text
    assert ("the model reads high against the transistors (see also the model HR3 row, Results): "
            "its 20 draws average 39.64 dB, the mismatch run's 3 samples 37.57 dB.") in text

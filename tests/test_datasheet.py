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
# printed figures of the mixer bench at each corner and band edge of the values case
POST = "offset_i_mv = -0.0110\noffset_q_mv = 0.0230\npower_mw = {p}\nimd_max_dbc = -50.3\n" \
       "ir_db = 53.0\ngain_db = 8.78\n"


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
    for corner in ("tt", "ss_cold"):
        for fc in ("100000000.0", "400000000.0"):
            folder = run / "spec" / "mixer" / f"{corner}_fc_{fc}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(POST.format(p=16.7 if fc[0] == "4" else 13.3))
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
    assert "| ss_cold | 100 | 39.10 | 39.30 | 53.0 | 8.78 | -0.01 / 0.02 | 13.3 | -50.3 |" in text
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


AGREE_LOG = ("hr3_tran_db = 47.987\nhr3_tran_i_db = 57.867\nhr3_tran_q_db = 47.987\n"
             "gain_tran_db = 8.7529\nhr3_model_db = 46.94\ngain_model_db = 9.4471\n"
             "hr3_err_db = {e}\n")


def agreement_run(tmp_path, err_csv, err_log):
    run = tmp_path / "arun"
    folder = run / "spec" / "agreement" / "ss_cold_fc_400000000.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(AGREE_LOG.format(e=err_log))
    csv_text = ("row,where,value,unit,netlist\n"
                f"model_agreement,ss_cold fc=400000000.0,{err_csv},dB,schematic\n")
    (run / "values.csv").write_text(csv_text)
    return run, datasheet.read_values(str(run / "values.csv"))


def test_agreement_table_reads_each_point(tmp_path):
    run, values = agreement_run(tmp_path, 1.047, 1.047)
    table = datasheet.agreement_table(values, str(run))
    row = table.splitlines()[2]
    assert row.startswith("| ss_cold | 400 |") and "47.99" in row and "46.94" in row
    assert "1.047" in row or "1.05" in row


def test_agreement_table_refuses_a_log_that_disagrees_or_is_garbled(tmp_path):
    run, values = agreement_run(tmp_path, 1.047, 2.5)
    with pytest.raises(datasheet.InputError):
        datasheet.agreement_table(values, str(run))
    run2, values2 = agreement_run(tmp_path / "g", 1.047, "x1")
    with pytest.raises(datasheet.InputError):
        datasheet.agreement_table(values2, str(run2))


def test_agreement_table_is_none_without_the_bench(tmp_path):
    values = datasheet.read_values(str(CASES / "datasheet_values.csv"))
    assert datasheet.agreement_table(values, str(tmp_path)) is None

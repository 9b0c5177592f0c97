"""The README's commands, dry-run with make -n, carry the arguments they need (the design review, L8).

GNU make defines FC (the Fortran compiler) by default, so a carrier parameter of that name never
took; the main job also has to leave the mismatch samples out and read one run folder.
"""

import os
import re
import shlex
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def readme_make_commands():
    with open(os.path.join(ROOT, "README.md")) as fh:
        text = fh.read()
    use = text.split("## Use", 1)[1].split("\n## ", 1)[0]
    return re.findall(r"^    (make [\w.-]+(?: [\w]+=[\w./-]+)*)\s*$", use, flags=re.M)


def dry_run(target, env_extra=None):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    env = {k: v for k, v in os.environ.items() if k not in ("FC", "CARRIER", "MAKEFLAGS")}
    env.update(env_extra or {})
    res = subprocess.run(["make", "-n", target], cwd=ROOT, env=env, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    return res.stdout.replace("\\\n", " ")


def test_readme_names_the_main_job_the_tests_and_the_model():
    assert readme_make_commands() == ["make mixer", "make test", "make model",
                                      "make datasheet RUN=build/signoff/apus"]


def signoff_sim_line(out):
    lines = [ln for ln in out.splitlines() if ln.strip().startswith("signoff sim")]
    assert len(lines) == 1, out
    return shlex.split(lines[0])


@pytest.mark.parametrize("env", [{}, {"FC": "f77"}])
def test_main_job_arguments(env):
    out = dry_run("mixer", env)
    assert "f77" not in out
    # the whole circuit simulates the drawn core side: its netlist is made first, in a fresh clone
    extract = out.find("signoff extract signoff/apus_core.toml apus_core_side")
    merge = out.find("-m layout.merge_fingers")
    assert 0 <= extract < merge < out.find("signoff sim")
    args = signoff_sim_line(out)
    assert args[2:4] == ["signoff/apus.toml", "mixer"]
    opts = {a: b for a, b in zip(args, args[1:]) if a.startswith("--")}
    assert opts["--corner"] == "tt"
    assert opts["--samples"] == "0"
    # one run: the carrier and mode EQ high (the project rows in mode EQ low would add a run)
    ats = [b for a, b in zip(args, args[1:]) if a == "--at"]
    assert sorted(ats) == ["eq=1", "fc=400e6"]
    folder = opts["--out"]
    plot = [ln for ln in out.splitlines() if "measure.plot_spectrum" in ln]
    assert len(plot) == 1
    raw = shlex.split(plot[0])[3]
    assert raw.startswith(folder + "/spec/mixer/tt_eq_*_fc_") and raw.endswith("/mixer.raw")


def test_main_job_takes_another_carrier():
    args = signoff_sim_line(dry_run("mixer", {"CARRIER": "100e6"}))
    assert "fc=100e6" in args


def test_tests_command_runs_pytest():
    out = dry_run("test")
    assert re.search(r"-m pytest -q tests\b", out)


def test_model_runs_every_corner_without_samples():
    args = signoff_sim_line(dry_run("model"))
    assert args[2:4] == ["signoff/apus.toml", "model"]
    opts = {a: b for a, b in zip(args, args[1:]) if a.startswith("--")}
    assert opts["--samples"] == "0" and "--corner" not in opts


def test_datasheet_reads_the_run_given():
    out = dry_run("datasheet", {"RUN": "build/signoff/apus"})
    line = [ln for ln in out.splitlines() if "docs/datasheet.py" in ln]
    assert len(line) == 1
    args = shlex.split(line[0])
    assert args[2] == "build/signoff/apus" and "--out" in args and "--readme" in args

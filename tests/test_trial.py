# First-trial measurement tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))

import runfiles  # noqa: E402
from runfiles import assert_module_refused, assert_refused, parse_figures, wave_line, write_wave  # noqa: E402
from wgain.trial import measure  # noqa: E402
from wgain.waves import run  # noqa: E402

TRIAL = 889.3e-9
SETTLED = 1599.3e-9


def write_trial(directory, trial=TRIAL, settled=SETTLED):
    (directory / "trial.txt").write_text(f"trial {trial:g}\nsettled {settled:g}\n")


def make_run(directory, vocm_trial=0.888, vcmi_trial=1.046, columns=("time", "vod", "vocm", "vcmi")):
    # Both signals ramp to their settled values (0.9 V and 1.05 V) by 1.2 us, then stay
    # Rows fall at every phase end, the trial and the settled instant among them
    times = [9.3e-9 + index * 10e-9 for index in range(0, 171)]
    data = {"time": times, "vod": [0.0] * len(times), "vocm": [], "vcmi": []}
    for time in times:
        share = min(max((time - TRIAL) / (1.2e-6 - TRIAL), 0.0), 1.0)
        data["vocm"].append(vocm_trial + (0.9 - vocm_trial) * share)
        data["vcmi"].append(vcmi_trial + (1.05 - vcmi_trial) * share)

    # Move the values off the grid before the trial, so a wrong instant reads otherwise
    for index, time in enumerate(times):
        if time < TRIAL - 10e-9:
            data["vocm"][index] = 0.5
            data["vcmi"][index] = 0.6
    write_wave(directory, {name: data[name] for name in columns})
    write_trial(directory)
    return directory


def test_known_answer(tmp_path):
    figures = measure(make_run(tmp_path, vocm_trial=0.888, vcmi_trial=1.046))
    assert [name for name, _ in figures] == ["trial_vocm_mv", "trial_vcmi_mv"]
    assert dict(figures)["trial_vocm_mv"] == pytest.approx(-12.0, abs=1e-6)
    assert dict(figures)["trial_vcmi_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_sign_follows_the_trial(tmp_path):
    # A trial above the settled value reads positive, and each signal keeps its own column
    figures = dict(measure(make_run(tmp_path, vocm_trial=0.903, vcmi_trial=1.058)))
    assert figures["trial_vocm_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["trial_vcmi_mv"] == pytest.approx(8.0, abs=1e-6)


def test_instant_between_rows(tmp_path):
    # Halfway along the ramp the common mode is halfway to its settled value
    make_run(tmp_path, vocm_trial=0.88, vcmi_trial=1.05)
    write_trial(tmp_path, trial=(TRIAL + 1.2e-6) / 2)
    figures = dict(measure(tmp_path))
    assert figures["trial_vocm_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["trial_vcmi_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("text, message", [
    ("trial 8.893e-07\n", "no settled line"),
    ("settled 1.5993e-06\n", "no trial line"),
    ("trial 8.893e-07\ntrial 8.893e-07\nsettled 1.5993e-06\n", "second 'trial'"),
    ("trial x\nsettled 1.5993e-06\n", "'x' is not a number"),
    ("trial 8.893e-07\nsettled 1.5993e-06 1\n", "expected one of trial, settled"),
    ("trial 1.5993e-06\nsettled 8.893e-07\n", "must come after the trial"),
    ("trial 8.893e-07\nsettled 2e-06\n", "outside"),
])
def test_garbled_instants(tmp_path, capsys, text, message):
    make_run(tmp_path)
    (tmp_path / "trial.txt").write_text(text)
    assert_refused(run("trial", measure, [str(tmp_path)]), capsys.readouterr(), message)


def test_missing_column(tmp_path, capsys):
    make_run(tmp_path, columns=("time", "vod", "vocm"))
    assert_refused(run("trial", measure, [str(tmp_path)]), capsys.readouterr(), "no column vcmi")


def test_cut_wave(tmp_path, capsys):
    make_run(tmp_path)
    wave_line(172, " 1.70000000e-06  0.0")(tmp_path)
    assert_refused(run("trial", measure, [str(tmp_path)]), capsys.readouterr(), "fields")


def test_missing_file_as_module(tmp_path):
    make_run(tmp_path)
    (tmp_path / "trial.txt").unlink()
    assert_module_refused(runfiles.run_module("wgain.trial", tmp_path), "trial.txt: missing")


def test_prints_figures_as_module(tmp_path):
    result = runfiles.run_module("wgain.trial", make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == [("trial_vocm_mv", pytest.approx(-12.0, abs=1e-3)),
                                            ("trial_vcmi_mv", pytest.approx(-4.0, abs=1e-3))]

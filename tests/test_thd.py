# THD measurement tests

import math
import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))

from wgain.thd import bin_powers, harmonic_bins, measure  # noqa: E402
import runfiles  # noqa: E402
from runfiles import (assert_module_refused, assert_refused, edit_line, missing_files, parse_figures,  # noqa: E402
                      schedule_append, schedule_line, wave_line, write_schedule, write_wave)
from wgain.waves import MeasurementError, run  # noqa: E402

POINTS = 64
SIGNAL_BIN = 29
PHASE = 10e-9
AMPLITUDE = 0.5


def run_module(directory):
    return runfiles.run_module("wgain.thd", directory)


def make_run(directory, levels=None, shuffle=False, columns=("time", "vod"), scale=1.0,
             pair_gains=(2.0, 2.0), late_half=False):
    # Sum the signal and each harmonic at its level in dBc, with unrelated phases
    levels = levels or {}
    index = np.arange(POINTS)
    record = -AMPLITUDE * np.cos(2 * np.pi * SIGNAL_BIN * index / POINTS + 0.3)
    for harmonic, level in levels.items():
        amplitude = AMPLITUDE * 10 ** (level / 20)
        record += amplitude * np.cos(2 * np.pi * harmonic * SIGNAL_BIN * index / POINTS
                                     + 0.7 * harmonic)

    # Start each phase at zero, so that a wrong instant reads nothing
    # The input of each sample is its ideal -vod/2, and scale moves the output alone.
    time, vod, schedule = [], [], []
    for sample, value in enumerate(record):
        phase = sample + 2 if late_half and sample >= POINTS // 2 else sample
        end = (phase + 1) * PHASE - 0.5e-9
        time += [phase * PHASE + 0.5e-9, end]
        vod += [0.0, scale * value]
        schedule.append(f"sample {end:G} {1 + sample % 2} {-value / 2:G}")

    # Channel 1 gain pairs after the record, each after a zero sample
    pairs = []
    for index, value in enumerate((0.2, -0.2, 0.2, -0.2)):
        phase = POINTS + 2 + 2 * index + (2 if late_half else 0)
        end = (phase + 1) * PHASE - 0.5e-9
        time += [phase * PHASE + 0.5e-9, end]
        vod += [0.0, -pair_gains[index // 2] * value]
        pairs.append(f"pair {end:G} 1 {value:G} 0")
    data = {"time": time, "vod": vod, "vocm": [0.9] * len(time)}
    write_wave(directory, {name: data[name] for name in columns})

    if shuffle:
        random.Random(7).shuffle(schedule)
    write_schedule(directory, [f"bin {SIGNAL_BIN}", f"points {POINTS}"] + schedule + pairs)
    return directory


def expected_thd(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))


def check(figures, levels):
    names = (["thd_db"] + [f"hd{harmonic}_dbc" for harmonic in range(2, 10)]
             + ["gain_bin29", "gain_level", "gain_drift_pct"])
    assert [name for name, _ in figures] == names
    values = dict(figures)
    assert values["gain_bin29"] == pytest.approx(2.0, abs=1e-6)
    assert values["gain_level"] == pytest.approx(2.0, abs=1e-6)
    assert values["gain_drift_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["thd_db"] == pytest.approx(expected_thd(levels), abs=0.01)
    for harmonic in range(2, 10):
        if harmonic in levels:
            assert values[f"hd{harmonic}_dbc"] == pytest.approx(levels[harmonic], abs=0.01)
        else:
            assert values[f"hd{harmonic}_dbc"] < -150


def test_folded_bins():
    assert harmonic_bins(29, 64) == {2: 6, 3: 23, 4: 12, 5: 17, 6: 18, 7: 11, 8: 24, 9: 5}


def test_refused_bins():
    with pytest.raises(MeasurementError) as refusal:
        harmonic_bins(16, 64)
    assert "harmonic 3 folds onto the signal" in str(refusal.value)
    assert "harmonic 4 folds onto DC" in str(refusal.value)
    with pytest.raises(MeasurementError, match="harmonics 3 and 5 both fold onto bin 24"):
        harmonic_bins(8, 64)


def test_bin_power_scale():
    index = np.arange(POINTS)
    assert bin_powers(np.cos(2 * np.pi * 5 * index / POINTS))[5] == pytest.approx(0.5)
    assert bin_powers((-1.0) ** index)[POINTS // 2] == pytest.approx(1.0)
    assert bin_powers(np.ones(POINTS))[0] == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [
    {3: -45.0},
    {2: -50.0, 3: -45.0},
    {harmonic: -40.0 - 3 * harmonic for harmonic in range(2, 10)},
], ids=["hd3", "hd2_and_hd3", "every_harmonic"])
def test_known_distortion(tmp_path, levels):
    check(measure(make_run(tmp_path, levels)), levels)


def test_schedule_in_any_order(tmp_path):
    levels = {2: -50.0, 3: -45.0}
    check(measure(make_run(tmp_path, levels, shuffle=True)), levels)


@pytest.mark.parametrize("scale", [0.95, 1.05], ids=["low", "high"])
def test_gain_at_signal_bin(tmp_path, scale):
    figures = dict(measure(make_run(tmp_path, {3: -45.0}, scale=scale)))
    assert figures["gain_bin29"] == pytest.approx(2.0 * scale, abs=1e-6)
    assert figures["gain_level"] == pytest.approx(2.0, abs=1e-6)


def test_gain_drift(tmp_path):
    figures = dict(measure(make_run(tmp_path, {3: -45.0}, pair_gains=(2.0, 1.99))))
    assert figures["gain_level"] == pytest.approx(2.0, abs=1e-6)
    assert figures["gain_drift_pct"] == pytest.approx(0.5, abs=1e-6)


def test_as_module(tmp_path):
    levels = {3: -45.0, 5: -55.0}
    result = run_module(make_run(tmp_path, levels, columns=("time", "vod", "vocm")))
    assert result.returncode == 0, result.stderr
    assert "thd: read 136 rows" in result.stderr
    check(parse_figures(result.stdout), levels)


def no_vod(directory):
    make_run(directory, columns=("time", "vocm"))


def single_row(directory):
    lines = (directory / "wave.txt").read_text().splitlines()
    (directory / "wave.txt").write_text("\n".join(lines[:2]) + "\n")


def same_channel(directory):
    path = directory / "schedule.txt"
    fields = path.read_text().splitlines()[3].split()
    fields[2] = "1"
    edit_line(path, 4, " ".join(fields))


def repeated_instant(directory):
    path = directory / "schedule.txt"
    lines = path.read_text().splitlines()
    first, second = lines[2].split(), lines[3].split()
    second[1] = first[1]
    edit_line(path, 4, " ".join(second))


def zero_inputs(directory):
    path = directory / "schedule.txt"
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:3] + ["0"]) if line.startswith("sample") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")


def cut_last_row(directory):
    text = (directory / "wave.txt").read_text().rstrip("\n")
    (directory / "wave.txt").write_text(text[:-4])


# Schedule lines 1 and 2 hold the bin and the length, lines 3 to 66 the samples, 67 to 70 the pairs
FAILURES = {
    **missing_files(),
    "garbled_wave_value": (wave_line(7, " 2.05000000e-08  1,5e-01 "),
                           "wave.txt:7: '1,5e-01' is not a number"),
    "short_wave_row": (wave_line(7, " 2.05000000e-08 "), "wave.txt:7: 1 fields"),
    "nan_in_wave": (wave_line(7, " 2.05000000e-08  -nan "), "wave.txt:7: value '-nan' is not finite"),
    "missing_column": (no_vod, "wave.txt:1: no column vod"),
    "too_few_rows": (single_row, "too few"),
    "cut_last_row": (cut_last_row, "last row does not end with a newline"),
    "second_half_late": (lambda directory: make_run(directory, {3: -45.0}, late_half=True),
                         "so the record is not evenly spaced"),
    "no_input_signal": (zero_inputs, "the sampled inputs hold no signal at bin 29"),
    "no_pairs": (lambda directory: [schedule_line(67)(directory) for _ in range(4)], "no pair lines"),
    "garbled_schedule": (schedule_line(5, "sample 2.95E-08 1 0.1 0.2"),
                         "schedule.txt:5: 'sample' takes 3"),
    "unknown_key": (schedule_append("window hann"), "schedule.txt:71: unknown key 'window'"),
    "foreign_key": (schedule_append("settle 1 1E-08 2E-08 3E-08"),
                    "schedule.txt:71: key 'settle' has no place"),
    "nan_in_schedule": (schedule_line(5, "sample nan 1 0.1"), "schedule.txt:5: value 'nan' is not finite"),
    "too_few_samples": (schedule_line(66), "63 sample lines"),
    "too_many_samples": (schedule_append("sample 6.5E-07 2 0"), "65 sample lines"),
    "short_record": (schedule_line(2, "points 32"), "schedule.txt:2: record of 32 points"),
    "missing_bin": (schedule_line(1), "no 'bin' line"),
    "missing_points": (schedule_line(2), "no 'points' line"),
    "second_bin": (schedule_append("bin 29"), "schedule.txt:71: second 'bin' line"),
    "bin_on_dc_and_signal": (schedule_line(1, "bin 16"), "harmonic 4 folds onto DC"),
    "bin_at_nyquist": (schedule_line(1, "bin 32"), "schedule.txt:1: bin 32 is not between"),
    "bin_zero": (schedule_line(1, "bin 0"), "schedule.txt:1: '0' is not a positive integer"),
    "channels_not_interleaved": (same_channel, "schedule.txt:4: channel 1 follows itself"),
    "repeated_instant": (repeated_instant, "schedule.txt:4: instant repeats"),
    "instant_after_wave": (schedule_line(70, "pair 9E-07 1 -0.2 0"),
                           "schedule.txt:70: instant 9e-07 s is outside"),
}


@pytest.mark.parametrize("name", FAILURES)
def test_refused(tmp_path, capsys, name):
    breaker, message = FAILURES[name]
    breaker(make_run(tmp_path, {3: -45.0}))
    code = run("thd", measure, [str(tmp_path)])
    assert_refused(code, capsys.readouterr(), message)


def test_refused_as_module(tmp_path):
    schedule_line(1, "bin 16")(make_run(tmp_path, {3: -45.0}))
    result = run_module(tmp_path)
    assert_module_refused(result, "harmonic 3 folds onto the signal")

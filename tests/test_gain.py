# Gain measurement tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))

from wgain.gain import measure  # noqa: E402
import runfiles  # noqa: E402
from runfiles import (assert_module_refused, assert_refused, missing_files, parse_figures,  # noqa: E402
                      schedule_append, schedule_line, wave_line, write_schedule, write_wave)
from wgain.waves import run  # noqa: E402

LEVELS = (-0.25, -0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2, 0.25)
# Gain pairs as in the main bench: each channel at +-200 mV right after a zero sample
PAIRS = (0.0, 0.2, 0.0, -0.2, 0.0, 0.0, 0.2, 0.0, -0.2)
# Held input as in the main bench: each level on both channels for four samples a channel
HELD = (0.2,) * 8 + (-0.2,) * 8
PHASE = 10e-9


def run_module(directory):
    return runfiles.run_module("wgain.gain", directory)


def make_run(directory, gains=(2.0, 2.0), end_gains=None, offsets=(0.0, 0.0), errors=None,
             common_modes=None, inputs=None, columns=("time", "vod", "vocm"), held_gains=None):
    errors = errors or {}
    common_modes = common_modes or {}
    inputs = inputs or {}
    end_gains = end_gains or gains

    # Pairs, a staircase with each level after the opposite full-scale level, pairs again
    sequence = [("start", value) for value in PAIRS]
    for level in LEVELS:
        sequence += [("stair", -0.25 if level >= 0 else 0.25), ("stair", level), ("stair", level)]
    sequence += [("end", value) for value in PAIRS]
    if held_gains:
        sequence += [("held", value) for value in HELD]

    time, vod, vocm, schedule = [], [], [], []
    previous = 0.0
    for phase, (part, level) in enumerate(sequence):
        channel = 1 + phase % 2
        key = (phase, channel)
        input_value = inputs.get(key, level)
        end = (phase + 1) * PHASE - 0.5e-9
        gain = {"end": end_gains, "held": held_gains}.get(part, gains)[channel - 1]

        # Start each phase at the wrong sign and common mode, to expose a wrong instant
        time += [phase * PHASE + 0.5e-9, end]
        vod += [2 * input_value, -gain * input_value + offsets[channel - 1] + errors.get(key, 0.0)]
        vocm += [0.8, 0.9 + common_modes.get(key, 0.0)]
        schedule.append(f"sample {end:G} {channel} {input_value:G}")
        if part in ("start", "end") and input_value != 0:
            schedule.append(f"pair {end:G} {channel} {input_value:G} {previous:G}")
        if part == "held" and input_value == previous:
            schedule.append(f"held {end:G} {channel} {input_value:G} {previous:G}")
        previous = input_value

    data = {"time": time, "vod": vod, "vocm": vocm}
    write_wave(directory, {name: data[name] for name in columns})
    write_schedule(directory, schedule)
    return directory


def check(figures, expected):
    assert [name for name, _ in figures] == [name for name, _ in expected]
    for (_, value), (_, wanted) in zip(figures, expected):
        assert value == pytest.approx(wanted, abs=1e-6)


def test_gain_per_channel(tmp_path):
    # Residue error is (2 - gain) vid + offset, worst at +250 mV on channel 2
    figures = measure(make_run(tmp_path, gains=(1.98, 2.03), offsets=(0.004, -0.006)))
    check(figures, [("gain", 1.98), ("gain", 1.98), ("gain", 2.03), ("gain", 2.03),
                    ("gain_ch1", 1.98), ("gain_ch2", 2.03), ("gain_drift_pct", 0.0),
                    ("residue_err_mv", 13.5), ("vocm", 0.9), ("vocm", 0.9)])


def test_positive_gain_reads_negative(tmp_path):
    figures = dict(measure(make_run(tmp_path, gains=(-2.0, -2.0))))
    assert figures["gain"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["residue_err_mv"] == pytest.approx(1000, abs=1e-3)


@pytest.mark.parametrize("end_gains, drift", [
    ((2.004, 1.99), 0.5),
    ((2.01, 1.998), 0.5),
], ids=["channel_2_drifts_more", "channel_1_drifts_more"])
def test_drift_worst_channel(tmp_path, end_gains, drift):
    figures = measure(make_run(tmp_path, end_gains=end_gains))
    values = [value for name, value in figures if name == "gain"]
    assert values == pytest.approx([2.0, end_gains[0], 2.0, end_gains[1]], abs=1e-6)
    assert dict(figures)["gain_drift_pct"] == pytest.approx(drift, abs=1e-6)


def test_staircase_does_not_set_gain(tmp_path):
    # The +-200 mV staircase samples follow other levels, so an error there moves only the residue
    make_run(tmp_path, errors={(13, 2): 0.006, (14, 1): 0.004})
    figures = measure(tmp_path)
    check(figures[:7], [("gain", 2.0)] * 4 + [("gain_ch1", 2.0), ("gain_ch2", 2.0),
                                              ("gain_drift_pct", 0.0)])
    assert dict(figures)["residue_err_mv"] == pytest.approx(6.0, abs=1e-6)


def test_inputs_within_tolerance(tmp_path):
    make_run(tmp_path, inputs={(1, 2): 0.2009, (3, 2): -0.1992})
    check(measure(tmp_path)[:6], [("gain", 2.0)] * 4 + [("gain_ch1", 2.0), ("gain_ch2", 2.0)])


@pytest.mark.parametrize("errors, worst", [
    ({(16, 1): 0.007, (20, 1): -0.003}, 7.0),
    ({(16, 1): 0.004, (20, 1): -0.009}, 9.0),
], ids=["first_worse", "second_worse"])
def test_worst_residue_error(tmp_path, errors, worst):
    figures = dict(measure(make_run(tmp_path, errors=errors)))
    assert figures["gain"] == pytest.approx(2.0, abs=1e-6)
    assert figures["residue_err_mv"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("common_modes, low, high", [
    ({(12, 1): -0.03, (15, 2): 0.03}, 0.87, 0.93),
    ({(12, 1): 0.04, (15, 2): -0.04}, 0.86, 0.94),
], ids=["first_low", "first_high"])
def test_common_mode_both_ends(tmp_path, common_modes, low, high):
    figures = measure(make_run(tmp_path, common_modes=common_modes))
    check([figure for figure in figures if figure[0] == "vocm"], [("vocm", low), ("vocm", high)])


def test_as_module(tmp_path):
    result = run_module(make_run(tmp_path, gains=(1.98, 2.03)))
    assert result.returncode == 0, result.stderr
    assert "gain: read 90 rows" in result.stderr
    check(parse_figures(result.stdout),
          [("gain", 1.98), ("gain", 1.98), ("gain", 2.03), ("gain", 2.03),
           ("gain_ch1", 1.98), ("gain_ch2", 2.03), ("gain_drift_pct", 0.0),
           ("residue_err_mv", 7.5), ("vocm", 0.9), ("vocm", 0.9)])


@pytest.mark.parametrize("held_gains", [(2.04, 2.02), (2.02, 2.04)],
                         ids=["channel_1_higher", "channel_2_higher"])
def test_held_gain_per_channel(tmp_path, held_gains):
    figures = measure(make_run(tmp_path, held_gains=held_gains))
    assert [value for name, value in figures if name == "gain_held"] == pytest.approx(
        held_gains, abs=1e-6)
    assert dict(figures)["gain"] == pytest.approx(2.0, abs=1e-6)


def test_held_gain_takes_last_sample(tmp_path):
    # An error on an early held sample, where the input is still settling, moves nothing
    make_run(tmp_path, held_gains=(2.0, 2.0), errors={(47, 2): 0.01, (60, 1): 0.004})
    figures = measure(tmp_path)
    assert [value for name, value in figures if name == "gain_held"] == pytest.approx(
        [2.0 + 0.004 / 0.4, 2.0], abs=1e-6)


def test_no_held_section(tmp_path):
    assert "gain_held" not in dict(measure(make_run(tmp_path)))


def held_line(number, text):
    def breaker(directory):
        make_run(directory, held_gains=(2.0, 2.0))
        path = directory / "schedule.txt"
        lines = [line for line in path.read_text().splitlines()]
        index = [i for i, line in enumerate(lines) if line.startswith("held")][number]
        if text is None:
            del lines[index]
        else:
            lines[index] = text
        path.write_text("\n".join(lines) + "\n")
    return breaker


def drop_held(channel, level):
    def breaker(directory):
        make_run(directory, held_gains=(2.0, 2.0))
        path = directory / "schedule.txt"
        lines = [line for line in path.read_text().splitlines()
                 if not (line.startswith("held") and line.split()[2] == str(channel)
                         and float(line.split()[3]) == level)]
        path.write_text("\n".join(lines) + "\n")
    return breaker


HELD_FAILURES = {
    "held_after_other_level": (held_line(0, "held 5.95E-07 2 0.2 0"),
                               "the sample before this held sample is +0 V, not +0.2 V"),
    "held_off_level": (held_line(0, "held 5.95E-07 2 0.25 0.25"), "held input +0.25 V is not"),
    "garbled_held": (held_line(0, "held 5.95E-07 2 0.2"), "'held' takes 4"),
    "no_held_low_channel_1": (drop_held(1, -0.2), "channel 1 has no held sample at -0.2 V"),
    "no_held_high_channel_2": (drop_held(2, 0.2), "channel 2 has no held sample at +0.2 V"),
}


@pytest.mark.parametrize("name", HELD_FAILURES)
def test_held_refused(tmp_path, capsys, name):
    breaker, message = HELD_FAILURES[name]
    breaker(tmp_path)
    code = run("gain", measure, [str(tmp_path)])
    assert_refused(code, capsys.readouterr(), message)


def without(column):
    return lambda directory: make_run(
        directory, columns=[name for name in ("time", "vod", "vocm") if name != column])


def single_row(directory):
    lines = (directory / "wave.txt").read_text().splitlines()
    (directory / "wave.txt").write_text("\n".join(lines[:2]) + "\n")


def cut_last_row(directory):
    # Cut the file inside the last number, as a simulator stopped mid-write leaves it
    text = (directory / "wave.txt").read_text().rstrip("\n")
    (directory / "wave.txt").write_text(text[:-6])


def cut_last_number(directory):
    # Keep the newline but shorten the last number, so only its digits tell
    lines = (directory / "wave.txt").read_text().splitlines()
    lines[-1] = lines[-1].rstrip()[:-6]
    (directory / "wave.txt").write_text("\n".join(lines) + "\n")


def drop_pairs(channel):
    def breaker(directory):
        path = directory / "schedule.txt"
        lines = [line for line in path.read_text().splitlines()
                 if not (line.startswith("pair") and line.split()[2] == str(channel))]
        path.write_text("\n".join(lines) + "\n")
    return breaker


def drop_line(text):
    def breaker(directory):
        path = directory / "schedule.txt"
        lines = path.read_text().splitlines()
        lines.remove(text)
        path.write_text("\n".join(lines) + "\n")
    return breaker


# Schedule line 2 is channel 2's first +200 mV sample, and line 3 its pair line
FAILURES = {
    **missing_files(),
    "garbled_wave_value": (wave_line(5, " 1.95000000e-08  5.0000000e-O1  9.00000000e-01 "),
                           "wave.txt:5: '5.0000000e-O1' is not a number"),
    "long_wave_row": (wave_line(5, " 1.95000000e-08  5.00000000e-01  9.00000000e-01  1.0 "),
                      "wave.txt:5: 4 fields"),
    "nan_in_wave": (wave_line(9, " 3.95000000e-08  nan  9.00000000e-01 "),
                    "wave.txt:9: value 'nan' is not finite"),
    "missing_vod": (without("vod"), "wave.txt:1: no column vod"),
    "missing_vocm": (without("vocm"), "wave.txt:1: no column vocm"),
    "too_few_rows": (single_row, "too few"),
    "cut_last_row": (cut_last_row, "wave.txt: last row does not end with a newline"),
    "cut_last_number": (cut_last_number, "so the last row is cut"),
    "garbled_schedule": (schedule_line(2, "sample 1.95E-08 2"), "schedule.txt:2: 'sample' takes 3"),
    "garbled_pair": (schedule_line(3, "pair 1.95E-08 2 0.2"), "schedule.txt:3: 'pair' takes 4"),
    "unknown_key": (schedule_append("level 0.2"), "unknown key 'level'"),
    "foreign_key": (schedule_append("bin 29"), "key 'bin' has no place"),
    "nan_in_schedule": (schedule_line(2, "sample 1.95E-08 2 nan"),
                        "schedule.txt:2: value 'nan' is not finite"),
    "channel_0": (schedule_line(2, "sample 1.95E-08 0 0.2"), "schedule.txt:2: channel '0'"),
    "instant_after_wave": (schedule_line(3, "pair 2E-06 2 0.2 0"),
                           "schedule.txt:3: instant 2e-06 s is outside"),
    "instant_before_wave": (schedule_line(2, "sample 1E-10 2 0.2"),
                            "schedule.txt:2: instant 1e-10 s is outside"),
    "pair_after_nonzero": (schedule_line(3, "pair 1.95E-08 2 0.2 0.05"),
                           "schedule.txt:3: the sample before this pair sample is +0.05 V"),
    "pair_off_level": (schedule_line(3, "pair 1.95E-08 2 0.2011 0"),
                       "schedule.txt:3: pair input +0.2011 V is not"),
    "unmatched_pair": (drop_line("pair 3.95E-08 2 -0.2 0"), "channel 2 has 2 pair samples at +0.2 V and 1"),
    "no_pairs_channel_1": (drop_pairs(1), "channel 1 has no pair lines"),
    "no_samples": (lambda directory: write_schedule(directory, ["pair 1.95E-08 2 0.2 0"]),
                   "no sample lines"),
}


@pytest.mark.parametrize("name", FAILURES)
def test_refused(tmp_path, capsys, name):
    breaker, message = FAILURES[name]
    breaker(make_run(tmp_path))
    code = run("gain", measure, [str(tmp_path)])
    assert_refused(code, capsys.readouterr(), message)


def test_refused_as_module(tmp_path):
    drop_pairs(2)(make_run(tmp_path))
    result = run_module(tmp_path)
    assert_module_refused(result, "channel 2 has no pair lines")

# Settling measurement tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))

from wgain.settle import measure  # noqa: E402
import runfiles  # noqa: E402
from runfiles import (assert_module_refused, assert_refused, edit_line, missing_files, parse_figures,  # noqa: E402
                      schedule_append, schedule_line, wave_line, write_schedule, write_wave)
from wgain.waves import run  # noqa: E402

STEP = 10e-9
END = 400e-9
# Normal and held ends of each channel's step, then channel 1 held after a same-sign sample
SETTLE = {1: (100e-9, 190e-9), 2: (110e-9, 290e-9)}
SAME = 300e-9
# Channel 1 gain pairs at the start and end of the record
PAIRS = ((40e-9, 0.2), (60e-9, -0.2), (340e-9, 0.2), (360e-9, -0.2))
# Each channel's 1 V step: previous level, phase start, peak, held level until the held end
STEPS = {1: (130e-9, 140e-9, 150e-9, 160e-9, 170e-9), 2: (210e-9, 220e-9, 230e-9, 240e-9, 250e-9)}
STEP_SIGNS = {1: -1, 2: 1}


def run_module(directory):
    return runfiles.run_module("wgain.settle", directory)


def make_run(directory, levels, same=0.512, gains=(2.0, 2.0), columns=("time", "vod", "vocm"),
             overshoots=(0.03, 0.012)):
    # Put each level on a row of its own, zero elsewhere
    count = round(END / STEP) + 1
    time = [index * STEP for index in range(count)]
    vod = [0.0] * count
    for channel, instants in SETTLE.items():
        for instant, level in zip(instants, levels[channel]):
            vod[round(instant / STEP)] = level
    vod[round(SAME / STEP)] = same
    for (channel, instants), overshoot in zip(STEPS.items(), overshoots):
        sign = STEP_SIGNS[channel]
        previous, start, peak, *held = (round(instant / STEP) for instant in instants)
        vod[previous] = vod[start] = -0.5 * sign
        vod[peak] = (0.5 + overshoot) * sign
        for index in held:
            vod[index] = 0.5 * sign
    for index, (instant, value) in enumerate(PAIRS):
        vod[round(instant / STEP)] = -gains[index // 2] * value
    data = {"time": time, "vod": vod, "vocm": [0.9] * count}
    write_wave(directory, {name: data[name] for name in columns})

    lines = ["settle {} {:G} {:G}".format(channel, *instants) for channel, instants in SETTLE.items()]
    lines.append(f"memory 1 {SETTLE[1][1]:G} {SAME:G}")
    lines += [f"pair {instant:G} 1 {value:G} 0" for instant, value in PAIRS]
    lines += ["step {} {:G} {:G} {:G}".format(channel, *instants[:2], instants[-1])
              for channel, instants in STEPS.items()]
    write_schedule(directory, lines)
    return directory


def good_run(directory):
    return make_run(directory, {1: (0.503, 0.5), 2: (-0.495, -0.5)})


# Levels as (normal, held) and the same-sign held level, so that every pairing gives its own figure
@pytest.mark.parametrize("levels, same, expected", [
    ({1: (0.503, 0.5), 2: (-0.495, -0.5)}, 0.512,
     [("err_mv", 5), ("memory_mv", 12), ("err_mv_ch1", 3), ("err_mv_ch2", 5),
      ("memory_mv_ch1", 12), ("overshoot_pct", 3), ("overshoot_pct_ch1", 3), ("overshoot_pct_ch2", 1.2),
      ("gain", 2), ("gain", 2), ("gain_drift_pct", 0)]),
    ({1: (0.509, 0.5), 2: (-0.498, -0.5)}, 0.496,
     [("err_mv", 9), ("memory_mv", 4), ("err_mv_ch1", 9), ("err_mv_ch2", 2),
      ("memory_mv_ch1", 4), ("overshoot_pct", 3), ("overshoot_pct_ch1", 3), ("overshoot_pct_ch2", 1.2),
      ("gain", 2), ("gain", 2), ("gain_drift_pct", 0)]),
], ids=["channel_2_worse_error", "channel_1_worse_error"])
def test_worst_channel(tmp_path, levels, same, expected):
    figures = measure(make_run(tmp_path, levels, same))
    assert [name for name, _ in figures] == [name for name, _ in expected]
    for (_, value), (_, wanted) in zip(figures, expected):
        assert value == pytest.approx(wanted, abs=1e-6)


@pytest.mark.parametrize("gains, drift", [((2.0, 2.01), 0.5), ((2.0, 1.99), 0.5), ((1.98, 2.0), 1.0101)],
                         ids=["up", "down", "from_low"])
def test_gain_drift(tmp_path, gains, drift):
    figures = dict(measure(make_run(tmp_path, {1: (0.5, 0.5), 2: (-0.5, -0.5)}, gains=gains)))
    assert figures["gain_drift_pct"] == pytest.approx(drift, abs=1e-3)


# Peaks as volts beyond the held level on each channel's 1 V step, falling on channel 1 and rising on 2
@pytest.mark.parametrize("overshoots, expected", [
    ((0.03, 0.012), (3, 3, 1.2)),
    ((0.012, 0.03), (3, 1.2, 3)),
    ((0.0, 0.0), (0, 0, 0)),
    ((-0.2, 0.05), (5, 0, 5)),
], ids=["channel_1_worse", "channel_2_worse", "none", "undershoot_is_no_overshoot"])
def test_overshoot(tmp_path, overshoots, expected):
    figures = dict(measure(make_run(tmp_path, {1: (0.5, 0.5), 2: (-0.5, -0.5)}, overshoots=overshoots)))
    found = (figures["overshoot_pct"], figures["overshoot_pct_ch1"], figures["overshoot_pct_ch2"])
    assert found == pytest.approx(expected, abs=1e-6)


def test_overshoot_against_the_step_not_the_held_level(tmp_path):
    # A step from -0.5 V to +0.1 V peaking at +0.13 V overshoots by 5% of its 0.6 V
    make_run(tmp_path, {1: (0.5, 0.5), 2: (-0.5, -0.5)})
    wave = (tmp_path / "wave.txt").read_text().splitlines()
    rows = {round(float(line.split()[0]) / STEP): line for line in wave[1:]}
    for index, value in ((23, 0.13), (24, 0.1), (25, 0.1)):
        rows[index] = f" {index * STEP: .8e}  {value: .8e}  9.00000000e-01 "
    (tmp_path / "wave.txt").write_text("\n".join([wave[0]] + [rows[index] for index in sorted(rows)]) + "\n")
    assert dict(measure(tmp_path))["overshoot_pct_ch2"] == pytest.approx(5, abs=1e-6)


def test_pair_gains_in_time_order(tmp_path):
    figures = measure(make_run(tmp_path, {1: (0.5, 0.5), 2: (-0.5, -0.5)}, gains=(1.96, 2.04)))
    assert [value for name, value in figures if name == "gain"] == pytest.approx([1.96, 2.04], abs=1e-6)


def test_without_common_mode_column(tmp_path):
    make_run(tmp_path, {1: (0.503, 0.5), 2: (-0.495, -0.5)}, columns=("time", "vod"))
    assert dict(measure(tmp_path))["err_mv"] == pytest.approx(5, abs=1e-6)


def test_ngspice_case():
    # The case was written by ngspice wrdata and echo from a PWL source (case.sp beside it)
    result = run_module(ROOT / "tests" / "cases" / "settle")
    assert result.returncode == 0, result.stderr
    assert "settle: read 159 rows" in result.stderr
    expected = [("err_mv", 5), ("memory_mv", 12), ("err_mv_ch1", 3), ("err_mv_ch2", 5),
                ("memory_mv_ch1", 12), ("overshoot_pct", 2), ("overshoot_pct_ch1", 2),
                ("overshoot_pct_ch2", 1), ("gain", 2), ("gain", 2.01), ("gain_drift_pct", 0.5)]
    figures = parse_figures(result.stdout)
    assert [name for name, _ in figures] == [name for name, _ in expected]
    for (_, value), (_, wanted) in zip(figures, expected):
        assert value == pytest.approx(wanted, abs=1e-6)


def single_row(directory):
    lines = (directory / "wave.txt").read_text().splitlines()
    (directory / "wave.txt").write_text("\n".join(lines[:2]) + "\n")


def time_reversal(directory):
    edit_line(directory / "wave.txt", 6, " 2.00000000e-08  0.00000000e+00  9.00000000e-01 ")


def no_vod(directory):
    make_run(directory, {1: (0, 0), 2: (0, 0)}, columns=("time", "vocm"))


def cut_last_row(directory):
    text = (directory / "wave.txt").read_text().rstrip("\n")
    (directory / "wave.txt").write_text(text[:-5])


# Schedule lines: 1 and 2 settle, 3 memory, 4 to 7 pairs, 8 and 9 steps
FAILURES = {
    **missing_files(),
    "garbled_wave_value": (wave_line(5, " 3.00000000e-08  0.0O0e+00  9.00000000e-01 "),
                           "wave.txt:5: '0.0O0e+00' is not a number"),
    "short_wave_row": (wave_line(5, " 3.00000000e-08  0.00000000e+00"), "wave.txt:5: 2 fields"),
    "nan_in_wave": (wave_line(12, " 1.00000000e-07 -nan  9.00000000e-01 "),
                    "wave.txt:12: value '-nan' is not finite"),
    "missing_column": (no_vod, "wave.txt:1: no column vod"),
    "too_few_rows": (single_row, "too few"),
    "cut_last_row": (cut_last_row, "last row does not end with a newline"),
    "time_runs_backward": (time_reversal, "wave.txt:6: time runs backward"),
    "garbled_schedule": (schedule_line(1, "settle 1 1E-07"), "schedule.txt:1: 'settle' takes 3"),
    "unknown_key": (schedule_append("hold 1 2E-07"), "unknown key 'hold'"),
    "foreign_key": (schedule_append("sample 1E-07 1 0.2"), "key 'sample' has no place"),
    "nan_in_schedule": (schedule_line(2, "settle 2 1.1E-07 NaN"),
                        "schedule.txt:2: value 'NaN' is not finite"),
    "channel_3": (schedule_line(2, "settle 3 1.1E-07 2.9E-07"), "schedule.txt:2: channel '3'"),
    "missing_channel": (schedule_line(2), "no settle line for channel 2"),
    "repeated_channel": (schedule_append("settle 1 1E-07 1.9E-07"), "channel 1 repeats"),
    "held_before_normal": (schedule_line(1, "settle 1 1.9E-07 1E-07"), "schedule.txt:1: held end"),
    "no_memory": (schedule_line(3), "no memory line"),
    "same_before_opposite": (schedule_line(3, "memory 1 3E-07 1.9E-07"), "schedule.txt:3: same-sign instant"),
    "no_pairs": (lambda directory: [schedule_line(4)(directory) for _ in range(4)], "no pair lines"),
    "one_pair": (lambda directory: [schedule_line(6)(directory) for _ in range(2)], "no channel has two pairs"),
    "no_step": (schedule_line(9), "no step line for channel 2"),
    "garbled_step": (schedule_line(8, "step 1 1.3E-07 1.7E-07"), "schedule.txt:8: 'step' takes 4"),
    "step_out_of_order": (schedule_line(8, "step 1 1.7E-07 1.4E-07 1.3E-07"),
                          "schedule.txt:8: expected the previous level, the phase start and the held end"),
    "step_without_step": (schedule_line(8, "step 1 1.6E-07 1.65E-07 1.7E-07"),
                          "schedule.txt:8: the output moves 0.0 mV, which is no step"),
    "instant_after_wave": (schedule_line(2, "settle 2 1.1E-07 4.5E-07"),
                           "schedule.txt:2: instant 4.5e-07 s is outside"),
    "instant_before_wave": (schedule_line(1, "settle 1 -1E-09 1.9E-07"),
                            "schedule.txt:1: instant -1e-09 s is outside"),
}


@pytest.mark.parametrize("name", FAILURES)
def test_refused(tmp_path, capsys, name):
    breaker, message = FAILURES[name]
    breaker(good_run(tmp_path))
    code = run("settle", measure, [str(tmp_path)])
    assert_refused(code, capsys.readouterr(), message)


def test_refused_as_module(tmp_path):
    wave_line(12, " 1.00000000e-07 -nan  9.00000000e-01 ")(good_run(tmp_path))
    result = run_module(tmp_path)
    assert_module_refused(result, "wave.txt:12")

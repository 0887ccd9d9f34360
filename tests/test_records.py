# Mismatch record tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))

from runfiles import write_schedule, write_wave  # noqa: E402
from wgain import records, sigmas  # noqa: E402
from wgain.waves import MeasurementError  # noqa: E402

LEVELS = [0, 0.2, 0, -0.2, 0, 0, 0.2, 0, -0.2]
MEMORY = 0.005


def write_untrim(folder, gains=(2.01, 1.99), offsets=(0.003, -0.002)):
    """An untrim run whose zero samples after a nonzero sample carry 5 mV of memory."""
    folder.mkdir(parents=True)
    times, vod, lines = [], [], []
    for n, level in enumerate(LEVELS):
        channel = 1 + n % 2
        instant = 419.3e-9 + n * 10e-9
        value = -gains[channel - 1] * level + offsets[channel - 1]
        if level == 0 and n and LEVELS[n - 1] != 0:
            value += MEMORY
        for shift in (-0.1e-9, 0.0, 0.1e-9):
            times.append(instant + shift)
            vod.append(value)
        lines.append(f"sample {instant:.6e} {channel} {level}")
        if level:
            lines.append(f"pair {instant:.6e} {channel} {level} {LEVELS[n - 1]}")
    write_wave(folder, {"time": times, "vod": vod, "vocm": [0.9] * len(times)})
    write_schedule(folder, lines)


def test_offset_is_read_at_zero_samples_after_zero(tmp_path):
    write_untrim(tmp_path / "run", offsets=(0.003, -0.002))
    assert records.zero_offsets(tmp_path / "run") == pytest.approx({1: 0.003, 2: -0.002},
                                                                   abs=1e-12)
    write_untrim(tmp_path / "swapped", offsets=(-0.002, 0.003))
    assert records.zero_offsets(tmp_path / "swapped") == pytest.approx({1: -0.002, 2: 0.003},
                                                                       abs=1e-12)


def test_offset_needs_a_zero_after_zero(tmp_path):
    write_untrim(tmp_path / "run")
    path = tmp_path / "run" / "schedule.txt"
    path.write_text(path.read_text().replace(f"sample {419.3e-9 + 50e-9:.6e} 2 0",
                                             f"sample {419.3e-9 + 50e-9:.6e} 2 0.1"))
    with pytest.raises(MeasurementError, match="channel 2 has no zero sample"):
        records.zero_offsets(tmp_path / "run")


def test_untrim_record_lists_every_sample(tmp_path):
    runs = tmp_path / "runs" / "spec" / "untrim"
    write_untrim(runs / "ss")
    write_untrim(runs / "ss_sample_1", gains=(2.02, 2.00), offsets=(0.004, 0.001))
    write_untrim(runs / "ss_sample_2", gains=(1.98, 1.96), offsets=(-0.004, -0.001))
    write_untrim(runs / "ss_cold_sample_1")
    (runs / "ss_cold_sample_2").mkdir()
    (runs / "ss_cold_sample_2" / "run.log").write_text("")
    for folder in runs.iterdir():
        (folder / "run.log").write_text("")
    output = tmp_path / "record.md"
    assert records.write_untrim(tmp_path / "runs", "Untrim", output) == 0
    text = output.read_text()
    assert "| 1 | 2.02000 | 2.00000 | 2.01000 | 1.99000 |" in text
    assert "| 2 | 1.98000 | 1.96000 | failed | failed |" in text
    assert "| 1 | 4.000 | 1.000 | 3.000 | -2.000 |" in text
    assert "- ss_cold sample 2:" in text

    # The generator reads the samples and refuses the failed one
    source = sigmas.Source(output.name, "Untrimmed gain",
                           {"ss": ("ss, channel 1", "ss, channel 2")}, relative=True)
    assert sigmas.corner_sigma(source, "ss", tmp_path)[1] == 4
    failed = sigmas.Source(output.name, "Untrimmed gain", {"ss_cold": ("ss_cold, channel 1",)})
    with pytest.raises(MeasurementError, match="sample 2 reads 'failed'"):
        sigmas.corner_sigma(failed, "ss_cold", tmp_path)


def test_untrim_record_needs_samples(tmp_path):
    write_untrim(tmp_path / "runs" / "spec" / "untrim" / "ss")
    (tmp_path / "runs" / "spec" / "untrim" / "ss" / "run.log").write_text("")
    assert records.write_untrim(tmp_path / "runs", "Untrim", tmp_path / "record.md") == 1
    assert not (tmp_path / "record.md").exists()

# Residue gain and error

import sys

from .pairs import drift_percent, held_gains, pair_gains
from .waves import (CHANNELS, SCHEDULE_FILE, WAVE_FILE, MeasurementError, progress,
                    read_schedule, read_wave, run)

IDEAL_GAIN = -2.0


def measure(directory):
    wave = read_wave(directory / WAVE_FILE, ("vod", "vocm"))
    schedule_path = directory / SCHEDULE_FILE
    entries = read_schedule(schedule_path, {"sample", "pair", "held"})

    # Take both outputs at every sample
    samples = []
    for entry in entries:
        if entry.key != "sample":
            continue
        instant, channel, input_value = entry.values
        samples.append((channel, input_value,
                        wave.at("vod", instant, entry.origin),
                        wave.at("vocm", instant, entry.origin)))
    if not samples:
        raise MeasurementError(f"{schedule_path}: no sample lines")
    pairs = sum(entry.key == "pair" for entry in entries)
    progress("gain", f"read {wave.describe()}, {len(samples)} samples and {pairs} pair "
                     f"samples from {schedule_path}")

    # Gain of every pair, each channel
    gains = pair_gains(entries, wave, schedule_path)
    for channel in CHANNELS:
        if channel not in gains:
            raise MeasurementError(f"{schedule_path}: channel {channel} has no pair lines")
    held = held_gains(entries, wave, schedule_path)
    residue_error = max(abs(output - IDEAL_GAIN * input_value)
                        for _, input_value, output, _ in samples)
    common_modes = [common_mode for *_, common_mode in samples]

    figures = [("gain", gain) for channel in CHANNELS for gain in gains[channel]]
    figures += [(f"gain_ch{channel}", gains[channel][0]) for channel in CHANNELS]
    if any(len(values) > 1 for values in gains.values()):
        figures.append(("gain_drift_pct", drift_percent(gains, schedule_path)))
    figures += [("gain_held", held[channel]) for channel in sorted(held)]
    figures.append(("residue_err_mv", residue_error * 1000))
    figures.append(("vocm", min(common_modes)))
    figures.append(("vocm", max(common_modes)))
    return figures


if __name__ == "__main__":
    sys.exit(run("gain", measure))

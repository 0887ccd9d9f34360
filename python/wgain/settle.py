# Settling error, memory and gain drift

import sys

import numpy as np

from .pairs import drift_percent, pair_gains
from .waves import (CHANNELS, SCHEDULE_FILE, WAVE_FILE, MeasurementError, progress,
                    read_schedule, read_wave, run)

MINIMUM_STEP = 0.1


def one_per_channel(entries, key, schedule_path, channels=CHANNELS):
    by_channel = {}
    for entry in entries:
        if entry.key != key:
            continue
        channel = entry.values[0]
        if channel in by_channel:
            raise MeasurementError(
                f"{entry.origin}: channel {channel} repeats {by_channel[channel].origin}")
        by_channel[channel] = entry
    for channel in channels:
        if channel not in by_channel:
            raise MeasurementError(f"{schedule_path}: no {key} line for channel {channel}")
    return by_channel


def held_pair(wave, entry, what):
    first, second = entry.values[1:]
    if second <= first:
        raise MeasurementError(
            f"{entry.origin}: {what} {second:g} s is not after {first:g} s")
    return [wave.at("vod", instant, entry.origin) for instant in (first, second)]


def overshoot_percent(wave, entry):
    """Peak beyond the held value as a share of the step, held value less the previous level."""
    previous, start, held = entry.values[1:]
    if not previous <= start < held:
        raise MeasurementError(
            f"{entry.origin}: expected the previous level, the phase start and the held end in order")
    before = wave.at("vod", previous, entry.origin)
    after = wave.at("vod", held, entry.origin)
    step = after - before
    if abs(step) < MINIMUM_STEP:
        raise MeasurementError(
            f"{entry.origin}: the output moves {step * 1000:.1f} mV, which is no step")
    peak = (np.sign(step) * (wave.between("vod", start, held, entry.origin) - after)).max()
    if peak <= 0:
        return 0.0
    return 100 * peak / abs(step)


def measure(directory):
    wave = read_wave(directory / WAVE_FILE, ("vod",))
    schedule_path = directory / SCHEDULE_FILE
    entries = read_schedule(schedule_path, {"settle", "memory", "pair", "step"})

    # Compare the normal end of each step with the end of the same phase held
    settles = one_per_channel(entries, "settle", schedule_path)
    errors = {}
    for channel in CHANNELS:
        normal, held = held_pair(wave, settles[channel], "held end")
        errors[channel] = abs(normal - held) * 1000

    # Compare the same input held after an opposite and after a same-sign sample
    memories = {}
    for channel, entry in one_per_channel(entries, "memory", schedule_path, ()).items():
        opposite, same = held_pair(wave, entry, "same-sign instant")
        memories[channel] = abs(opposite - same) * 1000
    if not memories:
        raise MeasurementError(f"{schedule_path}: no memory line")

    # Take the peak of each step beyond its held value
    overshoots = {channel: overshoot_percent(wave, entry)
                  for channel, entry in one_per_channel(entries, "step", schedule_path).items()}

    gains = pair_gains(entries, wave, schedule_path)
    progress("settle", f"read {wave.describe()} and {len(entries)} lines from {schedule_path}")

    figures = [("err_mv", max(errors.values())), ("memory_mv", max(memories.values()))]
    figures += [(f"err_mv_ch{channel}", errors[channel]) for channel in CHANNELS]
    figures += [(f"memory_mv_ch{channel}", value) for channel, value in memories.items()]
    figures.append(("overshoot_pct", max(overshoots.values())))
    figures += [(f"overshoot_pct_ch{channel}", overshoots[channel]) for channel in CHANNELS]
    figures += [("gain", gain) for values in gains.values() for gain in values]
    figures.append(("gain_drift_pct", drift_percent(gains, schedule_path)))
    return figures


if __name__ == "__main__":
    sys.exit(run("settle", measure))

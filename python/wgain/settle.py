# Settling error, memory and gain drift

import sys

from .pairs import drift_percent, pair_gains
from .waves import (CHANNELS, SCHEDULE_FILE, WAVE_FILE, MeasurementError, progress,
                    read_schedule, read_wave, run)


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


def measure(directory):
    wave = read_wave(directory / WAVE_FILE, ("vod",))
    schedule_path = directory / SCHEDULE_FILE
    entries = read_schedule(schedule_path, {"settle", "memory", "pair"})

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

    gains = pair_gains(entries, wave, schedule_path)
    progress("settle", f"read {wave.describe()} and {len(entries)} lines from {schedule_path}")

    figures = [("err_mv", max(errors.values())), ("memory_mv", max(memories.values()))]
    figures += [(f"err_mv_ch{channel}", errors[channel]) for channel in CHANNELS]
    figures += [(f"memory_mv_ch{channel}", value) for channel, value in memories.items()]
    figures += [("gain", gain) for values in gains.values() for gain in values]
    figures.append(("gain_drift_pct", drift_percent(gains, schedule_path)))
    return figures


if __name__ == "__main__":
    sys.exit(run("settle", measure))

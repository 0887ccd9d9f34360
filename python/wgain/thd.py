# Interleaved THD

import sys

import numpy as np

from .pairs import drift_percent, pair_gains
from .waves import (SCHEDULE_FILE, WAVE_FILE, MeasurementError, progress, read_schedule,
                    read_wave, run, single)

RECORD_POINTS = 64
HARMONICS = range(2, 10)
FLOOR = 1e-30
SPACING_TOLERANCE = 1e-3


def fold(harmonic, signal_bin, points):
    folded = harmonic * signal_bin % points
    return min(folded, points - folded)


def harmonic_bins(signal_bin, points, origin=""):
    bins, problems = {}, []
    for harmonic in HARMONICS:
        folded = fold(harmonic, signal_bin, points)
        shared = [other for other, taken in bins.items() if taken == folded]
        if folded == 0:
            problems.append(f"harmonic {harmonic} folds onto DC")
        elif folded == signal_bin:
            problems.append(f"harmonic {harmonic} folds onto the signal")

        # Refuse a shared bin, whose power cannot be split between harmonics
        elif shared:
            problems.append(f"harmonics {shared[0]} and {harmonic} both fold onto bin {folded}")
        else:
            bins[harmonic] = folded

    if problems:
        raise MeasurementError(
            f"{origin}: bin {signal_bin} of {points} points is refused, "
            + ", ".join(problems))
    return bins


def bin_powers(record):
    points = len(record)
    power = 2 * np.abs(np.fft.rfft(record)) ** 2 / points**2
    power[0] /= 2
    if points % 2 == 0:
        power[-1] /= 2
    return power


def distortion(record, signal_bin, origin=""):
    points = len(record)
    bins = harmonic_bins(signal_bin, points, origin)
    power = bin_powers(np.asarray(record, dtype=float))
    signal = power[signal_bin]
    if signal <= 0:
        raise MeasurementError(f"{origin}: no signal at bin {signal_bin}")

    # Floor an empty bin at -300 dBc, so that an ideal record still prints a number
    relative = {harmonic: max(power[folded] / signal, FLOOR)
                for harmonic, folded in bins.items()}
    harmonics = {harmonic: 10 * np.log10(ratio) for harmonic, ratio in relative.items()}
    return 10 * np.log10(sum(relative.values())), harmonics


def measure(directory):
    wave = read_wave(directory / WAVE_FILE, ("vod",))
    schedule_path = directory / SCHEDULE_FILE
    entries = read_schedule(schedule_path, {"sample", "bin", "points", "pair"})

    # Check the record length and the signal bin
    points_entry = single(entries, "points", schedule_path)
    points = points_entry.values[0]
    if points != RECORD_POINTS:
        raise MeasurementError(
            f"{points_entry.origin}: record of {points} points, not {RECORD_POINTS}")
    bin_entry = single(entries, "bin", schedule_path)
    signal_bin = bin_entry.values[0]
    if not 0 < signal_bin < points / 2:
        raise MeasurementError(
            f"{bin_entry.origin}: bin {signal_bin} is not between DC and Nyquist")
    samples = [entry for entry in entries if entry.key == "sample"]
    if len(samples) != points:
        raise MeasurementError(
            f"{schedule_path}: {len(samples)} sample lines, but "
            f"{points_entry.origin} asks for {points}")

    # Order the samples in time and check that the channels alternate
    samples.sort(key=lambda entry: entry.values[0])
    for previous, entry in zip(samples, samples[1:]):
        if entry.values[0] == previous.values[0]:
            raise MeasurementError(f"{entry.origin}: instant repeats {previous.origin}")
        if entry.values[1] == previous.values[1]:
            raise MeasurementError(
                f"{entry.origin}: channel {entry.values[1]} follows itself, "
                f"so the record is not interleaved")

    # Refuse a record whose samples are not evenly spaced, which is not coherent
    gaps = np.diff([entry.values[0] for entry in samples])
    spacing = np.median(gaps)
    uneven = np.flatnonzero(np.abs(gaps - spacing) > SPACING_TOLERANCE * spacing)
    if uneven.size:
        entry = samples[uneven[0] + 1]
        raise MeasurementError(
            f"{entry.origin}: {gaps[uneven[0]]:g} s after the sample before it, where the "
            f"record is spaced {spacing:g} s, so the record is not evenly spaced")

    record = [wave.at("vod", entry.values[0], entry.origin) for entry in samples]
    inputs = np.array([entry.values[2] for entry in samples])
    progress("thd", f"read {wave.describe()} and {points} samples at bin {signal_bin} "
                    f"from {schedule_path}")

    thd_db, harmonics = distortion(record, signal_bin, bin_entry.origin)

    # Gain at the signal bin, output fundamental over input fundamental
    input_fundamental = np.abs(np.fft.rfft(inputs)[signal_bin])
    if input_fundamental <= 0.01 * np.max(np.abs(inputs)) * points / 2:
        raise MeasurementError(f"{schedule_path}: the sampled inputs hold no signal at bin {signal_bin}")
    gain_signal = np.abs(np.fft.rfft(record)[signal_bin]) / input_fundamental

    # Gain at the calibration level and its drift over the record
    gains = pair_gains(entries, wave, schedule_path)

    figures = [("thd_db", thd_db)]
    figures += [(f"hd{harmonic}_dbc", level) for harmonic, level in harmonics.items()]
    figures.append((f"gain_bin{signal_bin}", gain_signal))
    figures += [("gain_level", values[0]) for values in gains.values()]
    figures.append(("gain_drift_pct", drift_percent(gains, schedule_path)))
    return figures


if __name__ == "__main__":
    sys.exit(run("thd", measure))

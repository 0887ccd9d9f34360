# Common mode and vcmi at the first calibration trial

import sys

from .waves import WAVE_FILE, MeasurementError, progress, read_keyed, read_wave, run

TRIAL_FILE = "trial.txt"
TRIAL_KEYS = ("trial", "settled")
SIGNALS = ("vocm", "vcmi")


def read_trial(path):
    instants = read_keyed(path, TRIAL_KEYS)
    if instants["settled"] <= instants["trial"]:
        raise MeasurementError(f"{path}: the settled instant must come after the trial")
    return instants


def measure(directory):
    wave = read_wave(directory / WAVE_FILE, SIGNALS)
    path = directory / TRIAL_FILE
    instants = read_trial(path)
    progress("trial", f"read {wave.describe()} and the instants of {path}")

    # Take each signal at the trial against its settled value
    figures = []
    for signal in SIGNALS:
        trial = wave.at(signal, instants["trial"], str(path))
        settled = wave.at(signal, instants["settled"], str(path))
        progress("trial", f"{signal} {trial:.4f} V at the trial, {settled:.4f} V settled")
        figures.append((f"trial_{signal}_mv", (trial - settled) * 1000))
    return figures


if __name__ == "__main__":
    sys.exit(run("trial", measure))

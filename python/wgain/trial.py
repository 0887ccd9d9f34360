# Common mode and vcmi at the first calibration trial

import sys

from .waves import WAVE_FILE, MeasurementError, parse_number, progress, read_lines, read_wave, run

TRIAL_FILE = "trial.txt"
TRIAL_KEYS = ("trial", "settled")
SIGNALS = ("vocm", "vcmi")


def read_trial(path):
    instants = {}
    for number, line in enumerate(read_lines(path), start=1):
        origin = f"{path}:{number}"
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2 or tokens[0] not in TRIAL_KEYS:
            raise MeasurementError(f"{origin}: expected one of {', '.join(TRIAL_KEYS)} and an instant")
        if tokens[0] in instants:
            raise MeasurementError(f"{origin}: second '{tokens[0]}' line")
        instants[tokens[0]] = parse_number(tokens[1], origin)
    missing = [key for key in TRIAL_KEYS if key not in instants]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} line")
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

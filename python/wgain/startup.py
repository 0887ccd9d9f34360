# Start-up time of the output common mode

import sys

from .waves import WAVE_FILE, MeasurementError, progress, read_keyed, read_wave, run

STARTUP_FILE = "startup.txt"
STARTUP_KEYS = ("ramp_end", "first", "half_period", "last")
VOCM_TARGET = 0.9
VOCM_BAND = 0.05


def read_startup(path):
    values = read_keyed(path, STARTUP_KEYS)
    if values["half_period"] <= 0 or values["last"] <= values["first"]:
        raise MeasurementError(f"{path}: half_period must be positive and last after first")
    return values


def ready_time(instants, common_modes, ramp_end):
    # Take the first end-of-phase sample after which every sample stays in the band
    ready = None
    for instant, common_mode in zip(instants, common_modes):
        if abs(common_mode - VOCM_TARGET) > VOCM_BAND:
            ready = None
        elif ready is None:
            ready = instant
    if ready is None:
        raise MeasurementError("the output common mode never settles inside 0.9 V +-50 mV")
    return ready - ramp_end


def measure(directory):
    wave = read_wave(directory / WAVE_FILE, ("vocm",))
    path = directory / STARTUP_FILE
    values = read_startup(path)

    # Sample the common mode at the end of every phase
    count = int(round((values["last"] - values["first"]) / values["half_period"])) + 1
    instants = [values["first"] + index * values["half_period"] for index in range(count)]
    common_modes = [wave.at("vocm", instant, str(path)) for instant in instants]
    progress("startup", f"read {wave.describe()} and {count} phase ends from {path}")

    return [("ready_ns", ready_time(instants, common_modes, values["ramp_end"]) * 1e9)]


if __name__ == "__main__":
    sys.exit(run("startup", measure))

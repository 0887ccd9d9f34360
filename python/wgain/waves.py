# Bench output reading

import math
import os
import sys
from pathlib import Path

import numpy as np

WAVE_FILE = "wave.txt"
SCHEDULE_FILE = "schedule.txt"
CHANNELS = (1, 2)

SCHEDULE_FIELDS = {
    "sample": ("instant", "channel", "value"),
    "pair": ("instant", "channel", "value", "value"),
    "held": ("instant", "channel", "value", "value"),
    "bin": ("count",),
    "points": ("count",),
    "settle": ("channel", "instant", "instant"),
    "memory": ("channel", "instant", "instant"),
    "step": ("channel", "instant", "instant", "instant"),
}


class MeasurementError(Exception):
    pass


class Wave:
    def __init__(self, path, columns, rows):
        self.path = path
        self.columns = columns
        self.rows = rows

    def describe(self):
        names = " ".join(self.columns)
        return f"{self.rows} rows of {self.path} ({names})"

    def at(self, name, instant, origin):
        time = self.columns["time"]
        if not time[0] <= instant <= time[-1]:
            raise MeasurementError(
                f"{origin}: instant {instant:g} s is outside {self.path}, "
                f"which runs from {time[0]:g} to {time[-1]:g} s")
        return float(np.interp(instant, time, self.columns[name]))

    def between(self, name, start, end, origin):
        """Samples of a column from start to end, both ends interpolated."""
        time = self.columns["time"]
        inside = (time > start) & (time < end)
        ends = [self.at(name, instant, origin) for instant in (start, end)]
        return np.concatenate(([ends[0]], self.columns[name][inside], [ends[1]]))


class Entry:
    def __init__(self, key, values, path, line):
        self.key = key
        self.values = values
        self.origin = f"{path}:{line}"


def read_lines(path, whole_rows=False):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    # Refuse a file cut in the middle of its last row
    if whole_rows and text.strip() and not text.endswith("\n"):
        raise MeasurementError(
            f"{path}: last row does not end with a newline, so the file is cut")

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty")
    return lines


def mantissa_digits(token):
    mantissa = token.lower().split("e")[0]
    return sum(character.isdigit() for character in mantissa), "e" in token.lower()


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def parse_number(token, origin):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{origin}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{origin}: value '{token}' is not finite")
    return value


def read_wave(path, required):
    lines = read_lines(path, whole_rows=True)

    # Check the header
    names = lines[0].split()
    if not names or any(is_number(name) for name in names):
        raise MeasurementError(
            f"{path}:1: no header of column names (wrdata needs wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasurementError(
            f"{path}:1: repeated column name in '{lines[0].strip()}' "
            f"(wrdata needs wr_singlescale)")
    missing = [name for name in ("time", *required) if name not in names]
    if missing:
        raise MeasurementError(
            f"{path}:1: no column {', '.join(missing)} among {', '.join(names)}")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        origin = f"{path}:{number}"
        tokens = line.split()
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{origin}: {len(tokens)} fields where the header has {len(names)}")
        rows.append([parse_number(token, origin) for token in tokens])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, too few to interpolate")

    # Refuse a last row whose numbers are shorter than the first row's
    # wrdata writes every value with the same digits, so a shorter one was cut.
    first, last = lines[1].split(), lines[-1].split()
    for column, (whole, tail) in enumerate(zip(first, last)):
        if mantissa_digits(tail) != mantissa_digits(whole):
            raise MeasurementError(
                f"{path}:{len(lines)}: '{tail}' in column {names[column]} has other digits "
                f"than '{whole}' on line 2, so the last row is cut")

    # Check that time never runs back
    table = np.array(rows)
    backward = np.flatnonzero(np.diff(table[:, names.index("time")]) < 0)
    if backward.size:
        raise MeasurementError(f"{path}:{backward[0] + 3}: time runs backward")

    columns = {name: table[:, index] for index, name in enumerate(names)}
    return Wave(path, columns, len(rows))


def parse_field(kind, token, origin):
    value = parse_number(token, origin)
    if kind == "channel":
        if value not in CHANNELS:
            raise MeasurementError(f"{origin}: channel '{token}' is not 1 or 2")
        return int(value)
    if kind == "count":
        if not value.is_integer() or value < 1:
            raise MeasurementError(f"{origin}: '{token}' is not a positive integer")
        return int(value)
    return value


def read_schedule(path, keys):
    entries = []
    for number, line in enumerate(read_lines(path), start=1):
        origin = f"{path}:{number}"
        tokens = line.split()
        if not tokens:
            continue

        # Check the key and its field count
        key = tokens[0]
        if key not in SCHEDULE_FIELDS:
            raise MeasurementError(f"{origin}: unknown key '{key}'")
        if key not in keys:
            raise MeasurementError(f"{origin}: key '{key}' has no place in this schedule")
        kinds = SCHEDULE_FIELDS[key]
        if len(tokens) - 1 != len(kinds):
            raise MeasurementError(
                f"{origin}: '{key}' takes {len(kinds)} values, found {len(tokens) - 1}")

        values = [parse_field(kind, token, origin) for kind, token in zip(kinds, tokens[1:])]
        entries.append(Entry(key, values, path, number))
    return entries


def read_keyed(path, keys):
    """One number for each key, one key a line, every key present."""
    values = {}
    for number, line in enumerate(read_lines(path), start=1):
        origin = f"{path}:{number}"
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2 or tokens[0] not in keys:
            raise MeasurementError(f"{origin}: expected one of {', '.join(keys)} and a value")
        if tokens[0] in values:
            raise MeasurementError(f"{origin}: second '{tokens[0]}' line")
        values[tokens[0]] = parse_number(tokens[1], origin)
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} line")
    return values


def single(entries, key, path):
    found = [entry for entry in entries if entry.key == key]
    if not found:
        raise MeasurementError(f"{path}: no '{key}' line")
    if len(found) > 1:
        raise MeasurementError(f"{found[1].origin}: second '{key}' line")
    return found[0]


def progress(name, text):
    print(f"{name}: {text}", file=sys.stderr, flush=True)


def run(name, measure, arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments

    # Take the run folder from the command line, else from signoff
    if len(arguments) > 1 or (arguments and arguments[0].startswith("-")):
        print(f"usage: python3 -m wgain.{name} DIR", file=sys.stderr)
        return 2
    directory = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"usage: python3 -m wgain.{name} DIR (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    # Finish every figure before printing the first
    try:
        figures = measure(Path(directory))
        for figure, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{directory}: {figure} is {value}, not a number")
    except MeasurementError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0

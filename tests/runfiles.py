# Run-folder writers shared by the measurement tests

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def write_wave(directory, columns):
    lines = ["".join(f" {name:<15}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append("".join(f"{value: .8e} " for value in row))
    (directory / "wave.txt").write_text("\n".join(lines) + "\n")


def write_schedule(directory, lines):
    (directory / "schedule.txt").write_text("".join(line + "\n" for line in lines))


def edit_line(path, number, text=None):
    lines = path.read_text().splitlines()
    if text is None:
        del lines[number - 1]
    else:
        lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


def append_line(path, text):
    with path.open("a") as handle:
        handle.write(text + "\n")


def parse_figures(text):
    figures = []
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return figures


def run_module(module, directory):
    path = os.pathsep.join(filter(None, [str(ROOT / "python"), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", module, str(directory)],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=path))


# Damage a run folder, for the failure cases
def remove(name):
    return lambda directory: (directory / name).unlink()


def blank(name):
    return lambda directory: (directory / name).write_text("")


def wave_line(number, text=None):
    return lambda directory: edit_line(directory / "wave.txt", number, text)


def schedule_line(number, text=None):
    return lambda directory: edit_line(directory / "schedule.txt", number, text)


def schedule_append(text):
    return lambda directory: append_line(directory / "schedule.txt", text)


# Failure cases that every reader of a run folder shares
def missing_files():
    return {
        "missing_wave": (remove("wave.txt"), "wave.txt: missing"),
        "missing_schedule": (remove("schedule.txt"), "schedule.txt: missing"),
        "empty_wave": (blank("wave.txt"), "wave.txt: empty"),
        "empty_schedule": (blank("schedule.txt"), "schedule.txt: empty"),
        "no_header": (wave_line(1), "wave.txt:1: no header"),
    }


# Check that a measurement refused its input and printed no figure
def assert_refused(code, captured, message):
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def assert_module_refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr

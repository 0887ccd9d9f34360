# Mismatch sigmas of the behavioural model

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waves import MeasurementError, progress

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = Path(__file__).resolve().parent / "model_sigmas.json"
COMMAND = "python3 -m wgain.sigmas"
CORNERS = ("tt", "ss", "ss_cold", "ff")
QUANTITIES = ("gain", "output_offset", "comparator_offset")
UNITS = {"gain": "fraction of the gain", "output_offset": "V", "comparator_offset": "V"}


@dataclass(frozen=True)
class Source:
    """Sample columns of one table in a record, by corner, and the scale to SI units.
    A relative sigma is divided by the mean of its samples."""
    record: str
    section: str
    columns: dict
    scale: float = 1.0
    relative: bool = False


SOURCES = {
    "gain": Source(
        "runs/core_mismatch.md", "Untrimmed gain",
        {corner: (f"{corner}, channel 1", f"{corner}, channel 2") for corner in ("ss", "ss_cold")},
        relative=True),
    "output_offset": Source(
        "runs/core_mismatch.md", "Output offset at zero input, mV",
        {corner: (f"{corner}, channel 1", f"{corner}, channel 2") for corner in ("ss", "ss_cold")},
        scale=1e-3),
    "comparator_offset": Source(
        "runs/comparator_offset.md", "Residue short on cmp_p",
        {"tt": ("tt, body on cmp_p (mV)",), "ss_cold": ("ss_cold, body on cmp_p (mV)",)},
        scale=1e-3),
}


# Record tables

def split_row(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(path, section):
    """Header and rows of the first table under a level-2 heading, with line numbers."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    heading = f"## {section}"
    starts = [number for number, line in enumerate(lines) if line.strip() == heading]
    if len(starts) != 1:
        raise MeasurementError(f"{path}: {len(starts)} sections '{heading}', not one")

    # Take the first run of table lines after the heading, up to the next heading
    table = []
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number].strip()
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append((number + 1, line))
        elif table:
            break
    if len(table) < 2:
        raise MeasurementError(f"{path}: no table under '{heading}'")
    header = split_row(table[0][1])
    rows = [(number, split_row(line)) for number, line in table[2:]]
    return header, rows


def is_sample(cell):
    return cell.isdigit() and int(cell) > 0


def decimals(cell):
    return len(cell.partition(".")[2])


def column_samples(path, section, column, scale):
    """Values of one column in the rows that name a sample, in SI units, and the
    record's own sigma row if it has one."""
    header, rows = read_table(path, section)
    if column not in header:
        raise MeasurementError(f"{path}: no column '{column}' under '## {section}' "
                               f"(columns {', '.join(header)})")
    index = header.index(column)
    values, recorded = [], None
    for number, cells in rows:
        if len(cells) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(cells)} cells where the header has "
                                   f"{len(header)}")
        cell = cells[index]
        if is_sample(cells[0]):
            try:
                value = float(cell)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: sample {cells[0]} reads '{cell}' in "
                                       f"'{column}', not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: sample {cells[0]} is not finite")
            values.append(value * scale)
        elif cells[0].lower() == "sigma" and cell:
            recorded = (cell, number)
    if len(values) < 2:
        raise MeasurementError(f"{path}: '{column}' under '## {section}' holds "
                               f"{len(values)} samples, too few for a sigma")
    return values, recorded


def sigma(values, relative=False):
    spread = float(np.std(values, ddof=1))
    return spread / abs(float(np.mean(values))) if relative else spread


def corner_sigma(source, corner, root=ROOT):
    """Sigma of one quantity at one recorded corner, over every sample column of that corner."""
    path = Path(root) / source.record
    values = []
    for column in source.columns[corner]:
        found, recorded = column_samples(path, source.section, column, source.scale)

        # Check against the record's own sigma, to one unit of its last digit
        if recorded:
            cell, number = recorded
            computed = sigma(found, source.relative) / source.scale
            if abs(computed - float(cell)) > 10.0 ** -decimals(cell) + 1e-12:
                raise MeasurementError(f"{path}:{number}: the record gives sigma {cell} for "
                                       f"'{column}', its samples give {computed:.4g}")
        values += found
    return sigma(values, source.relative), len(values)


# Generated file

def generate(sources=SOURCES, root=ROOT, corners=CORNERS):
    sigmas = {corner: {} for corner in corners}
    origins = {corner: {} for corner in corners}
    for quantity in QUANTITIES:
        source = sources[quantity]
        measured = {}
        for corner in source.columns:
            measured[corner], count = corner_sigma(source, corner, root)
            origins[corner][quantity] = (f"{count} samples in {source.record}, "
                                         f"'{source.section}': "
                                         + "; ".join(source.columns[corner]))
            progress("sigmas", f"{quantity} at {corner}: {measured[corner]:.4g} over {count} samples")

        # Borrow the largest recorded sigma where a corner has no record of its own
        widest = max(measured, key=measured.get)
        for corner in corners:
            if corner in measured:
                sigmas[corner][quantity] = measured[corner]
                continue
            sigmas[corner][quantity] = measured[widest]
            origins[corner][quantity] = (
                f"borrowed from {widest}: {source.record} holds no samples at {corner}, and "
                f"{widest} has the largest sigma of the recorded corners "
                f"({', '.join(sorted(measured))}), so the draw is not narrower than any measured")
            progress("sigmas", f"{quantity} at {corner}: borrowed from {widest}")
    records = sorted({sources[quantity].record for quantity in QUANTITIES})
    return {
        "generated": f"Generated by `{COMMAND}` (make model-sigmas) from "
                     f"{' and '.join(records)}. Rerun it rather than edit this file.",
        "units": UNITS,
        "sigmas": sigmas,
        "sources": origins,
    }


def write(values, output=OUTPUT):
    Path(output).write_text(json.dumps(values, indent=1) + "\n")
    progress("sigmas", f"wrote {output}")


def load(path=OUTPUT):
    """Sigmas by corner from the generated file, each checked."""
    try:
        values = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing, run {COMMAND}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not str(values.get("generated", "")).startswith("Generated by"):
        raise MeasurementError(f"{path}: not written by {COMMAND}")
    sigmas = values.get("sigmas")
    if not isinstance(sigmas, dict) or not sigmas:
        raise MeasurementError(f"{path}: no sigmas")
    for corner, entry in sigmas.items():
        for quantity in QUANTITIES:
            value = entry.get(quantity) if isinstance(entry, dict) else None
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise MeasurementError(f"{path}: {corner} {quantity} is {value!r}, "
                                       f"not a positive number")
    return sigmas


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1:
        print(f"usage: {COMMAND} [OUTPUT]", file=sys.stderr)
        return 2
    try:
        values = generate()
    except MeasurementError as error:
        print(f"sigmas: error: {error}", file=sys.stderr)
        return 1
    write(values, arguments[0] if arguments else OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())

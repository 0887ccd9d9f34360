# Datasheet curves
# Draws the datasheet's PNG plots from the run folders of a sign-off run
# (build/signoff/wendel_gain/spec/BENCH/CORNER), whose model bench folders
# hold the model's fitted parameters and its DC gain at every code, and writes
# the performance table from the run's values.csv and the configuration's rows.
# Run: make plots RUN=build/signoff/wendel_gain/spec

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from wgain.model_bench import code_gains, load_model, spectrum_record  # noqa: E402
from wgain.settle import overshoot_percent  # noqa: E402
from wgain.thd import bin_powers  # noqa: E402
from wgain.waves import MeasurementError, read_schedule, read_wave  # noqa: E402

CORNERS = ("tt", "ss", "ss_cold", "ff")

SIZE = (5.0, 3.2)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path}")


def samples(directory):
    wave = read_wave(directory / "wave.txt", ("vod",))
    entries = read_schedule(directory / "schedule.txt", {"sample", "pair", "held", "settle", "memory",
                                                         "step", "bin", "points"})
    return wave, entries


# Residue against input after calibration, from the main staircase
def residue(directory, path):
    wave, entries = samples(directory)
    points = [(entry.values[2], wave.at("vod", entry.values[0], entry.origin), entry.values[1])
              for entry in entries if entry.key == "sample"]
    if not points:
        raise MeasurementError(f"{directory}: no sample lines")
    figure, axis = plt.subplots(figsize=SIZE)
    for channel, marker in ((1, "o"), (2, "s")):
        inputs = np.array([p[0] for p in points if p[2] == channel])
        outputs = np.array([p[1] for p in points if p[2] == channel])
        axis.plot(inputs * 1e3, (outputs + 2 * inputs) * 1e3, marker, markersize=4,
                  fillstyle="none", label=f"channel {channel}")
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlabel("vid (mV)")
    axis.set_ylabel("vod + 2 vid (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)


# The whole 1 V step of channel 1 and the same phase held, from the settle record
def settling(directory, path):
    wave, entries = samples(directory)
    settles = [entry for entry in entries if entry.key == "settle" and entry.values[0] == 1]
    steps = [entry for entry in entries if entry.key == "step" and entry.values[0] == 1]
    if not settles or not steps:
        raise MeasurementError(f"{directory}: no settle or step line for channel 1")
    normal_end, held_end = settles[0].values[1], settles[0].values[2]
    start = steps[0].values[2]
    time = wave.columns["time"]
    window = (time > start - 1e-9) & (time <= normal_end)
    vod = wave.columns["vod"][window]
    held = wave.at("vod", held_end, settles[0].origin)

    # Mark the peak beyond the held value
    previous = wave.at("vod", steps[0].values[1], steps[0].origin)
    peak = np.argmax(np.sign(held - previous) * vod)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((time[window] - start) * 1e9, vod * 1e3, label="amplify phase")
    axis.axhline(held * 1e3, color="0.5", linestyle="--", linewidth=0.8,
                 label="same phase held")
    axis.plot((time[window][peak] - start) * 1e9, vod[peak] * 1e3, "v", color="C3",
              label=f"peak, {overshoot_percent(wave, steps[0]):.1f}% of the step")
    axis.set_xlabel("time from the amplify phase's start (ns)")
    axis.set_ylabel("vod (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)


# Gain against code, transistor DC runs against the model, at every corner
def gain_code(run, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "model" / corner
        measured, _ = code_gains(folder / "core_dc")
        core = load_model(folder).core
        line, = axis.plot(range(32), [core.gain(value) for value in range(32)], linewidth=0.9,
                          label=f"{corner}, model")
        axis.plot(range(32), measured, "o", markersize=3, fillstyle="none", color=line.get_color(),
                  label=f"{corner}, transistors")
    axis.axhspan(1.97, 2.03, color="0.9")
    axis.set_xlabel("code")
    axis.set_ylabel("DC gain at +-200 mV")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, path)


# Bin frequencies over the sample rate, and power relative to the largest bin
def relative_spectrum(record):
    power = bin_powers(record)
    return (np.arange(len(power)) / len(record),
            10 * np.log10(np.maximum(power / power.max(), 1e-16)))


# Output spectrum of the 64-point transistor record, beside a model record
def spectrum(directory, model_folder, path):
    wave, entries = samples(directory)
    record = sorted((entry for entry in entries if entry.key == "sample"),
                    key=lambda entry: entry.values[0])
    values = [wave.at("vod", entry.values[0], entry.origin) for entry in record]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(*relative_spectrum(values), "o-", markersize=3, linewidth=0.8,
              label=f"transistors, {len(values)} points")
    if model_folder:
        _, model = spectrum_record(load_model(model_folder))
        axis.plot(*relative_spectrum(model), linewidth=0.6, label=f"model, {len(model)} points")
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-140, 5)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)


# Rows of a configuration and the files it includes, in their order
def config_rows(path):
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += config_rows(path.parent.parent / data["include"])
    return rows + data.get("spec", [])


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def value_text(values):
    low, high = f"{min(values):.4g}", f"{max(values):.4g}"
    return low if low == high else f"{low} to {high}"


# Performance table of every row at every corner, from the run's values.csv
def performance(run, config, path, source):
    values = {}
    try:
        with (run / "values.csv").open() as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values.setdefault(record["row"], {}).setdefault(corner, []).append(
                    float(record["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise MeasurementError(f"{run / 'values.csv'}: {error}") from None
    if not values:
        raise MeasurementError(f"{run / 'values.csv'}: no values")
    lines = [f"Written by `make plots` (doc/plots.py) from {run}/values.csv of {source} "
             f"and the rows of {config}. Do not edit by hand. In every bench that holds it, "
             "wg_core is the netlist extracted from its layout and every other block is its "
             "schematic. A row at ff with vdd 1.62 V and 85 C is the crossing of that corner.", "",
             "| Row | Limit | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for row in config_rows(config):
        found = values.get(row["name"])
        if not found:
            continue
        cells = [value_text(found[corner]) if corner in found else ""
                 for corner in CORNERS]
        name = row["about"] + (" (stretch)" if row.get("stretch") else "")
        if "vdd" in row.get("at", {}):
            name += f" ({row['at']['vdd']:g} V, {row['at']['temp']:g} C)"
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + " |")
    path.write_text("\n".join(lines) + "\n")
    print(f"plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves")
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--config", type=Path, default=Path("signoff/wendel_gain.toml"))
    parser.add_argument("--source", default="a sign-off run", help="the run, as the table names it")
    arguments = parser.parse_args()
    try:
        residue(arguments.run / "main" / "tt", arguments.out / "residue_tt.png")
        settling(arguments.run / "settle" / "ss", arguments.out / "settling_ss.png")
        spectrum(arguments.run / "thd" / "tt", arguments.run / "model" / "tt",
                 arguments.out / "spectrum_tt.png")
        gain_code(arguments.run, arguments.out / "gain_code.png")
        performance(arguments.run, arguments.config, arguments.out / "performance.md",
                    arguments.source)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

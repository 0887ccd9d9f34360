# Records of runs made outside CI

import re
import sys
from pathlib import Path

from . import gain
from .waves import CHANNELS, MeasurementError, read_schedule, read_wave

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s+=\s+(\S+)", re.MULTILINE)
LOG_FIGURES = ("cal_code", "code_a", "code_b", "done_ns")
GAIN_LIMITS = (1.97, 2.03)
CODE_LIMITS = (1, 30)


def log_figures(log):
    found = {}
    for name, value in FIGURE.findall(log.read_text(errors="replace")):
        if name in LOG_FIGURES:
            try:
                found[name] = float(value)
            except ValueError:
                pass
    return found


def calibration_row(folder):
    """One run's codes and gains, or the reason it has none."""
    row = log_figures(folder / "run.log")
    missing = [name for name in LOG_FIGURES if name not in row]
    if missing:
        row["problem"] = "log lacks " + ", ".join(missing)
        return row
    try:
        figures = gain.measure(folder)
    except MeasurementError as error:
        row["problem"] = str(error)
        return row
    row["gains"] = [value for name, value in figures if name == "gain"]
    row["drift"] = dict(figures).get("gain_drift_pct")
    return row


def verdict(row):
    if "problem" in row:
        return "failed: " + row["problem"]
    faults = []
    if not all(GAIN_LIMITS[0] <= value <= GAIN_LIMITS[1] for value in row["gains"]):
        faults.append("gain outside 1.97 to 2.03")
    for name in ("code_a", "code_b"):
        if not CODE_LIMITS[0] <= row[name] <= CODE_LIMITS[1]:
            faults.append(f"{name} outside codes 1 to 30")
    return "missed: " + ", ".join(faults) if faults else "met"


def write_record(output, lines):
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"records: wrote {output}", flush=True)
    return 0


def write_calibration(root, title, output):
    root = Path(root)
    folders = sorted({log.parent for log in root.glob("**/spec/main/*/run.log")},
                     key=lambda folder: [int(part) if part.isdigit() else part
                                         for part in re.split(r"(\d+)", str(folder))])
    if not folders:
        print(f"records: no main runs under {root}/spec", file=sys.stderr)
        return 1
    lines = [f"# {title}", "",
             f"ngspice through `signoff sim`, runs under {root} made by `make` (see mk/records.mk). "
             "Every block is simulated as its schematic except wg_core, which is extracted from its layout. "
             "Every run is listed, failures too. Gains are each channel's +-200 mV pairs after a zero "
             "sample, at the start and the end of the record.", "",
             "| Run | Code A | Code B | Final code | Done, ns | Gains | Drift, % | Verdict |",
             "|---|---|---|---|---|---|---|---|"]
    met = 0
    for folder in folders:
        row = calibration_row(folder)
        result = verdict(row)
        met += result == "met"
        gains = " ".join(f"{value:.4f}" for value in row.get("gains", []))
        drift = f"{row['drift']:.3f}" if row.get("drift") is not None else ""
        codes = [f"{row[name]:.0f}" if name in row else "" for name in LOG_FIGURES[:3]]
        done = f"{row['done_ns']:.1f}" if "done_ns" in row else ""
        name = str(folder.relative_to(root)).replace("/spec/main/", " ")
        lines.append(f"| {name} | {' | '.join([codes[1], codes[2], codes[0]])} | {done} | "
                     f"{gains} | {drift} | {result} |")
        print(f"records: {name}: {result}", flush=True)
    lines += ["", f"{met} of {len(folders)} runs met every bound."]
    return write_record(output, lines)


def post_figures(folder):
    """Figures that the post scripts of a run folder printed, one line each."""
    lines = []
    for post in sorted(folder.glob("spec/*/*/post.log")):
        text = post.read_text(errors="replace")
        lines += [line.strip() for line in text.splitlines() if FIGURE.match(line)]
    return lines


def write_logs(root, title, output):
    """Every signoff sim log under root, figures and rows as printed."""
    logs = sorted(Path(root).glob("*.log"))
    if not logs:
        print(f"records: no logs under {root}", file=sys.stderr)
        return 1
    lines = [f"# {title}", "",
             f"ngspice through `signoff sim`, runs under {root} made by `make` (see mk/records.mk). "
             "Each section is one bench at one corner, as signoff printed it, followed by every "
             "figure that its post scripts printed. Every "
             "block is simulated as its schematic except wg_core, which is extracted from "
             "its layout wherever a bench holds it.", ""]
    failed = 0
    for log in logs:
        text = log.read_text(errors="replace").strip()
        printed = [line for line in text.splitlines()
                   if line.startswith(("row ", log.stem.split("@")[0] + " "))]
        if not printed or "SIGNOFF ERROR" in text:
            failed += 1
            printed = ["failed: " + (text.splitlines()[-1] if text else "empty log")]
        else:
            printed += post_figures(log.with_suffix(""))
        bench, corner = log.stem.split("@")
        lines += [f"## {bench} at {corner}", "", "```", *printed, "```", ""]
        print(f"records: {bench} at {corner}: {len(printed)} lines", flush=True)
    lines.append(f"{len(logs) - failed} of {len(logs)} runs printed their figures.")
    return write_record(output, lines)


SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_sample_(?P<sample>\d+)$")


def zero_offsets(folder):
    """Each channel's output at its zero samples that follow a zero sample.
    The first sample follows the idle record, which is zero."""
    wave = read_wave(folder / "wave.txt", ("vod",))
    samples = [entry for entry in read_schedule(folder / "schedule.txt", {"sample", "pair"})
               if entry.key == "sample"]
    offsets = {channel: [] for channel in CHANNELS}
    previous = 0.0
    for entry in samples:
        instant, channel, value = entry.values
        if value == 0 and previous == 0:
            offsets[channel].append(wave.at("vod", instant, entry.origin))
        previous = value
    for channel, values in offsets.items():
        if not values:
            raise MeasurementError(f"{folder}/schedule.txt: channel {channel} has no zero "
                                   f"sample after a zero sample")
    return {channel: sum(values) / len(values) for channel, values in offsets.items()}


def untrim_row(folder):
    """One run's gain and output offset at zero input, each channel, or the reason it has none."""
    try:
        figures = dict(gain.measure(folder))
        offsets = zero_offsets(folder)
    except MeasurementError as error:
        return {"problem": str(error)}
    return {"gains": [figures[f"gain_ch{channel}"] for channel in CHANNELS],
            "offsets": [offsets[channel] for channel in CHANNELS]}


def write_untrim(root, title, output):
    """Per-sample tables of the untrim bench over mismatch, one column a corner and channel."""
    root = Path(root)
    runs = {}
    for log in root.glob("**/spec/untrim/*/run.log"):
        match = SAMPLE_FOLDER.match(log.parent.name)
        if match:
            runs.setdefault(match["corner"], {})[int(match["sample"])] = log.parent
    if not runs:
        print(f"records: no untrim samples under {root}/spec", file=sys.stderr)
        return 1
    corners = sorted(runs, key=lambda corner: (len(corner), corner))
    counts = {len(samples) for samples in runs.values()}
    if len(counts) != 1:
        print(f"records: corners hold unequal sample counts {sorted(counts)}", file=sys.stderr)
        return 1
    count = counts.pop()
    rows = {corner: {sample: untrim_row(folder) for sample, folder in samples.items()}
            for corner, samples in runs.items()}
    failed = [(corner, sample, row["problem"]) for corner, samples in rows.items()
              for sample, row in sorted(samples.items()) if "problem" in row]

    columns = [f"{corner}, channel {channel}" for corner in corners for channel in CHANNELS]
    header = "| Sample | " + " | ".join(columns) + " |"
    rule = "|---" * (len(columns) + 1) + "|"
    lines = [f"# {title}", "",
             "The untrim bench gives each channel's gain at the reset code 16 from its +-200 mV "
             "pairs after a zero sample, and its output at zero input from the zero samples that "
             "follow a zero sample, without calibration. The sigma generator of the behavioural "
             "model (`make model-sigmas`) reads the samples below.", "",
             f"ngspice through `signoff sim`, {count} fixed-seed mismatch samples a corner, runs "
             f"under {root} made by `make core-mismatch` (see mk/model.mk). Every block is "
             "simulated as its schematic except wg_core, which is extracted from its layout. "
             "Every sample is listed, failures too.", ""]
    for heading, key, scale, digits in (("Untrimmed gain", "gains", 1, 5),
                                        ("Output offset at zero input, mV", "offsets", 1e3, 3)):
        lines += [f"## {heading}", "", header, rule]
        for sample in range(1, count + 1):
            cells = []
            for corner in corners:
                row = rows[corner].get(sample, {"problem": "missing"})
                cells += (["failed"] * len(CHANNELS) if "problem" in row else
                          [f"{value * scale:.{digits}f}" for value in row[key]])
            lines.append(f"| {sample} | " + " | ".join(cells) + " |")
        lines.append("")
    if failed:
        lines += ["## Failed samples", ""]
        lines += [f"- {corner} sample {sample}: {problem}" for corner, sample, problem in failed]
        lines.append("")
    for corner, samples in rows.items():
        print(f"records: untrim at {corner}: {len(samples)} samples, "
              f"{sum('problem' in row for row in samples.values())} failed", flush=True)
    return write_record(output, lines[:-1])


WRITERS = {"calibration": write_calibration, "logs": write_logs, "untrim": write_untrim}


def main(arguments):
    if len(arguments) != 4 or arguments[0] not in WRITERS:
        print("usage: python3 -m wgain.records calibration|logs|untrim RUN_DIR TITLE OUTPUT.md",
              file=sys.stderr)
        return 2
    return WRITERS[arguments[0]](*arguments[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

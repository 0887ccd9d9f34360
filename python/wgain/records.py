# Records of runs made outside CI

import re
import sys
from pathlib import Path

from . import gain
from .waves import MeasurementError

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
             f"ngspice through `signoff sim`, runs under {root} made by `make crossings`. "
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


def main(arguments):
    if len(arguments) != 4 or arguments[0] not in ("calibration", "logs"):
        print("usage: python3 -m wgain.records calibration|logs RUN_DIR TITLE OUTPUT.md",
              file=sys.stderr)
        return 2
    writer = write_calibration if arguments[0] == "calibration" else write_logs
    return writer(*arguments[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

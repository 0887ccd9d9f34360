# CPU time of every ngspice run of a sign-off run

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"ngspice \d+ CPU time \(seconds\): user ([0-9.]+) system ([0-9.]+)")


def run_seconds(text):
    """User plus system seconds of the last CPU line in a run log, or None."""
    found = PATTERN.findall(text)
    if not found:
        return None
    user, system = found[-1]
    return float(user) + float(system)


def main(arguments):
    if not arguments:
        print("usage: python3 -m wgain.runtimes BUILD_DIR...", file=sys.stderr)
        return 2
    logs = []
    for argument in arguments:
        root = Path(argument)
        found = sorted(root.glob("spec/*/**/run.log"))
        if not found:
            print(f"runtimes: no run.log under {root}/spec", file=sys.stderr)
            return 1
        logs += [(root.name, root / "spec", log) for log in found]

    # Sum each bench over its corners and samples
    totals = {}
    missing = []
    print(f"{'run':48s} {'CPU s':>9s}")
    for configuration, spec, log in logs:
        run = f"{configuration}/{log.parent.relative_to(spec)}"
        seconds = run_seconds(log.read_text(errors="replace"))
        if seconds is None:
            missing.append(run)
            print(f"{run:48s} {'no time':>9s}")
            continue
        bench = "/".join(run.split("/")[:2])
        totals[bench] = totals.get(bench, 0.0) + seconds
        print(f"{run:48s} {seconds:9.1f}")

    print("ngspice CPU time (user and system) by bench:")
    for bench, seconds in sorted(totals.items()):
        print(f"  {bench:24s} {seconds / 60:7.2f} min")
    print(f"  {'total':24s} {sum(totals.values()) / 60:7.2f} min")
    if missing:
        print(f"runtimes: {len(missing)} runs printed no CPU time (a run that stopped early)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

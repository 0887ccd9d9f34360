# ngspice run time of every bench run of a sign-off run

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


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
    print(f"{'run':48s} {'seconds':>9s}")
    for configuration, spec, log in logs:
        run = f"{configuration}/{log.parent.relative_to(spec)}"
        found = PATTERN.findall(log.read_text(errors="replace"))
        if not found:
            missing.append(run)
            print(f"{run:48s} {'no time':>9s}")
            continue
        seconds = float(found[-1])
        bench = "/".join(run.split("/")[:2])
        totals[bench] = totals.get(bench, 0.0) + seconds
        print(f"{run:48s} {seconds:9.1f}")

    print("ngspice run time by bench, one thread each:")
    for bench, seconds in sorted(totals.items()):
        print(f"  {bench:24s} {seconds / 60:7.2f} min")
    print(f"  {'total':24s} {sum(totals.values()) / 60:7.2f} min")
    if missing:
        print(f"runtimes: {len(missing)} runs printed no time (a run that stopped early)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

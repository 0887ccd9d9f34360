# CPU time of the calling ngspice run

import os
import sys

SIMULATOR = "ngspice"


def read_stat(pid, proc="/proc"):
    text = open(f"{proc}/{pid}/stat").read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]), int(fields[12])


def simulator_times(pid, proc="/proc", ticks=None):
    """User and system seconds of the nearest ngspice among the ancestors of pid."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    while pid > 1:
        name, parent, user, system = read_stat(pid, proc)
        if name == SIMULATOR:
            return pid, user / ticks, system / ticks
        pid = parent
    raise LookupError(f"no {SIMULATOR} process above this one")


def main():
    # Run from an ngspice shell line, so the simulator is an ancestor
    try:
        pid, user, system = simulator_times(os.getppid())
    except (LookupError, OSError, ValueError, IndexError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"ngspice {pid} CPU time (seconds): user {user:.2f} system {system:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

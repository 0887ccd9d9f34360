#!/usr/bin/env python3
# Icarus reset test runner

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "reset"
SOURCES = [ROOT / "rtl" / "wg_cal.sv", Path(__file__).resolve().parent / "tb_wg_cal_reset.sv"]
IMAGE = BUILD / "tb_wg_cal_reset.vvp"
FIGURE = re.compile(r"^(samples|unknown_bits) = (\d+)$")


def fail(message):
    print(f"run_reset: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not on the PATH")
    return path


def main():
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    for source in SOURCES:
        if not source.is_file():
            fail(f"missing source {source}")
    version = subprocess.run([iverilog, "-V"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(f"{iverilog}: {version.stdout.splitlines()[0]}", flush=True)

    # Compile into an empty folder so that no old image is run
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    # The RTL carries no timescale and no delays, so its missing time unit is not reported
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(IMAGE), *[str(source) for source in SOURCES]]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or not IMAGE.is_file():
        fail(f"iverilog failed with exit code {result.returncode}")

    # Run the test and read its figures
    result = subprocess.run([vvp, "-n", str(IMAGE)], cwd=BUILD, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    figures = {}
    finished = False
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif line.strip() == "reset test finished":
            finished = True
        else:
            print(line, flush=True)
    if result.returncode != 0 or not finished:
        fail(f"vvp stopped before the end of the test (exit code {result.returncode})")
    if set(figures) != {"samples", "unknown_bits"} or figures["samples"] == 0:
        fail("the test printed no sample count or no unknown-bit count")

    # Exit with 0 once the test has run, so that a count above 0 fails its row and not the run
    verdict = "passed" if figures["unknown_bits"] == 0 else "FAILED, output bits are unknown after reset"
    print(f"reset test {verdict}")
    print(f"samples = {figures['samples']}")
    print(f"unknown_bits = {figures['unknown_bits']}", flush=True)


if __name__ == "__main__":
    main()

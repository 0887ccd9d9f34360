#!/usr/bin/env python3
# Calibration logic testbench runner

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic"
SOURCES = [ROOT / "rtl" / "wg_cal.sv", Path(__file__).resolve().parent / "tb_wg_cal.cpp"]
BINARY = BUILD / "tb_wg_cal"


def fail(message):
    print(f"run_logic: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def build():
    verilator = shutil.which("verilator")
    if verilator is None:
        fail("verilator is not on the PATH")
    for source in SOURCES:
        if not source.is_file():
            fail(f"missing source {source}")

    # Start from an empty folder so that a failed build leaves no old binary
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    # Keep an outer make's job server away from the build
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = [
        verilator, "--cc", "--exe", "--build", "-j", "2", "-Wall",
        "--x-initial", "unique", "--top-module", "wg_cal",
        "--Mdir", str(BUILD), "-o", BINARY.name,
        *[str(source) for source in SOURCES],
    ]
    print(f"building {BINARY.relative_to(ROOT)} with {verilator}", flush=True)
    started = time.monotonic()
    result = subprocess.run(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        fail(f"verilator failed with exit code {result.returncode}")
    if not BINARY.is_file():
        fail(f"verilator left no {BINARY}")
    print(f"built in {time.monotonic() - started:.1f} s", flush=True)


def main():
    build()

    # Run the bench and check that it ran to its end
    # Failed checks are the figure that the row judges, so a bench that counted
    # them exits with 0 here; one that stopped early or printed no count fails.
    result = subprocess.run([str(BINARY)], cwd=BUILD, stdout=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode < 0:
        fail(f"testbench stopped by signal {-result.returncode}")
    if result.returncode not in (0, 1):
        fail(f"testbench exited with {result.returncode}")
    for name in ("failures", "checks"):
        if not re.search(rf"^{name} = \d+$", result.stdout, re.MULTILINE):
            fail(f"testbench printed no '{name} = N' line")
    sys.exit(0)


if __name__ == "__main__":
    main()

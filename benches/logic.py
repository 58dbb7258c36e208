#!/usr/bin/env python3
# ==============================================================================
# logic.py  Icarus run of the search-logic testbench
# ==============================================================================
"""Compile and run benches/cal_sar_tb.sv, then print its two figures.

Exits non-zero, and prints neither figure, when the run cannot be judged.
"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/cal_sar.sv", "benches/cal_sar_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
RUN_SECONDS = 300


class CannotJudge(Exception):
    pass


def parse(text):
    """The figures of a testbench log as {name: count}, each given exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.strip()
        for name in FIGURES:
            if not re.match(rf"{name}\b", words):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", words)
            if not match:
                raise CannotJudge(f"unreadable line: {words!r}")
            if name in found:
                raise CannotJudge(f"{name} printed twice")
            found[name] = int(match[1])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CannotJudge(f"no line for {', '.join(missing)}")
    return found


def tool(name):
    path = shutil.which(name)
    if not path:
        raise CannotJudge(f"{name} is not on the PATH")
    return path


def echo(text):
    """Pass the tools' messages on to stderr, less the figure lines, so that only the final ones count."""
    for line in text.splitlines():
        if not re.match(rf"\s*({'|'.join(FIGURES)})\b", line):
            print(f"tb| {line}", file=sys.stderr)


def run():
    iverilog, vvp = tool("iverilog"), tool("vvp")
    with tempfile.TemporaryDirectory(prefix="cal_sar_tb.") as folder:
        image = Path(folder) / "cal_sar_tb.vvp"
        build = subprocess.run([iverilog, "-g2012", "-o", str(image), *SOURCES],
                               cwd=ROOT, capture_output=True, text=True)
        echo(build.stdout + build.stderr)
        if build.returncode != 0 or not image.exists():
            raise CannotJudge(f"iverilog failed with exit code {build.returncode}")
        try:
            done = subprocess.run([vvp, "-n", str(image)], cwd=ROOT, capture_output=True,
                                  text=True, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise CannotJudge(f"vvp ran longer than {RUN_SECONDS} s") from None
        echo(done.stdout + done.stderr)
        if done.returncode != 0:
            raise CannotJudge(f"vvp failed with exit code {done.returncode}")
        return parse(done.stdout)


def main():
    try:
        figures = run()
    except (CannotJudge, OSError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

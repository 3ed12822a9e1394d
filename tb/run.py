#!/usr/bin/env python3
"""Self-checking bench and reset test of the sequencer in Icarus, over several LEAD and ROWS values."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "sequencer.sv"

# (LEAD, ROWS): the design's own, no wake, one row, and a wake longer than a row
SETTINGS = [(2, 3), (0, 1), (1, 5), (90, 2)]

BENCHES = {
    "sequencer_tb": ("samples", "mismatches", "unknown", "structural"),
    "reset_tb": ("samples", "unknown"),
}

# lines of the benches that are reported as they are
REMARKS = ("mismatch at ", "unknown output at ", "structure: ")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
FIGURE = re.compile(r"(\w+) = (\d+)")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(top, lead, rows, folder):
    """figures that one bench prints for one setting"""
    image = folder / f"{top}_lead{lead}_rows{rows}.vvp"
    compile_command = [
        tool("iverilog"), "-g2012", "-s", top,
        "-P", f"{top}.LEAD={lead}", "-P", f"{top}.ROWS={rows}",
        "-o", str(image), str(ROOT / "tb" / f"{top}.sv"), str(SEQUENCER),
    ]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top} with LEAD={lead} ROWS={rows}")

    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top} with LEAD={lead} ROWS={rows}")

    figures = {}
    finished = False
    for line in result.stdout.splitlines():
        figure = FIGURE.fullmatch(line.strip())
        if figure and figure.group(1) in BENCHES[top] and figure.group(1) not in figures:
            figures[figure.group(1)] = int(figure.group(2))
        elif line.startswith(REMARKS):
            print(f"  {top} LEAD {lead} ROWS {rows}: {line}")
        elif FINISH.fullmatch(line.strip()) and not finished:
            finished = True
        else:
            raise BenchError(f"{top} printed a line that is not understood: {line!r}")

    missing = [name for name in BENCHES[top] if name not in figures]
    if missing or not finished:
        raise BenchError(f"{top} with LEAD={lead} ROWS={rows} did not finish with {', '.join(BENCHES[top])}")
    if figures["samples"] == 0:
        raise BenchError(f"{top} with LEAD={lead} ROWS={rows} compared nothing")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    failures = 0
    unknown_outputs = 0
    for lead, rows in SETTINGS:
        bench = simulate("sequencer_tb", lead, rows, folder)
        reset = simulate("reset_tb", lead, rows, folder)
        failures += bench["mismatches"] + bench["structural"]
        unknown_outputs += bench["unknown"] + reset["unknown"]
        print(f"LEAD {lead}, ROWS {rows}: {bench['samples']} cycles compared with "
              f"{bench['mismatches']} mismatching outputs and {bench['structural']} structural errors, "
              f"{reset['samples']} reset samples with {reset['unknown']} unknown outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

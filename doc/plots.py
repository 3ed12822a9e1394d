"""Plots for the datasheet from the last sign-off run's logs in build/signoff/locds (make plots)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

RUNS = Path("build/signoff/locds/spec")
LEVELS = [0, 1, 2, 3, 4, 5, 6, 7, 8, 10]


def figures(log):
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log.read_text()))
    return {name: float(value) for name, value in found.items()}


def linearity(path):
    figure, (transfer, error) = pyplot.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in ("tt", "ss", "ff"):
        log = RUNS / "linearity" / corner / "run.log"
        if not log.exists():
            sys.exit(f"plots: {log} is missing; run make check first")
        values = figures(log)
        charge = [level / 8 for level in LEVELS]
        output = [1e3 * values[f"y{level}"] for level in LEVELS]
        line = [1e3 * (values["mean"] + (level - 4) * values["slope"]) for level in LEVELS]
        transfer.plot(charge, output, "o-", label=corner)
        error.plot(charge, [(out - fit) / (1e3 * values["fullscale"]) * 100 for out, fit in zip(output, line)], "o-", label=corner)
    transfer.set_ylabel("CDS output (mV)")
    error.set_ylabel("from line (% of full scale)")
    error.set_xlabel("photocharge, full scale = 1 (about 0.2 V on FD at tt)")
    for axes in (transfer, error):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    linearity("doc/linearity.png")

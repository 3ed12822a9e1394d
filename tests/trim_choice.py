#!/usr/bin/env python3
import math
import sys
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_choice"
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import trim  # noqa: E402
from model import spice  # noqa: E402
from tally import Tally  # noqa: E402

# dark outputs at codes 0 and 31 in mV, and the code that leaves the least offset
KNOWN = [
    (8, -10, 14),
    (-8, 10, 14),
    (3, -15, 5),
    (-3, 15, 5),
    (15, -3, 26),
    (-15, 3, 26),
    (2, 12, 0),
    (12, 2, 31),
    (-2, -12, 0),
    (-12, -2, 31),
]

GOOD = {"outr_late": 0.9012345, "outs_late": 0.8990125, "dark": -2.222e-3, "window_end": 0.901187,
        "fd_shr": 1.3124, "fd_shs": 1.3098}

# case log and the words its error must contain
GARBLED = {
    "missing_measure": ("lacks",),
    "repeated": ("dark", "repeated"),
    "not_a_number": ("dark", "not a number"),
    "overflow": ("lacks",),
    "window_reversed": ("outr_late", "window"),
}


def choices(tally):
    for low, high, code in KNOWN:
        step, chosen = trim.choose(1e-3 * low, 1e-3 * high)
        residual = abs(low + chosen * 1e3 * step)
        tally.check(f"choose({low} mV, {high} mV)",
                    chosen == code and math.isclose(1e3 * step, (high - low) / 31, rel_tol=1e-12),
                    f"code {chosen} (expected {code}), step {1e3 * step:.6f} mV, residual {residual:.4f} mV")
    tally.refuses("choose with equal ends", lambda: trim.choose(5e-3, 5e-3), ("zero",), (trim.BenchError,))
    tally.refuses("choose with a nan end", lambda: trim.choose(math.nan, 5e-3), (), (trim.BenchError, ValueError))


def stand_in(log):
    """the spice module that dark_row calls, with the simulation replaced by a log or a fault"""
    def run(folder, name, text):
        if isinstance(log, Exception):
            raise log
        return log
    return types.SimpleNamespace(bench_deck=lambda path, folder, header, netlist, commands: "title\n.end",
                                 run=run, SimulationError=spice.SimulationError)


def dark_rows(tally, folder):
    # dark_row reaches ngspice only through trim.spice, which is swapped for a stand-in here
    real = trim.spice
    try:
        trim.spice = stand_in((CASES / "good.log").read_text())
        found = trim.dark_row("code_low", "header.spice", "cells.spice", 0, folder)
        tally.check("dark_row of a good log", found == GOOD, f"{found}")

        for name, words in GARBLED.items():
            trim.spice = stand_in((CASES / f"{name}.log").read_text())
            tally.refuses(f"dark_row of {name}", lambda: trim.dark_row("code_low", "header.spice", "cells.spice",
                                                                       0, folder), words, (trim.BenchError,))

        trim.spice = stand_in(spice.SimulationError("code_low.sp: ngspice printed 'singular matrix'"))
        tally.refuses("dark_row of a failed simulation", lambda: trim.dark_row("code_low", "header.spice",
                                                                               "cells.spice", 0, folder),
                      ("singular matrix",), (trim.BenchError,))
    finally:
        trim.spice = real


def main():
    tally = Tally("trim_choice")
    choices(tally)
    dark_rows(tally, ROOT / "build" / "tests" / "trim_choice")
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import rawfile  # noqa: E402
from tally import Tally  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rawfile"
FREQUENCY = [1e3, 1e6, 1e9, 1e12]
OUTPUT = [2.077421597472618e-17, 2.077402e-17, 9.845e-19, 2.209549113463456e-24]

# case file and the words its error must contain
GARBLED = {
    "no_variables": ("variables",),
    "complex": ("real",),
    "count_high": ("variable",),
    "count_low": ("count",),
    "no_points": ("no. points",),
    "too_few_numbers": ("4 points", "3 values"),
    "not_finite": ("finite",),
    "out_of_order": ("order",),
}


def main():
    tally = Tally("rawfile")
    vectors = rawfile.read_raw((CASES / "good.raw").read_text())
    tally.check("good: vector names", list(vectors) == ["frequency", "inoise_spectrum", "onoise_spectrum"],
                f"{list(vectors)}")
    tally.check("good: frequency", np.array_equal(vectors["frequency"], FREQUENCY), f"{vectors['frequency']}")
    tally.check("good: output spectrum", np.array_equal(vectors["onoise_spectrum"], OUTPUT),
                f"{vectors['onoise_spectrum']}")

    for name, words in GARBLED.items():
        text = (CASES / f"{name}.raw").read_text()
        tally.refuses(name, lambda: rawfile.read_raw(text), words)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

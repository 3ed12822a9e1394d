#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import rawfile  # noqa: E402
from tally import Tally  # noqa: E402

FREQUENCY = [1e3, 1e6, 1e9, 1e12]
OUTPUT = [2.077421597472618e-17, 2.077402e-17, 9.845e-19, 2.209549113463456e-24]

# an ASCII .noise file as ngspice writes it, written out here so that no waveform file is kept
GOOD = """\
Title: * one switch onto one sampling capacitor
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 3
No. Points: 4
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1.000000000000000e+03
\t2.077421597472618e-17
\t2.077421597472618e-17

 1\t1.000000000000000e+06
\t2.077409000000000e-17
\t2.077402000000000e-17

 2\t1.000000000000000e+09
\t9.845000000000000e-19
\t9.845000000000000e-19

 3\t1.000000000000000e+12
\t2.209549113463456e-24
\t2.209549113463456e-24

"""

# each garbled case as edits of the good file, (old, new) in turn, and the words its error must contain
GARBLED = {
    "no_variables": ([("Variables:\n\t0", "\t0")], ("variables",)),
    "complex": ([("Flags: real", "Flags: complex")], ("real",)),
    "count_high": ([("No. Variables: 3", "No. Variables: 4")], ("variable",)),
    "count_low": ([("No. Variables: 3", "No. Variables: 2")], ("count",)),
    "no_points": ([("No. Points: 4\n", "")], ("no. points",)),
    "too_few_numbers": ([("\t2.209549113463456e-24\n\n", "")], ("4 points", "3 values")),
    "not_finite": ([("\t9.845000000000000e-19\n\t9.845", "\tnan\n\t9.845")], ("finite",)),
    "out_of_order": ([(" 1\t1.000000000000000e+06", " 2\t1.000000000000000e+06"),
                      (" 2\t1.000000000000000e+09", " 1\t1.000000000000000e+09")], ("order",)),
}


def garbled(edits):
    text = GOOD
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"the edit {old!r} does not match the good file exactly once")
        text = text.replace(old, new)
    return text


def main():
    tally = Tally("rawfile")
    vectors = rawfile.read_raw(GOOD)
    tally.check("good: vector names", list(vectors) == ["frequency", "inoise_spectrum", "onoise_spectrum"],
                f"{list(vectors)}")
    tally.check("good: frequency", np.array_equal(vectors["frequency"], FREQUENCY), f"{vectors['frequency']}")
    tally.check("good: output spectrum", np.array_equal(vectors["onoise_spectrum"], OUTPUT),
                f"{vectors['onoise_spectrum']}")

    for name, (edits, words) in GARBLED.items():
        text = garbled(edits)
        tally.refuses(name, lambda: rawfile.read_raw(text), words)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import rawfile  # noqa: E402
from tally import Tally  # noqa: E402

CASES = ROOT / "tests" / "cases" / "operating_point"
NAMES = ["fd", "col", "vr", "c_mim"]
GOOD = {"fd": 1.3124, "col": 0.41873, "vr": 0.39215, "c_mim": 4.96125e-13}

# case file and the words its error must contain
GARBLED = {
    "missing_name": ("missing", "vr"),
    "not_a_number": ("vr",),
    "twice": ("twice", "vr"),
    "empty": ("missing", "fd"),
    "not_finite": ("finite", "vr"),
    "infinite": ("finite", "vr"),
    "unreadable_line": ("unreadable", "out_vr"),
}


def main():
    tally = Tally("operating_point")
    found = rawfile.read_values((CASES / "good.values").read_text(), NAMES)
    tally.check("good: every value read back", found == GOOD, f"{found}")

    for name, words in GARBLED.items():
        text = (CASES / f"{name}.values").read_text()
        tally.refuses(name, lambda: rawfile.read_values(text, NAMES), words)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

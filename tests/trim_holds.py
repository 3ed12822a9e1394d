#!/usr/bin/env python3
import contextlib
import io
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADERS = ROOT / "tests" / "cases" / "trim_header"
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import trim  # noqa: E402
from model import spice  # noqa: E402
from tally import Tally  # noqa: E402

# dark output in V and the hold levels VR and VS that each run ends on
RUNS = {
    "priming": (9.1e-3, 0.5372, 0.5373),
    "code_low": (8.0e-3, 0.5301, 0.5302),
    "code_high": (-10.0e-3, 0.5303, 0.5304),
    "corner_priming": (1.5e-3, 0.4101, 0.4102),
    "trimmed": (-0.2e-3, 0.4111, 0.4112),
}
# choose(8 mV, -10 mV): a step of -0.5806 mV, so code 14
CODE = 14


def log(name, drop=(), extra=""):
    dark, vr, vs = RUNS[name]
    values = {"outr_late": 0.85, "outs_late": 0.85 - dark, "dark": dark, "window_end": 0.85,
              "fd_shr": 1.2811, "fd_shs": 1.2809, "vr_end": vr, "vs_end": vs}
    lines = [f"{measure:<20}= {value:.7e}" for measure, value in values.items() if measure not in drop]
    return "\n".join(lines) + "\n" + extra


class StandIn:
    """the spice module that trim calls, which keeps each run's header and commands and answers with a log"""

    def __init__(self, logs=None):
        self.logs = logs or {}
        self.runs = []
        self.SimulationError = spice.SimulationError

    def bench_deck(self, path, folder, header, netlist, commands):
        return "\n".join([str(header), *commands])

    def run(self, folder, name, text):
        header, *commands = text.split("\n")
        self.runs.append((name, Path(header).name, commands))
        return self.logs.get(name, log(name))


def bench(stand_in, folder, corner):
    """trim.main with the stand-in, at tt or at an ss sample; returns the printed figures"""
    folder.mkdir(parents=True, exist_ok=True)
    if corner == "tt":
        header = folder / "header.spice"
        header.write_text("* tt\n")
        conditions = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    else:
        header = folder / "corner.spice"
        text = (HEADERS / "ss_seed1.spice").read_text()
        header.write_text(text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
        conditions = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0", "SIGNOFF_SEED": "1"}
    environment = dict(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), **conditions)

    saved = dict(os.environ)
    real = trim.spice
    printed = io.StringIO()
    try:
        os.environ.pop("SIGNOFF_SEED", None)
        os.environ.update(environment)
        trim.spice = stand_in
        with contextlib.redirect_stdout(printed):
            trim.main()
    finally:
        trim.spice = real
        os.environ.clear()
        os.environ.update(saved)
    return {found[1]: float(found[2]) for found in re.finditer(r"(?m)^(\w+) = (\S+)$", printed.getvalue())}


def starts(commands):
    """the hold levels a run was started at, or None"""
    found = {}
    for command in commands:
        match = re.fullmatch(r"alterparam (vr_start|vs_start)=(\S+)", command)
        if match:
            found[match[1]] = float(match[2])
    return (found["vr_start"], found["vs_start"]) if found else None


def priming(commands):
    """a priming run sets prime and loosens the tolerances after the reset, which would restore the header's"""
    if "alterparam prime=1" not in commands:
        return False
    return any(command.startswith("option reltol") for command in commands[commands.index("reset"):])


def typical(tally, folder):
    stand_in = StandIn()
    figures = bench(stand_in, folder / "tt", "tt")
    names = [name for name, _, _ in stand_in.runs]
    tally.check("runs at tt", names == ["priming", "code_low", "code_high", "trimmed"], f"{names}")

    by_name = {name: (header, commands) for name, header, commands in stand_in.runs}
    expected = {"priming": None, "code_low": RUNS["priming"][1:], "code_high": RUNS["code_low"][1:],
                "trimmed": RUNS["code_high"][1:]}
    for name, holds in expected.items():
        found = starts(by_name[name][1])
        tally.check(f"{name} starts its holds at tt", found == holds, f"{found} (expected {holds})")
    for name in ("priming", "code_low", "code_high", "trimmed"):
        tally.check(f"priming options on {name} at tt", priming(by_name[name][1]) == (name == "priming"),
                    f"{by_name[name][1]}")
    tally.check("trimmed at the chosen code", f"alterparam code={CODE}" in by_name["trimmed"][1],
                f"{by_name['trimmed'][1]}")
    tally.check("code at tt", figures.get("code") == CODE, f"{figures}")
    tally.near("residual at tt", figures.get("residual_offset_mv", 0), 0.2, 1e-6)
    tally.near("untrimmed at tt", figures.get("untrimmed_offset_mv", 0), -1.0, 1e-6)


def corner(tally, folder):
    stand_in = StandIn()
    bench(stand_in, folder / "ss", "ss")
    names = [name for name, _, _ in stand_in.runs]
    tally.check("runs at ss", names == ["priming", "code_low", "code_high", "corner_priming", "trimmed"], f"{names}")

    by_name = {name: (header, commands) for name, header, commands in stand_in.runs}
    headers = {name: header for name, (header, _) in by_name.items()}
    tally.check("headers at ss", headers == {"priming": "typical_header.spice", "code_low": "typical_header.spice",
                                             "code_high": "typical_header.spice", "corner_priming": "corner.spice",
                                             "trimmed": "corner.spice"}, f"{headers}")
    tally.check("corner priming at ss", priming(by_name["corner_priming"][1])
                and starts(by_name["corner_priming"][1]) is None
                and f"alterparam code={CODE}" in by_name["corner_priming"][1], f"{by_name['corner_priming'][1]}")
    found = starts(by_name["trimmed"][1])
    tally.check("trimmed starts its holds at ss", found == RUNS["corner_priming"][1:],
                f"{found} (expected {RUNS['corner_priming'][1:]})")


def garbled(tally, folder):
    stand_in = StandIn({"priming": log("priming", drop=("vs_end",))})
    tally.refuses("priming run without vs_end", lambda: bench(stand_in, folder / "no_hold", "tt"),
                  ("priming", "vs_end"), (trim.BenchError,))
    names = [name for name, _, _ in stand_in.runs]
    tally.check("no run after the missing hold level", names == ["priming"], f"{names}")

    stand_in = StandIn({"code_low": log("code_low", extra="vr_end              = 5.3e-01\n")})
    tally.refuses("code_low run with vr_end twice", lambda: bench(stand_in, folder / "twice", "tt"),
                  ("vr_end", "repeated"), (trim.BenchError,))

    stand_in = StandIn({"code_high": log("code_high", drop=("vr_end",), extra="vr_end = nan\n")})
    tally.refuses("code_high run with vr_end not a number", lambda: bench(stand_in, folder / "nan", "tt"),
                  ("vr_end", "not a number"), (trim.BenchError,))

    tally.refuses("held of a row without hold levels", lambda: trim.held({"dark": 1e-3}, "trimmed"),
                  ("trimmed", "vr_end", "vs_end"), (trim.BenchError,))


def main():
    tally = Tally("trim_holds")
    folder = ROOT / "build" / "tests" / "trim_holds"
    typical(tally, folder)
    corner(tally, folder)
    garbled(tally, folder)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_dark.sp"
TOP_CODE = 31
TYPICAL_VDD = 1.8
TYPICAL_TEMP = 27
MEASURES = ("outr_late", "outs_late", "dark", "window_end", "fd_shr", "fd_shs")
HOLDS = ("vr_end", "vs_end")
# A priming run passes on its hold levels alone. Its looser tolerances move them by about 1 mV, which moves the
# next dark row by about 1 uV.
PRIMING_OPTIONS = "reltol=1e-3 abstol=1e-12 vntol=1e-6"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402
from model.spice import kit_section  # noqa: E402


class BenchError(Exception):
    pass


def typical_header(header, mismatch):
    lines = header.rstrip("\n").split("\n")
    start = next((n for n, line in enumerate(lines) if line.lower().startswith(".option")), None)
    if start is None or not re.search(r"(?i)\bseed\s*=\s*\d+", lines[start]):
        raise BenchError("the corner's header has no .option seed line")
    kits = {found[1] for found in re.finditer(r"(?m)^\.include (\S+)/continuous/", "\n".join(lines[:start]))}
    if len(kits) != 1:
        raise BenchError("the corner's header does not name exactly one model folder of the kit")
    try:
        models = list(kit_section(Path(kits.pop()) / "sky130.lib.spice", "tt_mm" if mismatch else "tt"))
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None

    rest = []
    for line in lines[start:]:
        if line.lower().startswith(".temp"):
            line = f".temp {TYPICAL_TEMP}"
        elif re.match(r"(?i)\.param\s+vdd\s*=", line):
            line = f".param vdd={TYPICAL_VDD}"
        rest.append(line)
    if f".temp {TYPICAL_TEMP}" not in rest or f".param vdd={TYPICAL_VDD}" not in rest:
        raise BenchError("the corner's header sets no .temp or no vdd")
    return "\n".join(["* typical conditions for the trim search", *models, *rest]) + "\n"


def dark_row(name, header, netlist, code, folder, holds=None, priming=False):
    commands = [f"alterparam code={code}"]
    if holds:
        commands += [f"alterparam vr_start={holds[0]:.9g}", f"alterparam vs_start={holds[1]:.9g}"]
    if priming:
        # the options must follow the reset, which restores the header's own
        commands += ["alterparam prime=1", "reset", f"option {PRIMING_OPTIONS}"]
    else:
        commands += ["reset"]

    # one process for each transient, because the Icarus co-simulation can't be
    # started twice in one process: after a reset the sequencer stays idle
    try:
        deck = spice.bench_deck(DECK, folder, header, netlist, [*commands, "run", "quit"])
        text = spice.run(folder, name, deck)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    log = folder / f"{name}.log"

    values = {}
    for line in text.split("\n"):
        found = re.match(rf"\s*({'|'.join(MEASURES + HOLDS)})\s*=\s*(\S+)(.*)", line)
        if not found:
            continue
        if found[1] in values or not re.fullmatch(NUMBER, found[2]):
            raise BenchError(f"{found[1]} is repeated or not a number; see {log}")
        window = re.search(rf"from=\s*({NUMBER})\s+to=\s*({NUMBER})", found[3])
        if window and float(window[2]) <= float(window[1]):
            raise BenchError(f"the window of {found[1]} lies outside the run; see {log}")
        values[found[1]] = float(found[2])
    if not set(MEASURES) <= set(values) or not all(map(math.isfinite, values.values())):
        raise BenchError(f"the dark row at code {code} lacks a measure; see {log}")
    return values


def held(row, name):
    """the hold levels that a run ended on, to start the next run at the same conditions"""
    missing = [measure for measure in HOLDS if measure not in row]
    if missing:
        raise BenchError(f"the {name} run printed no {', '.join(missing)}")
    return tuple(row[measure] for measure in HOLDS)


def choose(low, high):
    step = (high - low) / TOP_CODE
    if not step:
        raise BenchError("the trim step is zero")
    return step, min(max(math.floor(-low / step + 0.5), 0), TOP_CODE)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    typical = (os.environ["SIGNOFF_PROCESS"] == "tt" and float(os.environ["SIGNOFF_VDD"]) == TYPICAL_VDD
               and float(os.environ["SIGNOFF_TEMP"]) == TYPICAL_TEMP
               and os.environ.get("SIGNOFF_RES", "typ") == "typ" and os.environ.get("SIGNOFF_CAP", "typ") == "typ")

    # search at typical conditions
    search_header = header
    if not typical:
        search_header = folder / "typical_header.spice"
        search_header.write_text(typical_header(header.read_text(), os.environ.get("SIGNOFF_SEED", "") != ""))
    primed = dark_row("priming", search_header, netlist, 0, folder, priming=True)
    low = dark_row("code_low", search_header, netlist, 0, folder, held(primed, "priming"))
    high = dark_row("code_high", search_header, netlist, TOP_CODE, folder, held(low, "code_low"))
    step, code = choose(low["dark"], high["dark"])

    # chosen code at the corner
    if typical:
        holds = held(high, "code_high")
    else:
        primed = dark_row("corner_priming", header, netlist, code, folder, priming=True)
        holds = held(primed, "corner_priming")
    trimmed = dark_row("trimmed", header, netlist, code, folder, holds)

    figures = {
        "code": code,
        "step_mv": 1e3 * step,
        "dark_code0_mv": 1e3 * low["dark"],
        f"dark_code{TOP_CODE}_mv": 1e3 * high["dark"],
        "untrimmed_offset_mv": 1e3 * (low["dark"] + high["dark"]) / 2,
        "residual_offset_mv": 1e3 * abs(trimmed["dark"]),
        "pedestal_mv": 1e3 * (trimmed["fd_shs"] - trimmed["fd_shr"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# The trim search runs at typical conditions on a header that the bench builds from the corner's.
# At ss that built header must give the same dark row as signoff's own tt header for the same seed.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_header"
RUNS = ROOT / "build" / "signoff" / "locds.sim.trim" / "spec" / "trim"
SAMPLES = (1, 2)
TOLERANCE_V = 1e-6
GARBLED = ("empty", "no_seed", "seed_not_a_number", "no_temp", "no_vdd", "two_kits", "nokit")

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402


def dark_at_code0(folder):
    log = folder / "code_low.log"
    found = re.findall(r"(?m)^dark\s*=\s*(\S+)", log.read_text())
    if len(found) != 1:
        raise AssertionError(f"{log} holds {len(found)} dark values")
    return float(found[0])


def case(name):
    return (CASES / f"{name}.spice").read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def same_dark_row():
    done = subprocess.run(["signoff", "sim", "signoff/locds.toml", "trim", "--corner", "tt,ss", "--samples",
                           str(len(SAMPLES))], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        print(done.stdout + done.stderr)
        return [f"signoff sim of the trim bench exited with {done.returncode}"]

    misses = []
    for sample in SAMPLES:
        typical = dark_at_code0(RUNS / f"tt_sample_{sample}")
        built = dark_at_code0(RUNS / f"ss_sample_{sample}")
        built_header = (RUNS / f"ss_sample_{sample}" / "typical_header.spice").read_text()
        seed = re.search(r"(?m)^\.option seed=(\d+)", built_header)
        print(f"seed {seed[1] if seed else '?'}: dark at code 0 {1e3 * typical:.6f} mV on signoff's tt header, "
              f"{1e3 * built:.6f} mV on the header built at ss")
        if abs(typical - built) > TOLERANCE_V:
            misses.append(f"sample {sample}: the two typical headers differ by {1e3 * abs(typical - built):.4f} mV")
        if not seed or seed[1] != str(sample):
            misses.append(f"sample {sample}: the built header carries seed {seed[1] if seed else 'none'}")
    return misses


def garbled_headers(folder):
    misses = []
    try:
        trim.typical_header(case("ss_seed1"), True)
    except trim.BenchError as error:
        misses.append(f"ss_seed1: a good header was refused ({error})")

    for name in GARBLED:
        try:
            trim.typical_header(case(name), True)
            misses.append(f"{name}: typical_header accepted it")
        except (trim.BenchError, OSError) as error:
            print(f"{name}: refused ({error})")

        # the whole bench, which must stop before any simulation
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(case(name))
        environment = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(header),
                           SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_PROCESS="ss", SIGNOFF_VDD="1.62",
                           SIGNOFF_TEMP="0", SIGNOFF_SEED="1")
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        if done.returncode == 0 or not done.stderr.startswith("trim: "):
            misses.append(f"{name}: the trim bench exited with {done.returncode} and said {done.stderr.strip()!r}")
        if list(run.glob("*.log")):
            misses.append(f"{name}: the trim bench simulated before it refused the header")
    return misses


def main():
    misses = garbled_headers(ROOT / "build" / "tests" / "trim_header")
    misses += same_dark_row()
    for miss in misses:
        print(f"miss: {miss}")
    print(f"trim_header: {len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

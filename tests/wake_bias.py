#!/usr/bin/env python3
# The wake bench's late-bias measures, run on a stand-in PD line and bench current with known edges.

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "wake.sp"
MEASURES = ("pd_rise", "pd_fall", "bias_back", "bias_delay_ns")
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "tests"))
from model import spice  # noqa: E402
from tally import Tally  # noqa: E402

# PD rises 7 ns after tdown and falls 7 ns after tnext, one clock later, each edge 1 ns long
STAND_IN = """wake bias stand-in
.param tclk=50n vdd=1.8 ibias=5u tdown=2u tnext=2.05u
.subckt dut vss
Vpd pd vss PWL(0 0 {tdown+7n} 0 {tdown+8n} {vdd} {tnext+7n} {vdd} {tnext+8n} 0)
.ends dut
xdut 0 dut
Ibias 0 ib PWL(%s)
Vib ib 0 0
.tran 0.5n 3u
%s
.end
"""

# bench current into IBIAS as PWL points, and the delay from PD falling (tnext+7.5n) to half of it
CASES = {
    # back 300 ns after the edge at tnext on a 10 ns ramp, after a 2 ns spike as the switch closes
    "late": ("0 5u {tdown} 5u {tdown+10n} 0 {tnext+8n} 0 {tnext+9n} 8u {tnext+11n} 8u {tnext+12n} 0"
             " {tnext+300n} 0 {tnext+310n} 5u", 297.5),
    # back 3 ns after PD falls on a 1 ns ramp
    "prompt": ("0 5u {tdown+7n} 5u {tdown+9n} 0 {tnext+10n} 0 {tnext+11n} 5u", 3.0),
}


def measure_lines():
    lines = {}
    for line in DECK.read_text().split("\n"):
        found = re.match(r"\.meas tran (\w+) ", line)
        if found and found[1] in MEASURES:
            lines[found[1]] = line
    missing = [name for name in MEASURES if name not in lines]
    if missing:
        raise RuntimeError(f"{DECK} has no measure {', '.join(missing)}")
    return "\n".join(lines[name] for name in MEASURES)


def delay(folder, name, points):
    text = spice.run(folder, name, STAND_IN % (points, measure_lines()))
    found = re.findall(r"(?m)^bias_delay_ns\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise RuntimeError(f"{name}: {len(found)} bias_delay_ns values; see {folder / name}.log")
    return float(found[0])


def main():
    tally = Tally("wake_bias")
    folder = ROOT / "build" / "tests" / "wake_bias"
    folder.mkdir(parents=True, exist_ok=True)

    for name, (points, expected) in CASES.items():
        found = delay(folder, name, points)
        tally.check(f"delay, {name} current", abs(found - expected) < 0.5, f"{found:.3f} ns against {expected} ns")

    # a current that never comes back after the power-down
    tally.refuses("current that never comes back", lambda: delay(folder, "never", "0 5u {tdown} 5u {tdown+10n} 0"),
                  ("bias_back",), (spice.SimulationError,))
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

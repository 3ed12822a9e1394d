"""Command bench 'model': the CDS gain and the readout noise of the column at one corner.

Each parameter comes from ngspice .op, .tf and .noise of the blocks at the corner. The gain is
compared with the readout frame simulated on transistors at the same corner.
"""

import os
import re
import sys
from pathlib import Path

from model import decks, figures, gain, rawfile, spice
from model.spice import SimulationError

TOP_LEVEL = spice.ROOT / "spice" / "locds.sp"
HOLD_TOLERANCE = 1e-3

# nets that move with the signal while the reference hold floats
SIGNAL_NETS = ("col", "vs")
HOLD_CELLS = ("sample_hold", "buffer_pair")

NOTE = ("note: readout noise is an estimate from ngspice .op and .noise at the readout operating "
        "point, integrated through the CDS window, because ngspice has no periodic noise analysis")


def read_values(path, names):
    try:
        return rawfile.read_values(path.read_text(), names)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path.name}: {error}") from None


def read_spectra(path):
    try:
        return rawfile.read_raw(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path.name}: {error}") from None


def check_level(values, name, target):
    if abs(values[name] - target) > HOLD_TOLERANCE:
        raise SimulationError(f"{name} sits at {values[name]:.4f} V, not at {target:.4f} V")


def measured(log, name):
    """one 'name = number' line of an ngspice log"""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationError(f"the readout frame printed {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"the readout frame printed {name} = {found[0]}") from None


def run_corner(header, netlist_path, directory, temp_c, compare=True):
    """every deck at one corner, and the model's figures as {name: value}"""
    directory = Path(directory)
    netlist = Path(netlist_path).read_text()
    models = decks.device_models(netlist)
    top_level = TOP_LEVEL.read_text()
    loads = decks.wire_loads(top_level)

    # reset level
    spice.run(directory, "reset", decks.reset_deck(header, netlist_path, loads))
    reset = read_values(directory / "reset.values", ["fd", "col", "vr", "vbp"])

    # noise at the reset level
    spice.run(directory, "pixel", decks.pixel_deck(header, netlist_path, loads, models, reset["fd"], reset["vr"],
                                                   reset["vbp"]))
    pixel = read_values(directory / "pixel.values", decks.read_back_names("pixel"))
    check_level(pixel, "fd", reset["fd"])
    check_level(pixel, "vbp", reset["vbp"])

    spice.run(directory, "buffer", decks.buffer_deck(header, netlist_path, loads, models, reset["col"], reset["vr"],
                                                     reset["vbp"]))
    buffer = read_values(directory / "buffer.values", decks.read_back_names("buffer"))
    check_level(buffer, "vr", reset["vr"])
    check_level(buffer, "vbp", reset["vbp"])

    # the blocks are extracted one by one, so VR's wire between them is the top level's wiring load (Cwvr)
    c_wire = decks.capacitance(loads.get("vr", "0"))
    spectra = {name: read_spectra(directory / f"{name}.raw") for name in ("pixel", "buffer", "driven_outr", "driven_outs")}
    result, rows = figures.noise_figures(temp_c, reset, pixel, buffer, c_wire, spectra)
    figures.write_contributions(directory / "contributions.csv", rows)

    # gain at the middle of the swing
    fd_middle = reset["fd"] - decks.SWING_MIDDLE
    spice.run(directory, "sample", decks.sample_deck(header, netlist_path, loads, models, fd_middle, reset["vr"],
                                                     reset["vbp"]))
    sample = read_values(directory / "sample.values", decks.read_back_names("sample"))
    check_level(sample, "fd", fd_middle)
    check_level(sample, "vr", reset["vr"])
    check_level(sample, "vbp", reset["vbp"])
    # VR's coupling inside the extracted blocks and along its wire between them
    c_coupled = sum(decks.coupling(netlist, HOLD_CELLS, "vr", SIGNAL_NETS).values())
    c_coupled += sum(decks.coupling(top_level, ("locds_wiring",), "vr", SIGNAL_NETS).values())
    result.update(figures.gain_figures(sample, c_coupled, c_wire))

    if compare:
        log = spice.run(directory, "column", decks.column_run(header, netlist_path, directory))
        result["gain_transistors"] = measured(log, "cds_gain")
        result["gain_deviation_pct"] = gain.deviation_pct(result["gain"], result["gain_transistors"])
        result["gain_error_pct"] = abs(result["gain_deviation_pct"])
    return result


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def main():
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        directory = Path(environment("SIGNOFF_DIR")).resolve()
        temp_c = float(environment("SIGNOFF_TEMP"))
        result = run_corner(header, netlist, directory, temp_c)
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(NOTE)
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

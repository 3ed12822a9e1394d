"""Pixel follower size sweep of the readout noise model at tt, written to doc/noise_sweep.rst."""

import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.trim import BenchError, kit_section
from model import bench

# nfet_01v8_lvt has no model below W = 0.42 um; 0.15 um is its shortest length
NARROWEST = 0.42
WIDTHS = [0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0]
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
CONFIGURATION = Path("signoff/locds.toml")
CORNER = "tt"
SCRATCH = Path("build/noise_sweep")
DOCUMENT = Path("doc/noise_sweep.rst")
SEED = 1

# ngspice start-up lines as signoff writes them for sky130
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# two sizes at once, each running its decks one after another
WORKERS = 2

SHARES = [
    ("noise_pixel_thermal_uv", "pixel thermal"),
    ("noise_pixel_flicker_uv", "pixel flicker"),
    ("noise_column_bias_uv", "column bias"),
    ("noise_hold_uv", "hold kT/C"),
    ("noise_follower_thermal_uv", "follower thermal"),
]


# configuration

def read_configuration(path):
    """the configuration with its included files merged, lists joined"""
    data = tomllib.loads(path.read_text())
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_configuration(Path(include)).items():
            if isinstance(value, list):
                data[key] = data.get(key, []) + value
            else:
                data.setdefault(key, value)
    return data


def corner(configuration, name):
    for entry in configuration.get("corner", []):
        if entry["name"] == name:
            if entry.get("res", "typ") != "typ" or entry.get("params"):
                raise bench.SimulationError(f"corner {name} has passive corners or parameters the sweep does not set")
            return entry
    raise bench.SimulationError(f"no corner {name} in {CONFIGURATION}")


def bench_cells(configuration):
    """the cells that the model bench lists"""
    for entry in configuration.get("bench", []):
        if entry.get("name") == "model":
            return entry["cell"]
    raise bench.SimulationError(f"no model bench in {CONFIGURATION}")


# header

def corner_header(pdk_root, entry, options):
    """models, simulator options, temperature and supply, as signoff writes them for a corner"""
    combined = Path(pdk_root) / "sky130A/libs.tech/combined"
    lines = list(kit_section(combined / "sky130.lib.spice", entry["process"]))
    lines += [f".option seed={SEED} {options}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


# netlist

def cells_netlist(cells):
    return "\n".join(Path(f"spice/{cell}.sp").read_text() for cell in cells)


def follower_size(netlist):
    match = re.search(r"^XMsf\s.*\bw=([0-9.eE+-]+)\s+l=([0-9.eE+-]+)", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise bench.SimulationError("no XMsf width and length in the pixel")
    return float(match.group(1)), float(match.group(2))


def resize_follower(netlist, width, length):
    """the netlist with XMsf at the new size, diffusion areas and perimeters following its width"""
    pattern = re.compile(r"^(XMsf\s.*)$", re.MULTILINE | re.IGNORECASE)
    lines = pattern.findall(netlist)
    if len(lines) != 1:
        raise bench.SimulationError(f"expected one XMsf line, found {len(lines)}")
    line = lines[0]
    values = {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}
    old = values["w"]
    scale = width / old
    values.update(w=width, l=length, ad=values["ad"] * scale, pd=values["pd"] + 2 * (width - old),
                  **{"as": values["as"] * scale, "ps": values["ps"] + 2 * (width - old)})
    resized = line
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        resized = re.sub(rf"\b{key}=[0-9.eE+-]+", f"{key}={values[key]:.6g}", resized, flags=re.IGNORECASE)
    return netlist.replace(line, resized)


# runs

def run_size(size, header, netlist, temp_c):
    """(size, figures, failure) of the model at one follower size"""
    width, length = size
    directory = SCRATCH / f"w{width:g}_l{length:g}".replace(".", "p")
    directory.mkdir(parents=True, exist_ok=True)
    cells = directory / "cells.spice"
    cells.write_text(resize_follower(netlist, width, length))
    try:
        return size, bench.run_corner(header.resolve(), cells.resolve(), directory.resolve(), temp_c, compare=False), None
    except (bench.SimulationError, ValueError, OSError) as error:
        return size, None, str(error)


def sweep(sizes, header, netlist, temp_c):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda size: run_size(size, header, netlist, temp_c), sizes))


def lowest(results):
    """size of the lowest noise in electrons among the sizes that ran"""
    ran = [(figures["input_noise_e"], size) for size, figures, _ in results if figures]
    return min(ran)[1] if ran else None


# document

def table(results, best, drawn):
    header = ["W (um)", "L (um)", "input (e- rms)", "output (uV rms)", *[label for _, label in SHARES],
              "C_FD (fF)", "conversion (uV/e-)", "COL at reset (V)", "note"]
    rows = []
    for size, figures, failure in results:
        width, length = size
        if figures is None:
            rows.append([f"{width:g}", f"{length:g}", *["n/a"] * (len(header) - 3), f"failed: {failure}"])
            continue
        notes = [text for text, flag in (("lowest", size == best), ("drawn", size == drawn)) if flag]
        rows.append([f"{width:g}", f"{length:g}", f"{figures['input_noise_e']:.2f}",
                     f"{figures['readout_noise_uv']:.1f}", *[f"{figures[name]:.0f}" for name, _ in SHARES],
                     f"{figures['c_fd_ff']:.2f}", f"{figures['conversion_uv_per_e']:.1f}",
                     f"{figures['col_reset_v']:.3f}", ", ".join(notes)])

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def failures(results):
    failed = [f"W = {width:g} um, L = {length:g} um" for (width, length), figures, _ in results if figures is None]
    if not failed:
        return []
    return ["", f"The model failed at {'; '.join(failed)}, and those rows give the reason."]


def document(entry, length_results, width_results, chosen, drawn):
    best_length = lowest(length_results)
    best_width = lowest(width_results)
    lines = [
        "Pixel follower size",
        "===================",
        "",
        "The pixel source follower (XMsf, nfet_01v8_lvt) is sized for the lowest readout noise referred to "
        "the sense node, which is the CDS output noise divided by the conversion gain from FD to the output, "
        "in electrons. The output noise alone is no criterion, because it keeps falling as the follower widens, "
        "while the gate capacitance that the follower adds to the floating diffusion lowers the conversion "
        "gain faster. Both figures are given for every size.",
        "",
        f"The tables give the noise model at the typical corner ({entry['vdd']:g} V, {entry['temp']:g} C) "
        f"with the models and simulator options that signoff uses, on the schematics of every block, so the drawn "
        f"size reads the same as ``signoff sim {CONFIGURATION} model --corner {CORNER} --schematic``. The sign-off "
        "run simulates the extracted core instead, and its figure is in the datasheet. The follower's drain and source diffusions "
        "scale with its width, and every other device is as drawn in the schematics. The output noise is the "
        "estimate at the differential output OUTR - OUTS, and the shares are its main parts in uV rms. "
        "ngspice has no periodic noise analysis, so every figure is an estimate from .noise at the readout "
        "operating point and not a simulation of the sampled circuit.",
        "",
        "Length",
        "------",
        "",
        f"The length is swept at W = {NARROWEST:g} um, the narrowest nfet_01v8_lvt in the kit, from "
        f"{LENGTHS[0]:g} um, its shortest length, to {LENGTHS[-1]:g} um.",
        "",
        *table(length_results, best_length, drawn),
        *failures(length_results),
        "",
        "Width",
        "-----",
        "",
        f"The width is swept at the length of the lowest noise in the table above, L = {chosen[1]:g} um.",
        "",
        *table(width_results, best_width, drawn),
        *failures(width_results),
        "",
        "Result",
        "------",
        "",
    ]
    lines += conclusion(length_results, width_results, best_length, best_width, drawn)
    lines += ["", "This page is written by ``model/sweep.py``. ``make sweep`` reruns it from the project root.", ""]
    return "\n".join(lines)


# readout and linearity runs at ss of the whole column on the shortest follower and the longer ones
HEADROOM = ("The lowest point is not drawn. A shorter follower drops more gate-source voltage, and at ss "
            "(1.62 V, 0 C) with the flushed reset the column at full swing falls below 0.12 V, the level "
            "from which the 5 uA sink is saturated. The readout bench at ss reads the column at full swing at "
            "0.08 V for L = 0.15 um, 0.11 V for L = 0.25 um and 0.13 V for L = 0.35 um, and the linearity bench "
            "at ss 1.66 %, 0.89 % and 0.70 % against 1.5 % (``signoff sim signoff/locds.toml readout --corner "
            "ss`` and the same for linearity). The follower is drawn at the shortest length that keeps the "
            "column above 0.12 V.")


def conclusion(length_results, width_results, best_length, best_width, drawn):
    if best_length is None or best_width is None:
        return ["The sweep gives no lowest point, because the model did not run."]
    lines = []
    if best_length[1] == LENGTHS[0]:
        lines.append(f"Over length the lowest noise lies at L = {LENGTHS[0]:g} um, the shortest length the kit "
                     "models, so the optimum cannot lie inside the range. The output noise and C_FD both fall "
                     "as the channel shortens.")
    elif best_length[1] == LENGTHS[-1]:
        lines.append(f"Over length the lowest noise lies at the longest point, L = {LENGTHS[-1]:g} um, "
                     "so the range is too short.")
    else:
        lines.append(f"Over length the lowest noise lies inside the sweep, at L = {best_length[1]:g} um.")
    if best_width[0] == NARROWEST:
        lines.append(f"Over width it lies at W = {NARROWEST:g} um, the narrowest width the kit models, so the "
                     "optimum cannot lie inside the range. The noise in electrons still falls as the width "
                     "shrinks, because the conversion gain rises faster than the output noise.")
    elif best_width[0] == WIDTHS[-1]:
        lines.append(f"Over width it lies at the widest point, W = {WIDTHS[-1]:g} um, so the range is too narrow.")
    else:
        lines.append(f"Over width it lies inside the sweep, at W = {best_width[0]:g} um.")
    figures = {size: result for size, result, _ in width_results + length_results if result}
    if drawn != (best_width[0], best_length[1]):
        lines += ["", HEADROOM]
    if drawn in figures:
        lines += ["", f"The schematic draws W = {drawn[0]:g} um and L = {drawn[1]:g} um, where the model gives "
                  f"{figures[drawn]['input_noise_e']:.2f} e- rms and {figures[drawn]['readout_noise_uv']:.1f} uV rms "
                  "at the output."]
    else:
        lines += ["", f"The schematic draws W = {drawn[0]:g} um and L = {drawn[1]:g} um, which the sweep does not hold."]
    return lines


def main():
    try:
        configuration = read_configuration(CONFIGURATION)
        entry = corner(configuration, CORNER)
        options = configuration.get("spice", {}).get("options", "")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        header = SCRATCH / "header.spice"
        header.write_text(corner_header(os.environ.get("PDK_ROOT", "/opt/pdk"), entry, options))
        init = SCRATCH / "spice"
        init.mkdir(exist_ok=True)
        extra = [str(line) for line in configuration.get("spice", {}).get("init", [])]
        (init / ".spiceinit").write_text("\n".join(SPICE_INIT + extra) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())
        netlist = cells_netlist(bench_cells(configuration))
        drawn = follower_size(netlist)
    except (bench.SimulationError, BenchError, OSError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    temp_c = float(entry["temp"])
    length_results = sweep([(NARROWEST, length) for length in LENGTHS], header, netlist, temp_c)
    best_length = lowest(length_results)
    chosen_length = best_length[1] if best_length else drawn[1]
    width_results = sweep([(width, chosen_length) for width in WIDTHS], header, netlist, temp_c)
    best = lowest(width_results)

    DOCUMENT.parent.mkdir(exist_ok=True)
    DOCUMENT.write_text(document(entry, length_results, width_results, (NARROWEST, chosen_length), drawn))
    for (width, length), figures, failure in length_results + width_results:
        if figures:
            print(f"w = {width:g} um, l = {length:g} um: {figures['input_noise_e']:.3f} e- rms, "
                  f"{figures['readout_noise_uv']:.2f} uV rms, C_FD {figures['c_fd_ff']:.2f} fF")
        else:
            print(f"w = {width:g} um, l = {length:g} um: failed: {failure}")
    if best is None:
        print("no size ran")
        return 1
    print(f"lowest noise in electrons at w = {best[0]:g} um, l = {best[1]:g} um; drawn w = {drawn[0]:g} um, l = {drawn[1]:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

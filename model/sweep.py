"""Pixel follower width sweep of the readout noise model at tt, written to doc/noise_sweep.rst."""

import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import bench

# 0.42 um is the narrowest nfet_01v8_lvt in the kit
WIDTHS = [0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0]
LENGTH = 0.5
CONFIGURATION = Path("signoff/locds.toml")
SCRATCH = Path("build/noise_sweep")
DOCUMENT = Path("doc/noise_sweep.rst")

# typical corner, as signoff sets it
VDD = 1.8
TEMP_C = 27.0
SEED = 1
SPICE_INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]

# three widths at once, each running its decks one after another, keeps to three ngspice processes
WORKERS = 3

SHARES = [
    ("noise_pixel_thermal_uv", "pixel thermal"),
    ("noise_pixel_flicker_uv", "pixel flicker"),
    ("noise_column_bias_uv", "column bias"),
    ("noise_hold_uv", "hold kT/C"),
    ("noise_follower_thermal_uv", "follower thermal"),
]


def typical_header(pdk_root):
    """the kit's tt library section with absolute paths, then seed, temperature and supply"""
    combined = Path(pdk_root) / "sky130A/libs.tech/combined"
    text = (combined / "sky130.lib.spice").read_text()
    match = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise bench.SimulationError("no tt section in the kit's sky130.lib.spice")
    lines = ["* tt"]
    for line in match.group(1).splitlines():
        include = re.match(r"^\.include\s+(\S+)", line)
        if include:
            lines.append(f".include {combined / include.group(1)}")
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    lines += [f".option seed={SEED}", f".temp {TEMP_C:g}", f".param vdd={VDD:g}"]
    return "\n".join(lines) + "\n"


def bench_cells(configuration):
    """the cells that the model bench lists in the signoff configuration"""
    data = tomllib.loads(configuration.read_text())
    for entry in data.get("bench", []):
        if entry.get("name") == "model":
            return entry["cell"]
    raise bench.SimulationError(f"no model bench in {configuration}")


def cells_netlist(cells):
    return "\n".join(Path(f"spice/{cell}.sp").read_text() for cell in cells)


def resize_follower(netlist, width, length):
    """the netlist with XMsf at the new width, diffusion areas and perimeters following it"""
    pattern = re.compile(r"^(XMsf\s.*)$", re.MULTILINE | re.IGNORECASE)
    lines = pattern.findall(netlist)
    if len(lines) != 1:
        raise bench.SimulationError(f"expected one XMsf line, found {len(lines)}")
    line = lines[0]
    values = {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}
    old = values["w"]
    scale = width / old
    values.update(w=width, l=length, ad=values["ad"] * scale, pd=values["pd"] + 2 * (width - old),
                  **{"as": values["as"] * scale, "ps": values["ps"] + (width - old)})
    resized = line
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        resized = re.sub(rf"\b{key}=[0-9.eE+-]+", f"{key}={values[key]:.6g}", resized, flags=re.IGNORECASE)
    return netlist.replace(line, resized)


def run_width(width, header, netlist):
    """the model at one follower width, or the reason it failed"""
    directory = SCRATCH / f"w{width:g}".replace(".", "p")
    directory.mkdir(parents=True, exist_ok=True)
    cells = directory / "cells.spice"
    cells.write_text(resize_follower(netlist, width, LENGTH))
    try:
        return width, bench.run_corner(header.resolve(), cells.resolve(), directory.resolve(), TEMP_C), None
    except (bench.SimulationError, ValueError, OSError) as error:
        return width, None, str(error)


def minimum_width(results):
    """width of the lowest input-referred noise among the widths that ran"""
    ran = [(figures["input_noise_e"], width) for width, figures, _ in results if figures]
    if not ran:
        return None
    return min(ran)[1]


def table(results, best):
    header = ["W (um)", "output (uV rms)", *[label for _, label in SHARES],
              "C_FD (fF)", "conversion (uV/e-)", "input (e- rms)", "COL at reset (V)", "note"]
    rows = []
    for width, figures, failure in results:
        if figures is None:
            rows.append([f"{width:g}", *["n/a"] * (len(header) - 2), f"failed: {failure}"])
            continue
        rows.append([f"{width:g}", f"{figures['readout_noise_uv']:.0f}",
                     *[f"{figures[name]:.0f}" for name, _ in SHARES],
                     f"{figures['c_fd_ff']:.2f}", f"{figures['conversion_uv_per_e']:.1f}",
                     f"{figures['input_noise_e']:.2f}", f"{figures['col_reset_v']:.3f}",
                     "minimum" if width == best else ""])

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def document(results, current_width):
    best = minimum_width(results)
    failed = [width for width, figures, _ in results if figures is None]
    lines = [
        "Pixel follower width",
        "====================",
        "",
        "The pixel source follower (XMsf, nfet_01v8_lvt) is sized at the width that gives the lowest "
        "readout noise per electron at the floating diffusion. A wider follower has less flicker noise "
        "and a larger transconductance, but it adds gate capacitance to the floating diffusion and so "
        "lowers the conversion gain.",
        "",
        f"The table gives the noise model at the typical corner ({VDD:g} V, {TEMP_C:g} C) for widths from "
        f"{WIDTHS[0]:g} um, the narrowest nfet_01v8_lvt in the kit, to {WIDTHS[-1]:g} um at L = {LENGTH:g} um, "
        "with the follower's drain and source diffusions scaled with its width. "
        "Every other device is as drawn in the schematics. The output noise is the estimate at the "
        "differential output OUTR - OUTS, and the shares are its main parts in uV rms. The input noise "
        "is the output noise divided by the conversion gain, which is the CDS output variance at a fixed "
        "photocharge. ngspice has no periodic noise analysis, so every figure is an estimate from "
        ".noise at the readout operating point and not a simulation of the sampled circuit.",
        "",
        "Results",
        "-------",
        "",
        *table(results, best),
        "",
    ]
    if best is None:
        lines.append("No width ran, so the sweep gives no minimum.")
    else:
        lines.append(f"The lowest input noise is at W = {best:g} um. The schematic uses W = {current_width:g} um.")
        lines += ["", *trend(results, best)]
    if failed:
        lines += ["", f"The model failed at W = {', '.join(f'{w:g}' for w in failed)} um, "
                  "and those rows give the reason."]
    lines += ["", "This page is written by ``model/sweep.py``. ``make sweep`` reruns it from the project root.", ""]
    return "\n".join(lines)


def trend(results, best):
    """sentences on what sets the minimum, from the figures themselves"""
    ran = [(width, figures) for width, figures, _ in results if figures]
    noise_values = [figures["readout_noise_uv"] for _, figures in ran]
    capacitances = [figures["c_fd_ff"] for _, figures in ran]
    spread = 100 * (max(noise_values) - min(noise_values)) / min(noise_values)
    ratio = max(capacitances) / min(capacitances)
    lines = [f"Over the sweep the output noise moves by {spread:.0f}% while C_FD changes by a factor of {ratio:.1f}"]
    if 1 + spread / 100 < ratio:
        lines[0] += ", so the conversion gain sets the minimum."
    else:
        lines[0] += ", so the output noise and the conversion gain both set the minimum."
    if best in (ran[0][0], ran[-1][0]):
        lines[0] += (" The minimum lies at the end of the sweep, so the sweep shows no optimum "
                     "between its widths.")
    return lines


def current_follower_width(netlist):
    match = re.search(r"^XMsf\s.*\bw=([0-9.eE+-]+)", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise bench.SimulationError("no XMsf width in the pixel")
    return float(match.group(1))


def main():
    try:
        SCRATCH.mkdir(parents=True, exist_ok=True)
        header = SCRATCH / "header.spice"
        header.write_text(typical_header(os.environ.get("PDK_ROOT", "/opt/pdk")))
        init = SCRATCH / "spice"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())
        netlist = cells_netlist(bench_cells(CONFIGURATION))
        current = current_follower_width(netlist)
    except (bench.SimulationError, OSError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda width: run_width(width, header, netlist), WIDTHS))

    DOCUMENT.parent.mkdir(exist_ok=True)
    DOCUMENT.write_text(document(results, current))
    for width, figures, failure in results:
        if figures:
            print(f"w = {width:g} um: {figures['readout_noise_uv']:.1f} uV rms, "
                  f"{figures['input_noise_e']:.2f} e- rms, C_FD {figures['c_fd_ff']:.2f} fF")
        else:
            print(f"w = {width:g} um: failed: {failure}")
    best = minimum_width(results)
    print(f"minimum of input noise at w = {best:g} um" if best is not None else "no width ran")
    return 0 if best is not None else 1


if __name__ == "__main__":
    sys.exit(main())

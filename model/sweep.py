"""Sweeps of the readout noise model at tt: the pixel follower's size (doc/noise_sweep.rst) and the column
sink and follower source currents (doc/bias_sweep.rst)."""

import csv
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import bench, decks, spice
from model.spice import kit_section

# nfet_01v8_lvt has no model below W = 0.42 um; 0.15 um is its shortest length
NARROWEST = 0.42
WIDTHS = [0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0]
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]

# width of the bias devices against the drawn width; their mirror diodes stay as drawn
SCALES = [0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0]
BIAS_SWEEPS = [
    ("sink", "Column sink", "XMsink", 1),
    ("source", "Follower sources", r"XMc[rs]\d+", 8),
]

CONFIGURATION = Path("signoff/locds.toml")
CORNER = "tt"
SCRATCH = Path("build/noise_sweep")
DOCUMENT = Path("doc/noise_sweep.rst")
BIAS_DOCUMENT = Path("doc/bias_sweep.rst")
RESULTS = Path("doc/sweep.csv")
SEED = 1

# the specification's supply current limit at tt, in uA
SUPPLY_LIMIT = 120

# ngspice start-up lines as signoff writes them for sky130
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# two points at once, each running its decks one after another
WORKERS = 2

SHARES = [
    ("noise_pixel_thermal_uv", "pixel thermal"),
    ("noise_pixel_flicker_uv", "pixel flicker"),
    ("noise_sink_thermal_uv", "sink thermal"),
    ("noise_sink_flicker_uv", "sink flicker"),
    ("noise_bias_thermal_uv", "bias thermal"),
    ("noise_hold_thermal_uv", "hold kT/C"),
    ("noise_follower_thermal_uv", "follower thermal"),
    ("noise_trim_thermal_uv", "trim thermal"),
]

COLUMNS = ["input_noise_e", "readout_noise_uv", *[name for name, _ in SHARES], "noise_follower_flicker_uv",
           "c_fd_ff", "conversion_uv_per_e", "gain", "col_reset_v", "col_sample_v", "column_pole_mhz",
           "buffer_pole_mhz", "sink_ua", "source_ua", "supply_ua", "source_drop_v"]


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


def instance_lines(netlist, pattern, count):
    lines = re.findall(rf"^(?:{pattern})\s.*$", netlist, re.MULTILINE | re.IGNORECASE)
    if len(lines) != count:
        raise bench.SimulationError(f"expected {count} lines of {pattern}, found {len(lines)}")
    return lines


def parameters(line):
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}


def with_values(line, values):
    for key, value in values.items():
        line = re.sub(rf"\b{key}=[0-9.eE+-]+", f"{key}={value:.6g}", line, flags=re.IGNORECASE)
    return line


def follower_size(netlist):
    values = parameters(instance_lines(netlist, "XMsf", 1)[0])
    return values["w"], values["l"]


def resize_follower(netlist, width, length):
    """the netlist with XMsf at the new size, diffusion areas and perimeters following its width"""
    line = instance_lines(netlist, "XMsf", 1)[0]
    values = parameters(line)
    old = values["w"]
    scale = width / old
    values.update(w=width, l=length, ad=values["ad"] * scale, pd=values["pd"] + 2 * (width - old),
                  **{"as": values["as"] * scale, "ps": values["ps"] + 2 * (width - old)})
    return netlist.replace(line, with_values(line, {key: values[key] for key in ("w", "l", "ad", "as", "pd", "ps")}))


def scale_width(netlist, pattern, count, scale):
    """the netlist with every matching device's width, diffusion areas and perimeters scaled together"""
    # the source fingers share their diffusions, so their perimeters have no fixed ends to keep
    for line in instance_lines(netlist, pattern, count):
        values = parameters(line)
        netlist = netlist.replace(line, with_values(line, {key: values[key] * scale
                                                           for key in ("w", "ad", "as", "pd", "ps")}))
    return netlist


def device_size(netlist, pattern, count):
    values = parameters(instance_lines(netlist, pattern, count)[0])
    return values["w"], values["l"]


# supply current

def supply_deck(header, cells, netlist, fd_level):
    """the column at the reset level with both holds closed onto it and the trim at mid-code, no drivers"""
    models = decks.device_models(netlist)
    sink = decks.transistor(models, "column_load", "XMsink", "xload")
    sources = {side: [decks.transistor(models, "buffer_pair", unit, "xbuf")
                      for unit in decks.units(models, "buffer_pair", "sky130_fd_pr__pfet_01v8", (0, 2), side)]
               for side in ("outr", "outs")}
    nodes = [("fd", "xpix.fd", fd_level)]

    lines = decks.deck_start("locds sweep: supply current at the reset level", header, cells)
    lines += decks.supplies()
    lines += [
        "Vsel sel 0 {vdd}",
        "Vrst rst 0 0",
        "Vtx tx 0 0",
        f"Vphoto photo 0 {decks.PINNING_LEVEL}",
        "Vshr shr 0 {vdd}",
        "Vshs shs 0 {vdd}",
        *decks.trim_pins(),
        "xpix vdd vdd rst tx sel photo col 0 pixel",
        *decks.PIXEL_PATH,
        "xbuf vdd vr vs outr outs vbp pd pdb 0 buffer_pair",
        "xtrim vdd vbp pd outr outs t0 t1 t2 t3 t4 0 trim_dac",
        *decks.held_nodes(nodes),
    ]
    values = [
        ("supply_ua", "-1e6 * i(vdd)"),
        ("sink_ua", f"1e6 * abs(@{sink}[id])"),
        *[(f"source_{side}_ua", "1e6 * (" + " + ".join(f"abs(@{unit}[id])" for unit in units) + ")")
          for side, units in sources.items()],
        ("outr_v", "v(outr)"),
        ("vdd_v", "v(vdd)"),
    ]
    lines += decks.control(["alter rhold_fd = 1", "op", *decks.echo_values("supply.values", values)])
    return "\n".join(lines) + "\n", [name for name, _ in values]


def supply(header, cells, netlist, directory, fd_level):
    """{figure: value} of the column's currents from VDD, bias input included"""
    text, names = supply_deck(header, cells, netlist, fd_level)
    spice.run(directory, "supply", text)
    values = bench.read_values(directory / "supply.values", names)
    values["source_ua"] = (values.pop("source_outr_ua") + values.pop("source_outs_ua")) / 2
    values["source_drop_v"] = values.pop("vdd_v") - values["outr_v"]
    return values


# runs

def relative(text):
    return text.replace(f"{Path.cwd()}/", "")


def run_point(point, header, temp_c):
    """(point, figures, failure) of the model and the supply current for one netlist"""
    directory = SCRATCH / point["name"]
    directory.mkdir(parents=True, exist_ok=True)
    cells = directory / "cells.spice"
    cells.write_text(point["netlist"])
    try:
        figures = bench.run_corner(header.resolve(), cells.resolve(), directory.resolve(), temp_c, compare=False)
        figures.update(supply(header.resolve(), cells.resolve(), point["netlist"], directory.resolve(),
                              figures["fd_reset_v"]))
        return point, figures, None
    except (bench.SimulationError, ValueError, OSError, KeyError) as error:
        return point, None, relative(str(error))


def sweep(points, header, temp_c):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda point: run_point(point, header, temp_c), points))


def label(value):
    return f"{value:g}".replace(".", "p")


def follower_points(netlist, sizes, sweep_name):
    drawn = follower_size(netlist)
    return [{"sweep": sweep_name, "name": f"{sweep_name}_w{label(width)}_l{label(length)}", "width": width,
             "length": length, "scale": None, "drawn": (width, length) == drawn,
             "netlist": resize_follower(netlist, width, length)} for width, length in sizes]


def bias_points(netlist, sweep_name, pattern, count):
    width, length = device_size(netlist, pattern, count)
    return [{"sweep": sweep_name, "name": f"{sweep_name}_x{label(scale)}", "width": width * scale, "length": length,
             "scale": scale, "drawn": scale == 1, "netlist": scale_width(netlist, pattern, count, scale)}
            for scale in SCALES]


def lowest(results, figure):
    """the point of the lowest figure among the points that ran"""
    ran = [(figures[figure], index) for index, (_, figures, _) in enumerate(results) if figures]
    return results[min(ran)[1]][0] if ran else None


# results file

def write_results(path, results):
    with open(path, "w", newline="") as out:
        out.write("# written by model/sweep.py (make sweep), noise model at tt on the schematics\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["sweep", "width_um", "length_um", "scale", "drawn", *COLUMNS, "failure"])
        for point, figures, failure in results:
            values = [f"{figures[name]:.6g}" for name in COLUMNS] if figures else [""] * len(COLUMNS)
            scale = "" if point["scale"] is None else f"{point['scale']:g}"
            writer.writerow([point["sweep"], f"{point['width']:.6g}", f"{point['length']:g}", scale,
                             "yes" if point["drawn"] else "", *values, failure or ""])


# document pieces

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def notes(point, marks):
    return ", ".join(text for text, chosen in marks if chosen is not None and chosen["name"] == point["name"])


def shares(figures):
    return [f"{figures[name]:.0f}" for name, _ in SHARES]


def follower_table(results):
    header = ["W (um)", "L (um)", "input (e- rms)", "output (uV rms)", *[text for _, text in SHARES],
              "C_FD (fF)", "conversion (uV/e-)", "COL at reset (V)", "note"]
    best_input = lowest(results, "input_noise_e")
    best_output = lowest(results, "readout_noise_uv")
    rows = []
    for point, figures, failure in results:
        size = [f"{point['width']:g}", f"{point['length']:g}"]
        if figures is None:
            rows.append([*size, *["n/a"] * (len(header) - 3), f"failed: {failure}"])
            continue
        is_drawn = point if point["drawn"] else None
        marks = [("lowest input", best_input), ("lowest output", best_output), ("drawn", is_drawn)]
        rows.append([*size, f"{figures['input_noise_e']:.2f}", f"{figures['readout_noise_uv']:.1f}", *shares(figures),
                     f"{figures['c_fd_ff']:.2f}", f"{figures['conversion_uv_per_e']:.1f}",
                     f"{figures['col_reset_v']:.3f}", notes(point, marks)])
    return list_table(header, rows)


def bias_table(results):
    header = ["width scale", "W (um)", "sink (uA)", "source (uA)", "supply (uA)", "output (uV rms)",
              "input (e- rms)", *[text for _, text in SHARES], "column pole (MHz)", "buffer pole (MHz)",
              "COL at reset (V)", "COL at mid-swing (V)", "VDD - OUTR (V)", "note"]
    best = lowest(results, "readout_noise_uv")
    rows = []
    for point, figures, failure in results:
        size = [f"{point['scale']:g}", f"{point['width']:.3g}"]
        if figures is None:
            rows.append([*size, *["n/a"] * (len(header) - 3), f"failed: {failure}"])
            continue
        is_drawn = point if point["drawn"] else None
        marks = [("lowest output", best), ("drawn", is_drawn)]
        if figures["supply_ua"] > SUPPLY_LIMIT:
            marks.append((f"above {SUPPLY_LIMIT} uA", point))
        rows.append([*size, f"{figures['sink_ua']:.2f}", f"{figures['source_ua']:.1f}", f"{figures['supply_ua']:.1f}",
                     f"{figures['readout_noise_uv']:.1f}", f"{figures['input_noise_e']:.2f}", *shares(figures),
                     f"{figures['column_pole_mhz']:.2f}", f"{figures['buffer_pole_mhz']:.1f}",
                     f"{figures['col_reset_v']:.3f}", f"{figures['col_sample_v']:.3f}",
                     f"{figures['source_drop_v']:.3f}", notes(point, marks)])
    return list_table(header, rows)


def failures(results):
    failed = [point for point, figures, _ in results if figures is None]
    if not failed:
        return []
    names = [f"W = {point['width']:.3g} um, L = {point['length']:g} um" for point in failed]
    return ["", f"The model failed at {'; '.join(names)}, and those rows give the reason."]


def figure_at(results, test):
    for point, figures, _ in results:
        if figures and test(point):
            return figures
    return None


# follower size page

def follower_document(entry, length_results, width_results, drawn):
    lines = [
        "Pixel follower size",
        "===================",
        "",
        "The pixel source follower (XMsf, nfet_01v8_lvt) is sized for the lowest readout noise referred to "
        "the sense node, which is the CDS output noise divided by the conversion gain from FD to the output, "
        "in electrons. The output noise alone is no criterion. It falls or stays flat as the follower widens, while "
        "the gate capacitance that the follower adds to the floating diffusion lowers the conversion gain much "
        "faster. Both figures are given for every size.",
        "",
        f"The tables give the noise model at the typical corner ({entry['vdd']:g} V, {entry['temp']:g} C) "
        f"with the models and simulator options that signoff uses, on the schematics of every block, so the drawn "
        f"size reads the same as ``signoff sim {CONFIGURATION} model --corner {CORNER} --schematic``. The sign-off "
        "run simulates the extracted core instead, and its figure is in the datasheet. The follower's drain and "
        "source diffusions scale with its width, and every other device is as drawn in the schematics. The output "
        "noise is the estimate at the differential output OUTR - OUTS, and the shares are its main parts in uV rms. "
        "ngspice has no periodic noise analysis, so every figure is an estimate from .noise at the readout "
        "operating point and not a simulation of the sampled circuit.",
        "",
        "Length",
        "------",
        "",
        f"The length is swept at W = {NARROWEST:g} um, the narrowest nfet_01v8_lvt in the kit, from "
        f"{LENGTHS[0]:g} um, its shortest length, to {LENGTHS[-1]:g} um.",
        "",
        *follower_table(length_results),
        *failures(length_results),
        "",
        "Width",
        "-----",
        "",
        f"The width is swept at the drawn length, L = {drawn[1]:g} um. The result below gives the reason why "
        "the follower is not drawn at the length of the lowest noise.",
        "",
        *follower_table(width_results),
        *failures(width_results),
        "",
        "Result",
        "------",
        "",
        *follower_conclusion(length_results, width_results, drawn),
        "",
        f"This page is written by ``model/sweep.py``, which also writes its figures to ``{RESULTS}``. "
        "``make sweep`` reruns it from the project root.",
        "",
    ]
    return "\n".join(lines)


# readout and linearity runs at ss of the whole column with XMsf resized in spice/pixel.sp as in the sweep
HEADROOM = ("The lowest point over length is not drawn. A shorter follower drops more gate-source voltage, and at "
            "ss (1.62 V, 0 C) with the flushed reset the column at full swing falls below 0.12 V, the level "
            "from which the 5 uA sink is saturated. With XMsf resized as in the sweep, the readout bench at ss reads "
            "the column at full swing at 0.070 V for L = 0.15 um, 0.104 V for L = 0.25 um and 0.126 V for "
            "L = 0.35 um. The linearity bench, which scales its photocharge to a 0.2 V swing on FD at the corner, "
            "reads 2.76 %, 1.49 % and 1.13 % at ss against the specification's 1.5 % "
            "(``signoff sim signoff/locds.toml readout linearity --corner ss``). The follower is drawn at the "
            "shortest length that keeps the column above 0.12 V.")


def follower_conclusion(length_results, width_results, drawn):
    best_length = lowest(length_results, "input_noise_e")
    best_width = lowest(width_results, "input_noise_e")
    best_output = lowest(width_results, "readout_noise_uv")
    if best_length is None or best_width is None:
        return ["The sweep gives no lowest point, because the model did not run."]

    lines = []
    if best_length["length"] == LENGTHS[0]:
        lines.append(f"Over length the lowest noise in electrons lies at L = {LENGTHS[0]:g} um, the shortest length "
                     "the kit models, so the optimum cannot lie inside the range. The output noise and C_FD both "
                     "fall as the channel shortens.")
    elif best_length["length"] == LENGTHS[-1]:
        lines.append(f"Over length the lowest noise in electrons lies at the longest point, L = {LENGTHS[-1]:g} um, "
                     "so the range is too short.")
    else:
        lines.append(f"Over length the lowest noise in electrons lies inside the sweep, at L = {best_length['length']:g} um.")
    if best_length["length"] != drawn[1]:
        lines += ["", HEADROOM]

    lines.append("")
    if best_width["width"] == NARROWEST:
        width_lines = [f"Over width at L = {drawn[1]:g} um the lowest noise in electrons lies at W = {NARROWEST:g} um, "
                       "the narrowest width the kit models, so the optimum cannot lie inside the range. It still "
                       "falls as the width shrinks, because the conversion gain rises faster than the output noise."]
    elif best_width["width"] == WIDTHS[-1]:
        width_lines = [f"Over width the lowest noise in electrons lies at the widest point, W = {WIDTHS[-1]:g} um, "
                       "so the range is too narrow."]
    else:
        width_lines = [f"Over width the lowest noise in electrons lies inside the sweep, at W = {best_width['width']:g} um."]

    figures = {(point["width"], point["length"]): result for point, result, _ in width_results if result}
    if best_output and drawn in figures and best_output["width"] != drawn[0]:
        at_best = figures[(best_output["width"], best_output["length"])]
        place = "the widest point" if best_output["width"] == WIDTHS[-1] else "inside the sweep"
        width_lines.append(f"The output noise alone is lowest at W = {best_output['width']:g} um, {place}, with "
                           f"{at_best['readout_noise_uv']:.1f} uV rms against {figures[drawn]['readout_noise_uv']:.1f} "
                           f"uV rms at the drawn width. There C_FD is {at_best['c_fd_ff']:.2f} fF against "
                           f"{figures[drawn]['c_fd_ff']:.2f} fF, so that noise stands for "
                           f"{at_best['input_noise_e']:.2f} e- rms against {figures[drawn]['input_noise_e']:.2f} e- rms, "
                           "and the follower is drawn at the width of the lowest noise in electrons.")
    lines += [" ".join(width_lines), ""]
    if drawn in figures:
        lines.append(f"The schematic draws W = {drawn[0]:g} um and L = {drawn[1]:g} um, where the model gives "
                     f"{figures[drawn]['input_noise_e']:.2f} e- rms and {figures[drawn]['readout_noise_uv']:.1f} uV rms "
                     "at the output.")
    else:
        lines.append(f"The schematic draws W = {drawn[0]:g} um and L = {drawn[1]:g} um, where the model did not run.")
    return lines


# bias current page

def bias_document(entry, bias_results):
    lines = [
        "Bias currents",
        "=============",
        "",
        "The column sink (XMsink in column_load) mirrors the sink diode in the bias cell (XMdn1 to XMdn4, four "
        "devices drawn as the sink), which is fed 20 uA from VBP through XMsrc1 to XMsrc4. Each follower source "
        "(XMcr1 to XMcr4 on OUTR, XMcs1 to XMcs4 on OUTS, four fingers a side) mirrors the 7.5 uA VBP leg, set "
        "by the 5 uA bench current, through the PMOS diode XMdp, which has three eighths of the width of a side, "
        "for 20 uA a side. Each current is swept on its own by scaling the width of "
        f"its devices from {SCALES[0]:g} to {SCALES[-1]:g} times the drawn width while the diode stays as drawn, "
        "so the current follows the width. The drain and source areas and perimeters scale with the width, and "
        "every other device is as drawn in the schematics.",
        "",
        f"The noise figures come from the same model as the follower size (doc/noise_sweep.rst): the typical corner "
        f"({entry['vdd']:g} V, {entry['temp']:g} C) with the models and simulator options that signoff uses, on the "
        "schematics of every block. They are estimates from .noise at the readout operating point, because ngspice "
        "has no periodic noise analysis. The conversion gain moves far less than the output noise with either "
        "current, so the output noise is the criterion here, and the noise in electrons is given beside it. "
        "W is the width of the sink or of one source finger.",
        "",
        "The currents come from an .op of the whole column at the reset level, with FD held at the model's reset "
        "level, SEL on, both holds closed onto the column and the trim at code 16. The supply current is the "
        "current from VDD with the 5 uA bias input included. The drivers are left out, because they draw no "
        "static current. The source current is the mean of the two sides. The column and buffer poles are those "
        "that the model fits to the thermal spectra, and they set the settling of the column line and of the "
        "1 pF loads. COL at mid-swing is the column at the signal sample with FD 0.1 V below its reset level. "
        "VDD - OUTR is the drop across the reference side's source at the reset level, the least that either "
        "source is left.",
        "",
    ]
    for (sweep_name, title, _, _), results in zip(BIAS_SWEEPS, bias_results):
        lines += [title, "-" * len(title), "", *bias_table(results), *failures(results), "",
                  *bias_conclusion(sweep_name, results), ""]
    lines += [f"This page is written by ``model/sweep.py``, which also writes its figures to ``{RESULTS}``. "
              "``make sweep`` reruns it from the project root.", ""]
    return "\n".join(lines)


def bias_conclusion(sweep_name, results):
    best = lowest(results, "readout_noise_uv")
    drawn = figure_at(results, lambda point: point["drawn"])
    if best is None or drawn is None:
        return ["The sweep gives no lowest point, because the model did not run at the drawn width."]
    at_best = figure_at(results, lambda point: point["name"] == best["name"])
    current = "sink_ua" if sweep_name == "sink" else "source_ua"
    if best["drawn"]:
        return [f"The drawn width gives the lowest output noise in the range, {drawn['readout_noise_uv']:.1f} uV rms."]
    if best["scale"] in (SCALES[0], SCALES[-1]):
        place = "the low end of the range" if best["scale"] == SCALES[0] else "the high end of the range"
        where = f"at {place}, so the minimum does not lie inside the range"
    else:
        where = "inside the range"
    lines = [f"The output noise is lowest at {best['scale']:g} times the drawn width ({at_best[current]:.2f} uA), "
             f"{where}. It reads {at_best['readout_noise_uv']:.1f} uV rms there against "
             f"{drawn['readout_noise_uv']:.1f} uV rms at the drawn {drawn[current]:.2f} uA, where the column draws "
             f"{drawn['supply_ua']:.1f} uA from the supply."]
    lines += ["", *(sink_reason(results, drawn) if sweep_name == "sink" else source_reason(results, drawn, at_best))]
    return lines


# settling bench runs with XMsink scaled in spice/column_load.sp as in the sweep
SETTLING = ("The lowest noise is not drawn because of settling. The settling bench with XMsink scaled as in the "
            "sweep reads 4.21 mV at tt, 5.25 mV at ss and 4.18 mV at ff at 0.25 times the drawn width, against the "
            "specification's 1 mV. It reads 0.265, 0.432 and 0.212 mV at 0.5 times, 0.059, 0.127 and 0.097 mV at "
            "0.7 times, and 0.030, 0.028 and 0.065 mV as drawn (``signoff sim signoff/locds.toml settling --corner "
            "tt``, and the same at ss and ff). The error rises by about an order of magnitude between half and a "
            "quarter of the drawn current, and half the current leaves less than half of the 1 mV at ss, so the "
            "sink is drawn with a factor of two in hand over the half-width point. The readout noise as drawn is "
            "inside the specification's 600 uV and the 400 uV stretch goal, so the lower noise of a smaller sink "
            "is not needed.")


def sink_reason(results, drawn):
    lowest_point = lowest(results, "readout_noise_uv")
    if lowest_point["scale"] > 1:
        return ["The lowest point lies above the drawn current, and this page gives no reason for the drawn value."]
    lines = [SETTLING]
    bottom = figure_at(results, lambda point: point["scale"] == SCALES[0])
    if bottom:
        lines.append(f"The column pole in the model falls from {drawn['column_pole_mhz']:.2f} MHz as drawn to "
                     f"{bottom['column_pole_mhz']:.2f} MHz at {SCALES[0]:g} times.")
    top = figure_at(results, lambda point: point["scale"] == SCALES[-1])
    if top:
        lines.append(f"Larger currents raise the noise and lower the column, to {top['col_sample_v']:.3f} V at "
                     f"mid-swing at {SCALES[-1]:g} times against {drawn['col_sample_v']:.3f} V as drawn, while the "
                     "drawn column at full swing at ss is only 6 mV above the 0.12 V that the sink needs "
                     "(doc/noise_sweep.rst).")
    return [" ".join(lines)]


def source_reason(results, drawn, at_best):
    ran = [(point, figures) for point, figures, _ in results if figures]
    spread = max(figures["readout_noise_uv"] for _, figures in ran) / min(figures["readout_noise_uv"] for _, figures in ran)
    over = [point["scale"] for point, figures in ran if figures["supply_ua"] > SUPPLY_LIMIT]
    gain = drawn["readout_noise_uv"] - at_best["readout_noise_uv"]
    cost = at_best["supply_ua"] - drawn["supply_ua"]
    first, last = ran[0][1], ran[-1][1]
    lines = [f"Over the whole range the output noise moves by {100 * (spread - 1):.1f} %. The follower thermal share "
             f"moves only from {first['noise_follower_thermal_uv']:.0f} to {last['noise_follower_thermal_uv']:.0f} uV, "
             f"and the trim thermal share falls from {first['noise_trim_thermal_uv']:.0f} to "
             f"{last['noise_trim_thermal_uv']:.0f} uV as the source current rises."]
    if cost > 0:
        lines.append(f"The lowest point would lower the noise by {gain:.2f} uV rms ({100 * gain / drawn['readout_noise_uv']:.1f} %) "
                     f"for {cost:.1f} uA more supply current, so the sources are drawn at the smaller current.")
    else:
        lines.append(f"The lowest point would lower the noise by {gain:.2f} uV rms at "
                     f"{drawn['buffer_pole_mhz'] - at_best['buffer_pole_mhz']:.1f} MHz less buffer bandwidth, "
                     "so the sources are drawn at the larger current for settling.")
    if over:
        lines.append(f"From {min(over):g} times the drawn width the column draws more than the specification's "
                     f"{SUPPLY_LIMIT} uA at tt.")
    return [" ".join(lines)]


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
        length_points = follower_points(netlist, [(NARROWEST, length) for length in LENGTHS], "length")
        width_points = follower_points(netlist, [(width, drawn[1]) for width in WIDTHS], "width")
        bias_points_all = [bias_points(netlist, name, pattern, count) for name, _, pattern, count in BIAS_SWEEPS]
    except (bench.SimulationError, OSError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    points = length_points + width_points + [point for points in bias_points_all for point in points]
    results = sweep(points, header, float(entry["temp"]))
    length_results = results[:len(length_points)]
    width_results = results[len(length_points):len(length_points) + len(width_points)]
    bias_results, start = [], len(length_points) + len(width_points)
    for group in bias_points_all:
        bias_results.append(results[start:start + len(group)])
        start += len(group)

    DOCUMENT.parent.mkdir(exist_ok=True)
    DOCUMENT.write_text(follower_document(entry, length_results, width_results, drawn))
    BIAS_DOCUMENT.write_text(bias_document(entry, bias_results))
    write_results(RESULTS, results)

    for point, figures, failure in results:
        size = f"{point['sweep']} w = {point['width']:.3g} um, l = {point['length']:g} um"
        if figures:
            print(f"{size}: {figures['input_noise_e']:.3f} e- rms, {figures['readout_noise_uv']:.2f} uV rms, "
                  f"supply {figures['supply_ua']:.1f} uA")
        else:
            print(f"{size}: failed: {failure}")
    failed = sum(1 for _, figures, _ in results if figures is None)
    print(f"{len(results) - failed} of {len(results)} points ran; written {DOCUMENT}, {BIAS_DOCUMENT}, {RESULTS}")
    return 0 if failed < len(results) else 1


if __name__ == "__main__":
    sys.exit(main())

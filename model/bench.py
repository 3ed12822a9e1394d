"""Command bench 'model': readout noise of the CDS column at one corner.

Every device's noise comes from ngspice .op and .noise of the blocks held at the readout operating
point, and is integrated through the CDS window by model.noise. ngspice has no periodic noise
analysis, so the figure is an estimate from .noise, not a simulation of the sampled circuit.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model import noise, rawfile

# sequence
ROW_TIME = 4e-6
SHR_END = 0.6e-6
SAMPLE_SPACING = 0.9e-6

# bench conditions
IBIAS = 5e-6
PINNING_LEVEL = 0.4
C_COLUMN = 2e-12
C_LOAD = 1e-12
TRIM_CODE = 16
TOP_LEVEL = Path("spice/locds.sp")

# floating nodes are set through a noiseless 1 TOhm, so they float over the whole fit; each node's
# leakage is measured with the resistor shorted and added to its source, so the node sits at its level
HOLD_RESISTANCE = 1e12
HOLD_TOLERANCE = 1e-3

# spectra and fits
NOISE_START = 10.0
NOISE_STOP = 1e10
POINTS_PER_DECADE = 10
FIT_START = 1e3
FIT_MARGIN = 30.0
# the CDS weight goes as f^2 at low frequency, so the flicker integral hardly moves with this limit
CDS_FLICKER_LOW = 1.0
READOUT_BAND_LOW = 1.0 / ROW_TIME

# what each noise deck reads back
# The core is drawn in parallel units and its extracted netlist renumbers them, so the reference hold and
# its follower are found by their nets and their parameters summed: (cell, kit model, terminal, net).
REFERENCE_HOLD = ("sample_hold", "sky130_fd_pr__cap_mim_m3_1", 0, "vr")
REFERENCE_FOLLOWER = ("buffer_pair", "sky130_fd_pr__pfet_01v8_lvt", 1, "vr")
PIXEL_PROBES = [("fd", "v(xpix.fd)"), ("col", "v(col)"), ("vr", "v(vr)")]
PIXEL_DEVICES = [
    ("sf", "pixel", "XMsf", "xpix", ["gm", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo"]),
    ("rst", "pixel", "XMrst", "xpix", ["capbs", "cgs", "cgso"]),
    ("tx", "pixel", "XMtx", "xpix", ["capbd", "cgd", "cgdo"]),
]
PIXEL_RESULTS = ["a1", "a1s", "leak_fd"]
BUFFER_PROBES = [("vr", "v(vr)"), ("outr", "v(outr)"), ("outs", "v(outs)"), ("vbp", "v(vbp)")]
BUFFER_DEVICES = [
    ("fr", "buffer_pair", REFERENCE_FOLLOWER, "xbuf", ["cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo"]),
]
BUFFER_RESULTS = ["a2", "leak_vr"]

# flicker fits outside this range of exponents are not read as 1/f noise
FLICKER_EXPONENTS = (0.5, 1.5)

PIXEL_GROUPS = {"xpix": "pixel", "xload": "pixel", "xbias": "bias", "xsh": "switch"}
BUFFER_GROUPS = {"xbuf": "follower", "xtrim": "trim_bias", "xbias": "trim_bias", "xsh": "hold"}

NOTE = ("note: readout noise is an estimate from ngspice .op and .noise at the readout operating "
        "point, integrated through the CDS window, because ngspice has no periodic noise analysis")


class SimulationError(RuntimeError):
    pass


# netlist lookups

def device_models(netlist):
    """{(cell, instance): (kit model, [nets])} for every kit device in the cells' netlist"""
    models = {}
    cell = None
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1].lower()
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("x"):
            kit = [n for n, field in enumerate(fields) if field.lower().startswith("sky130_fd_pr__")]
            if len(kit) == 1:
                models[(cell, keyword)] = (fields[kit[0]].lower(), [net.lower() for net in fields[1:kit[0]]])
    return models


def units(models, cell, model, terminal, net):
    """instances of one kit model in a cell with the given net on one terminal"""
    found = sorted(instance for (owner, instance), (kind, nets) in models.items()
                   if owner == cell and kind == model and len(nets) > terminal and nets[terminal] == net)
    if not found:
        raise SimulationError(f"no {model} on net {net} in cell {cell} of the netlist")
    return found


def hold_capacitance(models):
    """expression for the reference hold's capacitance, every MIM unit on VR"""
    cell, model, terminal, net = REFERENCE_HOLD
    return " + ".join(f"@c.xsh.{unit}.c1[capacitance]" for unit in units(models, cell, model, terminal, net))


def transistor(models, cell, instance, path):
    """ngspice name of a kit transistor, m.<path>.<instance>.m<model>"""
    try:
        model = models[(cell, instance.lower())][0]
    except KeyError:
        raise SimulationError(f"no device {instance} in cell {cell} of the netlist") from None
    return f"m.{path}.{instance.lower()}.m{model}"


def wire_loads(top_level):
    """{node: value} of the estimated wire loads in the top level, one capacitor a net to VSS"""
    loads = {}
    for line in top_level.splitlines():
        match = re.match(r"^\s*(Cw\w+)\s+(\w+)\s+VSS\s+(\S+)", line, re.IGNORECASE)
        if match:
            loads[match.group(2).lower()] = match.group(3)
    if not loads:
        raise SimulationError("no wire loads found in the top level")
    return loads


# decks

def deck_start(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def supplies():
    return ["Vdd vdd 0 {vdd}", f"Ibias vdd ibias {IBIAS}", "Vpd pd 0 0", "Vpdb pdb 0 {vdd}"]


def wires(loads, nodes):
    return [f"Cw{node} {node} 0 {loads[node]}" for node in nodes if node in loads]


def held_nodes(nodes):
    """elements that set each node through the noiseless hold resistor"""
    lines = []
    for name, node, level in nodes:
        lines.append(f"Rhold_{name} {node} hold_{name} {HOLD_RESISTANCE:g} noisy=0")
        lines.append(f"Vhold_{name} hold_{name} 0 dc {level:.6f} ac 1")
    return lines


def leakage_calibration(nodes):
    """control lines: solve with the nodes tied, then move each source by its node's leakage"""
    lines = [f"alter rhold_{name} = 1" for name, _, _ in nodes]
    lines.append("op")
    for name, _, level in nodes:
        lines.append(f"let set_{name} = {level:.6f} - {HOLD_RESISTANCE:g} * i(vhold_{name})")
        lines.append(f'set set_{name} = "$&set_{name}"')
        lines.append(f"let leak_{name} = i(vhold_{name})")
        lines.append(f'set leak_{name} = "$&leak_{name}"')
    return lines


def release_nodes(nodes):
    lines = []
    for name, _, _ in nodes:
        lines.append(f"alter rhold_{name} = {HOLD_RESISTANCE:g}")
        lines.append(f"alter vhold_{name} dc = $set_{name}")
    return lines


def echo_values(path, values):
    """control lines that write 'name = value' for each (name, expression)"""
    lines = []
    redirect = ">"
    for name, expression in values:
        lines.append(f"let out_{name} = {expression}")
        lines.append(f'echo "{name} = $&out_{name}" {redirect} {path}')
        redirect = ">>"
    return lines


def echo_variables(path, names):
    return [f'echo "{name} = ${name}" >> {path}' for name in names]


def noise_lines(output, source, raw):
    return [f"noise {output} {source} dec {POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
            "setplot previous", f"write {raw}"]


def control(lines):
    return [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii", *lines, ".endc", ".end"]


def reset_deck(header, netlist, loads):
    """transient of one reset and reference sample, from the settled soft reset"""
    lines = deck_start("locds model: reset level of the pixel", header, netlist)
    lines += supplies()
    lines += [
        "Vsel sel 0 {vdd}",
        "Vtx tx 0 0",
        f"Vphoto photo 0 {PINNING_LEVEL}",
        "* RST is high at the operating point, so the run starts from the settled soft reset",
        "Vrst rst 0 pwl(0 {vdd} 200n {vdd} 203n 0)",
        f"Vshr shr 0 pwl(0 0 200n 0 202n {{vdd}} {SHR_END:g} {{vdd}} {SHR_END + 2e-9:g} 0)",
        "Vshs shs 0 0",
        "xpix vdd vdd rst tx sel photo col 0 pixel",
        "xload col vbn pd pdb 0 column_load",
        "xbias vdd ibias pd pdb vbn vbp 0 bias",
        "xsh col shr shs vr vs 0 sample_hold",
        f"Ccol col 0 {C_COLUMN:g}",
        *wires(loads, ["vr", "vs", "vbn", "vbp"]),
    ]
    at = f"{SHR_END + 10e-9:g}"
    lines += control([
        "save v(xpix.fd) v(col) v(vr)",
        f"tran 0.5n {SHR_END + 20e-9:g}",
        f"meas tran fd find v(xpix.fd) at={at}",
        f"meas tran col find v(col) at={at}",
        f"meas tran vr find v(vr) at={at}",
        *echo_values("reset.values", [("fd", "fd"), ("col", "col"), ("vr", "vr")]),
    ])
    return "\n".join(lines) + "\n"


def pixel_deck(header, netlist, loads, models, fd_level, hold_level):
    """pixel, sink and bias at the reset level with SHR closed; .noise at the hold node VR"""
    nodes = [("fd", "xpix.fd", fd_level), ("vs", "vs", hold_level)]

    lines = deck_start("locds model: pixel path noise", header, netlist)
    lines += supplies()
    lines += [
        "Vsel sel 0 {vdd}",
        "Vrst rst 0 0",
        "Vtx tx 0 0",
        f"Vphoto photo 0 {PINNING_LEVEL}",
        "Vshr shr 0 {vdd}",
        "Vshs shs 0 0",
        "xpix vdd vdd rst tx sel photo col 0 pixel",
        "xload col vbn pd pdb 0 column_load",
        "xbias vdd ibias pd pdb vbn vbp 0 bias",
        "xsh col shr shs vr vs 0 sample_hold",
        f"Ccol col 0 {C_COLUMN:g}",
        *wires(loads, ["vr", "vs", "vbn", "vbp"]),
        *held_nodes(nodes),
    ]

    lines += control([
        *leakage_calibration(nodes),
        "tf v(vr) vhold_fd",
        "let a1 = transfer_function",
        'set a1 = "$&a1"',
        "tf v(xpix.sfs) vhold_fd",
        "let a1s = transfer_function",
        'set a1s = "$&a1s"',
        *release_nodes(nodes),
        "op",
        *echo_values("pixel.values", probe_expressions(models, PIXEL_PROBES + [("c_mim", hold_capacitance(models))],
                                                       PIXEL_DEVICES)),
        *echo_variables("pixel.values", PIXEL_RESULTS),
        *noise_lines("v(vr)", "vhold_fd", "pixel.raw"),
    ])
    return "\n".join(lines) + "\n"


def buffer_deck(header, netlist, loads, models, col_level, hold_level):
    """follower pair, bias and trim DAC at code 16 with both holds floating at the reference level"""
    nodes = [("vr", "vr", hold_level), ("vs", "vs", hold_level)]
    bits = [(TRIM_CODE >> bit) & 1 for bit in range(5)]

    lines = deck_start("locds model: follower pair noise", header, netlist)
    lines += supplies()
    lines += [
        "Vshr shr 0 0",
        "Vshs shs 0 0",
        f"Vcol col 0 {col_level:.6f}",
        *[f"Vt{bit} t{bit} 0 {'{vdd}' if value else '0'}" for bit, value in enumerate(bits)],
        "xsh col shr shs vr vs 0 sample_hold",
        "xbias vdd ibias pd pdb vbn vbp 0 bias",
        "xbuf vdd vr vs outr outs vbp pd pdb 0 buffer_pair",
        "xtrim vdd vbp pd outr outs t0 t1 t2 t3 t4 0 trim_dac",
        f"Coutr outr 0 {C_LOAD:g}",
        f"Couts outs 0 {C_LOAD:g}",
        *wires(loads, ["vr", "vs", "vbn", "vbp", "outr", "outs"]),
        *held_nodes(nodes),
    ]

    lines += control([
        *leakage_calibration(nodes),
        "tf v(outr) vhold_vr",
        "let a2 = transfer_function",
        'set a2 = "$&a2"',
        *release_nodes(nodes),
        "op",
        *echo_values("buffer.values", probe_expressions(models, BUFFER_PROBES + [("c_mim", hold_capacitance(models))],
                                                        BUFFER_DEVICES)),
        *echo_variables("buffer.values", BUFFER_RESULTS),
        *noise_lines("v(outr,outs)", "vhold_vr", "buffer.raw"),
    ])
    return "\n".join(lines) + "\n"


def probe_expressions(models, probes, devices):
    """[(name, expression)] for the node voltages and device parameters read after the operating point"""
    expressions = list(probes)
    for prefix, cell, instance, path, parameters in devices:
        if isinstance(instance, tuple):
            devices_in_parallel = [transistor(models, cell, unit, path) for unit in units(models, *instance)]
        else:
            devices_in_parallel = [transistor(models, cell, instance, path)]
        expressions += [(f"{prefix}_{parameter}", " + ".join(f"@{device}[{parameter}]" for device in devices_in_parallel))
                        for parameter in parameters]
    return expressions


def probe_names(probes, devices, results):
    names = [name for name, _ in probes] + list(results)
    for prefix, _, _, _, parameters in devices:
        names += [f"{prefix}_{parameter}" for parameter in parameters]
    return names


# runs

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|error:|timestep too small|singular matrix|"
                           r"no convergence|simulation\(s\) aborted|cannot|can't|not available",
                           re.IGNORECASE | re.MULTILINE)


def run_ngspice(directory, name, text):
    """write the deck, run it in batch mode, and fail on any error that ngspice reports"""
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    match = ERROR_PATTERN.search(log)
    if result.returncode != 0 or match:
        reason = f"exit status {result.returncode}"
        if match:
            reason = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())].strip()
        raise SimulationError(f"{deck.name}: {reason}")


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


# spectra

def device_spectra(raw):
    """{device path: (thermal, flicker)} from the per-device output spectra, thermal = total - 1/f"""
    spectra = {}
    for name in raw:
        if name.startswith("onoise.") and name.endswith(".1overf"):
            total = name[: -len(".1overf")]
            if total not in raw:
                raise SimulationError(f"no total spectrum beside {name}")
            path = total[len("onoise.m."):].rsplit(".", 1)[0]
            flicker = raw[name]
            spectra[path] = (raw[total] - flicker, flicker)
    if not spectra:
        raise SimulationError("no per-device noise in the spectra")
    return spectra


def grouped(spectra, groups):
    """{group: {device: (thermal, flicker)}}, failing on a device that has no group"""
    result = {}
    for path, pair in spectra.items():
        instance = path.split(".", 1)[0]
        if instance not in groups:
            raise SimulationError(f"device {path} belongs to no noise group")
        result.setdefault(groups[instance], {})[path] = pair
    return result


def group_pole(freq, devices):
    """fp of the group's summed thermal spectrum, read as a first-order response"""
    thermal = sum(pair[0] for pair in devices.values())
    s0 = noise.plateau(freq, thermal, FIT_START, 10 * FIT_START)
    f_pole = noise.half_power_frequency(freq, thermal, s0, FIT_START)
    s0 = noise.plateau(freq, thermal, FIT_START, f_pole / FIT_MARGIN)
    return noise.half_power_frequency(freq, thermal, s0, FIT_START)


def contributions(freq, devices, sampled, gain2=1.0):
    """[(device, thermal, flicker, ef, fp)] at the output, as variances

    sampled: the devices act before the holds, so they are sampled twice and CDS-weighted;
    otherwise they act after the holds, white through the first-order response and flicker
    over the readout band. Flicker that does not fall as 1/f (a path through a coupling
    capacitance, say) is integrated from its simulated spectrum instead of its fit.
    """
    f_pole = group_pole(freq, devices)
    tau = noise.pole_time_constant(f_pole)
    top = f_pole / FIT_MARGIN
    rows = []
    for path, (thermal_psd, flicker_psd) in sorted(devices.items()):
        s0 = noise.plateau(freq, thermal_psd, FIT_START, top)
        b, ef = noise.fit_flicker(freq, flicker_psd, FIT_START, top)
        power_law = FLICKER_EXPONENTS[0] <= ef <= FLICKER_EXPONENTS[1]
        if sampled:
            thermal = noise.cds_white_variance(s0, tau)
            if power_law:
                flicker = noise.cds_flicker_variance(b, ef, f_pole, SAMPLE_SPACING, CDS_FLICKER_LOW)
            else:
                flicker = noise.spectrum_variance(freq, flicker_psd, noise.smoothed_cds_weight(freq, SAMPLE_SPACING))
        else:
            thermal = noise.white_sample_variance(s0, tau)
            if power_law:
                flicker = noise.band_flicker_variance(b, ef, f_pole, READOUT_BAND_LOW)
            else:
                flicker = noise.spectrum_variance(freq, flicker_psd, freq >= READOUT_BAND_LOW)
        rows.append((path, gain2 * thermal, gain2 * flicker, ef if power_law else math.nan, f_pole))
    return rows


def total(rows, column):
    return sum(row[column] for row in rows)


# corner

def run_corner(header, netlist_path, directory, temp_c):
    """all three decks at one corner, and the model's figures as {name: value}"""
    directory = Path(directory)
    netlist = Path(netlist_path).read_text()
    models = device_models(netlist)
    loads = wire_loads(TOP_LEVEL.read_text())

    run_ngspice(directory, "reset", reset_deck(header, netlist_path, loads))
    reset = read_values(directory / "reset.values", ["fd", "col", "vr"])

    run_ngspice(directory, "pixel", pixel_deck(header, netlist_path, loads, models, reset["fd"], reset["vr"]))
    pixel = read_values(directory / "pixel.values",
                        probe_names(PIXEL_PROBES + [("c_mim", "")], PIXEL_DEVICES, PIXEL_RESULTS))
    check_level(pixel, "fd", reset["fd"])

    run_ngspice(directory, "buffer", buffer_deck(header, netlist_path, loads, models, reset["col"], reset["vr"]))
    buffer = read_values(directory / "buffer.values",
                         probe_names(BUFFER_PROBES + [("c_mim", "")], BUFFER_DEVICES, BUFFER_RESULTS))
    check_level(buffer, "vr", reset["vr"])

    # VR is drawn, so its wiring is in the extracted cells and no estimated load is left at the top level
    result, rows = figures(temp_c, reset, pixel, buffer, capacitance(loads.get("vr", "0")),
                           read_spectra(directory / "pixel.raw"), read_spectra(directory / "buffer.raw"))
    write_contributions(directory / "contributions.csv", rows)
    return result


def figures(temp_c, reset, pixel, buffer, c_wire, pixel_raw, buffer_raw):
    """({figure: value}, per-device rows) from the three runs"""
    a1, a1s, a2 = pixel["a1"], pixel["a1s"], buffer["a2"]
    gain2 = a2 ** 2

    # hold capacitance
    follower_fixed = abs(buffer["fr_cgd"]) + buffer["fr_cgdo"]
    follower_moving = abs(buffer["fr_cgs"]) + buffer["fr_cgso"] + abs(buffer["fr_cgb"]) + buffer["fr_cgbo"]
    c_hold = noise.bootstrapped_capacitance(buffer["c_mim"] + c_wire + follower_fixed, follower_moving, a2)

    # sense node capacitance
    fd_fixed = (pixel["rst_capbs"] + abs(pixel["rst_cgs"]) + pixel["rst_cgso"]
                + pixel["tx_capbd"] + abs(pixel["tx_cgd"]) + pixel["tx_cgdo"]
                + abs(pixel["sf_cgd"]) + pixel["sf_cgdo"] + abs(pixel["sf_cgb"]) + pixel["sf_cgbo"])
    sf_gate_source = abs(pixel["sf_cgs"]) + pixel["sf_cgso"]
    c_fd = noise.bootstrapped_capacitance(fd_fixed, sf_gate_source, a1s)

    # column pole from the operating point, with the sense node floating
    g_column = pixel["sf_gmbs"] + pixel["sf_gm"] * fd_fixed / (fd_fixed + sf_gate_source)
    column_pole_op = g_column / (2 * math.pi * (C_COLUMN + pixel["c_mim"] + c_wire))

    # before the holds
    freq = pixel_raw["frequency"]
    groups = grouped(device_spectra(pixel_raw), PIXEL_GROUPS)
    pixel_rows = contributions(freq, groups["pixel"], True, gain2)
    bias_rows = contributions(freq, groups["bias"], True, gain2)

    # after the holds
    freq = buffer_raw["frequency"]
    groups = grouped(device_spectra(buffer_raw), BUFFER_GROUPS)
    follower_rows = contributions(freq, groups["follower"], False)
    trim_rows = contributions(freq, groups["trim_bias"], False)
    off_switches = sum(noise.spectrum_variance(freq, thermal + flicker, freq >= READOUT_BAND_LOW)
                       for thermal, flicker in groups["hold"].values())

    shares = {
        "hold": 2 * noise.ktc_variance(noise.kelvin(temp_c), c_hold) * gain2 + off_switches,
        "pixel_thermal": total(pixel_rows, 1),
        "pixel_flicker": total(pixel_rows, 2),
        "column_bias": total(bias_rows, 1) + total(bias_rows, 2),
        "follower_thermal": total(follower_rows, 1),
        "follower_flicker": total(follower_rows, 2),
        "trim_bias": total(trim_rows, 1) + total(trim_rows, 2),
    }
    sigma = noise.root_sum_square(shares.values())
    cvf = noise.conversion_gain(c_fd, a1 * a2)

    result = {"readout_noise_uv": 1e6 * sigma}
    result.update({f"noise_{name}_uv": 1e6 * math.sqrt(value) for name, value in shares.items()})
    result.update({
        "fd_reset_v": reset["fd"],
        "col_reset_v": reset["col"],
        "fd_leakage_pa": 1e12 * abs(pixel["leak_fd"]),
        "pixel_gain": a1,
        "buffer_gain": a2,
        "column_pole_mhz": 1e-6 * pixel_rows[0][4],
        "column_pole_op_mhz": 1e-6 * column_pole_op,
        "buffer_pole_mhz": 1e-6 * follower_rows[0][4],
        "c_hold_ff": 1e15 * c_hold,
        "c_fd_ff": 1e15 * c_fd,
        "conversion_uv_per_e": 1e6 * cvf,
        "input_noise_e": sigma / cvf,
    })
    rows = ([("pixel", *row) for row in pixel_rows] + [("column_bias", *row) for row in bias_rows]
            + [("follower", *row) for row in follower_rows] + [("trim_bias", *row) for row in trim_rows])
    return result, rows


def write_contributions(path, rows):
    """every device's share at the CDS output, largest first"""
    lines = ["share,device,thermal_uv,flicker_uv,flicker_exponent,pole_mhz"]
    for share, device, thermal, flicker, ef, f_pole in sorted(rows, key=lambda row: -(row[2] + row[3])):
        lines.append(f"{share},{device},{1e6 * math.sqrt(thermal):.4g},{1e6 * math.sqrt(flicker):.4g},"
                     f"{ef:.3g},{1e-6 * f_pole:.4g}")
    path.write_text("\n".join(lines) + "\n")


def capacitance(text):
    """SPICE value with an optional scale suffix, in farads"""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)f?", text.strip().lower())
    if not match:
        raise SimulationError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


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

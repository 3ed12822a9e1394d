"""Block decks of the model: the pixel's reset, the noise of the pixel path and of the follower pair,
the operating point of the signal sample, and the whole column on transistors."""

import re

from model import spice, timing

# bench conditions
IBIAS = 5e-6
PINNING_LEVEL = 0.4
C_COLUMN = 2e-12
C_LOAD = 1e-12
TRIM_CODE = 16
# half of the 0.2 V full-scale swing on FD, where the gain is read
SWING_MIDDLE = 0.1
SOURCE_RESISTANCE = 1e3
COLUMN_DECK = spice.ROOT / "benches" / "readout.sp"

# floating nodes are set through a noiseless 1 TOhm, so they float over the whole fit; each node's
# leakage is measured with the resistor shorted and added to its source, so the node sits at its level
HOLD_RESISTANCE = 1e12

# The held VBP floats only above about 0.1 Hz (1 TOhm on its gates), which .tf does not see, so gains
# through it are read by .ac well between that corner and the column pole near 2.5 MHz.
GAIN_FREQUENCY = 1e4

# spectra
NOISE_START = 10.0
NOISE_STOP = 1e10
POINTS_PER_DECADE = 10

# The core is drawn in parallel units and its extracted netlist renumbers them, and may swap drain and
# source, so devices are found by their nets and their parameters summed: (cell, kit model, terminals, net),
# terminals counted from 0.
REFERENCE_HOLD = ("sample_hold", "sky130_fd_pr__cap_mim_m3_1", 0, "vr")
SIGNAL_HOLD = ("sample_hold", "sky130_fd_pr__cap_mim_m3_1", 0, "vs")
REFERENCE_FOLLOWER = ("buffer_pair", "sky130_fd_pr__pfet_01v8_lvt", 1, "vr")
SIGNAL_FOLLOWER = ("buffer_pair", "sky130_fd_pr__pfet_01v8_lvt", 1, "vs")
SIGNAL_SOURCE = ("buffer_pair", "sky130_fd_pr__pfet_01v8", (0, 2), "outs")
SIGNAL_SWITCH = ("sample_hold", "sky130_fd_pr__nfet_01v8", (0, 2), "vs")
COLUMN_SINK = ("column_load", "sky130_fd_pr__nfet_01v8", 1, "gate")
# Every block is extracted, so the pixel's devices are found by their gates too. Their gate capacitances
# follow the device's operating mode, but a junction belongs to its terminal, so the junction on FD is read
# from whichever terminal the extraction put on FD (the fifth field).
PIXEL_FOLLOWER = ("pixel", "sky130_fd_pr__nfet_01v8_lvt", 1, "fd")
PIXEL_RESET = ("pixel", "sky130_fd_pr__nfet_01v8_lvt", 1, "rst", "fd")
PIXEL_TRANSFER = ("pixel", "sky130_fd_pr__nfet_01v8", 1, "tx", "fd")
PIXEL_SELECT = ("pixel", "sky130_fd_pr__nfet_01v8", 1, "sel")

# what each deck reads back: (prefix, cell, instance or net rule, instance path, parameters)
PIXEL_PROBES = [("fd", "v(xpix.fd)"), ("col", "v(col)"), ("vr", "v(vr)"), ("vbp", "v(vbp)")]
PIXEL_DEVICES = [
    ("sf", "pixel", PIXEL_FOLLOWER, "xpix", ["gm", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo"]),
    ("rst", "pixel", PIXEL_RESET, "xpix", ["capbs", "cgs", "cgso"]),
    ("tx", "pixel", PIXEL_TRANSFER, "xpix", ["capbd", "cgd", "cgdo"]),
]
PIXEL_RESULTS = ["a1", "a1s", "leak_fd"]
BUFFER_PROBES = [("vr", "v(vr)"), ("outr", "v(outr)"), ("outs", "v(outs)"), ("vbp", "v(vbp)")]
BUFFER_DEVICES = [
    ("fr", "buffer_pair", REFERENCE_FOLLOWER, "xbuf", ["cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo"]),
]
BUFFER_RESULTS = ["a2", "leak_vr"]
SAMPLE_PROBES = [("fd", "v(xpix.fd)"), ("col", "v(col)"), ("vr", "v(vr)"), ("vs", "v(vs)"), ("outs", "v(outs)"),
                 ("vbp", "v(vbp)")]
SAMPLE_DEVICES = [
    ("sf", "pixel", PIXEL_FOLLOWER, "xpix", ["gm", "gmbs", "gds"]),
    ("sel", "pixel", PIXEL_SELECT, "xpix", ["gm", "gmbs", "gds"]),
    ("sink", "column_load", COLUMN_SINK, "xload", ["gm", "gds"]),
    ("sw", "sample_hold", SIGNAL_SWITCH, "xsh", ["cgs", "cgd"]),
    ("fs", "buffer_pair", SIGNAL_FOLLOWER, "xbuf", ["id", "gm", "gds", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo"]),
    ("src", "buffer_pair", SIGNAL_SOURCE, "xbuf", ["id", "gds"]),
]
SAMPLE_RESULTS = ["gain_ac", "vbn_follow", "outr_follow"]

# what each deck writes to KIND.values after its operating point: (probes, devices, results, hold)
READ_BACK = {
    "pixel": (PIXEL_PROBES, PIXEL_DEVICES, PIXEL_RESULTS, REFERENCE_HOLD),
    "buffer": (BUFFER_PROBES, BUFFER_DEVICES, BUFFER_RESULTS, REFERENCE_HOLD),
    "sample": (SAMPLE_PROBES, SAMPLE_DEVICES, SAMPLE_RESULTS, SIGNAL_HOLD),
}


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


def units(models, cell, model, terminals, net):
    """instances of one kit model in a cell with the given net on one of the terminals"""
    terminals = (terminals,) if isinstance(terminals, int) else terminals
    found = sorted(instance for (owner, instance), (kind, nets) in models.items()
                   if owner == cell and kind == model and any(len(nets) > n and nets[n] == net for n in terminals))
    if not found:
        raise spice.SimulationError(f"no {model} on net {net} in cell {cell} of the netlist")
    return found


def hold_capacitance(models, hold=REFERENCE_HOLD):
    """expression for one hold's capacitance, every MIM unit on its node"""
    cell, model, terminal, net = hold
    return " + ".join(f"@c.xsh.{unit}.c1[capacitance]" for unit in units(models, cell, model, terminal, net))


def transistor(models, cell, instance, path):
    """ngspice name of a kit transistor, m.<path>.<instance>.m<model>"""
    try:
        model = models[(cell, instance.lower())][0]
    except KeyError:
        raise spice.SimulationError(f"no device {instance} in cell {cell} of the netlist") from None
    return f"m.{path}.{instance.lower()}.m{model}"


def coupling(netlist, cells, net, others):
    """{other net: farads} of the capacitors between one net and others inside the given cells"""
    found = {other: 0.0 for other in others}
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
        elif cell in cells and keyword.startswith("c") and len(fields) >= 4:
            nodes = {fields[1].lower(), fields[2].lower()}
            for other in others:
                if nodes == {net, other}:
                    found[other] += capacitance(fields[3])
    return found


def wire_loads(top_level):
    """{node: value} of the estimated wire loads in the top level, one capacitor a net to VSS"""
    loads = {}
    for line in top_level.splitlines():
        match = re.match(r"^\s*(Cw\w+)\s+(\w+)\s+VSS\s+(\S+)", line, re.IGNORECASE)
        if match:
            loads[match.group(2).lower()] = match.group(3)
    if not loads:
        raise spice.SimulationError("no wire loads found in the top level")
    return loads


def capacitance(text):
    """SPICE value with an optional scale suffix, in farads"""
    scales = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([afpnu]?)f?", text.strip().lower())
    if not match:
        raise spice.SimulationError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


# deck pieces

def deck_start(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def supplies(bias_held=False):
    """supplies, power-down off, and BH high (bias_held) or low; None leaves BH and BHB to the drivers"""
    lines = ["Vdd vdd 0 {vdd}", f"Ibias vdd ibias {IBIAS}", "Vpd pd 0 0", "Vpdb pdb 0 {vdd}"]
    if bias_held is not None:
        lines += ["Vbh bh 0 {vdd}", "Vbhb bhb 0 0"] if bias_held else ["Vbh bh 0 0", "Vbhb bhb 0 {vdd}"]
    return lines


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


def ac_gains(source, nodes, gains):
    """control lines: the real part of each (name, ratio) at GAIN_FREQUENCY, driven from one held source alone"""
    if source not in [name for name, _, _ in nodes]:
        raise spice.SimulationError(f"no held node {source} to drive the gains from")
    others = [name for name, _, _ in nodes if name != source]
    lines = [f"alter vhold_{name} acmag = 0" for name in others]
    lines.append(f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}")
    for name, ratio in gains:
        lines += [f"let {name} = real({ratio})", f'set {name} = "$&{name}"']
    lines += [f"alter vhold_{name} acmag = 1" for name in others]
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


def transfer(name, output, source):
    return [f"tf {output} {source}", f"let {name} = transfer_function", f'set {name} = "$&{name}"']


def noise_lines(output, source, raw):
    return [f"noise {output} {source} dec {POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
            "setplot previous", f"write {raw}"]


def control(lines):
    return [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii", *lines, ".endc", ".end"]


def probe_expressions(models, probes, devices):
    """[(name, expression)] for the node voltages and device parameters read after the operating point"""
    expressions = list(probes)
    for prefix, cell, instance, path, parameters in devices:
        if isinstance(instance, tuple):
            found = units(models, *instance[:4])
        else:
            found = [instance]
        junction = instance[4] if isinstance(instance, tuple) and len(instance) > 4 else None

        def name(unit, parameter):
            # a unit drawn with drain and source swapped gives its current with the other sign
            if parameter == "id":
                return f"abs(@{transistor(models, cell, unit, path)}[id])"
            if junction and parameter in ("capbs", "capbd"):
                drain = models[(cell, unit.lower())][1][0]
                parameter = "capbd" if drain == junction else "capbs"
            return f"@{transistor(models, cell, unit, path)}[{parameter}]"

        expressions += [(f"{prefix}_{parameter}", " + ".join(name(unit, parameter) for unit in found))
                        for parameter in parameters]
    return expressions


def read_back(kind, models):
    """control lines that write the deck's probes, device parameters, hold capacitance and results"""
    probes, devices, results, hold = READ_BACK[kind]
    path = f"{kind}.values"
    return [*echo_values(path, probe_expressions(models, probes + [("c_mim", hold_capacitance(models, hold))], devices)),
            *echo_variables(path, results)]


def read_back_names(kind):
    """names that read_back writes"""
    probes, devices, results, _ = READ_BACK[kind]
    names = [name for name, _ in probes] + ["c_mim"] + list(results)
    for prefix, _, _, _, parameters in devices:
        names += [f"{prefix}_{parameter}" for parameter in parameters]
    return names


def logic_input(name, node, edges):
    """a sequencer output into a driver input: 1 ns edges at the given (time, level) steps, through its source resistance"""
    points = [f"0 {{{edges[0][1]}*vdd}}"]
    for time, level in edges[1:]:
        points += [f"{time:g} {{{1 - level}*vdd}}", f"{time + 1e-9:g} {{{level}*vdd}}"]
    return [f"V{name} {name}_s 0 pwl({' '.join(points)})", f"R{name} {name}_s {node} {SOURCE_RESISTANCE:g}"]


# decks

PIXEL_PATH = [
    "xload col vbn pd pdb 0 column_load",
    "xbias vdd ibias pd pdb bh bhb vbn vbp 0 bias",
    "xsh col shr shs vr vs 0 sample_hold",
    f"Ccol col 0 {C_COLUMN:g}",
]
FOLLOWER_PAIR = [
    "xbuf vdd vr vs outr outs vbp pd pdb 0 buffer_pair",
    "xtrim vdd vbp pd outr outs t0 t1 t2 t3 t4 0 trim_dac",
    f"Coutr outr 0 {C_LOAD:g}",
    f"Couts outs 0 {C_LOAD:g}",
]


def read_pixel(shr, shs):
    """the pixel selected and out of reset, RD at VDD, with the two hold switches at the given levels"""
    return ["Vsel sel 0 {vdd}", "Vrst rst 0 0", "Vtx tx 0 0", f"Vphoto photo 0 {PINNING_LEVEL}",
            f"Vshr shr 0 {shr}", f"Vshs shs 0 {shs}", "xpix vdd vdd rst tx sel photo col 0 pixel"]


def held_bias(level):
    """VBP floating on the gates it drives, at the given level"""
    return [("vbp", "vbp", level)]


def reset_deck(header, netlist, loads):
    """the flushed reset of one row through the drivers, and the reference sample, from a steady flush"""
    row = timing.row_timing()
    start = 0.5e-6
    reset_end = start + row["reset_end"]
    shr_first = start + row["shr_close"]
    shr_end = start + row["shr_end"]

    lines = deck_start("locds model: reset level of the pixel", header, netlist)
    lines += supplies(None)
    lines += [
        f"Vphoto photo 0 {PINNING_LEVEL}",
        *logic_input("rsti", "rsti", [(0, 1), (reset_end, 0)]),
        *logic_input("rdi", "rdi", [(0, 0), (start, 1)]),
        *logic_input("shri", "shri", [(0, 0), (shr_first, 1), (shr_end, 0)]),
        *logic_input("txi", "txi", [(0, 0)]),
        *logic_input("seli", "seli", [(0, 1)]),
        *logic_input("shsi", "shsi", [(0, 0)]),
        *logic_input("pdi", "pdi", [(0, 0)]),
        *logic_input("bhi", "bhi", [(0, 0), (reset_end, 1)]),
        "xdrv vdd rsti rdi txi seli shri shsi pdi bhi rst rd tx sel shr shs pd_line pdb_line bh bhb 0 drivers",
        "xpix vdd rd rst tx sel photo col 0 pixel",
        *PIXEL_PATH,
        *wires(loads, ["rst", "rd", "tx", "sel", "shr", "shs", "bh", "bhb", "vr", "vs", "vbn", "vbp"]),
    ]
    held = f"{shr_end + 20e-9:g}"
    # VBP is taken at its diode, because this deck has none of the follower sources and trim units that
    # load VBP and share the hold switch's charge
    lines += control([
        "save v(xpix.fd) v(col) v(vr) v(xbias.vbpd)",
        f"tran 0.5n {shr_end + 40e-9:g}",
        f"meas tran fd find v(xpix.fd) at={shr_end:g}",
        f"meas tran col find v(col) at={shr_end:g}",
        f"meas tran vr find v(vr) at={held}",
        f"meas tran vbp find v(xbias.vbpd) at={shr_end:g}",
        *echo_values("reset.values", [("fd", "fd"), ("col", "col"), ("vr", "vr"), ("vbp", "vbp")]),
    ])
    return "\n".join(lines) + "\n"


def pixel_deck(header, netlist, loads, models, fd_level, hold_level, vbp_level):
    """pixel, sink and bias on the held VBP at the reset level with SHR closed; .noise at the hold node VR"""
    nodes = [("fd", "xpix.fd", fd_level), ("vs", "vs", hold_level)]
    bias = held_bias(vbp_level)

    lines = deck_start("locds model: pixel path noise", header, netlist)
    lines += supplies(True)
    lines += [
        *read_pixel("{vdd}", "0"),
        *PIXEL_PATH,
        *wires(loads, ["vr", "vs", "vbn", "vbp"]),
        *held_nodes(nodes + bias),
    ]

    lines += control([
        *leakage_calibration(nodes + bias),
        *release_nodes(bias),
        *ac_gains("fd", nodes + bias, [("a1", "v(vr) / v(xpix.fd)"), ("a1s", "v(xpix.sfs) / v(xpix.fd)")]),
        *release_nodes(nodes),
        "op",
        *read_back("pixel", models),
        *noise_lines("v(vr)", "vhold_fd", "pixel.raw"),
    ])
    return "\n".join(lines) + "\n"


def trim_pins():
    bits = [(TRIM_CODE >> bit) & 1 for bit in range(5)]
    return [f"Vt{bit} t{bit} 0 {'{vdd}' if value else '0'}" for bit, value in enumerate(bits)]


def buffer_deck(header, netlist, loads, models, col_level, hold_level, vbp_level):
    """follower pair and trim DAC at code 16 on the held VBP, both holds at the reference level; the output
    noise with the holds driven at each output, and between the outputs with the holds floating"""
    nodes = [("vr", "vr", hold_level), ("vs", "vs", hold_level)]
    bias = held_bias(vbp_level)

    lines = deck_start("locds model: follower pair noise", header, netlist)
    lines += supplies(True)
    lines += [
        "Vshr shr 0 0",
        "Vshs shs 0 0",
        f"Vcol col 0 {col_level:.6f}",
        *trim_pins(),
        "xsh col shr shs vr vs 0 sample_hold",
        "xbias vdd ibias pd pdb bh bhb vbn vbp 0 bias",
        *FOLLOWER_PAIR,
        *wires(loads, ["vr", "vs", "vbn", "vbp", "outr", "outs"]),
        *held_nodes(nodes + bias),
    ]

    lines += control([
        *leakage_calibration(nodes + bias),
        *transfer("a2", "v(outr)", "vhold_vr"),
        *release_nodes(bias),
        *noise_lines("v(outr)", "vhold_vr", "driven_outr.raw"),
        *noise_lines("v(outs)", "vhold_vs", "driven_outs.raw"),
        *release_nodes(nodes),
        "op",
        *read_back("buffer", models),
        *noise_lines("v(outr,outs)", "vhold_vr", "buffer.raw"),
    ])
    return "\n".join(lines) + "\n"


def sample_deck(header, netlist, loads, models, fd_level, hold_level, vbp_level):
    """the whole column at the signal sample on the held VBP: FD at mid-swing, SHS closed, VR holding the
    reference"""
    nodes = [("fd", "xpix.fd", fd_level), ("vr", "vr", hold_level)]
    bias = held_bias(vbp_level)

    lines = deck_start("locds model: operating point of the signal sample", header, netlist)
    lines += supplies(True)
    lines += [
        *read_pixel("0", "{vdd}"),
        *trim_pins(),
        *PIXEL_PATH,
        *FOLLOWER_PAIR,
        *wires(loads, ["vr", "vs", "vbn", "vbp", "outr", "outs"]),
        *held_nodes(nodes + bias),
    ]
    lines += control([
        *leakage_calibration(nodes + bias),
        *release_nodes(bias),
        *ac_gains("fd", nodes + bias, [("gain_ac", "v(outs) / v(xpix.fd)"), ("vbn_follow", "v(vbn) / v(col)"),
                                       ("outr_follow", "v(outr) / v(outs)")]),
        "op",
        *read_back("sample", models),
    ])
    return "\n".join(lines) + "\n"


def column_run(header, netlist, folder):
    """the readout frame on transistors, with the sequencer co-simulated, as the readout bench runs it"""
    return spice.bench_deck(COLUMN_DECK, folder, header, netlist, ["set num_threads=1", "run", "quit"])

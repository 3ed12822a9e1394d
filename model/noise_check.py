"""Command bench 'noise_check': the readout noise in the time domain, against the model's thermal figure.

ngspice's transient is noiseless, so every transistor of the pixel, the column sink, the bias, the
follower pair and the trim DAC gets a seeded Gaussian drain current sized from .noise at its operating
point in the sample phase. Dark rows are read once each, noisy and noiseless, and sigma is taken over
the differences.
"""

import datetime
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

from model import bench, rawfile, spice, timing
from model.figures import device_spectra
from model.noise import band
from model.spice import SimulationError

FRAME_DECK = spice.ROOT / "benches" / "noise_rows.sp"
REPORT = spice.ROOT / "doc" / "noise_check.rst"
COMMAND = "make noise-check CORNER={corner}"

# the frame of the sequencer build in benches/noise_rows.sp, its first row not counted
FRAME_ROWS = 21
FLUSH_FIRST = timing.row_timing()["FLUSH_FIRST"]
MIN_ROWS = 100
CONFIDENCE = 0.95

# noise sources
# The first step starts at an odd delay, because a step that meets a PWL corner of the frame stops the
# run with 'timestep too small'.
STEP = 1e-9
DELAY = 0.3183e-9
# A frame that still stops on 'timestep too small' at a step is run once more with its steps shifted by a
# quarter step. The shift moves no statistic, and the record lists the frame.
SHIFTED_DELAY = 0.5683e-9
PLATEAU_BAND = (1e6, 1e8)
PLATEAU_FLATNESS = 0.05
# a device whose PSD stays below this over the band is off (its capacitive current rises as f^2) and gets no source
OFF_FLOOR = 1e-30
NOISE_START = 10.0
NOISE_STOP = 1e10
POINTS_PER_DECADE = 10

# injected cells and their groups
GROUPS = {"pixel": "pixel", "column_load": "sink", "bias": "bias", "buffer_pair": "follower", "trim_dac": "trim"}
GROUP_ORDER = ("pixel", "sink", "bias", "follower", "trim")
# the bias hold switches are left out: off in the sample phase, and their kT/C is the same in both samples
HOLD_GATES = {"bias": ("bh", "bhb")}
BIAS_TARGET_UV = 60.0

# the model's figures that the check reads, in uV
MODEL_FIGURES = {
    "total": "readout_noise_uv",
    "thermal": "readout_noise_thermal_uv",
    "hold": "noise_hold_thermal_uv",
    "pixel": "noise_pixel_thermal_uv",
    "sink": "noise_sink_thermal_uv",
    "bias": "noise_bias_thermal_uv",
    "follower": "noise_follower_thermal_uv",
    "trim": "noise_trim_thermal_uv",
}


# statistics

def sigma_interval(values, confidence=CONFIDENCE):
    """(sigma, low, high): sample sigma, mean removed, with its chi-square interval"""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"sigma needs at least two samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the samples hold values that are not finite")
    freedom = len(values) - 1
    sigma = float(np.std(values, ddof=1))
    tail = (1.0 - confidence) / 2.0
    low = sigma * math.sqrt(freedom / stats.chi2.ppf(1.0 - tail, freedom))
    high = sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom))
    return sigma, low, high


# sizing

def plateau(freq, psd, f_start=PLATEAU_BAND[0], f_stop=PLATEAU_BAND[1], flatness=PLATEAU_FLATNESS, floor=OFF_FLOOR):
    """white PSD over the band, its median, or zero for an off device; a band that strays from it by more than
    the flatness fails"""
    freq, psd = np.asarray(freq, dtype=float), np.asarray(psd, dtype=float)
    if freq.shape != psd.shape:
        raise ValueError("frequencies and spectrum differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ValueError("the spectrum holds values that are not finite")
    mask = band(freq, f_start, f_stop)
    flat = psd[mask]
    if np.any(flat < 0):
        raise ValueError("the spectrum is negative in the plateau band")
    if np.all(flat < floor):
        return 0.0
    s0 = float(np.median(flat))
    spread = float(np.max(np.abs(flat / s0 - 1.0)))
    if spread > flatness:
        raise ValueError(f"the spectrum never flattens over the plateau band: it strays {100 * spread:.1f} % "
                         f"from its median")
    return s0


def transconductance(psd, step=STEP):
    """G of a unit-sigma TRRANDOM step source for a one-sided current PSD: S = 2 G^2 step"""
    if not (math.isfinite(psd) and psd >= 0):
        raise ValueError(f"a noise PSD must be finite and not negative, got {psd}")
    if step <= 0:
        raise ValueError(f"the step must be positive, got {step}")
    return math.sqrt(psd / (2.0 * step))


# netlists

def joined_lines(text):
    """netlist lines with continuations joined and comments dropped"""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{cell: (ports, [element lines])}, all in lower case"""
    cells, cell = {}, None
    for line in joined_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            cell = fields[1]
            cells[cell] = (ports, [])
        elif fields[0] == ".ends":
            cell = None
        elif cell:
            cells[cell][1].append(line.lower())
    return cells


def instances(lines):
    """[(instance, nets, cell)] of the X lines, parameters left off"""
    found = []
    for line in lines:
        fields = [field for field in line.lower().split() if "=" not in field and field != "params:"]
        if fields and fields[0].startswith("x") and len(fields) >= 2:
            found.append((fields[0], fields[1:-1], fields[-1]))
    return found


def transistors(cells, cell):
    """[(instance, model, [drain, gate, source, bulk], line)] of the kit transistors in a cell"""
    found = []
    for line in cells[cell][1]:
        fields = line.split()
        models = [n for n, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if fields[0].startswith("x") and len(models) == 1 and "fet" in fields[models[0]]:
            if models[0] != 5:
                raise SimulationError(f"{cell}.{fields[0]} does not have four terminals")
            found.append((fields[0], fields[5], fields[1:5], line))
    return found


class Column:
    """the column's cells and how their nets are named at the frame's top level"""

    def __init__(self, netlist_text, frame_text):
        self.cells = subcircuits(netlist_text)
        frame = subcircuits(frame_text)
        if "locds" not in frame:
            raise SimulationError("the frame has no locds subcircuit")
        self.top_ports = frame["locds"][0]
        self.blocks = {cell: (instance, nets) for instance, nets, cell in instances(frame["locds"][1])}
        column = [(nets, cell) for _, nets, cell in instances(joined_lines(frame_text)) if cell == "locds"]
        if len(column) != 1:
            raise SimulationError(f"the frame holds {len(column)} instances of locds, not one")
        self.column_nets = column[0][0]
        if len(self.column_nets) != len(self.top_ports):
            raise SimulationError("the frame's locds instance does not match the subcircuit's ports")
        for cell in GROUPS:
            if cell not in self.cells:
                raise SimulationError(f"the netlist has no cell {cell}")
            if cell not in self.blocks:
                raise SimulationError(f"the top level has no instance of {cell}")

    def node(self, cell, net):
        """frame node of a cell's net"""
        instance, nets = self.blocks[cell]
        ports = self.cells[cell][0]
        if net not in ports:
            return f"xdut.{instance}.{net}"
        outer = nets[ports.index(net)]
        if outer not in self.top_ports:
            return f"xdut.{outer}"
        return self.column_nets[self.top_ports.index(outer)]

    def held_out(self):
        """instances of the bias hold switches, which get no source"""
        return [f"{cell}.{instance}" for cell in GROUPS for instance, _, nets, _ in transistors(self.cells, cell)
                if nets[1] in HOLD_GATES.get(cell, ())]

    def devices(self):
        """[(group, cell, instance, model, nodes, line)] of the injected transistors"""
        found = []
        for cell, group in GROUPS.items():
            for instance, model, nets, line in transistors(self.cells, cell):
                if nets[1] in HOLD_GATES.get(cell, ()):
                    continue
                nodes = [self.node(cell, net) for net in nets]
                if nodes[0] == nodes[2]:
                    continue
                found.append((group, cell, instance, model, nodes, line))
        if not found:
            raise SimulationError("no transistors to inject")
        return found


def shift(folder):
    """keep the stopped frame's log beside the shifted run"""
    (folder / "frame.log").replace(folder / "stopped.log")
    return True


def voltage(node):
    return "0" if node == "0" else f"v({node})"


# decks

def frame_header(header, seed, folder):
    """the corner's header with its seed set to the run's; ngspice takes the first seed it meets"""
    text = Path(header).read_text()
    text, count = re.subn(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if count == 0:
        text += f"\n.option seed={seed}\n"
    elif count > 1:
        raise SimulationError("the header sets the seed more than once")
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def source_lines(sources, gains, delay=DELAY):
    """a unit-sigma step source and a transconductance for each noise current"""
    lines = []
    for number, (key, nodes) in enumerate(sources):
        lines.append(f"Vnoise{number} noise{number} 0 dc 0 trrandom(2 {STEP:g} {delay:g} 1 0)")
        lines.append(f"Gnoise{number} {nodes[0]} {nodes[1]} noise{number} 0 {gains.get(key, 0.0):.6e}")
    return lines


def frame_deck(folder, header, netlist, rows, sources, gains, probes=(), delay=DELAY):
    """the noise frame: ROWS rows, the CDS output read once a row, and the probed nodes at row 2's reference sample"""
    commands = ["set num_threads=1", f"save v(cds) {' '.join(voltage(node) for node in probes if node != '0')}"]
    commands += [f"let tstop = trow1+{rows}*trow", "tran 0.5n $&tstop 0 5n"]
    for row in range(rows):
        commands.append(f"let tread = trow1+{row}*trow+(flush_first-0.5)*tclk")
        commands.append(f"meas tran cds{row} find v(cds) at=$&tread")
    commands.append("let tsample = trow1+trow+shr_end*tclk-1n")
    for number, node in enumerate(probes):
        if node != "0":
            commands.append(f"meas tran node{number} find {voltage(node)} at=$&tsample")
    commands.append("quit")
    text = spice.bench_deck(FRAME_DECK, folder, header, netlist, commands)
    head, marker, tail = text.partition("\n.control\n")
    if not marker:
        raise SimulationError("the frame deck has no control block")
    return "\n".join([head, "", "* noise currents", *source_lines(sources, gains, delay), marker.strip(), tail])


def measured(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationError(f"the frame printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"the frame printed {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise SimulationError(f"the frame printed {name} = {found[0]}")
    return value


def replica_deck(header, devices, levels):
    """each transistor on DC sources at its frame node levels, its drain current sensed through 1 ohm in a chain"""
    nodes = sorted(node for node in levels if node != "0")
    names = {node: f"n{number}" for number, node in enumerate(nodes)}
    names["0"] = "0"
    lines = ["locds noise check: drain current noise of each transistor at its sample-phase levels",
             f".include {header}", ""]
    # the first level is the noise analysis's input, which needs an AC value
    lines += [f"Vlevel_{names[node]} {names[node]} 0 dc {levels[node]:.6f}{' ac 1' if node == nodes[0] else ''}"
              for node in nodes]
    chain = "sense_out"
    for number, (_, _, _, model, terminals, line) in enumerate(devices):
        drain, gate, source, bulk = (names[node] for node in terminals)
        parameters = " ".join(field for field in line.split()[6:])
        lines.append(f"Vsense{number} {drain} drain{number} 0")
        lines.append(f"Xreplica{number} drain{number} {gate} {source} {bulk} {model} {parameters}")
        following = "0" if number == len(devices) - 1 else f"chain{number}"
        lines.append(f"Hsense{number} {chain} {following} Vsense{number} 1")
        chain = following
    lines += [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii", "op",
              f"noise v(sense_out) Vlevel_{names[nodes[0]]} dec {POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
              "setplot previous", "write replicas.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def device_psds(raw, count):
    """[thermal PSD plateau] of each replica, from its total less its 1/f part"""
    spectra = device_spectra(raw)
    freq = raw["frequency"]
    psds = []
    for number in range(count):
        name = f"xreplica{number}"
        if name not in spectra:
            raise SimulationError(f"the replica spectra have no {name}")
        try:
            psds.append(plateau(freq, spectra[name][0]))
        except ValueError as error:
            raise SimulationError(f"{name}: {error}") from None
    return psds


def merged_sources(devices, psds):
    """[(key, (drain node, source node))] and {key: PSD}: parallel units between the same nodes share one source"""
    order, summed = [], {}
    for (group, _, _, _, nodes, _), psd in zip(devices, psds):
        key = (group, *sorted((nodes[0], nodes[2])))
        if key not in summed:
            order.append((key, (key[1], key[2])))
            summed[key] = 0.0
        summed[key] += psd
    return order, summed


# model

def model_figures(result):
    """{figure: uV} of the model's noise figures, by MODEL_FIGURES"""
    missing = [name for name in MODEL_FIGURES.values() if name not in result]
    if missing:
        raise SimulationError(f"the model printed no {', '.join(missing)}")
    return {figure: float(result[name]) for figure, name in MODEL_FIGURES.items()}


def model_injected(figures):
    """the model's thermal figure without its hold share, in uV"""
    remainder = figures["thermal"] ** 2 - figures["hold"] ** 2
    if remainder < 0:
        raise SimulationError("the model's hold share exceeds its thermal figure")
    return math.sqrt(remainder)


# runs

def seeds(runs):
    return list(range(1, runs + 1))


class Check:
    def __init__(self, header, netlist, folder, temp_c, jobs, runs):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.temp_c = temp_c
        self.jobs = jobs
        self.runs = runs
        netlist_text = self.netlist.read_text()
        frame_text = spice.expand(FRAME_DECK)
        self.column = Column(netlist_text, frame_text)
        self.devices = self.column.devices()
        self.probes = sorted({node for device in self.devices for node in device[4]})
        self.sources, _ = merged_sources(self.devices, [0.0] * len(self.devices))

    def run_frame(self, name, seed, rows, gains, sources=None, probes=(), shifted=False):
        folder = self.folder / name
        if folder.exists() and not shifted:
            shutil.rmtree(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = frame_header(self.header, seed, folder)
        sources = self.sources if sources is None else sources
        try:
            log = spice.run(folder, "frame", frame_deck(folder, header, self.netlist, rows, sources, gains, probes,
                                                        SHIFTED_DELAY if shifted else DELAY))
        except SimulationError as error:
            if shifted or not sources or "timestep too small" not in str(error).lower():
                raise
            return self.run_frame(name, seed, rows, gains, sources, probes, shift(folder))
        readings = [measured(log, f"cds{row}") for row in range(rows)]
        levels = {node: 0.0 if node == "0" else measured(log, f"node{number}") for number, node in enumerate(probes)}
        return readings, levels

    def gains(self, configuration, summed):
        members = GROUP_ORDER if configuration == "all" else (configuration,)
        return {key: transconductance(psd) for key, psd in summed.items() if key[0] in members}

    def summed(self):
        """{source key: PSD} from sources.csv"""
        summed = {}
        for line in self.source_lines():
            group, drain, source, psd, _ = line
            summed[(group, drain, source)] = float(psd)
        if set(summed) != {key for key, _ in self.sources}:
            raise SimulationError("sources.csv does not hold the netlist's noise sources")
        return summed

    def source_lines(self):
        try:
            lines = (self.folder / "sources.csv").read_text().splitlines()[1:]
        except OSError as error:
            raise SimulationError(f"sources.csv: {error}") from None
        fields = [line.split(",") for line in lines]
        for line, row in zip(lines, fields):
            if len(row) != 5 or row[0] not in GROUP_ORDER:
                raise SimulationError(f"sources.csv: unreadable line {line!r}")
        return fields

    def shifted_frames(self):
        return sorted(str(path.parent.relative_to(self.folder)) for path in self.folder.glob("*/seed*/stopped.log"))

    def size(self, levels):
        spice.run(self.folder, "replicas", replica_deck(self.header, self.devices, levels))
        try:
            raw = rawfile.read_raw((self.folder / "replicas.raw").read_text())
        except (OSError, ValueError) as error:
            raise SimulationError(f"replicas.raw: {error}") from None
        _, summed = merged_sources(self.devices, device_psds(raw, len(self.devices)))
        lines = ["group,drain,source,psd_a2_per_hz,transconductance_s"]
        for key, _ in self.sources:
            lines.append(f"{key[0]},{key[1]},{key[2]},{summed[key]:.5g},{transconductance(summed[key]):.5g}")
        (self.folder / "sources.csv").write_text("\n".join(lines) + "\n")
        return summed

    def run(self, configurations):
        """run every frame and the model; the model's result and the run's facts"""
        started = time.time()
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            # The noiseless frame keeps every source at zero, so its time steps meet the same breakpoints as
            # the noisy frames'. A bare frame without the sources gives the node levels and the numerical floor.
            bare = pool.submit(self.run_frame, "bare", 1, FRAME_ROWS, {}, [], self.probes)
            clean = pool.submit(self.run_frame, "noiseless", 1, FRAME_ROWS, {})
            model = pool.submit(self.run_model)
            pending = []
            try:
                _, levels = bare.result()
                summed = self.size(levels)
                for configuration in configurations:
                    gains = self.gains(configuration, summed)
                    pending += [pool.submit(self.run_frame, f"{configuration}/seed{seed}", seed, FRAME_ROWS, gains)
                                for seed in seeds(self.runs)]
                for future in [clean, *pending]:
                    future.result()
                result = model.result()
            except BaseException:
                # frames not yet started are dropped, so a failed run ends the check once the running ones finish
                for future in pending:
                    future.cancel()
                raise
        children = os.times()
        facts = {"wall_minutes": (time.time() - started) / 60.0,
                 "cpu_hours": (children.children_user + children.children_system) / 3600.0,
                 "day": datetime.date.today().isoformat(), "runs": self.runs}
        (self.folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
        (self.folder / "run.json").write_text(json.dumps(facts, indent=1) + "\n")
        return result, facts

    def readings(self, name, rows=FRAME_ROWS):
        try:
            log = (self.folder / name / "frame.log").read_text()
        except OSError as error:
            raise SimulationError(f"{name}: {error}") from None
        return [measured(log, f"cds{row}") for row in range(rows)]

    def collect(self, configurations, runs):
        """{configuration: [differences]} over the counted rows, and the numerical floor in uV, from the frames' logs"""
        reference = self.readings("noiseless")
        bare = self.readings("bare")
        differences = {}
        for configuration in configurations:
            differences[configuration] = []
            for seed in seeds(runs):
                readings = self.readings(f"{configuration}/seed{seed}")
                differences[configuration] += [noisy - quiet for noisy, quiet in zip(readings[1:], reference[1:])]
        floor = [quiet - plain for quiet, plain in zip(reference[1:], bare[1:])]
        return differences, 1e6 * float(np.std(floor, ddof=1))

    def source_counts(self):
        """{group: sources with a noise current} from sources.csv"""
        counts = {group: 0 for group in GROUP_ORDER}
        for group, _, _, psd, _ in self.source_lines():
            counts[group] += float(psd) > 0
        return counts

    def run_model(self):
        folder = self.folder / "model"
        folder.mkdir(parents=True, exist_ok=True)
        return bench.run_corner(self.header, self.netlist, folder, self.temp_c, compare=False)


# report

def summary(differences, figures):
    """the figures of the check, in uV, with the misses"""
    injected = model_injected(figures)
    results, misses = {}, []
    for configuration, values in differences.items():
        sigma, low, high = (1e6 * value for value in sigma_interval(values))
        results[configuration] = (len(values), sigma, low, high)
    count, sigma, low, high = results["all"]
    if not low <= injected <= high:
        misses.append(f"the model's thermal figure without its hold share, {injected:.1f} uV, lies outside the "
                      f"time-domain interval {low:.1f} to {high:.1f} uV")
    for group in GROUP_ORDER:
        if group in results and group in figures:
            _, _, group_low, group_high = results[group]
            if not group_low <= figures[group] <= group_high:
                misses.append(f"the model's {group} share of {figures[group]:.1f} uV lies outside the time-domain "
                              f"interval {group_low:.1f} to {group_high:.1f} uV")
    if "bias" in figures and figures["bias"] > BIAS_TARGET_UV:
        misses.append(f"the model's bias share of {figures['bias']:.1f} uV exceeds {BIAS_TARGET_UV:g} uV")
    if "bias" in results and results["bias"][1] > BIAS_TARGET_UV:
        misses.append(f"the time-domain bias share of {results['bias'][1]:.1f} uV exceeds {BIAS_TARGET_UV:g} uV")
    return {"injected": injected, "results": results, "misses": misses}


def printed(check):
    lines = []
    count, sigma, low, high = check["results"]["all"]
    lines += [f"rows_counted = {count}", f"noise_td_uv = {sigma:.4g}", f"noise_td_low_uv = {low:.4g}",
              f"noise_td_high_uv = {high:.4g}", f"noise_model_injected_uv = {check['injected']:.4g}",
              f"noise_ratio = {sigma / check['injected']:.4g}", f"noise_ratio_low = {low / check['injected']:.4g}",
              f"noise_ratio_high = {high / check['injected']:.4g}"]
    for group in GROUP_ORDER:
        if group in check["results"]:
            _, group_sigma, group_low, group_high = check["results"][group]
            lines += [f"noise_td_{group}_uv = {group_sigma:.4g}", f"noise_td_{group}_low_uv = {group_low:.4g}",
                      f"noise_td_{group}_high_uv = {group_high:.4g}"]
    lines += [f"miss: {miss}" for miss in check["misses"]]
    return lines


TITLE = "Readout noise in the time domain"
CORNERS = ("tt", "ss", "ff")

DESIGN = """\
The readout noise of the specification comes from the model bench, an estimate from ngspice .noise at the
readout operating point. This check measures it in the transient instead, with the device noise injected
as seeded sources, because ngspice runs its transient without noise.

The column runs a frame of {frame} dark rows at trim code 16 after a wake from power-down, with the
sequencer co-simulated as in the column testbench. Every transistor of the pixel, the column sink, the bias,
the follower pair and the trim DAC gets a Gaussian current between its drain and source, a TRRANDOM step
source of {step:g} ns steps seeded by the run. Its one-sided PSD is the device's thermal drain current noise,
the plateau of .noise (total less the 1/f part) of a copy of the device on DC sources at its node levels
at the end of the reference sample of row 2. Parallel units between the same two nodes share one source.

The CDS output v(outr)-v(outs) is read once a row, half a clock cycle before the flush at cycle
{flush_first}. The first row after the wake is not counted. Each reading is taken against the same row of
the noiseless frame, and sigma is taken over these differences with their mean removed, with its 95 %
interval from the chi-square distribution. The noiseless frame keeps every source at zero, so its time
steps meet the same breakpoints as the noisy frames'. Its difference from the frame without the sources
is given as the numerical floor of the check.

The time-domain sigma is compared with the model's thermal figure at the same corner without its hold
share. A model figure outside the interval is a miss, and so is a bias share above {target:g} uV in either.
"""

NOT_INJECTED = """\
The following noise is not injected, so it is missing from the time-domain figures:

* The sample-and-hold switches, whose kT/C is the model's hold share, from its equation.
* The bias hold switches ({held}).
  They are off in the sample phase, and the charge that they leave on the held line is the same in both
  samples.
* The control-line drivers. Their lines sit at a rail through both samples.
* Flicker noise of every device, which is why the comparison is against the model's thermal figure.
"""


def rst_table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def spent(facts):
    if facts.get("cpu_hours") is None:
        return f"in {facts['wall_minutes']:.0f} minutes (its CPU time was not recorded)"
    return f"in {facts['wall_minutes']:.0f} minutes and {facts['cpu_hours']:.1f} CPU hours"


def corner_section(corner, day, check, figures, facts, runs):
    count, sigma, low, high = check["results"]["all"]
    injected = check["injected"]
    title = f"Corner {corner}"
    lines = [f".. corner {corner} {day}", "", title, "-" * len(title), "",
             f"Run on {day} with ``{COMMAND.format(corner=corner)}`` "
             f"(``signoff sim checks/noise.toml noise_check --corner {corner}``), {runs} frames with seeds 1 to "
             f"{runs}, {spent(facts)}."]
    if facts.get("resumed"):
        lines += ["It was finished from its run folder with ``python3 -m model.noise_check --resume``."]
    lines += [""]
    lines += rst_table(["figure", "value"], [
        ["rows counted", str(count)],
        ["time-domain sigma", f"{sigma:.1f} uV"],
        ["95 % interval", f"{low:.1f} to {high:.1f} uV"],
        ["model, readout noise", f"{figures['total']:.1f} uV"],
        ["model, thermal", f"{figures['thermal']:.1f} uV"],
        ["model, thermal hold share", f"{figures['hold']:.1f} uV"],
        ["model, thermal without the hold share", f"{injected:.1f} uV"],
        ["ratio, time domain to model", f"{sigma / injected:.3f} ({low / injected:.3f} to {high / injected:.3f})"],
        ["numerical floor", f"{facts['floor_uv']:.2f} uV"],
    ])
    lines += ["", "A group with a sigma below was run on its own in frames of the same seeds, with the other groups' "
              "sources at zero. The others can be added with GROUPS (for example "
              '``make noise-check GROUPS="pixel sink bias follower trim"``).']
    rows = []
    for group in GROUP_ORDER:
        if group in check["results"]:
            _, group_sigma, group_low, group_high = check["results"][group]
            measured_text, interval = f"{group_sigma:.1f}", f"{group_low:.1f} to {group_high:.1f}"
        else:
            measured_text, interval = "not run", ""
        rows.append([group, str(facts["sources"][group]), measured_text, interval, f"{figures[group]:.1f}"])
    lines += [""] + rst_table(["group", "sources", "sigma (uV)", "95 % interval (uV)", "model, thermal (uV)"], rows)
    lines += [""]
    if facts.get("shifted"):
        lines += [f"Run again with their steps shifted by a quarter step, after a stop on 'timestep too small': "
                  f"{', '.join(facts['shifted'])}.", ""]
    if check["misses"]:
        lines += ["Misses:", ""] + [f"* {miss[0].upper()}{miss[1:]}." for miss in check["misses"]]
    else:
        lines += ["Every model figure lies inside its interval, and the bias shares meet the target."]
    return "\n".join(lines) + "\n"


def previous_sections(path):
    """{corner: (day, text)} of the corner sections already in the record"""
    if not path.exists():
        return {}
    sections = {}
    for found in re.finditer(r"(?ms)^\.\. corner (\w+) (\S+)\n(.*?)(?=^\.\. corner |\Z)", path.read_text()):
        sections[found[1]] = (found[2], found[0])
    return sections


def write_report(path, corner, day, section, held):
    sections = previous_sections(path)
    sections[corner] = (day, section)
    order = [name for name in CORNERS if name in sections] + sorted(set(sections) - set(CORNERS))
    runs = " and ".join(f"CORNER={name} on {sections[name][0]}" for name in order)
    text = [f".. generated by model/noise_check.py through make noise-check {runs}", "",
            TITLE, "=" * len(TITLE), "",
            DESIGN.format(frame=FRAME_ROWS, step=STEP * 1e9, flush_first=FLUSH_FIRST, target=BIAS_TARGET_UV),
            "What is not injected", "--------------------", "", NOT_INJECTED.format(held=held)]
    text += [sections[name][1].rstrip() + "\n" for name in order]
    path.write_text("\n".join(text))


# command

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this check through signoff")
    return value


def options():
    """(configurations, runs, jobs) from NOISE_GROUPS, NOISE_RUNS and NOISE_JOBS"""
    words = os.environ.get("NOISE_GROUPS", "all bias").replace(",", " ").split()
    unknown = [word for word in words if word != "all" and word not in GROUP_ORDER]
    if unknown:
        raise SimulationError(f"unknown noise groups: {', '.join(unknown)}")
    configurations = ["all"] + [group for group in GROUP_ORDER if group in words]
    try:
        runs = int(os.environ.get("NOISE_RUNS", "6"))
        jobs = int(os.environ.get("NOISE_JOBS", "6"))
    except ValueError as error:
        raise SimulationError(f"NOISE_RUNS and NOISE_JOBS must be whole numbers: {error}") from None
    if runs * (FRAME_ROWS - 1) < MIN_ROWS:
        raise SimulationError(f"{runs} frames count {runs * (FRAME_ROWS - 1)} rows, fewer than {MIN_ROWS}")
    if jobs < 1:
        raise SimulationError("NOISE_JOBS must be at least 1")
    return configurations, runs, jobs


def finish(check, corner, configurations, runs, result, facts):
    """the record and the printed figures of a run folder"""
    differences, floor = check.collect(configurations, runs)
    for configuration, values in differences.items():
        if len(values) != runs * (FRAME_ROWS - 1):
            raise SimulationError(f"{configuration} counted {len(values)} rows, not {runs * (FRAME_ROWS - 1)}")
    figures = model_figures(result)
    outcome = summary(differences, figures)
    facts = {**facts, "floor_uv": floor, "sources": check.source_counts(), "shifted": check.shifted_frames()}
    section = corner_section(corner, facts["day"], outcome, figures, facts, runs)
    write_report(REPORT, corner, facts["day"], section, ", ".join(check.column.held_out()) or "none")
    return printed(outcome)


def stopped_on_step(path):
    """whether a frame's log ends on 'timestep too small', the one fault that a shifted run may cure"""
    try:
        log = path.read_text()
    except OSError:
        return False
    fault = spice.FAULT.search(log)
    return bool(fault) and "timestep too small" in log.lower()


def resume(folder, jobs):
    """a finished or stopped run folder completed: frames stopped on a step run shifted, then the record written"""
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    found = re.search(r"(?m)^\.temp\s+(\S+)", header.read_text())
    if not found:
        raise SimulationError(f"{header} sets no temperature")
    configurations = ["all"] + [group for group in GROUP_ORDER if (folder / group).is_dir()]
    runs = len(list((folder / "all").glob("seed*")))
    check = Check(header, netlist, folder, float(found[1]), jobs, runs)

    summed = check.summed()
    stopped = [(configuration, seed) for configuration in configurations for seed in seeds(runs)
               if stopped_on_step(folder / configuration / f"seed{seed}" / "frame.log")
               and not (folder / configuration / f"seed{seed}" / "stopped.log").exists()]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for configuration, seed in stopped:
            shift(folder / configuration / f"seed{seed}")
            futures.append(pool.submit(check.run_frame, f"{configuration}/seed{seed}", seed, FRAME_ROWS,
                                       check.gains(configuration, summed), None, (), True))
        for future in futures:
            future.result()

    try:
        facts = json.loads((folder / "run.json").read_text())
    except OSError:
        # a run folder from before run.json gives its wall time by its files, and no CPU time
        first = header.stat().st_mtime
        last = max(path.stat().st_mtime for path in folder.glob("*/seed*/frame.log"))
        facts = {"day": datetime.date.fromtimestamp(last).isoformat(), "wall_minutes": (last - first) / 60.0,
                 "cpu_hours": None}
    try:
        result = json.loads((folder / "model.json").read_text())
    except OSError:
        result = check.run_model()
        (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    return finish(check, folder.name, configurations, runs, result, {**facts, "resumed": True})


def main(arguments):
    try:
        if arguments[:1] == ["--resume"] and len(arguments) == 2:
            lines = resume(arguments[1], options()[2])
        elif arguments:
            raise SimulationError("usage: python3 -m model.noise_check [--resume RUN_FOLDER]")
        else:
            corner = environment("SIGNOFF_CORNER")
            header = Path(environment("SIGNOFF_HEADER")).resolve()
            netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
            folder = Path(environment("SIGNOFF_DIR")).resolve()
            temp_c = float(environment("SIGNOFF_TEMP"))
            configurations, runs, jobs = options()
            check = Check(header, netlist, folder, temp_c, jobs, runs)
            result, facts = check.run(configurations)
            lines = finish(check, corner, configurations, runs, result, facts)
    except (SimulationError, ValueError, OSError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1

    print("note: the time-domain check injects thermal noise only, and neither the hold switches nor the drivers")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

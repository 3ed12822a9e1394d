"""Datasheet plots (make plots): linearity, settling and wake waveforms from signoff's runs, noise against follower
width from the sweep's results."""

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

CONFIGURATION = "signoff/locds.toml"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
FULL_RUN = Path("build/signoff/locds/spec")
SCRATCH = Path("build/plots")
SWEEP = Path("doc/sweep.csv")
LEVELS = [0, 1, 2, 3, 4, 5, 6, 7, 8, 10]
SIZE = (6, 4.5)
DPI = 100
# two corners at once at most, on a machine shared with other runs
CORES = 2

# what made each figure, for the datasheet's captions
CAPTIONS = []


class PlotError(RuntimeError):
    pass


# signoff runs

def figures(log):
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log.read_text()))
    return {name: float(value) for name, value in found.items()}


def run_folders(bench, corners):
    """({corner: run folder}, command) from the last full run, or a single-bench run, simulated if neither has them"""
    command = [SIGNOFF, "sim", CONFIGURATION, bench, "--corner", ",".join(corners), "-j", str(CORES)]
    choices = [(FULL_RUN, f"{SIGNOFF} run {CONFIGURATION}"),
               (Path(f"build/signoff/locds.sim.{bench}/spec"), " ".join(command[:6]))]

    def present():
        for root, text in choices:
            folders = {corner: root / bench / corner for corner in corners}
            if all((folder / "run.log").exists() and (folder / "run.sp").exists() for folder in folders.values()):
                return folders, text
        return None

    if present() is None:
        print(" ".join(command))
        # a missed row still leaves its deck and log, so only those are checked
        subprocess.run(command, stdin=subprocess.DEVNULL)
    if present() is None:
        raise PlotError(f"no run of the {bench} bench at {', '.join(corners)} under build/signoff "
                        f"after '{' '.join(command)}'")
    return present()


def spice_init(folder):
    for candidate in (folder / ".spiceinit", folder.parents[2] / "spice" / ".spiceinit"):
        if candidate.exists():
            return candidate
    return None


def waveforms(bench, corner, vectors, windows):
    """{vector: values} and {window: seconds} from a rerun of signoff's deck with wrdata added"""
    folders, command = run_folders(bench, [corner])
    source = folders[corner]
    folder = SCRATCH / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for path in source.iterdir():
        if path.is_symlink():
            (folder / path.name).symlink_to(os.readlink(path))
        elif path.suffix in (".sp", ".spice"):
            shutil.copy(path, folder / path.name)
    init = spice_init(source)
    if init:
        shutil.copy(init, folder / ".spiceinit")

    deck = (folder / "run.sp").read_text()
    control = re.search(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n", deck)
    if not control:
        raise PlotError(f"{source / 'run.sp'} has no .control block")
    measures = [f".meas tran {name} param='{expression}'" for name, expression in windows.items()]
    lines = [*measures, ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata waves.txt {' '.join(vectors)}", "quit", ".endc", ""]
    deck = deck[:control.start()] + "\n".join(lines) + deck[control.end():]
    (folder / "run.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                       stderr=subprocess.STDOUT, env=environment)
    data = folder / "waves.txt"
    if not data.exists():
        raise PlotError(f"the rerun of {bench} at {corner} wrote no waveforms; see {folder / 'run.log'}")

    rows = data.read_text().split("\n")
    names = rows[0].split()
    columns = list(zip(*[[float(value) for value in row.split()] for row in rows[1:] if row.strip()]))
    if not columns or len(columns) != len(names) or len(columns[0]) < 100:
        raise PlotError(f"{data} holds no usable waveforms")
    values = figures(folder / "run.log")
    missing = [name for name in windows if name not in values]
    if missing:
        raise PlotError(f"the rerun of {bench} at {corner} printed no {', '.join(missing)}; see {folder / 'run.log'}")
    return dict(zip(names, columns)), {name: values[name] for name in windows}, source, command


def window(waves, start, stop):
    kept = [n for n, time in enumerate(waves["time"]) if start <= time <= stop]
    if len(kept) < 100:
        raise PlotError(f"the waveforms hold too few points between {start:g} s and {stop:g} s")
    return {name: [values[n] for n in kept] for name, values in waves.items()}


def shade(axes, time, line, color, label):
    """spans where a control line is above half the supply"""
    high = max(line) / 2
    start = None
    for t, value in zip(time, line):
        if value > high and start is None:
            start = t
        elif value <= high and start is not None:
            axes.axvspan(start, t, color=color, alpha=0.15, label=label)
            start, label = None, None


def finish(figure, path, caption):
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    CAPTIONS.append(f"{path}: {caption}")


# figures

def linearity(path):
    figure, (transfer, error) = pyplot.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    corners = ["tt", "ss", "ff"]
    folders, command = run_folders("linearity", corners)
    for corner in corners:
        log = folders[corner] / "run.log"
        values = figures(log)
        missing = [name for name in ["fullscale", *[f"y{level}" for level in LEVELS]] if name not in values]
        if missing:
            raise PlotError(f"{log} has no {', '.join(missing)}")
        charge = [level / 8 for level in LEVELS]
        output = [1e3 * values[f"y{level}"] for level in LEVELS]
        # the bench's least-squares line over 0 to 8 eighths, whose slope is an eighth of full scale
        fitted = [level for level in LEVELS if level <= 8]
        mean = sum(values[f"y{level}"] for level in fitted) / len(fitted)
        slope = values["fullscale"] / 8
        line = [1e3 * (mean + (level - 4) * slope) for level in LEVELS]
        transfer.plot(charge, output, "o-", label=corner)
        error.plot(charge, [(out - fit) / (1e3 * values["fullscale"]) * 100 for out, fit in zip(output, line)],
                   "o-", label=corner)
    transfer.set_ylabel("CDS output (mV)")
    error.set_ylabel("from line (% of full scale)")
    error.set_xlabel("photocharge, full scale = 1 (0.2 V on FD at each corner)")
    for axes in (transfer, error):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    finish(figure, path, f"linearity bench at tt, ss and ff, {command}")


def settling(path):
    vectors = ["v(cds)", "v(col)", "v(xdut.xpix.fd)", "v(xdut.shr)", "v(xdut.shs)"]
    waves, times, source, command = waveforms("settling", "tt", vectors, {"plot_start": "trow1+2*trow",
                                                                           "plot_stop": "trow1+3*trow"})
    row = window(waves, times["plot_start"], times["plot_stop"])
    time = [1e6 * (t - times["plot_start"]) for t in row["time"]]

    figure, axes = pyplot.subplots(3, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for panel, name, label in zip(axes, ["v(xdut.xpix.fd)", "v(col)", "v(cds)"], ["FD (V)", "COL (V)", "CDS (V)"]):
        panel.plot(time, row[name], linewidth=1)
        panel.set_ylabel(label)
        panel.grid(True, alpha=0.3)
        shade(panel, time, row["v(xdut.shr)"], "tab:green", "SHR")
        shade(panel, time, row["v(xdut.shs)"], "tab:orange", "SHS")
    axes[0].legend(fontsize=8, loc="lower left")
    axes[-1].set_xlabel("time from the start of the row (us)")
    finish(figure, path, f"full row after a dark row (row 3) of the settling bench at tt, {command}, "
           f"its deck ({source / 'run.sp'}) rerun with wrdata")


def wake(path):
    vectors = ["v(cds)", "v(xdut.pd)"]
    windows = {"plot_start": "tdown-20*tclk", "plot_stop": "tfirst+3*trow", "valid_start": "tfirst+valid*tclk",
               "valid_stop": "tfirst+79*tclk", "row_length": "trow"}
    waves, times, source, command = waveforms("wake", "tt", vectors, windows)
    run = window(waves, times["plot_start"], times["plot_stop"])
    time = [1e6 * t for t in run["time"]]
    log = figures(source / "run.log")
    if "settled" not in log or "wake_time_us" not in log or "pd_fall" not in log:
        raise PlotError(f"{source / 'run.log'} has no settled, pd_fall or wake_time_us")
    error = [1e3 * (value - log["settled"]) for value in run["v(cds)"]]

    figure, (levels, detail) = pyplot.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    levels.plot(time, run["v(xdut.pd)"], linewidth=1, label="PD")
    levels.plot(time, run["v(cds)"], linewidth=1, label="CDS")
    levels.set_ylabel("V")
    levels.legend(fontsize=8)
    detail.plot(time, error, linewidth=1)
    detail.axhspan(-1, 1, color="tab:green", alpha=0.15, label="within 1 mV")
    for row in range(3):
        offset = row * times["row_length"]
        detail.axvspan(1e6 * (times["valid_start"] + offset), 1e6 * (times["valid_stop"] + offset), color="grey",
                       alpha=0.15, label=None if row else "valid window")
    detail.set_ylim(-5, 5)
    detail.set_ylabel("CDS from settled (mV)")
    detail.set_xlabel("time (us)")
    wake_end = 1e6 * log["pd_fall"] + log["wake_time_us"]
    for axes in (levels, detail):
        axes.axvline(wake_end, color="tab:red", linewidth=0.8, linestyle="--")
        axes.grid(True, alpha=0.3)
    detail.legend(fontsize=8, loc="lower right")
    finish(figure, path, f"full rows 1 to 3 after a one-clock power-down that follows a frame ending on a dark "
           f"row, at tt, wake time {log['wake_time_us']:.2f} us "
           f"(dashed), {command}, its deck ({source / 'run.sp'}) rerun with wrdata")


def noise_width(path):
    if not SWEEP.exists():
        raise PlotError(f"{SWEEP} is missing; run make sweep first")
    lines = [line for line in SWEEP.read_text().split("\n") if line and not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row["sweep"] == "width"]
    ran = [row for row in rows if not row["failure"]]
    if len(ran) < 2:
        raise PlotError(f"{SWEEP} holds fewer than two width points that ran")
    width = [float(row["width_um"]) for row in ran]
    drawn = [value for value, row in zip(width, ran) if row["drawn"]]

    figure, (output, electrons) = pyplot.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    output.plot(width, [float(row["readout_noise_uv"]) for row in ran], "o-")
    output.set_ylabel("output (uV rms)")
    electrons.plot(width, [float(row["input_noise_e"]) for row in ran], "o-")
    electrons.set_ylabel("referred to FD (e- rms)")
    electrons.set_xlabel(f"pixel follower width (um), L = {ran[0]['length_um']} um")
    for axes in (output, electrons):
        axes.set_xscale("log")
        axes.set_xticks(width, [f"{value:g}" for value in width])
        axes.minorticks_off()
        for value in drawn:
            axes.axvline(value, color="tab:red", linewidth=0.8, linestyle="--")
        axes.grid(True, alpha=0.3, which="both")
    failed = len(rows) - len(ran)
    missed = f", {failed} failed points left out" if failed else ""
    finish(figure, path, f"noise model at tt on the schematics against XMsf width, drawn width dashed{missed}, "
           f"make sweep ({SWEEP})")


def main():
    plots = [(linearity, "doc/linearity.png"), (settling, "doc/settling.png"), (wake, "doc/wake.png"),
             (noise_width, "doc/noise_width.png")]
    failures = []
    for draw, path in plots:
        try:
            draw(path)
        except (PlotError, OSError, ValueError, KeyError) as error:
            failures.append(f"{path}: {error}")
    CAPTIONS.append("doc/layout.png: make layout-plot (drawn by doc/layout_plot.py, not by this script)")
    print("\n".join(CAPTIONS))
    for failure in failures:
        print(f"plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

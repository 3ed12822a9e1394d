#!/usr/bin/env python3
import math
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise_check, spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402
from tally import Tally  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise_check"
FOLDER = ROOT / "build" / "tests" / "noise_check"

# RC chain: 1 kOhm and 10 pF, read every ten time constants
RESISTANCE = 1e3
CAPACITANCE = 10e-12
READ_SPACING = 100e-9
READS = 200
CURRENT_PSD = 4e-20


def sizing(tally):
    freq = np.logspace(1, 10, 91)
    flat = np.full_like(freq, 8e-24)
    s0 = noise_check.plateau(freq, flat * np.where(freq > 1e9, 3.0, 1.0))
    tally.near("plateau of a white spectrum that rises past the band", s0, 8e-24, 1e-12)
    tally.near("transconductance for 8e-24 A2/Hz at 1 ns steps", noise_check.transconductance(s0),
               math.sqrt(4e-15), 1e-12)
    tally.near("transconductance for 8e-24 A2/Hz at 2 ns steps", noise_check.transconductance(s0, 2e-9),
               math.sqrt(2e-15), 1e-12)
    tally.near("an off device below the floor gets no source",
               noise_check.plateau(freq, 1e-41 * (freq / 1e3) ** 2), 0.0, 0.0)

    spoiled = flat.copy()
    spoiled[50] = math.nan
    tally.refuses("a spectrum with NaN", lambda: noise_check.plateau(freq, spoiled), ["not finite"])
    tally.refuses("a negative spectrum", lambda: noise_check.plateau(freq, -flat), ["negative"])
    tally.refuses("a spectrum with two points in the band",
                  lambda: noise_check.plateau(np.array([1e3, 1e6, 1e7, 1e9]), np.full(4, 8e-24)), ["fewer than three"])
    tally.refuses("a spectrum that rises through the band",
                  lambda: noise_check.plateau(freq, 8e-24 * freq / 1e6), ["never flattens"])
    tally.refuses("a spectrum that falls as 1/f through the band",
                  lambda: noise_check.plateau(freq, 8e-24 * 1e7 / freq), ["never flattens"])
    tally.refuses("frequencies and spectrum of different lengths",
                  lambda: noise_check.plateau(freq, flat[:-1]), ["length"])
    tally.refuses("transconductance of a negative PSD", lambda: noise_check.transconductance(-1e-24), ["negative"])
    tally.refuses("transconductance of NaN", lambda: noise_check.transconductance(math.nan), ["finite"])


def interval(tally):
    # 121 samples of sigma 1 exactly; chi-square at 120 degrees of freedom is 91.573 and 152.211
    values = [1.0, -1.0] * 60 + [0.0]
    sigma, low, high = noise_check.sigma_interval(values)
    tally.near("sigma of 121 samples", sigma, 1.0, 1e-12)
    tally.near("lower 95 % bound at 120 degrees of freedom", low, math.sqrt(120 / 152.211), 1e-5)
    tally.near("upper 95 % bound at 120 degrees of freedom", high, math.sqrt(120 / 91.573), 1e-5)
    tally.near("sigma with a mean removed", noise_check.sigma_interval([value + 5.0 for value in values])[0], 1.0, 1e-12)
    tally.refuses("one sample", lambda: noise_check.sigma_interval([1.0]), ["at least two"])
    tally.refuses("no samples", lambda: noise_check.sigma_interval([]), ["at least two"])
    tally.refuses("a NaN sample", lambda: noise_check.sigma_interval([1.0, math.nan, 0.0]), ["not finite"])


def column(tally):
    frame = (CASES / "frame.sp").read_text()
    found = noise_check.Column((CASES / "cells.spice").read_text(), frame)
    devices = found.devices()
    names = [(group, instance) for group, _, instance, _, _, _ in devices]
    tally.check("the bias hold switches and a dummy are left out",
                names == [("pixel", "xmrst"), ("pixel", "xmsf"), ("pixel", "xmsel"), ("sink", "xmsink"),
                          ("bias", "xmdn"), ("follower", "x0"), ("follower", "x1"), ("follower", "x2"),
                          ("trim", "x0")], f"{names}")
    nodes = {instance: terminals for _, _, instance, _, terminals, _ in devices}
    tally.check("a port and an inner net named at the top level",
                nodes["xmsf"] == ["vdd", "xdut.xpix.fd", "xdut.xpix.sfs", "0"], f"{nodes['xmsf']}")
    tally.check("a net between cells named inside the column",
                nodes["x2"] == ["vdd", "xdut.vbp", "outs", "vdd"], f"{nodes['x2']}")
    sources, summed = noise_check.merged_sources(devices, [1.0] * len(devices))
    tally.check("swapped parallel units share one source", summed[("follower", "0", "outr")] == 2.0,
                f"{len(sources)} sources, {summed}")

    tally.check("the bias hold switches named for the record", found.held_out() == ["bias.xmhn", "bias.xmhp"],
                f"{found.held_out()}")

    tally.refuses("a netlist without the trim DAC",
                  lambda: noise_check.Column((CASES / "no_trim.spice").read_text(), frame), ["trim_dac"],
                  (SimulationError,))
    tally.refuses("a transistor of three terminals",
                  lambda: noise_check.Column((CASES / "three_terminals.spice").read_text(), frame).devices(),
                  ["four terminals"], (SimulationError,))
    tally.refuses("a frame with two columns",
                  lambda: noise_check.Column((CASES / "cells.spice").read_text(), (CASES / "two_columns.sp").read_text()),
                  ["2 instances"], (SimulationError,))


def readings(tally):
    tally.near("a reading from the log", noise_check.measured((CASES / "good.log").read_text(), "cds1"),
               -2.892588e-04, 1e-12)
    for case, words in (("twice", ["2 values"]), ("not_a_number", ["failed"]), ("not_finite", ["nan"])):
        log = (CASES / f"{case}.log").read_text()
        tally.refuses(f"a log with cds0 {case.replace('_', ' ')}", lambda: noise_check.measured(log, "cds0"), words,
                      (SimulationError,))
    tally.check("a frame stopped on a step is run again shifted", noise_check.stopped_on_step(CASES / "stopped.log"),
                "stopped.log")
    tally.check("a frame stopped on another fault is not", not noise_check.stopped_on_step(CASES / "singular.log"),
                "singular.log")
    tally.check("nor is a frame that finished", not noise_check.stopped_on_step(CASES / "good.log"), "good.log")
    tally.refuses("a log without the reading", lambda: noise_check.measured((CASES / "good.log").read_text(), "cds5"),
                  ["0 values"], (SimulationError,))


def model_names(tally):
    result = {"readout_noise_uv": 250.0, "readout_noise_thermal_uv": 200.0, "noise_hold_thermal_uv": 120.0,
              "noise_pixel_thermal_uv": 100.0, "noise_sink_thermal_uv": 60.0, "noise_bias_thermal_uv": 40.0,
              "noise_follower_thermal_uv": 90.0, "noise_trim_thermal_uv": 30.0, "gain": 0.8}
    figures = noise_check.model_figures(result)
    tally.near("the thermal figure without the hold share", noise_check.model_injected(figures), 160.0, 1e-12)
    tally.check("each group's share read by its name", figures["sink"] == 60.0 and figures["bias"] == 40.0,
                f"{figures}")
    renamed = {name: value for name, value in result.items() if name != "noise_bias_thermal_uv"}
    renamed["noise_column_bias_uv"] = 40.0
    tally.refuses("a model that names the bias share otherwise", lambda: noise_check.model_figures(renamed),
                  ["noise_bias_thermal_uv"], (SimulationError,))
    swapped = {**result, "noise_hold_thermal_uv": 250.0}
    tally.refuses("a hold share above the thermal figure",
                  lambda: noise_check.model_injected(noise_check.model_figures(swapped)), ["hold"], (SimulationError,))


def record(tally):
    path = FOLDER / "record.rst"
    path.unlink(missing_ok=True)
    noise_check.write_report(path, "tt", "2026-01-02", ".. corner tt 2026-01-02\n\nfirst tt\n", "bias.xmh")
    noise_check.write_report(path, "ss", "2026-01-03", ".. corner ss 2026-01-03\n\nfirst ss\n", "bias.xmh")
    noise_check.write_report(path, "tt", "2026-01-04", ".. corner tt 2026-01-04\n\nsecond tt\n", "bias.xmh")
    text = path.read_text()
    tally.check("a corner's rerun replaces its own section and keeps the others",
                "second tt" in text and "first ss" in text and "first tt" not in text, text.splitlines()[0])
    tally.check("the first line names the generator and each corner's date",
                text.splitlines()[0].startswith(".. generated by model/noise_check.py")
                and "CORNER=tt on 2026-01-04 and CORNER=ss on 2026-01-03" in text.splitlines()[0], text.splitlines()[0])


def frame_log(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"cds{row}                =  {value:.9e}\n" for row, value in enumerate(values)))


def collected(tally):
    folder = FOLDER / "run"
    shutil.rmtree(folder, ignore_errors=True)
    rows = noise_check.FRAME_ROWS
    reference = [1e-3 * row for row in range(rows)]
    frame_log(folder / "noiseless" / "frame.log", reference)
    frame_log(folder / "bare" / "frame.log", [value + 1e-6 * (row % 2) for row, value in enumerate(reference)])
    # the first row is counted out, so its large error must not show
    for seed, sign in ((1, 1.0), (2, -1.0)):
        frame_log(folder / "all" / f"seed{seed}" / "frame.log",
                  [value + (0.5 if row == 0 else sign * 2e-6) for row, value in enumerate(reference)])
    check = noise_check.Check.__new__(noise_check.Check)
    check.folder = folder
    differences, floor = check.collect(["all"], 2)
    tally.check("every row but the wake's is counted", len(differences["all"]) == 2 * (rows - 1),
                f"{len(differences['all'])} rows")
    tally.near("sigma of the differences against the noiseless frame",
               noise_check.sigma_interval(differences["all"])[0], 2e-6 * math.sqrt(40 / 39), 1e-6)
    tally.near("numerical floor of a bare frame one microvolt off in every other row", floor,
               math.sqrt(5 / 19), 1e-6)
    tally.refuses("a run folder with a seed missing", lambda: check.collect(["all"], 3), ["seed3"], (SimulationError,))
    (folder / "sources.csv").write_text("group,drain,source,psd_a2_per_hz,transconductance_s\nbias,0,vbn,2e-23\n")
    tally.refuses("a garbled sources.csv", check.source_counts, ["unreadable"], (SimulationError,))


def rc_deck(header, gain, reads):
    lines = ["noise check chain: one noise current into an RC", f".include {header}",
             *noise_check.source_lines([("rc", ("0", "out"))], {"rc": gain}),
             f"R1 out 0 {RESISTANCE:g}", f"C1 out 0 {CAPACITANCE:g}",
             ".control", "set num_threads=1", "save v(out)", f"tran 0.5n {(reads + 1) * READ_SPACING:g} 0 1n"]
    lines += [f"meas tran cds{read} find v(out) at={(read + 1) * READ_SPACING:g}" for read in range(reads)]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def chain(tally):
    folder = FOLDER / "chain"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    base = folder / "base.spice"
    base.write_text(".option seed=1 reltol=1e-5\n")
    tau = RESISTANCE * CAPACITANCE
    expected = math.sqrt(CURRENT_PSD * RESISTANCE ** 2 / (4 * tau))

    samples = {}
    for name, psd, seed in (("known", CURRENT_PSD, 3), ("twice", 2 * CURRENT_PSD, 3), ("seed4", CURRENT_PSD, 4)):
        header = noise_check.frame_header(base, seed, folder)
        log = spice.run(folder, name, rc_deck(header, noise_check.transconductance(psd), READS))
        samples[name] = [noise_check.measured(log, f"cds{read}") for read in range(READS)]

    sigma, low, high = noise_check.sigma_interval(samples["known"])
    tally.check("a known PSD into an RC reads S/(4 tau) inside its interval", low <= expected <= high,
                f"{1e3 * expected:.4f} mV against {1e3 * sigma:.4f} mV ({1e3 * low:.4f} to {1e3 * high:.4f})")
    sigma, low, high = noise_check.sigma_interval(samples["twice"])
    tally.check("twice the PSD puts S/(4 tau) outside the interval", not low <= expected <= high,
                f"{1e3 * expected:.4f} mV against {1e3 * sigma:.4f} mV ({1e3 * low:.4f} to {1e3 * high:.4f})")
    tally.check("the seed set in the header copy is the one that counts", samples["seed4"] != samples["known"],
                "seeds 3 and 4 gave the same samples" if samples["seed4"] == samples["known"] else "seeds differ")
    tally.refuses("a header that sets its seed twice",
                  lambda: noise_check.frame_header(write(folder / "twice.spice", ".option seed=1\n.option seed=2\n"),
                                                   5, folder), ["more than once"], (SimulationError,))


def write(path, text):
    path.write_text(text)
    return path


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    tally = Tally("noise_check")
    sizing(tally)
    interval(tally)
    column(tally)
    readings(tally)
    model_names(tally)
    record(tally)
    collected(tally)
    chain(tally)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

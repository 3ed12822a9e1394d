"""gm/ID tables of the four SKY130 devices used in locds, from ngspice DC sweeps on the kit's models.

Writes a CSV of device, L, VGS, ID/W, gm/ID, VDSAT and Cgg/W at VDS = 0.9 V, source and bulk at 0,
and optionally a plot of gm/ID against ID/W.
"""

import argparse
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
import tempfile
from pathlib import Path

import numpy

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
LENGTHS = {"nfet_01v8": [0.15, 0.5, 1, 2, 4, 8], "nfet_01v8_lvt": [0.15, 0.5, 1, 2, 4],
           "pfet_01v8": [0.15, 0.5, 1, 2, 4, 8], "pfet_01v8_lvt": [0.35, 0.5, 1, 2, 4]}
WIDTH = 10.0
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def deck(device, length, corner, temp, output):
    sign = -1 if device.startswith("p") else 1
    junction = 0.29 * WIDTH
    return f"""gm/ID sweep of {device} at L = {length}
.lib {LIBRARY} {corner}
.temp {temp}
vg g 0 0
vd d 0 {0.9 * sign}
xm d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={junction} as={junction} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
option numdgt=8
save all @m.xm.msky130_fd_pr__{device}[vdsat] @m.xm.msky130_fd_pr__{device}[cgg]
dc vg 0 {1.8 * sign} {0.01 * sign}
let id = abs(i(vd))
let gm = abs(deriv(id))
let vdsat = abs(@m.xm.msky130_fd_pr__{device}[vdsat])
let cgg = abs(@m.xm.msky130_fd_pr__{device}[cgg])
wrdata {output} id gm vdsat cgg
.endc
.end
"""


def sweep(device, length, corner, temp, folder):
    output = folder / f"{device}_{length}.txt"
    path = folder / f"{device}_{length}.sp"
    path.write_text(deck(device, length, corner, temp, output))
    subprocess.run(["ngspice", "-b", str(path)], check=True, capture_output=True, text=True)
    data = numpy.loadtxt(output, skiprows=1)
    vgs, current, gm, vdsat, cgg = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    return numpy.abs(vgs), current, gm, vdsat, cgg


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--output", default="sizing/gmid_tt.csv")
    parser.add_argument("--plot", help="PNG of gm/ID against ID/W at L = 0.5 um and 2 um")
    options = parser.parse_args()
    rows = [f"# written by sizing/gmid.py at {options.corner}, {options.temp:g} C (make gmid)",
            "device,l_um,vgs_v,id_per_w_a_um,gm_id_per_v,vdsat_v,cgg_per_w_f_um"]
    with tempfile.TemporaryDirectory() as scratch:
        cases = [(device, length) for device in DEVICES for length in LENGTHS[device]]
        with ThreadPoolExecutor(4) as pool:
            results = pool.map(lambda case: sweep(*case, options.corner, options.temp, Path(scratch)), cases)
        for (device, length), (vgs, current, gm, vdsat, cgg) in zip(cases, results):
            if True:
                keep = (current > 1e-12 * WIDTH) & (numpy.arange(len(vgs)) % 5 == 0)
                for point in numpy.flatnonzero(keep):
                    rows.append(f"{device},{length},{vgs[point]:.3f},{current[point] / WIDTH:.4e},"
                                f"{gm[point] / current[point]:.3f},{vdsat[point]:.4f},{cgg[point] / WIDTH:.4e}")
    Path(options.output).write_text("\n".join(rows) + "\n")
    if options.plot:
        plot(rows[2:], options.plot)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for device in DEVICES:
        for length, style in ((0.5, "-"), (2, "--")):
            points = [row.split(",") for row in rows if row.startswith(device + ",") and float(row.split(",")[1]) == length]
            if points:
                axes.semilogx([float(point[3]) for point in points], [float(point[4]) for point in points], style,
                              label=f"{device} L={length:g}")
    axes.set_xlabel("ID/W (A/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_ylim(0, 32)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main()

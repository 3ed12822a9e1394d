#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
from model import noise, rawfile, spice  # noqa: E402
from tally import Tally  # noqa: E402
from trim import kit_section  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FOLDER = ROOT / "build" / "tests" / "switch_ktc"
TEMP_C = 27
PROBE_HZ = 1e6
KTC_TOLERANCE = 0.01
CDS_TOLERANCE = 0.02
SAMPLES = 200000

DEVICES = {
    "switch": "Xsw out gate in 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "resistor": "Xres out in sky130_fd_pr__res_generic_po w=0.33 l=5",
}


def deck(device):
    return "\n".join([
        "* switch or resistor onto one sampling capacitor",
        *kit_section(LIBRARY, "tt"),
        f".temp {TEMP_C}",
        "Vgate gate 0 1.8",
        "Vin in 0 0.5 ac 1",
        "Iprobe 0 out dc 0 ac 0",
        device,
        "Xhold out 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "set filetype=ascii",
        "op",
        "let c_mim = @c.xhold.c1[capacitance]",
        'echo "c_mim = $&c_mim" > node.values',

        # the node's whole capacitance, the switch's own included, from its admittance
        "alter vin acmag=0",
        "alter iprobe acmag=1",
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        f"let c_node = imag(1 / v(out)) / (2 * pi * {PROBE_HZ:g})",
        'echo "c_node = $&c_node" >> node.values',
        "alter iprobe acmag=0",
        "alter vin acmag=1",

        "noise v(out) vin dec 20 1k 1T",
        "setplot previous",
        "write node.raw",
        ".endc",
        ".end",
        "",
    ])


def simulate(name):
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(folder, name, deck(DEVICES[name]))
    values = rawfile.read_values((folder / "node.values").read_text(), ["c_mim", "c_node"])
    spectra = rawfile.read_raw((folder / "node.raw").read_text())
    return values, spectra["frequency"], spectra["onoise_spectrum"]


def single_sample(tally, name, values, freq, psd):
    ktc = noise.ktc_variance(noise.kelvin(TEMP_C), values["c_node"])
    variance = noise.spectrum_variance(freq, psd, 1.0)
    print(f"{name}: C_mim {1e15 * values['c_mim']:.2f} fF, node {1e15 * values['c_node']:.2f} fF, "
          f"{len(freq)} points from {freq[0]:g} to {freq[-1]:g} Hz")
    tally.near(f"{name}: integrated noise against kT/C", variance, ktc, KTC_TOLERANCE)
    return ktc, variance


def correlated_double(tally, ktc, single, values, freq, psd):
    s0 = noise.plateau(freq, psd, 1e3, 1e6)
    tau = noise.pole_time_constant(noise.half_power_frequency(freq, psd, s0, 1e3))
    resistance = tau / values["c_node"]
    print(f"switch: plateau {s0:.4g} V^2/Hz and time constant {1e9 * tau:.4f} ns, so R = {resistance:.1f} ohm "
          f"and the plateau is {s0 / (4 * noise.BOLTZMANN * noise.kelvin(TEMP_C) * resistance):.4f} of 4kTR")

    # the exact weight on a linear grid that follows its ripple, 40 points a period
    t_cds = 20 * tau
    dense = np.arange(1.0 / (40 * t_cds), freq[-1], 1.0 / (40 * t_cds))
    dense_psd = np.exp(np.interp(np.log(dense), np.log(freq), np.log(psd)))
    exact = noise.spectrum_variance(dense, dense_psd, noise.cds_weight(dense, t_cds))
    tally.near("switch: CDS weight, T = 20 tau, over one sample", exact / single, 2.0, CDS_TOLERANCE)

    # the smoothed weight on the simulated grid
    t_cds = 1e-6
    smoothed = noise.spectrum_variance(freq, psd, noise.smoothed_cds_weight(freq, t_cds))
    tally.near("switch: smoothed CDS weight, T = 1 us, over one sample", smoothed / single, 2.0, CDS_TOLERANCE)
    tally.near("switch: smoothed CDS weight, T = 1 us, against 2 kT/C", smoothed, 2 * ktc, CDS_TOLERANCE)

    tally.near("switch: cds_white_variance from plateau and pole against the CDS integral",
               noise.cds_white_variance(s0, tau), smoothed, CDS_TOLERANCE)
    tally.check("cds_white_variance is twice white_sample_variance",
                noise.cds_white_variance(s0, tau) == 2 * noise.white_sample_variance(s0, tau),
                f"{noise.cds_white_variance(s0, tau):.6g} and {noise.white_sample_variance(s0, tau):.6g}")


def monte_carlo(tally, ktc):
    generator = np.random.default_rng(1)
    first, second = generator.normal(0.0, math.sqrt(ktc), (2, SAMPLES))
    ratio = np.var(second - first) / np.var(first)

    # both variance estimates share the first sample, which leaves a relative spread of sqrt(2/n)
    bound = 4 * 2.0 * math.sqrt(2.0 / SAMPLES)
    tally.check(f"Monte Carlo, {SAMPLES} pairs: var(second - first) / var(first)", abs(ratio - 2.0) <= bound,
                f"{ratio:.5f} against 2 within {bound:.5f} (4 sigma)")


def main():
    tally = Tally("switch_ktc")
    values, freq, psd = simulate("resistor")
    single_sample(tally, "resistor", values, freq, psd)

    values, freq, psd = simulate("switch")
    ktc, single = single_sample(tally, "switch", values, freq, psd)
    correlated_double(tally, ktc, single, values, freq, psd)
    monte_carlo(tally, ktc)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

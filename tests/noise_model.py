#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np
from scipy import integrate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402
from tally import Tally  # noqa: E402

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
TEMP_K = 300.0


def first_order(tally):
    s0, f_pole = 1.657e-17, 1e8
    tau = noise.pole_time_constant(f_pole)
    numeric, _ = integrate.quad(lambda x: 1 / (1 + x ** 2), 0, np.inf)
    tally.near("white_sample_variance against the numeric integral", noise.white_sample_variance(s0, tau),
               s0 * f_pole * numeric, 1e-6)

    resistance, capacitance = 1e3, 1e-12
    tally.near("white_sample_variance of 4kTR with tau = RC is kT/C",
               noise.white_sample_variance(4 * BOLTZMANN * TEMP_K * resistance, resistance * capacitance),
               BOLTZMANN * TEMP_K / capacitance, 1e-9)
    tally.near("ktc_variance at 300 K and 1 pF", noise.ktc_variance(TEMP_K, 1e-12), 4.141947e-9, 1e-6)
    tally.near("kelvin of 27 C", noise.kelvin(27), 300.15, 1e-12)


def weights(tally):
    t_cds = 1e-6
    for fraction, expected in ((1 / 6, 1.0), (1 / 4, 2.0), (1 / 2, 4.0), (1, 0.0), (3 / 2, 4.0)):
        tally.near(f"cds_weight at f = {fraction:.4g}/T", float(noise.cds_weight(fraction / t_cds, t_cds)),
                   expected, 1e-9)
    tally.near("smoothed_cds_weight above 1/T", float(noise.smoothed_cds_weight(1.25 / t_cds, t_cds)), 2.0, 1e-9)
    tally.near("smoothed_cds_weight at 0.1/T", float(noise.smoothed_cds_weight(0.1 / t_cds, t_cds)),
               4 * math.sin(0.1 * math.pi) ** 2, 1e-9)


def direct_cds_flicker(b, ef, f_pole, t_cds, f_low):
    """trapezoids, linear above 1/T at 40 points a ripple, and the tail beyond 1000 fp at the mean weight"""
    def shaped(f):
        return b / f ** ef / (1 + (f / f_pole) ** 2) * 4 * np.sin(np.pi * f * t_cds) ** 2

    low = np.geomspace(f_low, 1 / t_cds, 20001)
    high = np.arange(1 / t_cds, 1000 * f_pole, 1 / (40 * t_cds))
    top = high[-1]
    tail = 2 * b * f_pole ** 2 * top ** -(ef + 1) / (ef + 1)
    return integrate.trapezoid(shaped(low), low) + integrate.trapezoid(shaped(high), high) + tail


def flicker(tally):
    b, f_pole, t_cds, f_low = 1e-12, 1e6, 1e-5, 1.0
    for ef in (1.0, 1.3):
        tally.near(f"cds_flicker_variance against a direct integral, ef = {ef:g}",
                   noise.cds_flicker_variance(b, ef, f_pole, t_cds, f_low),
                   direct_cds_flicker(b, ef, f_pole, t_cds, f_low), 5e-3)
    tally.near("cds_flicker_variance of b = 0", noise.cds_flicker_variance(0.0, 1.0, f_pole, t_cds, f_low), 0.0, 0)

    tally.near("band_flicker_variance against (b/2) ln(1 + (fp/f_low)^2) at ef = 1",
               noise.band_flicker_variance(b, 1.0, f_pole, f_low), b / 2 * math.log(1 + (f_pole / f_low) ** 2), 1e-4)
    freq = np.geomspace(f_low, 1e4 * f_pole, 200001)
    direct = integrate.trapezoid(b / freq ** 1.3 / (1 + (freq / f_pole) ** 2), freq)
    tally.near("band_flicker_variance against a direct integral, ef = 1.3",
               noise.band_flicker_variance(b, 1.3, f_pole, f_low), direct, 1e-3)


def spectra(tally):
    b = 2e-13
    freq = np.geomspace(1.0, 1e6, 61)
    tally.near("spectrum_variance of b/f over six decades", noise.spectrum_variance(freq, b / freq, 1.0),
               b * math.log(1e6), 1e-12)
    tally.near("spectrum_variance with weight 2 everywhere",
               noise.spectrum_variance(freq, b / freq, np.full(freq.shape, 2.0)), 2 * b * math.log(1e6), 1e-12)

    s0, f_pole = 2e-17, 2.2e8
    freq = np.geomspace(1e3, 1e12, 901)
    psd = s0 / (1 + (freq / f_pole) ** 2)
    tally.near("spectrum_variance of a first-order spectrum", noise.spectrum_variance(freq, psd, 1.0),
               s0 * f_pole * (math.atan(1e12 / f_pole) - math.atan(1e3 / f_pole)), 1e-3)

    # ten points a decade, the pole between two of them
    freq = np.geomspace(1e3, 1e12, 91)
    psd = s0 / (1 + (freq / f_pole) ** 2)
    plateau = noise.plateau(freq, psd, 1e3, 1e6)
    tally.near("plateau of a first-order spectrum", plateau, s0, 1e-3)
    tally.near("half_power_frequency of a first-order spectrum",
               noise.half_power_frequency(freq, psd, plateau, 1e3), f_pole, 1e-2)
    bump = psd + 2 * s0 * np.exp(-np.log(freq / (30 * f_pole)) ** 2 / 0.1)
    tally.near("half_power_frequency takes the first fall ahead of a later peak",
               noise.half_power_frequency(freq, bump, plateau, 1e3), f_pole, 1e-2)
    tally.refuses("half_power_frequency of a flat spectrum",
                  lambda: noise.half_power_frequency(freq, np.full(freq.shape, s0), s0, 1e3), ("half",))
    tally.refuses("plateau over a band of two points", lambda: noise.plateau(freq, psd, 1e3, 1.2e3), ("three",))


def flicker_fit(tally):
    b, ef = 3e-13, 0.85
    freq = np.geomspace(1.0, 1e5, 51)
    fitted_b, fitted_ef = noise.fit_flicker(freq, b / freq ** ef, 10.0, 1e4)
    tally.near("fit_flicker recovers b", fitted_b, b, 1e-6)
    tally.near("fit_flicker recovers ef", fitted_ef, ef, 1e-6)
    tally.check("fit_flicker of a silent device", noise.fit_flicker(freq, np.zeros(freq.shape), 10.0, 1e4) == (0.0, 1.0),
                f"{noise.fit_flicker(freq, np.zeros(freq.shape), 10.0, 1e4)}")
    broken = b / freq ** ef
    broken[20] = -broken[20]
    tally.refuses("fit_flicker with a negative point", lambda: noise.fit_flicker(freq, broken, 10.0, 1e4),
                  ("not positive",))


def figures(tally):
    tally.near("root_sum_square of 9e-8 and 16e-8", noise.root_sum_square([9e-8, 16e-8]), 5e-4, 1e-12)
    for name, bad in (("a negative", -1e-8), ("a nan", math.nan), ("an infinite", math.inf)):
        tally.refuses(f"root_sum_square with {name} variance", lambda: noise.root_sum_square([9e-8, bad]),
                      ("finite",))

    for capacitance in (0.0, -1e-12):
        tally.refuses(f"ktc_variance of C = {capacitance:g}", lambda: noise.ktc_variance(TEMP_K, capacitance),
                      ("capacitance",))
        tally.refuses(f"conversion_gain of C = {capacitance:g}", lambda: noise.conversion_gain(capacitance, 0.8),
                      ("capacitance",))
    tally.refuses("pole_time_constant of a zero pole", lambda: noise.pole_time_constant(0.0), ("pole",))
    tally.near("conversion_gain of 5 fF at a gain of 0.8", noise.conversion_gain(5e-15, 0.8),
               0.8 * ELECTRON / 5e-15, 1e-12)

    # a follower of gain A takes A C_follower off the node
    for gain, expected in ((0.8, 10.8e-15), (1.0, 10e-15), (0.0, 14e-15)):
        tally.near(f"bootstrapped_capacitance of 10 fF and 4 fF at A = {gain:g}",
                   noise.bootstrapped_capacitance(10e-15, 4e-15, gain), expected, 1e-12)


def bump(freq, centre, width, s0):
    return s0 * np.exp(-((freq - centre) / width) ** 2)


def stored_direct(reference, signal, centre, width, t_cds):
    """the stored integral of two bumps by quadrature, with the exact cos(2 pi f T)"""
    def combined(f):
        s_r, s_s = reference(f), signal(f)
        return s_r + s_s - 2 * math.sqrt(s_r * s_s) * math.cos(2 * math.pi * f * t_cds)
    value, _ = integrate.quad(combined, centre - 8 * width, centre + 8 * width, limit=200)
    return value


def stored(tally):
    # a 540 fF hold and 330 fF of follower gate, in both orders
    tally.near("hold_follow_ratio of 540 fF fixed and 330 fF moving", noise.hold_follow_ratio(540e-15, 330e-15),
               330 / 870, 1e-12)
    tally.near("hold_follow_ratio of 330 fF fixed and 540 fF moving", noise.hold_follow_ratio(330e-15, 540e-15),
               540 / 870, 1e-12)
    tally.near("hold_follow_ratio with no moving part", noise.hold_follow_ratio(540e-15, 0.0), 0.0, 0)
    tally.near("stored_gain at k = 0.4 and A = 0.9", noise.stored_gain(0.4, 0.9), 0.36 / 0.64, 1e-12)
    tally.near("stored_gain at k = 0.5 and A = 1", noise.stored_gain(0.5, 1.0), 1.0, 1e-12)
    tally.near("stored_gain of a hold that does not follow", noise.stored_gain(0.0, 0.96), 0.0, 0)

    t_cds = 0.9e-6
    for fraction, expected in ((0.25, 0.0), (0.5, -1.0), (0.9, math.cos(1.8 * math.pi)), (1.5, 0.0)):
        tally.near(f"stored_cross_weight at f = {fraction:g}/T", float(noise.stored_cross_weight(fraction / t_cds, t_cds)),
                   expected, 1e-9)

    # white through a first-order pole on one side: g^2 S0 fp (atan(f2/fp) - atan(f1/fp)), from either output
    s0, f_pole, g = 2e-17, 3.7e7, 0.6
    freq = np.geomspace(10.0, 1e10, 9001)
    white = s0 / (1 + (freq / f_pole) ** 2)
    silent = np.zeros(freq.shape)
    expected = g ** 2 * s0 * f_pole * (math.atan(1e10 / f_pole) - math.atan(10.0 / f_pole))
    tally.near("stored_variance of white noise at OUTR alone",
               noise.stored_variance(freq, white, silent, g, t_cds, freq[0]), expected, 1e-4)
    tally.near("stored_variance of white noise at OUTS alone",
               noise.stored_variance(freq, silent, white, g, t_cds, freq[0]), expected, 1e-4)

    # a narrow band at 1/(2T) on both outputs in phase is sampled in antiphase, so it stores four times one side
    centre, width = 0.5 / t_cds, 0.01 / t_cds
    freq = np.linspace(0.3 / t_cds, 0.7 / t_cds, 40001)
    one_side = g ** 2 * s0 * width * math.sqrt(math.pi)
    equal = noise.stored_variance(freq, bump(freq, centre, width, s0), bump(freq, centre, width, s0), g, t_cds, freq[0])
    tally.near("stored_variance of equal bumps at 1/(2T) on both outputs", equal,
               g ** 2 * stored_direct(lambda f: bump(f, centre, width, s0), lambda f: bump(f, centre, width, s0),
                                      centre, width, t_cds), 1e-4)
    tally.near("stored_variance of equal bumps at 1/(2T) against four times one side", equal, 4 * one_side, 2e-3)

    # unequal sides, 1 and 4, add as (1 + 2)^2 at 1/(2T), whichever output has which
    expected = g ** 2 * stored_direct(lambda f: bump(f, centre, width, s0), lambda f: bump(f, centre, width, 4 * s0),
                                      centre, width, t_cds)
    for label, reference, signal in (("1 at OUTR and 4 at OUTS", s0, 4 * s0), ("4 at OUTR and 1 at OUTS", 4 * s0, s0)):
        tally.near(f"stored_variance of bumps at 1/(2T), {label}",
                   noise.stored_variance(freq, bump(freq, centre, width, reference), bump(freq, centre, width, signal),
                                         g, t_cds, freq[0]), expected, 1e-4)
    tally.near("stored_variance of bumps of 1 and 4 against nine times one side", expected, 9 * one_side, 2e-3)

    # at 0.1/T the two samples nearly cancel
    centre, width = 0.1 / t_cds, 0.002 / t_cds
    freq = np.linspace(0.05 / t_cds, 0.15 / t_cds, 40001)
    tally.near("stored_variance of equal bumps at 0.1/T",
               noise.stored_variance(freq, bump(freq, centre, width, s0), bump(freq, centre, width, s0), g, t_cds, freq[0]),
               g ** 2 * stored_direct(lambda f: bump(f, centre, width, s0), lambda f: bump(f, centre, width, s0),
                                      centre, width, t_cds), 1e-4)

    # flicker counted from the lower band edge only
    b = 1e-12
    freq = np.geomspace(1.0, 1e7, 7001)
    tally.near("stored_variance of b/f on one side from 1 kHz",
               noise.stored_variance(freq, b / freq, np.zeros(freq.shape), g, t_cds, 1e3), g ** 2 * b * math.log(1e4), 1e-6)

    # garbled inputs
    grid = np.geomspace(10.0, 1e9, 81)
    good = np.full(grid.shape, 1e-17)
    negative, gap = good.copy(), good.copy()
    negative[40] = -1e-17
    gap[40] = math.nan
    for label, call, words in (
            ("hold_follow_ratio of a zero fixed capacitance", lambda: noise.hold_follow_ratio(0.0, 330e-15), ("fixed",)),
            ("hold_follow_ratio of a negative moving capacitance", lambda: noise.hold_follow_ratio(540e-15, -1e-15),
             ("capacitances",)),
            ("hold_follow_ratio of a nan", lambda: noise.hold_follow_ratio(math.nan, 330e-15), ("finite",)),
            ("stored_gain at k = 1", lambda: noise.stored_gain(1.0, 0.9), ("follow",)),
            ("stored_gain at k = -0.1", lambda: noise.stored_gain(-0.1, 0.9), ("follow",)),
            ("stored_gain at k A = 1.08", lambda: noise.stored_gain(0.9, 1.2), ("bounded",)),
            ("stored_gain of a zero gain", lambda: noise.stored_gain(0.4, 0.0), ("gain",)),
            ("stored_variance with a negative point", lambda: noise.stored_variance(grid, negative, good, 0.6, t_cds, 10.0),
             ("reference",)),
            ("stored_variance with a nan point", lambda: noise.stored_variance(grid, good, gap, 0.6, t_cds, 10.0),
             ("signal",)),
            ("stored_variance with spectra of unequal length",
             lambda: noise.stored_variance(grid, good, good[:-1], 0.6, t_cds, 10.0), ("points",)),
            ("stored_variance above the grid", lambda: noise.stored_variance(grid, good, good, 0.6, t_cds, 1e10),
             ("three",)),
            ("stored_variance at T = 0", lambda: noise.stored_variance(grid, good, good, 0.6, 0.0, 10.0), ("spacing",)),
            ("stored_variance of a nan gain", lambda: noise.stored_variance(grid, good, good, math.nan, t_cds, 10.0),
             ("gain",))):
        tally.refuses(label, call, words)


def main():
    tally = Tally("noise_model")
    first_order(tally)
    weights(tally)
    flicker(tally)
    spectra(tally)
    flicker_fit(tally)
    figures(tally)
    stored(tally)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

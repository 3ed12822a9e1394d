"""Readout noise of the CDS column, after Değerli et al., "Analysis and Reduction of Signal
Readout Circuitry Temporal Noise in CMOS Image Sensors for Low-Light Levels", sections III and IV.

ngspice has no periodic noise analysis, so every figure here is an estimate built from
stationary .noise spectra taken at the readout operating point.
"""

import math

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def kelvin(temp_c):
    """T = temp_c + 273.15"""
    return temp_c + 273.15


def ktc_variance(temp_k, capacitance):
    """sigma^2 = k T / C, the noise that a switch leaves on its capacitor when it opens"""
    if capacitance <= 0:
        raise ValueError(f"capacitance must be positive, got {capacitance}")
    return BOLTZMANN * temp_k / capacitance


def pole_time_constant(f_pole):
    """tau = 1 / (2 pi fp)"""
    if f_pole <= 0:
        raise ValueError(f"pole must be positive, got {f_pole}")
    return 1.0 / (2.0 * math.pi * f_pole)


def white_sample_variance(s0, tau):
    """sigma^2 = S0 / (4 tau): white one-sided PSD S0 through a first-order response"""
    return s0 / (4.0 * tau)


def cds_white_variance(s0, tau):
    """sigma^2 = 2 S0 / (4 tau): two samples further apart than tau are uncorrelated, so CDS doubles"""
    return 2.0 * white_sample_variance(s0, tau)


def first_order_power_gain(f, f_pole):
    """|H(f)|^2 = 1 / (1 + (f / fp)^2)"""
    return 1.0 / (1.0 + (np.asarray(f) / f_pole) ** 2)


def cds_weight(f, t_cds):
    """|H_cds(f)|^2 = 4 sin^2(pi f T), T the time between the two sampling instants"""
    return 4.0 * np.sin(math.pi * np.asarray(f) * t_cds) ** 2


def flicker_psd(f, b, ef):
    """S(f) = b / f^ef"""
    return b / np.asarray(f) ** ef


def _log_integral(function, f_start, f_stop):
    """integral of function(f) df from f_start to f_stop, taken on ln f"""
    value, _ = integrate.quad(lambda u: function(math.exp(u)) * math.exp(u),
                              math.log(f_start), math.log(f_stop), limit=400)
    return value


def cds_flicker_variance(b, ef, f_pole, t_cds, f_low):
    """sigma^2 = integral from f_low to infinity of b/f^ef * 4 sin^2(pi f T) / (1 + (f/fp)^2) df"""
    if b == 0:
        return 0.0

    def shaped(f):
        return flicker_psd(f, b, ef) * first_order_power_gain(f, f_pole)

    # below 1/T the weight is smooth; above it 4 sin^2 = 2 - 2 cos(2 pi f T) is left to the Fourier rule
    f_split = 1.0 / t_cds
    low = _log_integral(lambda f: shaped(f) * cds_weight(f, t_cds), f_low, f_split)
    flat = _log_integral(shaped, f_split, f_pole * 1e6)
    oscillating, _ = integrate.quad(shaped, f_split, np.inf, weight="cos", wvar=2.0 * math.pi * t_cds)
    return low + 2.0 * flat - 2.0 * oscillating


def band_flicker_variance(b, ef, f_pole, f_low):
    """sigma^2 = integral from f_low to infinity of b/f^ef / (1 + (f/fp)^2) df; (b/2) ln(1 + (fp/f_low)^2) at ef = 1"""
    if b == 0:
        return 0.0
    return _log_integral(lambda f: flicker_psd(f, b, ef) * first_order_power_gain(f, f_pole),
                         f_low, f_pole * 1e6)


def smoothed_cds_weight(f, t_cds):
    """4 sin^2(pi f T) below 1/T and its mean, 2, above, for spectra sampled too coarsely to follow the ripple"""
    f = np.asarray(f)
    return np.where(f < 1.0 / t_cds, cds_weight(f, t_cds), 2.0)


def spectrum_variance(freq, psd, weight):
    """sigma^2 = integral of w(f) S(f) df over the simulated band, by trapezoids on ln f"""
    freq = np.asarray(freq)
    return float(integrate.trapezoid(np.asarray(weight) * np.asarray(psd) * freq, np.log(freq)))


def hold_follow_ratio(fixed, moving):
    """k = C_moving / (C_fixed + C_moving), the share of its follower's output that a floating hold follows,
    C_moving being the follower's gate capacitance to its output and well"""
    if not (math.isfinite(fixed) and math.isfinite(moving)) or fixed <= 0 or moving < 0:
        raise ValueError(f"hold capacitances must be finite, the fixed one positive: {fixed}, {moving}")
    return moving / (fixed + moving)


def stored_gain(follow, gain):
    """g = A k / (1 - k A), the output noise n(t1) that stays at the output as -g n(t1) once the hold opens

    After the switch opens the hold's charge is conserved, so VR(t) - VR(t1) = k (OUT(t) - OUT(t1)),
    and with OUT = A VR + n the output reads A VR(t1) + n(t) / (1 - k A) - g n(t1).
    """
    if not (math.isfinite(follow) and math.isfinite(gain)) or not 0 <= follow < 1 or gain <= 0:
        raise ValueError(f"follow ratio must lie in [0, 1) and the gain be positive: {follow}, {gain}")
    if follow * gain >= 1:
        raise ValueError(f"k A = {follow * gain:g} leaves the floating hold without a bounded output")
    return gain * follow / (1.0 - follow * gain)


def stored_cross_weight(f, t_cds):
    """cos(2 pi f T) below 1/T and its mean, 0, above, for spectra sampled too coarsely to follow the ripple"""
    f = np.asarray(f)
    return np.where(f < 1.0 / t_cds, np.cos(2.0 * math.pi * f * t_cds), 0.0)


def stored_variance(freq, reference, signal, gain, t_cds, f_low):
    """sigma^2 = g^2 * integral from f_low of [S_r + S_s - 2 sqrt(S_r S_s) cos(2 pi f T)] df

    S_r and S_s are one device's output PSDs at OUTR and OUTS with both holds driven. The difference
    keeps -g n_r(t1) from the reference hold and +g n_s(t1 + T) from the signal hold. The cross term
    takes the two outputs in phase, which is exact for a device that feeds one side and for a
    symmetric device that feeds both.
    """
    freq, reference, signal = (np.asarray(values, dtype=float) for values in (freq, reference, signal))
    if not freq.shape == reference.shape == signal.shape:
        raise ValueError(f"spectra of {reference.shape} and {signal.shape} points on a grid of {freq.shape}")
    if not t_cds > 0 or not math.isfinite(gain):
        raise ValueError(f"sample spacing must be positive and the gain finite: {t_cds}, {gain}")
    for name, psd in (("reference", reference), ("signal", signal)):
        if not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise ValueError(f"{name} PSD must be finite and not negative")
    mask = band(freq, f_low, math.inf)
    f = freq[mask]
    combined = (reference[mask] + signal[mask]
                - 2.0 * np.sqrt(reference[mask] * signal[mask]) * stored_cross_weight(f, t_cds))
    return gain ** 2 * spectrum_variance(f, combined, 1.0)


def bootstrapped_capacitance(fixed, follower, gain):
    """C = C_fixed + (1 - A) C_follower, the follower's gate-source part moving with its source"""
    return fixed + (1.0 - gain) * follower


def conversion_gain(capacitance, gain):
    """CVF = A q / C in volts per electron"""
    if capacitance <= 0:
        raise ValueError(f"capacitance must be positive, got {capacitance}")
    return gain * ELECTRON / capacitance


def root_sum_square(variances):
    """sigma = sqrt(sum of the variances)"""
    variances = list(variances)
    if any(v < 0 or not math.isfinite(v) for v in variances):
        raise ValueError(f"variances must be finite and not negative: {variances}")
    return math.sqrt(sum(variances))


def band(freq, f_start, f_stop):
    """mask of the points with f_start <= f <= f_stop, at least three of them"""
    mask = (freq >= f_start) & (freq <= f_stop)
    if np.count_nonzero(mask) < 3:
        raise ValueError(f"fewer than three points between {f_start:g} and {f_stop:g} Hz")
    return mask


def plateau(freq, psd, f_start, f_stop):
    """S0, the median PSD over the band where the white noise is flat"""
    return float(np.median(psd[band(freq, f_start, f_stop)]))


def half_power_frequency(freq, psd, s0, f_start):
    """fp where the PSD falls to S0/2, interpolated on log f and log S: the first-order pole"""
    above = np.nonzero((freq >= f_start) & (psd < 0.5 * s0))[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError("the spectrum never falls to half of its plateau")
    i = above[0]
    x0, x1 = math.log(freq[i - 1]), math.log(freq[i])
    y0, y1 = math.log(psd[i - 1]), math.log(psd[i])
    target = math.log(0.5 * s0)
    return math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def fit_flicker(freq, psd, f_start, f_stop):
    """(b, ef) of S(f) = b / f^ef by a straight line in log f and log S over the band"""
    mask = band(freq, f_start, f_stop)
    f, s = freq[mask], psd[mask]
    if np.all(s == 0):
        return 0.0, 1.0
    if np.any(s <= 0):
        raise ValueError("flicker PSD is not positive over the fitting band")
    slope, intercept = np.polyfit(np.log(f), np.log(s), 1)
    return float(math.exp(intercept)), float(-slope)

"""Figures of the model: the readout noise integrated through the CDS window, and the CDS gain.

ngspice has no periodic noise analysis, so the noise is an estimate built from stationary .noise
spectra taken at the readout operating point, not a simulation of the sampled circuit.
"""

import math

from model import gain, noise, timing
from model.decks import C_COLUMN
from model.spice import SimulationError

ROW = timing.row_timing()
SAMPLE_SPACING = ROW["sample_spacing"]

# spectra and fits
FIT_START = 1e3
FIT_MARGIN = 30.0
# the CDS weight goes as f^2 at low frequency, so the flicker integral hardly moves with this limit
CDS_FLICKER_LOW = 1.0
READOUT_BAND_LOW = 1.0 / ROW["row_time"]
# flicker fits outside this range of exponents are not read as 1/f noise
FLICKER_EXPONENTS = (0.5, 1.5)

PIXEL_GROUPS = {"xpix": "pixel", "xload": "pixel", "xbias": "bias", "xsh": "switch"}
BUFFER_GROUPS = {"xbuf": "follower", "xtrim": "trim_bias", "xbias": "trim_bias", "xsh": "hold"}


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


def noise_figures(temp_c, reset, pixel, buffer, c_wire, pixel_raw, buffer_raw):
    """({figure: value}, per-device rows) from the reset, pixel and buffer runs"""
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
        "pixel_gain_reset": a1,
        "buffer_gain_reset": a2,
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


def gain_figures(sample, c_coupled):
    """{figure: value} of the CDS gain at the signal sample's operating point"""
    a1 = gain.pixel_gain(sample["sf_gm"], gain.conductance(sample, "sf"), gain.conductance(sample, "sel"),
                         sample["sel_gds"], sample["sink_gds"])

    follower_fixed = abs(sample["fs_cgd"]) + sample["fs_cgdo"]
    follower_moving = abs(sample["fs_cgs"]) + sample["fs_cgso"] + abs(sample["fs_cgb"]) + sample["fs_cgbo"]
    a2 = gain.follower_gain(sample["fs_gm"], sample["fs_gds"], sample["src_gds"])
    c_hold = noise.bootstrapped_capacitance(sample["c_mim"] + follower_fixed, follower_moving, a2)
    a_hold = gain.hold_gain(c_hold, abs(sample["sw_cgs"]) + abs(sample["sw_cgd"]), c_coupled)

    return {
        "gain": gain.cds_gain(a1, a_hold, a2),
        "gain_pixel": a1,
        "gain_hold": a_hold,
        "gain_follower": a2,
        "gain_small_signal": sample["gain_tf"],
        "trim_share_pct": 100 * gain.trim_share(abs(sample["src_id"]), abs(sample["fs_id"])),
        "fd_sample_v": sample["fd"],
        "col_sample_v": sample["col"],
    }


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

# noise groups by the block whose devices make the noise
GROUPS = ("hold", "pixel", "sink", "bias", "follower", "trim")
PIXEL_GROUPS = {"xpix": "pixel", "xload": "sink", "xbias": "bias", "xsh": "hold"}
BUFFER_GROUPS = {"xbuf": "follower", "xtrim": "trim", "xbias": "bias", "xsh": "hold"}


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
    """fp of the devices' summed thermal spectrum, read as a first-order response"""
    thermal = sum(pair[0] for pair in devices.values())
    s0 = noise.plateau(freq, thermal, FIT_START, 10 * FIT_START)
    f_pole = noise.half_power_frequency(freq, thermal, s0, FIT_START)
    s0 = noise.plateau(freq, thermal, FIT_START, f_pole / FIT_MARGIN)
    return noise.half_power_frequency(freq, thermal, s0, FIT_START)


def contributions(freq, devices, sampled, f_pole, gain2=1.0):
    """[(device, thermal, flicker, ef)] at the output, as variances

    sampled: the devices act before the holds, so they are sampled twice and CDS-weighted;
    otherwise they act after the holds, white through the first-order response and flicker
    over the readout band. Flicker that does not fall as 1/f (a path through a coupling
    capacitance, say) is integrated from its simulated spectrum instead of its fit.
    """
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
        rows.append((path, gain2 * thermal, gain2 * flicker, ef if power_law else math.nan))
    return rows


def stored(freq, reference, signal, devices, gain):
    """{device: (thermal, flicker)} that the holds keep of each device's output noise as their switches open,
    from its spectra at OUTR and OUTS with both holds driven; flicker over the readout band"""
    result = {}
    for path in devices:
        if path not in reference or path not in signal:
            raise SimulationError(f"device {path} has no spectrum with the holds driven")
        (thermal_r, flicker_r), (thermal_s, flicker_s) = reference[path], signal[path]
        result[path] = (noise.stored_variance(freq, thermal_r, thermal_s, gain, SAMPLE_SPACING, freq[0]),
                        noise.stored_variance(freq, flicker_r, flicker_s, gain, SAMPLE_SPACING, READOUT_BAND_LOW))
    return result


def required(groups, names, where):
    missing = [name for name in names if name not in groups]
    if missing:
        raise SimulationError(f"no {' or '.join(missing)} devices in the {where} spectra")


def same_grid(spectra):
    freq = spectra[0]["frequency"]
    for raw in spectra[1:]:
        if raw["frequency"].shape != freq.shape or not (raw["frequency"] == freq).all():
            raise SimulationError("the output spectra lie on different frequency grids")
    return freq


def total(rows, column):
    return sum(row[column] for row in rows)


def noise_figures(temp_c, reset, pixel, buffer, c_wire, spectra):
    """({figure: value}, per-device rows) from the reset, pixel and buffer runs and the spectra
    {"pixel", "buffer", "driven_outr", "driven_outs"}"""
    a1, a1s, a2 = pixel["a1"], pixel["a1s"], buffer["a2"]
    gain2 = a2 ** 2

    # hold capacitance
    follower_fixed = abs(buffer["fr_cgd"]) + buffer["fr_cgdo"]
    follower_moving = abs(buffer["fr_cgs"]) + buffer["fr_cgso"] + abs(buffer["fr_cgb"]) + buffer["fr_cgbo"]
    hold_fixed = buffer["c_mim"] + c_wire + follower_fixed
    c_hold = noise.bootstrapped_capacitance(hold_fixed, follower_moving, a2)
    follow = noise.hold_follow_ratio(hold_fixed, follower_moving)
    stored_gain = noise.stored_gain(follow, a2)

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
    # The closed switch's own spectrum at VR is its kT/C, which the hold share takes from its equation.
    freq = spectra["pixel"]["frequency"]
    groups = grouped(device_spectra(spectra["pixel"]), PIXEL_GROUPS)
    required(groups, ("pixel", "sink"), "column")
    column_pole = group_pole(freq, {**groups["pixel"], **groups["sink"]})
    rows = [(group, "column", *row, column_pole, 0.0) for group in ("pixel", "sink", "bias")
            for row in contributions(freq, groups.get(group, {}), True, column_pole, gain2)]

    # after the holds, at the readout instant and as the holds keep it
    freq = same_grid([spectra[name] for name in ("buffer", "driven_outr", "driven_outs")])
    groups = grouped(device_spectra(spectra["buffer"]), BUFFER_GROUPS)
    reference, signal = device_spectra(spectra["driven_outr"]), device_spectra(spectra["driven_outs"])
    required(groups, ("follower",), "output")
    buffer_pole = group_pole(freq, groups["follower"])
    for group in ("follower", "trim", "bias", "hold"):
        devices = groups.get(group, {})
        kept = stored(freq, reference, signal, devices, stored_gain)
        for path, thermal, flicker, ef in contributions(freq, devices, False, buffer_pole):
            extra = kept[path]
            rows.append((group, "output", path, thermal + extra[0], flicker + extra[1], ef, buffer_pole,
                         sum(extra)))

    shares = {group: [total((row for row in rows if row[0] == group), column) for column in (3, 4)]
              for group in GROUPS}
    shares["hold"][0] += 2 * noise.ktc_variance(noise.kelvin(temp_c), c_hold) * gain2
    thermal = [share[0] for share in shares.values()]
    sigma = noise.root_sum_square(thermal + [share[1] for share in shares.values()])
    cvf = noise.conversion_gain(c_fd, a1 * a2)

    result = {"readout_noise_uv": 1e6 * sigma, "readout_noise_thermal_uv": 1e6 * noise.root_sum_square(thermal)}
    for group, (thermal_share, flicker_share) in shares.items():
        result[f"noise_{group}_thermal_uv"] = 1e6 * math.sqrt(thermal_share)
        result[f"noise_{group}_flicker_uv"] = 1e6 * math.sqrt(flicker_share)
    result.update({
        "noise_stored_uv": 1e6 * math.sqrt(total(rows, 7)),
        "fd_reset_v": reset["fd"],
        "col_reset_v": reset["col"],
        "vbp_held_v": reset["vbp"],
        "fd_leakage_pa": 1e12 * abs(pixel["leak_fd"]),
        "pixel_gain_reset": a1,
        "buffer_gain_reset": a2,
        "column_pole_mhz": 1e-6 * column_pole,
        "column_pole_op_mhz": 1e-6 * column_pole_op,
        "buffer_pole_mhz": 1e-6 * buffer_pole,
        "c_hold_ff": 1e15 * c_hold,
        "hold_follow": follow,
        "hold_stored_gain": stored_gain,
        "c_fd_ff": 1e15 * c_fd,
        "conversion_uv_per_e": 1e6 * cvf,
        "input_noise_e": sigma / cvf,
    })
    return result, rows


def write_contributions(path, rows):
    """every device's share at the CDS output, largest first; stored_uv is the part that the holds keep"""
    lines = ["share,stage,device,thermal_uv,flicker_uv,stored_uv,flicker_exponent,pole_mhz"]
    for share, stage, device, thermal, flicker, ef, f_pole, kept in sorted(rows, key=lambda row: -(row[3] + row[4])):
        lines.append(f"{share},{stage},{device},{1e6 * math.sqrt(thermal):.4g},{1e6 * math.sqrt(flicker):.4g},"
                     f"{1e6 * math.sqrt(kept):.4g},{ef:.3g},{1e-6 * f_pole:.4g}")
    path.write_text("\n".join(lines) + "\n")


def gain_figures(sample, c_coupled, c_wire):
    """{figure: value} of the CDS gain at the signal sample's operating point"""
    sink = gain.held_gate_load(sample["sink_gm"], sample["sink_gds"], sample["vbn_follow"])
    a1 = gain.pixel_gain(sample["sf_gm"], gain.conductance(sample, "sf"), gain.conductance(sample, "sel"),
                         sample["sel_gds"], sink)

    follower_fixed = abs(sample["fs_cgd"]) + sample["fs_cgdo"]
    follower_moving = abs(sample["fs_cgs"]) + sample["fs_cgso"] + abs(sample["fs_cgb"]) + sample["fs_cgbo"]
    hold_fixed = sample["c_mim"] + c_wire + follower_fixed
    a2 = gain.follower_gain(sample["fs_gm"], sample["fs_gds"], sample["src_gds"])
    c_hold = noise.bootstrapped_capacitance(hold_fixed, follower_moving, a2)
    a_hold = gain.hold_gain(c_hold, abs(sample["sw_cgs"]) + abs(sample["sw_cgd"]), c_coupled)
    stored_gain = noise.stored_gain(noise.hold_follow_ratio(hold_fixed, follower_moving), a2)
    a_source = gain.held_source_gain(sample["outr_follow"], stored_gain)

    return {
        "gain": gain.cds_gain(a1, a_hold, a2, a_source),
        "gain_pixel": a1,
        "gain_hold": a_hold,
        "gain_follower": a2,
        "gain_source": a_source,
        "gain_small_signal": sample["gain_ac"],
        "vbn_follow": sample["vbn_follow"],
        "outr_follow": sample["outr_follow"],
        "trim_share_pct": 100 * gain.trim_share(abs(sample["src_id"]), abs(sample["fs_id"])),
        "fd_sample_v": sample["fd"],
        "col_sample_v": sample["col"],
    }

"""CDS gain of the column from small-signal parameters: the pixel follower into the column line, the
signal hold sampling the column, and the PMOS follower onto its output."""


def conductance(values, prefix):
    """gm + gmbs + gds of a device whose source carries the signal and whose gate is held"""
    return values[f"{prefix}_gm"] + values[f"{prefix}_gmbs"] + values[f"{prefix}_gds"]


def pixel_gain(gm, g_source, g_select, gds_select, g_load):
    """A1 = v(col) / v(fd)

    The follower drives the column through the row select switch, and the sink loads it:
    i = gm v_fd - G_sf v_sfs, i = gds_sel v_sfs - G_sel v_col and i = g_load v_col, so
    A1 = gm / (g_load + G_sf (g_load + G_sel) / gds_sel), with G = gm + gmbs + gds of each device.
    """
    if gds_select <= 0:
        raise ValueError(f"row select conductance must be positive, got {gds_select}")
    return gm / (g_load + g_source * (g_load + g_select) / gds_select)


def held_gate_load(gm, gds, follow):
    """g_load = gds + a gm, the column sink with its gate moving by a times COL

    While SHS is closed the held VBP follows OUTS, so COL, and moves VBN through its PMOS feed, against the
    column (a < 0). The sink then draws i = gds v_col + gm a v_col. The sample deck reads a = v(vbn) / v(col)
    from .ac at 10 kHz with VBP floating, which counts the sink's own gate-drain capacitance onto VBN too.
    """
    if not -1 < follow < 1:
        raise ValueError(f"the gate line's follow ratio must lie in (-1, 1), got {follow}")
    return gds + gm * follow


def hold_gain(c_hold, c_channel, c_coupled):
    """A_h = v(hold) / v(col) once the hold switch has opened

    Half of the switch's channel charge goes onto the hold as it opens, and that charge falls as the
    column rises, so the held level gains C_ch / (2 C_h). Capacitance from the other hold and the
    column, which both move with the signal, shares its charge with the reference hold, so the
    difference loses C_c / C_h.
    """
    if c_hold <= 0:
        raise ValueError(f"hold capacitance must be positive, got {c_hold}")
    return (1.0 + c_channel / (2.0 * c_hold)) * (1.0 - c_coupled / c_hold)


def follower_gain(gm, gds, g_source):
    """A2 = v(out) / v(hold) of a PMOS follower with its well on its source, so without body effect:
    A2 = gm / (gm + gds + g_source), the source and the trim units that share the node loading it"""
    return gm / (gm + gds + g_source)


def trim_share(i_source, i_follower):
    """I_trim / I_f, the trim DAC's sink current on the node as a share of the follower's current;
    the source fingers' current splits between the two, I_src = I_f + I_trim"""
    if i_follower <= 0:
        raise ValueError(f"the follower current must be positive, got {i_follower}")
    return (i_source - i_follower) / i_follower


def held_source_gain(follow, stored):
    """A_s = (1 - (1 + g) r) / (1 - r), what the held VBP leaves of the follower pair's differential gain

    The held VBP follows OUTS through the sources' gate-drain capacitance, so the signal moves both sources,
    and OUTR by r = v(outr) / v(outs) with both holds driven (r < 0). Until SHS opens OUTS, its gate driven,
    settles at A2 v(vs) / (1 - r), while OUTR on the floating reference hold takes 1 + g times its share,
    g = k A2 / (1 - k A2) as for the noise that the hold keeps. The sample deck reads r from .ac at 10 kHz.
    """
    if not -1 < follow < 1 or stored < 0:
        raise ValueError(f"the output follow must lie in (-1, 1) and the stored gain be positive: {follow}, {stored}")
    return (1.0 - (1.0 + stored) * follow) / (1.0 - follow)


def cds_gain(a1, a_hold, a2, a_source=1.0):
    """G = A1 A_h A2 A_s, from FD to the CDS output"""
    return a1 * a_hold * a2 * a_source


def deviation_pct(model, transistors):
    """100 (G_model - G_transistors) / G_transistors"""
    if transistors == 0:
        raise ValueError("the transistor gain is zero")
    return 100.0 * (model - transistors) / transistors

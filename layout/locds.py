#!/usr/bin/env python3
import os
import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "prbnd": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# contact columns on source and drain strips, and the gap that keeps their met1 apart from a gate's
SD = 0.4
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, datatype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    columns = max(1, int((x1 - x0 + space) // (size + space) + 1e-9))
    rows = max(1, int((y1 - y0 + space) // (size + space) + 1e-9))
    left = snap((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
    bottom = snap((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * (size + space))
            y = snap(bottom + row * (size + space))
            rect(cell, layer, x, y, x + size, y + size)


# straight wires and vias

def wire(cell, layer, x0, y0, x1, y1, width):
    if abs(y1 - y0) < 1e-9:
        rect(cell, layer, min(x0, x1), y0 - width / 2, max(x0, x1), y0 + width / 2)
    else:
        rect(cell, layer, x0 - width / 2, min(y0, y1), x0 + width / 2, max(y0, y1))


def via1(cell, x, y):
    x, y = snap(x), snap(y)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    x, y = snap(x), snap(y)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect(cell, "met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def via3(cell, x, y):
    x, y = snap(x), snap(y)
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(cell, x, y, top):
    via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)
    if top >= 4:
        via3(cell, x, y)


def track(cell, net, y, xs, layer="met2", width=0.32):
    wire(cell, layer, min(xs) - 0.16, y, max(xs) + 0.16, y, width)
    for x in xs:
        via1(cell, x, y)


def strap(cell, x, y0, y1, width=0.23):
    wire(cell, "met1", x, y0, x, y1, width)


# devices

def contact_strip(cell, x, y0, y1, met1=True):
    cuts(cell, "licon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.17, 0.17)
    rect(cell, "li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    if met1:
        cuts(cell, "mcon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.17, 0.19)
        rect(cell, "met1", x - 0.115, y0 - 0.02, x + 0.115, y1 + 0.02)


class Mos:

    def __init__(self, cell, x, y, w, l, fingers, kind, lvt=False, sd=SD):
        self.y0, self.y1 = y, y + w
        self.l = l
        self.sd = [snap(x + sd / 2 + i * (l + sd)) for i in range(fingers + 1)]
        self.gate = [snap(x + sd + i * (l + sd) + l / 2) for i in range(fingers)]
        self.x0, self.x1 = x, snap(x + fingers * (l + sd) + sd)
        rect(cell, "diff", self.x0, y, self.x1, y + w)
        implant = "nsdm" if kind == "n" else "psdm"
        rect(cell, implant, self.x0 - 0.125, y - 0.125, self.x1 + 0.125, y + w + 0.125)
        for g in self.gate:
            rect(cell, "poly", g - l / 2, y - 0.13, g + l / 2, y + w + 0.13)
        for s in self.sd:
            contact_strip(cell, s, y, y + w)
        if lvt:
            rect(cell, "lvtn", self.x0 - 0.18, y - 0.18, self.x1 + 0.18, y + w + 0.18)

    def gates(self, cell, which, side, met1_to=None):
        # side -1 puts the contacted bar below the diffusion, +1 above
        xs = [self.gate[i] for i in which]
        edge = self.y0 if side < 0 else self.y1
        centre = snap(edge + side * 0.47)
        half = max(self.l / 2, 0.135)
        for x in xs:
            rect(cell, "poly", x - self.l / 2, edge, x + self.l / 2, centre)
        rect(cell, "poly", xs[0] - half, centre - 0.165, xs[-1] + half, centre + 0.165)
        rect(cell, "npc", xs[0] - half - 0.1, centre - 0.265, xs[-1] + half + 0.1, centre + 0.265)
        rect(cell, "li", xs[0] - 0.085, centre - 0.085, xs[-1] + 0.085, centre + 0.085)
        for x in xs:
            rect(cell, "licon", x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
            rect(cell, "li", x - 0.085, centre - 0.165, x + 0.085, centre + 0.165)
            rect(cell, "mcon", x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
            rect(cell, "met1", x - 0.115, centre - 0.195, x + 0.115, centre + 0.195)
            if met1_to is not None:
                strap(cell, x, centre, met1_to)
        return centre


def tap_bar(cell, x0, x1, y, kind, mcon_xs):
    rect(cell, "tap", x0, y, x1, y + 0.41)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    cuts(cell, "licon", x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29, 0.17, 0.17)
    rect(cell, "li", x0 + 0.04, y + 0.04, x1 - 0.04, y + 0.37)
    for x in mcon_xs:
        rect(cell, "mcon", x - 0.085, y + 0.12, x + 0.085, y + 0.29)
        rect(cell, "met1", x - 0.115, y + 0.06, x + 0.115, y + 0.35)


# sample and hold

UNIT = 7.825
CAP_GAP = 2.0


def sample_hold():
    cell = gdstk.Cell("sample_hold")
    pitch = UNIT + CAP_GAP
    # 2x4 common-centroid core in a ring of dummies: r holds VR, s holds VS, d is a dummy
    pattern = ["dddddd", "drssrd", "dsrrsd", "dddddd"]
    rows, columns = len(pattern), len(pattern[0])
    width, height = columns * pitch - CAP_GAP, rows * pitch - CAP_GAP
    margin = 1.5
    switch_y = -6.0
    col_y = switch_y - 2.2
    left, right = -3.0, width + 3.0

    # VSS plate, carried down over the switches and the COL track. Only mirrored shapes are left
    # unshielded, so COL couples equally to VR and VS when the flush pulls it down inside the valid window.
    rect(cell, "met3", -margin, col_y - 0.6, width + margin, height + margin)
    rect(cell, "met3", left - 1.4, col_y - 0.6, right + 1.4, switch_y + 1.25)

    # each unit's plate reaches the nearest gap, where VR lanes run up and VS lanes down,
    # so no lane passes over a unit of the other hold
    top_y, bottom_y = height + margin + 1.0, -margin - 1.0
    lanes = {"r": {}, "s": {}}
    for row, line in enumerate(pattern):
        for column, kind in enumerate(line):
            x0, y0 = column * pitch, row * pitch
            xc, yc = snap(x0 + UNIT / 2), snap(y0 + UNIT / 2)
            rect(cell, "capm", x0, y0, x0 + UNIT, y0 + UNIT)
            if kind == "d":
                cuts(cell, "via3", xc - 0.4, yc - 0.4, xc + 0.4, yc + 0.4, 0.2, 0.2)
                if row in (0, rows - 1):
                    edge = -margin / 2 if row == 0 else height + margin / 2
                    wire(cell, "met4", xc, min(yc, edge) - 0.5, xc, max(yc, edge) + 0.5, 1.0)
                    via3(cell, xc, edge)
                else:
                    edge = -margin / 2 if column == 0 else width + margin / 2
                    wire(cell, "met4", min(xc, edge) - 0.5, yc, max(xc, edge) + 0.5, yc, 1.0)
                    via3(cell, edge, yc)
                continue
            neighbours = line[column - 1], line[column + 1]
            if neighbours[0] == kind:
                side = -1
            elif neighbours[1] == kind:
                side = 1
            elif kind == "r":
                side = -1 if column == 1 else 1
            else:
                side = 1 if column == 1 else -1
            gap = snap(x0 - CAP_GAP / 2) if side < 0 else snap(x0 + UNIT + CAP_GAP / 2)
            cuts(cell, "via3", xc - 2.5, yc - 0.3, xc + 2.5, yc + 0.3, 0.2, 0.2)
            wire(cell, "met4", min(xc - 2.7, gap - 0.5), yc, max(xc + 2.7, gap + 0.5), yc, 1.0)
            lanes[kind].setdefault(gap, []).append(yc)
    for gap, ys in lanes["r"].items():
        wire(cell, "met4", gap, min(ys) - 0.5, gap, top_y + 0.5, 1.0)
    for gap, ys in lanes["s"].items():
        wire(cell, "met4", gap, bottom_y - 0.5, gap, max(ys) + 0.5, 1.0)

    # collectors: VR along the top and down the left side, VS along the bottom to the right side
    wire(cell, "met4", left - 0.5, top_y, max(lanes["r"]) + 0.5, top_y, 1.0)
    wire(cell, "met4", min(lanes["s"]) - 0.5, bottom_y, right + 0.5, bottom_y, 1.0)
    wire(cell, "met4", left, -4.5, left, top_y + 0.5, 1.0)
    wire(cell, "met4", right, -4.5, right, bottom_y + 0.5, 1.0)
    label(cell, "met4", "VR", left, top_y)
    label(cell, "met4", "VS", right, bottom_y)
    label(cell, "met3", "VSS", width / 2, -0.5)

    # hold switches below the array, mirror images about the centre, drains climbing to met4
    col_xs = []
    for net, gate_net, x, top_x in (("VR", "SHR", left - 1.2, left), ("VS", "SHS", right - 0.75, right)):
        device = Mos(cell, x, switch_y, 1.0, 0.15, 1, "n", sd=0.9)
        source, drain = device.sd if net == "VR" else device.sd[::-1]
        strap(cell, source, switch_y, col_y)
        col_xs.append(source)
        gate_y = device.gates(cell, [0], -1)
        label(cell, "met1", gate_net, device.gate[0], gate_y)
        strap(cell, drain, switch_y + 1.0, switch_y + 2.0)
        wire(cell, "met2", drain, switch_y + 2.0, top_x, switch_y + 2.0, 0.32)
        via1(cell, drain, switch_y + 2.0)
        via2(cell, top_x, switch_y + 2.0)
        via3(cell, top_x, switch_y + 2.0)
        rect(cell, "met3", top_x - 0.3, switch_y + 1.7, top_x + 0.3, switch_y + 2.3)
    track(cell, "COL", col_y, col_xs)
    label(cell, "met2", "COL", col_xs[0], col_y)

    # substrate tie under the array, to the VSS plate
    tie_y = switch_y + 0.2
    tap_x0, tap_x1 = 1.0, width - 1.0
    count = int((tap_x1 - tap_x0 - 1.0) / 2.0) + 1
    xs = [snap(width / 2 + (i - (count - 1) / 2) * 2.0) for i in range(count)]
    tap_bar(cell, tap_x0, tap_x1, tie_y, "p", xs)
    for x in xs:
        strap(cell, x, tie_y + 0.2, -0.5)
        stack(cell, x, -0.5, 3)
    return cell


# buffer pair

def buffer_pair():
    cell = gdstk.Cell("buffer_pair")
    tracks_low = {"VR": -3.1, "VS": -4.5}
    shields, pd_y = (-2.4, -3.8), -5.2
    width = 18.75
    tap_y = width + 0.5
    tracks_mid = {"VSS": tap_y + 1.35, "OUTR": tap_y + 2.05, "OUTS": tap_y + 2.75, "PDB": tap_y + 3.45}
    vias = {net: [] for net in list(tracks_low) + list(tracks_mid) + ["VDD", "VBP", "PD"]}

    # followers: four-finger islands in ABBAABBA order, each in its own n-well tied to its source
    pitch = 6.0
    for index, side in enumerate("RSSRRSSR"):
        x = index * pitch
        device = Mos(cell, x, 0.0, width, 0.5, 4, "p", lvt=True)
        source = "OUT" + side
        gate_track = tracks_low["V" + side]
        # one strap for the island, so each VS strap crosses the VR track once
        bar = device.gates(cell, range(4), -1)
        strap(cell, device.gate[1], bar, gate_track)
        vias["V" + side].append(device.gate[1])
        for number, strip in enumerate(device.sd):
            net = source if number % 2 == 0 else "VSS"
            strap(cell, strip, width, tracks_mid[net])
            vias[net].append(strip)
        tap_bar(cell, device.x0, device.x1, tap_y, "n", device.sd[::2])
        # a second tap under the gate bar keeps every p-diffusion within 15 um of one
        tap_bar(cell, device.x0, device.x1, -1.45, "n", [])
        rect(cell, "nwell", device.x0 - 0.3, -1.75, device.x1 + 0.3, tap_y + 0.71)

    # output clamps, sharing a source on VSS, with their substrate tie
    x = 8 * pitch
    clamp = Mos(cell, x, 0.0, 0.42, 0.15, 2, "n")
    clamp.gates(cell, [0, 1], -1, met1_to=pd_y)
    vias["PD"] += clamp.gate
    for strip, net in zip(clamp.sd, ("OUTR", "VSS", "OUTS")):
        strap(cell, strip, 0.42, tracks_mid[net])
        vias[net].append(strip)
    tap_bar(cell, clamp.x0, clamp.x1, 1.0, "p", [clamp.sd[1]])

    # current sources, AABBBBAA in one n-well on VDD, and the VBP pull-up beside them
    base = tracks_mid["PDB"] + 0.9
    high = 10.0
    x = 4 * pitch - 0.3 - (8 * 2.4 + 0.4) / 2
    source_row = Mos(cell, x, base, high, 2.0, 8, "p")
    bar = source_row.gates(cell, range(8), 1)
    tapped = base + high + 1.0
    tracks_top = {"VDD": tapped + 1.1, "VBP": tapped + 1.8}
    for x_gate in source_row.gate:
        strap(cell, x_gate, bar, tracks_top["VBP"])
    vias["VBP"] += source_row.gate
    drains = "R S S R".split()
    for number, strip in enumerate(source_row.sd):
        if number % 2 == 0:
            strap(cell, strip, base + high, tracks_top["VDD"])
            vias["VDD"].append(strip)
        else:
            net = "OUT" + drains[number // 2]
            strap(cell, strip, base, tracks_mid[net])
            vias[net].append(strip)
    tap_bar(cell, source_row.x0, source_row.x1, tapped, "n", source_row.sd[::2])
    pullup = Mos(cell, source_row.x1 + 1.5, base, 0.84, 0.5, 1, "p", sd=0.9)
    pullup.gates(cell, [0], -1, met1_to=tracks_mid["PDB"])
    vias["PDB"] += pullup.gate
    strap(cell, pullup.sd[0], base + 0.84, tracks_top["VDD"])
    strap(cell, pullup.sd[1], base + 0.84, tracks_top["VBP"])
    vias["VDD"].append(pullup.sd[0])
    vias["VBP"].append(pullup.sd[1])
    rect(cell, "nwell", source_row.x0 - 0.3, base - 0.3, pullup.x1 + 0.3, tapped + 0.71)

    # tracks
    every = dict(tracks_low, **tracks_mid, **tracks_top)
    left, right = -0.5, 8 * pitch + 3.0
    for net, y in every.items():
        track(cell, net, y, vias[net])
        wire(cell, "met2", left, y, right, y, 0.32)
        label(cell, "met2", net, left + 0.2, y)

    # PD stays at the clamps, and VSS tracks above and below VR keep the holds from the wells and each other
    track(cell, "PD", pd_y, vias["PD"])
    label(cell, "met2", "PD", vias["PD"][0], pd_y)
    shield_x = clamp.x1 + 1.0
    for y in shields:
        wire(cell, "met2", left, y, shield_x + 0.16, y, 0.32)
        via1(cell, shield_x, y)
    strap(cell, shield_x, min(shields), tracks_mid["VSS"])
    via1(cell, shield_x, tracks_mid["VSS"])
    return cell


# trim dac

def unit_order():
    # bit 0 at the centre, the other groups in mirrored pairs, each taking the slot it lags most on
    groups = {"VBT": 11, "D4": 8, "D3": 4, "D2": 2, "D1": 1}
    slots = sum(groups.values())
    used = dict.fromkeys(groups, 0)
    outward = []
    for slot in range(slots):
        name = max(groups, key=lambda g: (slot + 1) * groups[g] / slots - used[g])
        used[name] += 1
        outward.append(name)
    return outward[::-1] + ["D0"] + outward


def trim_dac():
    cell = gdstk.Cell("trim_dac")
    t = {"OUTR": 1.6, "OUTS": 2.3, "VSS": 3.0, "PD": 3.7, "T": 4.4, "TB": 5.1, "stack": 5.8, "VBP": 6.5}
    vias = {net: [] for net in ("OUTR", "OUTS", "VSS", "PD", "VBP", "VDD")}
    band_p = 7.7
    tap_p = band_p + 4.5
    vdd_y = tap_p + 1.1
    columns = {}

    # substrate tie under the n row
    vss_straps = []

    # gate line pull-down and reference leg, sharing the VBT column
    off = Mos(cell, 10.0, 0.0, 0.42, 0.15, 1, "n", sd=0.9)
    off.gates(cell, [0], 1, met1_to=t["PD"])
    vias["PD"].append(off.gate[0])
    reference = Mos(cell, off.sd[0] - 0.2, band_p, 4.0, 2.0, 1, "p")
    reference.gates(cell, [0], -1, met1_to=t["VBP"])
    vias["VBP"].append(reference.gate[0])
    strap(cell, off.sd[0], 0.42, t["stack"])
    strap(cell, reference.sd[0], band_p, t["stack"])
    stack(cell, off.sd[0], t["stack"], 3)
    columns["VBT"] = off.sd[0]
    vss_straps.append(off.sd[1])
    columns["VSS"] = off.sd[1]
    via2(cell, off.sd[1], t["VSS"])
    vdd_straps = [(reference.sd[1], band_p + 4.0)]
    x_start, x_end = 9.5, 0

    # bit slices: inverter above and below, steering pair beside it
    for bit in range(5):
        x = 14.0 + bit * 5.5
        inverter_n = Mos(cell, x, 0.0, 0.42, 0.5, 1, "n")
        inverter_p = Mos(cell, x, band_p, 0.84, 0.5, 1, "p")
        steer = Mos(cell, x + 2.3, 0.0, 0.42, 0.5, 2, "n")
        inverter_n.gates(cell, [0], 1, met1_to=t["T"])
        inverter_p.gates(cell, [0], -1, met1_to=t["T"])
        steer.gates(cell, [0], 1, met1_to=t["T"])
        steer.gates(cell, [1], 1, met1_to=t["TB"])
        rect(cell, "npc", steer.gate[0], 0.625, steer.gate[1], 1.155)
        track(cell, "T%d" % bit, t["T"], [inverter_n.gate[0], steer.gate[0]])
        label(cell, "met2", "T%d" % bit, steer.gate[0], t["T"])
        strap(cell, inverter_n.sd[1], 0.42, t["TB"])
        strap(cell, inverter_p.sd[1], band_p, t["TB"])
        track(cell, "T%dB" % bit, t["TB"], [inverter_n.sd[1], steer.gate[1]])
        vss_straps.append(inverter_n.sd[0])
        vdd_straps.append((inverter_p.sd[0], band_p + 0.84))
        for strip, net in zip(steer.sd, ("OUTR", None, "OUTS")):
            if net:
                strap(cell, strip, 0.42, t[net])
                vias[net].append(strip)
        strap(cell, steer.sd[1], 0.42, t["stack"])
        stack(cell, steer.sd[1], t["stack"], 3)
        columns["D%d" % bit] = steer.sd[1]
        x_end = steer.x1

    for x in vss_straps:
        strap(cell, x, -0.7, t["VSS"])
        vias["VSS"].append(x)
    tap_bar(cell, x_start, x_end + 0.5, -0.9, "p", vss_straps)
    for x, bottom in vdd_straps:
        strap(cell, x, bottom, vdd_y)
        vias["VDD"].append(x)
    tap_bar(cell, x_start, x_end + 0.5, tap_p, "n", [x for x, _ in vdd_straps])
    rect(cell, "nwell", x_start - 0.3, band_p - 0.3, x_end + 0.8, tap_p + 0.71)

    # unit array above: one poly gate on VBT across every row, dummies shorted to VSS at both ends
    order = ["VSS", "VSS"] + unit_order() + ["VSS", "VSS"]
    pitch = 0.69
    base = vdd_y + 1.2
    top = base + (len(order) - 1) * pitch + 0.42
    for row, net in enumerate(order):
        y = base + row * pitch
        unit = Mos(cell, 0.0, y, 0.42, 8.0, 1, "n")
        end = columns[net]
        start = unit.sd[0] if net == "VSS" else unit.sd[1]
        wire(cell, "met1", start - 0.115, y + 0.21, end, y + 0.21, 0.23)
        stack(cell, end, y + 0.21, 3)
    rect(cell, "poly", unit.gate[0] - 4.0, base - 0.13, unit.gate[0] + 4.0, top + 0.13)
    rect(cell, "nsdm", -0.125, base - 0.125, unit.x1 + 0.125, top + 0.125)
    bar = unit.gates(cell, [0], 1)
    wire(cell, "met1", unit.gate[0], bar, columns["VBT"], bar, 0.23)
    stack(cell, columns["VBT"], bar, 3)
    strap(cell, unit.sd[0], base, top)
    rect(cell, "tap", -0.91, base, -0.5, top)
    rect(cell, "psdm", -1.035, base - 0.125, -0.375, top + 0.125)
    contact_strip(cell, -0.705, base, top)
    rect(cell, "met1", -0.82, base, unit.sd[0], base + 0.42)
    for net, x in columns.items():
        low = t["VSS"] if net == "VSS" else t["stack"]
        wire(cell, "met3", x, low - 0.19, x, bar + 0.19 if net == "VBT" else top, 0.38)

    # tracks
    every = dict(t, VDD=vdd_y)
    for net in vias:
        track(cell, net, every[net], vias[net])
        wire(cell, "met2", x_start, every[net], x_end + 0.5, every[net], 0.32)
        label(cell, "met2", net, x_start + 0.2, every[net])
    return cell


# pixel and column load

# the floating diffusion is the 0.42 um strip between the reset and transfer gates, 2.38 um long for 1 um2
FD_LENGTH = 2.38
# VSS shields between the pixel's row line tracks
PIXEL_SHIELDS = (1.05, 2.45, 3.85)


def poly_contact(cell, x, y, half, met1=True):
    rect(cell, "poly", x - half, y - 0.165, x + half, y + 0.165)
    rect(cell, "npc", x - half - 0.1, y - 0.265, x + half + 0.1, y + 0.265)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if met1:
        rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, "met1", x - 0.115, y - 0.195, x + 0.115, y + 0.195)


def port_tracks(cell, width, tracks, vias):
    for net, y in tracks.items():
        track(cell, net, y, vias[net])
        wire(cell, "met2", 0.0, y, width, y, 0.32)
        label(cell, "met2", net, 0.3, y)


def pixel():
    cell = gdstk.Cell("pixel")
    width = 10.0
    # RD and TX are held at their rails through long driver devices, so VSS shields lie between the row lines
    low = {"RD": 0.35, "RST": 1.75, "TX": 3.15, "PHOTO": 4.55}
    shields = PIXEL_SHIELDS
    x, y = 1.0, 5.5
    follower_y = y + 1.1
    select_y0, select_y1 = y - 0.5, y + 3.5
    high = {"COL": select_y1 + 1.1, "SEL": select_y1 + 1.8, "VDD": select_y1 + 2.5, "VSS": select_y1 + 3.2}
    vias = {}

    # reset, floating diffusion and transfer in one strip
    reset = (x + 0.4, x + 0.9)
    transfer = (reset[1] + FD_LENGTH, reset[1] + FD_LENGTH + 0.15)
    photo_x = transfer[1] + 0.145
    rect(cell, "diff", x, y, transfer[1] + 0.29, y + 0.42)
    contact_strip(cell, x + 0.2, y, y + 0.42)
    # the RD strap steps out to the cell's edge, clear of the RST strap beside the reset gate
    wire(cell, "met1", x - 0.415, y + 0.21, x + 0.2, y + 0.21, 0.23)
    strap(cell, x - 0.3, y + 0.21, low["RD"])
    vias["RD"] = [x - 0.3]
    fd_x = snap(reset[1] + FD_LENGTH / 2)
    contact_strip(cell, fd_x, y, y + 0.42, met1=False)
    for net, (left, right) in (("RST", reset), ("TX", transfer)):
        centre = snap((left + right) / 2)
        rect(cell, "poly", left, y - 0.47, right, y + 0.55)
        poly_contact(cell, centre, y - 0.47, max((right - left) / 2, 0.135))
        strap(cell, centre, y - 0.47, low[net])
        vias[net] = [centre]

    # the photodiode node leaves in li, clear of the transfer gate's strap
    contact_strip(cell, photo_x, y, y + 0.42, met1=False)
    photo_strap = snap(transfer[1] + 0.45)
    rect(cell, "li", photo_x - 0.085, y - 0.02, photo_strap + 0.085, y + 0.44)
    rect(cell, "mcon", photo_strap - 0.085, y + 0.125, photo_strap + 0.085, y + 0.295)
    rect(cell, "met1", photo_strap - 0.115, y + 0.065, photo_strap + 0.115, y + 0.355)
    strap(cell, photo_strap, y + 0.21, low["PHOTO"])
    vias["PHOTO"] = [photo_strap]

    # follower over the floating diffusion, its gate reached in li alone
    follower = (fd_x - 0.175, fd_x + 0.175)
    tall_x = snap(transfer[1] + 0.29 + 0.33)
    select = (tall_x + 0.3, tall_x + 0.45)
    rect(cell, "diff", follower[0] - 0.4, follower_y, select[0], follower_y + 1.0)
    rect(cell, "poly", follower[0], follower_y - 0.37, follower[1], follower_y + 1.13)
    poly_contact(cell, fd_x, follower_y - 0.37, 0.175, met1=False)
    rect(cell, "li", fd_x - 0.085, y + 0.21, fd_x + 0.085, follower_y - 0.37)
    vdd_x = follower[0] - 0.2
    contact_strip(cell, vdd_x, follower_y, follower_y + 1.0)
    strap(cell, vdd_x, follower_y + 1.0, high["VDD"])
    vias["VDD"] = [vdd_x]

    # row select beside the reset strip, sharing the follower source
    rect(cell, "diff", tall_x, select_y0, select[1] + 0.9, select_y1)
    select_x = snap((select[0] + select[1]) / 2)
    rect(cell, "poly", select[0], select_y0 - 0.13, select[1], select_y1 + 0.47)
    poly_contact(cell, select_x, select_y1 + 0.47, 0.135)
    strap(cell, select_x, select_y1 + 0.47, high["SEL"])
    vias["SEL"] = [select_x]
    col_x = select[1] + 0.45
    contact_strip(cell, col_x, select_y0, select_y1)
    strap(cell, col_x, select_y1, high["COL"])
    vias["COL"] = [col_x]

    # implants, with lvtn over the reset and follower gates only
    rect(cell, "nsdm", x - 0.125, select_y0 - 0.125, select[1] + 1.025, select_y1 + 0.125)
    rect(cell, "lvtn", x - 0.18, y - 0.18, follower[1] + 0.18, follower_y + 1.18)

    # substrate tie
    tap_x = 8.1
    tap_bar(cell, 7.2, 9.0, 7.1, "p", [tap_x])
    strap(cell, tap_x, shields[0], high["VSS"])
    vias["VSS"] = [tap_x]
    for shield_y in shields:
        track(cell, "VSS", shield_y, [tap_x])
        wire(cell, "met2", 0.0, shield_y, width, shield_y, 0.32)

    port_tracks(cell, width, dict(low, **high), vias)
    return cell


def column_load():
    cell = gdstk.Cell("column_load")
    width = 16.5
    # PD and PDB switch together in opposite directions, so they are not neighbours
    tracks = {"PDB": 0.35, "VBN": 1.05, "PD": 1.75, "VSS": 2.45, "COL": 3.15}
    vias = {net: [] for net in tracks}

    # sink: 4/2 fingers with vertical gates and sources at both ends, the unit and orientation of the
    # bias block's diodes, so that the mirror matches
    sink = Mos(cell, 1.0, 3.6, 4.0, 2.0, 4, "n")
    bar = sink.gates(cell, range(4), 1)
    for number, strip in enumerate(sink.sd):
        net = "VSS" if number % 2 == 0 else "COL"
        strap(cell, strip, sink.y0, tracks[net])
        vias[net].append(strip)

    # clamp with the gate pull-down above it, on one PD gate
    left = sink.x1 + 0.5
    clamp = Mos(cell, left, 4.1, 1.0, 0.15, 1, "n", sd=0.9)
    off = Mos(cell, left, 5.5, 0.42, 0.15, 1, "n", sd=0.9)
    gate_x = clamp.gate[0]
    rect(cell, "poly", gate_x - 0.075, clamp.y1, gate_x + 0.075, off.y0)
    clamp.gates(cell, [0], -1, met1_to=tracks["PD"])
    vias["PD"].append(gate_x)
    strap(cell, off.sd[0], off.y1, bar)

    # the clamp empties the 2 pF column, so its drain reaches COL through a wide strap and two vias
    column = clamp.sd[0]
    rect(cell, "met1", column - 0.48, tracks["COL"], column + 0.115, clamp.y1)
    vias["COL"] += [column - 0.32, column]

    # substrate tie above the pull-down
    tap_bar(cell, off.sd[1] - 0.3, off.x1, off.y1 + 0.5, "p", [off.sd[1]])
    strap(cell, off.sd[1], off.y1 + 0.7, tracks["VSS"])
    vias["VSS"].append(off.sd[1])

    # bias pass gate
    switch = Mos(cell, off.x1 + 0.4, 4.1, 2.0, 0.15, 1, "n", sd=0.9)
    switch.gates(cell, [0], -1, met1_to=tracks["PDB"])
    vias["PDB"].append(switch.gate[0])
    strap(cell, switch.sd[0], switch.y1, bar)
    strap(cell, switch.sd[1], switch.y0, tracks["VBN"])
    vias["VBN"].append(switch.sd[1])
    wire(cell, "met1", sink.gate[-1], bar, switch.sd[0], bar, 0.23)

    # one nsdm over the small devices, because their own would leave gaps under 0.38 um
    rect(cell, "nsdm", sink.x1 - 0.2, clamp.y0 - 0.125, switch.x1 + 0.125, off.y1 + 0.125)

    port_tracks(cell, width, tracks, vias)
    return cell


# line drivers

def gate_contact(cell, x, y, met1=True):
    rect(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if met1:
        rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, "met1", x - 0.115, y - 0.195, x + 0.115, y + 0.195)


def drivers():
    cell = gdstk.Cell("drivers")
    width, pitch, left = 50.2, 6.0, 1.3
    # TX and RD at the two ends, so that their long devices lie in one row under the other slices
    lines = (("TX", "fall"), ("RST", "plain"), ("SEL", "plain"), ("SHR", "plain"), ("SHS", "plain"),
             ("PD", "pair"), ("BH", "pair"), ("RD", "rise"))
    inputs = ["RSTI", "RDI", "TXI", "SELI", "SHRI", "SHSI", "PDI", "BHI", "VDD", "VSS"]
    # TX and RD are held at their rails through long devices, so a neighbour's edge would kick them past the
    # rail: each sits at one end of the band with a VDD shield on its inner side. The complementary pairs
    # are in the middle, so that each of their tracks has two neighbours, and interleaved, because each
    # pair switches together in opposite directions.
    outputs = ["TX", "shield_low", "RST", "PD", "BH", "PDB", "BHB", "SEL", "SHR", "SHS", "shield_high", "RD"]
    tracks = {net: snap(0.4 + 0.7 * i) for i, net in enumerate(inputs)}
    tracks.update({net: snap(17.96 + 0.7 * i) for i, net in enumerate(outputs)})
    vias = {net: [] for net in tracks}

    # rows, bottom to top
    p_tap, lane, contact_row = 7.3, 8.1, 9.05
    first_n, second_n, gap = 9.52, 10.6, 12.1
    second_p, first_p, n_tap = 12.6, 15.66, 16.9
    vss_taps, vdd_lanes, ends = [], [], {}

    # each first-stage p source takes VDD from the lane on its left, so the first slice gets a lane of its own
    strap(cell, left - 0.4, tracks["VDD"], n_tap + 0.35)
    vias["VDD"].append(left - 0.4)
    vdd_lanes.append(left - 0.4)

    for index, (line, kind) in enumerate(lines):
        x = left + index * pitch

        # first inverter, gates contacted on a lane clear of the later stages
        first = [Mos(cell, x, first_n, 0.42, 4.0, 1, "n"), Mos(cell, x, first_p, 0.84, 4.0, 1, "p")]
        gate_x = x + 1.2
        for device in first:
            rect(cell, "poly", gate_x - 0.165, device.y0 - 0.47, gate_x + 0.165, device.y0)
            gate_contact(cell, gate_x, device.y0 - 0.47)
        strap(cell, gate_x, tracks[line + "I"], first_p - 0.47)
        vias[line + "I"].append(gate_x)
        strap(cell, first[0].sd[0], tracks["VSS"], first_n + 0.42)
        vias["VSS"].append(first[0].sd[0])
        vss_taps.append(first[0].sd[0])
        wire(cell, "met1", x - 0.4, first_p + 0.7, first[1].sd[0], first_p + 0.7, 0.28)

        # second stage, n and p on one gate contacted between them
        stages = [x + 3.95]
        if kind == "pair":
            stages.append(x + 1.95)
        for number, stage_x in enumerate(stages):
            if kind == "fall":
                low = Mos(cell, stage_x, gap - 0.92, 0.42, 0.5, 1, "n")
            else:
                low = Mos(cell, stage_x, second_n, 1.0, 0.5, 1, "n")
            high = Mos(cell, stage_x, second_p, 0.42 if kind == "rise" else 2.0, 0.5, 1, "p")
            gate = low.gate[0]
            rect(cell, "poly", gate - 0.25, low.y1, gate + 0.25, high.y0)
            output = line if number == 0 else line + "B"
            strap(cell, low.sd[0], low.y0, tracks[output])
            vias[output].append(low.sd[0])
            lane_x = stage_x + 1.65
            if kind == "fall":
                strap(cell, low.sd[1], lane, low.y1)
                ends["TXD"] = low.sd[1]
            else:
                strap(cell, low.sd[1], tracks["VSS"], low.y1)
                vias["VSS"].append(low.sd[1])
                vss_taps.append(low.sd[1])
            if kind == "rise":
                wire(cell, "met1", high.sd[1], high.y0 + 0.21, lane_x, high.y0 + 0.21, 0.3)
                strap(cell, lane_x, lane, high.y1)
                ends["RDU"] = lane_x
            else:
                wire(cell, "met1", high.sd[1], high.y1 - 0.14, lane_x, high.y1 - 0.14, 0.28)
                strap(cell, lane_x, tracks["VDD"], n_tap + 0.35)
                vias["VDD"].append(lane_x)
                vdd_lanes.append(lane_x)
            if number == 0:
                gate_contact(cell, gate, gap)
                strap(cell, first[0].sd[1], first_n, first_p + 0.84)
                output_x = low.sd[0]
            else:
                # the complement's gate crosses its VDD lane in li
                gate_contact(cell, gate, gap, met1=False)
                rect(cell, "li", gate - 0.165, gap - 0.085, output_x + 0.085, gap + 0.085)
                rect(cell, "mcon", output_x - 0.085, gap - 0.085, output_x + 0.085, gap + 0.085)

    # long pull-down and pull-up, gates on the nearest rail lane
    pull_down = Mos(cell, ends["TXD"] - 0.5, lane, 0.42, 16.0, 1, "n", sd=1.0)
    pull_up = Mos(cell, ends["RDU"] - 13.5, lane, 0.42, 12.0, 1, "p", sd=1.0)
    for device, lanes in ((pull_down, vdd_lanes), (pull_up, vss_taps)):
        tab_x = min(lanes, key=lambda value: abs(value - device.gate[0]))
        rect(cell, "poly", tab_x - 0.165, device.y1, tab_x + 0.165, contact_row)
        gate_contact(cell, tab_x, contact_row)
    far = pull_down.sd[1]
    strap(cell, far, tracks["VSS"], lane + 0.42)
    vias["VSS"].append(far)
    vss_taps.append(far)

    # the pull-up has its own n-well, tied under the PD slice's second VDD lane
    tie_x = pull_up.sd[0] - 1.0
    tap_bar(cell, tie_x - 0.205, tie_x + 0.205, lane + 0.005, "n", [tie_x])
    wire(cell, "met1", tie_x, lane + 0.21, pull_up.sd[0], lane + 0.21, 0.3)
    rect(cell, "nwell", tie_x - 0.385, lane - 0.21, pull_up.x1 + 0.18, lane + 0.63)
    rect(cell, "psdm", pull_up.x0 - 0.125, p_tap + 0.41, pull_up.x1 + 0.125, lane)

    # ties and the n-well of the p rows
    tap_bar(cell, 0.7, width - 0.7, p_tap, "p", vss_taps)
    tap_bar(cell, 0.7, width - 0.7, n_tap, "n", vdd_lanes)
    rect(cell, "nwell", 0.52, gap, width - 0.52, n_tap + 0.59)

    # shields on VDD, strapped up from the n-well tap on every lane
    for shield in ("shield_low", "shield_high"):
        y = tracks.pop(shield)
        for x in vdd_lanes:
            strap(cell, x, n_tap + 0.35, y)
        track(cell, "VDD", y, vdd_lanes)
        wire(cell, "met2", 0.0, y, width, y, 0.32)

    port_tracks(cell, width, tracks, vias)
    return cell


# bias block

def bias():
    cell = gdstk.Cell("bias")
    width = 54.0
    left = 4.4
    gap = 0.8
    pitch = 2.4

    # switching lines at the bottom, VBP alone with VDD at the top
    # VBP floats for most of each row, so no switching line runs beside or across it.
    # the complementary lines apart, because they switch together in opposite directions
    low = ("BH", "PD", "BHB", "PDB", "IBIAS", "VBN", "VSS")
    tracks = {net: 0.16 + 0.7 * index for index, net in enumerate(low)}
    sink_y = tracks["VSS"] + 1.05
    rail_y = sink_y + 4.5
    leg_y = rail_y + 0.9
    vbpb_y, vbpd_y, vbpe_y = leg_y + 5.0, leg_y + 5.5, leg_y + 6.0
    pmos_y = leg_y + 7.0
    tracks.update(VBP=pmos_y + 6.8, VDD=pmos_y + 7.5)
    vias = {net: [] for net in tracks}
    rail_xs = []

    def reach(x, y, net):
        strap(cell, x, y, tracks[net])
        vias[net].append(x)

    # sink diodes XMdn1..4, gate bars below, the first gap under the input diode's
    sinks = []
    for index in range(4):
        device = Mos(cell, left + index * (4 * pitch + 0.4 + gap), sink_y, 4.0, 2.0, 4, "n")
        device.gates(cell, range(4), -1, met1_to=tracks["VBN"])
        vias["VBN"] += device.gate
        for number, strip in enumerate(device.sd):
            if number % 2:
                reach(strip, sink_y, "VBN")
            else:
                reach(strip, sink_y, "VSS")
                strap(cell, strip, sink_y + 4.0, rail_y + 0.2)
                rail_xs.append(strip)
        sinks.append(device)

    # input diode and the two legs on one VBI gate bar above
    # The bench current reaches the diode's drains in met1 and the legs take VBI from the li bar,
    # which carries no current, so the mirror sees no IR drop.
    diode = Mos(cell, left, leg_y, 4.0, 2.0, 4, "n")
    leg = Mos(cell, diode.x1 + gap, leg_y, 4.0, 2.0, 6, "n")
    leg2 = Mos(cell, leg.x1 + gap, leg_y, 4.0, 2.0, 6, "n")
    for device in (diode, leg, leg2):
        vbi_y = device.gates(cell, range(len(device.gate)), 1)
        for strip in device.sd[::2]:
            strap(cell, strip, leg_y, rail_y + 0.2)
            rail_xs.append(strip)
    rect(cell, "li", diode.gate[0], vbi_y - 0.085, leg2.gate[-1], vbi_y + 0.085)
    for strip in diode.sd[1::2]:
        strap(cell, strip, leg_y + 4.0, vbi_y)
    for strip in leg.sd[1::2]:
        strap(cell, strip, leg_y + 4.0, vbpd_y)
    for strip in leg2.sd[1::2]:
        strap(cell, strip, leg_y + 4.0, vbpb_y)

    # substrate tie between the NMOS rows, its met1 split where VBN drops through
    # the tap runs on under the gate lanes on the right, to stay within 15 um of the hold switch
    rail_xs = sorted(set(rail_xs))
    tap_bar(cell, left, width - 0.7, rail_y, "p", rail_xs)
    rect(cell, "met1", diode.sd[0] - 0.115, rail_y + 0.06, diode.sd[-1] + 0.115, rail_y + 0.35)
    rect(cell, "met1", leg.sd[0] - 0.115, rail_y + 0.06, sinks[-1].sd[-1] + 0.115, rail_y + 0.35)

    # bench current switch above the pull-downs XMoffi and XMoffn
    switch = Mos(cell, 0.8, leg_y + 2.0, 2.0, 0.15, 1, "n", sd=0.7)
    switch.gates(cell, [0], -1, met1_to=tracks["PDB"])
    vias["PDB"].append(switch.gate[0])
    reach(switch.sd[0], switch.y0, "IBIAS")
    strap(cell, switch.sd[1], switch.y1, vbi_y)
    wire(cell, "met1", switch.sd[1] - 0.115, vbi_y, diode.sd[3] + 0.115, vbi_y, 0.23)
    off = Mos(cell, switch.sd[1] - 0.35, sink_y + 1.4, 0.42, 0.15, 2, "n", sd=0.7)
    pd_y = off.gates(cell, [0, 1], -1)
    reach(off.gate[0], pd_y, "PD")
    strap(cell, off.sd[0], off.y1, switch.y0)
    reach(off.sd[1], off.y0, "VSS")
    reach(off.sd[2], off.y0, "VBN")
    rect(cell, "nsdm", off.x1, off.y0 - 0.125, left, off.y1 + 0.125)

    # follower sources XMsrc1..4 under VBP
    top = pmos_y + 5.0
    ntap_y = top + 0.9
    vdd_xs = []
    sources = []
    for index in range(4):
        device = Mos(cell, left + index * (2 * pitch + 0.4 + gap), pmos_y, 5.0, 2.0, 2, "p")
        device.gates(cell, [0, 1], 1, met1_to=tracks["VBP"])
        vias["VBP"] += device.gate
        strap(cell, device.sd[1], pmos_y, vbpe_y)
        vdd_xs += [device.sd[0], device.sd[2]]
        sources.append(device)
    wire(cell, "met1", sources[0].sd[1] - 0.115, vbpe_y, sources[-1].sd[1] + 0.115, vbpe_y, 0.23)
    drop = snap((diode.x1 + leg.x0) / 2)
    strap(cell, drop, vbpe_y, tracks["VBN"])
    vias["VBN"].append(drop)

    # PMOS diode and its boost twin on one VBPD gate bar below
    diode_p = Mos(cell, sources[-1].x1 + gap, pmos_y, 5.0, 2.0, 3, "p")
    boost_p = Mos(cell, diode_p.x1 + gap, pmos_y, 5.0, 2.0, 3, "p")
    vbpd_bar = diode_p.gates(cell, range(3), -1, met1_to=vbpd_y)
    boost_p.gates(cell, range(3), -1)
    rect(cell, "li", diode_p.gate[-1], vbpd_bar - 0.085, boost_p.gate[0], vbpd_bar + 0.085)
    for device in (diode_p, boost_p):
        vdd_xs += device.sd[::2]
    for strip in diode_p.sd[1::2]:
        strap(cell, strip, pmos_y, vbpd_y)
    for strip in boost_p.sd[1::2]:
        strap(cell, strip, pmos_y, vbpe_y)

    # boost switches XMbsn and XMbsp, sharing their VBPD drain
    boost = Mos(cell, sinks[-1].x1 - 0.2, leg_y + 2.0, 2.0, 0.15, 2, "n")
    boost_y = boost.gates(cell, [0, 1], -1)
    reach(boost.gate[0], boost_y, "BHB")
    for strip, bus in zip(boost.sd, (vbpb_y, vbpd_y, vbpe_y)):
        strap(cell, strip, boost.y1, bus)
    wire(cell, "met1", leg2.sd[1] - 0.115, vbpb_y, boost.sd[0] + 0.115, vbpb_y, 0.23)
    wire(cell, "met1", leg.sd[1] - 0.115, vbpd_y, boost.sd[1] + 0.115, vbpd_y, 0.23)
    wire(cell, "met1", boost_p.sd[1] - 0.115, vbpe_y, boost.sd[2] + 0.115, vbpe_y, 0.23)

    # hold switch and the VBPD pull-up, at the top so that the VBP straps stay short
    # Their drains reach VBPD in li, on the diode pair's gate bar carried out under the VBPE bus,
    # which is safe because no DC current flows there.
    pullup = Mos(cell, boost.x1 - 0.5, top - 0.84, 0.84, 0.15, 1, "p", sd=0.7)
    hold_p = Mos(cell, pullup.x1 + 0.3, top - 2.0, 2.0, 0.35, 1, "p", lvt=True, sd=0.7)
    hold_n = Mos(cell, hold_p.x1 + 0.55, top - 2.0, 2.0, 0.15, 1, "n", lvt=True, sd=0.7)
    rect(cell, "lvtn", hold_p.x1, hold_p.y0 - 0.18, hold_n.x0, hold_p.y1 + 0.18)
    rect(cell, "psdm", pullup.x1, pullup.y0 - 0.125, hold_p.x0, pullup.y1 + 0.125)
    for device, net in ((pullup, "PDB"), (hold_p, "BH"), (hold_n, "BHB")):
        device.gates(cell, [0], -1, met1_to=tracks[net])
        vias[net].append(device.gate[0])
    drains = [pullup.sd[1], hold_p.sd[0], hold_n.sd[1]]
    rect(cell, "li", boost_p.gate[-1], vbpd_bar - 0.165, drains[-1] + 0.165, vbpd_bar + 0.165)
    for x, device in zip(drains, (pullup, hold_p, hold_n)):
        strap(cell, x, device.y0, vbpd_bar)
        rect(cell, "mcon", x - 0.085, vbpd_bar - 0.085, x + 0.085, vbpd_bar + 0.085)
        rect(cell, "met1", x - 0.115, vbpd_bar - 0.195, x + 0.115, vbpd_bar + 0.195)
    reach(hold_p.sd[1], hold_p.y1, "VBP")
    reach(hold_n.sd[0], hold_n.y1, "VBP")
    vdd_xs.append(pullup.sd[0])

    # one n-well on VDD, tapped above the PMOS row
    tap_bar(cell, left, hold_p.x1, ntap_y, "n", vdd_xs)
    for x in vdd_xs:
        reach(x, top, "VDD")
    rect(cell, "nwell", left - 0.3, pmos_y - 0.4, hold_p.x1 + 0.18, ntap_y + 0.59)

    port_tracks(cell, width, tracks, vias)
    return cell


# column macro

# lanes past the sample-and-hold run in a band each side of it; the strip is the column pitch
BAND = 5.125
PITCH = 76.0
GAP = 1.5


class Block:

    def __init__(self, top, cell, x, y, mirror=False):
        self.cell, self.x, self.y, self.mirror = cell, x, y, mirror
        self.reference = gdstk.Reference(cell, (x, y), x_reflection=mirror)
        top.add(self.reference)

    def point(self, x, y):
        return snap(self.x + x), snap(self.y - y if self.mirror else self.y + y)

    def bottom(self):
        return self.reference.bounding_box()[0][1]

    def top(self):
        return self.reference.bounding_box()[1][1]

    def tracks(self):
        """{net: (y, x0, x1)} of the labelled met2 tracks in the top cell's frame"""
        shapes = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == LAYER["met2"]]
        found = {}
        for text in self.cell.labels:
            if (text.layer, text.texttype) != LABEL["met2"]:
                continue
            x, y = text.origin
            inside = [b for b in shapes if b[0][0] - 1e-6 <= x <= b[1][0] + 1e-6 and b[0][1] - 1e-6 <= y <= b[1][1] + 1e-6]
            (x0, _), (x1, _) = max(inside, key=lambda b: b[1][0] - b[0][0])
            left, y_top = self.point(x0, y)
            found[text.text] = (y_top, left, self.point(x1, y)[0])
        return found


def reach(cell, track, x):
    """a track extended from its nearer end to x, with a via2 there; returns the via's y"""
    y, x0, x1 = track
    if x < x0:
        wire(cell, "met2", x - 0.19, y, x0 + 0.3, y, 0.32)
    elif x > x1:
        wire(cell, "met2", x1 - 0.3, y, x + 0.19, y, 0.32)
    via2(cell, x, y)
    return y


def lane(cell, x, ys):
    wire(cell, "met3", x, min(ys) - 0.19, x, max(ys) + 0.19, 0.3)


def locds(cells):
    top = gdstk.Cell("locds")
    sh_x = BAND + 4.4

    def at(x):
        # x in the frame of the sample-and-hold, buffer and trim cells, whose origins share one line
        return snap(sh_x + x)

    # blocks from the lower edge up
    trim = Block(top, cells["trim_dac"], sh_x, 3.52)
    buffer = Block(top, cells["buffer_pair"], sh_x, trim.top() + GAP + 36.56, mirror=True)
    hold = Block(top, cells["sample_hold"], sh_x, buffer.top() + GAP + 40.3, mirror=True)
    centre = at(28.475)
    load = Block(top, cells["column_load"], centre - 8.0, hold.top() + GAP)
    pixel = Block(top, cells["pixel"], centre + 1.0, load.top() + GAP)
    bias_cell = cells["bias"]
    bias_width = bias_cell.bounding_box()[1][0]
    bias = Block(top, bias_cell, snap(centre - bias_width / 2), pixel.top() + GAP)
    drivers_top = cells["drivers"].bounding_box()[1][1]
    drivers = Block(top, cells["drivers"], centre - 25.1, snap(bias.top() + GAP + drivers_top), mirror=True)
    height = snap(drivers.top() + 1.0)
    rect(top, "prbnd", 0, 0, PITCH, height)

    # lines shared by every column, edge to edge and labelled at both edges
    shared = drivers.tracks()
    edges = [(net, shared[net][0]) for net in ("RSTI", "RDI", "TXI", "SELI", "SHRI", "SHSI", "PDI", "BHI", "VDD", "VSS")]
    edges.append(("IBIAS", bias.tracks()["IBIAS"][0]))
    for net, y in edges:
        wire(top, "met2", 0, y, PITCH, y, 0.32)
        label(top, "met2", net, 0.3, y)
        label(top, "met2", net, PITCH - 0.3, y)

    # vertical lanes in met3, each with a via2 on every track of its net. The pixel's lanes lie in the
    # order of its tracks, the highest track's nearest, so no lane crosses another row line's track, and
    # grounded lanes run between them down to the pixel's lower edge, because RD and TX are held weakly.
    lanes = {
        "SHR": at(-8.25), "PDB": at(-7.45), "VDD": at(-6.65), "PD": at(-5.85), "VSS": at(-5.05),
        "VSS_R": at(62.0), "VBP": at(62.8), "VSS_S": at(63.6), "SHS": at(64.4),
        "BH": centre - 12.0, "BHB": centre - 11.2, "VBN": centre - 9.0,
        "SEL": centre + 12.0, "VSS_1": centre + 12.8, "PHOTO": centre + 13.6, "VSS_2": centre + 14.4,
        "TX": centre + 15.2, "VSS_3": centre + 16.0, "RST": centre + 16.8, "VSS_4": centre + 17.6,
        "RD": centre + 18.4, "OUTR": at(43.0), "OUTS": at(44.6),
    }
    blocks = (drivers, bias, pixel, load, buffer, trim)
    points = {name: [] for name in lanes}
    for block in blocks:
        for net, track in block.tracks().items():
            if net in ("COL", "VR", "VS") or net.startswith("T") and net != "TX":
                continue
            names = [net]
            if net == "VSS" and block in (drivers, buffer):
                names += ["VSS_R", "VSS_S"]
            if net == "VSS" and block in (drivers, pixel):
                names += ["VSS_1", "VSS_2", "VSS_3", "VSS_4"]
            for name in names:
                if name in lanes:
                    points[name].append(reach(top, track, lanes[name]))

    # the sample-and-hold's plate on the inner VSS lanes, and its switch gates out sideways in met2
    plate = hold.point(0, -4.75)[1], hold.point(0, -8.8)[1]
    rect(top, "met3", lanes["VSS"] - 0.15, plate[0], at(-4.1), plate[1])
    rect(top, "met3", at(61.05), plate[0], lanes["VSS_R"] + 0.15, plate[1])
    for net, x in (("SHR", -3.225), ("SHS", 60.175)):
        gate_x, gate_y = hold.point(x, -6.47)
        rect(top, "met1", gate_x - 0.16, gate_y - 0.195, gate_x + 0.16, gate_y + 0.195)
        via1(top, gate_x, gate_y)
        wire(top, "met2", min(gate_x, lanes[net]) - 0.19, gate_y, max(gate_x, lanes[net]) + 0.19, gate_y, 0.32)
        via2(top, lanes[net], gate_y)
        points[net].append(gate_y)

    for name, x in lanes.items():
        if name in ("OUTR", "OUTS"):
            points[name].append(0.19)
        if name.startswith("VSS_") and name[4:].isdigit():
            points[name].append(pixel.bottom() + 0.2)
        lane(top, x, points[name])

    # holds: VR down the left side and VS down the right, each in met4 from the cell's edge lane to the buffer
    for net, x in (("VR", -3.0), ("VS", 59.95)):
        track_y = reach(top, buffer.tracks()[net], at(x))
        via3(top, at(x), track_y)
        rect(top, "met3", at(x) - 0.25, track_y - 0.25, at(x) + 0.25, track_y + 0.25)
        start = hold.point(x, 40.3 if net == "VR" else -2.0)[1]
        wire(top, "met4", at(x), track_y - 0.5, at(x), start, 1.0)

    # the pixel's VSS shields carried out beside its tracks' extensions to the farthest row line lane
    for shield_y in PIXEL_SHIELDS:
        y = pixel.point(0, shield_y)[1]
        wire(top, "met2", pixel.x + 9.7, y, lanes["RD"] + 0.3, y, 0.32)
        for name in ("VSS_1", "VSS_2", "VSS_3", "VSS_4"):
            via2(top, lanes[name], y)

    # column line from the centre of the hold switches' COL track to the top edge
    col_y = hold.point(28.475, -8.2)[1]
    via_y = snap(hold.top() + 0.7)
    wire(top, "met2", centre, col_y - 0.16, centre, via_y + 0.19, 0.32)
    via2(top, centre, via_y)
    col = [via_y, height - 0.19]
    for block in (load, pixel):
        col.append(reach(top, block.tracks()["COL"], centre))
    lane(top, centre, col)
    label(top, "met3", "COL", centre, height - 0.3)
    wire(top, "met3", lanes["PHOTO"], points["PHOTO"][0], lanes["PHOTO"], height, 0.3)
    label(top, "met3", "PHOTO", lanes["PHOTO"], height - 0.3)

    # outputs and trim code at the lower edge
    for net in ("OUTR", "OUTS"):
        label(top, "met3", net, lanes[net], 0.3)
    for net, (y, x0, x1) in trim.tracks().items():
        if net.startswith("T") and net != "TX":
            x = snap((x0 + x1) / 2)
            via2(top, x, y)
            lane(top, x, [y, 0.19])
            label(top, "met3", net, x, 0.3)
    return top


def locds_pair(column):
    cell = gdstk.Cell("locds_pair")
    for index in range(2):
        cell.add(gdstk.Reference(column, (index * PITCH, 0)))
    height = column.bounding_box()[1][1]
    for text in column.labels:
        x, y = text.origin
        if y < 1.0 or y > height - 1.0:
            for index in range(2):
                cell.add(gdstk.Label(f"{text.text}_{index}", (x + index * PITCH, y), layer=text.layer,
                                     texttype=text.texttype))
        else:
            cell.add(gdstk.Label(text.text, (x, y), layer=text.layer, texttype=text.texttype))
    return cell


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    cells = {}
    for build in (sample_hold, buffer_pair, trim_dac, pixel, column_load, bias, drivers):
        cell = build()
        cells[cell.name] = cell
    column = locds(cells)
    for cell in [*cells.values(), column, locds_pair(column)]:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(os.path.join(out, cell.name + ".gds"))


if __name__ == "__main__":
    main()

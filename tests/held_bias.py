#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import decks, figures, gain, rawfile, spice  # noqa: E402
from tally import Tally  # noqa: E402

FOLDER = ROOT / "build" / "tests" / "held_bias"


def column_solve(gm, g_source, g_select, gds_select, sink_gm, sink_gds, follow):
    """v(col) / v(fd) from the column's small-signal equations, the sink's gate moving by follow times COL"""
    # unknowns: i, v_sfs, v_col, v_gate
    matrix = np.array([
        [1.0, g_source, 0.0, 0.0],
        [1.0, -gds_select, g_select, 0.0],
        [1.0, 0.0, -sink_gds, -sink_gm],
        [0.0, 0.0, -follow, 1.0],
    ])
    return np.linalg.solve(matrix, np.array([gm, 0.0, 0.0, 0.0]))[2]


def gate_load(tally):
    gm, gds, follow = 97.5e-6, 0.622e-6, 0.00623
    tally.near("held_gate_load of 97.5 uS, 0.622 uS and a = 0.00623", gain.held_gate_load(gm, gds, follow),
               0.622e-6 + 97.5e-6 * 0.00623, 1e-12)
    tally.near("held_gate_load with a gate that does not follow", gain.held_gate_load(gm, gds, 0.0), gds, 1e-12)
    tally.near("held_gate_load of a gate moving against the column, a = -0.0021", gain.held_gate_load(gm, gds, -0.0021),
               0.622e-6 - 97.5e-6 * 0.0021, 1e-12)

    # the pixel gain against the column's nodal equations, the sink's gate following COL
    sf_gm, sf_gmbs, sf_gds = 48.8e-6, 6.5e-6, 0.69e-6
    sel_gm, sel_gmbs, sel_gds = 7.4e-6, 1.1e-6, 3.9e-3
    for label, follow in (("driven", 0.0), ("following COL", 0.00623), ("moving against COL", -0.0021),
                          ("following COL ten times as much", 0.0623)):
        model = gain.pixel_gain(sf_gm, sf_gm + sf_gmbs + sf_gds, sel_gm + sel_gmbs + sel_gds, sel_gds,
                                gain.held_gate_load(gm, gds, follow))
        solved = column_solve(sf_gm, sf_gm + sf_gmbs + sf_gds, sel_gm + sel_gmbs + sel_gds, sel_gds, gm, gds, follow)
        tally.near(f"pixel_gain with the sink's gate {label} against the nodal solution", model, solved, 1e-9)

    for label, follow in (("1", 1.0), ("-1", -1.0), ("nan", math.nan)):
        tally.refuses(f"held_gate_load at a = {label}", lambda: gain.held_gate_load(gm, gds, follow), ("follow",))


def pair_solve(a2, k, coupling):
    """(differential output over A2 v(vs), v(outr) / v(outs) with VR driven) of a follower pair whose sources
    share a held VBP that follows OUTS by coupling, VR floating and VS driven"""
    h = 0.58
    # unknowns: outr, outs, vbp, vr, with vs = 1
    matrix = np.array([
        [1.0, 0.0, h, -a2],
        [0.0, 1.0, h, 0.0],
        [0.0, -coupling, 1.0, 0.0],
        [-k, 0.0, 0.0, 1.0],
    ])
    outr, outs, _, _ = np.linalg.solve(matrix, np.array([0.0, a2, 0.0, 0.0]))
    driven = np.linalg.solve(matrix[:3, :3], np.array([0.0, a2, 0.0]))
    return (outs - outr) / a2, driven[0] / driven[1]


def source_gain(tally):
    tally.near("held_source_gain at r = -0.004 and g = 0.6", gain.held_source_gain(-0.004, 0.6),
               (1 + 1.6 * 0.004) / 1.004, 1e-12)
    tally.near("held_source_gain at r = +0.004 and g = 0.6", gain.held_source_gain(0.004, 0.6),
               (1 - 1.6 * 0.004) / 0.996, 1e-12)
    tally.near("held_source_gain of a line that does not follow", gain.held_source_gain(0.0, 0.6), 1.0, 0)
    tally.near("held_source_gain with a hold that keeps nothing", gain.held_source_gain(-0.004, 0.0), 1.0, 1e-12)

    # against the linear pair: sources on one held VBP that follows OUTS, the reference hold floating
    a2, k = 0.958, 0.389
    for coupling in (0.0066, 0.066):
        expected, follow = pair_solve(a2, k, coupling)
        stored = k * a2 / (1 - k * a2)
        tally.near(f"held_source_gain against the linear pair, VBP following OUTS by {coupling:g}",
                   gain.held_source_gain(follow, stored), expected, 1e-9)

    for label, follow, stored in (("r = 1", 1.0, 0.6), ("r = -1", -1.0, 0.6), ("g = -0.1", -0.004, -0.1)):
        tally.refuses(f"held_source_gain at {label}", lambda: gain.held_source_gain(follow, stored), ("follow",))


def divider_deck(capacitance):
    """a held input A, a node B floating on a divider C1 to A and C2 to ground, and a second held node C
    coupled to B through C3"""
    nodes = [("a", "a", 0.5), ("b", "b", 0.2), ("c", "c", 0.7)]
    return "\n".join([
        "locds test: held-node gains on a capacitive divider",
        f"C1 a b {capacitance['c1']:g}",
        f"C2 b 0 {capacitance['c2']:g}",
        f"C3 b c {capacitance['c3']:g}",
        *decks.held_nodes(nodes),
        *decks.control([
            *decks.leakage_calibration(nodes),
            *decks.release_nodes([nodes[1]]),
            *decks.ac_gains("a", nodes, [("forward", "v(b) / v(a)"), ("backward", "v(a) / v(b)")]),
            'echo "forward = $forward" > divider.values',
            'echo "backward = $backward" >> divider.values',
        ]),
    ]) + "\n"


def ac_measurement(tally):
    FOLDER.mkdir(parents=True, exist_ok=True)
    capacitance = {"c1": 1e-12, "c2": 3e-12, "c3": 1e-12}
    spice.run(FOLDER, "divider", divider_deck(capacitance))
    values = rawfile.read_values((FOLDER / "divider.values").read_text(), ["forward", "backward"])

    # C3 sits on the silent node C, so it loads B like C2; a live C would read 0.4
    tally.near("ac_gains of a 1 pF over 5 pF divider", values["forward"], 0.2, 1e-4)
    tally.near("ac_gains of the inverse ratio", values["backward"], 5.0, 1e-4)
    tally.refuses("ac_gains from a node that is not held",
                  lambda: decks.ac_gains("d", [("a", "a", 0.5)], [("forward", "v(b) / v(d)")]), ("held node",),
                  (spice.SimulationError,))


def stored_bookkeeping(tally):
    freq = np.geomspace(10.0, 1e10, 91)
    white = np.full(freq.shape, 1e-17) / (1 + (freq / 3e7) ** 2)
    pair = (white, 1e-13 / freq)
    devices = {"xbuf.x1": pair, "xbuf.x2": pair}
    kept = figures.stored(freq, {"xbuf.x1": pair, "xbuf.x2": pair}, {"xbuf.x1": pair, "xbuf.x2": (0 * white, 0 * white)},
                          devices, 0.6)
    tally.check("stored gives a thermal and a flicker share for every device", sorted(kept) == sorted(devices)
                and all(len(value) == 2 and value[0] > 0 and value[1] > 0 for value in kept.values()), f"{kept}")
    tally.refuses("stored with a device missing at OUTS",
                  lambda: figures.stored(freq, {"xbuf.x1": pair, "xbuf.x2": pair}, {"xbuf.x1": pair}, devices, 0.6),
                  ("xbuf.x2",), (spice.SimulationError,))
    other = dict(frequency=freq * 1.001)
    tally.refuses("output spectra on different grids",
                  lambda: figures.same_grid([{"frequency": freq}, {"frequency": freq}, other]), ("grids",),
                  (spice.SimulationError,))
    tally.check("output spectra on one grid", (figures.same_grid([{"frequency": freq}, {"frequency": freq}]) == freq).all(),
                "one grid")


def main():
    tally = Tally("held_bias")
    gate_load(tally)
    source_gain(tally)
    ac_measurement(tally)
    stored_bookkeeping(tally)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())

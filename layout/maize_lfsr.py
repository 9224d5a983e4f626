# Draws maize_lfsr (latch, reset latch, XOR and the folded two-row core) and the latch alone into
# build/gds, or into the folder given.
import os
import sys

import klayout.db as kdb

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "boundary": (235, 4),
}
PIN_LAYERS = {"met2": ((69, 16), (69, 5)), "met3": ((70, 16), (70, 5)), "met4": ((71, 16), (71, 5))}

layout = kdb.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def snap(value):
    return int(round(value / GRID)) * 5


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(kdb.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, name, x, y, size):
    x, y = snap(x) * 0.001, snap(y) * 0.001
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(cell, metal, net, x1, y1, x2, y2):
    pin_layer, label_layer = PIN_LAYERS[metal]
    box(cell, metal, x1, y1, x2, y2)
    cell.shapes(layout.layer(*pin_layer)).insert(kdb.Box(snap(x1), snap(y1), snap(x2), snap(y2)))
    text = kdb.Text(net, kdb.Trans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    cell.shapes(layout.layer(*label_layer)).insert(text)


# cuts and landings

def via1(cell, x, y):
    square(cell, "via", x, y, 0.15)
    square(cell, "met1", x, y, 0.32)
    square(cell, "met2", x, y, 0.32)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    square(cell, "met2", x, y, 0.4)
    square(cell, "met3", x, y, 0.4)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.4)
    square(cell, "met4", x, y, 0.4)


def power_stack(cell, x, y):
    """2x2 cuts from a met1 rail up to met4 at one point."""
    for dx in (-0.16, 0.16):
        for dy in (-0.16, 0.16):
            square(cell, "via", x + dx, y + dy, 0.15)
    square(cell, "met2", x, y, 0.8)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square(cell, "via2", x + dx, y + dy, 0.2)
    square(cell, "met3", x, y, 0.8)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square(cell, "via3", x + dx, y + dy, 0.2)


def via3_array(cell, x1, y1, x2, y2):
    """via3 cuts filling a met3/met4 overlap, 0.2 cuts on a 0.4 pitch."""
    nx = int((x2 - x1 - 0.4) / 0.4) + 1
    ny = int((y2 - y1 - 0.4) / 0.4) + 1
    x0 = (x1 + x2) / 2 - (nx - 1) * 0.2
    y0 = (y1 + y2) / 2 - (ny - 1) * 0.2
    for i in range(nx):
        for j in range(ny):
            square(cell, "via3", x0 + 0.4 * i, y0 + 0.4 * j, 0.2)


def hline(cell, metal, y, x1, x2, width=0.4):
    box(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vline(cell, metal, x, y1, y2, width=0.4):
    box(cell, metal, x - width / 2, y1, x + width / 2, y2)


def riser(cell, x, y1, y2):
    """met3 riser joining two met2 tracks at the same x."""
    vline(cell, "met3", x, min(y1, y2) - 0.2, max(y1, y2) + 0.2)
    via2(cell, x, y1)
    via2(cell, x, y2)


class Tracks:
    """Horizontal met2 tracks, each spanning every point joined to it."""

    def __init__(self):
        self.spans = {}

    def add(self, net, y, x):
        lo, hi = self.spans.get((net, y), (y, x, x))[1:]
        self.spans[(net, y)] = (y, min(lo, x), max(hi, x))

    def draw(self, cell):
        for y, lo, hi in self.spans.values():
            hline(cell, "met2", y, lo - 0.2, hi + 0.2)


# devices

SD = 0.6


def contacts(count_span, size, pitch, margin):
    n = int((count_span - 2 * margin - size) / pitch) + 1
    start = snap((count_span - (n - 1) * pitch) / 2) * 0.001
    return [start + i * pitch for i in range(n)]


def row_width(fingers, l, sd=SD):
    return (fingers + 1) * sd + fingers * l


def implants(cell, x1, y1, x2, y2, lvt=False, pmos=False):
    box(cell, "psdm" if pmos else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if lvt:
        box(cell, "lvtn", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def mos_row(cell, tracks, x0, y0, w, l, strips, gates, sd_tracks, gate_tracks, gates_up,
            dummy_track, lvt=False, pmos=False, implanted=True):
    """One diffusion island of fingers. strips[i] and strips[i+1] flank gates[i]. sd_tracks and
    gate_tracks map nets to track y, or ("rail", y) for a strip run straight into a met1 rail.
    A gate at ("met1", y) is contacted up to a met1 pad only, for the caller to join.
    A gate named None is an end dummy: its gate is tied to its outer strip, so it is shorted on
    every terminal and LVS drops it."""
    n = len(gates)
    width = row_width(n, l)
    box(cell, "diff", x0, y0, x0 + width, y0 + w)
    if implanted:
        implants(cell, x0, y0, x0 + width, y0 + w, lvt, pmos)
    strip_x = [x0 + SD / 2 + i * (SD + l) for i in range(n + 1)]
    gate_x = [x0 + SD + l / 2 + i * (SD + l) for i in range(n)]
    licon_y = [y0 + c for c in contacts(w, 0.17, 0.34, 0.06)]
    mcon_y = [y0 + c for c in contacts(w, 0.17, 0.36, 0.1)]
    down = 1 if gates_up else -1

    # source and drain strips
    for x, net in zip(strip_x, strips):
        for y in licon_y:
            square(cell, "licon", x, y, 0.17)
        box(cell, "li", x - 0.165, min(licon_y[0], mcon_y[0]) - 0.165,
            x + 0.165, max(licon_y[-1], mcon_y[-1]) + 0.165)
        for y in mcon_y:
            square(cell, "mcon", x, y, 0.17)
        box(cell, "met1", x - 0.13, mcon_y[0] - 0.145, x + 0.13, mcon_y[-1] + 0.145)
        ty = sd_tracks[net]
        rail = isinstance(ty, tuple)
        end = ty[1] if rail else ty - 0.16 * down
        box(cell, "met1", x - 0.13, mcon_y[0] if gates_up else mcon_y[-1], x + 0.13, end)
        if not rail:
            via1(cell, x, ty)
            tracks.add(net, ty, x)

    # gates
    far = y0 + w if gates_up else y0
    near = y0 if gates_up else y0 + w
    for i, (x, net) in enumerate(zip(gate_x, gates)):
        ty = dummy_track if net is None else gate_tracks[net]
        local = isinstance(ty, tuple)
        if local:
            ty = ty[1]
        pad = max(l, 0.33)
        box(cell, "poly", x - l / 2, near - 0.13 * down, x + l / 2, ty)
        box(cell, "poly", x - pad / 2, ty - 0.165, x + pad / 2, ty + 0.165)
        square(cell, "licon", x, ty, 0.17)
        square(cell, "npc", x, ty, 0.37)
        square(cell, "li", x, ty, 0.33)
        if net is None:
            outer = strip_x[i] if i == 0 else strip_x[i + 1]
            if gates_up:
                box(cell, "li", outer - 0.165, far - 0.5, outer + 0.165, ty + 0.165)
            else:
                box(cell, "li", outer - 0.165, ty - 0.165, outer + 0.165, far + 0.5)
            box(cell, "li", min(outer, x) - 0.165, ty - 0.165, max(outer, x) + 0.165, ty + 0.165)
            continue
        square(cell, "mcon", x, ty, 0.17)
        if local:
            square(cell, "met1", x, ty, 0.32)
            continue
        via1(cell, x, ty)
        tracks.add(net, ty, x)


def mos_stack(cell, x0, y0, w, l, strips, gate_y, ends, lvt=False, pmos=False):
    """Fingers laid on their side, gate poly along x and strips stacked up y, for devices that need
    no matching and are too wide for a 5 um row. A poly comb left of the island joins the gates and
    is contacted once at gate_y, which is fine for the static bias and rate nets but would be slow
    for a signal. Each strip's met1 runs out to ends[net]; returns the strip centres."""
    n = len(strips) - 1
    height = (n + 1) * SD + n * l
    box(cell, "diff", x0, y0, x0 + w, y0 + height)
    box(cell, "psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y0 + height + 0.125)
    if lvt:
        box(cell, "lvtn", x0 - 0.18, y0 - 0.18, x0 + w + 0.18, y0 + height + 0.18)
    strip_y = [y0 + SD / 2 + i * (SD + l) for i in range(n + 1)]
    gate_centres = [y0 + SD + l / 2 + i * (SD + l) for i in range(n)]
    licon_x = [x0 + c for c in contacts(w, 0.17, 0.34, 0.06)]
    mcon_x = [x0 + c for c in contacts(w, 0.17, 0.36, 0.1)]

    # strips
    for y, net in zip(strip_y, strips):
        for x in licon_x:
            square(cell, "licon", x, y, 0.17)
        box(cell, "li", min(licon_x[0], mcon_x[0]) - 0.165, y - 0.165,
            max(licon_x[-1], mcon_x[-1]) + 0.165, y + 0.165)
        for x in mcon_x:
            square(cell, "mcon", x, y, 0.17)
        box(cell, "met1", min(mcon_x[0] - 0.145, ends[net]), y - 0.13, max(mcon_x[-1] + 0.145, ends[net]), y + 0.13)

    # gates and comb
    comb = (x0 - 0.8, x0 - 0.3)
    for y in gate_centres:
        box(cell, "poly", comb[0], y - l / 2, x0 + w + 0.13, y + l / 2)
    box(cell, "poly", comb[0], min(gate_centres[0] - l / 2, gate_y - 0.165),
        comb[1], max(gate_centres[-1] + l / 2, gate_y + 0.165))
    x = (comb[0] + comb[1]) / 2
    square(cell, "licon", x, gate_y, 0.17)
    square(cell, "npc", x, gate_y, 0.37)
    square(cell, "li", x, gate_y, 0.33)
    square(cell, "mcon", x, gate_y, 0.17)
    via1(cell, x, gate_y)
    return strip_y


HEAD = 2.08


def resistor(cell, x, y, w, l, vertical=True):
    """res_high_po from (x, y) along +y (or +x); returns the centres of its two head pads."""
    total = l + 2 * HEAD
    slots = {0.35: 1, 1.41: 2, 2.85: 4}[w]
    span = slots * 0.19 + (slots - 1) * 0.52
    across = [(w - span) / 2 + 0.095 + i * 0.71 for i in range(slots)]
    mcons = contacts(2.0, 0.17, 0.36, 0.0)

    def rect(name, a1, b1, a2, b2):
        if vertical:
            box(cell, name, x + a1, y + b1, x + a2, y + b2)
        else:
            box(cell, name, x + b1, y + a1, x + b2, y + a2)

    rect("poly", 0, 0, w, total)
    rect("polyres", 0, HEAD, w, HEAD + l)
    heads = []
    for start in (0.08, HEAD + l):
        for a in across:
            rect("licon", a - 0.095, start, a + 0.095, start + 2.0)
            for m in mcons:
                rect("mcon", a - 0.085, start + m - 0.085, a + 0.085, start + m + 0.085)
        rect("li", across[0] - 0.175, start, across[-1] + 0.175, start + 2.0)
        rect("met1", across[0] - 0.13, start - 0.05, across[-1] + 0.13, start + 2.05)
        heads.append((x + w / 2, y + start + 1.0) if vertical else (x + start + 1.0, y + w / 2))
    return heads


def resistor_implants(cell, x1, y1, x2, y2):
    """rpm, psdm and npc over a group of resistor bodies (poly bounding box)."""
    box(cell, "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box(cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box(cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def edge_tap(cell, x1, x2, y1, y2):
    """Vertical p-tap, contacted up its length."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)  # psd.5a: 0.125 round the tap
    x = (x1 + x2) / 2
    ys = [y1 + c for c in contacts(y2 - y1, 0.17, 0.34, 0.12)]
    for y in ys:
        square(cell, "licon", x, y, 0.17)
    box(cell, "li", x1, ys[0] - 0.165, x2, ys[-1] + 0.165)
    for y in [y1 + c for c in contacts(y2 - y1, 0.17, 0.36, 0.2)]:
        square(cell, "mcon", x, y, 0.17)


def tap_strip(cell, x1, x2, y, ptype=True):
    """Contacted tap 0.41 tall along x; y is its centre."""
    box(cell, "tap", x1, y - 0.205, x2, y + 0.205)
    box(cell, "psdm" if ptype else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    xs = [x1 + c for c in contacts(x2 - x1, 0.17, 0.34, 0.12)]
    for x in xs:
        square(cell, "licon", x, y, 0.17)
    box(cell, "li", x1, y - 0.205, x2, y + 0.205)
    for x in [x1 + c for c in contacts(x2 - x1, 0.17, 0.36, 0.2)]:
        square(cell, "mcon", x, y, 0.17)


# latch floorplan (um), y from the clock channel outwards
# DP/DN enter at the left edge at the heights where QP/QN leave at the right, so cells in a row
# join by abutment. The met3 columns X_DTAP and X_QTAP are kept clear down to the channel edge
# for the drops that carry Q3, the XOR output and the fold from S5 to M6 through the channel.

W = 26.0
H = 56.4
Y_PTAP, RAIL_VSS = 0.305, (0.05, 1.05)
Y_TAILTRACK = 1.45
Y_VBN, Y_CK, Y_CKB, Y_RSW = 7.7, 8.4, 9.1, 9.8
LOWER_BAND = {"sk": 16.1, "sr": 16.8, "sh": 17.5, "tail": 18.2, "sm": 18.9}
UPPER_BAND = {"sr": 19.9, "sh": 20.6, "QP": 21.3, "QN": 22.0}
GATE_BAND = {"dpg": 26.0, "dng": 26.7, "QP": 27.4, "QN": 28.1}
Y_DP, Y_DN = 29.275, 30.575
Y_UPTAP = 34.4
Y_RSWB = 47.8
Y_PM, Y_NM = 54.2, 54.9
Y_NTAP, RAIL_VDD = 55.805, (55.3, 56.3)
VSS_STRAP, VDD_STRAP = (0.0, 15.4), (47.6, 56.4)

X_CLOCK = (3.6, 5.2)
X_DTAP = (1.2, 2.0)
X_QTAP = (12.8, 14.2)
X_SR, X_SH, X_TAIL = 9.0, 9.8, 15.0
X_DPG, X_DNG = 3.0, 4.2
X_AP, X_AN = 11.7, 10.4
X_PM, X_NM = 17.2, 21.2
VSS_STACKS = (6.2, 7.6, 9.2, 10.8, 16.6, 18.2, 19.8, 21.4, 23.0, 24.6)
VDD_STACKS = (1.5, 3.5, 5.5, 7.5, 9.5, 11.5, 13.5, 15.5, 19.2, 23.2, 25.0)


def rails(cell, x1, x2, vss_stacks=(), vdd_stacks=()):
    """Substrate tap and VSS rail at the bottom, n-well, n-tap and VDD rail at the top, straps above."""
    tap_strip(cell, x1, x2, Y_PTAP)
    box(cell, "met1", x1, RAIL_VSS[0], x2, RAIL_VSS[1])
    box(cell, "nwell", x1, 47.3, x2, H)
    tap_strip(cell, x1 + 0.3, x2 - 0.3, Y_NTAP, ptype=False)
    box(cell, "nsdm", x1, Y_NTAP - 0.33, x2, Y_NTAP + 0.33)
    box(cell, "met1", x1, RAIL_VDD[0], x2, RAIL_VDD[1])
    box(cell, "met4", x1, VSS_STRAP[0], x2, VSS_STRAP[1])
    box(cell, "met4", x1, VDD_STRAP[0], x2, VDD_STRAP[1])
    for x in vss_stacks:
        power_stack(cell, x, 0.55)
    for x in vdd_stacks:
        power_stack(cell, x, 55.8)
    hline(cell, "met2", Y_VBN, x1, x2)
    hline(cell, "met2", Y_RSW, x1, x2)
    hline(cell, "met2", Y_RSWB, x1, x2)


def tail_row(cell, tracks, x0, fingers, drain):
    """Tail fingers of W=5 at L=0.5, the replica's own geometry, gates up to the VBN line. VSS strips
    run straight into the rail and drain strips drop onto the tail track."""
    strips = ["VSS" if i % 2 == 0 else drain for i in range(fingers + 1)]
    mos_row(cell, tracks, x0, 2.0, 5.0, 0.5, strips, ["VBN"] * fingers,
            {"VSS": ("rail", RAIL_VSS[1]), drain: Y_TAILTRACK}, {"VBN": Y_VBN}, True, None)


# matched rows: ABBA groups on islands of their own, VSS dummies between and at either end

DUMMY_SD = 0.3
DUMMY_WIDTH = row_width(1, 0.15, DUMMY_SD)
ISLAND_GAP = 0.3
Y_DUMMY_VSS = 25.575


def vss_dummy(cell, x0, y0, w):
    """A finger on strips of its own with every terminal on VSS. Its gate is contacted under the
    island and its strips climb on li to the VSS line above."""
    xg = x0 + DUMMY_SD + 0.075
    yg = y0 - 0.3
    box(cell, "diff", x0, y0, x0 + DUMMY_WIDTH, y0 + w)
    box(cell, "poly", xg - 0.075, yg, xg + 0.075, y0 + w + 0.13)
    square(cell, "poly", xg, yg, 0.33)
    square(cell, "licon", xg, yg, 0.17)
    square(cell, "npc", xg, yg, 0.37)
    for x in (x0 + DUMMY_SD / 2, x0 + DUMMY_WIDTH - DUMMY_SD / 2):
        for y in contacts(w, 0.17, 0.34, 0.06):
            square(cell, "licon", x, y0 + y, 0.17)
        square(cell, "mcon", x, Y_DUMMY_VSS, 0.17)
    box(cell, "li", x0 - 0.015, yg - 0.165, x0 + DUMMY_WIDTH + 0.015, Y_DUMMY_VSS + 0.165)


def matched_row(cell, tracks, x0, y0, w, groups, sd_tracks, gate_tracks, lvt=False):
    """ABBA groups of L=0.15 fingers, each group on its own island. The VSS line runs from the cell's
    left-edge VSS strip across the dummies' contacts."""
    x = x0
    for strips, gates in groups:
        vss_dummy(cell, x, y0, w)
        x += DUMMY_WIDTH + ISLAND_GAP
        mos_row(cell, tracks, x, y0, w, 0.15, strips, gates, sd_tracks, gate_tracks, True, None,
                implanted=False)
        x += row_width(len(gates), 0.15) + ISLAND_GAP
    vss_dummy(cell, x, y0, w)
    x += DUMMY_WIDTH
    implants(cell, x0, y0, x, y0 + w, lvt)
    box(cell, "met1", 0.13, Y_DUMMY_VSS - 0.115, x, Y_DUMMY_VSS + 0.115)


def output_half(cell, tracks, qp, qn):
    """Loads, load switches, the upper tap and the output risers shared by the latch and the XOR."""
    # loads
    rp1 = resistor(cell, 15.5, 19.7, 1.41, 4.35)
    rn1 = resistor(cell, 21.5, 19.7, 1.41, 4.35)
    rp3 = resistor(cell, 17.5, 26.13, 1.41, 15.45)
    rn3 = resistor(cell, 19.5, 26.13, 1.41, 15.45)
    via1(cell, rp1[0][0], UPPER_BAND["QP"])
    tracks.add(qp, UPPER_BAND["QP"], rp1[0][0])
    box(cell, "met1", rn1[0][0] - 0.2, 21.5, rn1[0][0] + 0.2, UPPER_BAND["QN"] + 0.16)
    via1(cell, rn1[0][0], UPPER_BAND["QN"])
    tracks.add(qn, UPPER_BAND["QN"], rn1[0][0])
    box(cell, "met1", 15.72, 26.3, 18.69, 28.0)
    box(cell, "met1", 19.72, 26.3, 22.69, 28.0)
    # the load switches run across the top of these, so their VDD ends go up to the strap instead
    for head in (rp3[1], rn3[1]):
        via1(cell, *head)
        via2(cell, *head)
        vline(cell, "met3", head[0], head[1] - 0.2, VDD_STRAP[0] + 0.8)
        via3(cell, head[0], VDD_STRAP[0] + 0.6)

    # load switches
    # one finger each on its side, sharing the VDD strip, which joins a bar up into the rail
    x_pm, x_nm = 23.2, 22.6
    ys = mos_stack(cell, 2.0, 49.5, 20.0, 0.15, ["pm", "VDD", "nm"], Y_RSWB,
                   {"VDD": 0.7, "pm": x_pm + 0.2, "nm": x_nm + 0.2}, pmos=True)
    vline(cell, "met1", 0.7, ys[1] - 0.13, RAIL_VDD[0] + 0.1)
    for net, x, y, top in (("pm", x_pm, ys[0], Y_PM), ("nm", x_nm, ys[2], Y_NM)):
        vline(cell, "met1", x, y - 0.13, top + 0.16)
        via1(cell, x, top)
        tracks.add(net, top, x)
    for x, y in ((X_PM, Y_PM), (X_NM, Y_NM)):
        via1(cell, x, 27.2)
        riser(cell, x, 27.2, y)
    tracks.add("pm", Y_PM, X_PM)
    tracks.add("nm", Y_NM, X_NM)

    # upper substrate tap, and a tap down the left edge under its VSS line
    tap_strip(cell, 0.3, 12.0, Y_UPTAP)
    edge_tap(cell, 0.1, 0.51, Y_PTAP + 0.205, Y_UPTAP - 0.205)
    box(cell, "met1", 0.13, Y_UPTAP - 0.3, 12.0, Y_UPTAP + 0.3)
    box(cell, "met1", 0.13, RAIL_VSS[0], 0.47, Y_UPTAP + 0.3)

    # outputs
    riser(cell, X_QTAP[0], UPPER_BAND["QP"], Y_DP)
    riser(cell, X_QTAP[1], UPPER_BAND["QN"], Y_DN)
    for net, y, x in ((qp, UPPER_BAND["QP"], X_QTAP[0]), (qn, UPPER_BAND["QN"], X_QTAP[1])):
        tracks.add(net, y, x)
    hline(cell, "met2", Y_DP, X_QTAP[0] - 0.2, W)
    hline(cell, "met2", Y_DN, X_QTAP[1] - 0.2, W)

    # tail riser
    riser(cell, X_TAIL, Y_TAILTRACK, LOWER_BAND["tail"])
    tracks.add("tail", Y_TAILTRACK, X_TAIL)
    tracks.add("tail", LOWER_BAND["tail"], X_TAIL)
    return (15.5, 19.7, 22.91, 45.74)


def clock_stubs(cell, tracks, first, second):
    for x, net, y in ((X_CLOCK[0], first, Y_CK), (X_CLOCK[1], second, Y_CKB)):
        vline(cell, "met3", x, 0.0, y + 0.2)
        via2(cell, x, y)
        tracks.add(net, y, x)


def draw_latch():
    cell = layout.create_cell("maize_latch")
    tracks = Tracks()
    rails(cell, 0.0, W, VSS_STACKS, VDD_STACKS)
    tail_row(cell, tracks, 1.7, 10, "tail")

    # clock pair ABBA
    gates = {"CK": Y_CK, "CKB": Y_CKB}
    for x, strips, fingers in ((0.8, ["sk", "sk", "sr"], [None, "CK"]),
                               (3.7, ["tail", "sh", "tail"], ["CKB", "CKB"]),
                               (6.6, ["sr", "sk", "sk"], ["CK", None])):
        mos_row(cell, tracks, x, 10.5, 5.0, 0.15, strips, fingers, LOWER_BAND, gates, False, Y_RSW, lvt=True)
    clock_stubs(cell, tracks, "CK", "CKB")

    # rate switch, one finger at the right edge. Its gate is contacted below the island and climbs
    # over the VBN line on met3.
    y_gate = 3.3
    mos_row(cell, tracks, 23.9, 4.0, 10.0, 0.15, ["sm", "tail"], ["RSW"], LOWER_BAND, {"RSW": y_gate},
            False, y_gate)
    riser(cell, 23.9 + SD + 0.075, y_gate, Y_RSW)

    # skew resistors
    rs3 = resistor(cell, 15.5, 1.6, 2.85, 13.32)
    rs1 = resistor(cell, 19.35, 11.3, 2.85, 3.6)
    box(cell, "met1", 16.7, Y_TAILTRACK - 0.16, 17.1, 1.7)
    via1(cell, 16.9, Y_TAILTRACK)
    tracks.add("tail", Y_TAILTRACK, 16.9)
    for head in (rs3[1], rs1[1]):
        via1(cell, head[0], LOWER_BAND["sm"])
        tracks.add("sm", LOWER_BAND["sm"], head[0])
    box(cell, "met1", rs1[0][0] - 0.2, rs1[0][1], rs1[0][0] + 0.2, LOWER_BAND["sk"] + 0.16)
    via1(cell, rs1[0][0], LOWER_BAND["sk"])
    tracks.add("sk", LOWER_BAND["sk"], rs1[0][0])

    # read and hold pairs, ABBA each on its own island
    # QN ends the read island and QP the hold island, so each output has two end strips and one
    # shared strip. The dummies sit on VSS strips of their own and add nothing to either output.
    matched_row(cell, tracks, 0.8, 22.8, 2.5,
                [(["QN", "sr", "QP", "sr", "QN"], ["dpg", "dng", "dng", "dpg"]),
                 (["QP", "sh", "QN", "sh", "QP"], ["QN", "QP", "QP", "QN"])],
                UPPER_BAND, GATE_BAND, lvt=True)
    for net, x in (("sr", X_SR), ("sh", X_SH)):
        riser(cell, x, LOWER_BAND[net], UPPER_BAND[net])
        tracks.add(net, LOWER_BAND[net], x)
        tracks.add(net, UPPER_BAND[net], x)

    # gate resistors, two series halves each, nested so the joins do not cross
    half = 11.1 / 2
    stripes = {}
    for name, y in (("pa", Y_DP), ("na", Y_DN), ("nb", Y_DN + 1.3), ("pb", Y_DN + 2.6)):
        stripes[name] = resistor(cell, 2.5, y - 0.175, 0.35, half, vertical=False)
    resistor_implants(cell, 2.5, Y_DP - 0.175, 2.5 + half + 2 * HEAD, Y_DN + 2.775)
    for name, y in (("pa", Y_DP), ("na", Y_DN)):
        x = stripes[name][0][0]
        via1(cell, x, y)
        hline(cell, "met2", y, 0.0, x + 0.2)
    inner = stripes["na"][1][0] - 0.6
    box(cell, "met1", inner - 0.15, Y_DN, inner + 0.15, Y_DN + 1.3)
    outer = stripes["pa"][1][0] + 0.6
    via1(cell, outer, Y_DP)
    via1(cell, outer, Y_DN + 2.6)
    box(cell, "met2", outer - 0.16, Y_DP, outer + 0.16, Y_DN + 2.6)
    for name, net, x in (("pb", "dpg", X_DPG), ("nb", "dng", X_DNG)):
        y = stripes[name][0][1]
        via1(cell, x, y)
        riser(cell, x, y, GATE_BAND[net])
        tracks.add(net, GATE_BAND[net], x)

    output_half(cell, tracks, "QP", "QN")
    for net, x in (("QP", X_QTAP[0]), ("QN", X_QTAP[1])):
        via2(cell, x, GATE_BAND[net])
        tracks.add(net, GATE_BAND[net], x)
    resistor_implants(cell, 15.5, 1.6, 22.91, 45.74)
    tracks.draw(cell)
    box(cell, "boundary", 0, 0, W, H)
    return cell


def draw_xor():
    cell = layout.create_cell("maize_xor")
    tracks = Tracks()
    rails(cell, 0.0, W, VSS_STACKS, VDD_STACKS)
    tail_row(cell, tracks, 1.7, 10, "tail")

    # lower pair ABBA, driven from the channel
    lower = {"l1": LOWER_BAND["sr"], "l2": LOWER_BAND["sh"], "tail": LOWER_BAND["tail"]}
    mos_row(cell, tracks, 0.8, 10.5, 5.0, 0.15, ["l1", "l1", "tail", "l2", "tail", "l1", "l1"],
            [None, "BP", "BN", "BN", "BP", None], lower, {"BP": Y_CK, "BN": Y_CKB}, False, Y_RSW, lvt=True)
    clock_stubs(cell, tracks, "BP", "BN")

    # upper quad, two ABBA pairs, outputs alternating at the island ends as in the latch
    upper = {"l1": UPPER_BAND["sr"], "l2": UPPER_BAND["sh"], "YP": UPPER_BAND["QP"], "YN": UPPER_BAND["QN"]}
    gates = {"AP": GATE_BAND["dpg"], "AN": GATE_BAND["dng"]}
    matched_row(cell, tracks, 0.8, 22.8, 2.5,
                [(["YP", "l1", "YN", "l1", "YP"], ["AP", "AN", "AN", "AP"]),
                 (["YN", "l2", "YP", "l2", "YN"], ["AP", "AN", "AN", "AP"])],
                upper, gates, lvt=True)
    for net, x in (("l1", X_SR), ("l2", X_SH)):
        riser(cell, x, lower[net], upper[net])
        tracks.add(net, lower[net], x)
        tracks.add(net, upper[net], x)

    # A inputs from the abutting slave
    for net, x, y in (("AP", X_AP, Y_DP), ("AN", X_AN, Y_DN)):
        hline(cell, "met2", y, 0.0, x + 0.2)
        riser(cell, x, y, gates[net])
        tracks.add(net, gates[net], x)

    output_half(cell, tracks, "YP", "YN")
    resistor_implants(cell, 15.5, 19.7, 22.91, 45.74)
    tracks.draw(cell)
    box(cell, "boundary", 0, 0, W, H)
    return cell


X_RSP, X_RSN, X_RS, X_RQN, X_RVDD, X_RQP = 29.8, 30.6, 34.5, 35.3, 36.1, 46.6
X_BALANCE = 45.3


def draw_latch_rst(latch):
    cell = layout.create_cell("maize_latch_rst")
    cell.insert(kdb.CellInstArray(latch.cell_index(), kdb.Trans()))
    tracks = Tracks()
    vss = (27.6, 29.2, 30.8, 32.4, 36.0, 37.6, 39.2, 40.8, 42.4, 44.0, 45.6, 47.2, 48.8, 50.4)
    vdd = (27.5, 33.0, 38.0, 40.0, 42.0, 44.0, 46.0, 48.0, 50.0)
    rails(cell, W, 2 * W, vss, vdd)
    hline(cell, "met2", Y_DP, W, 2 * W)
    hline(cell, "met2", Y_DN, W, 2 * W)

    # reset tail, 1.5 times the latch tail
    tail_row(cell, tracks, W + 1.8, 15, "rs")

    # reset pair BAAB, idle side into VDD
    # The idle side takes the island ends and their dummies, so QN sees one shared strip.
    band = {"rs": LOWER_BAND["sk"], "QN": LOWER_BAND["sr"], "VDD": LOWER_BAND["sh"], "QP": LOWER_BAND["tail"]}
    mos_row(cell, tracks, 28.0, 10.5, 4.0, 0.15, ["VDD", "VDD", "rs", "QN", "rs", "VDD", "VDD"],
            [None, "RSN", "RSP", "RSP", "RSN", None], band, {"RSP": Y_CK, "RSN": Y_CKB}, False, Y_RSW, lvt=True)

    # QP's copy of that strip: two fingers held off by a VSS gate share a QP strip between VDD
    # strips, so QP carries the same junction, gate edge and overlap as QN
    y_gate = 10.2
    mos_row(cell, tracks, X_BALANCE, 10.5, 4.0, 0.15, ["VDD", "QP", "VDD"], ["VSS", "VSS"], band,
            {"VSS": ("met1", y_gate)}, False, None, lvt=True)
    gates = [X_BALANCE + SD + 0.075 + i * (SD + 0.15) for i in range(2)]
    hline(cell, "met1", y_gate, gates[0], gates[1], 0.32)
    vline(cell, "met1", gates[0], RAIL_VSS[1] - 0.1, y_gate, 0.32)
    riser(cell, X_RQP, band["QP"], Y_DP)
    tracks.add("QP", band["QP"], X_RQP)
    for x, net, y in ((X_RSP, "RSP", Y_CK), (X_RSN, "RSN", Y_CKB)):
        vline(cell, "met3", x, y - 0.2, H)
        via2(cell, x, y)
        tracks.add(net, y, x)
    riser(cell, X_RS, Y_TAILTRACK, band["rs"])
    tracks.add("rs", Y_TAILTRACK, X_RS)
    tracks.add("rs", band["rs"], X_RS)
    riser(cell, X_RQN, band["QN"], Y_DN)
    tracks.add("QN", band["QN"], X_RQN)
    vline(cell, "met3", X_RVDD, band["VDD"] - 0.2, 50.2)
    via2(cell, X_RVDD, band["VDD"])
    via3(cell, X_RVDD, 50.0)
    tracks.add("VDD", band["VDD"], X_RVDD)
    tracks.draw(cell)
    box(cell, "boundary", 0, 0, 2 * W, H)
    return cell


# core: two folded rows around the clock channel

C = 17.2
Y_ROW_A = H + C
GAP = 16.0
# Q3P and Q3N each run between two VSS lines (the row strap or a shield) at equal spacing, so
# the pair loads alike and the clock does not couple into it
CHANNEL = {"Q3P": -1.4, "Q3N": -4.7, "Q5P": -1.4, "Q5N": -4.7, "CK": -8.0, "CKB": -11.5, "YP": -14.0, "YN": -15.5}
SHIELDS = (-3.05, -6.35)
LINE_WIDTH = {"CK": 1.5, "CKB": 1.5, "Q3P": 0.4, "Q3N": 0.4}


def slot_x(k):
    return k * W + (GAP if k > 5 else 0.0)


def line_y(name):
    return Y_ROW_A + CHANNEL[name]


def draw_top(latch, latch_rst, xor):
    top = layout.create_cell("maize_lfsr")
    row_a = ["M1", "S1", "M2", "S2", "M3", None, "S3", "M4", "S4", "M5", "S5"]
    row_b = ["X", "S10", "M10", "S9", "M9", "S8", "M8", "S7", "M7", "S6", "M6"]

    def place_a(k):
        return lambda u, v: (slot_x(k) + u, Y_ROW_A + v)

    def place_b(k):
        return lambda u, v: (slot_x(k) + W - u, H - v)

    stubs = []
    for k, name in enumerate(row_a):
        if name is None:
            continue
        master = latch_rst if name == "M3" else latch
        top.insert(kdb.CellInstArray(master.cell_index(), kdb.Trans(snap(slot_x(k)), snap(Y_ROW_A))))
        stubs.append((place_a(k), name))
    for k, name in enumerate(row_b):
        master = xor if name == "X" else latch
        trans = kdb.Trans(kdb.Trans.R180, snap(slot_x(k) + W), snap(H))
        top.insert(kdb.CellInstArray(master.cell_index(), trans))
        stubs.append((place_b(k), name))

    # clock spine and the drops into it; masters take CKB on their CK pin
    spans = {}

    def drop(at, u, v, line):
        x, y = at(u, v)
        ly = line_y(line)
        vline(top, "met3", x, min(y, ly) - 0.2, max(y, ly) + 0.2)
        via3(top, x, ly)
        lo, hi = spans.get(line, (x, x))
        spans[line] = (min(lo, x), max(hi, x))

    for at, name in stubs:
        if name == "X":
            drop(at, X_CLOCK[0], 0.0, "Q3P")
            drop(at, X_CLOCK[1], 0.0, "Q3N")
            continue
        first, second = ("CKB", "CK") if name.startswith("M") else ("CK", "CKB")
        drop(at, X_CLOCK[0], 0.0, first)
        drop(at, X_CLOCK[1], 0.0, second)

    # data through the channel: Q3 to the XOR, the XOR to M1, and the fold from S5 to M6
    taps = dict((name, at) for at, name in stubs)
    for source, sink, lines in (("S3", None, ("Q3P", "Q3N")), ("X", "M1", ("YP", "YN")),
                                ("S5", "M6", ("Q5P", "Q5N"))):
        drop(taps[source], X_QTAP[0], UPPER_BAND["QP"], lines[0])
        drop(taps[source], X_QTAP[1], UPPER_BAND["QN"], lines[1])
        for line, u, y in ((lines[0], X_DTAP[0], Y_DP), (lines[1], X_DTAP[1], Y_DN)):
            if sink:
                drop(taps[sink], u, y, line)
                via2(top, *taps[sink](u, y))
    for line, (lo, hi) in spans.items():
        hline(top, "met4", line_y(line), lo - 0.3, hi + 0.3, LINE_WIDTH.get(line, 0.5))
    shield = (spans["Q3P"][0] - 1.0, slot_x(6))

    # middle column: rails, straps and bias lines across the gap, bridges between the rows
    gx = slot_x(5) + W
    for base, sign in ((Y_ROW_A, 1), (H, -1)):
        def gy(v):
            return base + sign * v
        tap_strip(top, gx, gx + GAP, gy(Y_PTAP))
        box(top, "met1", gx, gy(RAIL_VSS[0]), gx + GAP, gy(RAIL_VSS[1]))
        box(top, "nwell", gx, gy(47.3), gx + GAP, gy(H))
        tap_strip(top, gx, gx + GAP, gy(Y_NTAP), ptype=False)
        box(top, "met1", gx, gy(RAIL_VDD[0]), gx + GAP, gy(RAIL_VDD[1]))
        box(top, "met4", gx, gy(VSS_STRAP[0]), gx + GAP, gy(VSS_STRAP[1]))
        box(top, "met4", gx, gy(VDD_STRAP[0]), gx + GAP, gy(VDD_STRAP[1]))
        for y in (Y_VBN, Y_RSW, Y_RSWB, Y_DP, Y_DN):
            hline(top, "met2", gy(y), gx, gx + GAP)
    mid = H + C / 2
    vss = (gx + 1.0, gx + 5.0)
    vdd = (gx + 6.0, gx + 12.0)
    box(top, "met3", vss[0], H - VSS_STRAP[1], vss[1], Y_ROW_A + VSS_STRAP[1])
    via3_array(top, vss[0], H - VSS_STRAP[1] + 0.3, vss[1], H - 0.3)
    via3_array(top, vss[0], Y_ROW_A + 0.3, vss[1], Y_ROW_A + VSS_STRAP[1] - 0.3)
    box(top, "met3", vdd[0], H - VDD_STRAP[1], vdd[1], Y_ROW_A + VDD_STRAP[1])
    via3_array(top, vdd[0], H - VDD_STRAP[1] + 0.3, vdd[1], H - VDD_STRAP[0] - 0.3)
    via3_array(top, vdd[0], Y_ROW_A + VDD_STRAP[0] + 0.3, vdd[1], Y_ROW_A + VDD_STRAP[1] - 0.3)
    pin(top, "met3", "VSS", vss[0], mid - 0.5, vss[1], mid + 0.5)
    for y in SHIELDS:
        hline(top, "met4", Y_ROW_A + y, shield[0], shield[1], 0.5)
        via3_array(top, vss[0], Y_ROW_A + y - 0.25, vss[1], Y_ROW_A + y + 0.25)
    pin(top, "met3", "VDD", vdd[0], mid - 0.5, vdd[1], mid + 0.5)
    for net, x, y in (("VBN", gx + 13.0, Y_VBN), ("RSW", gx + 14.0, Y_RSW), ("RSWB", gx + 15.0, Y_RSWB)):
        riser(top, x, H - y, Y_ROW_A + y)
        pin(top, "met3", net, x - 0.2, mid - 0.5, x + 0.2, mid + 0.5)
    for net in ("CK", "CKB"):
        y = line_y(net)
        pin(top, "met4", net, gx + 5.0, y - 0.75, gx + 11.0, y + 0.75)

    # remaining ports: reset inputs at the outer edge, the code output where S10 meets the XOR
    m3 = taps["M3"]
    for net, u in (("RSP", X_RSP), ("RSN", X_RSN)):
        x, y = m3(u, H)
        pin(top, "met3", net, x - 0.2, y - 1.0, x + 0.2, y)
    for net, v in (("QP", Y_DP), ("QN", Y_DN)):
        x, y = place_b(1)(W, v)
        pin(top, "met2", net, x - 0.5, y - 0.15, x + 0.5, y + 0.15)
    box(top, "boundary", 0, 0, slot_x(10) + W, 2 * H + C)
    return top


# the latch alone, for its own extraction
# Labels go in a separate layout's top cell, so the latch that the register places carries none.
LATCH_PORTS = {
    "VDD": ("met4", 11.0, 51.0, 15.0, 53.0), "VSS": ("met4", 11.0, 11.0, 15.0, 13.0),
    "DP": ("met2", 0.0, Y_DP - 0.15, 0.6, Y_DP + 0.15), "DN": ("met2", 0.0, Y_DN - 0.15, 0.6, Y_DN + 0.15),
    "CK": ("met3", X_CLOCK[0] - 0.15, 0.0, X_CLOCK[0] + 0.15, 0.6),
    "CKB": ("met3", X_CLOCK[1] - 0.15, 0.0, X_CLOCK[1] + 0.15, 0.6),
    "QP": ("met2", W - 0.6, Y_DP - 0.15, W, Y_DP + 0.15), "QN": ("met2", W - 0.6, Y_DN - 0.15, W, Y_DN + 0.15),
    "VBN": ("met2", 0.2, Y_VBN - 0.15, 1.2, Y_VBN + 0.15), "RSW": ("met2", 0.2, Y_RSW - 0.15, 1.2, Y_RSW + 0.15),
    "RSWB": ("met2", 0.2, Y_RSWB - 0.15, 1.2, Y_RSWB + 0.15),
}


def write_latch(latch, path):
    alone = kdb.Layout()
    alone.dbu = layout.dbu
    top = alone.create_cell("maize_latch")
    top.copy_tree(latch)
    for net, (metal, x1, y1, x2, y2) in LATCH_PORTS.items():
        pin_layer, label_layer = PIN_LAYERS[metal]
        area = kdb.Box(snap(x1), snap(y1), snap(x2), snap(y2))
        top.shapes(alone.layer(*pin_layer)).insert(area)
        top.shapes(alone.layer(*label_layer)).insert(kdb.Text(net, kdb.Trans(area.center())))
    alone.write(path)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    latch = draw_latch()
    xor = draw_xor()
    latch_rst = draw_latch_rst(latch)
    draw_top(latch, latch_rst, xor)
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "maize_lfsr.gds"))
    write_latch(latch, os.path.join(folder, "maize_latch.gds"))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""SKY130 layout of the charge-sensitive preamplifier (circuits/preamp.spice), written to build/gds/."""
import inspect
import itertools
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = PFET + "_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = NFET + "_lvt"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# contacts
CUT = 0.17
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA = 0.15
VIA2 = 0.2
VIA3 = 0.2

# transistors
SOURCE_DRAIN = 0.29
SHIELDED_SOURCE_DRAIN = 0.53
END_CAP = 0.13
BUS = 0.3
ROW = 0.32
ROW_PITCH = 0.7
ISLAND_GAP = 0.4

# high-resistance poly, contacted through 0.19 x 2.0 um licon slots
SLOT = 2.0
SLOT_PITCH = 0.36
HEAD = SLOT + 0.08
RES_SPACE = 0.4
RES_TAP_SPACE = 0.68

# mim capacitors
CAPM_SPACE = 0.84
PLATE_SPACE = 1.6
CAPM_METAL3_SPACE = 1.34
GUARD = 0.4
TAB = 3.0

# floorplan
LEFT, RIGHT = "left", "right"
ITEM_GAP = 2.0
BANK_GAP = 2.0
TRACK_SPACE = 0.5
TRACK_WIDTH = {"vdd": 3.0, "vss": 3.0, "vddin": 3.0, "ind": 1.5, "fold": 1.5, "pre": 1.5, "pl": 1.5, "fpa": 1.5,
               "ccb": 1.5, "bt": 1.0, "fb": 1.0, "zero": 1.0}
# tracks side by side in this order, so that fb and zero each run between two supplies
SHIELDED = ("vddin", "fb", "vss", "zero", "vdd")
# nets whose connections out of a group keep APART_SPACE from each other
APART = [{"fb", "fpa"}, {"fb", "pre"}, {"zero", "fpa"}, {"zero", "pre"}]
APART_SPACE = 3.0


def snap(value):
    return math.floor(value / GRID + 1e-6) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    box = db.DBox(x0, y0, x1, y1)
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def square(cell, layer, x, y, size):
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(cell, layer, x0, y0, x1, y1, size=CUT, space=LICON_SPACE):
    """Centres an array of square cuts in the box and returns the box that the cuts fill."""
    pitch = size + space
    columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return db.DBox(left, bottom, left + columns * pitch - space, bottom + rows * pitch - space)


def cached(function):
    """Builds each distinct device cell once, so that repeated rows share it."""
    made = {}
    signature = inspect.signature(function)

    def build(layout, *args, **options):
        bound = signature.bind(layout, *args, **options)
        bound.apply_defaults()
        key = (id(layout),) + tuple(bound.arguments.items())[1:]
        if key not in made:
            made[key] = function(layout, *args, **options)
        return made[key]
    return build


def poly_contact(cell, x0, x1, y, mcons=True):
    """A poly bar at y with licons, li and mcons up to a met1 row drawn by the caller."""
    licons = cuts(cell, "licon", x0 + 0.05, y - CUT / 2, x1 - 0.05, y + CUT / 2)
    rect(cell, "poly", min(x0, licons.left - 0.05), y - 0.165, max(x1, licons.right + 0.05), y + 0.165)

    # a li pad 0.37 um long stays clear of the li area rule
    li = rect(cell, "li", licons.left, y - 0.185, licons.right, y + 0.185)
    if mcons:
        cuts(cell, "mcon", li.left, li.bottom, li.right, li.top, space=MCON_SPACE)


@cached
def mos(layout, model, w, l, nf=1, fingers=None, dummies=0, pattern="A", common_gate=False, islands=False, rail=ROW,
        shields=False, row_space=ROW_PITCH - ROW):
    """A row of gate fingers of width w/nf, each strip on met1 down to the met2 row of its net.

    A single device takes `fingers` fingers (default nf), so that parallel devices can be split
    or joined into rows. Otherwise pattern names the devices by their finger pairs in order (such
    as "ABBA" for a matched pair). With islands, every pair has its own diffusion and source, for
    pairs that share no terminal but the gate. The gates of each device, or of all with
    common_gate, go up to a met1 row, and the body tap runs along the bottom. rail widens the met2
    rows of devices that carry more than about 0.3 mA. shields puts li and met1 lines on the body
    over every gate, wider apart, so that source and drain strips see the body rather than each other.
    row_space sets the gap between the met2 rows.
    Pins: s (or sX with islands), b, and dX, gX for each device X (g alone with common_gate).
    """
    single = len(pattern) == 1
    live = [pattern] * (fingers or nf) if single else [device for device in pattern for _ in "ab"]
    if dummies and (len(live) % 2 or islands):
        raise ValueError("dummies need an even count of fingers on one diffusion")
    pmos = "pfet" in model
    width = snap(w / nf)
    source_drain = SHIELDED_SOURCE_DRAIN if shields else SOURCE_DRAIN
    pitch = l + source_drain
    name = f"{model.removeprefix('sky130_fd_pr__')}_w{width:g}_l{l:g}_x{len(live)}"
    name += f"_{pattern}" * (not single) + "_islands" * islands + f"_dummies{dummies}" * bool(dummies)
    name += f"_rail{rail:g}" * (rail != ROW) + "_shielded" * shields
    name += f"_space{row_space:g}" * (abs(row_space - (ROW_PITCH - ROW)) > 1e-6)
    if layout.has_cell(name.replace(".", "p")):
        raise ValueError(f"two different devices would be drawn as {name}")
    cell = layout.create_cell(name.replace(".", "p"))
    pins = {}

    # fingers and strips, on one diffusion or on an island for each pair
    groups = [[device, device] for device in pattern] if islands else [[None] * dummies + live + [None] * dummies]
    gates, strips, diffusions = [], [], []
    x = 0
    for group in groups:
        count = len(group)
        nets = ["s"] * (count + 1)
        inner = range(dummies, count - dummies + 1)
        for strip in inner[1::2]:
            nets[strip] = f"d{group[strip - 1]}"
        if islands:
            nets = [f"s{group[0]}", f"d{group[0]}", f"s{group[0]}"]
        for strip, net in enumerate(nets):
            tied = bool(dummies) and strip not in inner[1:-1]
            strips.append((x + strip * pitch + source_drain / 2, net, tied))
        gates += [(x + finger * pitch + source_drain, device) for finger, device in enumerate(group)]
        diffusions.append((x, x + count * pitch + source_drain))
        x = diffusions[-1][1] + ISLAND_GAP
    length = diffusions[-1][1]

    # met2 rows for the strips below the diffusion, met1 rows for the gates above it
    for index, net in enumerate(dict.fromkeys(net for x, net, tied in strips)):
        top = -0.1 - index * (rail + row_space)
        pins[net] = ("met2", rect(cell, "met2", 0, top - rail, length, top))
    for index, net in enumerate(dict.fromkeys("g" if common_gate else f"g{device}" for device in live)):
        bottom = width + 0.25 + index * ROW_PITCH
        pins[net] = ("met1", rect(cell, "met1", 0, bottom, length, bottom + BUS))
    gate_rows = [box for net, (layer, box) in pins.items() if net[0] == "g"]
    rect(cell, "npc", 0, gate_rows[0].center().y - 0.185, length, gate_rows[-1].center().y + 0.185)

    # diffusion strips, those beside the dummies reaching down to the dummy gates on li
    dummy_row = -0.35
    for left, right in diffusions:
        rect(cell, "diff", left, 0, right, width)
    for x, net, tied in strips:
        licons = cuts(cell, "licon", x - CUT / 2, 0.06, x + CUT / 2, width - 0.06)
        li = rect(cell, "li", x - CUT / 2, dummy_row if tied else licons.bottom - 0.08, x + CUT / 2, licons.top + 0.08)
        mcons = cuts(cell, "mcon", li.left, max(li.bottom, 0), li.right, min(li.top, width), space=MCON_SPACE)
        y = pins[net][1].center().y
        rect(cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        rect(cell, "met1", x - 0.13, y - VIA / 2 - 0.085, x + 0.13, mcons.top + 0.06)

    # gate fingers, each run of fingers on one row joined by a contacted poly bar
    rows = [pins["g" if common_gate else f"g{device}"][1].center().y if device else dummy_row for x, device in gates]
    for (x, device), row in zip(gates, rows):
        rect(cell, "poly", x, -END_CAP if device else dummy_row, x + l, row if device else width + END_CAP)
    for y, run in itertools.groupby(range(len(gates)), key=rows.__getitem__):
        run = list(run)
        poly_contact(cell, gates[run[0]][0], gates[run[-1]][0] + l, y, mcons=y != dummy_row)
    for first in ((0, len(strips) - 1 - dummies) if dummies else ()):
        x0, x1 = strips[first][0] - CUT / 2, strips[first + dummies][0] + CUT / 2
        rect(cell, "li", x0, dummy_row - 0.185, x1, dummy_row + 0.185)
        rect(cell, "npc", x0, dummy_row - 0.185, x1, dummy_row + 0.185)

    # body tap
    lowest = min(box.bottom for layer, box in pins.values())
    body = rect(cell, "met1", 0, lowest - ROW_PITCH + ROW - BUS, length, lowest - ROW_PITCH + ROW)
    pins["b"] = ("met1", body)
    y = body.center().y
    rect(cell, "tap", 0, y - CUT / 2, length, y + CUT / 2)
    cuts(cell, "licon", 0.12, y - CUT / 2, length - 0.12, y + CUT / 2)
    rect(cell, "li", 0, y - CUT / 2, length, y + CUT / 2)
    cuts(cell, "mcon", 0.06, y - CUT / 2, length - 0.06, y + CUT / 2, space=MCON_SPACE)

    # shields over the gates, down to the body tap
    if shields:
        for x, device in gates:
            centre = x + l / 2
            rect(cell, "li", centre - CUT / 2, y, centre + CUT / 2, width + 0.02)
            rect(cell, "met1", centre - 0.07, body.top - 0.01, centre + 0.07, width + 0.02)

    # implants and well
    diff_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    rect(cell, diff_implant, -0.125, -0.125, length + 0.125, width + 0.125)
    rect(cell, tap_implant, -0.125, y - CUT / 2 - 0.125, length + 0.125, y + CUT / 2 + 0.125)
    if pmos:
        rect(cell, "nwell", -0.18, y - CUT / 2 - 0.18, length + 0.18, width + 0.18)
    if model.endswith("_lvt"):
        rect(cell, "lvtn", -0.18, -0.18, length + 0.18, width + 0.18)
    return cell, pins


def capacitor(cell, x, y, w, l):
    """The capm of one sky130_fd_pr__cap_mim_m3_1 unit and the via3 array onto its top plate."""
    rect(cell, "capm", x, y, x + w, y + l)
    cuts(cell, "via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, size=VIA3, space=VIA3)
    return db.DBox(x, y, x + w, y + l)


def plate(cell, layer, region):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(region)


def tab(cell, layer, x, y, height=1.0):
    """A plate's connection, reaching TAB um out of the block's right side at y."""
    return rect(cell, layer, x - 0.5, y - height / 2, x + TAB, y + height / 2)


@cached
def mim(layout, w, l):
    """A sky130_fd_pr__cap_mim_m3_1 unit. Pins: c0 is the top plate on met4, c1 the met3 bottom plate."""
    cell = layout.create_cell(f"cap_mim_m3_1_w{w:g}_l{l:g}".replace(".", "p"))
    rect(cell, "capm", 0, 0, w, l)
    bottom = rect(cell, "met3", -0.2, -0.2, w + 0.2, l + 0.2)
    cuts(cell, "via3", 0.4, 0.4, w - 0.4, l - 0.4, size=VIA3, space=VIA3)
    top = rect(cell, "met4", 0.2, 0.2, w - 0.2, l - 0.2)
    return cell, {"c0": ("met4", top), "c1": ("met3", db.DBox(bottom.left, 0, 0, l))}


def mim_array(layout, name, w, columns, rows):
    """Units of w x w um in a grid on one met3 bottom plate under one met4 top plate. Pins: c0, c1."""
    cell = layout.create_cell(name)
    pitch = w + CAPM_SPACE
    units = [capacitor(cell, column * pitch, row * pitch, w, w) for column in range(columns) for row in range(rows)]
    extent = units[0] + units[-1]
    plate(cell, "met3", db.Region(extent.to_itype(layout.dbu)).sized(200))
    plate(cell, "met4", db.Region(extent.to_itype(layout.dbu)).sized(-200))
    middle = extent.center().y
    return cell, {"c0": ("met4", tab(cell, "met4", extent.right - 0.2, middle + 2)),
                  "c1": ("met3", tab(cell, "met3", extent.right + 0.2, middle - 2))}


def feedback_array(layout, w, columns, rows, hole_columns, hole_rows):
    """Cf_phys, Cf and Cpz, all of one w x w unit under one met4 top plate (pre).

    Cf_phys fills a grid of columns x rows units on the fpa plate, except a block of hole_columns x
    hole_rows in the middle. The block holds two clusters of 4 x 4 units, Cf (fb) above and Cpz
    (zero) below, each on the middle 2 x 2 inside a vss met3 ring and a ring of dummies whose bottom
    plate is tied to the top plate. Each of fb and zero leaves its cluster's centre on met1 under a
    vss met2 shield, so that the two clusters and their wiring are copies of each other.
    Pins: pre on met4, fpa on met3, fb and zero on met1, vss_fb and vss_zero on met2.
    """
    cell = layout.create_cell("cf_array")
    dbu = layout.dbu
    pitch = w + CAPM_SPACE
    width = columns * pitch - CAPM_SPACE
    height = rows * pitch - CAPM_SPACE

    def region(box, grow):
        return db.Region(box.to_itype(dbu)).sized(round(grow / dbu))

    # cf_phys around the block
    first_column, first_row = (columns - hole_columns) // 2, (rows - hole_rows) // 2
    for column in range(columns):
        for row in range(rows):
            if not (first_column <= column < first_column + hole_columns and first_row <= row < first_row + hole_rows):
                capacitor(cell, column * pitch, row * pitch, w, w)
    block = db.DBox(first_column * pitch - CAPM_SPACE + PLATE_SPACE, first_row * pitch - CAPM_SPACE + PLATE_SPACE,
                    (first_column + hole_columns) * pitch - PLATE_SPACE, (first_row + hole_rows) * pitch - PLATE_SPACE)
    whole = db.DBox(0, 0, width, height)
    # the opening round the block leaves most of the plate at its corners, where two units of
    # cf_phys meet diagonally and their bottom plates would otherwise stand closer than 1.2 um
    # uncovered; the corner keeps 1.34 um from the clusters' outer units
    clear = PLATE_SPACE - 0.2
    opening = db.Region()
    for x, y in ((clear, GUARD), (GUARD, clear)):
        opening += db.Region(block.enlarged(x, y).to_itype(dbu))
    plate(cell, "met3", region(whole, 0.2) - opening)
    plate(cell, "met4", region(whole, -0.2))

    # the two clusters, cpz at the bottom of the block and cf at its top
    guard_space = 2 * CAPM_METAL3_SPACE + GUARD
    steps = [0, w + guard_space, 2 * w + guard_space + CAPM_SPACE, 3 * w + 2 * guard_space + CAPM_SPACE]
    cluster = steps[-1] + w
    left = snap(block.center().x - cluster / 2)
    pins = {}
    for net, bottom in (("zero", block.bottom), ("fb", snap(block.top - cluster))):
        active, dummies = [], []
        for column, x in enumerate(steps):
            for row, y in enumerate(steps):
                unit = capacitor(cell, left + x, bottom + y, w, w)
                (active if column in (1, 2) and row in (1, 2) else dummies).append(unit)
        hole = db.DBox(left, bottom, left + cluster, bottom + cluster)
        middle = active[0] + active[-1]
        plate(cell, "met3", region(hole, 0.2) - region(middle, guard_space - 0.2))
        plate(cell, "met3", region(middle, CAPM_METAL3_SPACE + GUARD) - region(middle, CAPM_METAL3_SPACE))
        plate(cell, "met3", region(middle, 0.2))

        # dummies tied to the top plate between their units
        ties = [(hole.left + steps[1] - guard_space / 2, hole.top - w / 2),
                (hole.right - w / 2, hole.bottom + steps[1] - guard_space / 2)]
        for x, y in ties:
            square(cell, "via3", x, y, VIA3)

        # the cluster's net down to met1 at its centre, under the shield out to the right
        centre = middle.center()
        square(cell, "via2", centre.x, centre.y, VIA2)
        square(cell, "via", centre.x, centre.y, VIA)
        square(cell, "met2", centre.x, centre.y, 0.4)
        line = rect(cell, "met1", centre.x - 0.2, centre.y - 0.15, width + TAB, centre.y + 0.15)
        guard_x = middle.right + CAPM_METAL3_SPACE + GUARD / 2
        square(cell, "via2", guard_x, centre.y, VIA2)
        shield = rect(cell, "met2", centre.x + 0.4, centre.y - 0.6, width + 1, centre.y + 0.6)
        low = centre.y - 3
        rect(cell, "met2", shield.right - 0.6, low - 0.3, shield.right, shield.top)
        pins[net] = ("met1", db.DBox(width + 1.5, line.bottom, line.right, line.top))
        pins[f"vss_{net}"] = ("met2", tab(cell, "met2", shield.right - 0.1, low, 0.6))
    pins["pre"] = ("met4", tab(cell, "met4", width - 0.2, height - w / 2))
    pins["fpa"] = ("met3", tab(cell, "met3", width + 0.2, w / 2))
    return cell, pins


def load_caps(layout, cpre_w, ccg_w, cpc_w):
    """Ccg under Cpre on one vss bottom plate, each with its own met4 top, and Cpc above them on a
    vdd bottom plate of its own. Pins: pre, cg, vss, pc, vdd."""
    cell = layout.create_cell("load_caps")
    ccg = capacitor(cell, 0, 0, ccg_w, ccg_w)
    cpre = capacitor(cell, 0, ccg_w + CAPM_SPACE, cpre_w, cpre_w)
    cpc = capacitor(cell, 0, cpre.top + PLATE_SPACE, cpc_w, cpc_w)
    dbu = layout.dbu
    plate(cell, "met3", db.Region((ccg + cpre).to_itype(dbu)).sized(200))
    plate(cell, "met3", db.Region(cpc.to_itype(dbu)).sized(200))
    for unit in (ccg, cpre, cpc):
        plate(cell, "met4", db.Region(unit.to_itype(dbu)).sized(-200))
    right = max(ccg.right, cpre.right)
    return cell, {"cg": ("met4", tab(cell, "met4", ccg.right - 0.2, ccg.center().y)),
                  "pre": ("met4", tab(cell, "met4", cpre.right - 0.2, cpre.center().y)),
                  "vss": ("met3", tab(cell, "met3", right + 0.2, ccg.top + CAPM_SPACE / 2, 0.6)),
                  "pc": ("met4", tab(cell, "met4", cpc.right - 0.2, cpc.center().y)),
                  "vdd": ("met3", tab(cell, "met3", cpc.right + 0.7, cpc.bottom + 1.0, 0.6))}


@cached
def res_high_po(layout, w, l, units=1):
    """A chain of sky130_fd_pr__res_high_po units side by side, joined head to head on met1.

    Pins: r0 and r1 are the ends of the chain, b the substrate tap beside its first unit. Each pin
    box is cut to its own height, so that the three connections leave the cell at different heights.
    """
    cell = layout.create_cell(f"res_high_po_w{w:g}_l{l:g}_x{units}".replace(".", "p"))
    pitch = w + RES_SPACE
    top = l + 2 * HEAD
    slots = max(1, int((w - 0.16 + 0.17) / SLOT_PITCH + 1e-6))
    heads = []
    for unit in range(units):
        x = unit * pitch
        rect(cell, "poly", x, 0, x + w, top)
        rect(cell, "poly_res", x, HEAD, x + w, HEAD + l)
        left = snap(x + (w - slots * SLOT_PITCH + 0.17) / 2)
        pair = []
        for bottom in (HEAD - SLOT, HEAD + l):
            for slot in range(slots):
                rect(cell, "licon", left + slot * SLOT_PITCH, bottom, left + slot * SLOT_PITCH + 0.19, bottom + SLOT)
            li = rect(cell, "li", x, bottom - 0.08, x + w, bottom + SLOT + 0.08)
            mcons = cuts(cell, "mcon", li.left, li.bottom + 0.03, li.right, li.top - 0.03, space=MCON_SPACE)
            metal = rect(cell, "met1", mcons.left - 0.03, mcons.bottom - 0.06, mcons.right + 0.03, mcons.top + 0.06)
            pair.append(metal)
        heads.append(pair)
    right = (units - 1) * pitch + w
    rect(cell, "npc", -0.095, -0.095, right + 0.095, top + 0.095)
    rpm = rect(cell, "rpm", -0.2, -0.2, max(right + 0.2, 1.27 - 0.2), top + 0.2)

    # head to head, alternately at the top and the bottom
    for unit in range(units - 1):
        near, far = heads[unit][unit % 2 == 0], heads[unit + 1][unit % 2 == 0]
        rect(cell, "met1", near.left, near.bottom, far.right, near.top)
    end = heads[-1][(units - 1) % 2 == 0]

    # substrate tap
    x = -RES_TAP_SPACE - CUT
    tap = rect(cell, "tap", x, 0, x + CUT, HEAD)
    cuts(cell, "licon", x, 0.12, x + CUT, HEAD - 0.12)
    rect(cell, "li", x, 0, x + CUT, HEAD)
    mcons = cuts(cell, "mcon", x, 0.06, x + CUT, HEAD - 0.06, space=MCON_SPACE)
    body = rect(cell, "met1", x - 0.03, mcons.bottom - 0.06, x + CUT + 0.03, mcons.top + 0.06)
    rect(cell, "psdm", tap.left - 0.125, rpm.bottom, rpm.right, rpm.top)

    def level(box, y):
        return db.DBox(box.left, y - 0.16, box.right, y + 0.16)

    low = [0.45, 1.15, 1.85]
    r1 = level(end, low[2] if end.bottom < HEAD else end.center().y)
    return cell, {"r0": ("met1", level(heads[0][0], low[0])), "b": ("met1", level(body, low[1])), "r1": ("met1", r1)}


def test_cell(layout, name, device, pins, nets):
    """The device alone under a top cell, with each pin labelled on its metal."""
    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    for pin, net in nets.items():
        layer, box = pins[pin]
        top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(net, db.DTrans(box.center())))
    return top


class Floorplan:
    """Devices stacked in two columns either side of a bank of vertical met3 tracks.

    Each net has a track, shared with other nets whose spans it does not overlap.
    Every pin leaves its device at its own height toward the bank, on met2 from the left column and
    on met4 from the right one, so that no two connections cross on one layer.
    """

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.items = {LEFT: [], RIGHT: []}

    def add(self, side, device, **nets):
        cell, pins = device
        unknown = set(nets) - set(pins)
        if unknown:
            raise KeyError(f"{cell.name} has no pin {', '.join(sorted(unknown))}")
        self.items[side].append((cell, pins, nets))

    def add_group(self, side, *members):
        """Devices side by side as one item, each raised until its connections clear the others'.

        The widest device lies farthest from the bank, and the smaller ones fit between its
        connections. A connection keeps 0.7 um from every other one (APART_SPACE clear between APART
        nets) and clear of the met2 rows that it passes.
        """
        cell = self.layout.create_cell(f"group_{sum(len(items) for items in self.items.values())}")

        def space(net, other):
            return APART_SPACE if {net, other} in APART else 0.36

        group_pins, group_nets, taken = {}, {}, []
        x = 0
        members = sorted(members, key=lambda member: -member[0][0].dbbox().width())
        for index, ((member, pins), nets) in enumerate(members):
            box = member.dbbox()
            heights = [(pins[pin][1].center().y - box.bottom, thickness(*pins[pin]), net) for pin, net in nets.items()]
            own_rows = [(row.bottom - box.bottom, row.top - box.bottom) for layer, row in pins.values() if layer == "met2"]

            def clash(rise):
                return any(abs(y + rise - other) < (size + other_size) / 2 + space(net, other_net)
                           for y, size, net in heights for other, other_size, other_net in taken) or any(
                    low + rise - size / 2 - 0.19 < y < high + rise + size / 2 + 0.19
                    for low, high in own_rows for y, size, net in taken)
            rise = 0
            while clash(rise):
                rise = round(rise + 0.05, 3)
            trans = db.DTrans(x - box.left, rise - box.bottom)
            cell.insert(db.DCellInstArray(member.cell_index(), trans))
            taken += [(y + rise, size, net) for y, size, net in heights]
            for pin, net in nets.items():
                layer, pin_box = pins[pin]
                group_pins[f"{index}.{pin}"] = (layer, trans * pin_box)
                group_nets[f"{index}.{pin}"] = net
            x += box.width() + ITEM_GAP
        self.items[side].append((cell, group_pins, group_nets))

    def build(self, ports):
        # stack each column downward from y = 0
        placed = []
        for side, items in self.items.items():
            y = 0
            for cell, pins, nets in items:
                box = cell.dbbox()
                offset = y - box.top
                placed.append((side, cell, pins, nets, offset))
                y = offset + box.bottom - ITEM_GAP

        # connections at their heights, and one track for each net
        stubs = []
        for side, cell, pins, nets, offset in placed:
            for pin, net in nets.items():
                layer, box = pins[pin]
                stubs.append((net, side, layer, box.moved(0, offset)))
        spans = {}
        for net, side, layer, box in stubs:
            low, high = spans.get(net, (box.center().y, box.center().y))
            spans[net] = (min(low, box.center().y), max(high, box.center().y))
        tracks, columns = {}, []
        for net in sorted(spans, key=lambda net: (-TRACK_WIDTH.get(net, 0.5), spans[net][0])):
            low, high = spans[net]
            width = TRACK_WIDTH.get(net, 0.5)
            for column in columns:
                if column["width"] == width and column["top"] < low - 2.5:
                    break
            else:
                column = {"width": width, "top": -math.inf, "nets": []}
                columns.append(column)
            column["top"] = high
            column["nets"].append(net)
        run = [next(column for column in columns if net in column["nets"]) for net in SHIELDED]
        index = columns.index(run[1])
        columns = [column for column in columns[:index] if column not in run] + run + [
            column for column in columns[index:] if column not in run]
        x = 0
        for column in columns:
            for net in column["nets"]:
                tracks[net] = x + column["width"] / 2
            x += column["width"] + TRACK_SPACE
        bank = x - TRACK_SPACE

        # devices beside the bank, the right column mirrored
        for side, cell, pins, nets, offset in placed:
            box = cell.dbbox()
            if side == LEFT:
                trans = db.DTrans(-BANK_GAP - box.right, offset)
            else:
                trans = db.DTrans(db.DTrans.M90, bank + BANK_GAP + box.right, offset)
            self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
            for pin, net in nets.items():
                layer, box = pins[pin]
                self.connect(side, layer, trans * box, tracks[net], TRACK_WIDTH.get(net, 0.5))

        # tracks and port labels
        for net, (low, high) in spans.items():
            x = tracks[net]
            half = TRACK_WIDTH.get(net, 0.5) / 2
            rect(self.cell, "met3", x - half, low - 1.0, x + half, high + 1.0)
        missing = set(ports) - set(spans)
        if missing:
            raise KeyError(f"ports with no connection: {', '.join(sorted(missing))}")
        for net in ports:
            low, high = spans[net]
            self.cell.shapes(self.layout.layer(*LABELS["met3"])).insert(
                db.DText(net, db.DTrans(db.DVector(tracks[net], (low + high) / 2))))
        return self.cell

    def connect(self, side, layer, box, track, width):
        cell = self.cell
        y = box.center().y
        half = thickness(layer, box) / 2
        narrow = box.width() < 0.6
        if side == LEFT:
            x = box.center().x if narrow else box.right - 0.2
            if layer == "met1":
                square(cell, "via", x, y, VIA)
                if narrow:
                    square(cell, "met1", x, y, 0.32)
            elif layer == "met3":
                square(cell, "via2", x, y, VIA2)
            elif layer == "met4":
                square(cell, "via3", x, y, VIA3)
                rect(cell, "met3", x - 0.2, y - 0.17, x + 0.6, y + 0.17)
                square(cell, "via2", x, y, VIA2)
            rect(cell, "met2", x - 0.2, y - half, track + width / 2, y + half)
            cuts(cell, "via2", track - width / 2 + 0.1, y - half + 0.08, track + width / 2 - 0.1, y + half - 0.08,
                 size=VIA2, space=VIA2)
            return
        x = box.center().x if narrow else box.left + 0.2
        reach = x + (0.8 if half > 0.3 else 0)
        if layer == "met1":
            square(cell, "via", x, y, VIA)
            if narrow:
                square(cell, "met1", x, y, 0.32)
            rect(cell, "met2", x - 0.2, y - 0.16, x + 0.2, y + 0.16)
        if layer in ("met1", "met2"):
            cuts(cell, "via2", x - 0.1, y - half + 0.08, reach + 0.1, y + half - 0.08, size=VIA2, space=VIA2)
            rect(cell, "met3", x - 0.6, y - max(half, 0.17), reach + 0.2, y + max(half, 0.17))
        if layer != "met4":
            cuts(cell, "via3", x - 0.1, y - half + 0.08, reach + 0.1, y + half - 0.08, size=VIA3, space=VIA3)
        rect(cell, "met4", track - width / 2, y - max(half, 0.17), reach + 0.2, y + max(half, 0.17))
        cuts(cell, "via3", track - width / 2 + 0.1, y - half + 0.08, track + width / 2 - 0.1, y + half - 0.08,
             size=VIA3, space=VIA3)


def thickness(layer, box):
    """The height of a pin's connection: a met2 row's own, otherwise that of a single via's pads."""
    return box.height() if layer == "met2" else 0.34


def ports(netlist):
    for line in netlist.read_text().splitlines():
        if line.startswith(".subckt preamp "):
            return line.split()[2:]
    raise ValueError(f"{netlist} has no preamp subcircuit")


def preamp(layout):
    plan = Floorplan(layout, "preamp")
    add, group = plan.add, plan.add_group
    L, R = LEFT, RIGHT

    def member(device, **nets):
        return device, nets

    # compensation, cascode and its boost
    add(L, mim_array(layout, "cc_array", 50, 2, 4), c0="pre", c1="ccb")  # xcc0..7 w=l=50
    group(L, member(mos(layout, NFET, 8, 0.5, 4, pattern="ABBA", common_gate=True, islands=True),
                  dA="cg", dB="bm", sA="da1", sB="da2", g="vcn", b="vss"),  # xbc1, xbc2 w=8 nf=1 each
          member(mos(layout, PFET_LVT, 20, 1, 4, pattern="ABBA", common_gate=True),
               dA="cg", dB="bm", g="bm", s="vdd", b="vdd"),  # xbm1, xbm2 w=20 nf=1 each
          member(mos(layout, PFET_LVT, 160, 1, 16, dummies=1, pattern="ABBA" * 4),
               dA="da1", dB="da2", gA="fold", gB="repf", s="bt", b="vdd"),  # xba1, xba2
          member(mos(layout, NFET_LVT, 100, 0.5, 10, rail=0.6), dA="pre", gA="cg", s="fold", b="vss"))  # xcas
    add(L, mos(layout, PFET, 533.33, 1, 54, fingers=108), dA="bt", gA="pb", s="vdd", b="vdd")  # xbt0..1
    group(L, member(mos(layout, PFET, 106.67, 1, 11), dA="bsg", gA="pb", s="vdd", b="vdd"),  # xbsb
          member(mos(layout, NFET, 8, 16), dA="bsg", gA="bsg", s="vss", b="vss"),  # xbsd
          member(mos(layout, NFET, 60, 16, 6, pattern="ABA", common_gate=True),
               dA="da1", dB="da2", g="bsg", s="vss", b="vss"))  # xbs1, xbs2 in two rows, common centroid
    group(L, member(mos(layout, PFET, 106.67, 1, 11), dA="vcn", gA="pb", s="vdd", b="vdd"),  # xbcb
          member(mos(layout, NFET, 0.5, 4), dA="vcn", gA="vcn", s="vss", b="vss"),  # xbcd
          member(mos(layout, NFET, 60, 16, 6, pattern="BAB", common_gate=True),
               dA="da1", dB="da2", g="bsg", s="vss", b="vss"))

    # cascoded load and its boost
    for row in range(5):
        add(L, mos(layout, PFET, 800, 1, 80, fingers=128), dA="pl", gA="pbf", s="vdd", b="vdd")  # xlds0..7
    group(L, member(mos(layout, NFET, 40, 1, 4, dummies=2, pattern="ABBA"),
                  dA="la1", dB="la2", gA="pl", gB="vlrf", s="lt", b="vss"),  # xla1, xla2
          member(mos(layout, NFET, 20, 1, 2), dA="lt", gA="ib", s="vss", b="vss"),  # xlpt0..1 w=10 each
          member(mos(layout, PFET, 800, 1, 80, pattern="ABBA" * 10, common_gate=True),
               dA="la1", dB="la2", g="pb", s="vdd", b="vdd"))  # xls1, xls2
    group(L, member(mos(layout, PFET, 16, 0.5, 4, pattern="ABBA", common_gate=True, islands=True),
                  dA="pc", dB="lm", sA="la1", sB="la2", g="vcp", b="vdd"),  # xlc1, xlc2 w=16 nf=1 each
          member(mos(layout, NFET, 8, 1, 4, pattern="ABBA", common_gate=True),
               dA="pc", dB="lm", g="lm", s="vss", b="vss"),  # xlm1, xlm2 w=8 nf=1 each
          member(mos(layout, PFET, 1, 4), dA="vcp", gA="vcp", s="vdd", b="vdd"),  # xlcd
          member(mos(layout, NFET, 2, 1), dA="vcp", gA="ib", s="vss", b="vss"),  # xlcb
          member(mos(layout, NFET, 2, 1), dA="vlr", gA="ib", s="vss", b="vss"),  # xlrs
          member(mos(layout, PFET, 800, 1, 80, pattern="ABBA" * 10, common_gate=True),
               dA="la1", dB="la2", g="pb", s="vdd", b="vdd"))

    # feedback, clamp and load capacitors
    add(R, feedback_array(layout, 7.8, 15, 14, 5, 10), pre="pre", fpa="fpa", fb="fb", zero="zero", vss_fb="vss",
        vss_zero="vss")  # xcf0..3, xcpz0..3, xcfp0..159, all w=l=7.8
    group(R, member(load_caps(layout, 25, 30, 32), pre="pre", cg="cg", vss="vss", pc="pc", vdd="vdd"),  # xcpre 25, xccg 30, xcpc 32
          member(res_high_po(layout, 0.35, 50, 20), r0="fb", r1="pre", b="vss"),  # xrf0..19
          member(res_high_po(layout, 0.35, 52.35, 20), r0="zero", r1="pre", b="vss"),  # xrpz0..19
          member(res_high_po(layout, 0.35, 52.5), r0="fpa", r1="pre", b="vss"),  # xrfp0
          member(res_high_po(layout, 0.35, 52.5), r0="fpa", r1="pre", b="vss"),  # xrfp1
          member(res_high_po(layout, 0.35, 30), r0="vddin", r1="icr", b="vss"),  # xricb
          member(res_high_po(layout, 0.35, 13), r0="vdd", r1="vlr", b="vss"),  # xrlr
          member(mos(layout, PFET, 100, 0.15, 10), dA="ccb", gA="pmc", s="vddin", b="vddin"),  # xswc
          member(mos(layout, PFET, 8, 0.15, 2), dA="pmc", gA="pm", s="vddin", b="vddin"),  # xdcp
          member(mos(layout, NFET, 4, 0.15), dA="pmc", gA="pm", s="vss", b="vss"),  # xdcn
          member(mos(layout, PFET_LVT, 2, 0.35), dA="ccb", gA="pm", s="pre", b="vddin"),  # xccp
          member(mos(layout, NFET_LVT, 1, 0.15), dA="ccb", gA="cal", s="pre", b="vss"),  # xccn
          member(res_high_po(layout, 0.35, 50, 3), r0="ccb", r1="vddin", b="vss"))  # xrpd0..2
    add(R, mos(layout, PFET, 800, 0.5, 80, fingers=160, rail=0.6), dA="pre", gA="pc", s="pl", b="vdd")  # xldc0..1

    # overload paths, the reverse path's comparator, fold limit
    group(R, member(res_high_po(layout, 0.35, 59), r0="ovs", r1="vss", b="vss"),  # xrovs
          member(res_high_po(layout, 0.35, 100), r0="cg", r1="gfl", b="vss"),  # xrfl
          member(mos(layout, NFET, 10, 1), dA="fb", gA="gonx", s="pre", b="vss"),  # xon
          member(mos(layout, PFET_LVT, 20, 0.35, 2), dA="pre", gA="rg", s="fb", b="vddin"),  # xop
          member(mos(layout, NFET, 1, 2.5), dA="gfl", gA="ib", s="vss", b="vss"),  # xflb
          member(mos(layout, PFET, 106.67, 1, 11), dA="gon", gA="pb", s="vdd", b="vdd"),  # xonb
          member(mos(layout, NFET, 80, 0.5, 8), dA="gon", gA="gon", s="ovs", b="vss"),  # xonr
          member(mos(layout, PFET, 2, 0.15), dA="gonx", gA="pm", s="gon", b="vdd"),  # xons
          member(mos(layout, NFET, 1, 0.15), dA="gonx", gA="pm", s="vss", b="vss"),  # xonk
          member(mos(layout, NFET, 1, 0.15), dA="rt", gA="cal", s="rtl", b="vss"),  # xrts
          member(mos(layout, NFET, 0.42, 1), dA="rtl", gA="ib", s="vss", b="vss"),  # xrtk
          member(mos(layout, NFET_LVT, 4, 1), dA="rd1", gA="pre", s="rt", b="vss"),  # xrdp
          member(mos(layout, NFET_LVT, 4, 1), dA="rd2", gA="fbf", s="rt", b="vss"),  # xrdn
          member(res_high_po(layout, 0.35, 50, 20), r0="fb", r1="fbf", b="vss"),  # xrif0..19
          member(mim_array(layout, "cif", 35, 1, 1), c0="fbf", c1="vss"),  # xcif
          member(mos(layout, PFET_LVT, 2, 1), dA="rd2", gA="rd2", s="vdd", b="vdd"),  # xrmd
          member(mos(layout, PFET_LVT, 4, 1, 2), dA="rd1", gA="rd2", s="vdd", b="vdd"),  # xrm0, xrm1
          member(mos(layout, PFET_LVT, 2, 0.35), dA="rg2", gA="rd1", s="vdd", b="vdd"),  # xrg
          member(mos(layout, NFET, 0.42, 1), dA="rg2", gA="ib", s="vss", b="vss"),  # xrgk
          member(mos(layout, NFET, 1, 0.15), dA="rg2", gA="pm", s="vss", b="vss"),  # xrgp
          member(mos(layout, PFET, 4, 0.15), dA="rg", gA="rg2", s="vdd", b="vdd"),  # xrip
          member(mos(layout, NFET, 2, 0.15), dA="rg", gA="rg2", s="vss", b="vss"),  # xrin
          member(mos(layout, PFET, 2, 0.15), dA="rg", gA="cal", s="vdd", b="vdd"))  # xrph
    add(R, mos(layout, NFET, 60, 0.15, 6), dA="vddin", gA="gfl", s="fold", b="vss")  # xfl

    # input device and its cascode
    group(R, member(mos(layout, PFET, 800, 0.15, 80, shields=True, row_space=APART_SPACE),
                    dA="fpa", gA="pmb", s="fb", b="vddin"),  # xswi
          member(mos(layout, PFET, 3.75, 0.15), dA="icgr", gA="icgr", s="icr", b="vddin"),  # xicr
          member(mos(layout, NFET, 2, 1), dA="icgr", gA="ib", s="vss", b="vss"),  # xicb
          member(mos(layout, PFET, 600, 0.15, 60, fingers=120, rail=1.5), dA="fold", gA="icg", s="ind", b="vddin"))  # xic0..1
    for row in range(3):
        add(R, mos(layout, PFET_LVT, 1000, 0.5, 100, fingers=200, dummies=2, rail=1.0),
            dA="ind", gA="in", s="vddin", b="vddin")  # xin0..5

    # folding sinks, fingers of 10 um keeping every n-diffusion within 15 um of its tap (LU.2)
    for sink in range(4):
        group(R, member(res_high_po(layout, 10, 2), r0=f"sdeg{sink}", r1="vss", b="vss"),  # xrdeg0..3
              member(mos(layout, NFET, 600, 2, 60, rail=1.0), dA="fold", gA="sg", s=f"sdeg{sink}", b="vss"))  # xsink0..3, nf=30

    # replica and bias
    group(R, member(res_high_po(layout, 1, 5.5), r0="rdeg", r1="vss", b="vss"),  # xrrep
          member(mos(layout, NFET, 25.2, 2, 3), dA="rep", gA="sgr", s="rdeg", b="vss"),  # xbrs
          member(mos(layout, NFET_LVT, 600, 0.5, 60, fingers=120), dA="sgr", gA="ib", s="rep", b="vss"))  # xbrc0..1
    group(R, member(mos(layout, NFET, 2, 1), dA="ib", gA="ib", s="vss", b="vss"),  # xbib
          member(mos(layout, NFET, 8, 1), dA="pb", gA="ib", s="vss", b="vss"),  # xbnp
          member(mos(layout, PFET, 426.67, 1, 43), dA="pb", gA="pb", s="vdd", b="vdd"),  # xbpb
          member(mos(layout, PFET, 426.67, 1, 43), dA="sgr", gA="pb", s="vdd", b="vdd"))  # xbpr

    # mode decode
    group(R, member(mos(layout, PFET, 2, 0.15), dA="dn1", gA="phys", s="vdd", b="vdd"),  # xdnp1
          member(mos(layout, PFET, 2, 0.15), dA="cal", gA="settle", s="dn1", b="vdd"),  # xdnp2
          member(mos(layout, NFET, 1, 0.15), dA="cal", gA="phys", s="vss", b="vss"),  # xdnn1
          member(mos(layout, NFET, 1, 0.15), dA="cal", gA="settle", s="vss", b="vss"),  # xdnn2
          member(mos(layout, PFET, 8, 0.15, 2), dA="pm", gA="cal", s="vdd", b="vdd"),  # xdip1
          member(mos(layout, NFET, 4, 0.15), dA="pm", gA="cal", s="vss", b="vss"),  # xdin1
          member(mos(layout, PFET, 40, 0.15, 8), dA="pmb", gA="pm", s="vddin", b="vddin"),  # xdip2
          member(mos(layout, NFET, 20, 0.15, 4), dA="pmb", gA="pm", s="vss", b="vss"))  # xdin2
    return plan


def tests(layout):
    single = {"dA": "d", "gA": "g", "s": "s", "b": "b"}
    pair = {"dA": "d1", "dB": "d2", "gA": "g1", "gB": "g2", "s": "s", "b": "b"}
    mirror = {"dA": "d1", "dB": "d2", "g": "g", "s": "s", "b": "b"}
    capacitor = {"c0": "c0", "c1": "c1"}
    resistor = {"r0": "r0", "r1": "r1", "b": "vss"}
    return {
        "test_pfet_lvt_w10": (mos(layout, PFET_LVT, 10, 0.5, 2), single),
        "test_pfet_lvt_w100": (mos(layout, PFET_LVT, 100, 0.5, 10, dummies=1), single),
        "test_pfet_w16": (mos(layout, PFET, 16, 0.5, 2), single),
        "test_nfet_w8": (mos(layout, NFET, 8, 1, 2), single),
        "test_nfet_w1": (mos(layout, NFET, 1, 0.15, 1), single),
        "test_nfet_lvt_w10": (mos(layout, NFET_LVT, 10, 0.5, 2), single),
        "test_pair_pfet_lvt": (mos(layout, PFET_LVT, 40, 1, 4, dummies=1, pattern="ABBA"), pair),
        "test_pair_nfet": (mos(layout, NFET, 4, 0.15, 4, dummies=2, pattern="ABBA"), pair),
        "test_mirror_nfet": (mos(layout, NFET, 8, 4, 2, pattern="AB", common_gate=True), mirror),
        "test_mim_7p8": (mim(layout, 7.8, 7.8), capacitor),
        "test_mim_22": (mim(layout, 22, 22), capacitor),
        "test_res_l50": (res_high_po(layout, 0.35, 50), resistor),
        "test_res_chain4": (res_high_po(layout, 0.35, 50, units=4), resistor),
    }


def write(layout, top, path):
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)


def main():
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = preamp(layout).build(ports(ROOT / "circuits" / "preamp.spice"))
    write(layout, top, folder / "preamp.gds")
    box = top.dbbox()
    print(f"preamp: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")

    # device test cells, on request
    if "--tests" in sys.argv[1:]:
        for name, ((device, pins), nets) in tests(layout).items():
            write(layout, test_cell(layout, name, device, pins, nets), folder / f"{name}.gds")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
from pathlib import Path

import gdstk

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# RULES, um
GRID = 0.005
CONT_SIZE = 0.16           # Cnt.a
CONT_PITCH = 0.34          # Cnt.a + Cnt.b
ACTIV_OVER_CONT = 0.07     # Cnt.c
CONT_TO_GATE = 0.11        # Cnt.f
NARROW_CONT_TO_GATE = 0.14 # Gat.d, where the Activ widens for the contact
ACTIV_PAST_GATE = 0.23     # Act.c
GATE_ENDCAP = 0.18         # Gat.c
STACK_GAP = 0.38           # series gates, room for a dummy's contact
VIA_SIZE = 0.19            # V1.a, V2.a
SLOT_PITCH = 0.55          # Metal2 stubs of one replica row

# FLOORPLAN, um
WIDTH = 8.0
STAGE_PITCH = 3.0
STAGES = 16
VSSA_RAIL = (0.0, 0.6)
VDDL_RAIL = (6.45, 7.0)
PTAP = (0.15, 0.45)
NTAP = (6.55, 6.85)
NWELL_X = (4.30, 7.30)
PSD_TAP_X = (0.0, 0.6)
PSD_PMOS_X = (4.43, 6.48)
NMOS_LEFT = 0.8            # first N+ Activ edge
NMOS_RIGHT = 3.99          # last N+ Activ edge
PMOS_LEFT = 4.61           # first P+ Activ edge
PMOS_RIGHT = 6.30          # last P+ Activ edge
VCTRL_X = 2.14             # Metal2 line centres
VPB_X = 5.71
TRACK_X = {"rstop": 2.1, "start": 2.7, "rq": 3.3, "rqb": 4.3, "norr": 5.3, "rstopb": 5.9}
STOP_ROUTE_X = {"rstop": (0.2, 0.45), "rstopb": (6.6, 6.85)}  # over the rails
RAIL_X = {"vssa": 0.3, "vddl": 6.725}
TAP_STUB_START = 4.50      # tap stubs on Metal3, out to the latch side
ROW_A = 0.5                # stage Activ rows, from the stage origin
ROW_B = 1.9
TIE_PITCH = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, CONT, x, y, CONT_SIZE)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA_SIZE)
    square(cell, METAL1, x, y, 0.3)
    square(cell, METAL2, x, y, 0.3)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA_SIZE)
    square(cell, METAL2, x, y, 0.3)
    square(cell, METAL3, x, y, 0.3)


def label(cell, layer, text, x, y, pin=True):
    if pin:
        square(cell, PIN[layer], x, y, 0.2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def tap_stub_length():
    return WIDTH - TAP_STUB_START


def stop_route_length(pitch=STAGE_PITCH, latches=STAGES):
    """The stop route runs past one latch for each stage, at the stage pitch."""
    return latches * pitch


def column_contacts(height):
    """Centres of the contacts in a source or drain column, from the Activ's bottom edge."""
    count = max(1, int((height - 2 * ACTIV_OVER_CONT - CONT_SIZE) / CONT_PITCH + 1e-6) + 1)
    first = (height - (count - 1) * CONT_PITCH) / 2
    return [first + k * CONT_PITCH for k in range(count)]


def mos(cell, x, y, parts):
    """A row of source/drain contacts ("c") and gates ((l, w)) on one Activ strip from x; returns their centres.
    A strip begins and ends with a contact."""
    spacing = CONT_TO_GATE if min(part[1] for part in parts if part != "c") >= 0.3 else NARROW_CONT_TO_GATE
    cursor, centres, previous = x + ACTIV_OVER_CONT, [], None
    for part in parts:
        if part == "c":
            cursor += spacing if previous == "g" else 0
            centres.append(cursor + CONT_SIZE / 2)
            cursor += CONT_SIZE
            previous = "c"
        else:
            cursor += spacing if previous == "c" else STACK_GAP if previous == "g" else 0
            centres.append(cursor + part[0] / 2)
            cursor += part[0]
            previous = "g"

    # a contact's Activ is as tall as the narrower gate beside it, and at least 0.3
    widths = [None if part == "c" else part[1] for part in parts]
    heights = []
    for k, part in enumerate(parts):
        beside = [widths[j] for j in (k - 1, k + 1) if 0 <= j < len(parts) and widths[j]]
        heights.append(max(0.3, min(beside)) if part == "c" else None)

    for k, part in enumerate(parts):
        centre = centres[k]
        if part == "c":
            rect(cell, ACTIV, centre - 0.15, y, centre + 0.15, y + heights[k])
            for offset in column_contacts(heights[k]):
                contact(cell, centre, y + offset)
        else:
            # the Activ runs 0.23 past a gate, or to a contact at least as tall as the gate
            length, width = part
            sides = [spacing if parts[j] == "c" and heights[j] >= width else ACTIV_PAST_GATE for j in (k - 1, k + 1)]
            rect(cell, ACTIV, centre - length / 2 - sides[0], y, centre + length / 2 + sides[1], y + width)
            rect(cell, GATPOLY, centre - length / 2, y - GATE_ENDCAP, centre + length / 2, y + width + GATE_ENDCAP)
            if k + 1 < len(parts) and parts[k + 1] != "c":
                rect(cell, ACTIV, centre + length / 2, y, centre + length / 2 + STACK_GAP, y + min(width, parts[k + 1][1]))
    return centres


def mos_width(parts):
    """Activ length of a mos() strip."""
    gates = [part for part in parts if part != "c"]
    gaps = sum(1 for a, b in zip(parts, parts[1:]) if a != "c" and b != "c")
    joints = sum(1 for a, b in zip(parts, parts[1:]) if (a == "c") != (b == "c"))
    spacing = CONT_TO_GATE if min(g[1] for g in gates) >= 0.3 else NARROW_CONT_TO_GATE
    return 2 * ACTIV_OVER_CONT + parts.count("c") * CONT_SIZE + sum(g[0] for g in gates) + gaps * STACK_GAP + joints * spacing


def gate_pad(cell, x, activ_y, metal_to, neck=True):
    """Poly pad and contact below the Activ at x; Metal1 from the contact down to metal_to."""
    y = activ_y - 0.22
    rect(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if neck:
        rect(cell, GATPOLY, x - 0.065, y, x + 0.065, activ_y)
    contact(cell, x, y)
    rect(cell, METAL1, x - 0.13, metal_to, x + 0.13, y + 0.08)


def stub(cell, x, y, to_x):
    """Metal2 from a via1 at (x, y) to to_x, at least long enough for Metal2's minimum area."""
    low, high = min(x, to_x), max(x, to_x)
    if high - low < 0.6:
        # as tall as the via pads, which would leave a notch between them
        rect(cell, METAL2, (low + high) / 2 - 0.3, y - 0.15, (low + high) / 2 + 0.3, y + 0.15)
    else:
        rect(cell, METAL2, low, y - 0.1, high, y + 0.1)


# SUPPLY BANDS
def bands(cell, y0, y1, ties_from=None, ties_to=None):
    """Rails, ties, wells and implants over [y0, y1]; pieces of neighbouring spans abut."""
    rect(cell, METAL1, VSSA_RAIL[0], y0, VSSA_RAIL[1], y1)
    rect(cell, METAL1, VDDL_RAIL[0], y0, VDDL_RAIL[1], y1)
    ties_from, ties_to = y0 if ties_from is None else ties_from, y1 if ties_to is None else ties_to
    rect(cell, ACTIV, PTAP[0], ties_from, PTAP[1], ties_to)
    rect(cell, ACTIV, NTAP[0], ties_from, NTAP[1], ties_to)
    rect(cell, PSD, PSD_TAP_X[0], y0, PSD_TAP_X[1], y1)
    rect(cell, PSD, PSD_PMOS_X[0], y0, PSD_PMOS_X[1], y1)
    rect(cell, NWELL, NWELL_X[0], y0, NWELL_X[1], y1)


def ties(cell, y0, y1):
    y = y0 + TIE_PITCH / 2
    while y + TIE_PITCH / 2 < y1:
        contact(cell, sum(PTAP) / 2, y)
        contact(cell, sum(NTAP) / 2, y)
        y += TIE_PITCH


# STAGE
# Row A holds the starved inverter, row B the restoring one. Between the series gates of each stack
# a gap is left that holds a contact in the dummy stage, so that both cells share their Activ and gates.
def stage_devices(cell, dummy):
    gap = ["c"] if dummy else []
    nmos = ["c", (2.0, 0.3)] + gap + [(0.13, 0.3), "c"]
    pmos = ["c", (0.13, 0.6)] + gap + [(0.5, 0.3), "c"]
    n_a = mos(cell, NMOS_LEFT, ROW_A, nmos)
    p_a = mos(cell, PMOS_RIGHT - mos_width(pmos), ROW_A, pmos)
    n_b = mos(cell, n_a[-1] - 0.66, ROW_B, ["c", (0.13, 0.3), "c"])
    p_b = mos(cell, p_a[0] - 0.15, ROW_B, ["c", (0.13, 0.6), "c"])
    return n_a, p_a, n_b, p_b


def draw_stage(cell):
    n_a, p_a, n_b, p_b = stage_devices(cell, dummy=False)
    source, starving, switch, x_node = n_a
    x_pmos, p_switch, p_starving, p_source = p_a
    middle = (x_node + x_pmos) / 2

    # input: switch gates joined below row A
    rect(cell, GATPOLY, switch - 0.065, ROW_A - 0.40, p_switch + 0.065, ROW_A - 0.10)
    rect(cell, GATPOLY, switch - 0.065, ROW_A - 0.40, switch + 0.065, ROW_A)
    rect(cell, GATPOLY, p_switch - 0.065, ROW_A - 0.40, p_switch + 0.065, ROW_A)
    contact(cell, middle, ROW_A - 0.25)
    rect(cell, METAL1, middle - 0.13, ROW_A - 0.33, middle + 0.13, ROW_A - 0.12)

    # vctrl and vpb: starving gates contacted below row A, via1 above the contact
    for x in (starving, p_starving):
        rect(cell, GATPOLY, x - 0.15, ROW_A - 0.37, x + 0.15, ROW_A)
        contact(cell, x, ROW_A - 0.22)
        rect(cell, METAL1, x - 0.145, ROW_A - 0.35, x + 0.145, ROW_A + 0.15)
        square(cell, VIA1, x, ROW_A + 0.005, VIA_SIZE)

    # supplies of row A
    rect(cell, METAL1, VSSA_RAIL[1] - 0.1, ROW_A + 0.02, source + 0.08, ROW_A + 0.28)
    rect(cell, METAL1, p_source - 0.08, ROW_A + 0.02, VDDL_RAIL[0] + 0.1, ROW_A + 0.28)

    # x: row A drains up to the restoring gates, joined below row B
    rect(cell, METAL1, x_node - 0.13, ROW_A + 0.07, x_pmos + 0.13, ROW_A + 0.43)
    rect(cell, METAL1, middle - 0.13, ROW_A + 0.07, middle + 0.13, ROW_A + 1.24)
    rect(cell, GATPOLY, n_b[1] - 0.065, ROW_A + 0.96, p_b[1] + 0.065, ROW_A + 1.26)
    rect(cell, GATPOLY, n_b[1] - 0.065, ROW_A + 0.96, n_b[1] + 0.065, ROW_B)
    rect(cell, GATPOLY, p_b[1] - 0.065, ROW_A + 0.96, p_b[1] + 0.065, ROW_B)
    contact(cell, middle, ROW_A + 1.11)

    # supplies of row B
    rect(cell, METAL1, VSSA_RAIL[1] - 0.1, ROW_B + 0.02, n_b[0] + 0.08, ROW_B + 0.28)
    rect(cell, METAL1, p_b[2] - 0.08, ROW_B + 0.17, VDDL_RAIL[0] + 0.1, ROW_B + 0.43)

    # tap: row B drains, riser to the next stage's input, stub toward the latch
    rect(cell, METAL1, n_b[2] - 0.13, ROW_B + 0.07, p_b[0] + 0.13, ROW_B + 0.43)
    rect(cell, METAL1, middle - 0.13, ROW_B + 0.07, middle + 0.13, STAGE_PITCH + ROW_A - 0.12)
    tap_y = ROW_B + 0.9
    via1(cell, middle, tap_y)
    rect(cell, METAL2, middle - 0.15, tap_y - 0.15, middle + 0.5, tap_y + 0.15)
    via2(cell, middle + 0.35, tap_y)
    rect(cell, METAL3, TAP_STUB_START, tap_y - 0.15, TAP_STUB_START + tap_stub_length(), tap_y + 0.15)


def draw_dummy(cell):
    """The stage's devices, each with every terminal on its own rail."""
    n_a, p_a, n_b, p_b = stage_devices(cell, dummy=True)
    starving, switch = n_a[1], n_a[3]
    p_switch, p_starving = p_a[1], p_a[3]

    # row A
    rect(cell, METAL1, VSSA_RAIL[1] - 0.1, ROW_A + 0.02, n_a[-1] + 0.08, ROW_A + 0.28)
    rect(cell, METAL1, p_a[0] - 0.13, ROW_A + 0.07, VDDL_RAIL[0] + 0.1, ROW_A + 0.43)
    for x in (starving, p_starving):
        rect(cell, GATPOLY, x - 0.15, ROW_A - 0.37, x + 0.15, ROW_A)
        contact(cell, x, ROW_A - 0.22)
        rect(cell, METAL1, x - 0.145, ROW_A - 0.35, x + 0.145, ROW_A + 0.15)

    # row B
    rect(cell, METAL1, VSSA_RAIL[1] - 0.1, ROW_B + 0.02, n_b[-1] + 0.08, ROW_B + 0.28)
    rect(cell, METAL1, p_b[0] - 0.13, ROW_B + 0.17, VDDL_RAIL[0] + 0.1, ROW_B + 0.43)

    # switch and restoring gates, each tied down on its own side
    for x in (switch, p_switch):
        rect(cell, GATPOLY, x - 0.15, ROW_A - 0.40, x + 0.15, ROW_A - 0.10)
        rect(cell, GATPOLY, x - 0.065, ROW_A - 0.40, x + 0.065, ROW_A)
        contact(cell, x, ROW_A - 0.25)
        rect(cell, GATPOLY, x - 0.15, ROW_A + 0.96, x + 0.15, ROW_A + 1.26)
        rect(cell, GATPOLY, x - 0.065, ROW_A + 0.96, x + 0.065, ROW_B)
        contact(cell, x, ROW_A + 1.11)
        rect(cell, METAL1, x - 0.13, ROW_A - 0.33, x + 0.13, ROW_B + 0.28 if x == switch else ROW_B + 0.43)


def draw_line_segments(cell, y0, y1):
    """vctrl and vpb on Metal2, the same in every stage."""
    rect(cell, METAL2, VCTRL_X - 0.15, y0, VCTRL_X + 0.15, y1)
    rect(cell, METAL2, VPB_X - 0.15, y0, VPB_X + 0.15, y1)


# REPLICA
class Replica:
    """Rows of one NMOS strip and one PMOS strip, their drains facing each other across the well edge.
    Each terminal reaches its net's Metal3 track, which runs over the devices, by its own Metal2 stub."""

    def __init__(self, cell, y):
        self.cell, self.y, self.tracks = cell, y, {}

    def row(self, nmos, pmos):
        """nmos, pmos: (w, parts), parts being ("c", net) and (l, net), repeated for fingers."""
        cell = self.cell
        devices = []
        for side, (width, parts) in (("n", nmos), ("p", pmos)):
            shape = ["c" if part[0] == "c" else (part[0], width) for part in parts]
            x = NMOS_RIGHT - mos_width(shape) if side == "n" else PMOS_LEFT
            devices.append((side, width, parts, shape, x))

        # terminals, and which of them need a slot
        above, below = [], []
        plans = []
        for side, width, parts, shape, x in devices:
            rail = "vssa" if side == "n" else "vddl"
            contacts = [k for k, part in enumerate(parts) if part[0] == "c"]
            gates = [k for k, part in enumerate(parts) if part[0] != "c"]
            outer = contacts[0] if side == "n" else contacts[-1]
            bar = all(parts[k][1] == rail for k in contacts)
            joined = len({parts[k][1] for k in gates}) == 1 and len(gates) > 1
            plan = {"bar": bar, "joined": joined, "outer": outer, "rail": rail}
            for k in contacts:
                if not bar and not (k == outer and parts[k][1] == rail):
                    above.append((side, k))
            for k in gates[:1] if joined else gates:
                below.append((side, k))
            plans.append(plan)

        height = max(max(0.3, d[1]) for d in devices)
        activ_y = self.y + 0.95 + SLOT_PITCH * max(len(below) - 1, 0)
        slot = {}
        for i, key in enumerate(below):
            slot[key] = activ_y - 0.75 - SLOT_PITCH * i
        for i, key in enumerate(above):
            slot[key] = activ_y + height + 0.45 + SLOT_PITCH * i

        for (side, width, parts, shape, x), plan in zip(devices, plans):
            centres = mos(cell, x, activ_y, shape)
            rail, top = plan["rail"], activ_y + max(0.3, width)
            contacts = [k for k, part in enumerate(parts) if part[0] == "c"]
            gates = [k for k, part in enumerate(parts) if part[0] != "c"]
            offsets = column_contacts(max(0.3, width))
            low, high = activ_y + offsets[0] - 0.08, activ_y + offsets[-1] + 0.08
            for k in contacts:
                net, cx = parts[k][1], centres[k]
                edge = VSSA_RAIL[1] - 0.1 if side == "n" else VDDL_RAIL[0] + 0.1
                if plan["bar"]:
                    rect(cell, METAL1, cx - 0.13, low, cx + 0.13, top + 0.3)
                    if k == plan["outer"]:
                        rect(cell, METAL1, min(edge, cx - 0.13), low, max(edge, cx + 0.13), top + 0.3)
                elif k == plan["outer"] and net == rail:
                    rect(cell, METAL1, min(edge, cx - 0.13), low, max(edge, cx + 0.13), high)
                else:
                    rect(cell, METAL1, cx - 0.13, low, cx + 0.13, slot[(side, k)])
                    self.connect(net, cx, slot[(side, k)])
            if plan["bar"]:
                edge = VSSA_RAIL[1] - 0.1 if side == "n" else VDDL_RAIL[0] + 0.1
                xs = [centres[k] for k in contacts] + [edge]
                rect(cell, METAL1, min(xs) - 0.13, top + 0.05, max(xs) + 0.13, top + 0.3)
            if plan["joined"]:
                first, last = centres[gates[0]], centres[gates[-1]]
                lengths = [parts[k][0] for k in gates]
                rect(cell, GATPOLY, first - lengths[0] / 2, activ_y - 0.37, last + lengths[-1] / 2, activ_y - 0.07)
                for k in gates:
                    rect(cell, GATPOLY, centres[k] - parts[k][0] / 2, activ_y - 0.37, centres[k] + parts[k][0] / 2, activ_y)
                middle = (first + last) / 2
                gate_pad(cell, middle, activ_y, metal_to=slot[(side, gates[0])], neck=False)
                self.connect(parts[gates[0]][1], middle, slot[(side, gates[0])])
            else:
                for k in gates:
                    gate_pad(cell, centres[k], activ_y, metal_to=slot[(side, k)])
                    self.connect(parts[k][1], centres[k], slot[(side, k)])

        last = max(slot[key] for key in above) if above else activ_y + height + 0.3
        self.y = last + SLOT_PITCH - 0.2
        return self.y

    def connect(self, net, x, y):
        via1(self.cell, x, y)
        if net in RAIL_X:
            stub(self.cell, x, y, RAIL_X[net])
            via1(self.cell, RAIL_X[net], y)
        else:
            stub(self.cell, x, y, TRACK_X[net])
            via2(self.cell, TRACK_X[net], y)
            low, high = self.tracks.get(net, (y, y))
            self.tracks[net] = (min(low, y), max(high, y))


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("delay_chain")
    stage = library.new_cell("delay_chain_stage")
    dummy = library.new_cell("delay_chain_dummy")
    for cell, draw in ((stage, draw_stage), (dummy, draw_dummy)):
        draw(cell)
        bands(cell, 0, STAGE_PITCH)
        draw_line_segments(cell, 0, STAGE_PITCH)

    # BOTTOM STRAPS
    rect(top, METAL2, 0, 0.1, WIDTH, 0.6)
    rect(top, METAL2, 0, 0.9, WIDTH, 1.4)
    via1(top, RAIL_X["vssa"], 0.35)
    via1(top, RAIL_X["vddl"], 1.15)
    label(top, METAL2, "vssa", 3.0, 0.35)
    label(top, METAL2, "vddl", 3.0, 1.15)

    # STOP-PATH REPLICA
    replica = Replica(top, 1.7)
    replica.row((0.6, [("c", "vssa"), (0.13, "vddl"), (0.13, "start"), ("c", "rqb")]),
                (0.3, [("c", "rqb"), (0.13, "start"), ("c", "vddl")]))
    replica.row((0.15, [("c", "vssa"), (0.13, "start"), (0.13, "rq"), ("c", "rqb")]),
                (0.15, [("c", "rqb"), (0.6, "rq"), ("c", "vddl")]))
    replica.row((0.3, [("c", "vssa"), (0.13, "rqb"), ("c", "rq")]),
                (0.6, [("c", "rq"), (0.13, "rqb"), ("c", "vddl")]))
    replica.row((0.3, [("c", "vssa"), (0.13, "rq"), ("c", "vssa")]),
                (0.3, [("c", "vddl"), (0.13, "rq"), ("c", "vddl")]))
    replica.row((0.5, [("c", "vssa"), (0.13, "rq"), ("c", "norr"), (0.13, "vssa"), ("c", "vssa")]),
                (1.0, [("c", "norr"), (0.13, "vssa"), (0.13, "rq"), ("c", "vddl")]))
    replica.row((1.0, [("c", "vssa"), (0.13, "norr"), ("c", "rstop")]),
                (2.0, [("c", "rstop"), (0.13, "norr"), ("c", "vddl")]))
    replica.row((0.75, [("c", "vssa"), (0.13, "rstop"), ("c", "rstopb")]),
                (1.5, [("c", "rstopb"), (0.13, "rstop"), ("c", "vddl")]))

    # latch-clock load, in fingers
    replica.row((1.2, [("c", "vssa"), (0.13, "rstop"), ("c", "vssa"), (0.13, "rstop"), ("c", "vssa")]),
                (2.4, [("c", "vddl"), (0.13, "rstop"), ("c", "vddl"), (0.13, "rstop"), ("c", "vddl")]))
    replica_top = replica.row(
        (1.2, [("c", "vssa"), (0.13, "rstopb"), ("c", "vssa"), (0.13, "rstopb"), ("c", "vssa")]),
        (1.2, [("c", "vddl"), (0.13, "rstopb"), ("c", "vddl"), (0.13, "rstopb"), ("c", "vddl")]))

    # MIRROR LEG
    mirror = snap(replica_top + 1.4)
    n_bias = mos(top, NMOS_LEFT, mirror, ["c", (2.0, 0.3), "c"])
    p_bias = mos(top, PMOS_RIGHT - mos_width(["c", (0.5, 0.3), "c"]), mirror, ["c", (0.5, 0.3), "c"])
    for x in (n_bias[1], p_bias[1]):
        rect(top, GATPOLY, x - 0.15, mirror - 0.37, x + 0.15, mirror)
        contact(top, x, mirror - 0.22)
        rect(top, METAL1, x - 0.145, mirror - 0.35, x + 0.145, mirror + 0.15)
        square(top, VIA1, x, mirror + 0.005, VIA_SIZE)
    rect(top, METAL1, VSSA_RAIL[1] - 0.1, mirror + 0.02, n_bias[0] + 0.08, mirror + 0.28)
    rect(top, METAL1, p_bias[2] - 0.08, mirror + 0.02, VDDL_RAIL[0] + 0.1, mirror + 0.28)
    rect(top, METAL1, p_bias[0] - 0.13, mirror + 0.07, p_bias[1], mirror + 0.23)
    rect(top, METAL1, n_bias[2] - 0.13, mirror + 0.07, n_bias[2] + 0.13, mirror + 0.75)
    via1(top, n_bias[2], mirror + 0.6)
    rect(top, METAL2, n_bias[2] - 0.15, mirror + 0.45, VPB_X + 0.15, mirror + 0.75)
    rect(top, METAL2, VCTRL_X - 0.15, mirror - 0.35, VCTRL_X + 0.15, mirror + 1.2)
    rect(top, METAL2, VPB_X - 0.15, mirror - 0.35, VPB_X + 0.15, mirror + 1.2)
    label(top, METAL2, "vctrl", VCTRL_X, mirror - 0.2)

    # DUMMY, STAGES 1 TO 16, DUMMY
    first = snap(mirror + 1.2 + STAGE_PITCH)
    top.add(gdstk.Reference(dummy, (0, first - STAGE_PITCH)))
    for k in range(STAGES):
        top.add(gdstk.Reference(stage, (0, first + k * STAGE_PITCH)))
        label(top, METAL3, f"tap{k + 1}", WIDTH - 0.15, first + k * STAGE_PITCH + ROW_B + 0.9)
    end = first + STAGES * STAGE_PITCH
    top.add(gdstk.Reference(dummy, (0, end)))
    chain_top = end + STAGE_PITCH
    rect(top, METAL2, VCTRL_X - 0.15, mirror + 1.2, VCTRL_X + 0.15, first - STAGE_PITCH)
    rect(top, METAL2, VPB_X - 0.15, mirror + 1.2, VPB_X + 0.15, first - STAGE_PITCH)

    # stage 1 input from rstop, onto the pad where a stage's riser would land
    middle = 4.30
    rect(top, METAL1, middle - 0.155, first - 0.30, middle + 0.155, first + ROW_A - 0.12)
    via1(top, middle, first - 0.10)
    rect(top, METAL2, 3.55, first - 0.25, middle + 0.15, first + 0.05)
    via2(top, 3.75, first - 0.10)
    rect(top, METAL3, STOP_ROUTE_X["rstop"][0], first - 0.25, 3.9, first + 0.05)

    # REPLICA TRACKS AND THE STOP ROUTE
    # rstop runs on Metal3 over the vssa rail and rstopb on Metal2 over the vddl rail. Run over the
    # starving gates, rstop coupled 1 fF into vctrl; run side by side, the two coupled 13 fF.
    jog = replica_top + 0.2
    left, right = STOP_ROUTE_X["rstop"]
    rect(top, METAL3, left, jog - 0.15, TRACK_X["rstop"] + 0.15, jog + 0.15)
    rect(top, METAL3, left, jog - 0.15, right, jog + stop_route_length())
    left, right = STOP_ROUTE_X["rstopb"]
    rect(top, METAL3, TRACK_X["rstopb"] - 0.15, jog - 0.15, right, jog + 0.15)
    via2(top, (left + right) / 2, jog)
    rect(top, METAL2, left, jog - 0.15, right, jog + stop_route_length())
    for net in ("rstop", "rstopb"):
        replica.tracks[net] = (replica.tracks[net][0], jog)
    replica.tracks["start"] = (0.15, replica.tracks["start"][1])
    for net, (low, high) in replica.tracks.items():
        x = TRACK_X[net]
        rect(top, METAL3, x - 0.1, low - 0.15, x + 0.1, high + 0.15)
    label(top, METAL3, "start", TRACK_X["start"], 0.2)
    # a label but no pin, so that testbenches can probe rstop under a layout fault too
    label(top, METAL3, "rstop", sum(STOP_ROUTE_X["rstop"]) / 2, replica_top + 1.0, pin=False)

    # TOP STRAPS
    rect(top, METAL2, 0, chain_top + 0.3, WIDTH, chain_top + 0.8)
    rect(top, METAL2, 0, chain_top + 1.1, WIDTH, chain_top + 1.6)
    via1(top, RAIL_X["vssa"], chain_top + 0.55)
    via1(top, RAIL_X["vddl"], chain_top + 1.35)
    height = chain_top + 1.7

    # supply bands outside the stage cells
    # the ties stop short of the strip's ends, inside the well and implant
    bands(top, 0, first - STAGE_PITCH, ties_from=0.3)
    bands(top, chain_top, height, ties_to=height - 0.3)
    ties(top, 0, height)
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(args.output)


if __name__ == "__main__":
    main()

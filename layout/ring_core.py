#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ring_core.py  Layout of the ring core and its banks
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------

# MOS rows give w and l in um and n fingers; MIM rows give the unit size
# and n units. The widths and counts follow spice/ring_core.spice. The
# switch row is one bank unit's switch, drawn once in every unit cell.
DEVICES = {
    #               model       w      l      n
    "load":        ("pfet_lvt",  7.0,   0.35,  2),
    "pair":        ("nfet",     32.0,   0.15,  4),
    "cross":       ("nfet",      8.0,   0.15,  4),
    "cross_tail":  ("nfet",      4.0,   0.5,   2),
    "tail":        ("nfet",      8.5,   0.5,   2),
    "inject":      ("nfet",      8.5,   0.5,   2),
    "trim_n":      ("nfet",      1.0,   0.15,  1),
    "trim_p":      ("pfet",      2.0,   0.15,  2),
    "switch":      ("nfet",      0.42,  0.15,  1),
    "fixed":       ("mim",       1.0,   1.0,  22),
    "unit_0":      ("mim",       1.0,   1.0,   1),
    "unit_1":      ("mim",       1.0,   1.0,   2),
    "unit_2":      ("mim",       1.0,   1.0,   4),
    "unit_3":      ("mim",       1.0,   1.0,   8),
    "unit_4":      ("mim",       1.0,   1.0,  16),
    "unit_5":      ("mim",       1.0,   1.0,  32),
    "unit_t":      ("mim",       1.0,   1.0,   2),
}

def size(name):
    _, width, length, count = DEVICES[name]
    return width, length, count


def model(name):
    return DEVICES[name][0]


# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ("li", "met1", "met2", "met3", "met4")
CUTS = {"li": ("mcon", 0.17), "met1": ("via1", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PADS = {"li": 0.33, "met1": 0.37, "met2": 0.4, "met3": 0.5, "met4": 0.5}

CONTACT = 0.17          # licon and mcon
GATE_GAP = 0.08         # diffusion contact to gate
END_STRIP = 0.31        # outer source or drain, contact with 0.06 enclosure
INNER_STRIP = 0.33      # shared source or drain
ENDCAP = 0.13
BAR_GAP = 0.34          # diffusion edge to the first gate bar
BAR = 0.33
POLY_SPACE = 0.21
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18
TAP = 0.41
BUS = 0.28

# MIM unit cell
CELL_X = 2.5
CELL_Y = 2.76
CAPM_X = 0.75           # capm corner in its cell
CAPM_Y = 0.96
PLATE_SIDE = 0.14
PLATE_FOOT = 0.41       # plate extension below capm for via2 and via3
TRACK_Y = 0.72          # row track centre in the cell
TRACK_W = 0.28
VIA2_X = 0.75           # plate to track via, left edge in the cell


def nm(value):
    return int(round(value * 200)) * 5


def snap(value):
    """A coordinate on the 5 nm grid, so that offsets from it stay on the grid."""
    return nm(value) / 1000


# ----------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.text = {name: layout.layer(*pair) for name, pair in TEXT.items()}

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box at ({x0:.3f}, {y0:.3f})")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def stack(self, x, y, bottom, top, bottom_pad=True):
        """Centred cuts and pads from one metal up to another."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for layer in levels[0 if bottom_pad else 1:]:
            self.centred(layer, x, y, PADS[layer])
        for layer in levels[:-1]:
            cut, width = CUTS[layer]
            self.centred(cut, x, y, width)

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def column(pitch, cut, low, high):
    """Centres of as many cuts at pitch as fit between low and high, at least one."""
    count = max(1, int((high - low - cut) // pitch + 1e-9) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


# ----------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------

class Row:
    """A row of fingers on one diffusion, with its strips and gate bars.

    owners names the device of each finger, left to right, and nets the net
    of every strip (one more than the fingers). bars lists (owners, side,
    level) for the poly bars that join the gates. Strips whose net is in
    reach get li columns out to that height.
    """

    def __init__(self, canvas, x0, y0, kind, width, length, owners, nets,
                 bars, dummies=False, reach=None):
        self.canvas, self.kind, self.width, self.length = canvas, kind, width, length
        x0, y0 = snap(x0), snap(y0)
        self.y0, self.y1 = y0, y0 + width
        self.owners = (["dummy"] if dummies else []) + list(owners) + (["dummy"] if dummies else [])
        self.nets = ([nets[0]] if dummies else []) + list(nets) + ([nets[-1]] if dummies else [])
        self.reach = reach or {}
        pitch = length + INNER_STRIP
        self.gates = [x0 + END_STRIP + k * pitch for k in range(len(self.owners))]
        self.x0, self.x1 = x0, self.gates[-1] + length + END_STRIP
        self.strips = ([self.gates[0] - GATE_GAP - CONTACT / 2]
                       + [g - INNER_STRIP / 2 for g in self.gates[1:]]
                       + [self.gates[-1] + length + GATE_GAP + CONTACT / 2])
        self.bars = {}
        self.bar_li = {}
        self.contacts = []
        self._draw(bars)

    @staticmethod
    def width_of(fingers, length):
        return 2 * END_STRIP + fingers * length + (fingers - 1) * INNER_STRIP

    def centre(self, finger):
        return self.gates[finger] + self.length / 2

    def _draw(self, bars):
        c = self.canvas
        c.box("diff", self.x0, self.y0, self.x1, self.y1)
        implant = "nsdm" if self.kind.startswith("nfet") else "psdm"
        c.box(implant, self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        if self.kind.endswith("_lvt"):
            c.box("lvtn", self.x0 - LVT, self.y0 - LVT, self.x1 + LVT, self.y1 + LVT)

        # Source and drain contacts
        rows = column(2 * CONTACT, CONTACT, self.y0 + 0.06, self.y1 - 0.06)
        self.li_low = rows[0] - CONTACT / 2 - 0.09
        self.li_high = rows[-1] + CONTACT / 2 + 0.09
        for x, net in zip(self.strips, self.nets):
            for y in rows:
                c.centred("licon", x, y, CONTACT)
            low, high = self.li_low, self.li_high
            if net in self.reach:
                low, high = min(low, self.reach[net]), max(high, self.reach[net])
            c.box("li", x - CONTACT / 2, low, x + CONTACT / 2, high)

        # Gate bars
        owned = {}
        for owners, side, level in bars:
            alone = sum(1 for _, other, _ in bars if other == side) == 1
            self._bar(owners, side, level, alone)
            owned.update(dict.fromkeys(owners))
        for k, owner in enumerate(self.owners):
            if owner == "dummy":
                self._dummy(k)
            elif owner not in owned:
                raise ValueError(f"{owner} has no gate bar")
        self._npc()

    def _bar_y(self, side, level):
        offset = BAR_GAP + level * (BAR + POLY_SPACE)
        if side == "top":
            return self.y1 + offset, self.y1 + offset + BAR
        return self.y0 - offset - BAR, self.y0 - offset

    def _bar(self, owners, side, level, alone):
        c = self.canvas
        own = [k for k, name in enumerate(self.owners) if name in owners]
        active = [k for k, name in enumerate(self.owners) if name != "dummy"]
        span = active if alone or level > 0 else own
        if span is own and any(self.owners[k] not in owners for k in range(own[0], own[-1] + 1)):
            raise ValueError(f"the fingers of {owners} are not side by side")
        low, high = self._bar_y(side, level)
        left = self.gates[span[0]] - 0.06
        right = self.gates[span[-1]] + self.length + 0.06
        c.box("poly", left, low, right, high)
        for k in own:
            if side == "top":
                c.box("poly", self.gates[k], self.y0 - ENDCAP, self.gates[k] + self.length, high)
            else:
                c.box("poly", self.gates[k], low, self.gates[k] + self.length, self.y1 + ENDCAP)
        y = (low + high) / 2
        xs = [self.centre(k) for k in range(span[0], span[-1] + 1)]
        for x in xs:
            c.centred("licon", x, y, CONTACT)
            self.contacts.append((x, y))
        li_left, li_right = min(xs) - CONTACT / 2 - 0.09, max(xs) + CONTACT / 2 + 0.09
        c.box("li", li_left, y - CONTACT / 2, li_right, y + CONTACT / 2)
        for owner in owners:
            self.bars[owner] = (left, right, y)
            self.bar_li[owner] = (li_left, li_right)

    def _dummy(self, k):
        """Dummy gate tied by li to its outer strip, so all its terminals share one net."""
        c = self.canvas
        low, high = self._bar_y("top", 0)
        outer = 0 if k == 0 else len(self.strips) - 1
        inner = 1 if k == 0 else len(self.strips) - 2
        gate_left, gate_right = self.gates[k], self.gates[k] + self.length
        if k == 0:
            pad_left, pad_right = gate_right - BAR, gate_right
        else:
            pad_left, pad_right = gate_left, gate_left + BAR
        c.box("poly", gate_left, self.y0 - ENDCAP, gate_right, high)
        c.box("poly", pad_left, low, pad_right, high)
        x, y = (pad_left + pad_right) / 2, (low + high) / 2
        c.centred("licon", x, y, CONTACT)
        self.contacts.append((x, y))
        ends = [self.strips[outer], x]
        if self.reach.get(self.nets[inner], self.y0) > self.y1:
            ends.append(self.strips[inner])
        c.box("li", min(ends) - CONTACT / 2 - 0.08, y - CONTACT / 2, max(ends) + CONTACT / 2 + 0.08, y + CONTACT / 2)
        c.box("li", self.strips[outer] - CONTACT / 2, self.li_high - 0.1, self.strips[outer] + CONTACT / 2, y + CONTACT / 2)

    def _npc(self):
        for side in ("top", "bottom"):
            found = [(x, y) for x, y in self.contacts if (y > self.y1) == (side == "top")]
            if found:
                xs, ys = [x for x, _ in found], [y for _, y in found]
                self.canvas.box("npc", min(xs) - 0.185, min(ys) - 0.185, max(xs) + 0.185, max(ys) + 0.185)

    def columns(self, net, reach=()):
        """met1 columns with mcons on every strip of net, long enough for reach."""
        c = self.canvas
        mcons = column(0.36, CONTACT, self.li_low, self.li_high)
        xs = [x for x, strip_net in zip(self.strips, self.nets) if strip_net == net]
        for x in xs:
            for m in mcons:
                c.centred("mcon", x, m, CONTACT)
            low = min([mcons[0] - 0.145] + [y - 0.16 for y in reach])
            high = max([mcons[-1] + 0.145] + [y + 0.16 for y in reach])
            c.box("met1", x - 0.13, low, x + 0.13, high)
        return xs

    def bus(self, net, y, left=None, right=None):
        """A met2 bus along the row, tied by via1 to every strip of net."""
        c = self.canvas
        left = min(self.x0 - 0.2, left if left is not None else self.x0)
        right = max(self.x1 + 0.2, right if right is not None else self.x1)
        c.box("met2", left, y - BUS / 2, right, y + BUS / 2)
        for x in self.columns(net, [y]):
            c.centred("via1", x, y, 0.15)


def tap_strip(canvas, x0, x1, y0, kind):
    """Substrate (ptap) or well (ntap) tie with li and met1 along it."""
    c = canvas
    y1 = y0 + TAP
    c.box("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "ptap" else "nsdm"
    c.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    y = (y0 + y1) / 2
    for x in column(2 * CONTACT, CONTACT, x0 + 0.2, x1 - 0.2):
        c.centred("licon", x, y, CONTACT)
    c.box("li", x0 + 0.1, y - CONTACT / 2, x1 - 0.1, y + CONTACT / 2)
    for x in column(0.36, CONTACT, x0 + 0.2, x1 - 0.2):
        c.centred("mcon", x, y, CONTACT)
    c.box("met1", x0 + 0.1, y - 0.13, x1 - 0.1, y + 0.13)
    return y


def switch_unit(canvas, drain_x, y0, width, length, tap_y):
    """One switch finger with its own drain, and its gate bar below.

    The source reaches up to the tap on li, and the drain to a met1 pad
    with a via1 for the row track. Returns the gate contact.
    """
    c = canvas
    drain_x, y0 = snap(drain_x), snap(y0)
    y1 = y0 + width
    gate = drain_x + GATE_GAP + CONTACT / 2
    source = gate + length + INNER_STRIP / 2
    x0 = drain_x - CONTACT / 2 - 0.06
    x1 = source + CONTACT / 2 + 0.06
    c.box("diff", x0, y0, x1, y1)
    c.box("nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    rows = column(2 * CONTACT, CONTACT, y0 + 0.06, y1 - 0.06)
    contact_y = y1 + 0.2

    # Source up to the tap
    for y in rows:
        c.centred("licon", source, y, CONTACT)
    c.box("li", source - CONTACT / 2, rows[0] - CONTACT / 2 - 0.08, source + CONTACT / 2, tap_y)

    # Drain up to its via
    for y in rows:
        c.centred("licon", drain_x, y, CONTACT)
    c.box("li", drain_x - CONTACT / 2, rows[0] - CONTACT / 2 - 0.09, drain_x + CONTACT / 2, contact_y + CONTACT / 2)
    c.centred("mcon", drain_x, contact_y, CONTACT)
    c.box("met1", drain_x - 0.13, contact_y - 0.16, drain_x + 0.13, contact_y + 0.16)
    c.centred("via1", drain_x, contact_y, 0.15)

    # Gate bar under the source
    gate_y = y0 - 0.295
    c.box("poly", gate, y0 - 0.46, source + CONTACT / 2 + 0.05, y0 - 0.13)
    c.box("poly", gate, y0 - 0.46, gate + length, y1 + ENDCAP)
    c.centred("licon", source, gate_y, CONTACT)
    c.box("li", source - 0.165, gate_y - CONTACT / 2 - 0.08, source + 0.165, gate_y + CONTACT / 2)
    c.centred("mcon", source, gate_y, CONTACT)
    c.centred("npc", source, gate_y, CONTACT + 0.2)
    return source, gate_y


def matched_order(first, second, fingers):
    """Fingers of two matched devices, fingers each, in units of two as ABBA ABBA."""
    units = []
    for k in range(fingers // 2):
        units += [first, second] if k % 2 == 0 else [second, first]
    return [name for name in units for _ in range(2)]


def centred_order(outer, outer_count, inner, inner_count):
    """The inner device's fingers in the middle of the outer device's."""
    left = outer_count // 2
    return [outer] * left + [inner] * inner_count + [outer] * (outer_count - left)


def drain_nets(owners, source, drains):
    """Strip nets for fingers in units of two: sources outside, a shared drain inside."""
    nets = [source]
    for k in range(0, len(owners), 2):
        if owners[k] != owners[k + 1]:
            raise ValueError("a shared drain joins two devices")
        nets += [drains[owners[k]], source]
    return nets


# ----------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------

UNIT_ORDER = ("unit_0", "unit_1", "unit_t", "unit_2", "unit_3", "unit_4", "unit_5", "fixed")
COLUMNS = 8
SPINE_COLUMN = 5        # the out spine runs on the left edge of this array column
SPINE_W = 0.6
STRIP_W = 0.4           # top plate strips, just wide enough for their via3
PITCH_M1 = 0.42
DRAIN_X = 1.35          # unit switch drain in its cell, clear of the plate via2
TIE_X = 0.45            # vss tie from plate to row tap, clear of the code lines
LINE_X = 0.35           # first code line from the array edge


def suffix(name):
    return name.split("_")[1]


def unit_net(name):
    return "vss" if name in ("fixed", "filler", "dummy") else "bit_" + suffix(name)


def code_net(name):
    return "trim" if suffix(name) == "t" else "code_" + suffix(name)


class Bank:
    """One output's bank: code buses and the unit array with its dummy ring.

    Every unit cell carries its own switch under its plate, with its own
    drain, drain stack and share of the row track, so that an open unit
    sees the same plate wiring at every weight. Code lines come up the
    dummy columns and run along the row under the gates.
    """

    def __init__(self, layout):
        self.cell = layout.create_cell("ring_core_bank")
        self.canvas = Canvas(layout, self.cell)
        self._arrange()
        self.width = (COLUMNS + 2) * CELL_X
        self.spine_x = SPINE_COLUMN * CELL_X

        # Unit switch and row tap, in cell coordinates
        width, length, _ = size("switch")
        self.switch_y = TRACK_Y - 0.2 - width
        self.row_tap_y = self.switch_y + width + 0.34 + TAP / 2

        # Vertical plan: code buses, tap, array
        self.codes = sorted({code_net(name) for name in UNIT_ORDER if name != "fixed"},
                            key=lambda net: (net == "trim", net))
        self.bus_y = {net: 0.4 + k * PITCH_M1 for k, net in enumerate(self.codes)}
        self.tap_y = max(self.bus_y.values()) + 0.5
        self.array_y = self.tap_y + TAP + 0.3

        for net, y in self.bus_y.items():
            self.canvas.box("met2", 0, y - BUS / 2, self.width, y + BUS / 2)
        self._tap()
        self._array()
        self._switches()
        self._code_lines()

    def _arrange(self):
        """Sites of the active array, bottom row first.

        The fixed load fills the bottom rows, with the trim at the left
        end of its part row. Above it, each small bit takes the left end
        of a row between rows of the largest bit, which fills the rest of
        those rows. The other whole-row bits close the array, largest
        first.

        A small unit then has the dummy column on one side and other bits
        on the rest. Coupling between the plates of two bits leaves the
        fitted weights alone, while coupling to vss makes a unit light.
        """
        counts = {name: size(name)[2] for name in UNIT_ORDER}
        if len({size(name)[:2] for name in UNIT_ORDER}) != 1:
            raise ValueError("every bank capacitor must be the same unit")
        self.unit_w, self.unit_l, _ = size("fixed")
        bits = sorted((name for name in UNIT_ORDER if name not in ("fixed", "unit_t")),
                      key=lambda name: counts[name])
        largest = bits[-1]
        small = [name for name in bits if counts[name] < COLUMNS]
        whole = [name for name in bits[:-1] if counts[name] >= COLUMNS]
        rows = []

        # Fixed load and trim
        fixed_left = counts["fixed"]
        while fixed_left >= COLUMNS:
            rows.append(["fixed"] * COLUMNS)
            fixed_left -= COLUMNS
        if fixed_left + counts["unit_t"] != COLUMNS:
            raise ValueError("the trim and the rest of the fixed load do not fill a row")
        rows.append(["unit_t"] * counts["unit_t"] + ["fixed"] * fixed_left)

        # Small bits between rows of the largest
        largest_left = counts[largest] - COLUMNS
        rows.append([largest] * COLUMNS)
        for name in small:
            beside = COLUMNS - counts[name]
            rows.append([name] * counts[name] + [largest] * beside)
            largest_left -= beside
        if largest_left < 0:
            raise ValueError(f"{largest} is too small to flank every small bit")
        while largest_left >= COLUMNS:
            rows.append([largest] * COLUMNS)
            largest_left -= COLUMNS
        if largest_left:
            rows.append(["filler"] * (COLUMNS - largest_left) + [largest] * largest_left)

        # Other whole-row bits, largest first
        for name in reversed(whole):
            if counts[name] % COLUMNS:
                raise ValueError(f"{name} does not fill whole rows")
            rows += [[name] * COLUMNS for _ in range(counts[name] // COLUMNS)]
        self.sites = rows
        self.rows = len(rows)

    def site(self, row, col):
        """What sits at array row and column, counting the dummy ring."""
        if row in (0, self.rows + 1) or col in (0, COLUMNS + 1):
            return "dummy"
        return self.sites[row - 1][col - 1]

    def segments(self):
        """Row-track segments of the switched nets: (row, first column, last column, net)."""
        found = []
        for row in range(1, self.rows + 1):
            start = 1
            for col in range(2, COLUMNS + 3):
                net = unit_net(self.site(row, start))
                if col == COLUMNS + 2 or unit_net(self.site(row, col)) != net:
                    if net != "vss":
                        found.append((row, start, col - 1, net))
                    start = col
        return found

    def row_y(self, row):
        return self.array_y + row * CELL_Y

    # Substrate tap below the array
    def _tap(self):
        c, y0 = self.canvas, self.tap_y
        y = y0 + TAP / 2
        c.box("tap", 0, y0, self.width, y0 + TAP)
        c.box("psdm", -IMPLANT, y0 - IMPLANT, self.width + IMPLANT, y0 + TAP + IMPLANT)
        for x in column(2 * CONTACT, CONTACT, 0.2, self.width - 0.2):
            c.centred("licon", x, y, CONTACT)
        c.box("li", 0, y - CONTACT / 2, self.width, y + CONTACT / 2)
        self.tap_centre = y

    # Unit array with its dummy ring
    def _array(self):
        c = self.canvas
        for row in range(self.rows + 2):
            y = self.row_y(row)
            for col in range(COLUMNS + 2):
                x = col * CELL_X
                name = self.site(row, col)
                cx, cy = x + CAPM_X, y + CAPM_Y
                c.box("capm", cx, cy, cx + self.unit_w, cy + self.unit_l)
                c.box("met3", cx - PLATE_SIDE, cy - PLATE_FOOT, cx + self.unit_w + PLATE_SIDE,
                      cy + self.unit_l + PLATE_SIDE)
                mid_x, mid_y = cx + self.unit_w / 2, cy + self.unit_l / 2
                c.centred("via3", mid_x, mid_y, 0.2)
                c.box("via2", x + VIA2_X, cy - 0.34, x + VIA2_X + 0.2, cy - 0.14)
                if name in ("dummy", "filler"):
                    # Top plate tied to the bottom plate, which is on vss
                    c.box("via3", mid_x - 0.1, cy - 0.34, mid_x + 0.1, cy - 0.14)
                    c.box("met4", mid_x - 0.165, cy - 0.405, mid_x + 0.165, mid_y + 0.165)
                if unit_net(name) == "vss":
                    # Plate down to the row tap
                    tie = x + (CELL_X - TIE_X if col == COLUMNS + 1 else TIE_X)
                    low, high = sorted((tie, x + VIA2_X + 0.1))
                    c.box("met2", low - 0.185, y + TRACK_Y - TRACK_W / 2, high + 0.185, y + TRACK_Y + TRACK_W / 2)
                    c.centred("via1", tie, y + TRACK_Y, 0.15)
                    c.centred("mcon", tie, y + self.row_tap_y, CONTACT)
                    c.box("met1", tie - 0.13, y + TRACK_Y - 0.16, tie + 0.13, y + self.row_tap_y + 0.145)

            # Row track of each bit, from its first plate via to its last drain
            track = y + TRACK_Y
            for found, first, last, net in self.segments():
                if found == row:
                    c.box("met2", first * CELL_X + VIA2_X - 0.085, track - TRACK_W / 2,
                          last * CELL_X + DRAIN_X + 0.16, track + TRACK_W / 2)

            # Row tap for the unit switches
            tap = y + self.row_tap_y
            c.box("tap", 0, tap - TAP / 2, self.width, tap + TAP / 2)
            c.box("psdm", -IMPLANT, tap - TAP / 2 - IMPLANT, self.width + IMPLANT, tap + TAP / 2 + IMPLANT)
            for x in column(2 * CONTACT, CONTACT, 0.2, self.width - 0.2):
                c.centred("licon", x, tap, CONTACT)
            c.box("li", 0, tap - CONTACT / 2, self.width, tap + CONTACT / 2)

            # Top plate strip across the active units
            active = [col for col in range(COLUMNS + 2) if self.site(row, col) not in ("dummy", "filler")]
            if active:
                mid = y + CAPM_Y + self.unit_l / 2
                c.box("met4", active[0] * CELL_X + 0.3, mid - STRIP_W / 2,
                      (active[-1] + 1) * CELL_X - 0.3, mid + STRIP_W / 2)

        # Spine joining the strips, down to the cell edge
        top = self.row_y(self.rows) + CAPM_Y + self.unit_l / 2 + STRIP_W / 2
        c.box("met4", self.spine_x - SPINE_W / 2, 0, self.spine_x + SPINE_W / 2, top)

        # Ring of vss on met2 through the dummy columns, down to the tap
        bottom = self.array_y + TRACK_Y - TRACK_W / 2
        top = self.row_y(self.rows + 1) + TRACK_Y + TRACK_W / 2
        c.box("met2", 0.3, bottom, 0.6, top)
        c.box("met2", self.width - 0.6, bottom, self.width - 0.3, top)
        x, track = self.width - 0.45, self.array_y + TRACK_Y
        c.centred("via1", x, track, 0.15)
        c.centred("mcon", x, self.tap_centre, CONTACT)
        c.box("met1", self.width - 0.6, self.tap_centre - 0.145, self.width, track + 0.16)

    # One switch a unit, under its plate
    def _switches(self):
        c = self.canvas
        width, length, _ = size("switch")
        self.gates = {}
        for row in range(1, self.rows + 1):
            y = self.row_y(row)
            for col in range(1, COLUMNS + 1):
                net = unit_net(self.site(row, col))
                if net == "vss":
                    continue
                gate = switch_unit(c, col * CELL_X + DRAIN_X, y + self.switch_y, width, length,
                                   y + self.row_tap_y)
                self.gates.setdefault((net, row), []).append(gate)

        # Links between the row tracks of a bit, in a column both rows share
        rows = {}
        for row, first, last, net in self.segments():
            rows.setdefault(net, []).append((row, first, last))
        for net, found in rows.items():
            for (row, first, last), (above, first_above, last_above) in zip(found, found[1:]):
                if above != row + 1:
                    raise ValueError(f"the rows of {net} are not side by side")
                col = max(first, first_above)
                if col > min(last, last_above):
                    raise ValueError(f"the rows {row} and {above} of {net} share no column")
                x = col * CELL_X + DRAIN_X
                c.box("met2", x - 0.14, self.row_y(row) + TRACK_Y, x + 0.14, self.row_y(above) + TRACK_Y)

    # Code lines up the dummy columns and along the gates
    def _code_lines(self):
        c = self.canvas
        sides = {"left": [], "right": []}
        for name in UNIT_ORDER:
            if name == "fixed":
                continue
            net = unit_net(name)
            found = [(first, last) for _, first, last, other in self.segments() if other == net]
            if any(first != 1 for first, _ in found):
                side = "right"
            elif any(last != COLUMNS for _, last in found):
                side = "left"
            else:
                side = "left" if len(sides["left"]) <= len(sides["right"]) else "right"
            sides[side].append(name)

        for side, names in sides.items():
            names.sort(key=lambda name: max(row for net, row in self.gates if net == unit_net(name)))
            reached = 0
            for k, name in enumerate(names):
                net, code = unit_net(name), code_net(name)
                offset = LINE_X + k * PITCH_M1
                x = CELL_X - offset if side == "left" else (COLUMNS + 1) * CELL_X + offset
                if x - 0.13 < TIE_X + 0.27 or x + 0.13 > self.width - TIE_X - 0.27:
                    raise ValueError(f"no room for the {code} line on the {side}")
                rows = sorted(row for other, row in self.gates if other == net)
                if rows[0] <= reached:
                    raise ValueError(f"the {code} line would cross another")
                reached = rows[-1]
                top = 0
                for row in rows:
                    gates = self.gates[(net, row)]
                    y = gates[0][1]
                    ends = [gate for gate, _ in gates] + [x]
                    c.box("met1", min(ends) - 0.145, y - 0.13, max(ends) + 0.145, y + 0.13)
                    top = max(top, y)
                bus = self.bus_y[code]
                c.box("met1", x - 0.13, bus - 0.16, x + 0.13, top + 0.13)
                c.centred("via1", x, bus, 0.15)


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

LINK_X = 2.0            # met3 links from the pair to the loads and tails
CROSS_X = 0.4           # cross pair gate bars to the output buses
MAIN_X = 1.2            # met4 lines: outputs at -MAIN_X, inputs at +MAIN_X
GATE_STUB_X = -4.5
WIRE = 0.34           # met3 and met4 signal wires, just wide enough for via3


class Stage:
    """One CML stage, centred on x = 0: tails, pair, cross pair and loads from the bottom up.

    Its taps and well are drawn in the top cell, across the whole row.
    """

    def __init__(self, layout):
        self.cell = layout.create_cell("ring_core_stage")
        c = self.canvas = Canvas(layout, self.cell)
        self.ptap_y = TAP / 2

        # Tail and injection devices
        tail_w, tail_l, tail_n = size("tail")
        inject_w, inject_l, inject_n = size("inject")
        finger = tail_w / tail_n
        if abs(inject_w / inject_n - finger) > 1e-9 or inject_l != tail_l:
            raise ValueError("tail and injection fingers must match")
        owners = centred_order("tail", tail_n, "inject", inject_n)
        nets = ["vss" if k % 2 == 0 else "tail" for k in range(len(owners) + 1)]
        x0 = -Row.width_of(len(owners), tail_l) / 2
        tails = Row(c, x0, TAP + 0.34, model("tail"), finger, tail_l, owners, nets,
                    [(("inject",), "top", 0), (("tail",), "top", 1)], reach={"vss": self.ptap_y})
        self.tail_bus = tails.y0 + finger / 2
        tails.bus("tail", self.tail_bus, -LINK_X - 0.3, LINK_X + 0.3)
        left, right, self.inject_y = tails.bars["inject"]
        self.vbn_y = tails.bars["tail"][2]
        inject_x = snap((left + right) / 2)
        c.stack(inject_x, self.inject_y, "li", "met2")
        c.box("met2", GATE_STUB_X, self.inject_y - 0.14, inject_x, self.inject_y + 0.14)
        self._bar_line(tails, "tail", self.vbn_y)

        # Tail of the cross pair, beside the others on vbn
        width, length, fingers = size("cross_tail")
        crosst = Row(c, tails.x1 + 0.2 + 0.6, tails.y1 - width / fingers, model("cross_tail"), width / fingers, length,
                     ["cross_tail"] * fingers, ["vss" if k % 2 == 0 else "cross" for k in range(fingers + 1)],
                     [(("cross_tail",), "top", 1)], reach={"vss": self.ptap_y})
        self._bar_line(crosst, "cross_tail", self.vbn_y)
        cross_y = crosst.y0 + 0.3
        cross_x = crosst.columns("cross", [cross_y])[-1]
        c.centred("via1", cross_x, cross_y, 0.15)
        c.stack(cross_x, cross_y, "met2", "met3")

        # Differential pair
        pair_w, pair_l, pair_n = size("pair")
        finger = pair_w / pair_n
        owners = matched_order("pair_p", "pair_n", pair_n)
        nets = drain_nets(owners, "tail", {"pair_p": "out_p", "pair_n": "out_n"})
        x0 = -Row.width_of(len(owners) + 2, pair_l) / 2
        pair_y = self.vbn_y + BAR / 2 + 0.3 + BAR + BAR_GAP + 0.02
        pair = Row(c, x0, pair_y, model("pair"), finger, pair_l, owners, nets,
                   [(("pair_p",), "top", 0), (("pair_n",), "bottom", 0)], dummies=True)
        self.centre_y = pair.y0 + finger / 2
        self.out_y = {"out_p": pair.y1 - 0.5, "out_n": pair.y0 + 0.5}
        pair.bus("out_n", self.out_y["out_n"])
        pair.bus("tail", self.centre_y)
        pair.bus("out_p", self.out_y["out_p"])
        self.in_y = {"in_p": pair.bars["pair_p"][2], "in_n": pair.bars["pair_n"][2]}
        for net in ("in_p", "in_n"):
            c.stack(MAIN_X, self.in_y[net], "li", "met4")
        for net in ("out_p", "out_n"):
            c.stack(-MAIN_X, self.out_y[net], "met2", "met4", bottom_pad=False)
        self._link(-LINK_X, self.tail_bus, self.centre_y)

        # Cross-coupled pair, each gate bar beside the bus of the other output
        cross_w, cross_l, cross_n = size("cross")
        finger = cross_w / cross_n
        owners = matched_order("cross_p", "cross_n", cross_n)
        nets = drain_nets(owners, "cross", {"cross_p": "out_p", "cross_n": "out_n"})
        x0 = -Row.width_of(len(owners) + 2, cross_l) / 2
        top = pair.bars["pair_p"][2] + BAR / 2
        cross = Row(c, x0, top + 0.4 + BAR + BAR_GAP, model("cross"), finger, cross_l, owners, nets,
                    [(("cross_p",), "top", 0), (("cross_n",), "bottom", 0)], dummies=True)
        buses = {"out_p": cross.y0 + 0.3, "cross": (cross.y0 + cross.y1) / 2, "out_n": cross.y1 - 0.3}
        for net, y in buses.items():
            cross.bus(net, y, -LINK_X - 0.3, max(LINK_X, cross_x) + 0.3)
        for owner, gate, x in (("cross_p", "out_n", -CROSS_X), ("cross_n", "out_p", CROSS_X)):
            y = cross.bars[owner][2]
            c.stack(x, y, "li", "met2")
            c.box("met2", x - 0.14, min(y, buses[gate]), x + 0.14, max(y, buses[gate]))
        c.centred("via2", cross_x, buses["cross"], 0.2)
        c.box("met3", cross_x - 0.15, cross_y, cross_x + 0.15, buses["cross"] + 0.25)
        c.centred("met3", cross_x, buses["cross"], PADS["met3"])

        # Room for a tap between the cross pair and the well
        top = cross.bars["cross_p"][2] + BAR / 2
        self.ptap2_y = top + 0.3 + TAP / 2
        self.well_y = self.ptap2_y + TAP / 2 + 0.17

        # Loads in the well
        load_w, load_l, load_n = size("load")
        finger = load_w / load_n
        owners = matched_order("load_p", "load_n", load_n)
        nets = drain_nets(owners, "vdd", {"load_p": "out_p", "load_n": "out_n"})
        x0 = -Row.width_of(len(owners) + 2, load_l) / 2
        load_y = self.well_y + 0.05 + BAR + BAR_GAP
        self.ntap_y = load_y + finger + BAR_GAP + BAR + 0.3 + TAP / 2
        loads = Row(c, x0, load_y, model("load"), finger, load_l, owners, nets,
                    [(("load_p", "load_n"), "bottom", 0)], dummies=True, reach={"vdd": self.ntap_y})
        low, high = loads.y0 + 0.025 + BUS / 2, loads.y1 - 0.025 - BUS / 2
        loads.bus("out_n", low, -LINK_X - 0.3, LINK_X + 0.3)
        loads.bus("out_p", high, -LINK_X - 0.3, LINK_X + 0.3)
        self.vbp_y = loads.bars["load_p"][2]
        self._bar_line(loads, "load_p", self.vbp_y)
        self._link(-LINK_X, self.out_y["out_p"], high, [buses["out_p"]])
        self._link(LINK_X, self.out_y["out_n"], low, [buses["out_n"]])
        self.load_y = load_y
        self.top = self.ntap_y + TAP / 2 + WELL

    def _bar_line(self, row, owner, y):
        """mcons along a gate bar under a met1 line."""
        c = self.canvas
        left, right, _ = row.bars[owner]
        li_left, li_right = row.bar_li[owner]
        for x in column(0.36, CONTACT, max(left + 0.1, li_left), min(right - 0.1, li_right)):
            c.centred("mcon", x, y, CONTACT)
        c.box("met1", left, y - 0.13, right, y + 0.13)

    def _link(self, x, y0, y1, between=()):
        """met3 between two met2 buses, tied to more buses on its way."""
        c = self.canvas
        for y in (y0, y1, *between):
            c.centred("via2", x, y, 0.2)
            c.centred("met3", x, y, PADS["met3"])
        c.box("met3", x - 0.15, min(y0, y1) - 0.25, x + 0.15, max(y0, y1) + 0.25)


# ----------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------

TRACK_PITCH = 2.0
BUNDLE_PITCH = 0.8
OUTPUTS = ("out1", "out2", "out3")


def trim_inverter(canvas, x0, stage):
    """Enable inverter of the lock trim, left of the first stage."""
    c = canvas
    width, length, fingers = size("trim_n")
    lower = Row(c, x0, TAP + 0.34, model("trim_n"), width / fingers, length, ["trim_n"] * fingers,
                ["vss" if k % 2 == 0 else "trim" for k in range(fingers + 1)],
                [(("trim_n",), "top", 0)], reach={"vss": stage.ptap_y})
    width, length, fingers = size("trim_p")
    upper = Row(c, x0, stage.load_y, model("trim_p"), width / fingers, length, ["trim_p"] * fingers,
                ["vdd" if k % 2 == 0 else "trim" for k in range(fingers + 1)],
                [(("trim_p",), "bottom", 0)], reach={"vdd": stage.ntap_y})
    gate_x = x0 - 0.4
    ends = []
    for row, owner in ((lower, "trim_n"), (upper, "trim_p")):
        left, right, y = row.bars[owner]
        c.box("li", gate_x - 0.165, y - CONTACT / 2, left + 0.2, y + CONTACT / 2)
        c.stack(gate_x, y, "li", "met3")
        ends.append(y)
    c.box("met3", gate_x - WIRE / 2, min(ends), gate_x + WIRE / 2, max(ends))
    c.label("met3", "inj_en", gate_x, (ends[0] + ends[1]) / 2)

    # Output, up the met2 column to the bundle
    drains = []
    for row in (lower, upper):
        y = (row.y0 + row.y1) / 2
        xs = row.columns("trim", [y])
        for x in xs:
            c.centred("via1", x, y, 0.15)
        drains.append((xs[0], y))
    x = drains[0][0]
    if any(abs(x - other) > 1e-6 for other, _ in drains):
        raise ValueError("the inverter drains are not in line")
    c.box("met2", x - 0.14, drains[0][1] - 0.25, x + 0.14, drains[1][1] + 0.25)
    return x, drains[0][1]


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_core")
    c = Canvas(layout, top)
    stage = Stage(layout)
    bank = Bank(layout)
    pitch = bank.width

    # Stages under their banks
    banks = [k * pitch for k in range(3)]
    centres = [x + bank.spine_x + MAIN_X for x in banks]
    for x in centres:
        c.place(stage.cell, x, 0)
    centre = stage.centre_y
    reach = max(centre, stage.top - centre) + 0.8
    tracks = {"p": [centre + reach + k * TRACK_PITCH for k in range(3)],
              "n": [centre - reach - k * TRACK_PITCH for k in range(3)]}
    bank_y = {"p": tracks["p"][-1] + 1.0, "n": tracks["n"][-1] - 1.0}
    for x in banks:
        c.place(bank.cell, x, bank_y["p"])
        c.place(bank.cell, x, bank_y["n"], mirror=True)

    # Stage-to-stage tracks, all of one length
    left, right = centres[0] - MAIN_X - 0.4, centres[-1] + MAIN_X + 0.4
    for side, sign in (("p", 1), ("n", -1)):
        for k, name in enumerate(OUTPUTS):
            y = tracks[side][k]
            c.box("met3", left, y - WIRE / 2, right, y + WIRE / 2)
            c.label("met3", f"{name}_{side}", left + 0.3, y)

        # Outputs up into the banks, inputs up to the far track
        outer = tracks[side][-1] + sign * WIRE / 2
        for k, x in enumerate(centres):
            out_x, in_x = x - MAIN_X, x + MAIN_X
            start = stage.out_y["out_" + side]
            c.box("met4", out_x - WIRE / 2, start, out_x + WIRE / 2, bank_y[side] + sign * 0.5)
            c.centred("via3", out_x, tracks[side][k], 0.2)
            start = stage.in_y["in_" + side]
            c.box("met4", in_x - WIRE / 2, start, in_x + WIRE / 2, outer)
            c.centred("via3", in_x, tracks[side][k - 1], 0.2)

    # Taps, well and bias lines of the stage row
    row_left, row_right = 2.0, centres[-1] + max(4.5, stage.cell.dbbox().right + 0.3)
    supply_x = 3 * pitch + 0.8
    for y, kind in ((stage.ptap_y, "ptap"), (stage.ptap2_y, "ptap"), (stage.ntap_y, "ntap")):
        tap_strip(c, row_left, row_right, y - TAP / 2, kind)
    for y in (stage.ptap_y, stage.ptap2_y):
        c.box("met1", row_right - 0.5, y - 0.13, supply_x + 0.13, y + 0.13)
    c.box("nwell", row_left - WELL, stage.well_y, row_right + WELL, stage.top)
    line_left, line_right = centres[0] - 3.0, centres[-1] + 3.0
    for name, y in (("vbn", stage.vbn_y), ("vbp", stage.vbp_y)):
        c.box("met1", line_left, y - 0.13, line_right, y + 0.13)
        c.label("met1", name, line_left + 0.3, y)
    c.label("met1", "vdd", row_left + 0.5, stage.ntap_y)
    c.label("met1", "vss", row_left + 0.5, stage.ptap_y)
    for k, x in enumerate(centres):
        c.label("met2", f"gate_{k + 1}", x + GATE_STUB_X + 0.2, stage.inject_y)

    # Supply spine joining the bank taps and the stage taps
    low, high = bank_y["n"] - bank.tap_centre, bank_y["p"] + bank.tap_centre
    c.box("met1", supply_x - 0.13, low - 0.13, supply_x + 0.13, high + 0.13)
    for y in (low, high):
        c.box("met1", 3 * pitch - 0.2, y - 0.13, supply_x, y + 0.13)

    # Code bundle joining the bus rows of both bank rows
    trim_x, trim_y = trim_inverter(c, 4.0, stage)
    for k, net in enumerate(bank.codes):
        x = -1.2 - k * BUNDLE_PITCH
        high, low = bank_y["p"] + bank.bus_y[net], bank_y["n"] - bank.bus_y[net]
        for y in (low, high):
            c.box("met2", x - 0.2, y - BUS / 2, 0.2, y + BUS / 2)
            c.centred("via2", x, y, 0.2)
        c.box("met3", x - WIRE / 2, low - 0.2, x + WIRE / 2, high + 0.2)
        if net == "trim":
            c.box("met2", x - 0.2, trim_y - 0.14, trim_x + 0.14, trim_y + 0.14)
            c.centred("via2", x, trim_y, 0.2)
        else:
            c.label("met3", net, x, high - 1.0)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_core.gds"))

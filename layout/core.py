import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype (the kit's sky130A.map)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
TEXT = 5  # label datatype of li and the metals

# Every length is in nm, on the 5 nm grid. The core is drawn about x = 0, DIP's side on the left.
REGION = 340  # source or drain between two gates: licon plus 85 to each gate
TRACK = 300  # met2 track
PILLAR = 400  # met3 vertical

layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("core")
grown = {name: db.Region() for name in ("nsdm", "psdm", "nwell", "npc")}


def box(layer, x1, y1, x2, y2):
    core.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def grow(layer, x1, y1, x2, y2, margin):
    grown[layer].insert(db.Box(min(x1, x2) - margin, min(y1, y2) - margin, max(x1, x2) + margin, max(y1, y2) + margin))


def label(layer, text, x, y):
    core.shapes(layout.layer(LAYERS[layer][0], TEXT)).insert(db.Text(text, x, y))


def snap(value):
    return 5 * round(value / 5)


def cuts(size, space, low, high):
    """Centres of as many cuts as fit between low and high, the run centred."""
    pitch = size + space
    count = max(1, (high - low + space) // pitch)
    first = snap((low + high - count * pitch + space) / 2) + size // 2
    return [first + pitch * n for n in range(count)]


def cut(layer, x, y, size):
    box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


# CONTACTS AND VIAS

def diffusion_contacts(x, low, high, pads=None):
    """licon, li and mcon on one source or drain between low and high; returns met1's extent.
    With pads (a list of y), met1 is only a pad at each, where a via will land."""
    licons = cuts(170, 170, low + 60, high - 60)
    for y in licons:
        cut("licon", x, y, 170)
    bottom, top = licons[0] - 85, licons[-1] + 85
    box("li", x - 85, bottom - 80, x + 85, top + 80)
    if pads:
        for y in pads:
            cut("mcon", x, y, 170)
            box("met1", x - 145, y - 160, x + 145, y + 160)
        return min(pads) - 160, max(pads) + 160
    mcons = cuts(170, 190, bottom, top)
    for y in mcons:
        cut("mcon", x, y, 170)
    y1, y2 = mcons[0] - 145, mcons[-1] + 145
    box("met1", x - 115, y1, x + 115, y2)
    return y1, y2


def poly_contact(x, y, half_width=135):
    """licon on poly at (x, y) up to li and mcon; met1 is the caller's."""
    cut("licon", x, y, 170)
    box("poly", x - max(135, half_width), y - 165, x + max(135, half_width), y + 165)
    grow("npc", x - 85, y - 85, x + 85, y + 85, 100)
    box("li", x - 85, y - 175, x + 85, y + 175)
    cut("mcon", x, y, 170)


def via1(x, y):
    cut("via", x, y, 150)
    box("met1", x - 145, y - 160, x + 145, y + 160)
    box("met2", x - 160, y - 130, x + 160, y + 130)


def via2(x, y):
    cut("via2", x, y, 200)
    box("met2", x - 185, y - 140, x + 185, y + 140)
    box("met3", x - 165, y - 165, x + 165, y + 165)


def track(x1, x2, y, width=TRACK):
    box("met2", x1, y - width // 2, x2, y + width // 2)


def wire(x, y1, y2, width=230):
    box("met1", x - width // 2, y1, x + width // 2, y2)


def pillar(x, y1, y2):
    box("met3", x - PILLAR // 2, y1, x + PILLAR // 2, y2)


# DEVICES

class Row:
    """One diffusion strip of gates side by side, centred on x = 0 unless left is given.

    gates: (length, width) of each gate, left to right; where two neighbouring gates differ in
    width, the diffusion steps 0.25 um beyond the wider one. pads: {region: [y, ...]} for regions
    whose met1 is only a via pad at each y (integration nodes, to keep their capacitance down).
    """

    def __init__(self, y, gates, region=REGION, pmos=False, left=None, pads=None):
        self.y, self.gates = y, gates
        length = region * (len(gates) + 1) + sum(gate[0] for gate in gates)
        x = -length // 2 if left is None else left
        self.regions, self.gate_x = [], []
        for gate_length, _ in gates:
            self.regions.append(x + region // 2)
            self.gate_x.append(x + region + gate_length // 2)
            x += region + gate_length
        self.regions.append(x + region // 2)
        self.left, self.right = self.regions[0] - region // 2, self.regions[-1] + region // 2
        self.half = max(gate[1] for gate in gates) // 2
        self.bottom, self.top = y - self.half, y + self.half
        steps = [self.left]
        for n in range(1, len(gates)):
            (before, wide_before), (after, wide_after) = gates[n - 1], gates[n]
            if wide_before > wide_after:  # the wider gate keeps its 0.25 um of diffusion beyond it (poly.7)
                steps.append(self.gate_x[n - 1] + before // 2 + 250)
            elif wide_after > wide_before:
                steps.append(self.gate_x[n] - after // 2 - 250)
            else:
                steps.append(self.regions[n])
        steps.append(self.right)
        for n, (gate_length, width) in enumerate(gates):
            box("diff", steps[n], y - width // 2, steps[n + 1], y + width // 2)
            gx = self.gate_x[n]
            box("poly", gx - gate_length // 2, y - width // 2 - 130, gx + gate_length // 2, y + width // 2 + 130)
        self.met1 = []
        for n, x in enumerate(self.regions):
            widths = [gates[k][1] for k in (n - 1, n) if 0 <= k < len(gates)]
            self.met1.append(diffusion_contacts(x, y - min(widths) // 2, y + min(widths) // 2, (pads or {}).get(n)))
        grow("psdm" if pmos else "nsdm", self.left, self.bottom, self.right, self.top, 125)
        if pmos:
            grow("nwell", self.left, self.bottom, self.right, self.top, 180)

    def gate_pad(self, n, above, offset=300):
        """A poly contact beyond the diffusion's edge; returns its centre."""
        gate_length, width = self.gates[n]
        x = self.gate_x[n]
        edge = self.y + width // 2 if above else self.y - width // 2
        reach = self.top + offset + 85 if above else self.bottom - offset - 85
        box("poly", x - gate_length // 2, edge, x + gate_length // 2, reach)
        poly_contact(x, reach, gate_length // 2)
        return x, reach

    def strap(self, n, y1, y2):
        """Extend region n's met1 strip to cover y1..y2."""
        low, high = self.met1[n]
        wire(self.regions[n], min(low, y1), max(high, y2))


def tap_rail(x1, x2, y, well):
    """A substrate (psdm) or n-well (nsdm) tap from x1 to x2, bottom at y; met1 on it, 230 high."""
    box("tap", x1, y, x2, y + 410)
    licons = cuts(170, 170, x1 + 120, x2 - 120)
    for x in licons:
        cut("licon", x, y + 205, 170)
    box("li", licons[0] - 165, y + 120, licons[-1] + 165, y + 290)
    for x in cuts(170, 190, licons[0] - 85, licons[-1] + 85):
        cut("mcon", x, y + 205, 170)
    box("met1", licons[0] - 145, y + 90, licons[-1] + 145, y + 320)
    grow("nsdm" if well else "psdm", x1, y, x2, y + 410, 125)
    if well:
        grow("nwell", x1, y, x2, y + 410, 180)
    return y + 90, y + 320


# FLOORPLAN: x = 0 is the axis; rows from the bottom: substrate tap, pair row 1, tail, pair row 2,
# substrate tap, latch NMOS, latch PMOS, precharge, n-well tap. y below is each row's centre line.
Y_ROW1 = 4345  # the far input bus as far from the bottom tap as the other is from the middle one
PAIR = [(430, 3500), (430, 3500), (430, 3500), (430, 3500)]  # XMN, XM, XM, XMN fingers
DUMMY_X = 3070  # outer region of each dummy island, where the AVSS pillar runs
INPUT_X = DUMMY_X  # INP (left) and INN (right) met3 pillars, over the AVSS ones
SPINE_X = 3520  # DIP (left) and DIN (right) met1 spines
CLOCK_X = 7100  # CLK_I met3 pillars, outside the banks, clear of every input and DIP or DIN wire
OUTPUT_X = 700  # OUTP (left) and OUTN (right) met3 pillars
BANK_X = 6580  # outer edge of each trim bank's diffusion

rail_low, rail_high = tap_rail(-DUMMY_X - 205, DUMMY_X + 205, 0, well=False)

# INPUT PAIR AND NEUTRALISATION, CROSS-COUPLED IN TWO ROWS WITH DUMMY ISLANDS
# row 1, left to right: DIP | XMN2 (INN) | DIP | XM1 (INP) | CS | XM2 (INN) | DIN | XMN1 (INP) | DIN
# row 2 is its mirror image: DIN | XMN1 | DIN | XM2 | CS | XM1 | DIP | XMN2 | DIP
row1 = Row(Y_ROW1, PAIR, pads={0: [Y_ROW1], 1: [Y_ROW1], 3: [Y_ROW1], 4: [Y_ROW1]})

# TAIL BETWEEN THE ROWS (XMT, 4 x 2 um, l 0.15): CS | AVSS | CS | AVSS | CS, CLK_I bar below
Y_TAIL = row1.top + 900 + 1000
tail = Row(Y_TAIL, [(150, 2000)] * 4)
clock_low = tail.bottom - 385
box("poly", tail.gate_x[0] - 75, tail.bottom - 550, tail.gate_x[-1] + 75, tail.bottom - 130)
for side in (-1, 1):
    poly_contact(side * 490, clock_low)
    via1(side * 490, clock_low)
track(-CLOCK_X, CLOCK_X, clock_low)
track(tail.regions[0] - 160, tail.regions[4] + 160, Y_TAIL - 400)
for n in (0, 2, 4):
    via1(tail.regions[n], Y_TAIL - 400)
track(-DUMMY_X, DUMMY_X, Y_TAIL + 400)
for x in (-DUMMY_X, tail.regions[1], tail.regions[3], DUMMY_X):
    via1(x, Y_TAIL + 400)

Y_ROW2 = tail.top + 500 + 1750
row2 = Row(Y_ROW2, PAIR, pads={0: [Y_ROW2 + 250], 1: [Y_ROW2 + 250], 3: [Y_ROW2 - 250], 4: [Y_ROW2 - 250]})
rows = [row1, row2]
wire(0, row1.met1[2][0], row2.met1[2][1])  # CS through the tail's centre
dummies = []
for y in (Y_ROW1, Y_ROW2):
    for side in (-1, 1):
        left = -DUMMY_X - 170 if side < 0 else DUMMY_X + 170 - 2 * REGION - 430
        dummies.append(Row(y, [(430, 3500)], left=left))

# gate stubs to the input buses: row 1 below, row 2 above; each input has one near and one far bus
near_low, far_low = row1.bottom - 985, row1.bottom - 1585
near_high, far_high = row2.top + 985, row2.top + 1585
bus_y = {("INN", 0): near_low, ("INP", 0): far_low, ("INP", 1): near_high, ("INN", 1): far_high}
row_gates = [["INN", "INP", "INN", "INP"], ["INP", "INN", "INP", "INN"]]
for index, (row, names) in enumerate(zip(rows, row_gates)):
    for n, name in enumerate(names):
        x, y = row.gate_pad(n, above=index == 1)
        target = bus_y[name, index]
        wire(x, min(y - 175, target), max(y + 175, target))
        via1(x, target)
for name, side in (("INP", -1), ("INN", 1)):
    for index in (0, 1):  # every bus from its pillar to the outer gate across the axis, some ends idle
        y = bus_y[name, index]
        track(side * INPUT_X, -side * (row1.gate_x[3] + 160), y)
        via2(side * INPUT_X, y)
    pillar(side * INPUT_X, far_low - 165, far_high + 165)  # both pillars alike, one end of each idle
    label("met3", name, side * INPUT_X, Y_TAIL)

# dummy islands: gate and both regions on the AVSS pillar
for dummy in dummies:
    x, y = dummy.gate_pad(0, above=dummy.y == Y_ROW2)
    inner = 1 if dummy.regions[0] < 0 else 0
    box("met1", min(dummy.regions) - 115, y - 160, max(dummy.regions) + 115, y + 160)
    dummy.strap(inner, y, y)

# drains: row 1 on one split track at its centre, row 2 on two long tracks that cross the axis,
# between AVSS shields, so that each sees the other and a shield beside it and the row below
for side in (-1, 1):
    near = [1, 0] if side < 0 else [3, 4]
    far = [3, 4] if side < 0 else [1, 0]
    track(side * SPINE_X, row1.regions[near[0]], Y_ROW1)
    for n in near:
        via1(row1.regions[n], Y_ROW1)
    y = Y_ROW2 + side * 250
    track(side * SPINE_X, row2.regions[far[1]], y)
    for n in far:
        via1(row2.regions[n], y)
    via1(side * SPINE_X, Y_ROW1)
    via1(side * SPINE_X, y)
    track(-DUMMY_X, DUMMY_X, Y_ROW2 + side * 750)
    for x in (-DUMMY_X, DUMMY_X):
        via1(x, Y_ROW2 + side * 750)

# MID SUBSTRATE TAP AND LATCH NMOS
# AVSS | XMR1 (DIP) | OUTP | XMN1 (OUTN) | AVSS | XMN2 (OUTP) | OUTN | XMR2 (DIN) | AVSS
Y_MID = far_high + 600
mid_low, mid_high = tap_rail(-DUMMY_X - 205, DUMMY_X + 205, Y_MID, well=False)
for side in (-1, 1):
    wire(side * DUMMY_X, rail_low, mid_high)  # AVSS pillar through the dummies
Y_LATCH = Y_MID + 410 + 270 + 1100
latch = Row(Y_LATCH, [(300, 2200), (150, 1000), (150, 1000), (300, 2200)])
for n in (0, 2, 4):
    latch.strap(n, mid_low, mid_high)
pads = {n: latch.gate_pad(n, True) for n in range(4)}
pad_y = pads[0][1]
for side, n in ((-1, 0), (1, 3)):  # release gates to DIP and DIN
    x, y = pads[n]
    via1(x, y)
    track(side * SPINE_X, x, y)
    via1(side * SPINE_X, y)

# LATCH PMOS
# OUTP | XMP1 (OUTN) | VL | XMTL (CLKB_I) | AVDD | XMTL | VL | XMP2 (OUTP) | OUTN
track_a, track_b = pad_y + 600, pad_y + 1200
Y_PMOS = track_b + 600 + 300 + 1000
pmos = Row(Y_PMOS, [(350, 2000), (150, 2000), (150, 2000), (350, 2000)], pmos=True)
ppads = {n: pmos.gate_pad(n, False) for n in (0, 3)}
box("poly", pmos.gate_x[1] - 75, pmos.bottom - 550, pmos.gate_x[2] + 75, pmos.bottom - 130)  # CLKB_I bar
clockb_y = pmos.bottom - 385
poly_contact(0, clockb_y)
box("met1", -145, clockb_y - 160, 145, clockb_y + 160)
label("met1", "CLKB_I", 0, clockb_y)

# cross-coupled gates: OUTP on track a (XMN2 and XMP2), OUTN on track b (XMN1 and XMP1), the
# near and far tracks each joining one short and one long stub
for side, y, n_gate, p_gate in ((-1, track_a, 2, 3), (1, track_b, 1, 0)):
    xs = [pads[n_gate][0], ppads[p_gate][0]]
    wire(xs[0], pad_y - 175, y)
    wire(xs[1], y, ppads[p_gate][1] + 175)
    for x in xs:
        via1(x, y)
    track(min(xs + [side * OUTPUT_X]) - 160, max(xs + [side * OUTPUT_X]) + 160, y)
    via2(side * OUTPUT_X, y)

# drains of both latch rows to the output pillars; VL between the PMOS regions
track(pmos.regions[1] - 160, pmos.regions[3] + 160, Y_PMOS + 400)
for n in (1, 3):
    via1(pmos.regions[n], Y_PMOS + 400)
for name, side, n_region, p_region in (("OUTP", -1, 1, 0), ("OUTN", 1, 3, 4)):
    for row, n, y in ((latch, n_region, Y_LATCH), (pmos, p_region, Y_PMOS - 400)):
        x = row.regions[n]
        track(side * OUTPUT_X, x, y)
        via1(x, y)
        via2(side * OUTPUT_X, y)
    pillar(side * OUTPUT_X, Y_LATCH - 165, Y_PMOS - 400 + 165)
    label("met3", name, side * OUTPUT_X, (track_a + track_b) // 2)

# PRECHARGE: DIP | XMPC1 | AVDD | XMPC2 | DIN, CLK_I bar above
Y_PRECHARGE = pmos.top + 500 + 500
precharge = Row(Y_PRECHARGE, [(150, 1000), (150, 1000)], pmos=True)
clock_high = precharge.top + 385
box("poly", -625, precharge.top + 130, 625, clock_high + 165)
for side in (-1, 1):
    poly_contact(side * 490, clock_high)
    via1(side * 490, clock_high)
track(-CLOCK_X, CLOCK_X, clock_high)
# CLK_I reaches the precharge around the pair, never over the input buses: a few hundredths of a
# femtofarad more from CLK_I to one input than to the other moves the threshold by a millivolt.
for side in (-1, 1):
    for y in (clock_low, clock_high):
        via2(side * CLOCK_X, y)
    pillar(side * CLOCK_X, clock_low - 165, clock_high + 165)
label("met3", "CLK_I", -CLOCK_X, Y_TAIL)
for side, n in ((-1, 0), (1, 2)):
    x = precharge.regions[n]
    track(side * SPINE_X, x, Y_PRECHARGE)
    via1(x, Y_PRECHARGE)
    via1(side * SPINE_X, Y_PRECHARGE)

top_low, top_high = tap_rail(-2000, 2000, clock_high + 165 + 400, well=True)
wire(0, pmos.met1[2][0], top_high)  # AVDD from the latch tail and the precharge

# TRIM BANKS, MIRRORED: 15 units of 0.42 x UNIT on four poly columns from one gate bar; strips
# outward from the bar: bit 3 (two of 4 units), bit 2 (4 units), then bit 1 (2 units) and bit 0
# (1 unit) on one strip, split under the third column. u runs inward from the bank's outer edge.
UNIT = 270  # trim unit's gate length
HALF = UNIT // 2
COLUMNS = [REGION + HALF + (REGION + UNIT) * n for n in range(4)]
STRIPS = [[(3, 0, 3)], [(3, 0, 3)], [(2, 0, 3)], [(1, 0, 1), (0, 3, 3)]]  # (bit, first column, last column)
bank_top = Y_TAIL + 2100
for side, prefix in ((-1, "BP"), (1, "BN")):
    def x_at(u):
        return side * (BANK_X - u)

    def bar(u1, u2, y1, y2):
        box("met1", x_at(u1), y1, x_at(u2), y2)

    top = bank_top
    for segments in STRIPS:
        bottom, middle = top - 420, top - 210
        for bit, first, last in segments:
            # a split end keeps 0.265 um of diffusion beyond its gate and 0.075 um from the next column
            start = 0 if first == 0 else COLUMNS[first] - HALF - 265
            end = COLUMNS[last] + HALF + (REGION if last == 3 else 265)
            box("diff", x_at(start), bottom, x_at(end), top)
            grow("nsdm", x_at(start), bottom, x_at(end), top, 125)
            contacts = [REGION // 2 if first == 0 else COLUMNS[first] - HALF - 140]
            contacts += [COLUMNS[n] + HALF + REGION // 2 for n in range(first, last)]
            contacts += [COLUMNS[last] + HALF + (REGION // 2 if last == 3 else 140)]
            for u in contacts:
                cut("licon", x_at(u), middle, 170)
                box("li", x_at(u) - 85, middle - 165, x_at(u) + 85, middle + 165)
                cut("mcon", x_at(u), middle, 170)
            if first == 0:
                bar(-300, contacts[-1] + 145, middle - 115, middle + 115)
                label("met1", f"{prefix}{bit}", x_at(-200), middle)
            else:  # leaves under its strip
                bar(contacts[0] - 145, contacts[-1] + 145, middle - 115, middle + 115)
                bar(contacts[-1] - 115, contacts[-1] + 115, bottom - 530, middle)
                bar(-300, contacts[-1] + 115, bottom - 530, bottom - 300)
                label("met1", f"{prefix}{bit}", x_at(-200), bottom - 415)
        top = bottom - 270
    bar(-300, -70, bank_top - 210 - 690, bank_top - 210)  # the two bit 3 strips
    lowest = top + 270 - 420
    for u in COLUMNS:
        box("poly", x_at(u - HALF), lowest - 130, x_at(u + HALF), bank_top + 300)
    contact = COLUMNS[3] + HALF + REGION + 75 + 165
    box("poly", x_at(COLUMNS[0] - HALF), bank_top + 130, x_at(contact), bank_top + 300)
    poly_contact(x_at(contact), bank_top + 295)
    box("met1", x_at(contact - 145), bank_top + 135, side * SPINE_X, bank_top + 455)

# SPINES (met1) for DIP and DIN, from row 1 up to the precharge
for side in (-1, 1):
    wire(side * SPINE_X, Y_ROW1 - 160, Y_PRECHARGE + 160, width=300)

# AVDD, AVSS
label("met1", "AVSS", 0, (rail_low + rail_high) // 2)
label("met1", "AVDD", 0, (top_low + top_high) // 2)

# IMPLANTS, WELL AND NITRIDE CUT, each merged across gaps its spacing rule forbids
for name, gap in (("nsdm", 380), ("psdm", 380), ("npc", 270)):
    merged = grown[name].merged().sized(gap // 2).sized(-(gap // 2))
    if name == "nsdm":
        merged -= grown["psdm"].merged()
    core.shapes(layout.layer(*LAYERS[name])).insert(merged)
core.shapes(layout.layer(*LAYERS["nwell"])).insert(grown["nwell"].bbox())  # one well for the PMOS and its tap

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))

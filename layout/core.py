import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype (the kit's sky130A.map)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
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
    With pads (a list of y), met1 is only a pad at each, where a via will land; with an empty
    list there is li alone, and li's extent is returned."""
    licons = cuts(170, 170, low + 60, high - 60)
    for y in licons:
        cut("licon", x, y, 170)
    bottom, top = licons[0] - 85, licons[-1] + 85
    box("li", x - 85, bottom - 80, x + 85, top + 80)
    if pads is not None and not pads:
        return bottom - 80, top + 80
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


def via3(x, y):
    cut("via3", x, y, 200)
    box("met3", x - 165, y - 165, x + 165, y + 165)
    box("met4", x - 165, y - 165, x + 165, y + 165)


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
    whose met1 is only a via pad at each y (integration nodes, to keep their capacitance down), or
    [] for li alone.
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


def tap_rail(x1, x2, y, well, openings=()):
    """A substrate (psdm) or n-well (nsdm) tap from x1 to x2, bottom at y; met1 on it, 230 high,
    but for openings, (x1, x2) spans where met1 crosses the rail and li alone carries it."""
    box("tap", x1, y, x2, y + 410)
    licons = cuts(170, 170, x1 + 120, x2 - 120)
    for x in licons:
        cut("licon", x, y + 205, 170)
    box("li", licons[0] - 165, y + 120, licons[-1] + 165, y + 290)
    for x in cuts(170, 190, licons[0] - 85, licons[-1] + 85):
        if not any(low - 85 < x < high + 85 for low, high in openings):
            cut("mcon", x, y + 205, 170)
    rail = db.Region(db.Box(licons[0] - 145, y + 90, licons[-1] + 145, y + 320))
    for low, high in openings:
        rail -= db.Region(db.Box(low, y, high, y + 410))
    core.shapes(layout.layer(*LAYERS["met1"])).insert(rail)
    grow("nsdm" if well else "psdm", x1, y, x2, y + 410, 125)
    if well:
        grow("nwell", x1, y, x2, y + 410, 180)
    return y + 90, y + 320


# FLOORPLAN: x = 0 is the axis; rows from the bottom: substrate tap, pair row 1, tail, pair row 2,
# substrate tap, latch NMOS, latch PMOS, n-well tap. Each integration node has a short spine beside
# the pair, from row 1 to row 2, with the precharge device in its own well inside it at the tail,
# and outside it the trim bank at row 1 and the neutralisation capacitor at row 2; its release
# gate stands straight over its drain in row 2. y below is each row's centre line.
PAIR = [(430, 3500), (430, 3500)]  # XM1 and XM2 fingers in row 1
DUMMY_X = 2150  # outer region of each dummy island
AVSS_X = DUMMY_X - REGION - 430  # inner region of each dummy island, where the AVSS pillar runs
INPUT_X = DUMMY_X  # INN (left) and INP (right) met3 pillars
SPINE_X = 2600  # DIP (left) and DIN (right) met1 spines
OUTPUT_X = 490  # OUTN (left) and OUTP (right) met3 pillars, each over its latch drain and clear of the release gates
OUTPUT_WIDTH = 300
CAPM_X = 3700  # inner edge of each capacitor: 1.2 um of bottom plate clear of the input pillar (capm.2b)
CAPM = 1240  # capacitor side
TAP_GAP = 400  # from each far input bus to its substrate tap's met1
BUS_PITCH = 500
BUS_GAP = 750  # from a pair row's diffusion to its near bus

rail_low, rail_high = tap_rail(-DUMMY_X - 205, DUMMY_X + 205, 0, well=False)
far_low = rail_high + TAP_GAP
near_low = far_low + BUS_PITCH
Y_ROW1 = near_low + BUS_GAP + PAIR[0][1] // 2

# INPUT PAIR, CROSS-COUPLED IN TWO ROWS WITH DUMMY ISLANDS
# row 1: DIP | XM1 (INP) | CS | XM2 (INN) | DIN; row 2 is its mirror image
drain_y = Y_ROW1 + PAIR[0][1] // 2 - 200  # row 1's drains are taken at their top, where the spines begin
row1 = Row(Y_ROW1, PAIR, pads={0: [drain_y], 2: [drain_y]})

# TAIL BETWEEN THE ROWS (XMT, 4 x 2 um, l 0.15): CS | AVSS | CS | AVSS | CS, CLK_I bar below
Y_TAIL = row1.top + 900 + 1000
tail = Row(Y_TAIL, [(150, 2000)] * 4)
clock_y = tail.bottom - 385
box("poly", tail.gate_x[0] - 75, tail.bottom - 550, tail.gate_x[-1] + 75, tail.bottom - 130)
for side in (-1, 1):
    poly_contact(side * 490, clock_y)
    via1(side * 490, clock_y)
track(tail.regions[0] - 160, tail.regions[4] + 160, Y_TAIL - 400)
for n in (0, 2, 4):
    via1(tail.regions[n], Y_TAIL - 400)
track(-AVSS_X, AVSS_X, Y_TAIL + 400)
for x in (-AVSS_X, tail.regions[1], tail.regions[3], AVSS_X):
    via1(x, Y_TAIL + 400)

Y_ROW2 = tail.top + 500 + PAIR[0][1] // 2
CROSS_Y = Y_ROW2 - PAIR[0][1] // 2 + 550  # row 2's drain tracks, low in the row to keep the spines short
riser_y = Y_ROW2 + PAIR[0][1] // 2 - 200  # row 2's drains meet the risers at their top; li carries them down to the tracks
row2 = Row(Y_ROW2, PAIR, pads={0: [CROSS_Y + 250, riser_y], 2: [CROSS_Y - 250, riser_y]})
rows = [row1, row2]
wire(0, row1.met1[1][0], row2.met1[1][1])  # CS through the tail's centre
dummies = []
for y in (Y_ROW1, Y_ROW2):
    for side in (-1, 1):
        left = -DUMMY_X - 170 if side < 0 else DUMMY_X + 170 - 2 * REGION - 430
        dummies.append(Row(y, [(430, 3500)], left=left, pads={0 if side < 0 else 1: []}))

# gate stubs to the input buses: row 1 below, row 2 above; each input has one near and one far bus
near_high = row2.top + BUS_GAP
far_high = near_high + BUS_PITCH
bus_y = {("INN", 0): near_low, ("INP", 0): far_low, ("INP", 1): near_high, ("INN", 1): far_high}
row_gates = [["INP", "INN"], ["INN", "INP"]]
for index, (row, names) in enumerate(zip(rows, row_gates)):
    for n, name in enumerate(names):
        x, y = row.gate_pad(n, above=index == 1)
        target = bus_y[name, index]
        far = far_low if index == 0 else far_high  # every stub as long as the far one
        wire(x, min(y - 175, target, far), max(y + 175, target, far))
        via1(x, target)
# Each input's pillar stands on the far side from its own integration node's spine, so that the
# pillar's coupling to the spine beside it adds to the neutralisation instead of cancelling it.
for name, side in (("INN", -1), ("INP", 1)):
    for index in (0, 1):  # every bus from its pillar to the outer gate across the axis, one end idle
        y = bus_y[name, index]
        track(side * INPUT_X, -side * (row1.gate_x[-1] + 160), y)
        via2(side * INPUT_X, y)
    pillar(side * INPUT_X, far_low - 165, far_high + 165)
    label("met3", name, side * INPUT_X, Y_TAIL)

# AVSS met2 between each row and its near bus: Magic couples a met2 line to the next one in its
# plane however far, so without these the near bus of row 1 alone saw CLK_I's track across the row.
for y in (row1.bottom - 250, row2.top + 250):
    track(-DUMMY_X, DUMMY_X, y)
    for x in (-AVSS_X, AVSS_X):
        via1(x, y)

# dummy islands: gate and both regions on the AVSS pillar, the outer region through li alone so
# that no met1 of AVSS runs beside the spines
for dummy in dummies:
    x, y = dummy.gate_pad(0, above=dummy.y == Y_ROW2)
    inner, outer = (1, 0) if dummy.regions[0] < 0 else (0, 1)
    box("met1", min(x, dummy.regions[inner]) - 145, y - 160, max(x, dummy.regions[inner]) + 145, y + 160)
    dummy.strap(inner, y, y)
    xo = dummy.regions[outer]
    low, high = dummy.met1[outer]
    box("li", xo - 85, min(y - 85, low), xo + 85, max(y + 85, high))
    box("li", min(x, xo) - 85, y - 85, max(x, xo) + 85, y + 85)

# drains: row 1 straight out to the spines, row 2 on two tracks that cross the axis
for side in (-1, 1):
    near, far = (0, 2) if side < 0 else (2, 0)
    track(side * SPINE_X, row1.regions[near], drain_y)
    via1(row1.regions[near], drain_y)
    via1(side * SPINE_X, drain_y)
    y = CROSS_Y + side * 250
    track(side * SPINE_X, row2.regions[far], y)
    via1(row2.regions[far], y)
    via1(side * SPINE_X, y)

# PRECHARGE (XMPC1, XMPC2), EACH IN ITS OWN WELL BETWEEN THE TAIL AND THE SPINE: AVDD | XMPC2 |
# DIN on the right, mirrored; the drain region's met1 lies against the spine, the gate sits on the
# tail's CLK_I track and the well's tap reaches AVDD on met2 over the spine
precharge_drain = SPINE_X - 265
precharge_top = clock_y + 385 + 1000
avdd_y = precharge_top + 300 + 205  # centre of each precharge well's tap, over the gate to keep the well 0.34 um from the tail
precharges = []
for side in (-1, 1):
    left = -precharge_drain - 170 if side < 0 else precharge_drain - 490 - 170
    device = Row(precharge_top - 500, [(150, 1000)], pmos=True, left=left)
    precharges.append(device)
    gate_x, gate_y = device.gate_pad(0, above=False)
    via1(gate_x, gate_y)
    drain, source = (0, 1) if side < 0 else (1, 0)
    box("met1", side * SPINE_X, device.met1[drain][0], device.regions[drain], device.met1[drain][1])
    tap_rail(gate_x - 250, gate_x + 250, avdd_y - 205, well=True)
    device.strap(source, avdd_y, avdd_y)
    box("met1", min(gate_x, device.regions[source]) - 115, avdd_y - 115, max(gate_x, device.regions[source]) + 115, avdd_y + 115)
    via1(gate_x, avdd_y)
track(-precharges[1].gate_x[0] - 160, precharges[1].gate_x[0] + 160, clock_y)
label("met2", "CLK_I", 0, clock_y)

# NEUTRALISATION CAPACITORS (XMN1 on INP and DIN, right; XMN2 on INN and DIP, left): bottom plate
# on met3 to the spine through a via stack below the plate, top plate on met4 to the input pillar
stack_y = CROSS_Y - 250
capm_low = stack_y + 250
for side in (-1, 1):
    def x_at(u):
        return side * (CAPM_X + u)

    box("capm", x_at(0), capm_low, x_at(CAPM), capm_low + CAPM)
    box("met3", x_at(-140), stack_y - 165, x_at(CAPM + 140), capm_low + CAPM + 140)
    box("met4", x_at(0), capm_low, x_at(CAPM), capm_low + CAPM)
    for u in cuts(200, 200, 140, CAPM - 140):
        for y in cuts(200, 200, capm_low + 140, capm_low + CAPM - 140):
            cut("via3", x_at(u), y, 200)
    via2(x_at(25), stack_y)
    via1(x_at(25), stack_y)
    box("met1", side * SPINE_X, stack_y - 160, x_at(25), stack_y + 160)
    middle = capm_low + CAPM // 2
    via3(side * INPUT_X, middle)
    box("met4", side * INPUT_X, middle - 200, x_at(0), middle + 200)

# MID SUBSTRATE TAP AND LATCH NMOS, its release gates over the pair's row 2 drains
# AVSS | XMR2 (DIN) | OUTN | XMN2 (OUTP) | AVSS | XMN1 (OUTN) | OUTP | XMR1 (DIP) | AVSS
RISER = 170  # met1 from each row 2 drain straight up to its release gate
Y_MID = far_high + TAP_GAP - 90  # the far bus as far from this tap's met1 as the other is from the bottom one
risers = [row2.regions[0], row2.regions[2]]  # DIN, DIP
mid_low, mid_high = tap_rail(-DUMMY_X - 205, DUMMY_X + 205, Y_MID, well=False,
                             openings=[(x - RISER // 2 - 140, x + RISER // 2 + 140) for x in risers])
release_y = Y_MID + 410 + 235 + 85  # the release gates' contacts, below the latch, 0.235 um from the tap (licon.9)
latch = Row(release_y + 385 + 1100, [(300, 2200), (150, 1000), (150, 1000), (300, 2200)])
Y_LATCH = latch.y
latch.strap(2, mid_low, mid_high)
# AVSS met2 and met3 over both taps, between the input pillars' ends and the rest
for y, away in (((rail_low + rail_high) // 2, -150), ((mid_low + mid_high) // 2, 150)):
    track(-DUMMY_X, DUMMY_X, y)
    box("met3", -DUMMY_X - 165, y + away - 150, DUMMY_X + 165, y + away + 150)  # 0.3 um from the pillars' ends
    for side in (-1, 1):
        via1(side * AVSS_X, y)
        via2(side * DUMMY_X, y + away)
for side in (-1, 1):
    n = 0 if side < 0 else 4
    wire(side * AVSS_X, rail_low, latch.met1[n][1])  # AVSS pillar through the dummies, up to the latch's outer sources
    box("met1", side * (AVSS_X + 115), latch.met1[n][0], latch.regions[n], latch.met1[n][1])
for side, n, region in ((-1, 0, 0), (1, 3, 2)):  # DIN and DIP
    x = latch.gate_x[n]
    pad_x = x + side * 150  # away from the output region beside the gate
    box("poly", x - 150, release_y, x + 150, latch.bottom)
    poly_contact(pad_x, release_y)
    riser = row2.regions[region]
    box("met1", min(pad_x - 145, riser - RISER // 2), release_y - 160, max(pad_x + 145, riser + RISER // 2), release_y + 160)
    wire(riser, riser_y - 160, release_y + 160, width=RISER)
pads = {n: latch.gate_pad(n, True) for n in (1, 2)}
pad_y = pads[1][1]

# LATCH PMOS
# OUTN | XMP2 (OUTP) | VL | XMTL (CLKB_I) | AVDD | XMTL | VL | XMP1 (OUTN) | OUTP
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
for side, y, n_gate, p_gate in ((1, track_a, 1, 0), (-1, track_b, 2, 3)):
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
for name, side, n_region, p_region in (("OUTP", 1, 3, 4), ("OUTN", -1, 1, 0)):
    for row, n, y in ((latch, n_region, Y_LATCH), (pmos, p_region, Y_PMOS - 400)):
        x = row.regions[n]
        track(side * OUTPUT_X, x, y)
        via1(x, y)
        via2(side * OUTPUT_X, y)
    box("met3", side * OUTPUT_X - OUTPUT_WIDTH // 2, Y_LATCH - 165, side * OUTPUT_X + OUTPUT_WIDTH // 2, Y_PMOS - 400 + 165)
    label("met3", name, side * OUTPUT_X, (track_a + track_b) // 2)

# TRIM BANKS, MIRRORED: 15 units of 0.42 x UNIT on two poly columns from one gate bar, eight
# strips of two units down from the bar: bit 3 on four, bit 2 on two, bit 1, then bit 0 alone,
# its strip split before the second column. Two long columns carry less field poly than four
# short ones. The split unit's 0.63 um strip lies below bit 0's, on the first column alone.
# u runs inward from the bank's outer edge.
UNIT = 230  # trim unit's gate length
HALF = UNIT // 2
COLUMNS = [REGION + HALF + (REGION + UNIT) * n for n in range(2)]
LAST = len(COLUMNS) - 1
STRIPS = [(3, LAST, 420)] * 4 + [(2, LAST, 420)] * 2 + [(1, LAST, 420), (0, 0, 420), ("split", 0, 630)]  # (bit, last column, width)
STRIP_GAP = 270
contact = COLUMNS[LAST] + HALF + REGION + 75 + 165
BANK_X = SPINE_X + 100 + contact  # outer edge of each bank's diffusion, its gate contact at the spine's edge
bank_top = drain_y - 295  # the gate bar's contact level with row 1's drain track
for side, prefix, split in ((-1, "BP", "SP"), (1, "BN", "SN")):
    def x_at(u):
        return side * (BANK_X - u)

    def bar(u1, u2, y1, y2):
        box("met1", x_at(u1), y1, x_at(u2), y2)

    middles, reach = {}, {}
    top = bank_top
    for bit, last, width in STRIPS:
        bottom, middle = top - width, top - width // 2
        # a split end keeps 0.265 um of diffusion beyond its gate and 0.075 um from the next column
        end = COLUMNS[last] + HALF + (REGION if last == LAST else 265)
        box("diff", x_at(0), bottom, x_at(end), top)
        grow("nsdm", x_at(0), bottom, x_at(end), top, 125)
        contacts = [REGION // 2] + [COLUMNS[n] + HALF + REGION // 2 for n in range(last)]
        contacts += [COLUMNS[last] + HALF + (REGION // 2 if last == LAST else 140)]
        for u in contacts:
            cut("licon", x_at(u), middle, 170)
            box("li", x_at(u) - 85, middle - 165, x_at(u) + 85, middle + 165)
            cut("mcon", x_at(u), middle, 170)
        bar(-300, contacts[-1] + 145, middle - 115, middle + 115)
        if bit not in middles:
            label("met1", split if bit == "split" else f"{prefix}{bit}", x_at(-200), middle)
        middles.setdefault(bit, []).append(middle)
        for n in range(last + 1):
            reach[n] = bottom
        top = bottom - STRIP_GAP
    for ys in middles.values():  # the strips of one bit
        bar(-300, -70, min(ys), max(ys))
    for n, u in enumerate(COLUMNS):  # each column ends below its lowest strip
        box("poly", x_at(u - HALF), reach[n] - 130, x_at(u + HALF), bank_top + 300)
    box("poly", x_at(COLUMNS[0] - HALF), bank_top + 130, x_at(contact), bank_top + 300)
    poly_contact(x_at(contact), bank_top + 295)
    box("met1", x_at(contact - 145), bank_top + 135, side * SPINE_X, bank_top + 455)

# SPINES (met1) for DIP and DIN, from row 1's drains up to row 2's tracks, both alike
for side in (-1, 1):
    wire(side * SPINE_X, drain_y - 160, CROSS_Y + 250 + 160, width=300)

# AVDD, AVSS: the precharge wells' taps reach the n-well tap over the outer edge
AVDD_X = BANK_X + 600
top_low, top_high = tap_rail(-2000, 2000, pmos.top + 400, well=True)
wire(0, pmos.met1[2][0], top_high)  # AVDD from the latch tail
box("met1", -AVDD_X - 115, top_low, AVDD_X + 115, top_high)
for side, device in zip((-1, 1), precharges):
    track(device.gate_x[0], side * AVDD_X, avdd_y)
    via1(side * AVDD_X, avdd_y)
    wire(side * AVDD_X, avdd_y - 160, top_high)
label("met1", "AVSS", 0, (rail_low + rail_high) // 2)
label("met1", "AVDD", 0, (top_low + top_high) // 2)

# IMPLANTS, WELL AND NITRIDE CUT, each merged across gaps its spacing rule forbids
for name, gap in (("nsdm", 380), ("psdm", 380), ("npc", 270)):
    merged = grown[name].merged().sized(gap // 2).sized(-(gap // 2))
    if name == "nsdm":
        merged -= grown["psdm"].merged()
    core.shapes(layout.layer(*LAYERS[name])).insert(merged)
wells = grown["nwell"].merged()
for cluster in wells.sized(640).merged().each():  # one well for each group closer than the well spacing
    core.shapes(layout.layer(*LAYERS["nwell"])).insert(wells.interacting(db.Region(cluster)).bbox())

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))

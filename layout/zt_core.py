# zt_core drawn from the kit's PCells (klayout -zz -r layout/zt_core.py -rd out=GDS)
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
core = layout.create_cell("zt_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# wiring rules used below (um)
CUT = 0.19           # Via1 to Via3
STUB = 0.28          # vertical Metal2 / Metal4
TRACK = 0.28         # horizontal Metal3
TRACK_PITCH = 0.62
PAD = 0.38           # Metal2 / Metal3 landing pads, large enough for the minimum area


def rect(name, x1, y1, x2, y2, trans=None):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    core.shapes(layer[name]).insert(trans * box if trans else box)


def square(name, x, y, size, trans=None):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)


def cut(name, x, y):
    square(name, x, y, CUT)


# Every vertical Metal4 wire is kept here, so that crossings of two nets stop the script.
columns = []


def column(net, x, y1, y2):
    box = pya.DBox(x - STUB / 2, min(y1, y2), x + STUB / 2, max(y1, y2))
    for other, other_box in columns:
        if other != net and box.enlarged(0.21, 0.21).overlaps(other_box):
            raise RuntimeError(f"Metal4 columns of {net} and {other} meet at x = {x:.2f}")
    columns.append((net, box))
    core.shapes(layer["Metal4"]).insert(box)


def free_column(x, y1, y2, step=0.1):
    """The first x from the one given rightwards where a Metal4 column from y1 to y2 meets no other."""
    while True:
        box = pya.DBox(x - STUB / 2, min(y1, y2), x + STUB / 2, max(y1, y2)).enlarged(0.21, 0.21)
        if not any(box.overlaps(other) for _, other in columns):
            return x
        x += step


variants = {}


def variant(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", dict(params))
        if variants[key] is None:
            raise RuntimeError(f"the kit has no PCell {name}")
    return variants[key]


def pcell(name, trans, **params):
    cell = variant(name, params)
    core.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def shapes_of(cell, name):
    return sorted((shape.dbox for shape in cell.shapes(layer[name]).each() if shape.is_box()), key=lambda box: box.left)


# channel: one Metal3 track a net, stubs from the rows below (Metal2) and above (Metal4)

class Channel:
    def __init__(self, bottom, slots):
        self.y = {}
        y = bottom
        self.bottom = bottom
        for slot, width in slots:
            y += width / 2
            self.y[slot] = (y, width)
            y += width / 2 + TRACK_PITCH - TRACK
        self.top = y
        self.slot_of = {}
        self.reach = {}

    def net(self, net, slot=None):
        self.slot_of[net] = slot or net

    def land(self, net, x):
        self.reach.setdefault(net, []).append(x)
        return self.y[self.slot_of[net]][0]

    def draw(self):
        spans = {}
        for net, xs in self.reach.items():
            y, width = self.y[self.slot_of[net]]
            left, right = min(xs) - 0.4, max(xs) + 0.4
            for other, (other_left, other_right) in spans.get(y, {}).items():
                if left < other_right + 0.5 and other_left < right + 0.5:
                    raise RuntimeError(f"tracks of {net} and {other} overlap")
            spans.setdefault(y, {})[net] = (left, right)
            rect("Metal3", left, y - width / 2, right, y + width / 2)

    def label(self, net):
        y, width = self.y[self.slot_of[net]]
        x = min(self.reach[net]) - 0.2
        square("Metal3.pin", x, y, TRACK)
        core.shapes(layer["Metal3.pin"]).insert(pya.DText(net, x, y))


def height(slots):
    return sum(width for _, width in slots) + len(slots) * (TRACK_PITCH - TRACK)


# devices, drawn in their own frame with the gate side up; a row turns them to face the channel

class Mos:
    def __init__(self, kind, w, l, ng, d, g, s):
        self.kind, self.params = kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        self.nets = {"d": d, "g": g, "s": s}
        probe = variant(kind, self.params)
        strips = shapes_of(probe, "Metal1")
        finger = w / ng
        self.active_right = strips[-1].right + 0.07
        self.finger = finger
        self.source_strips, self.drain_strips = strips[0::2], strips[1::2]
        self.gates = shapes_of(probe, "GatPoly")
        self.left, self.right = -0.62, self.active_right + 0.62
        self.top, self.bottom = finger + 1.34, -0.70

    def draw(self, trans):
        pcell(self.kind, trans, **self.params)
        finger = self.finger

        # sources joined below, drains above, gates by a poly bar above the drains
        for strip in self.source_strips:
            rect("Metal1", strip.left, -0.40, strip.right, 0, trans)
        rect("Metal1", -0.60, -0.70, self.source_strips[-1].right + 0.07, -0.40, trans)
        for strip in self.drain_strips:
            rect("Metal1", strip.left, finger, strip.right, finger + 0.40, trans)
        rect("Metal1", self.drain_strips[0].left - 0.07, finger + 0.40, self.drain_strips[-1].right + 0.07, finger + 0.70, trans)
        for gate in self.gates:
            rect("GatPoly", gate.left, finger + 0.18, gate.right, finger + 1.00, trans)
        pad_x = self.active_right + 0.45
        rect("GatPoly", self.gates[0].left, finger + 1.00, pad_x + 0.15, finger + 1.34, trans)
        square("Cont", pad_x, finger + 1.17, 0.16, trans)
        square("Metal1", pad_x, finger + 1.17, 0.30, trans)

        drain_x = (self.drain_strips[0].left + self.drain_strips[0].right) / 2
        return {"s": pya.DPoint(-0.45, -0.55), "d": pya.DPoint(drain_x, finger + 0.55), "g": pya.DPoint(pad_x, finger + 1.17)}


class Resistor:
    def __init__(self, w, l, top, bottom):
        self.params = {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}
        self.nets = {"top": top, "bottom": bottom}
        self.w, self.l = w, l
        self.left, self.right = -0.2, w + 0.2
        self.top, self.bottom = l + 0.61, -0.61

    def draw(self, trans):
        pcell("rppd", trans, **self.params)
        return {"top": pya.DPoint(self.w - 0.25, self.l + 0.28), "bottom": pya.DPoint(0.25, -0.28)}


class Row:
    """Devices on one side of a channel, facing it; sources on the rail net go straight to the tap strip."""

    def __init__(self, channel, edge, side, rail, rail_net, tap):
        self.channel, self.edge, self.side, self.rail, self.rail_net, self.tap = channel, edge, side, rail, rail_net, tap

    def frame(self, device, x):
        if self.side < 0:
            return pya.DTrans(x - device.left, self.edge - device.top)
        return pya.DTrans(0, True, x - device.left, self.edge + device.top)

    def place(self, device, x, loose=()):
        """Draws the device with its left side at x; returns where it ends and the terminals left to the caller."""
        trans = self.frame(device, x)
        points = device.draw(trans)
        left = {}
        for terminal, point in points.items():
            net = device.nets[terminal]
            where = trans * point
            if net in loose:
                left[terminal] = where
            elif terminal == "s" and net == self.rail_net:
                far = trans * pya.DPoint(0, -0.70)
                source_right = trans * pya.DPoint(device.source_strips[-1].right + 0.07, -0.70)
                rect("Metal1", where.x - 0.15, far.y, source_right.x, self.rail)
            else:
                self.stub(net, where.x, where.y)
        return x + device.right - device.left, left

    def stub(self, net, x, y):
        track = self.channel.land(net, x)
        cut("Via1", x, y)
        if self.side < 0:
            rect("Metal2", x - STUB / 2, y - 0.15, x + STUB / 2, track + 0.15)
            cut("Via2", x, track)
        else:
            square("Metal2", x, y, PAD)
            cut("Via2", x, y)
            square("Metal3", x, y, PAD)
            cut("Via3", x, y)
            column(net, x, y + 0.15, track - 0.15)
            cut("Via3", x, track)

    def tie(self, x):
        """The tap strip to the rail net's track."""
        self.stub(self.rail_net, x, self.rail)

    def taps(self, left, right):
        """Tap strip, and the well and thick-oxide region of the row."""
        low, high = sorted((self.edge, self.rail))
        if self.tap:
            pcell(self.tap, pya.DTrans(left, self.rail - 0.5), w=f"{right - left:g}u", l="1u")
        if self.tap == "ntap1":
            rect("NWell", left - 0.62, low - 0.74, right + 0.62, high + 0.74)
        rect("ThickGateOx", left - 0.62, self.edge - 0.2 * self.side, right + 0.62, self.rail - 1.2 * self.side)


def link(channel_from, channel_to, net, x):
    """A Metal4 column between the tracks of one net in two channels."""
    low, high = sorted((channel_from.land(net, x), channel_to.land(net, x)))
    column(net, x, low - 0.15, high + 0.15)
    cut("Via3", x, low)
    cut("Via3", x, high)


# ------------------------------------------------------------------------------------------------
# main channel: supplies and DRV across the core, numbered tracks local to a leg or to the
# transfer stage

# The transfer stage's nets take one numbered track each, and a leg's four nets the first four.
XFER_NETS = ["dly", "dsp", "dsn", "up", "drv_up", "vbp", "vbn", "d2", "g6", "tsn", "vint", "vr1",
             "vr2", "tsp", "d2p", "g6p", "s5", "tbn", "gtn", "pgn", "tbp", "gtp", "pgp"]
LOCAL = len(XFER_NETS)
channel = Channel(0.0, [("vss", 0.6), ("drv", 0.6)] + [(f"t{index}", TRACK) for index in range(LOCAL)] + [("vdda", 0.6)])
for net in ("vss", "drv", "vdda"):
    channel.net(net)

nmos_edge, pmos_edge = channel.bottom - 0.6, channel.top + 0.6
DEPTH = 13.5         # channel edge to tap strip, legs and the transfer stage's NMOS
nmos_row = Row(channel, nmos_edge, -1, nmos_edge - DEPTH, "vss", "ptap1")
ports = ["vss", "vdda", "drv"]


# ------------------------------------------------------------------------------------------------
# drive legs: clamp and selector leg for DOFF, DREF and DX, identical copies at one pitch

LEG_PITCH = 26.0
LEGS = [("doff", "off"), ("dref", "ref"), ("dx", "x")]
legs_left = 0.0
leg_pmos = Row(channel, pmos_edge, +1, pmos_edge + DEPTH, "vdda", "ntap1")

for index, (pin, select) in enumerate(LEGS):
    x0 = legs_left + index * LEG_PITCH
    pad, inner, seln, sel = pin, f"{pin}_i", f"seln_{select}", f"sel_{select}"
    for slot, net in enumerate((pad, inner, seln, sel)):
        channel.net(net, f"t{slot}")
    ports += [pad, sel]

    # clamp: series rppd and ggNMOS below the channel, ggPMOS above
    x = x0 + 1.0
    x = nmos_row.place(Resistor(4, 1.3, pad, inner), x)[0] + 1.2
    x = nmos_row.place(Mos("nmosHV", 20, 0.6, 2, inner, "vss", "vss"), x)[0] + 1.2
    # selector leg: inverter, transmission gate and grounding switch
    x = nmos_row.place(Mos("nmosHV", 1, 0.6, 1, seln, sel, "vss"), x)[0] + 1.2
    x = nmos_row.place(Mos("nmosHV", 4, 0.45, 1, inner, sel, "drv"), x)[0] + 1.2
    nmos_row.place(Mos("nmosHV", 18, 0.45, 2, inner, seln, "vss"), x)

    x = x0 + 1.0
    x = leg_pmos.place(Mos("pmosHV", 20, 0.6, 2, inner, "vdda", "vdda"), x)[0] + 1.2
    x = leg_pmos.place(Mos("pmosHV", 2, 0.6, 1, seln, sel, "vdda"), x)[0] + 1.2
    leg_pmos.place(Mos("pmosHV", 14, 0.45, 2, inner, seln, "drv"), x)

    nmos_row.tie(x0 + 0.4)
    leg_pmos.tie(x0 + 0.4)

legs_right = legs_left + len(LEGS) * LEG_PITCH - 2.0
# DRV's track starts left of the first leg, so that every leg lies along the same stretch of it
channel.land("drv", legs_left - 1.0)
leg_pmos.taps(legs_left - 3.5, legs_right)


# ------------------------------------------------------------------------------------------------
# sense clamp: below the legs on the DREF leg's axis, more than Magic's 8 um coupling halo away
# from every drive net

SNS_GAP = 9.0
sns_slots = [("vdda", 0.6), ("s", TRACK), ("sns", TRACK), ("vss", 0.6)]
sns_rail = nmos_row.rail - SNS_GAP
sns_nmos_edge = sns_rail - DEPTH
sns_channel = Channel(sns_nmos_edge - 0.6 - height(sns_slots), sns_slots)
for net in ("vdda", "s", "sns", "vss"):
    sns_channel.net(net)
sns_nmos = Row(sns_channel, sns_nmos_edge, +1, sns_rail, "vss", "ptap1")
sns_pmos = Row(sns_channel, sns_channel.bottom - 0.6, -1, sns_channel.bottom - 0.6 - DEPTH, "vdda", "ntap1")
ports += ["sns", "s"]

axis = legs_left + LEG_PITCH + 11.0
x = sns_nmos.place(Resistor(4, 1.3, "sns", "s"), axis - 5.0)[0] + 1.2
sns_nmos.place(Mos("nmosHV", 20, 0.6, 2, "s", "vss", "vss"), x)
sns_pmos.place(Mos("pmosHV", 20, 0.6, 2, "s", "vdda", "vdda"), axis - 1.75)
sns_left, sns_right = axis - 7.0, axis + 7.0
sns_nmos.tie(sns_left + 0.6)
sns_pmos.tie(sns_left + 0.6)
sns_nmos.taps(sns_left, sns_right)
sns_pmos.taps(sns_left, sns_right)
rect("Metal1", sns_left, sns_rail - 0.4, sns_left + 1.0, nmos_row.rail + 0.4)
rect("Metal1", sns_right - 1.0, sns_rail - 0.4, sns_right, nmos_row.rail + 0.4)
link(sns_channel, channel, "vdda", legs_left + LEG_PITCH - 1.0)


# ------------------------------------------------------------------------------------------------
# transfer stage: beside the legs, its NMOS on the legs' tap strip; its resistors in one field
# above its PMOS row, and its three capacitors below its NMOS row
# A new device is one more line in XFER_PMOS or XFER_NMOS, a new net one more name in XFER_NETS
# (a track of its own), a new resistor one more chain in the field, and a new capacitor one more
# mim() call.

for slot, net in enumerate(XFER_NETS):
    channel.net(net, f"t{slot}")
ports += ["vint", "vr1", "vr2", "drv_up", "vbn", "vbp"]

xfer_left = legs_right + 4.0
XFER_DEPTH = 15.5    # for the 12 um fingers of the tail, M1p and M5p
# a second tap strip on the channel side keeps every PMOS within 20 um of a tap (LU.a)
near_tap = pmos_edge + 0.5
xfer_pmos = Row(channel, pmos_edge + 1.6, +1, pmos_edge + 1.6 + XFER_DEPTH, "vdda", "ntap1")
GAP = 2.5

XFER_PMOS = [
    ("pmosHV", 12, 2, 1, "dsp", "vbp", "vdda"),      # xmdp1, enable delay starve
    ("pmosHV", 2, 0.6, 1, "dly", "drv_up", "dsp"),   # xmdp2
    ("pmosHV", 1, 2, 1, "up", "dly", "vdda"),        # xmi1p
    ("pmosHV", 3, 0.6, 1, "g6p", "up", "vdda"),      # xmoffp
    ("pmosHV", 2, 0.6, 1, "pgp", "up", "vdda"),      # xmgp
    ("pmosHV", 12, 2, 1, "tbp", "tbp", "vdda"),      # xmdtp, P tail bias
    ("pmosHV", 12, 2, 1, "tbn", "vbp", "vdda"),      # xmbtn
    ("pmosHV", 12, 2, 1, "d2", "d2", "vdda"),        # xm3
    ("pmosHV", 9, 2, 1, "g6", "d2", "vdda"),         # xm4
    ("pmosHV", 24, 2, 2, "tsp", "gtp", "vdda"),      # xmtp, P half tail
    ("pmosHV", 12, 4, 1, "vss", "vint", "tsp"),      # xm1p
    ("pmosHV", 0.75, 4, 1, "d2p", "vr2", "tsp"),     # xm2p
    ("pmosHV", 80, 0.6, 8, "drv", "g6p", "vdda"),    # xm6p
]
XFER_NMOS = [
    ("nmosHV", 4, 2, 1, "dsn", "vbn", "vss"),        # xmdn1, enable delay starve
    ("nmosHV", 1, 0.6, 1, "dly", "drv_up", "dsn"),   # xmdn2
    ("nmosHV", 0.5, 2, 1, "up", "dly", "vss"),       # xmi1n
    ("nmosHV", 1, 0.6, 1, "g6", "up", "vss"),        # xmoffn
    ("nmosHV", 1, 0.6, 1, "pgn", "up", "vss"),       # xmgn
    ("nmosHV", 4, 2, 1, "tbn", "tbn", "vss"),        # xmdtn, N tail bias
    ("nmosHV", 4, 2, 1, "tbp", "vbn", "vss"),        # xmbtp
    ("nmosHV", 8, 2, 2, "tsn", "gtn", "vss"),        # xmtn, N half tail
    ("nmosHV", 4, 4, 1, "vdda", "vint", "tsn"),      # xm1
    ("nmosHV", 0.5, 4, 1, "d2", "vr1", "tsn"),       # xm2
    ("nmosHV", 4, 2, 1, "d2p", "d2p", "vss"),        # xm3p
    ("nmosHV", 4, 2, 1, "g6p", "d2p", "vss"),        # xm4p
    ("nmosHV", 40, 0.6, 4, "drv", "g6", "vss"),      # xm6
    ("nmosHV", 4, 1, 1, "g6", "g6", "s5"),           # xm5
]

# The field's terminals come down to the channel through a bay of Metal4 columns at the left
# end of the PMOS row. M5p stands next to it, its source straight up to R5p.
FIELD_NETS = ["s5", "vss", "tbn", "gtn", "pgn", "tbp", "gtp", "pgp"]
BAY_PITCH = 0.7
bay = {net: xfer_left + 3.0 + index * BAY_PITCH for index, net in enumerate(FIELD_NETS)}
m5p = Mos("pmosHV", 12, 1, 1, "g6p", "g6p", "s5p")
x, loose = xfer_pmos.place(m5p, max(bay.values()) + 1.2, loose=("s5p",))
x += GAP
for kind, w, l, ng, d, g, s in XFER_PMOS:
    x = xfer_pmos.place(Mos(kind, w, l, ng, d, g, s), x)[0] + GAP
pmos_end = x
x = xfer_left + 3.0
for kind, w, l, ng, d, g, s in XFER_NMOS:
    x = nmos_row.place(Mos(kind, w, l, ng, d, g, s), x)[0] + GAP
nmos_end = x


# resistor field: straight strips of one length a resistor, in series by Metal1 at alternate
# ends; every resistor has an even number of strips, so all of a chain's nets end on the left

STRIP_PITCH = 1.4
CHAIN_GAP = 1.0
rail_y = xfer_pmos.rail
field_left = loose["s"].x + 1.0
field_right = field_left


def strip(model, length, y):
    """One horizontal strip from field_left; returns its left and right contacts."""
    global field_right
    field_right = max(field_right, field_left + length + 0.61)
    pcell(model, pya.DTrans(pya.DTrans.R270, field_left, y + 0.25), w="0.5u", l=f"{length:g}u", b=0)
    return pya.DPoint(field_left - 0.28, y), pya.DPoint(field_left + length + 0.28, y)


def join(one, other):
    rect("Metal1", one.x - 0.15, min(one.y, other.y) - 0.23, one.x + 0.15, max(one.y, other.y) + 0.23)


def chain(model, parts, y):
    """Resistors (length, strips, first net, second net) in series; returns the nets' contacts and
    the next free y."""
    ends, previous = [], None
    for length, count, first, second in parts:
        piece = length / count
        for index in range(count):
            left, right = strip(model, piece, y)
            if index == 0 and previous is None:
                ends.append((first, left))
            elif index % 2:
                join(previous[1], right)
            else:
                join(previous[0], left)
            previous = left, right
            y += STRIP_PITCH
        ends.append((second, previous[0]))
    return ends, y + CHAIN_GAP


y = rail_y + 2.5
r5p_ends, y = chain("rppd", [(384, 4, "vdda", "s5p")], y)                          # xr5p
r5_ends, y = chain("rppd", [(288, 4, "s5", "vss")], y)                             # xr5
n_ends, y = chain("rhigh", [(180, 2, "tbn", "gtn"), (400, 4, "gtn", "pgn")], y)    # xrssn, xr2n
p_ends, y = chain("rhigh", [(180, 2, "tbp", "gtp"), (400, 4, "gtp", "pgp")], y)    # xrssp, xr2p

# R5p: its vdda end down onto the rail, its s5p end across to M5p's source
(_, vdda_end), (_, s5p_end) = r5p_ends
cut("Via1", vdda_end.x, vdda_end.y)
rect("Metal2", vdda_end.x - STUB / 2, rail_y - 0.15, vdda_end.x + STUB / 2, vdda_end.y + 0.15)
cut("Via1", vdda_end.x, rail_y)
source = loose["s"]
cut("Via1", source.x, source.y)
cut("Via1", s5p_end.x, s5p_end.y)
rect("Metal2", source.x - STUB / 2, source.y - 0.15, source.x + STUB / 2, s5p_end.y + 0.15)
rect("Metal2", source.x - STUB / 2, s5p_end.y - STUB / 2, s5p_end.x + 0.15, s5p_end.y + STUB / 2)

# the other ends along Metal2 to the bay, then down its columns to their tracks
for net, end in r5_ends + n_ends + p_ends:
    x = bay[net]
    track = channel.land(net, x)
    cut("Via1", end.x, end.y)
    rect("Metal2", x - 0.15, end.y - STUB / 2, end.x + 0.15, end.y + STUB / 2)
    square("Metal2", x, end.y, PAD)
    cut("Via2", x, end.y)
    square("Metal3", x, end.y, PAD)
    cut("Via3", x, end.y)
    column(net, x, track - 0.15, end.y + 0.15)
    cut("Via3", x, track)

xfer_right = max(pmos_end, nmos_end, field_right) + 1.0
xfer_pmos.taps(xfer_left, xfer_right)
pcell("ntap1", pya.DTrans(xfer_left, near_tap - 0.5), w=f"{xfer_right - xfer_left:g}u", l="1u")
rect("NWell", xfer_left - 0.62, pmos_edge - 0.62, xfer_right + 0.62, xfer_pmos.edge)
xfer_pmos.stub("vdda", xfer_left + 0.6, near_tap)
xfer_pmos.tie(xfer_left + 0.6)
nmos_row.taps(legs_left - 3.5, xfer_right)


def stack(x, y, top):
    """Vias from Metal1 up to the metal named top, with landing pads between."""
    for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
        cut(via, x, y)
        if metal == top:
            return
        square(metal, x, y, PAD)


def mim(top, bottom, left, side, tab=2.0):
    """A square cap_cmim below the NMOS tap strip, its left side at x = left. The top plate goes by
    TopMetal1 and a Metal4 column to the track of net top. A vss bottom plate goes by a Metal5 tab
    onto the strip, a vdda one by a Metal5 column up to the tap strip along the channel; either
    rises at tab from the left side."""
    y = nmos_row.rail - side - 4.0
    pcell("cmim", pya.DTrans(left, y), w=f"{side:g}u", l=f"{side:g}u")

    tab += left
    if bottom == "vss":
        rect("Metal5", tab - 0.5, y + side, tab + 0.5, nmos_row.rail + 0.3)
        stack(tab, nmos_row.rail, "Metal5")
        columns.append(("vss", pya.DBox(tab - PAD / 2, nmos_row.rail - PAD / 2, tab + PAD / 2, nmos_row.rail + PAD / 2)))
    else:
        rect("Metal5", tab - 0.5, y + side, tab + 0.5, near_tap + 0.5)
        stack(tab, near_tap, "Metal5")
        columns.append((bottom, pya.DBox(tab - PAD / 2, near_tap - PAD / 2, tab + PAD / 2, near_tap + PAD / 2)))

    contact_y = y + side + 2.0
    track = channel.land(top, left + side / 2)
    x = free_column(left + side / 2, contact_y - 0.2, track + 0.15)
    channel.reach[top][-1] = x
    rect("TopMetal1", x - 0.82, y + side - 2.0, x + 0.82, y + side + 2.8)
    square("TopVia1", x, contact_y, 0.42)
    square("Metal5", x, contact_y, 0.62)
    cut("Via4", x, contact_y)
    column(top, x, contact_y - 0.2, track + 0.15)
    cut("Via3", x, track)


# Cssp first, so that its vdda column rises left of the PMOS row's bay
mim("gtp", "vdda", xfer_left - 4.0, 25.8, tab=5.8)      # xcssp
mim("gtn", "vss", xfer_left + 24.8, 25.8)      # xcssn
mim("dly", "vss", xfer_left + 53.6, 22.0)      # xcd

channel.draw()
sns_channel.draw()
for net in ports:
    (sns_channel if net in ("sns", "s") else channel).label(net)

layout.write(out)

# ==============================================================================
# ring.py  Drawn TALRO ring in two folded rows of unit slices
# ==============================================================================

import math
import os

import pya

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# The ring schematic's sizes, in um. Placement is taken from the PCells,
# so a resize is a change of this table alone.
DEVICES = {
    #  name         kind     w      l      fingers
    "stage_pa":   ("pmos",  2.40,  0.13,  2),
    "stage_pb":   ("pmos",  0.15,  0.13,  1),
    "stage_na":   ("nmos",  1.60,  0.13,  2),
    "stage_nb":   ("nmos",  6.40,  0.13,  2),
    "tap_p":      ("pmos",  1.00,  0.13,  1),
    "tap_n":      ("nmos",  0.62,  0.13,  1),
    "load_p":     ("pmos",  0.20,  0.13,  1),
    "load_n":     ("nmos",  0.15,  0.13,  1),
    "dummy_p":    ("pmos",  0.30,  0.13,  1),
    "dummy_n":    ("nmos",  0.15,  0.13,  1),
}

STAGES = 31
TOP    = 16                     # stages on the upper row, the rest fold back
STOP   = 29                     # tap of the stop timing

GDS = "build/layout/ring.gds"

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

GRID     = 0.005
M1_SPACE = 0.18
M2_SPACE = 0.21
WIRE     = 0.20                 # bars and wires on every metal
PAD      = 0.30                 # M1 and poly round a cut
VIA_PAD  = 0.38                 # lone M2 to M4 pads, for their minimum area
CUT      = 0.16
VIA      = 0.19
RAIL     = 0.44
TIE      = 0.30                 # tie diffusion under a rail
PSD_OVER = 0.03
GAP      = 0.30                 # Activ space between device columns
LOAD_ROW = 3.78                 # rail to rail, the kit's cell height

LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),
    "psd":    (14, 0),  "nwell":  (31, 0),  "metal1": (8, 0),
    "via1":   (19, 0),  "metal2": (10, 0),  "via2":   (29, 0),
    "metal3": (30, 0),  "via3":   (49, 0),  "metal4": (50, 0),
}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
METALS = ["metal1", "metal2", "metal3", "metal4"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ring")
LAYER = {name: layout.layer(*number) for name, number in (LAYERS | {
    name + "_label": number for name, number in LABELS.items()}).items()}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def rect(frame, layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LAYER[layer]).insert(frame * box)


def square(frame, layer, x, y, size):
    rect(frame, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(frame, layer, name, x, y):
    top.shapes(LAYER[layer + "_label"]).insert(frame * pya.DText(name, x, y))


def poly_contact(frame, x, y, height=PAD):
    square(frame, "poly", x, y, PAD)
    square(frame, "cont", x, y, CUT)
    rect(frame, "metal1", x - PAD / 2, y - height / 2, x + PAD / 2, y + height / 2)


def stack(frame, x, y, low, high, pads=True):
    """Vias from metal low to metal high, with lone pads on the inner metals."""
    for level in range(low, high):
        square(frame, ("via1", "via2", "via3")[level - 1], x, y, VIA)
        if pads and level > low:
            square(frame, METALS[level - 1], x, y, VIA_PAD)


class Device:
    """A PCell variant and the places of its strips and fingers."""

    def __init__(self, kind, width, length, fingers):
        self.cell = layout.create_cell(kind, "SG13_dev", {
            "w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        active = self.cell.dbbox_per_layer(LAYER["activ"])
        self.origin = active.p1
        self.width, self.height = active.width(), active.height()
        self.strips = self._ranges("metal1")
        self.fingers = self._ranges("poly")
        poly = self.cell.dbbox_per_layer(LAYER["poly"])
        self.poly_below, self.poly_above = active.bottom - poly.bottom, poly.top - active.top

    def _ranges(self, layer):
        shapes = self.cell.shapes(LAYER[layer]).each(pya.Shapes.SBoxes)
        return sorted({(box.left - self.origin.x, box.right - self.origin.x)
                       for box in (shape.dbox for shape in shapes)})


class Placed:
    """A device at x, y of a frame; strips and fingers in frame coordinates.
    A ghost is not placed: its poly alone is drawn, as wire."""

    def __init__(self, frame, device, x, y, mirror=False, ghost=False):
        self.device, self.x, self.y = device, x, y
        self.top = y + device.height
        self.mid = y + device.height / 2
        if mirror:
            place = pya.DCplxTrans(1, 180, True, x + device.width + device.origin.x, y - device.origin.y)
            flip = lambda a, b: (x + device.width - b, x + device.width - a)
        else:
            place = pya.DCplxTrans(1, 0, False, x - device.origin.x, y - device.origin.y)
            flip = lambda a, b: (x + a, x + b)
        if not ghost:
            top.insert(pya.DCellInstArray(device.cell.cell_index(), frame * place))
        else:
            for left, right in device.fingers:
                left, right = flip(left, right)
                rect(frame, "poly", left, y - device.poly_below, right, self.top + device.poly_above)
        self.strips = sorted(flip(*strip) for strip in device.strips)
        self.fingers = sorted(flip(*finger) for finger in device.fingers)

    def strip(self, index):
        return self.strips[index]

    def centre(self, pair):
        return (pair[0] + pair[1]) / 2

    def finger_x(self):
        return (self.fingers[0][0] + self.fingers[-1][1]) / 2


def finger_place(device, finger_x, mirror=False):
    """x of a device whose fingers centre on finger_x."""
    middle = (device.fingers[0][0] + device.fingers[-1][1]) / 2
    return snap(finger_x - (device.width - middle if mirror else middle))


def column(frame, layer, pair, y1, y2, width=None):
    left, right = pair
    if width:
        middle = (left + right) / 2
        left, right = middle - width / 2, middle + width / 2
    rect(frame, layer, left, y1, right, y2)


def fingers_to(frame, placed, y, bar=True):
    """Poly from every finger to y, joined there by a bar."""
    for left, right in placed.fingers:
        edge = placed.top if y > placed.top else placed.y
        rect(frame, "poly", left, edge, right, y)
    if bar:
        rect(frame, "poly", placed.fingers[0][0], y - PAD / 2, placed.fingers[-1][1], y + PAD / 2)


DEV = {name: Device(*size) for name, size in DEVICES.items()}
pa, pb, na, nb = (DEV[name] for name in ("stage_pa", "stage_pb", "stage_na", "stage_nb"))
tp, tn, lp, ln, dp, dn = (DEV[name] for name in ("tap_p", "tap_n", "load_p", "load_n", "dummy_p", "dummy_n"))

# ------------------------------------------------------------------------------
# Slice plan
# ------------------------------------------------------------------------------

# A slice is drawn upright, from the middle VDD rail at y = 0 to the outer VDD
# rail, and the lower row holds the same slices turned by 180 degrees. Node
# wires keep clear of other nets where they run alongside, because Magic's
# sidewall term dominates their capacitance at minimum space.

# columns: a input, b input, tap inverter; the a input sits on the in-drop
DELTA = snap((M2_SPACE + WIRE) / 2)
PITCH = 2.0
while True:
    X_IN  = 0.25 * PITCH - DELTA
    X_A   = snap(X_IN - (pa.strips[1][0] + pa.strips[1][1]) / 2)
    X_B   = snap(X_A + max(na.width, pa.width) + GAP)
    X_T   = snap(X_B + max(nb.width, pb.width) + GAP)
    if X_A >= GAP / 2 and X_T + max(tn.width, tp.width) + GAP / 2 <= PITCH:
        break
    PITCH = round(PITCH + 0.02, 2)
X_OUT = 0.75 * PITCH + DELTA
X_TAP = 0.5 * PITCH

# stage rows
Y_PAD  = RAIL / 2 + M1_SPACE + PAD / 2
P_BOT  = Y_PAD + PAD / 2 + M1_SPACE
P_TOP  = P_BOT + max(pa.height, pb.height, tp.height)
Y_JOG  = P_TOP - pb.height / 2
N_BOT  = snap(max(P_TOP + 2 * M1_SPACE + WIRE, Y_JOG + WIRE / 2 + M2_SPACE + VIA_PAD / 2 + PAD / 2 + M1_SPACE))
N_TOP  = N_BOT + max(na.height, nb.height, tn.height)
Y_B    = N_BOT - M1_SPACE - PAD / 2
Y_MBAR = N_BOT - M1_SPACE - WIRE / 2
Y_VSS  = snap(max(N_TOP + 0.3 + TIE / 2 + PSD_OVER, N_BOT + na.height + WIRE + 2 * M1_SPACE + RAIL / 2))

# load rows: the gates face each other across the well edge
Y_OUT  = Y_VSS + LOAD_ROW
Y_LOAD = Y_VSS + 1.75           # the well edge of the kit's cells
L_NTOP = Y_LOAD - 0.35
L_PBOT = Y_LOAD + 0.35
X_LOAD = X_TAP - GAP / 2
X_DUMMY = X_TAP + GAP / 2

# stacks up to Metal4 sit between a tap track and its shield
X_GATE = snap(0.625 * PITCH)
X_STOP = snap(0.375 * PITCH)
Y_GATE = Y_VSS + 0.6            # the gate's route, clear of the b stubs' pads

# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------

def frame_of(row, slot):
    if row == "upper":
        return pya.DCplxTrans(1, 0, False, slot * PITCH, 0)
    return pya.DCplxTrans(1, 180, False, (slot + 1.5) * PITCH, 0)


def inverter(frame, n_dev, p_dev, finger_x, output_left, use="gate"):
    """A load row gate, or with use = "ghost" its poly and strips alone, as wire.
    Returns the gate pad's x and the NMOS and PMOS."""
    ghost = use == "ghost"
    n = Placed(frame, n_dev, finger_place(n_dev, finger_x, output_left), L_NTOP - n_dev.height, output_left, ghost)
    p = Placed(frame, p_dev, finger_place(p_dev, finger_x, output_left), L_PBOT, output_left, ghost)
    source, drain = (-1, 0) if output_left else (0, -1)
    drains = n.strips[drain] + p.strips[drain]
    pad = (max(drains) + M1_SPACE + PAD / 2) if output_left else (min(drains) - M1_SPACE - PAD / 2)
    if ghost:
        # the missing gate's strips stay, its output tied down, so that the tap sees the same metal
        column(frame, "metal1", n.strips[source], Y_VSS, n.top)
        column(frame, "metal1", p.strips[source], p.y, Y_OUT)
        rect(frame, "metal1", min(drains), Y_VSS, max(drains), p.top)
    else:
        column(frame, "metal1", n.strips[source], Y_VSS, n.mid)
        column(frame, "metal1", p.strips[source], p.mid, Y_OUT)
        rect(frame, "metal1", min(drains), n.mid, max(drains), p.mid)
    for placed in (n, p):
        fingers_to(frame, placed, Y_LOAD, bar=False)
    rect(frame, "poly", n.finger_x(), Y_LOAD - PAD / 2, pad, Y_LOAD + PAD / 2)
    poly_contact(frame, pad, Y_LOAD)
    return pad, n, p


def slice_(row, slot, gate=False, load="gate", sampler="gate", in_drop=True, out_drop=True, stub=True):
    frame = frame_of(row, slot)

    # devices
    xpa = Placed(frame, pa, X_A, P_TOP - pa.height)
    xna = Placed(frame, na, finger_place(na, xpa.finger_x()), N_BOT)
    xpb = Placed(frame, pb, X_B, P_TOP - pb.height)
    xnb = Placed(frame, nb, X_B, N_BOT)
    xtp = Placed(frame, tp, X_T, P_TOP - tp.height, mirror=True)
    xtn = Placed(frame, tn, finger_place(tn, xtp.finger_x(), True), N_BOT, mirror=True)
    node = xpa.centre(xpa.strip(1))
    b_pad = snap(xpb.strip(0)[1] + M1_SPACE + PAD / 2)
    t_via = xtn.centre(xtn.strip(0))
    t_y = xtn.mid

    # input pads under the PMOS: a on the in-drop, b beside it, the tap gate on the out-drop
    fingers_to(frame, xpa, Y_PAD)
    poly_contact(frame, node, Y_PAD)
    fingers_to(frame, xpb, Y_PAD, bar=False)
    rect(frame, "poly", xpb.fingers[0][0], Y_PAD - PAD / 2, b_pad, Y_PAD + PAD / 2)
    poly_contact(frame, b_pad, Y_PAD)

    # sources to the rails
    for placed, index in ((xpa, 0), (xpa, -1), (xpb, 0), (xtp, -1)):
        column(frame, "metal1", placed.strip(index), 0, placed.mid)
    for placed, index in ((xnb, 0), (xnb, -1), (xtn, -1)):
        column(frame, "metal1", placed.strip(index), placed.mid, Y_VSS)
    if not gate:
        column(frame, "metal1", (b_pad, b_pad), 0, Y_PAD, 0.16)
    if not in_drop:
        column(frame, "metal1", (node, node), 0, Y_PAD, 0.16)

    # output node drains, and the tap gate under the out-drop
    column(frame, "metal1", xpa.strip(1), xpa.mid, xna.mid)
    fingers_to(frame, xtp, Y_PAD, bar=False)
    rect(frame, "poly", X_OUT, Y_PAD - PAD / 2, xtp.fingers[-1][1], Y_PAD + PAD / 2)
    poly_contact(frame, X_OUT, Y_PAD)

    # stack node m: a bar over the a input's NMOS, one under its right source
    column(frame, "metal1", xna.strip(-1), Y_MBAR - WIRE / 2, xna.mid)
    column(frame, "metal1", xnb.strip(1), Y_MBAR - WIRE / 2, xnb.mid)
    rect(frame, "metal1", xna.strip(-1)[0], Y_MBAR - WIRE / 2, xnb.strip(1)[1], Y_MBAR + WIRE / 2)
    y_top = xna.top + M1_SPACE
    for index in (0, -1):
        column(frame, "metal1", xna.strip(index), xna.mid, y_top + WIRE)
    rect(frame, "metal1", xna.strip(0)[0], y_top, xna.strip(-1)[1], y_top + WIRE)

    # gates through the gap
    for placed in (xpa, xtp):
        for left, right in placed.fingers:
            rect(frame, "poly", left, P_TOP, right, N_BOT)
    fingers_to(frame, xnb, Y_B)
    fingers_to(frame, xpb, Y_B, bar=False)
    # b also leaves upwards on Metal4, in every slice alike: stage 0 takes
    # the stop timing's gate there, the others end on their VSS rail
    b_end = snap(xnb.strip(1)[1] + M1_SPACE + PAD / 2)
    poly_contact(frame, b_end, Y_B)
    stack(frame, b_end, Y_B, 1, 2)
    # its Metal2 keeps away from the out-jog below, which runs alongside
    y_up = Y_B + VIA_PAD / 2 - WIRE / 2
    rect(frame, "metal2", min(b_end, X_GATE) - PAD / 2, Y_B - WIRE / 2, max(b_end, X_GATE) + PAD / 2, y_up + VIA_PAD / 2)
    stack(frame, X_GATE, y_up, 2, 4)
    for y in (y_up, Y_VSS):
        square(frame, "metal4", X_GATE, y, VIA_PAD)
    rect(frame, "metal4", X_GATE - WIRE / 2, y_up, X_GATE + WIRE / 2, Y_GATE if gate else Y_VSS)
    rect(frame, "poly", min(xpb.fingers[0][0], xnb.fingers[0][0]), Y_B - PAD / 2, b_end, Y_B + PAD / 2)

    # tap output
    drains = xtp.strip(0) + xtn.strip(0)
    rect(frame, "metal1", min(drains), xtp.mid, max(drains), xtn.mid)

    # node: out-jog over the PMOS, drops to the channel on the middle rail
    for x in (node, xpb.centre(xpb.strip(-1))):
        square(frame, "metal1", x, Y_JOG, PAD)
        stack(frame, x, Y_JOG, 1, 2)
    if in_drop:
        stack(frame, node, Y_PAD, 1, 2)
    stack(frame, X_OUT, Y_PAD, 1, 2)
    # the wrap and the turn take 2 DELTA more of the channel, so every other jog has that as a stub
    jog_end = X_OUT + WIRE / 2 + (2 * DELTA if stub else 0)
    rect(frame, "metal2", node - PAD / 2, Y_JOG - WIRE / 2, jog_end, Y_JOG + WIRE / 2)
    if in_drop:
        rect(frame, "metal2", X_IN - WIRE / 2, 0, X_IN + WIRE / 2, Y_PAD + PAD / 2)
    rect(frame, "metal2", X_OUT - WIRE / 2, 0 if out_drop else Y_PAD - PAD / 2, X_OUT + WIRE / 2, Y_JOG)

    # tap wire to its track
    square(frame, "metal1", t_via, t_y, PAD)
    stack(frame, t_via, t_y, 1, 2)
    rect(frame, "metal2", t_via - WIRE / 2, t_y - PAD / 2, t_via + WIRE / 2, Y_LOAD + WIRE / 2)
    rect(frame, "metal2", X_TAP - PAD / 2, Y_LOAD - WIRE / 2, t_via + WIRE / 2, Y_LOAD + WIRE / 2)
    stack(frame, X_TAP, Y_LOAD, 1, 3, pads=False)

    # load row
    width = max(ln.width, lp.width, dn.width, dp.width)
    load_pad, _, load_p = inverter(frame, ln, lp, X_LOAD - width / 2, True, load)
    dummy_pad, _, _ = inverter(frame, dn, dp, X_DUMMY + width / 2, False, sampler)
    reach = [X_TAP - PAD / 2, X_TAP + PAD / 2] + [pad for pad in (load_pad, dummy_pad) if pad is not None]
    rect(frame, "metal1", min(reach), Y_LOAD - PAD / 2, max(reach), Y_LOAD + PAD / 2)
    return frame, load_p

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

# Upper row: a dummy, stages 0 to 15, a dummy. Lower row, half a pitch on and
# turned: a dummy, stages 30 down to 16, a dummy. Every node link then takes
# half a pitch of the channel over the middle rail. The wrap and the turn
# meet the lower row at its far drop, so their links are one drop spacing
# longer, and the lower dummies give up that drop.
stage_slot = {}
for slot in range(TOP):
    stage_slot[slot] = ("upper", slot)
for slot in range(STAGES - TOP):
    stage_slot[STAGES - 1 - slot] = ("lower", slot)

for stage, (row, slot) in sorted(stage_slot.items()):
    placed = slice_(row, slot, gate=stage == 0, load="ghost" if stage == 0 else "gate",
                    sampler="gate" if stage % 2 else "ghost", stub=stage not in (TOP - 1, STAGES - 1))
    if stage == STOP:
        stop_load = placed
for row, slot, drops in (("upper", -1, {}), ("upper", TOP, {}), ("lower", -1, {"in_drop": False}),
                         ("lower", STAGES - TOP, {"out_drop": False})):
    slice_(row, slot, sampler="ghost", **drops)

# channel: (left drop, right drop, node) in the array's x
channel = [((k + 0.75) * PITCH + DELTA, (k + 1.25) * PITCH - DELTA, f"n{k}") for k in range(TOP - 1)]
channel += [((c + 0.25) * PITCH + DELTA, (c + 0.75) * PITCH - DELTA, f"n{STAGES - 1 - c}")
            for c in range(1, STAGES - TOP)]
channel += [((TOP - 0.75) * PITCH + DELTA, (TOP - 0.25) * PITCH + DELTA, f"n{TOP - 1}"),
            (0.25 * PITCH - DELTA, 0.75 * PITCH - DELTA, f"n{STAGES - 1}")]
# the row end dummies: their inputs held on the rail, their outputs free
channel += [(start * PITCH + DELTA, (start + 0.5) * PITCH - DELTA, tie) for start, tie in
            ((-1.25, "vdd"), (-0.75, None), (TOP + 0.25, "vdd"), (TOP + 0.75, None))]
channel += [(-0.25 * PITCH + DELTA, 0.25 * PITCH - 3 * DELTA, None),
            ((TOP - 0.25) * PITCH + 3 * DELTA, (TOP + 0.25) * PITCH - DELTA, "vdd")]
world = pya.DCplxTrans()
for left, right, node in channel:
    rect(world, "metal2", left - WIRE / 2, -WIRE / 2, right + WIRE / 2, WIRE / 2)
    if node == "vdd":
        stack(world, (left + right) / 2, 0, 1, 2)
    elif node:
        label(world, "metal2", node, (left + right) / 2, 0)

# tap tracks, full height so that every tap crosses both rows alike
tracks = [((slot + 0.5) * PITCH, stage) for stage, (row, slot) in stage_slot.items() if row == "upper"]
tracks += [((slot + 1) * PITCH, stage) for stage, (row, slot) in stage_slot.items() if row == "lower"]
tracks += [(-0.5 * PITCH, None), ((TOP + 0.5) * PITCH, None), (0, None), ((STAGES - TOP + 1) * PITCH, None)]
for x, stage in tracks:
    rect(world, "metal3", x - WIRE / 2, -Y_OUT, x + WIRE / 2, Y_OUT)
    if stage is not None:
        label(world, "metal3", f"t{stage}", x, -Y_OUT + WIRE)

# VDD shields between the tracks. Taps side by side near the fold switch a
# bin or two apart, and without shields their coupling made the smallest bin
# 0.86 of the mean (ring bench at slow, extracted).
places = sorted(x for x, _ in tracks)
for left, right in zip(places, places[1:]):
    x = (left + right) / 2
    rect(world, "metal3", x - WIRE / 2, -Y_OUT - PAD / 2, x + WIRE / 2, Y_OUT + PAD / 2)
    for y in (-Y_OUT, Y_OUT):
        stack(world, x, y, 1, 3)

# ------------------------------------------------------------------------------
# Stop timing
# ------------------------------------------------------------------------------

# Beside the lower row's left end: the second stop inverter and the kit's
# a21o, which holds the gate of stage 0.
stop_frame = frame_of("lower", -2)
width = max(ln.width, lp.width, dn.width, dp.width)
stop_pad, stop_n, _ = inverter(stop_frame, ln, lp, X_DUMMY + width / 2, False)
stop_pad = stop_frame * pya.DPoint(stop_pad, Y_LOAD)
stop_out = stop_frame * pya.DBox(stop_n.strips[-1][0], stop_n.y, stop_n.strips[-1][1], stop_n.top)

kit = pya.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
a21o = layout.create_cell("sg13g2_a21o_1")
a21o.copy_tree(kit.cell("sg13g2_a21o_1"))
X_CELL = math.floor((stop_out.left - GAP - 3.36) / 0.48) * 0.48
cell_frame = pya.DCplxTrans(1, 0, True, X_CELL, -Y_VSS)
top.insert(pya.DCellInstArray(a21o.cell_index(), cell_frame))

# stop_n from the load of tap 29, on Metal4 across the taps
frame, p = stop_load
drain = p.centre(p.strip(0))
square(frame, "metal1", drain, p.mid, PAD)
stack(frame, drain, p.mid, 1, 2)
rect(frame, "metal2", min(drain, X_STOP) - PAD / 2, p.mid - VIA_PAD / 2, max(drain, X_STOP) + PAD / 2, p.mid + VIA_PAD / 2)
stack(frame, X_STOP, p.mid, 2, 4)
start = frame * pya.DPoint(X_STOP, p.mid)
for point in (start, stop_pad):
    square(world, "metal4", point.x, point.y, VIA_PAD)
rect(world, "metal4", stop_pad.x - WIRE / 2, start.y - WIRE / 2, start.x, start.y + WIRE / 2)
rect(world, "metal4", stop_pad.x - WIRE / 2, start.y, stop_pad.x + WIRE / 2, stop_pad.y)
stack(world, stop_pad.x, stop_pad.y, 1, 4)


def cell_point(x, y):
    """A point of the kit's cell, from its LEF."""
    return cell_frame * pya.DPoint(x, y)


# stop to A2, gate from X to A1 and on to stage 0, en at B1
a2 = cell_point(2.935, 0.63)
rect(world, "metal1", a2.x, a2.y - WIRE / 2, stop_out.right, a2.y + WIRE / 2)
rect(world, "metal1", stop_out.left, a2.y, stop_out.right, stop_out.center().y)
x_pin, a1_pin = cell_point(0.4, 1.015), cell_point(2.4, 1.76)
for point in (x_pin, a1_pin):
    stack(world, point.x, point.y, 1, 2)
rect(world, "metal2", x_pin.x - PAD / 2, x_pin.y - WIRE / 2, a1_pin.x + WIRE / 2, x_pin.y + WIRE / 2)
rect(world, "metal2", a1_pin.x - WIRE / 2, x_pin.y, a1_pin.x + WIRE / 2,
     a1_pin.y + math.copysign(PAD / 2, a1_pin.y - x_pin.y))
stack(world, x_pin.x, x_pin.y, 2, 4)
gate_stack = frame_of("upper", 0) * pya.DPoint(X_GATE, Y_B)
square(world, "metal4", x_pin.x, x_pin.y, VIA_PAD)
rect(world, "metal4", x_pin.x - WIRE / 2, x_pin.y, x_pin.x + WIRE / 2, Y_GATE)
rect(world, "metal4", x_pin.x - WIRE / 2, Y_GATE - WIRE / 2, gate_stack.x + WIRE / 2, Y_GATE + WIRE / 2)
b1 = cell_frame * pya.DBox(1.755, 1.525, 2.05, 2.0)
rect(world, "metal1", b1.left, b1.bottom, b1.right, b1.top)
label(world, "metal1", "en", b1.center().x, b1.center().y)

# ------------------------------------------------------------------------------
# Rails, wells and straps
# ------------------------------------------------------------------------------

X_LEFT = X_CELL - 1.5
X_RIGHT = (TOP + 1.25) * PITCH + 1.5
for sign in (1, -1):
    def band(layer, y1, y2):
        rect(world, layer, X_LEFT, sign * y1, X_RIGHT, sign * y2)

    band("nwell", 0, P_TOP + 0.31)
    band("nwell", Y_LOAD, Y_OUT + 0.39)
    for y in (0, Y_VSS, Y_OUT):
        band("metal1", y - RAIL / 2, y + RAIL / 2)
        rect(world, "activ", X_LEFT + 0.3, sign * y - TIE / 2, X_RIGHT - 0.3, sign * y + TIE / 2)
        for index in range(math.ceil((X_LEFT - X_CELL) / 0.48) + 1, math.floor((X_RIGHT - X_CELL) / 0.48) - 1):
            square(world, "cont", X_CELL + 0.24 + index * 0.48, sign * y, CUT)
    rect(world, "psd", X_LEFT + 0.3 - PSD_OVER, sign * (Y_VSS - TIE / 2 - PSD_OVER),
         X_RIGHT - 0.3 + PSD_OVER, sign * (Y_VSS + TIE / 2 + PSD_OVER))

rect(world, "psd", -PITCH, P_BOT - 0.3, (TOP + 1) * PITCH, P_TOP + 0.3)
rect(world, "psd", -0.5 * PITCH, -P_BOT + 0.3, (STAGES - TOP + 1.5) * PITCH, -P_TOP - 0.3)
load_width = width + 0.18
for row, first, last in (("upper", -1, TOP), ("lower", -2, STAGES - TOP)):
    for slot in range(first, last + 1):
        rect(frame_of(row, slot), "psd", X_LOAD - load_width, L_PBOT - 0.3, X_DUMMY + load_width, L_PBOT + 0.6)
rect(stop_frame, "psd", X_DUMMY, L_PBOT - 0.3, -0.5 * PITCH - X_CELL - 3.0, L_PBOT + 0.6)

# straps join the three VDD rails and the two VSS rails at both ends
for x in (X_LEFT + 0.4, X_RIGHT - 0.4):
    rect(world, "metal2", x - WIRE, -Y_OUT - PAD / 2, x + WIRE, Y_OUT + PAD / 2)
    for y in (-Y_OUT, 0, Y_OUT):
        stack(world, x, y, 1, 2)
for x in (X_LEFT + 1.1, X_RIGHT - 1.1):
    rect(world, "metal2", x - WIRE, -Y_VSS - PAD / 2, x + WIRE, Y_VSS + PAD / 2)
    for y in (-Y_VSS, Y_VSS):
        stack(world, x, y, 1, 2)
label(world, "metal1", "vdd", X_LEFT + 2, 0)
label(world, "metal1", "vss", X_LEFT + 2, Y_VSS)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

#!/usr/bin/env python3
#==============================================================================
# wl_ota.py  buffer core layout, drawn with klayout.db
#==============================================================================

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "poly":  (66, 20), "licon": (66, 44), "npc":   (95, 20),
    "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44),
    "met3":  (70, 20), "via3":  (70, 44), "met4":  (71, 20),
    "capm":  (89, 44), "nsdm":  (93, 44), "psdm":  (94, 20),
    "lvtn":  (125, 44),
}
PIN_LAYERS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Finger geometry (um)
SD       = 0.62      # source or drain region between gates
ENDCAP   = 0.13
GATE_GAP = 0.35      # diff edge to gate bus
GATE_BUS = 0.50
CONTACT  = 0.17
PITCH    = 0.36      # licon and mcon columns
STRIP    = 0.29      # met1 over a contact column
BUS      = 0.80      # met2 buses and met3 trunks

# Vias: cut size, cut pitch, pad on the lower and the upper metal
VIAS = {
    "via1": (0.15, 0.32, "met1", "met2"),
    "via2": (0.20, 0.40, "met2", "met3"),
    "via3": (0.20, 0.40, "met3", "met4"),
}

# MIM plates
CAP_SIDE  = 18.4
CAP_CUT   = 0.50     # via3 inside the capm edge
CAP_PITCH = 0.90
CAP_ROWS  = 2


#------------------------------------------------------------------------------
# Shapes
#------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("wl_ota")


def nm(value):
    """Microns to database units on the 5 nm grid."""
    return 5 * round(value * 200)


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                    nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def pin(layer, text, x, y, half=0.1):
    index = layout.layer(*PIN_LAYERS[layer])
    cell.shapes(index).insert(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
    cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))


def column(low, high, size=CONTACT, pitch=PITCH):
    """Centres of the cuts that fit between low and high."""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + i * pitch for i in range(count)]


def via(name, x, y, columns=1, rows=1):
    """Cut array centred on x, y with pads on both metals."""
    size, pitch, lower, upper = VIAS[name]
    xs = [x + (i - (columns - 1) / 2) * pitch for i in range(columns)]
    ys = [y + (j - (rows - 1) / 2) * pitch for j in range(rows)]
    for cx in xs:
        for cy in ys:
            square(name, cx, cy, size)
    margin = size / 2 + 0.1
    for metal in (lower, upper):
        box(metal, xs[0] - margin, ys[0] - margin, xs[-1] + margin, ys[-1] + margin)


def stack(x, y, lower, upper, columns=1, rows=1):
    names = list(VIAS)
    first = [VIAS[n][2] for n in names].index(lower)
    last = [VIAS[n][3] for n in names].index(upper)
    for name in names[first:last + 1]:
        via(name, x, y, columns, rows)


#------------------------------------------------------------------------------
# Multi-finger transistor
#------------------------------------------------------------------------------

class Device:
    def __init__(self, x, y, width, length, nets):
        self.x, self.y, self.width = x, y, width
        self.pitch = SD + length
        self.right = x + (len(nets) - 1) * self.pitch + SD
        self.strips = [(x + i * self.pitch + SD / 2, net) for i, net in enumerate(nets)]
        self.straps = {}

    def centers(self, net):
        return [cx for cx, n in self.strips if n == net]


def span(*devices):
    """Diff outline of a group of devices, for the plot."""
    return (min(d.x for d in devices), min(d.y for d in devices),
            max(d.right for d in devices), max(d.y + d.width for d in devices))


def mos(x, y, width, length, nets, kind, top=None, bottom=None, sides=None):
    """One row of fingers. nets names every source or drain region from the
    left; sides says which gate strap ('t' or 'b') each finger goes to."""
    device = Device(x, y, width, length, nets)
    fingers = len(nets) - 1
    sides = sides or ("t" if top else "b") * fingers

    box("diff", x, y, device.right, y + width)
    implant = "psdm" if kind == "p" else "nsdm"
    box(implant, x - 0.125, y - 0.125, device.right + 0.125, y + width + 0.125)
    if kind == "p":
        box("lvtn", x - 0.2, y - 0.2, device.right + 0.2, y + width + 0.2)

    # source and drain strips
    for center, _ in device.strips:
        for cy in column(y + 0.2, y + width - 0.2):
            square("licon", center, cy, CONTACT)
            square("mcon", center, cy, CONTACT)
        box("li", center - 0.125, y + 0.1, center + 0.125, y + width - 0.1)
        box("met1", center - STRIP / 2, y + 0.1, center + STRIP / 2, y + width - 0.1)

    # gate fingers
    bus_top = y + width + GATE_GAP + GATE_BUS
    bus_bottom = y - GATE_GAP - GATE_BUS
    for index, side in enumerate(sides):
        left = x + SD + index * device.pitch
        low = bus_bottom if side == "b" else y - ENDCAP
        high = bus_top if side == "t" else y + width + ENDCAP
        box("poly", left, low, left + length, high)

    # gate straps over each run of fingers
    for side, net in (("t", top), ("b", bottom)):
        if net is None:
            continue
        low = bus_top - GATE_BUS if side == "t" else bus_bottom
        center_y = low + GATE_BUS / 2
        runs, start = [], None
        for index, finger_side in enumerate(sides + " "):
            if finger_side == side and start is None:
                start = index
            elif finger_side != side and start is not None:
                runs.append((start, index - 1))
                start = None
        for first, last in runs:
            left = x + SD + first * device.pitch
            right = x + SD + last * device.pitch + length
            box("poly", left, low, right, low + GATE_BUS)
            centers = [x + SD + i * device.pitch + length / 2 for i in range(first, last + 1)]
            for cx in centers:
                square("licon", cx, center_y, CONTACT)
                square("mcon", cx, center_y, CONTACT)
            half = CONTACT / 2
            box("npc", centers[0] - half - 0.1, center_y - half - 0.1,
                centers[-1] + half + 0.1, center_y + half + 0.1)
            box("li", centers[0] - half - 0.08, center_y - half - 0.08,
                centers[-1] + half + 0.08, center_y + half + 0.08)
        ends = [x + SD + i * device.pitch + length / 2 for i, s in enumerate(sides) if s == side]
        box("met1", ends[0] - 0.145, center_y - STRIP / 2, ends[-1] + 0.145, center_y + STRIP / 2)
        device.straps[side] = (ends[0] - 0.145, ends[-1] + 0.145, center_y)
    return device


def strap_to(device, side, x):
    """Carry a gate strap sideways on met1 to x."""
    left, right, center_y = device.straps[side]
    box("met1", min(left, x - 0.3), center_y - STRIP / 2, max(right, x + 0.3), center_y + STRIP / 2)
    return center_y


def extend(devices, net, y):
    """Run the met1 strips of net on to a rail at y."""
    for device in devices:
        for cx in device.centers(net):
            edge = device.y + 0.1 if y < device.y else device.y + device.width - 0.1
            box("met1", cx - STRIP / 2, edge, cx + STRIP / 2, y)


def bus(devices, net, y, x1=None, x2=None):
    """met2 bus at y with two via1 cuts on every strip of net under it."""
    centers = [cx for device in devices for cx in device.centers(net)
               if device.y < y < device.y + device.width]
    x1 = min(centers + [x1 if x1 is not None else centers[0]]) - 0.4
    x2 = max(centers + [x2 if x2 is not None else centers[-1]]) + 0.4
    box("met2", x1, y - BUS / 2, x2, y + BUS / 2)
    for cx in centers:
        for cy in (y - 0.16, y + 0.16):
            square("via1", cx, cy, 0.15)


def tap(x1, x2, y, kind):
    """Horizontal tap strip under a met1 rail."""
    box("tap", x1, y - 0.4, x2, y + 0.4)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.525, x2 + 0.125, y + 0.525)
    for cx in column(x1 + 0.15, x2 - 0.15):
        square("licon", cx, y, CONTACT)
        square("mcon", cx, y, CONTACT)
    box("li", x1 + 0.05, y - 0.25, x2 - 0.05, y + 0.25)
    box("met1", x1, y - 0.5, x2, y + 0.5)


def mim(x, y):
    """cap_mim_m3_1 top plate with its lower left corner at x, y; the met3
    bottom plate is drawn by the caller."""
    box("capm", x, y, x + CAP_SIDE, y + CAP_SIDE)

    # via3 and met4 cover only a band along the upper edge. Magic counts met4
    # over the bottom plate as wiring to OUT although capm lies between them;
    # a fully covered plate extracted 30 fF more from XA and YA to OUT.
    top_row = y + CAP_SIDE - CAP_CUT - 0.1
    for cx in column(CAP_CUT, CAP_SIDE - CAP_CUT, 0.2, CAP_PITCH):
        for row in range(CAP_ROWS):
            square("via3", x + cx, top_row - row * CAP_PITCH, 0.2)
    box("met4", x + 0.2, top_row - (CAP_ROWS - 1) * CAP_PITCH - 0.4, x + CAP_SIDE - 0.2,
        y + CAP_SIDE - 0.2)


def trunk(x, y1, y2, buses):
    """Vertical met3 from y1 to y2 with 2 x 2 via2 onto the met2 buses."""
    box("met3", x - BUS / 2, y1 - BUS / 2, x + BUS / 2, y2 + BUS / 2)
    for y in buses:
        via("via2", x, y, 2, 2)


#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

LEFT     = 3.5       # first diff edge; VDD and VBP trunks run left of it
OUTPUT_Y = 1.5       # lower M5 row
CAP_Y    = 21.3      # Ca and Cs
FOLD_Y   = 43.8      # M6, M2, M4
INPUT_Y  = 57.0      # M10, M1, M3, M7
VSS_Y    = 42.4
VDD_Y    = (10.75, 71.0)
PD_X     = 73.5      # power-down column, right of M4 and M7
PD_TRUNK = 78.5


def build():
    #--------------------------------------------------------------------------
    # Output band: M5 in two rows
    #--------------------------------------------------------------------------

    m5_nets = ["VDD", "OUT"] * 12 + ["VDD", "OUT"]
    m5_low = mos(LEFT, OUTPUT_Y, 8.0, 1.0, m5_nets, "p", bottom="VBP")
    m5_high = mos(LEFT, OUTPUT_Y + 10.5, 8.0, 1.0, m5_nets, "p", top="VBP")
    tap(LEFT - 0.5, m5_low.right + 0.5, VDD_Y[0], "n")
    extend([m5_low, m5_high], "VDD", VDD_Y[0])
    box("nwell", LEFT - 1.0, OUTPUT_Y - 0.5, m5_low.right + 1.0, OUTPUT_Y + 19.0)

    out_tracks = (OUTPUT_Y + 4.0, OUTPUT_Y + 14.5)
    bus([m5_low], "OUT", out_tracks[0])
    bus([m5_high], "OUT", out_tracks[1])

    #--------------------------------------------------------------------------
    # Compensation band: Ca and Cs on one met3 sheet
    #--------------------------------------------------------------------------

    # Nothing below met2 runs under the caps (capm must not straddle nwell,
    # diff, tap, poly, li1 or met1). The sheet reaches down over M5 to take
    # OUT from both rows.
    ca_x = 7.9
    cs_x = ca_x + CAP_SIDE + 2.0
    mim(ca_x, CAP_Y)
    mim(cs_x, CAP_Y)
    sheet = (ca_x - 0.3, cs_x + CAP_SIDE + 0.3)
    box("met3", sheet[0], out_tracks[0] - 0.4, sheet[1], CAP_Y + CAP_SIDE + 0.3)
    for x in (sheet[0] + 1.0, (sheet[0] + sheet[1]) / 2, sheet[1] - 1.0):
        for y in out_tracks:
            via("via2", x, y, 2, 2)

    #--------------------------------------------------------------------------
    # Folding band: M6A M6B interdigitated, M2A M2B, M4
    #--------------------------------------------------------------------------

    tap(LEFT - 0.5, PD_TRUNK, VSS_Y, "p")
    m6_nets = ["VSS", "XA", "VSS", "XB", "VSS", "XB", "VSS", "XA"] * 2 + ["VSS"]
    m6 = mos(LEFT, FOLD_Y, 10.5, 2.0, m6_nets, "n", top="VBN")
    m2a = mos(47.5, FOLD_Y, 8.0, 0.3, ["XA", "V1", "XA"], "n", top="VBNC")
    m2b = mos(51.0, FOLD_Y, 8.0, 0.3, ["XB", "G", "XB"], "n", top="VBNC")
    m4 = mos(55.5, FOLD_Y, 8.0, 0.5, ["VSS", "OUT"] * 3 + ["VSS"], "n", top="V1")
    extend([m6, m4], "VSS", VSS_Y)
    strap_to(m2a, "t", m2b.straps["t"][1])

    fold = {"XA": FOLD_Y + 1.5, "XB": FOLD_Y + 3.5, "G": FOLD_Y + 5.5, "V1": FOLD_Y + 7.2}
    bus([m6, m2a], "XA", fold["XA"])
    bus([m6, m2b], "XB", fold["XB"])
    bus([m2b], "G", fold["G"], x1=51.75)
    #--------------------------------------------------------------------------
    # Power-down column: inverter, V1 to VSS and G to VDD
    #--------------------------------------------------------------------------

    pd_n = mos(PD_X, FOLD_Y + 5.6, 2.2, 0.3, ["V1", "VSS", "PDB"], "n", top="PD")
    pd_p = mos(PD_X, INPUT_Y + 9.0, 2.2, 0.35, ["G", "VDD", "PDB"], "p", top="PDB", bottom="PD",
               sides="tb")
    extend([pd_n], "VSS", VSS_Y)
    extend([pd_p], "VDD", VDD_Y[1])

    bus([m2a, pd_n], "V1", fold["V1"], x1=45.75, x2=56.5)
    bus([pd_n], "PDB", fold["V1"] - 1.05, x2=PD_TRUNK)
    bus([pd_p], "PDB", INPUT_Y + 10.0, x2=PD_TRUNK)
    trunk(PD_TRUNK, fold["V1"] - 1.05, INPUT_Y + 10.0, [fold["V1"] - 1.05, INPUT_Y + 10.0])

    # The p gate strap of PDB crosses the VDD strip on met2
    gate_x, gate_y = (pd_p.straps["t"][0] + pd_p.straps["t"][1]) / 2, pd_p.straps["t"][2]
    via("via1", gate_x, gate_y)
    drain_x = pd_p.centers("PDB")[0]
    box("met2", gate_x - 0.175, gate_y - 0.175, drain_x + 0.4, gate_y + 0.175)
    box("met2", drain_x - 0.4, INPUT_Y + 10.0, drain_x + 0.4, gate_y + 0.175)

    # PD from the n gate strap up to the p gate strap
    pd_x, pd_y = (pd_p.straps["b"][0] + pd_p.straps["b"][1]) / 2, pd_p.straps["b"][2]
    via("via1", pd_x, pd_y)
    via("via1", pd_x, pd_n.straps["t"][2])
    box("met2", pd_x - 0.175, pd_n.straps["t"][2], pd_x + 0.175, pd_y)
    # OUT held at VSS while the bias block has no current. The hold is a
    # minimum device, so its strips get wider li and met1 over their single
    # contact and its gate a poly pad for the contact.
    hold = mos(64.5, FOLD_Y + 1.8, 0.42, 0.15, ["OUT", "VSS"], "n", top="KICK")
    for cx, _ in hold.strips:
        box("li", cx - 0.165, hold.y + 0.125, cx + 0.165, hold.y + 0.295)
        box("met1", cx - 0.145, hold.y + 0.065, cx + 0.145, hold.y + 0.355)
    gate_left, gate_right, strap_y = hold.straps["t"]
    square("poly", (gate_left + gate_right) / 2, strap_y, 0.5)
    out_x = hold.centers("OUT")[0]
    extend([hold], "OUT", fold["XA"])
    extend([hold], "VSS", VSS_Y)
    bus([m4], "OUT", fold["XA"], x1=54.0, x2=out_x)
    via("via1", out_x, fold["XA"])

    # V1 up to the M4 gate strap
    box("met2", 56.1, fold["V1"], 56.9, m4.straps["t"][2] + 0.3)
    via("via1", 56.5, m4.straps["t"][2])

    #--------------------------------------------------------------------------
    # Input band: M10, M1 as A B B A with dummies, M3A M3B, M7
    #--------------------------------------------------------------------------

    m10 = mos(LEFT, INPUT_Y, 12.0, 1.0, ["VDD", "S"] * 4 + ["VDD"], "p", bottom="VBP")
    m1_nets = ["S", "XA"] * 2 + ["S", "XB"] * 4 + ["S", "XA"] * 2 + ["S"]
    m1 = mos(20.47, INPUT_Y, 12.0, 0.35, m1_nets, "p", top="INP", bottom="INN",
             sides="tttt" + "b" * 8 + "tttt")
    dummies = [mos(x, INPUT_Y, 12.0, 0.35, ["VDD", "VDD"], "p", top="VDD")
               for x in (m1.x - 0.3 - 2 * SD - 0.35, m1.right + 0.3)]
    m3a = mos(40.5, INPUT_Y, 12.0, 0.35, ["YA", "V1"] * 4 + ["YA"], "p", top="VBPC")
    m3b = mos(50.4, INPUT_Y, 12.0, 0.35, ["YB", "G"] * 4 + ["YB"], "p", top="VBPC")
    m7 = mos(60.3, INPUT_Y, 12.0, 2.0, ["YB", "VDD", "YA", "VDD", "YB"], "p", bottom="G")
    tap(LEFT - 0.5, PD_TRUNK + 0.4, VDD_Y[1], "n")
    box("nwell", LEFT - 1.0, INPUT_Y - 1.0, PD_TRUNK + 0.9, VDD_Y[1] + 1.0)

    # The dummies sit 0.3 um off the pair, so one psdm covers all three
    box("psdm", dummies[0].x - 0.125, INPUT_Y - 0.125, dummies[1].right + 0.125, INPUT_Y + 12.125)
    extend([m10, m7] + dummies, "VDD", VDD_Y[1])
    for dummy in dummies:
        strap_to(dummy, "t", dummy.strips[0][0])
        strap_to(dummy, "t", dummy.strips[1][0])
    strap_to(m3a, "t", m3b.straps["t"][1])

    entry = {"S": INPUT_Y + 1.5, "XA": INPUT_Y + 5.0, "XB": INPUT_Y + 9.0,
             "G": INPUT_Y + 5.4, "YA": INPUT_Y + 7.5, "YB": INPUT_Y + 10.5}
    bus([m10, m1], "S", entry["S"])
    bus([m1], "XA", entry["XA"])
    bus([m1], "XB", entry["XB"], x2=31.5)
    bus([m3a], "V1", entry["S"], x2=45.75)
    bus([m3b], "G", entry["G"], x2=51.75)
    bus([m3a, m7], "YA", entry["YA"])
    bus([m3b, m7], "YB", entry["YB"])

    #--------------------------------------------------------------------------
    # Trunks between the bands
    #--------------------------------------------------------------------------

    trunk(25.5, fold["XA"] - 1.0, entry["XA"], [fold["XA"], entry["XA"]])
    trunk(31.5, fold["XB"], entry["XB"], [fold["XB"], entry["XB"]])
    trunk(45.75, fold["V1"], entry["S"], [fold["V1"], entry["S"]])
    trunk(51.75, fold["G"], entry["G"], [fold["G"], entry["G"]])
    stack(51.75, strap_to(m7, "b", 51.75), "met1", "met3")

    # G on to the power-down pull-up
    g_x = PD_X - 0.5
    stack(g_x, strap_to(m7, "b", g_x), "met1", "met2")
    bus([pd_p], "G", INPUT_Y + 10.0, x1=g_x)
    box("met2", g_x - 0.4, m7.straps["b"][2], g_x + 0.4, INPUT_Y + 10.0)
    trunk(54.0, out_tracks[1], fold["XA"], [fold["XA"]])
    box("met3", sheet[1] - 0.5, out_tracks[1] - 0.4, 54.4, out_tracks[1] + 0.4)

    # Ca top plate up to the XA trunk, Cs top plate up to YA
    box("met4", 25.1, CAP_Y + CAP_SIDE - 0.4, 25.9, fold["XA"] - 0.6)
    via("via3", 25.5, fold["XA"] - 1.0, 2, 1)
    box("met4", 42.1, CAP_Y + CAP_SIDE - 0.4, 42.9, entry["YA"] + 0.4)
    stack(42.5, entry["YA"], "met2", "met4", 2, 2)

    # VBP and VDD along the left edge
    box("met3", 1.6, OUTPUT_Y - 1.0, 2.4, INPUT_Y - 0.2)
    for device, side in ((m5_low, "b"), (m5_high, "t"), (m10, "b")):
        stack(2.0, strap_to(device, side, 2.0), "met1", "met3")
    box("met3", 0.3, VDD_Y[0] - 0.4, 1.1, VDD_Y[1] + 0.4)
    for y in VDD_Y:
        box("met1", 0.3, y - 0.5, LEFT, y + 0.5)
        stack(0.7, y, "met1", "met3")

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------

    pin("met1", "INP", (m1.straps["t"][0] + m1.straps["t"][1]) / 2, m1.straps["t"][2])
    pin("met1", "INN", (m1.straps["b"][0] + m1.straps["b"][1]) / 2, m1.straps["b"][2])
    pin("met3", "OUT", (sheet[0] + sheet[1]) / 2, CAP_Y + CAP_SIDE + 0.1)
    pin("met3", "VBP", 2.0, FOLD_Y)
    pin("met1", "VBPC", m3a.straps["t"][1] + 0.5, m3a.straps["t"][2])
    pin("met1", "VBN", 10.0, m6.straps["t"][2])
    pin("met1", "VBNC", m2a.straps["t"][1] + 0.5, m2a.straps["t"][2])
    pin("met1", "VDD", 30.0, VDD_Y[1])
    pin("met1", "VSS", 30.0, VSS_Y)
    pin("met2", "PD", pd_x, (pd_n.straps["t"][2] + pd_y) / 2)
    pin("met1", "KICK", (hold.straps["t"][0] + hold.straps["t"][1]) / 2, hold.straps["t"][2])

    return {
        "M5": span(m5_low, m5_high), "M6": span(m6), "M2": span(m2a, m2b), "M4": span(m4),
        "M10": span(m10), "M1": span(m1), "M3": span(m3a, m3b), "M7": span(m7),
        "PD": span(pd_n, pd_p), "H": span(hold),
        "Ca": (ca_x, CAP_Y, ca_x + CAP_SIDE, CAP_Y + CAP_SIDE),
        "Cs": (cs_x, CAP_Y, cs_x + CAP_SIDE, CAP_Y + CAP_SIDE),
    }


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: wl_ota.py OUTPUT.gds")
    build()
    layout.write(sys.argv[1])

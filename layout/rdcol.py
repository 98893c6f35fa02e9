import os

import pya

# RDPATH SIZES
# Width and length in um, as in cells/rdpath.sp.
RDPATH = {
    "xpre": ("pmos", 0.80, 0.13),
    "xrbal": ("nmos", 1.80, 0.50),
    "xdp": ("pmos", 0.30, 1.00),
    "xdn": ("nmos", 0.15, 0.13),
    "xda1": ("nmos", 0.30, 0.13),
    "xda2": ("nmos", 0.30, 0.13),
    "xsp": ("pmos", 2.00, 0.35),
    "xsn": ("nmos", 0.30, 0.13),
    "xkeep": ("pmos", 0.15, 0.13),
    "xkres": ("pmos", 0.15, 2.00),
}

# BITCELL SIZES
PULL_UP = ("pmos", 0.15, 0.40)
PULL_DOWN = ("nmos", 0.30, 0.13)
ACCESS = ("nmos", 0.40, 0.13)
READ = ("nmos", 0.30, 0.13)

ROWS = 16
OUTPUT = "build/gds/rdcol.gds"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
          "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0)}
PIN_LAYERS = {"metal1": 8, "metal2": 10, "metal3": 30}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


# DRAWING HELPERS
def rect(cell, name, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def square(cell, name, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pin(cell, metal, name, x1, y1, x2, y2):
    number = PIN_LAYERS[metal]
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def poly_contact(cell, x, y, pad=False):
    """Cont on a 0.3 um poly square; pad gives its Metal1 the minimum area on its own."""
    square(cell, "cont", x, y, 0.16)
    square(cell, "poly", x, y, 0.30)
    if pad:
        square(cell, "metal1", x, y, 0.30, 0.31)
    else:
        square(cell, "metal1", x, y, 0.26, 0.16)


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.19)
    square(cell, "metal1", x, y, 0.30, 0.31)
    square(cell, "metal2", x, y, 0.22, 0.29)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.19)
    square(cell, "metal2", x, y, 0.29)
    square(cell, "metal3", x, y, 0.29)


def stack(cell, x, y):
    """Poly up to Metal3 at one point, for a wordline."""
    poly_contact(cell, x, y, pad=True)
    via1(cell, x, y)
    square(cell, "metal2", x, y, 0.30, 0.50)
    via2(cell, x, y)


PCELLS = {}


def transistor(kind, width, length):
    """The PCell of one SG13_dev transistor with its outer contacts' x, gate and active area, in its own frame."""
    key = (kind, width, length)
    if key not in PCELLS:
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": 1})
        if pcell is None:
            raise RuntimeError("SG13_dev is not loaded: give KLAYOUT_PATH the kit's klayout folder and leave out -b")
        contacts = [shape.dbox.center().x for shape in pcell.shapes(layout.layer(*LAYERS["cont"])).each()]
        gate = pcell.dbbox_per_layer(layout.layer(*LAYERS["poly"]))
        activ = pcell.dbbox_per_layer(layout.layer(*LAYERS["activ"]))
        PCELLS[key] = (pcell, min(contacts), max(contacts), gate, activ)
    return PCELLS[key]


def span(kind, width, length, flip=False):
    """Width of the active area, and its left edge to the gate centre."""
    _, _, _, gate, activ = transistor(kind, width, length)
    offset = gate.center().x - activ.left
    return activ.width(), activ.width() - offset if flip else offset


class Device:
    """One transistor placed with its gate centred on (x, y); flip puts the source on the right."""

    def __init__(self, parent, kind, width, length, x, y, flip=False):
        pcell, left, right, gate, activ = transistor(kind, width, length)
        if flip:
            trans = pya.DTrans(pya.DTrans.M90, x + gate.center().x, y - activ.center().y)
        else:
            trans = pya.DTrans(pya.DTrans.R0, x - gate.center().x, y - activ.center().y)
        parent.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        self.source = trans * pya.DPoint(left, activ.center().y)
        self.drain = trans * pya.DPoint(right, activ.center().y)
        self.gate = trans * gate
        self.activ = trans * activ
        self.x, self.y = x, y


# BITCELL
# The rails lie on the cell's lower and upper edges, half in each neighbour, and so do the taps.
# The gap between the NMOS and PMOS rows holds two crossing tracks: q on CROSS_Q runs to the
# complement gate, qb on CROSS_QB to the true gate and the read port's lower gate.
CELL_HEIGHT = 2.75
CELL_WIDTH = 6.40
CENTRE = 2.05                      # the inverters' shared source contacts
NMOS_Y = 0.65
CROSS_Q = 1.10
CROSS_QB = 1.46
PMOS_Y = 1.86
WWL_Y = 1.90
RWL_Y = 1.15
RAIL = 0.26
WBL_X = CENTRE - 1.855
WBLB_X = CENTRE + 1.855
VFT_X = CENTRE + 2.75
RBL_X = CENTRE + 4.07
BITLINE = 0.22


def draw_bitcell():
    cell = layout.create_cell("bitcell")
    c = CENTRE

    # INVERTERS
    # Both pull-downs share one source contact on the centre line, and so do both pull-ups. The
    # gates of each inverter meet in a poly strap across the gap.
    pd_t = Device(cell, *PULL_DOWN, c - 0.255, NMOS_Y, flip=True)
    pd_c = Device(cell, *PULL_DOWN, c + 0.255, NMOS_Y)
    pu_t = Device(cell, *PULL_UP, c - 0.42, PMOS_Y, flip=True)
    pu_c = Device(cell, *PULL_UP, c + 0.42, PMOS_Y)
    for pull_down, pull_up in ((pd_t, pu_t), (pd_c, pu_c)):
        left = min(pull_down.gate.left, pull_up.gate.left)
        right = max(pull_down.gate.right, pull_up.gate.right)
        rect(cell, "poly", left, pull_down.gate.top - 0.03, right, PMOS_Y - 0.23)

    # ACCESS AND READ PORT
    # The read port's two devices share their middle diffusion.
    wa_t = Device(cell, *ACCESS, c - 1.30, NMOS_Y)
    wa_c = Device(cell, *ACCESS, c + 1.30, NMOS_Y, flip=True)
    rb = Device(cell, *READ, c + 3.005, NMOS_Y)
    ra = Device(cell, *READ, rb.x + 0.51, NMOS_Y)
    square(cell, "metal1", rb.drain.x, NMOS_Y, 0.30, 0.31)

    # STORAGE NODES
    q_contact = pd_c.gate.left + 0.15
    qb_contact = pd_t.gate.right - 0.15
    rect(cell, "metal1", wa_t.drain.x - 0.08, NMOS_Y - 0.20, pu_t.drain.x + 0.08, NMOS_Y + 0.20)
    rect(cell, "metal1", pu_t.drain.x, NMOS_Y - 0.15, pd_t.drain.x + 0.08, NMOS_Y + 0.15)
    rect(cell, "metal1", pu_t.drain.x - 0.08, NMOS_Y, pu_t.drain.x + 0.08, PMOS_Y)
    rect(cell, "metal1", pu_t.drain.x - 0.08, CROSS_Q - 0.08, q_contact + 0.13, CROSS_Q + 0.08)
    poly_contact(cell, q_contact, CROSS_Q)
    rect(cell, "metal1", pd_c.drain.x - 0.08, NMOS_Y - 0.15, pu_c.drain.x, NMOS_Y + 0.15)
    rect(cell, "metal1", pu_c.drain.x - 0.08, NMOS_Y - 0.20, wa_c.drain.x + 0.08, NMOS_Y + 0.20)
    rect(cell, "metal1", pu_c.drain.x - 0.08, NMOS_Y, pu_c.drain.x + 0.08, PMOS_Y)
    rect(cell, "metal1", qb_contact - 0.13, CROSS_QB - 0.08, rb.x + 0.13, CROSS_QB + 0.08)
    poly_contact(cell, qb_contact, CROSS_QB)
    rect(cell, "poly", rb.gate.left, rb.gate.top, rb.gate.right, CROSS_QB)
    poly_contact(cell, rb.x, CROSS_QB)

    # RAILS AND TAPS
    rect(cell, "metal1", 0, -RAIL / 2, CELL_WIDTH, RAIL / 2)
    rect(cell, "metal1", 0, CELL_HEIGHT - RAIL / 2, CELL_WIDTH, CELL_HEIGHT + RAIL / 2)
    rect(cell, "metal1", c - 0.08, 0, c + 0.08, NMOS_Y)
    rect(cell, "metal1", c - 0.08, PMOS_Y, c + 0.08, CELL_HEIGHT)
    tap(cell, "ptap1", c, 0)
    tap(cell, "ntap1", c, CELL_HEIGHT)
    rect(cell, "nwell", c - 1.30, PMOS_Y - 0.46, c + 1.30, CELL_HEIGHT)

    # BITLINES
    for x in (WBL_X, WBLB_X, VFT_X, RBL_X):
        rect(cell, "metal2", x - BITLINE / 2, 0, x + BITLINE / 2, CELL_HEIGHT)
        via1(cell, x, NMOS_Y)
    rect(cell, "metal1", WBL_X, NMOS_Y - 0.20, wa_t.source.x, NMOS_Y + 0.20)
    rect(cell, "metal1", wa_c.source.x, NMOS_Y - 0.20, WBLB_X, NMOS_Y + 0.20)
    rect(cell, "metal1", ra.drain.x - 0.08, NMOS_Y - 0.155, RBL_X, NMOS_Y + 0.155)

    # WORDLINES
    for device in (wa_t, wa_c):
        rect(cell, "poly", device.gate.left, device.gate.top, device.gate.right, WWL_Y)
        stack(cell, device.x, WWL_Y)
    rect(cell, "poly", ra.gate.left, ra.gate.top, ra.gate.right, RWL_Y)
    stack(cell, ra.x, RWL_Y)
    for y in (WWL_Y, RWL_Y):
        rect(cell, "metal3", 0, y - 0.15, CELL_WIDTH, y + 0.15)
    return cell


def tap(cell, kind, x, y):
    """A tie centred on (x, y), with the minimum pSD area (pSD.k) or 1 um of nBuLay each way (NBL.a)."""
    width, length = (0.70, 0.30) if kind == "ptap1" else (1.00, 0.52)
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x - width / 2, y - length / 2)))


# RDPATH
# Below the array and mirrored like it: the shared VSS rail, the NMOS row, a channel and the PMOS row
# over its own VDD rail. From the top, the channel holds the dal and det gate contacts (upper), the
# poly bus of the rbl gates under its Metal1 track (bus), the so, pg and vss gate contacts (lower),
# and the nk track. Devices are placed left to right from their sizes, with the sense and early-detect
# inverters on common gate lines.
GAP = 0.30                         # between active areas in a row


def bar(cell, left, right, y):
    rect(cell, "metal1", left.x - 0.08, y - 0.155, right.x + 0.08, y + 0.155)


def strip(cell, top, bottom, y):
    """Drain to drain across the channel, with its jog at y."""
    rect(cell, "metal1", top.x - 0.08, y - 0.08, top.x + 0.08, top.y)
    rect(cell, "metal1", min(top.x, bottom.x) - 0.08, y - 0.08, max(top.x, bottom.x) + 0.08, y + 0.08)
    rect(cell, "metal1", bottom.x - 0.08, bottom.y, bottom.x + 0.08, y + 0.08)


def extend(cell, device, y, x=None):
    """Carries a gate's poly on to y, whole or as a 0.3 um finger at x."""
    x1, x2 = (device.gate.left, device.gate.right) if x is None else (x - 0.15, x + 0.15)
    rect(cell, "poly", x1, min(y, device.gate.bottom), x2, max(y, device.gate.top))


def draw_rdpath():
    cell = layout.create_cell("rdpath")
    pmos_half = max(max(size[1] for size in RDPATH.values() if size[0] == "pmos") / 2, 0.15)
    nmos_half = max(max(size[1] for size in RDPATH.values() if size[0] == "nmos") / 2, 0.15)
    nmos_y = -0.70 - nmos_half         # room for the VFT step above, and clear of the taps' pSD (pSD.j)
    upper_y = nmos_y - nmos_half - 0.35
    bus_y = upper_y - 0.50
    lower_y = bus_y - 0.50
    nk_y = lower_y - 0.42
    pmos_y = nk_y - 0.28 - pmos_half
    vdd_y = pmos_y - pmos_half - 0.70  # the well tap's nSD clear of the PMOS pSD

    # PLACEMENT
    # Each row runs left to right from its sizes. The sense NMOS takes the sense PMOS's gate line, the
    # early-detect inverter goes past the longer row, and the whole is centred under the array.
    pmos_row = [("xsp", False), ("xkeep", False), ("xpre", True), ("xkres", True)]
    nmos_row = [("xsn", False), ("xrbal", False), ("xda2", False), ("xda1", False)]
    gates, edge = {}, 0
    for name, flip in pmos_row:
        width, offset = span(*RDPATH[name], flip)
        gates[name] = edge + offset
        edge += width + GAP
    pmos_edge = edge
    edge = gates["xsp"] - span(*RDPATH["xsn"])[1]
    for name, flip in nmos_row:
        width, offset = span(*RDPATH[name], flip)
        gates[name] = edge + offset
        edge += width + GAP
    gates["xdn"] = gates["xdp"] = max(pmos_edge + span(*RDPATH["xdp"], True)[1], edge + span(*RDPATH["xdn"], True)[1])

    # The det strip runs down from xdp's drain past the RBL via pad on xda1's drain. When the NMOS row
    # is the longer one, push the early detect right so that the strip keeps Metal1 spacing from the pad.
    _, _, a1_drain, a1_gate, _ = transistor(*RDPATH["xda1"])
    _, _, dp_drain, dp_gate, _ = transistor(*RDPATH["xdp"])
    pad_x = gates["xda1"] + a1_drain - a1_gate.center().x
    strip_clear = pad_x + 0.15 + 0.18 + 0.08 + dp_drain - dp_gate.center().x
    gates["xdn"] = gates["xdp"] = max(gates["xdp"], strip_clear)
    flips = dict(pmos_row + nmos_row, xdp=True, xdn=True)
    edges = [(gates[name] - span(*RDPATH[name], flips[name])[1], span(*RDPATH[name])[0]) for name in RDPATH]
    low, high = min(start for start, _ in edges), max(start + width for start, width in edges)
    shift = round((CELL_WIDTH - low - high) / 2 / 0.005) * 0.005
    _, _, drain, gate, _ = transistor(*RDPATH["xda1"])
    offset = RBL_X - (gates["xda1"] + shift + drain - gate.center().x)
    if abs(offset) < 0.50:
        shift += offset                # too short a step for two Via2 pads
    rows = {"pmos": pmos_y, "nmos": nmos_y}
    mos = {name: Device(cell, *size, gates[name] + shift, rows[size[0]], flips[name]) for name, size in RDPATH.items()}

    # SUPPLIES
    left = min(min(device.activ.left for device in mos.values()) - 0.50, WBL_X - 0.60)
    right = max(device.activ.right for device in mos.values()) + 0.30
    rect(cell, "metal1", left, -RAIL / 2, right, RAIL / 2)
    rect(cell, "metal1", left, vdd_y - RAIL / 2, right, vdd_y + RAIL / 2)
    for name in ("xsn", "xrbal", "xdn"):
        rect(cell, "metal1", mos[name].source.x - 0.08, nmos_y, mos[name].source.x + 0.08, 0)
    for name in ("xsp", "xpre", "xkres", "xdp"):
        rect(cell, "metal1", mos[name].source.x - 0.08, vdd_y, mos[name].source.x + 0.08, pmos_y)
    tap(cell, "ntap1", mos["xkres"].x, vdd_y)
    pmos = [device for name, device in mos.items() if RDPATH[name][0] == "pmos"]
    rect(cell, "nwell", min(device.activ.left for device in pmos) - 0.31, vdd_y - 0.50,
         max(device.activ.right for device in pmos) + 0.31, pmos_y + pmos_half + 0.31)

    # NMOS ROW
    bar(cell, mos["xrbal"].drain, mos["xda2"].source, nmos_y)
    bar(cell, mos["xda2"].drain, mos["xda1"].source, nmos_y)
    vft_x = (mos["xrbal"].drain.x + mos["xda2"].source.x) / 2
    drop = mos["xda1"].drain.x
    via1(cell, vft_x, nmos_y)
    via1(cell, drop, nmos_y)

    # UPPER CONTACTS
    for name in ("xda2", "xda1"):
        extend(cell, mos[name], upper_y)
    poly_contact(cell, mos["xda2"].x, upper_y, pad=True)
    poly_contact(cell, mos["xda1"].x, upper_y)
    rect(cell, "metal1", mos["xda1"].x, upper_y - 0.08, mos["xdn"].drain.x, upper_y + 0.08)
    strip(cell, mos["xdn"].drain, mos["xdp"].drain, upper_y)

    # RBL BUS
    for name in ("xsn", "xrbal", "xdn", "xsp", "xdp"):
        extend(cell, mos[name], bus_y)
    rect(cell, "poly", mos["xsn"].gate.left, bus_y - 0.08, mos["xdn"].gate.right, bus_y + 0.08)
    rbl_x = (mos["xkeep"].drain.x + mos["xpre"].drain.x) / 2
    rect(cell, "metal1", rbl_x, bus_y - 0.08, drop, bus_y + 0.08)
    poly_contact(cell, drop, bus_y)
    via1(cell, drop, bus_y)
    via1(cell, rbl_x, bus_y)
    bar(cell, mos["xkeep"].drain, mos["xpre"].drain, pmos_y)
    via1(cell, rbl_x, pmos_y)
    rect(cell, "metal2", rbl_x - BITLINE / 2, pmos_y, rbl_x + BITLINE / 2, bus_y)

    # LOWER CONTACTS
    for name in ("xkeep", "xpre"):
        extend(cell, mos[name], lower_y)
    poly_contact(cell, mos["xkeep"].x, lower_y)
    poly_contact(cell, mos["xpre"].x, lower_y, pad=True)
    strip(cell, mos["xsn"].drain, mos["xsp"].drain, lower_y)
    rect(cell, "metal1", mos["xsn"].drain.x, lower_y - 0.08, mos["xkeep"].x, lower_y + 0.08)

    # COLUMN LINES
    # VFT steps over to the bar between xrbal and xda2 on Metal2 just under the array, and RBL to
    # xda1's drain on Metal3 below that, so that rdpath can sit centred under the array.
    vft_y = -0.36                      # clear of the ends of WBL and WBLB
    rbl_y = vft_y - 0.47
    assert max(VFT_X, vft_x) + 0.43 <= RBL_X and abs(RBL_X - vft_x) >= 0.43, "VFT and RBL cross"
    half = BITLINE / 2
    rect(cell, "metal2", VFT_X - half, vft_y - half, VFT_X + half, 0)
    rect(cell, "metal2", min(VFT_X, vft_x) - half, vft_y - half, max(VFT_X, vft_x) + half, vft_y + half)
    rect(cell, "metal2", vft_x - half, nmos_y, vft_x + half, vft_y)
    rect(cell, "metal2", drop - BITLINE / 2, bus_y, drop + BITLINE / 2, 0 if drop == RBL_X else rbl_y)
    if drop != RBL_X:
        via2(cell, drop, rbl_y)
        rect(cell, "metal3", drop, rbl_y - 0.15, RBL_X, rbl_y + 0.15)
        via2(cell, RBL_X, rbl_y)
        rect(cell, "metal2", RBL_X - BITLINE / 2, rbl_y, RBL_X + BITLINE / 2, 0)

    # KEEPER
    # xkres's gate reaches VSS on Metal3 past the lower contacts and up rdpath's left edge.
    edge_x = left + 0.15
    assert abs(mos["xkres"].x - rbl_x) >= 0.47 and edge_x <= WBL_X - 0.45, "no room for xkres's gate tie"
    extend(cell, mos["xkres"], lower_y, x=mos["xkres"].x)
    poly_contact(cell, mos["xkres"].x, lower_y, pad=True)
    via1(cell, mos["xkres"].x, lower_y)
    via1(cell, edge_x, 0)
    for x in (mos["xkres"].x, edge_x):
        square(cell, "metal2", x, lower_y - 0.13, 0.30, 0.55)
        via2(cell, x, lower_y)
    rect(cell, "metal3", edge_x - 0.145, lower_y - 0.15, mos["xkres"].x + 0.145, lower_y + 0.15)
    rect(cell, "metal2", edge_x - BITLINE / 2, lower_y, edge_x + BITLINE / 2, 0)
    for end in (mos["xkeep"].source, mos["xkres"].drain):
        rect(cell, "metal1", end.x - 0.08, end.y, end.x + 0.08, nk_y)
    rect(cell, "metal1", mos["xkeep"].source.x - 0.08, nk_y - 0.08, mos["xkres"].drain.x + 0.08, nk_y + 0.08)

    ports = {"so": (mos["xsn"].drain.x, lower_y), "pg": (mos["xpre"].x, lower_y), "dal": (mos["xda2"].x, upper_y)}
    return cell, left, right, vdd_y, ports


# COLUMN
# Every second cell is mirrored, so neighbours share a rail and its tap. The rails reach vertical
# Metal1 straps beyond both edges: VSS on the left, VDD on the right.
STRAP = 0.26


def draw_column():
    top = layout.create_cell("rdcol")
    bitcell = draw_bitcell()
    for row in range(ROWS):
        if row % 2:
            trans = pya.DTrans(pya.DTrans.M0, 0, (row + 1) * CELL_HEIGHT)
        else:
            trans = pya.DTrans(pya.DTrans.R0, 0, row * CELL_HEIGHT)
        top.insert(pya.DCellInstArray(bitcell.cell_index(), trans))
    rdpath, left, right, vdd_y, ports = draw_rdpath()
    top.insert(pya.DCellInstArray(rdpath.cell_index(), pya.DTrans()))

    # SUPPLY STRAPS
    vss_x = min(0, left) - 0.18 - STRAP / 2
    vdd_x = max(CELL_WIDTH, right) + 0.18 + STRAP / 2
    height = ROWS * CELL_HEIGHT
    rect(top, "metal1", vss_x - STRAP / 2, -RAIL / 2, vss_x + STRAP / 2, height + RAIL / 2)
    rect(top, "metal1", vdd_x - STRAP / 2, vdd_y - RAIL / 2, vdd_x + STRAP / 2, height - CELL_HEIGHT + RAIL / 2)
    for row in range(0, ROWS + 1, 2):
        rect(top, "metal1", vss_x, row * CELL_HEIGHT - RAIL / 2, 0, row * CELL_HEIGHT + RAIL / 2)
    for row in range(1, ROWS, 2):
        rect(top, "metal1", CELL_WIDTH, row * CELL_HEIGHT - RAIL / 2, vdd_x, row * CELL_HEIGHT + RAIL / 2)
    rect(top, "metal1", vss_x, -RAIL / 2, left, RAIL / 2)
    rect(top, "metal1", right, vdd_y - RAIL / 2, vdd_x, vdd_y + RAIL / 2)

    # PORTS
    for name, x in (("wbl", WBL_X), ("wblb", WBLB_X)):
        pin(top, "metal2", name, x - BITLINE / 2, height - 0.40, x + BITLINE / 2, height)
    for row in range(ROWS):
        for name, y in (("wwl", WWL_Y), ("rwl", RWL_Y)):
            y = (row + 1) * CELL_HEIGHT - y if row % 2 else row * CELL_HEIGHT + y
            pin(top, "metal3", f"{name}{row}", 0, y - 0.15, 0.40, y + 0.15)
    for name, (x, y) in ports.items():
        pin(top, "metal1", name, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    pin(top, "metal1", "vss", vss_x - STRAP / 2, height - 0.40, vss_x + STRAP / 2, height)
    pin(top, "metal1", "vdd", vdd_x - STRAP / 2, height - CELL_HEIGHT - 0.40, vdd_x + STRAP / 2, height - CELL_HEIGHT)
    return top


draw_column()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

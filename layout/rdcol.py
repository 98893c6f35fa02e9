import os

import pya

# RDPATH
# Width and length in um and the nets on drain, gate and source, as in cells/rdpath.sp.
RDPATH = {
    "xpre": ("pmos", 0.80, 0.13, "rbl", "pg", "vdd"),
    "xrbal": ("nmos", 2.70, 0.50, "vft", "rbl", "vss"),
    "xdp": ("pmos", 0.15, 0.50, "det", "rbl", "vdd"),
    "xdn": ("nmos", 0.15, 0.13, "det", "rbl", "vss"),
    "xda1": ("nmos", 0.30, 0.13, "rbl", "det", "nda"),
    "xda2": ("nmos", 0.30, 0.13, "nda", "dal", "vft"),
    "xsp": ("pmos", 2.00, 0.35, "so", "rbl", "vdd"),
    "xsn": ("nmos", 0.30, 0.13, "so", "rbl", "vss"),
    "xkeep": ("pmos", 0.15, 0.13, "rbl", "so", "nk"),
    "xkres": ("pmos", 0.15, 2.00, "nk", "vss", "vdd"),
}

# Rows from the array down, each listed left to right. A name ending in "<" has its source on the right.
PLACEMENT = {
    "nmos": ["xsn", "xrbal", "xda2", "xda1", "xdn<"],
    "pmos": ["xsp", "xkeep", "xpre<", "xdp<"],
    "tail": ["xkres"],
}

# BITCELL SIZES
PULL_UP = ("pmos", 0.15, 0.40)
PULL_DOWN = ("nmos", 0.30, 0.13)
ACCESS = ("nmos", 0.40, 0.13)
READ = ("nmos", 0.30, 0.13)

ROWS = 16
OUTPUT = "build/gds/rdcol.gds"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
          "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0)}
PIN_LAYERS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50}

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


def via1_pair(cell, x, y, along="x"):
    """Two Via1 cuts centred on (x, y), side by side along x or y."""
    step = (0.205, 0) if along == "x" else (0, 0.205)
    for sign in (-1, 1):
        square(cell, "via1", x + sign * step[0], y + sign * step[1], 0.19)
    size = (0.70, 0.22) if along == "x" else (0.22, 0.70)
    square(cell, "metal1", x, y, *size)
    square(cell, "metal2", x, y, *size)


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
RAIL_FROM = CENTRE - 0.85          # rails stop short of every bitline
RAIL_TO = CENTRE + 0.85
WBL_X = CENTRE - 1.855
WBLB_X = CENTRE + 1.855
VFT_X = CENTRE + 2.75
RBL_X = CENTRE + 4.07
BITLINE = 0.20                     # minimum Metal2 width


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
    rect(cell, "metal1", RAIL_FROM, -RAIL / 2, RAIL_TO, RAIL / 2)
    rect(cell, "metal1", RAIL_FROM, CELL_HEIGHT - RAIL / 2, RAIL_TO, CELL_HEIGHT + RAIL / 2)
    rect(cell, "metal1", c - 0.08, 0, c + 0.08, NMOS_Y)
    rect(cell, "metal1", c - 0.08, PMOS_Y, c + 0.08, CELL_HEIGHT)
    tap(cell, "ptap1", c, 0)
    tap(cell, "ntap1", c, CELL_HEIGHT)
    rect(cell, "nwell", c - 1.30, PMOS_Y - 0.46, c + 1.30, CELL_HEIGHT)

    # BITLINES
    # The pairs on VFT and RBL stand above the device row, clear of the rail and the qb track.
    for x in (WBL_X, WBLB_X, VFT_X, RBL_X):
        rect(cell, "metal2", x - BITLINE / 2, 0, x + BITLINE / 2, CELL_HEIGHT)
    for x in (WBL_X, WBLB_X):
        via1(cell, x, NMOS_Y)
    for x in (VFT_X, RBL_X):
        via1_pair(cell, x, NMOS_Y + 0.155, along="y")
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
# From the array down: the VSS rail of the first cell, the NMOS row, a channel, the PMOS row, the VDD
# rail, the tail row (PMOS, mirrored) and a second VSS rail. The channel holds three tracks: the other
# NMOS gates' contacts (upper), the poly bus of every gate on RBL under its Metal2 strap (bus) and the
# other PMOS gates' contacts (lower). A net with a gate on a track takes its drains there on straight
# Metal1 strips, RBL and VFT reach their Metal2 lines through pairs of Via1 cuts, and a net between the
# PMOS rows crosses the VDD rail on Metal2.
BUS_END = 0.25                     # the bus's left contact
LEFT = 0.45                        # rows start clear of its Via1 pair
GAP = 0.30                         # between active areas in a row
PITCH = 0.50                       # between channel tracks
SUPPLY = {"nmos": "vss", "pmos": "vdd", "tail": "vdd"}
VFT_STEP = -0.36                   # clear of the ends of WBL and WBLB


def bar(cell, left, right, y):
    rect(cell, "metal1", left.x - 0.08, y - 0.155, right.x + 0.08, y + 0.155)


def finger(device):
    """Left and right edge of a gate's poly where it leaves the device, at most 0.3 um apart."""
    half = min(device.gate.width(), 0.30) / 2
    return device.gate.center().x - half, device.gate.center().x + half


def extend(cell, device, y):
    """Carries a gate's poly on to y."""
    left, right = finger(device)
    rect(cell, "poly", left, device.gate.top if y > device.y else device.gate.bottom, right, y)


def bus_contact(cell, x, y, inward):
    """An end of the poly bus: its contact at x under the outer cut of a Via1 pair up to the RBL strap."""
    poly_contact(cell, x, y)
    via1_pair(cell, x + 0.205 * inward, y)


def draw_rdpath():
    cell = layout.create_cell("rdpath")
    rows = {row: [(name.rstrip("<"), name.endswith("<")) for name in names] for row, names in PLACEMENT.items()}
    half = {row: max([0.15] + [RDPATH[name][1] / 2 for name, _ in entries]) for row, entries in rows.items()}

    # HEIGHTS
    # A short row keeps room for a Via1 pair across it.
    nmos_y = -0.35 - max(half["nmos"] + 0.35, 0.70)  # the VFT step above, and clear of the taps' pSD (pSD.j)
    upper_y = nmos_y - max(half["nmos"] + 0.35, 0.70)
    bus_y = upper_y - PITCH
    lower_y = bus_y - PITCH
    pmos_y = lower_y - max(half["pmos"] + 0.35, 0.70)
    vdd_y = pmos_y - half["pmos"] - 0.70   # the well tap's nSD clear of the PMOS pSD
    tail_y = vdd_y - 0.70 - half["tail"]
    foot_y = tail_y - half["tail"] - 0.35
    centre = {"nmos": nmos_y, "pmos": pmos_y, "tail": tail_y}
    track = {"nmos": upper_y, "pmos": lower_y, "tail": foot_y}
    rail = {"nmos": 0, "pmos": vdd_y, "tail": vdd_y}

    # PLACEMENT
    mos = {}
    for row, entries in rows.items():
        edge = LEFT
        for name, flip in entries:
            kind, width, length, drain, gate, source = RDPATH[name]
            size, offset = span(kind, width, length, flip)
            device = Device(cell, kind, width, length, edge + offset, centre[row], flip)
            device.row, device.gate_net = row, gate
            device.ends = [(device.source, source), (device.drain, drain)]
            device.ends.sort(key=lambda end: end[0].x)
            mos[name] = device
            edge += size + GAP
    assert max(device.activ.right for device in mos.values()) <= CELL_WIDTH - 0.15, "rdpath wider than the cell"

    # SUPPLIES
    for y in (0, vdd_y, foot_y):
        rect(cell, "metal1", 0, y - RAIL / 2, CELL_WIDTH, y + RAIL / 2)
    for device in mos.values():
        for point, net in device.ends:
            if net == SUPPLY[device.row]:
                rect(cell, "metal1", point.x - 0.08, min(point.y, rail[device.row]), point.x + 0.08,
                     max(point.y, rail[device.row]))
    tap(cell, "ntap1", CENTRE, vdd_y)
    pmos = [device for device in mos.values() if device.row != "nmos"]
    rect(cell, "nwell", min(device.activ.left for device in pmos) - 0.31, tail_y - half["tail"] - 0.31,
         max(device.activ.right for device in pmos) + 0.31, pmos_y + half["pmos"] + 0.31)

    # ROW BARS
    # Neighbours whose facing ends share a net are joined by a bar. Every other end that is no supply
    # is a site of its own net.
    sites = {}
    for row, entries in rows.items():
        ends = [end for name, _ in entries for end in mos[name].ends]
        joined = set()
        for k in range(1, len(ends) - 1, 2):
            (left, net), (right, other) = ends[k], ends[k + 1]
            if net == other:
                bar(cell, left, right, centre[row])
                joined.update((k, k + 1))
                sites.setdefault(net, []).append((pya.DPoint((left.x + right.x) / 2, centre[row]), row, True))
        for k, (point, net) in enumerate(ends):
            if k not in joined and net != SUPPLY[row]:
                sites.setdefault(net, []).append((point, row, False))

    # GATES
    # Every gate on RBL reaches the bus. The tail row's gate on VSS takes its contact on the foot rail.
    contacts = {}
    for device in mos.values():
        net = device.gate_net
        if net == "rbl":
            extend(cell, device, bus_y)
        elif net in ("vss", "vdd"):
            assert device.row == "tail" and net == "vss", f"no tie for a gate on {net} in the {device.row} row"
            extend(cell, device, foot_y)
            poly_contact(cell, device.x, foot_y)
        else:
            extend(cell, device, track[device.row])
            contacts.setdefault(net, []).append(pya.DPoint(device.x, track[device.row]))

    # RBL
    # The strap comes down from the array at RBL_X, runs along the bus and drops to every site. The
    # poly bus has a contact at each end.
    fingers = [finger(device) for device in mos.values() if device.gate_net == "rbl"]
    assert min(left for left, _ in fingers) >= BUS_END + 0.33 and max(right for _, right in fingers) <= RBL_X - 0.33, \
        "RBL gate at a bus contact (Gat.b)"
    rect(cell, "poly", BUS_END, bus_y - 0.08, RBL_X, bus_y + 0.08)
    bus_contact(cell, BUS_END, bus_y, 1)
    bus_contact(cell, RBL_X, bus_y, -1)
    half_line = BITLINE / 2
    rect(cell, "metal2", BUS_END, bus_y - half_line, RBL_X + half_line, bus_y + half_line)
    rect(cell, "metal2", RBL_X - half_line, bus_y, RBL_X + half_line, 0)
    for point, row, on_bar in sites.pop("rbl"):
        via1_pair(cell, point.x, point.y, along="x" if on_bar else "y")
        rect(cell, "metal2", point.x - half_line, min(point.y, bus_y), point.x + half_line, max(point.y, bus_y))

    # VFT
    # Steps over from VFT_X to its sites just under the array.
    for point, row, on_bar in sites.pop("vft"):
        assert row == "nmos" and max(point.x, VFT_X) + 0.43 <= RBL_X, "VFT crosses RBL"
        via1_pair(cell, point.x, point.y, along="x" if on_bar else "y")
        rect(cell, "metal2", point.x - half_line, point.y, point.x + half_line, VFT_STEP)
        rect(cell, "metal2", min(point.x, VFT_X) - half_line, VFT_STEP - half_line, max(point.x, VFT_X) + half_line,
             VFT_STEP + half_line)
    rect(cell, "metal2", VFT_X - half_line, VFT_STEP, VFT_X + half_line, 0)

    # CHANNEL NETS
    # An NMOS drain reaches down to its net's lowest track, and so does a PMOS drain, or up to the
    # highest where no NMOS drain crosses. Each track runs between its strips and contacts, and a
    # contact alone on its track takes a pad of the minimum Metal1 area.
    ports = {}
    for net, points in contacts.items():
        tracks = sorted({point.y for point in points})
        runs = {y: [point.x for point in points if point.y == y] for y in tracks}
        drains = sites.pop(net, [])
        crossed = any(row == "nmos" for _, row, _ in drains)
        for point, row, _ in drains:
            assert row != "tail", f"{net} has no way from the tail row to the channel"
            end = tracks[0] if row == "nmos" or crossed else tracks[-1]
            rect(cell, "metal1", point.x - 0.08, min(point.y, end), point.x + 0.08, max(point.y, end))
            for y in tracks:
                if min(point.y, end) <= y <= max(point.y, end):
                    runs[y].append(point.x)
        for point in points:
            poly_contact(cell, point.x, point.y, pad=len(runs[point.y]) == 1)
        for y, xs in runs.items():
            rect(cell, "metal1", min(xs) - 0.08, y - 0.08, max(xs) + 0.08, y + 0.08)
        ports[net] = (points[0].x, points[0].y)

    # TAIL NETS
    # A net between the PMOS rows crosses the VDD rail on Metal2.
    for net, points in list(sites.items()):
        if {row for _, row, _ in points} != {"pmos", "tail"}:
            continue
        for point, row, _ in points:
            via1(cell, point.x, point.y)
            rect(cell, "metal2", point.x - half_line, min(point.y, vdd_y), point.x + half_line, max(point.y, vdd_y))
        xs = [point.x for point, _, _ in points]
        rect(cell, "metal2", min(xs) - half_line, vdd_y - half_line, max(xs) + half_line, vdd_y + half_line)
        del sites[net]
    unrouted = [net for net, points in sites.items() if len(points) > 1 or not points[0][2]]
    assert not unrouted, f"no wiring for {', '.join(sorted(unrouted))}"
    return cell, vdd_y, foot_y, ports


# COLUMN
# Every second cell is mirrored, so neighbours share a rail and its tap. Each rail rises to a Metal4
# strap over the middle of the cell, VDD on the left and VSS on the right, so no supply metal runs
# beside a bitline. The column is wider than the cell by a margin on each side that only the
# wordlines cross, which keeps the next column's WBL as far from RBL as VFT is.
STRAP = 0.30
VDD_X = 1.40                       # clear of the keeper's tail net where it crosses the VDD rail
VSS_X = 2.30                       # clear of the VFT step under the first rail
MARGIN = 0.44


def supply_stack(cell, x, y, along="y"):
    """A rail up to its Metal4 strap at one point. The rail itself encloses the Via1 cut."""
    size = (0.30, 0.50) if along == "y" else (0.50, 0.30)
    square(cell, "via1", x, y, 0.19)
    square(cell, "metal2", x, y, *size)
    square(cell, "via2", x, y, 0.19)
    square(cell, "metal3", x, y, *size)
    square(cell, "via3", x, y, 0.19)


def draw_column():
    top = layout.create_cell("rdcol")
    bitcell = draw_bitcell()
    for row in range(ROWS):
        if row % 2:
            trans = pya.DTrans(pya.DTrans.M0, 0, (row + 1) * CELL_HEIGHT)
        else:
            trans = pya.DTrans(pya.DTrans.R0, 0, row * CELL_HEIGHT)
        top.insert(pya.DCellInstArray(bitcell.cell_index(), trans))
    rdpath, vdd_y, foot_y, ports = draw_rdpath()
    top.insert(pya.DCellInstArray(rdpath.cell_index(), pya.DTrans()))

    # SUPPLY STRAPS
    height = ROWS * CELL_HEIGHT
    vss_rails = [row * CELL_HEIGHT for row in range(0, ROWS + 1, 2)] + [foot_y]
    vdd_rails = [row * CELL_HEIGHT for row in range(1, ROWS, 2)] + [vdd_y]
    for x, rails in ((VSS_X, vss_rails), (VDD_X, vdd_rails)):
        # The stacks on the column's first and last rail lie along the rail, within its height.
        for y in rails:
            supply_stack(top, x, y, "x" if y in (foot_y, height) else "y")
        rect(top, "metal4", x - STRAP / 2, min(rails) - 0.15, x + STRAP / 2, max(rails) + 0.15)

    # WORDLINES
    # Carried across the margins, so that columns placed side by side join their wordlines.
    left, right = -MARGIN, CELL_WIDTH + MARGIN
    for row in range(ROWS):
        for name, y in (("wwl", WWL_Y), ("rwl", RWL_Y)):
            y = (row + 1) * CELL_HEIGHT - y if row % 2 else row * CELL_HEIGHT + y
            rect(top, "metal3", left, y - 0.15, 0, y + 0.15)
            rect(top, "metal3", CELL_WIDTH, y - 0.15, right, y + 0.15)
            pin(top, "metal3", f"{name}{row}", left, y - 0.15, left + 0.40, y + 0.15)

    # PORTS
    for name, x in (("wbl", WBL_X), ("wblb", WBLB_X)):
        pin(top, "metal2", name, x - BITLINE / 2, height - 0.40, x + BITLINE / 2, height)
    for name in ("so", "pg", "dal"):
        x, y = ports[name]
        pin(top, "metal1", name, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    pin(top, "metal4", "vss", VSS_X - STRAP / 2, height - 0.40, VSS_X + STRAP / 2, height)
    pin(top, "metal4", "vdd", VDD_X - STRAP / 2, height - CELL_HEIGHT - 0.40, VDD_X + STRAP / 2, height - CELL_HEIGHT)
    return top


draw_column()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

# Switched-load ring layout
import math
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
import klayout.db as db  # noqa: E402

# The kit's PCell code imports pya, which klayout.db stands in for outside the KLayout application.
sys.modules.setdefault("pya", db)
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401

# Drawing layers (port labels go on datatype 25 of their metal)
LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "TEXT": (63, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Space every via array 0.29 um, which arrays of more than three by three need (V1.b1
# to V4.b1). All arrays sit on one grid centred on the delay cell's axis, so that
# overlapping arrays share their vias and both halves of the cell mirror exactly.
VIA, VIA_SPACE, VIA_ENC = 0.19, 0.29, 0.05
# Metal1 beside a line wider than 0.3 um over a run of more than 1 um keeps 0.22 um (M1.e)
M1_WIDE_SPACE = 0.22
GRID = 0.005
AXIS = 14.6


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / GRID) * GRID


def layer(cell, name, datatype=None):
    number, kind = LAYERS[name]
    return cell.layout().layer(number, kind if datatype is None else datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)


def label(cell, metal, text, x, y):
    cell.shapes(layer(cell, metal, 25)).insert(db.Text(text, db.Trans(um(x), um(y))))


def note(cell, text, x, y):
    cell.shapes(layer(cell, "TEXT")).insert(db.Text(text, db.Trans(um(x), um(y))))


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} was not made")
    return cell


def place(parent, child, x, y, kind=db.Trans.R0):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(kind, um(x), um(y))))


def grid_points(low, high, origin):
    pitch = VIA + VIA_SPACE
    low, high = low + VIA_ENC, high - VIA_ENC - VIA
    if high < low - 1e-6:
        return []
    first = math.ceil((low + VIA / 2 - origin) / pitch - 1e-6)
    last = math.floor((high + VIA / 2 - origin) / pitch + 1e-6)
    points = [snap(origin + k * pitch - VIA / 2) for k in range(first, last + 1)]
    return points or [snap((low + high) / 2)]


def via_array(cell, via, x1, y1, x2, y2):
    for x in grid_points(min(x1, x2), max(x1, x2), AXIS):
        for y in grid_points(min(y1, y2), max(y1, y2), 0.0):
            rect(cell, via, x, y, x + VIA, y + VIA)


def via_at(cell, via, x, y):
    rect(cell, via, snap(x - VIA / 2), snap(y - VIA / 2), snap(x + VIA / 2), snap(y + VIA / 2))


def stack(cell, low, high, x1, y1, x2, y2, inset=0.0):
    i, j = METALS.index(low), METALS.index(high)
    for k in range(i, j + 1):
        rect(cell, METALS[k], x1, y1, x2, y2)
    for k in range(i, j):
        via_array(cell, VIAS[k], x1 + inset, y1, x2 - inset, y2)


def pad(cell, low, high, x, y, size):
    i, j = METALS.index(low), METALS.index(high)
    for k in range(i, j + 1):
        rect(cell, METALS[k], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for k in range(i, j):
        via_at(cell, VIAS[k], x, y)


# Delay cell frame. The left half holds the OUTN side (Q1, Q3) and the right half
# the OUTP side (Q2, Q4). Both halves are drawn in u, the distance from the axis.
CELL_W = 2 * AXIS

# Rails and horizontal tracks (y from, y to), all on Metal3
VSS_Y = (0.0, 3.0)
SIGG_Y = (3.5, 4.1)
CCG_Y = (4.5, 5.1)
ES_Y = (15.2, 17.7)
EC_Y = (18.0, 20.5)
TRACK_B = (22.3, 22.8)
TRACK_C = (23.3, 23.8)
TRACK_D = (24.3, 24.8)
TRACK_A = (25.3, 25.8)
OUT_Y = (31.1, 33.6)
BANDG_Y = {2: (41.6, 42.1), 1: (42.4, 42.9), 0: (43.2, 43.7)}
VCC_Y = (55.9, 58.9)

# Device rows
TAIL_Y = 5.9
TAIL_H = 8.0
NPN_Y = 27.0
SWITCH_Y = 34.4
RES_Y = 44.7

# Columns (u of the device centre)
NPN_U = {"outer": 10.8, "inner": 3.6}
COLLECTOR_HALF = 1.5
XC_U = (0.3, 0.7)
JOG_U = {"INN": (7.0, 7.4), "INP": (7.8, 8.2)}

# Band loads (switch w and ng, origin and gate riser u, rppd w and l, load wire width).
# A load wire carries at most its band's tail current (I R = 0.124 VCC, under 1 mA), so 1 um per mA holds.
BANDS = {
    2: dict(w="24u", ng=4, u=1.0, gate=3.9, rw=2.0, rl=3.15, wire=2.54),
    1: dict(w="10u", ng=2, u=5.0, gate=6.9, rw=1.0, rl=3.8, wire=1.9),
    0: dict(w="5u", ng=1, u=8.2, gate=9.45, rw=1.0, rl=6.7, wire=1.0),
}
NTAP_U, NTAP_Y = 11.0, 35.1

PORTS = {
    "INP": (0.25, sum(TRACK_A) / 2, "Metal3"),
    "INN": (0.25, sum(TRACK_B) / 2, "Metal3"),
    "OUTP": (CELL_W - 0.25, sum(TRACK_A) / 2, "Metal3"),
    "OUTN": (CELL_W - 0.25, sum(TRACK_B) / 2, "Metal3"),
    "VSS": (CELL_W / 2, sum(VSS_Y) / 2, "Metal3"),
    "SIGG": (CELL_W / 2, sum(SIGG_Y) / 2, "Metal3"),
    "CCG": (CELL_W / 2, sum(CCG_Y) / 2, "Metal3"),
    "BANDG2": (CELL_W / 2, sum(BANDG_Y[2]) / 2, "Metal3"),
    "BANDG1": (CELL_W / 2, sum(BANDG_Y[1]) / 2, "Metal3"),
    "BANDG0": (CELL_W / 2, sum(BANDG_Y[0]) / 2, "Metal3"),
    "VCC": (CELL_W / 2, sum(VCC_Y) / 2, "Metal3"),
}
RAILS = ("VSS", "SIGG", "CCG", "BANDG2", "BANDG1", "BANDG0", "VCC")


class Half:
    """Draws in (u, y), so that both halves come from one description."""

    def __init__(self, cell, side):
        self.cell, self.side = cell, side

    def x(self, u):
        return AXIS + self.side * u

    def rect(self, name, u1, y1, u2, y2):
        rect(self.cell, name, self.x(u1), y1, self.x(u2), y2)

    def via_array(self, via, u1, y1, u2, y2):
        via_array(self.cell, via, self.x(u1), y1, self.x(u2), y2)

    def stack(self, low, high, u1, y1, u2, y2):
        stack(self.cell, low, high, self.x(u1), y1, self.x(u2), y2)

    def place(self, child, u, y):
        place(self.cell, child, self.x(u), y, db.Trans.R0 if self.side > 0 else db.Trans.M90)


def draw_tail(half, device, centre, gate_y):
    # One ng=2 device is two of the tail's four 8 um devices. LVS merges it with its mirror image.
    origin = centre - 1.53
    half.place(device, origin, TAIL_Y)
    top = TAIL_Y + TAIL_H
    half.rect("ThickGateOx", centre - 1.9, 5.0, centre + 1.9, top + 0.55)

    # run the sources down to VSS
    for inner, outer in ((1.30, 2.10), (-1.30, -2.10)):
        half.rect("Metal1", centre + inner, VSS_Y[0], centre + outer, TAIL_Y)

    # strap the drain
    half.rect("Metal1", centre - 0.08, top - 0.1, centre + 0.08, top + 0.3)
    half.rect("Metal1", centre - 1.2, top + 0.2, centre + 1.2, top + 1.0)
    half.via_array("Via1", centre - 1.2, top + 0.2, centre + 1.2, top + 1.0)

    # join both fingers below the channel
    half.rect("GatPoly", origin + 0.34, TAIL_Y - 0.58, origin + 2.72, TAIL_Y - 0.18)
    half.rect("Cont", centre - 0.08, TAIL_Y - 0.46, centre + 0.08, TAIL_Y - 0.30)
    half.rect("Metal1", centre - 0.3, gate_y[0], centre + 0.3, TAIL_Y - 0.25)
    half.stack("Metal1", "Metal3", centre - 0.3, gate_y[0], centre + 0.3, gate_y[1])


def draw_npn(half, device, centre, base_track, emitter_bus, reach):
    half.place(device, centre, NPN_Y)

    # take the emitter down to its tail
    top = TAIL_Y + TAIL_H
    half.rect("Metal2", centre - 1.3, top + 0.2, centre + 1.3, NPN_Y + 0.77)
    half.via_array("Via2", centre - 1.3, emitter_bus[0], centre + 1.3, emitter_bus[1])

    # take the collector up to the output bus
    half.rect("Metal1", centre - COLLECTOR_HALF, NPN_Y + 1.01, centre + COLLECTOR_HALF, OUT_Y[1])
    half.stack("Metal1", "Metal3", centre - COLLECTOR_HALF, OUT_Y[0], centre + COLLECTOR_HALF, OUT_Y[1])

    # bring the base out beside the emitter wire
    half.rect("Metal1", centre - 2.2, NPN_Y - 1.26, centre, NPN_Y - 1.02)
    half.rect("Metal1", centre - 2.2, reach, centre - 1.8, NPN_Y - 1.02)
    half.stack("Metal1", "Metal3", centre - 2.25, base_track[0], centre - 1.75, base_track[1])


def draw_band(half, band):
    spec = BANDS[band]
    layout = half.cell.layout()
    switch = pcell(layout, "pmos", w=spec["w"], l="0.13u", ng=str(spec["ng"]))
    height = 6.0 if band == 2 else 5.0
    width = 0.3 + 0.51 * spec["ng"]
    u0, top = spec["u"], SWITCH_Y + height
    centre = u0 + width / 2
    half.place(switch, u0, SWITCH_Y)
    strips = [u0 + 0.07 + 0.51 * k for k in range(spec["ng"] + 1)]

    # Join the drains to the output bus. BAND0's wire runs beside the outer collector's wide
    # Metal1, so a drain wire stops M1_WIDE_SPACE short of it and keeps its width on the other side.
    drain = max(width, spec["wire"])
    right = min(centre + drain / 2, NPN_U["outer"] - COLLECTOR_HALF - M1_WIDE_SPACE)
    half.rect("Metal1", right - drain, OUT_Y[0] + 0.2, right, SWITCH_Y - 0.2)
    half.rect("Metal2", u0, OUT_Y[0] + 0.2, u0 + width, SWITCH_Y - 0.3)
    half.via_array("Via1", u0, OUT_Y[0] + 0.2, u0 + width, SWITCH_Y - 0.3)
    half.via_array("Via2", u0, OUT_Y[0] + 0.2, u0 + width, OUT_Y[1])
    for strip in strips[1::2]:
        half.rect("Metal1", strip, SWITCH_Y - 0.25, strip + 0.16, SWITCH_Y + 0.1)

    # take the sources up to the rppd on Metal2
    half.rect("Metal2", u0 - 0.1, SWITCH_Y, u0 + width + 0.1, top)
    for strip in strips[0::2]:
        half.rect("Metal1", strip - 0.025, SWITCH_Y, strip + 0.185, top)
        y = SWITCH_Y + 0.1
        while y + VIA <= top - 0.1:
            half.rect("Via1", strip - 0.015, y, strip + 0.175, y + VIA)
            y = snap(y + 0.41)
    half.rect("Metal2", centre - spec["wire"] / 2, top, centre + spec["wire"] / 2, RES_Y - 0.13)

    # contact the gate on the last finger and rise to the band rail
    finger = u0 + 0.405 + 0.51 * (spec["ng"] - 1)
    gate = spec["gate"]
    half.rect("GatPoly", u0 + 0.34, top + 0.18, finger + 0.065, top + 0.54)
    half.rect("GatPoly", finger - 0.15, top + 0.18, finger + 0.15, top + 0.54)
    half.rect("Cont", finger - 0.08, top + 0.28, finger + 0.08, top + 0.44)
    half.rect("Metal1", finger - 0.13, top + 0.23, gate + 0.4, top + 0.49)
    half.rect("Metal1", gate, top + 0.23, gate + 0.4, top + 0.6)
    half.via_array("Via1", gate, top + 0.23, gate + 0.4, top + 0.6)
    half.rect("Metal2", gate, top + 0.23, gate + 0.4, BANDG_Y[band][1])
    half.via_array("Via2", gate, BANDG_Y[band][0], gate + 0.4, BANDG_Y[band][1])

    # place the load between VCC and the switch source
    load = pcell(layout, "rppd", w=f"{spec['rw']}u", l=f"{spec['rl']}u", b="0")
    half.place(load, centre - spec["rw"] / 2, RES_Y)
    contact = spec["rw"] / 2 - 0.02
    half.via_array("Via1", centre - contact, RES_Y - 0.43, centre + contact, RES_Y - 0.13)
    head = RES_Y + spec["rl"] + 0.13
    half.rect("Metal1", centre - spec["wire"] / 2, head, centre + spec["wire"] / 2, VCC_Y[1])


def draw_cell(layout):
    cell = layout.create_cell("vco_ring_cell")
    npn = pcell(layout, "npn13G2", Nx=1)
    tail = pcell(layout, "nmosHV", w="16u", l="1u", ng="2")
    ptap = pcell(layout, "ptap1", w="1u", l="1u")
    ntap = pcell(layout, "ntap1", w="1u", l="1u")

    # Keep rail vias 0.2 um from the cell edges, so that vias of abutted cells stay 0.29 um apart.
    stack(cell, "Metal1", "Metal3", 0, VSS_Y[0], CELL_W, VSS_Y[1], inset=0.2)
    stack(cell, "Metal1", "Metal3", 0, VCC_Y[0], CELL_W, VCC_Y[1], inset=0.2)
    for rail in (SIGG_Y, CCG_Y, *BANDG_Y.values()):
        rect(cell, "Metal3", 0, rail[0], CELL_W, rail[1])

    # join the emitters across the axis
    outer, inner = NPN_U["outer"], NPN_U["inner"]
    rect(cell, "Metal3", AXIS - outer - 1.3, ES_Y[0], AXIS + outer + 1.3, ES_Y[1])
    rect(cell, "Metal3", AXIS - inner - 1.3, EC_Y[0], AXIS + inner + 1.3, EC_Y[1])

    # draw one n-well for the switches of both halves
    rect(cell, "NWell", AXIS - 12.3, 34.0, AXIS + 12.3, 41.1)

    for side in (-1, 1):
        half = Half(cell, side)

        # tie the substrate under the VSS rail
        for u in (1.0, 5.0, 9.0, 12.6):
            half.place(ptap, u, 1.0)

        draw_tail(half, tail, outer, SIGG_Y)
        draw_tail(half, tail, inner, CCG_Y)

        # Place Q1/Q2 on the inputs and Q3/Q4 on the opposite outputs. The P side's
        # base and output wires reach as deep as the N side's, which must go past
        # the other tracks, so both cross the same tracks.
        input_track = TRACK_A if side < 0 else TRACK_C
        cross_track = TRACK_A if side < 0 else TRACK_B
        draw_npn(half, npn, outer, input_track, ES_Y, TRACK_C[0])
        draw_npn(half, npn, inner, cross_track, EC_Y, TRACK_B[0])

        # draw the output bus
        half.rect("Metal3", XC_U[0], OUT_Y[0], outer + 1.5, OUT_Y[1])

        # take the output down to the opposite cross-coupled base
        down_to = TRACK_B if side < 0 else TRACK_A
        half.rect("Metal2", XC_U[0], TRACK_B[0], XC_U[1], OUT_Y[1])
        half.via_array("Via2", XC_U[0], OUT_Y[0], XC_U[1], OUT_Y[1])
        half.via_array("Via2", XC_U[0], down_to[0], XC_U[1], down_to[1])

        for band in BANDS:
            draw_band(half, band)

        # tie the well to VCC
        half.place(ntap, NTAP_U, NTAP_Y)
        half.via_array("Via1", NTAP_U + 0.08, NTAP_Y + 0.03, NTAP_U + 0.92, NTAP_Y + 0.97)
        half.rect("Metal2", NTAP_U, NTAP_Y, NTAP_U + 1.0, VCC_Y[1])

    # draw the output tracks and the short ends of the input tracks
    rect(cell, "Metal3", AXIS - inner + 1.75, TRACK_A[0], CELL_W, TRACK_A[1])
    rect(cell, "Metal3", AXIS - XC_U[1], TRACK_B[0], CELL_W, TRACK_B[1])
    rect(cell, "Metal3", 0, TRACK_A[0], AXIS - JOG_U["INP"][0], TRACK_A[1])
    rect(cell, "Metal3", 0, TRACK_B[0], AXIS - JOG_U["INN"][0], TRACK_B[1])

    # Step both inputs down to tracks of equal length that end at Q2's base. Only INN
    # needs to go that far. INP's track is the same length, so that P and N stage nodes
    # carry the same wiring capacitance.
    far = AXIS + outer - 1.75
    for name, track, edge in (("INN", TRACK_C, TRACK_B), ("INP", TRACK_D, TRACK_A)):
        u1, u2 = JOG_U[name]
        rect(cell, "Metal3", AXIS - u2, track[0], far, track[1])
        rect(cell, "Metal2", AXIS - u2, min(track[0], edge[0]), AXIS - u1, max(track[1], edge[1]))
        via_array(cell, "Via2", AXIS - u2, track[0], AXIS - u1, track[1])
        via_array(cell, "Via2", AXIS - u2, edge[0], AXIS - u1, edge[1])

    for name, (x, y, metal) in PORTS.items():
        label(cell, metal, name, x, y)
    return cell


# Return wire. CKP runs on Metal4 above track A and CKN below track C, so each
# couples to the P and N stage nodes as the other does to the N and P nodes, and
# the two stay 4 um apart. Metal5 steps join them to the row's ends, where they
# cross once. CKN's steps are 3.5 um longer, so CKP's stubs are 1.75 um longer
# and both wires have the same length, metals and vias.
RETURN_W = 0.5
RETURN_Y = {"CKP": snap(TRACK_A[1] + 0.5), "CKN": snap(TRACK_B[0] - 0.5)}
RETURN_X = {"CKP": (-3.0, 1.5), "CKN": (-1.5, 3.0)}


def draw_return(row, name, start_y, end_y, right_edge):
    track = RETURN_Y[name]
    left, right = RETURN_X[name][0], right_edge + RETURN_X[name][1]
    half = RETURN_W / 2

    # run Metal3 stubs off both ends of the row
    rect(row, "Metal3", right_edge - 0.5, start_y - half, right + half, start_y + half)
    rect(row, "Metal3", left - half, end_y - half, 0.5, end_y + half)

    # draw the Metal5 steps and the Metal4 track
    pad(row, "Metal3", "Metal5", right, start_y, RETURN_W)
    pad(row, "Metal4", "Metal5", right, track, RETURN_W)
    rect(row, "Metal5", right - half, min(start_y, track) - half, right + half, max(start_y, track) + half)
    rect(row, "Metal4", left - half, track - half, right + half, track + half)
    pad(row, "Metal4", "Metal5", left, track, RETURN_W)
    pad(row, "Metal3", "Metal5", left, end_y, RETURN_W)
    rect(row, "Metal5", left - half, min(end_y, track) - half, left + half, max(end_y, track) + half)

    port = ((left + right) / 2, track, "Metal4")
    label(row, "Metal4", name, *port[:2])
    length = (right - right_edge) + abs(track - start_y) + (right - left) + abs(track - end_y) - left
    return port, length


def draw_row(layout, cell):
    row = layout.create_cell("vco_ring_row")
    for i in range(4):
        place(row, cell, i * CELL_W, 0)

    # return X4's OUTP (track A) as CKP into X1's INN (track B), and OUTN the other way
    right_edge = 4 * CELL_W
    ports = {}
    for name, start, end in (("CKP", "OUTP", "INN"), ("CKN", "OUTN", "INP")):
        ports[name], length = draw_return(row, name, PORTS[start][1], PORTS[end][1], right_edge)
        print(f"return wire {name}: {length:.3f} um")

    # label the rails at the left end
    for name in RAILS:
        label(row, PORTS[name][2], name, 1.0, PORTS[name][1])
    return row, ports


# Bias and replica section
BIAS_W = 78.0
BIAS_H = 62.0

# Power straps, full height on Metal3
BIAS_VCC_X = (0.0, 5.0)
BIAS_VSS_X = (73.0, 78.0)

# Metal2 track heights of the three channels, each below its device row
LOW = {"ISIG": 1.2, "ICC": 1.2, "DQ": 1.2, "DI": 1.2, "ITAIL": 1.2, "SIGG": 2.1, "CCG": 3.0, "IREF": 3.9,
       "FA": 4.8, "FB": 5.7, "OTAT": 6.6, "OUT": 7.5, "MIR": 8.4, "REP": 9.3, "VSS": 10.6}
MID = {"SWREF": 24.5, "REP": 25.4, "MIR": 26.3, "OUT": 27.2, "VCC": 28.4}
HIGH = {"QL0": 42.2, "QL1": 43.1, "QL2": 44.0, "REP": 44.9, "VCC": 46.1}
WIDE = ("VCC", "VSS")

# Device row origins and via landing size
Y_NMOS, Y_XRB, Y_MID, Y_LOAD = 12.5, 22.0, 30.5, 47.6
LANDING = 0.4


class Channel:
    """Metal2 tracks below a device row, one height a net."""

    def __init__(self, cell, heights):
        self.cell, self.heights = cell, heights
        self.spans = {}

    def stub(self, net, x, y):
        """Metal1 from a terminal at (x, y) down to the net's track."""
        track = self.heights[net]
        rect(self.cell, "Metal1", x - 0.1, track, x + 0.1, y)
        pad(self.cell, "Metal1", "Metal2", x, track, LANDING)
        self.spans.setdefault(net, []).append(x)

    def drop(self, net, x, y):
        """Metal3 from a pad at (x, y) to the net's track, up or down."""
        track = self.heights[net]
        rect(self.cell, "Metal3", x - 0.2, min(y, track) - 0.2, x + 0.2, max(y, track) + 0.2)
        pad(self.cell, "Metal2", "Metal3", x, track, LANDING)
        self.spans.setdefault(net, []).append(x)

    def draw(self):
        for net, xs in self.spans.items():
            half = 0.5 if net in WIDE else 0.2
            y = self.heights[net]
            x1, x2 = min(xs) - 0.3, max(xs) + 0.3
            if net == "VCC":
                x1 = BIAS_VCC_X[0] + 0.2
                via_array(self.cell, "Via2", x1, y - half, BIAS_VCC_X[1] - 0.2, y + half)
            if net == "VSS":
                x2 = BIAS_VSS_X[1] - 0.2
                via_array(self.cell, "Via2", BIAS_VSS_X[0] + 0.2, y - half, x2, y + half)
            rect(self.cell, "Metal2", x1, y - half, x2, y + half)


def hv_mos(cell, name, w, x, y):
    """Thick-oxide MOS with its gate contact below the channel. Returns the left, gate and right x."""
    place(cell, pcell(cell.layout(), name, w=f"{w:g}u", l="1u", ng="1"), x, y)
    rect(cell, "GatPoly", x + 0.34, y - 0.7, x + 1.34, y - 0.18)
    rect(cell, "Cont", x + 0.76, y - 0.52, x + 0.92, y - 0.36)
    rect(cell, "Metal1", x + 0.6, y - 0.6, x + 1.08, y - 0.28)
    return x + 0.15, x + 0.84, x + 1.53


def lv_pmos(cell, w, x, y):
    """Band switch with its gate contact above. Returns the left and right x and the gate riser."""
    place(cell, pcell(cell.layout(), "pmos", w=f"{w:g}u", l="0.13u", ng="1"), x, y)
    top = y + w
    rect(cell, "GatPoly", x + 0.255, top + 0.18, x + 0.555, top + 0.48)
    rect(cell, "Cont", x + 0.325, top + 0.25, x + 0.485, top + 0.41)
    rect(cell, "Metal1", x + 0.255, top + 0.2, x + 0.555, top + 0.6)
    pad(cell, "Metal1", "Metal3", x + 0.405, top + 0.4, LANDING)
    return x + 0.15, x + 0.66, (x + 0.405, top + 0.4)


def resistor(cell, w, length, x, y, flat=False):
    """rppd with its body from (x, y). Returns the two end bar centres, bottom or left first."""
    device = pcell(cell.layout(), "rppd", w=f"{w:g}u", l=f"{length:g}u", b="0")
    if flat:
        place(cell, device, x, y + w, db.Trans.R270)
        return (x - 0.28, y + w / 2), (x + length + 0.28, y + w / 2)
    place(cell, device, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + length + 0.28)


def chain(cell, w, length, x, y):
    """Four resistors in series with both ends at the bottom. Returns the end x."""
    pitch = w + 1.0
    ends = [resistor(cell, w, length, x + i * pitch, y) for i in range(4)]
    for i in range(3):
        bar = y + length + 0.13 if i % 2 == 0 else y - 0.43
        rect(cell, "Metal1", ends[i][0][0], bar, ends[i + 1][0][0], bar + 0.3)
    return ends[0][0][0], ends[3][0][0]


def npn(cell, x, y):
    """npn13G2 centred on its emitter. Returns the base stub point and the collector and emitter pads."""
    place(cell, pcell(cell.layout(), "npn13G2", Nx=1), x, y)
    rect(cell, "Metal1", x - 0.2, y + 1.01, x + 0.2, y + 1.9)
    pad(cell, "Metal1", "Metal3", x, y + 1.65, LANDING)
    rect(cell, "Metal2", x - 2.0, y - 0.3, x - 0.9, y + 0.3)
    pad(cell, "Metal2", "Metal3", x - 1.7, y, LANDING)
    return (x, y - 1.14), (x, y + 1.65), (x - 1.7, y)


def tap(cell, name, x, y):
    place(cell, pcell(cell.layout(), name, w="1u", l="1u"), x, y)
    return x + 0.5, y + 0.5


def cmim(cell, size, x, y, side, landing_y):
    """MIM with its top plate brought out on one side to a Metal3 pad. Returns the pad."""
    place(cell, pcell(cell.layout(), "cmim", w=f"{size:g}u", l=f"{size:g}u"), x, y)
    if side == "left":
        rect(cell, "TopMetal1", x - 2.3, y - 0.02, x + size + 0.02, y + size + 0.02)
        landing_x = x - 1.67
    else:
        rect(cell, "TopMetal1", x - 0.02, y - 0.02, x + size + 2.3, y + size + 0.02)
        landing_x = x + size + 1.67
    rect(cell, "TopVia1", landing_x - 0.21, landing_y - 0.21, landing_x + 0.21, landing_y + 0.21)
    for metal in ("Metal5", "Metal4", "Metal3"):
        rect(cell, metal, landing_x - 0.31, landing_y - 0.5, landing_x + 0.31, landing_y + 0.5)
    via_at(cell, "Via4", landing_x, landing_y)
    via_at(cell, "Via3", landing_x, landing_y)
    return landing_x, landing_y


def draw_bias(layout):
    cell = layout.create_cell("vco_ring_bias")
    low, mid, high = Channel(cell, LOW), Channel(cell, MID), Channel(cell, HIGH)
    pins = {}

    # draw the power straps
    rect(cell, "Metal3", BIAS_VCC_X[0], 0, BIAS_VCC_X[1], BIAS_H)
    rect(cell, "Metal3", BIAS_VSS_X[0], 0, BIAS_VSS_X[1], BIAS_H)

    # tie the substrate at both ends
    for x in (6.5, 70.5):
        low.stub("VSS", *tap(cell, "ptap1", x, Y_NMOS))

    # The middle of the row is over 20 um from the end ties (LU.b), so one more sits above the sinks.
    tx, ty = tap(cell, "ptap1", 45.3, Y_NMOS + 6.0)
    pad(cell, "Metal1", "Metal3", tx, ty, LANDING)
    low.drop("VSS", tx, ty)

    # place the tail mirror inputs and gate filters
    note(cell, "tail mirror inputs, gate filters", 9.0, Y_NMOS + 9.0)
    y = Y_NMOS
    for x, input_net, gate_net, filter_x in ((9.0, "ISIG", "SIGG", 12.6), (16.5, "ICC", "CCG", 20.1)):
        left, gate, right = hv_mos(cell, "nmosHV", 8, x, y)
        low.stub(input_net, left, y + 0.3)
        low.stub(input_net, gate, y - 0.44)
        low.stub("VSS", right, y + 0.3)
        near, far = resistor(cell, 1, 2, filter_x, y, flat=True)
        low.stub(input_net, *near)
        low.stub(gate_net, *far)

    # place the amplifier bias and level shift sinks
    note(cell, "amplifier and level shift sinks", 24.0, Y_NMOS + 3.0)
    for x, drain in ((24.0, "IREF"), (27.5, "FA"), (31.0, "FB"), (34.5, "OTAT")):
        left, gate, right = hv_mos(cell, "nmosHV", 2, x, y)
        low.stub(drain, left, y + 0.3)
        low.stub("IREF", gate, y - 0.44)
        low.stub("VSS", right, y + 0.3)

    # place the amplifier pair
    note(cell, "amplifier pair", 38.0, Y_NMOS + 5.0)
    for x, drain, gate_net in ((38.0, "OUT", "FA"), (41.5, "MIR", "FB")):
        left, gate, right = hv_mos(cell, "nmosHV", 4, x, y)
        low.stub(drain, left, y + 0.3)
        low.stub(gate_net, gate, y - 0.44)
        low.stub("OTAT", right, y + 0.3)

    # place the replica sink and its copy
    note(cell, "replica sink and copy", 45.0, Y_NMOS + 5.0)
    for x, drain, source, degeneration_x in ((45.0, "REP", "DQ", 48.6), (58.0, "ITAIL", "DI", 61.6)):
        left, gate, right = hv_mos(cell, "nmosHV", 4, x, y)
        low.stub(drain, left, y + 0.3)
        low.stub("OUT", gate, y - 0.44)
        low.stub(source, right, y + 0.3)
        near, far = resistor(cell, 1, 7.5, degeneration_x, y, flat=True)
        low.stub(source, *near)
        low.stub("VSS", *far)

    # place the swing reference bottom leg with its VSS end under the strap
    note(cell, "swing reference", 14.0, Y_XRB + 1.3)
    near, far = resistor(cell, 1, 60, 13.5, Y_XRB, flat=True)
    pad(cell, "Metal1", "Metal3", *near, LANDING)
    mid.drop("SWREF", *near)
    pad(cell, "Metal1", "Metal3", *far, LANDING)

    # place the swing reference upper legs
    y = Y_MID
    first = resistor(cell, 1, 4, 7.0, y)
    second = resistor(cell, 1, 4, 9.0, y)
    rect(cell, "Metal1", first[1][0], y + 4.13, second[1][0], y + 4.43)
    mid.stub("VCC", *first[0])
    mid.stub("SWREF", *second[0])

    # place the level shift followers
    note(cell, "level shift", 13.0, y + 7.6)
    for x, base_net, emitter_net in ((16.0, "SWREF", "FA"), (24.0, "REP", "FB")):
        base, collector, emitter = npn(cell, x, y + 3.5)
        mid.stub(base_net, *base)
        mid.drop("VCC", *collector)
        low.drop(emitter_net, *emitter)

    # place the amplifier mirror load in one well
    note(cell, "amplifier load", 30.5, y + 11.0)
    rect(cell, "NWell", 30.38, y - 0.62, 39.5, y + 10.62)
    rect(cell, "ThickGateOx", 30.38, y - 0.62, 36.8, y + 10.62)
    for x, drain in ((31.0, "MIR"), (34.5, "OUT")):
        left, gate, right = hv_mos(cell, "pmosHV", 10, x, y)
        mid.stub(drain, left, y + 0.3)
        mid.stub("MIR", gate, y - 0.44)
        mid.stub("VCC", right, y + 0.3)
    mid.stub("VCC", *tap(cell, "ntap1", 38.0, y + 4.5))

    # place the replica load, four cell loads in series for each band
    y = Y_LOAD
    note(cell, "replica load", 7.0, y + 11.0)
    for x, band in ((7.0, 2), (19.5, 1), (37.0, 0)):
        start, end = chain(cell, BANDS[band]["rw"], BANDS[band]["rl"], x, y)
        high.stub("VCC", start, y - 0.28)
        high.stub(f"QL{band}", end, y - 0.28)

    # place the replica band switches in one well
    rect(cell, "NWell", 28.19, y - 0.31, 35.9, y + 6.31)
    for x, w, band in ((28.5, 6, "2"), (30.5, 2.5, "1"), (32.5, 1.25, "0")):
        source, drain, gate = lv_pmos(cell, w, x, y)
        high.stub("QL" + band, source, y + 0.3)
        high.stub("REP", drain, y + 0.3)
        rect(cell, "Metal3", gate[0] - 0.2, gate[1] - 0.2, gate[0] + 0.2, BIAS_H)
        pins["BANDG" + band] = (gate[0], BIAS_H)
    high.stub("VCC", *tap(cell, "ntap1", 34.5, y + 0.3))

    # place the gate filter and amplifier compensation caps, bottom plates joined to VSS
    note(cell, "filter and compensation caps", 52.0, 31.5)
    out_pad = cmim(cell, 20, 51.5, 33.0, "left", 35.0)
    sigg_pad = cmim(cell, 5, 55.0, 55.5, "left", 58.0)
    ccg_pad = cmim(cell, 5, 64.0, 55.5, "right", 58.0)
    rect(cell, "Metal5", 54.4, 53.0, 60.6, 56.0)
    rect(cell, "Metal5", 63.4, 53.0, 69.6, 56.0)
    rect(cell, "Metal5", 71.0, 40.0, 77.6, 46.0)
    stack(cell, "Metal3", "Metal5", 73.2, 40.0, 77.6, 46.0)

    # bring the cap and filter nets down to the low channel
    low.drop("OUT", *out_pad)
    mid.drop("OUT", *out_pad)
    for net, landing in (("SIGG", sigg_pad), ("CCG", ccg_pad)):
        low.drop(net, *landing)
        rect(cell, "Metal3", landing[0] - 0.2, landing[1], landing[0] + 0.2, BIAS_H)
        pins[net] = (landing[0], BIAS_H)

    # link the channels
    low.drop("MIR", 44.2, MID["MIR"])
    mid.drop("MIR", 44.2, LOW["MIR"])
    low.drop("REP", 47.3, HIGH["REP"])
    mid.drop("REP", 47.3, LOW["REP"])
    high.drop("REP", 47.3, LOW["REP"])

    # bring the block ports to the bottom edge
    for net, x in (("ISIG", 9.84), ("ICC", 17.34), ("IREF", 24.84), ("ITAIL", 57.5)):
        low.drop(net, x, 0.2)
        rect(cell, "Metal3", x - 0.2, 0, x + 0.2, 0.4)
        pins[net] = (x, 0.0)
    rect(cell, "Metal3", 6.7, 0, 7.1, 1.0)
    pins["VCCL"] = (6.9, 0.0)

    for channel in (low, mid, high):
        channel.draw()

    # label the ports
    pins["VCC"] = (sum(BIAS_VCC_X) / 2, BIAS_H)
    pins["VSS"] = (sum(BIAS_VSS_X) / 2, BIAS_H)
    for net, (x, y) in pins.items():
        label(cell, "Metal3", net, x, y - 0.1 if y > 0 else 0.1)
    label(cell, "Metal3", "VCC", sum(BIAS_VCC_X) / 2, 0.1)
    label(cell, "Metal3", "VSS", sum(BIAS_VSS_X) / 2, 0.1)
    return cell, pins


# Gap between row and bias section, and strap width
GAP = 3.0
STRAP = 0.5


def strap(top, x, y_low, y_high, metal, low_metal="Metal3"):
    half = STRAP / 2
    rect(top, metal, x - half, y_low, x + half, y_high)
    stack(top, low_metal, metal, x - half, y_low, x + half, y_low + STRAP)
    stack(top, low_metal, metal, x - half, y_high - STRAP, x + half, y_high)


def draw_top(layout):
    print("drawing vco_ring_cell")
    cell = draw_cell(layout)
    print("drawing vco_ring_row")
    row, row_ports = draw_row(layout, cell)
    print("drawing vco_ring_bias")
    bias, bias_pins = draw_bias(layout)
    print("drawing vco_ring")
    top = layout.create_cell("vco_ring")

    # place the row and centre the bias section under it
    place(top, row, 0, 0)
    bx = round((4 * CELL_W - BIAS_W) / 2, 1)
    by = -GAP - BIAS_H
    place(top, bias, bx, by)
    pin = {name: (bx + x, by + y) for name, (x, y) in bias_pins.items()}
    rail = {name: PORTS[name][1] for name in RAILS}

    # join VSS on Metal3 straight up into the row's rail
    x1, x2 = bx + BIAS_VSS_X[0], bx + BIAS_VSS_X[1]
    rect(top, "Metal3", x1, -GAP - 0.5, x2, VSS_Y[1])

    # bring the tail gates up on Metal4 over the VSS rail
    for name in ("SIGG", "CCG"):
        strap(top, pin[name][0], -GAP - STRAP, rail[name] + STRAP / 2 + 0.05, "Metal4")

    # bring the band gates and VCC up on Metal5 over the return wire
    for name in ("BANDG2", "BANDG1", "BANDG0"):
        strap(top, pin[name][0], -GAP - STRAP, rail[name] + STRAP / 2, "Metal5")
    x1, x2 = bx + BIAS_VCC_X[0], bx + BIAS_VCC_X[1]
    rect(top, "Metal5", x1, -GAP - 0.5, x2, VCC_Y[1])
    stack(top, "Metal3", "Metal5", x1, -GAP - 0.5, x2, -GAP + 2.0)
    stack(top, "Metal3", "Metal5", x1, VCC_Y[0], x2, VCC_Y[1])

    # label every port in the top cell
    for name in ("ISIG", "ICC", "IREF", "ITAIL", "VCCL"):
        label(top, "Metal3", name, pin[name][0], pin[name][1] + 0.2)
    for name in ("BANDG2", "BANDG1", "BANDG0", "VCC", "VSS"):
        label(top, PORTS[name][2], name, 1.0, rail[name])
    for name in ("CKP", "CKN"):
        x, y, metal = row_ports[name]
        label(top, metal, name, x, y)
    return top


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco_ring.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_top(layout)
    top.write(sys.argv[1])
    box = top.dbbox()
    print(f"wrote {sys.argv[1]}: vco_ring {box.width():.2f} x {box.height():.2f} um")

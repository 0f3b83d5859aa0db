import math
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# LAYERS
# GDS layer and datatype of each drawn layer in the kit's layer table
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3 = (69, 44), (70, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES
# Values from the kit's KLayout rule deck and Magic's technology file
GRID = 0.005
CUT, LICON_SPACE, MCON_SPACE = 0.17, 0.17, 0.19
VIA_CUT = 0.15
GATE_TO_CONTACT = 0.06  # licon.11 is 0.055
SD_STRIP = 0.29  # contact, its gap to the gate and the diffusion beyond it
POLY_CONTACT_TO_DIFF = 0.25  # licon.14 is 0.19, and 0.235 to p diffusion
POLY_END = 0.13  # poly.8
LI_END = 0.08  # li.5
M1_END = 0.06  # m1.5 for mcon
IMPLANT = 0.13  # nsdm and psdm beyond diffusion


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def nm(value):
    return round(value * 1000)


def spread(start, stop, size, space):
    """Lower edges of as many cuts as fit between start and stop, centred."""
    count = max(1, math.floor((stop - start + space) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) / 2)
    return [snap(first + n * (size + space)) for n in range(count)]


class Sheet:
    """Shapes of one cell in um, drawn through a frame that moves y and may flip it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.offset, self.flip = 0.0, False

    def frame(self, offset=0.0, flip=False):
        """A view of the same cell in which y is mapped to offset + y, or offset - y when flipped."""
        other = Sheet.__new__(Sheet)
        other.layout, other.cell = self.layout, self.cell
        other.offset, other.flip = offset, flip
        return other

    def mirrored(self, axis):
        return self.frame(2 * axis, True)

    def y(self, value):
        return self.offset + (-value if self.flip else value)

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = self.y(y0), self.y(y1)
        x0, x1, y0, y1 = snap(min(x0, x1)), snap(max(x0, x1)), snap(min(y0, y1)), snap(max(y0, y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(string, snap(x), snap(self.y(y))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer)))

    def replace(self, layer, region):
        shapes = self.cell.shapes(self.layout.layer(*layer))
        shapes.clear()
        shapes.insert(region)

    # CONTACT LINES

    def contact_line(self, a0, a1, b0, vertical, metal_width=0.23, mcon=True):
        """Licons, li and (if asked) mcons and met1 along a line from a0 to a1, on a 0.17 band from b0."""
        def put(layer, s0, s1, t0, t1):
            if vertical:
                self.box(layer, t0, s0, t1, s1)
            else:
                self.box(layer, s0, t0, s1, t1)

        licons = spread(a0, a1, CUT, LICON_SPACE)
        for at in licons:
            put(LICON, at, at + CUT, b0, b0 + CUT)
        li0, li1 = licons[0] - LI_END, licons[-1] + CUT + LI_END
        put(LI, li0, li1, b0, b0 + CUT)
        if not mcon:
            return None
        mcons = spread(li0, li1, CUT, MCON_SPACE)
        for at in mcons:
            put(MCON, at, at + CUT, b0, b0 + CUT)
        middle = b0 + CUT / 2
        put(MET1, mcons[0] - M1_END, mcons[-1] + CUT + M1_END, middle - metal_width / 2, middle + metal_width / 2)
        return mcons[0] - M1_END, mcons[-1] + CUT + M1_END

    def via(self, x, y, width=0.32, height=0.32):
        """A via1 with met1 and met2 pads, centred on (x, y)."""
        half = VIA_CUT / 2
        self.box(VIA, x - half, y - half, x + half, y + half)
        for layer in (MET1, MET2):
            self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via2(self, x, y):
        """A via2 with met2 and met3 pads, centred on (x, y)."""
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def poly_contact(self, x0, x1, y0):
        """Licons on poly along x from x0 to x1 on a 0.17 band from y0, with npc, li, mcon and a met1 pad."""
        self.box(POLY, x0, y0 - LI_END, x1, y0 + CUT + LI_END)
        licons = spread(x0 + LI_END, x1 - LI_END, CUT, LICON_SPACE)
        for at in licons:
            self.box(LICON, at, y0, at + CUT, y0 + CUT)
        self.box(NPC, licons[0] - 0.1, y0 - 0.1, licons[-1] + CUT + 0.1, y0 + CUT + 0.1)
        self.box(LI, licons[0] - LI_END, y0, licons[-1] + CUT + LI_END, y0 + CUT)
        middle = (x0 + x1) / 2
        self.box(MCON, middle - CUT / 2, y0, middle + CUT / 2, y0 + CUT)
        self.box(MET1, middle - CUT / 2 - M1_END, y0 - M1_END, middle + CUT / 2 + M1_END, y0 + CUT + M1_END)
        return middle


# ISLANDS OF VERTICAL FINGERS

def island(sheet, x0, y0, width, lengths, heads=(), metal_width=0.23, strip=SD_STRIP):
    """One diffusion of height width with vertical gates of the given lengths, contacted strips between.

    heads gives, for each gate, "top", "bottom" or None for a contact pad beyond the diffusion.
    Returns the centres of the strips and the (x0, x1) of each gate.
    """
    strips, gates, x = [], [], x0
    for n, length in enumerate([*lengths, None]):
        strips.append(x + strip / 2)
        sheet.contact_line(y0 + 0.15, y0 + width - 0.15, x + (strip - CUT) / 2, True, metal_width)
        x += strip
        if length is None:
            break
        gates.append((x, x + length))
        x += length
    sheet.box(DIFF, x0, y0, x, y0 + width)
    for n, (g0, g1) in enumerate(gates):
        head = heads[n] if n < len(heads) else None
        bottom, top = y0 - POLY_END, y0 + width + POLY_END
        if head == "top":
            top = y0 + width + POLY_CONTACT_TO_DIFF
        if head == "bottom":
            bottom = y0 - POLY_CONTACT_TO_DIFF
        sheet.box(POLY, g0, bottom, g1, top)
        if head:
            pad = max(g1 - g0, CUT + 2 * LI_END)
            middle = (g0 + g1) / 2
            band = top if head == "top" else bottom - CUT
            sheet.poly_contact(middle - pad / 2, middle + pad / 2, band)
    return strips, gates


def ring(sheet, x0, y0, x1, y1, width=0.41):
    """A p tap ring with its inner edge on the box, contacted all round, met1 over the contacts."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for a0, b0, a1, b1 in sides:
        sheet.box(TAP, a0, b0, a1, b1)
    sheet.contact_line(x0 - width + 0.12, x1 + width - 0.12, y0 - width + 0.12, False, metal_width=0.35)
    sheet.contact_line(x0 - width + 0.12, x1 + width - 0.12, y1 + 0.12, False, metal_width=0.35)
    sheet.contact_line(y0 + 0.3, y1 - 0.3, x0 - width + 0.12, True, metal_width=0.35)
    sheet.contact_line(y0 + 0.3, y1 - 0.3, x1 + 0.12, True, metal_width=0.35)
    for inset, layer in ((0.04, LI), (0.03, MET1)):
        sheet.box(layer, x0 - width + inset, y0 - width + inset, x1 + width - inset, y0 - inset)
        sheet.box(layer, x0 - width + inset, y1 + inset, x1 + width - inset, y1 + width - inset)
        sheet.box(layer, x0 - width + inset, y0 - width + inset, x0 - inset, y1 + width - inset)
        sheet.box(layer, x1 + inset, y0 - width + inset, x1 + width - inset, y1 + width - inset)


def implants(sheet):
    """nsdm and psdm from the diffusion, taps and wells that were drawn, merged across small gaps."""
    well = sheet.region(NWELL)
    diff, tap = sheet.region(DIFF), sheet.region(TAP)
    n_type = (diff - well) + (tap & well)
    p_type = (diff & well) + (tap - well)
    nsdm = n_type.sized(nm(IMPLANT)).sized(nm(0.2)).sized(-nm(0.2))
    psdm = p_type.sized(nm(IMPLANT)).sized(nm(0.2)).sized(-nm(0.2))
    sheet.replace(NSDM, nsdm - p_type.sized(nm(IMPLANT)))
    sheet.replace(PSDM, psdm - n_type.sized(nm(IMPLANT)))


# ROWS OF UNIT DEVICES
# A unit has its width along x and its length along y, so a row shares one horizontal gate
# band, contacted at both ends. The row's sources lie on its y = 0 side and its drains on the
# far side. One shorted dummy, with a gate of its own, ends each row.

UNIT_END = 0.3  # diffusion beyond the gate at each end of a unit
BAND_END = 0.55  # gate band beyond the outer units, room for its contacts


def unit_row(sheet, x0, pitch, count, width, length, strap=True):
    """Units at x0 + n * pitch; returns the units' x, the band contact columns' x and the row's ends."""
    height = length + 2 * UNIT_END
    gate0, gate1 = UNIT_END, UNIT_END + length
    low, high = gate0 - GATE_TO_CONTACT - CUT, gate1 + GATE_TO_CONTACT
    last = x0 + (count - 1) * pitch + width
    band0, band1 = x0 - BAND_END, last + BAND_END

    # units
    units = []
    for n in range(count):
        x = x0 + n * pitch
        sheet.box(DIFF, x, 0, x + width, height)
        sheet.contact_line(x + 0.1, x + width - 0.1, low, False)
        sheet.contact_line(x + 0.1, x + width - 0.1, high, False)
        units.append(x)

    # gate band and its contacts at both ends
    sheet.box(POLY, band0, gate0, band1, gate1)
    columns = []
    for edge in (band0 + LI_END, band1 - LI_END - CUT):
        sheet.contact_line(gate0 + 0.3, gate1 - 0.3, edge, True)
        sheet.box(NPC, edge - 0.1, gate0 + 0.2, edge + CUT + 0.1, gate1 - 0.2)
        columns.append(edge + CUT / 2)

    # dummies, their gates tied to their own diffusion
    ends = []
    for side in (-1, 1):
        if side < 0:
            dummy = band0 - 0.21 - POLY_END - width
            poly0, poly1 = dummy - BAND_END, band0 - 0.21
            edge = poly0 + LI_END
        else:
            dummy = band1 + 0.21 + POLY_END
            poly0, poly1 = band1 + 0.21, dummy + width + BAND_END
            edge = poly1 - LI_END - CUT
        sheet.box(DIFF, dummy, 0, dummy + width, height)
        pads = [sheet.contact_line(dummy + 0.1, dummy + width - 0.1, y, False) for y in (low, high)]
        sheet.box(POLY, poly0, gate0, poly1, gate1)
        sheet.contact_line(gate0 + 0.3, gate1 - 0.3, edge, True)
        sheet.box(NPC, edge - 0.1, gate0 + 0.2, edge + CUT + 0.1, gate1 - 0.2)
        column = (edge - 0.03, edge + CUT + 0.03)
        sheet.box(MET1, column[0], low - 0.03, column[1], high + CUT + 0.03)
        for pad, y in zip(pads, (low, high)):
            sheet.box(MET1, min(column[0], pad[0]), y - 0.03, max(column[1], pad[1]), y + CUT + 0.03)
        ends.append((dummy, (edge + CUT / 2)))

    left, right = ends[0][1] - CUT / 2 - 0.03, ends[1][1] + CUT / 2 + 0.03
    if strap:
        sheet.box(MET1, left, low - 0.03, right, low + CUT + 0.03)
    return {"units": units, "columns": columns, "dummies": ends, "left": left, "right": right,
            "height": height, "low": low + CUT / 2, "high": high + CUT / 2}


def stub(sheet, x, y0, y1, net_y=None):
    """A met1 line from a drain pad to a strap, with a via1 where it meets the strap."""
    low, high = min(y0, y1), max(y0, y1)
    if net_y is not None:
        low, high = min(low, net_y - 0.16), max(high, net_y + 0.16)
        sheet.via(x, net_y, 0.3, 0.3)
    sheet.box(MET1, x - 0.15, low, x + 0.15, high)


def finish(sheet):
    """Implants from the diffusion and wells, and npc merged where two pieces nearly touch."""
    implants(sheet)
    npc = sheet.region(NPC).sized(nm(0.14)).sized(-nm(0.14))
    sheet.replace(NPC, npc)


# REFERENCE SINK
# The reference diode R (XMR1), the sink K (XMK1) and the joining half J (XMJ1) are 30 unit
# devices of W=4 L=14, in two rows of KJRJRKRJKRKJKJR, the upper row a mirror of the lower one.
# Each row holds five units of R, J and K, and the positions of each name (0 to 14) average to 7,
# so R, J and K share one centroid in x and in y. A linear gradient thus moves R and J + K alike
# in the 20 uA range, and R + J and K alike in the 5 uA range, where J joins the diode through
# XMJ3. J has the widest spread about the middle, so that a curved gradient errs by the same
# amount, with opposite signs, in the two ranges. One shorted dummy ends each row. The rows face
# a shared channel that carries the drain straps and a p tap, so that no diffusion lies more than
# 15 um from a tap.

SINK_PATTERN = "KJRJRKRJKRKJKJR"
SINK_W, SINK_L = 4.0, 14.0
SINK_PITCH = 4.8
SINK_CHANNEL = 1.4  # from the diffusion to the middle of the channel
SINK_STRAPS = {"iref": -0.9, "nr": -0.3, "nj": 0.3, "nk": 0.9}  # about the middle of the channel

# strips and gates of the cascode island, outwards from the ring: XMR2, XMJ3, XMJ2, XMK2
CASCODE_STRIPS = ("nr", "iref", "nj", "sense", "nk")
CASCODE_GATES = ("vbnc", "gj", "gs", "gk")


def draw_refsink(layout):
    sheet = Sheet(layout, "tismira_refsink")
    height = SINK_L + 2 * UNIT_END
    middle = height + SINK_CHANNEL
    top = 2 * middle
    for frame in (sheet, sheet.mirrored(middle)):
        row = unit_row(frame, 0, SINK_PITCH, len(SINK_PATTERN), SINK_W, SINK_L)
        for x in row["units"]:
            stub(frame, x + SINK_W / 2, row["high"] - 0.115, middle)
        for x in row["columns"]:
            stub(frame, x, UNIT_END + SINK_L - 0.6, middle)
    left, right = row["left"], row["right"]

    # guard ring and the channel tap
    inner = (left - 0.6, -0.6, right + 0.6, top + 0.6)
    ring(sheet, *inner)
    for y0, y1 in ((0.04, 0.27), (top - 0.27, top - 0.04)):
        sheet.box(MET1, inner[0] - 0.1, y0, left, y1)
        sheet.box(MET1, right, y0, inner[2] + 0.1, y1)
    sheet.box(TAP, inner[0], middle - 0.205, inner[2], middle + 0.205)
    sheet.contact_line(inner[0] + 0.3, inner[2] - 0.3, middle - CUT / 2, False, mcon=False)
    sheet.box(LI, inner[0] - 0.2, middle - CUT / 2, inner[2] + 0.2, middle + CUT / 2)

    # channel straps
    strap = {net: middle + offset for net, offset in SINK_STRAPS.items()}
    for name, x in zip(SINK_PATTERN, row["units"]):
        sheet.via(x + SINK_W / 2, strap["n" + name.lower()], 0.3, 0.3)
    for x in row["columns"]:
        sheet.via(x, strap["iref"], 0.3, 0.3)

    # cascodes beside the ring
    bottom = middle - 10.0
    strips, gates = island(sheet, inner[2] + 0.41 + 0.9, bottom, 20.0, [1.0] * 4, heads=["bottom"] * 4,
                           metal_width=0.35)
    for x, net in zip(strips, CASCODE_STRIPS):
        if net in strap:
            sheet.via(x, strap[net], 0.3, 0.3)
    for y in strap.values():
        sheet.box(MET2, -0.7, y - 0.15, strips[-1] + 0.3, y + 0.15)
    pads = {net: (g0 + g1) / 2 for net, (g0, g1) in zip(CASCODE_GATES, gates)}

    control(sheet, strips[-1] + SD_STRIP / 2 + 1.0, inner[2] + 0.205, pads, bottom - POLY_CONTACT_TO_DIFF)

    # labels
    sheet.text(MET1, "sense", strips[CASCODE_STRIPS.index("sense")], middle + 5)
    sheet.text(MET2, "iref", strips[-1], strap["iref"])
    sheet.text(MET1, "vss", inner[0] - 0.2, middle)
    finish(sheet)
    return sheet


# SINK CONTROL
# The logic and the cascode gate switches stand in columns, nfets below and pfets above, and the
# gates of a column lie on the same lines. Sources and drains go out to tracks (the nfets' down,
# the pfets' up) and the gates to a band of gate tracks between the rows. Jumpers at the far end
# join the nets that two bundles share.

CONTROL_STRIP = 0.4  # wider than usual, so that gate contacts side by side keep the poly spacing
NFET_TOP = 6.0  # top edge of the nfets; the pfets mirror them about the gate band
NFET_TRACKS = ("vss", "vbnc", "gk", "gs", "gj", "calb", "rangeb", "wide", "wideb")  # upwards from -0.2
PFET_TRACKS = ("vdd", "vbnc", "gk", "gs", "gj", "calb", "rangeb", "wide", "wideb")  # downwards, mirrored
GATE_TRACKS = ("cal", "calb", "range", "rangeb", "wide", "wideb")
CONTROL = [  # nfet width, nfet strips, nfet gates, pfet strips, pfet gates; every pfet is W=1
    (0.5, ("calb", "vss"), ("cal",), ("calb", "vdd"), ("cal",)),  # XMI2, XMI1
    (0.5, ("rangeb", "vss"), ("range",), ("rangeb", "vdd"), ("range",)),  # XMI4, XMI3
    # XMI7 XMI8, XMI5 XMI6
    (0.5, ("wide", "vss", "wide"), ("calb", "range"), ("vdd", None, "wide"), ("calb", "range")),
    (0.5, ("wideb", "vss"), ("wide",), ("wideb", "vdd"), ("wide",)),  # XMI10, XMI9
    (1.0, ("vss", "gk", "vbnc"), ("calb", "cal"), ("vbnc", "gk"), ("calb",)),  # XMW3 XMW1, XMW2
    (1.0, ("vss", "gs", "vbnc"), ("wideb", "wide"), ("vbnc", "gs"), ("wideb",)),  # XMW6 XMW4, XMW5
    (1.0, ("vss", "gj", "vbnc"), ("rangeb", "range"), ("vbnc", "gj"), ("rangeb",)),  # XMW9 XMW7, XMW8
]


def control(sheet, x0, ring_x, pads, pad_y):
    """Control columns from x0 rightwards; pads gives the x of each cascode gate, contacted at pad_y."""
    gate_y = {net: NFET_TOP + 0.9 + TRACK * n for n, net in enumerate(GATE_TRACKS)}
    axis = (gate_y[GATE_TRACKS[0]] + gate_y[GATE_TRACKS[-1]]) / 2
    gate_reach = {net: [] for net in GATE_TRACKS}
    rows = []  # frame, track of each net in the frame, x reached on each track
    for frame, names in ((sheet, NFET_TRACKS), (sheet.mirrored(axis), PFET_TRACKS)):
        rows.append((frame, {net: -0.2 + TRACK * n for n, net in enumerate(names)}, {net: [] for net in names}))
    (nfets, n_tracks, n_reach), (pfets, p_tracks, p_reach) = rows

    # taps and columns
    control_tap(nfets, x0, n_tracks["vss"], n_reach["vss"])
    control_tap(pfets, x0, p_tracks["vdd"], p_reach["vdd"])
    x = x0 + 1.0
    for width, n_nets, n_gates, p_nets, p_gates in CONTROL:
        ends = [control_fet(nfets, x, width, n_nets, n_gates, n_tracks, n_reach, gate_y, gate_reach),
                control_fet(pfets, x, 1.0, p_nets, p_gates, p_tracks, p_reach, gate_y, gate_reach)]
        x = max(ends) + 0.6
    pfets.box(NWELL, x0 - 0.4, NFET_TOP - 1.4, x - 0.2, NFET_TOP + 0.4)

    # jumpers
    for n, net in enumerate(NFET_TRACKS[1:]):
        jumper = x + 0.15 + TRACK * n
        low, high = n_tracks[net], pfets.y(p_tracks[net])
        column(sheet, jumper, low - 0.16, high + 0.16, 0.3)
        for y in (low, high, gate_y.get(net)):
            if y is not None:
                sheet.via(jumper, y, 0.3, 0.3)
        for reach in (n_reach, p_reach, gate_reach):
            if net in reach:
                reach[net].append(jumper)

    # cascode gates and the ring
    for net, x in pads.items():
        column(sheet, x, n_tracks[net] - 0.16, pad_y, 0.3)
        sheet.via(x, n_tracks[net], 0.3, 0.3)
        n_reach[net].append(x)
    sheet.via(ring_x, n_tracks["vss"], 0.29, 0.3)
    n_reach["vss"].append(ring_x)

    # tracks
    for frame, tracks, reach in rows:
        for net, points in reach.items():
            frame.box(MET2, min(points) - 0.2, tracks[net] - 0.15, max(points) + 0.2, tracks[net] + 0.15)
    for net, points in gate_reach.items():
        sheet.box(MET2, min(points) - 0.2, gate_y[net] - 0.15, max(points) + 0.2, gate_y[net] + 0.15)

    # labels
    sheet.text(MET2, "vbnc", pads["vbnc"] + 0.6, n_tracks["vbnc"])
    for net in ("cal", "range"):
        sheet.text(MET2, net, min(gate_reach[net]), gate_y[net])
    pfets.text(MET2, "vdd", x0 + 0.205, p_tracks["vdd"])


def control_tap(frame, x, track, reach):
    """A tap beside a control row, of the type its well gives, taken to its track."""
    frame.box(TAP, x, NFET_TOP - 1.0, x + 0.41, NFET_TOP)
    frame.contact_line(NFET_TOP - 0.88, NFET_TOP - 0.12, x + 0.12, True, metal_width=0.29)
    column(frame, x + 0.205, track - 0.16, NFET_TOP - 0.7)
    frame.via(x + 0.205, track, 0.29, 0.3)
    reach.append(x + 0.205)


def control_fet(frame, x, width, nets, gate_nets, tracks, reach, gate_y, gate_reach):
    """One island of a control column, its strips taken to tracks and its gates to the band; returns its end."""
    y0 = NFET_TOP - width
    count = len(gate_nets)
    strips, gates = island(frame, x, y0, width, [0.15] * count, heads=["top"] * count, metal_width=0.29,
                           strip=CONTROL_STRIP)
    for strip, net in zip(strips, nets):
        if net:
            column(frame, strip, tracks[net] - 0.16, y0 + 0.3)
            frame.via(strip, tracks[net], 0.29, 0.3)
            reach[net].append(strip)
    for (g0, g1), net in zip(gates, gate_nets):
        middle, track = (g0 + g1) / 2, frame.y(gate_y[net])
        column(frame, middle, NFET_TOP + POLY_CONTACT_TO_DIFF + 0.1, track + 0.16)
        frame.via(middle, track, 0.29, 0.3)
        gate_reach[net].append(middle)
    return strips[-1] + CONTROL_STRIP / 2


# OUTPUT ARRAY
# Branches A to D are 0 to 3. The main mirror is one row of 16 fingers of W=MAIN_W L=1 in the
# order ABCDDCBA ABCDDCBA, so every branch has its centroid at the centre of the row. The trim
# units (W=2 L=5) stand in groups of eight, ABCDDCBA, and each group holds two units of each
# branch for one bit, so the four branches of bits 1 to 4 share the centroid of their groups
# and a linear gradient in x or y moves them alike. Bit 0 and the two series units of the
# half-LSB leg have one unit per branch. Bit 0 sits as ABCD in the middle of the top row, alike
# in y but one unit pitch apart from branch to branch in x, and each branch's half-leg pair
# sits side by side in the same row, two pairs at each end. Every row ends in a shorted dummy.
# Each branch's switches, inverters, gate switches and cascodes form a block below the array,
# and the four blocks sit side by side in the order of the branches.

MAIN_W = 10.5  # finger width of the main mirror, as in the schematic
MAIN_L = 1.0
TRIM_W, TRIM_L, TRIM_PITCH = 2.0, 5.0, 2.6
TRIM_UNITS = 24
GROUP = "ABCDDCBA"
BRANCHES = "ABCD"
TRIM_ROWS = [[4, 4, 4], [4, 4, 4], [4, 4, 3], [3, 3, 3], [2, 2, 1]]  # the bit of each group
# the top row, as (branch, role): a bit, or "a" and "b" for the half leg's two units
TOP_ROW = [("A", "a"), ("A", "b"), ("B", "a"), ("B", "b"), ("A", 0), ("B", 0), ("C", 0), ("D", 0),
           ("C", "b"), ("C", "a"), ("D", "b"), ("D", "a")]
TOP_FIRST = 6  # unit position of the top row's first unit
SWITCH_W = [0.42, 0.42, 0.6, 1.2, 2.4]

UNIT_X0 = 5.0
BLOCK_X0 = 5.5
BLOCK_WIDTH = 16.0
EDGE = (0.8, 71.0)  # outer edges of the two vdd lines
TRACK = 0.6  # pitch of met2 straps and tracks

# heights in a branch block
TAP_Y, VBPC_Y, N_ROW = 0.405, 1.2, 1.7
TRIM_PAD_Y, DELIVER_Y, CAL_Y, JUMPER_Y = 2.535, 3.1, 3.65, 4.2
P2_ROW, VDD_Y, DELIVER_B_Y, CAL_B_Y, P1_ROW = 4.6, 5.9, 6.5, 7.1, 8.1
LEG_VIA_Y, S_BUS_Y, BLOCK_TOP = 11.0, 13.7, 14.2
WELL_BOTTOM = 3.4


def net_name(branch, role):
    index = BRANCHES.index(branch)
    return {"a": f"half_mid{index}", "b": f"half{index}"}.get(role, f"leg{role}_{index}")


def column(sheet, x, y0, y1, width=0.29):
    sheet.box(MET1, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def tap_strip(sheet, x0, x1, y, mcon=True):
    """A tap strip 0.41 high centred on y; its type follows the well."""
    sheet.box(TAP, x0, y - 0.205, x1, y + 0.205)
    sheet.contact_line(x0 + 0.12, x1 - 0.12, y - CUT / 2, False, metal_width=0.35, mcon=mcon)


def gate_pad(sheet, g0, g1, y, via=False):
    """A poly contact to the left of a vertical gate from g0 to g1, centred on y."""
    sheet.box(POLY, g0 - 0.31, y - 0.165, g1, y + 0.165)
    sheet.box(LICON, g0 - 0.23, y - 0.085, g0 - 0.06, y + 0.085)
    sheet.box(NPC, g0 - 0.33, y - 0.185, g0 + 0.04, y + 0.185)
    sheet.box(LI, g0 - 0.31, y - 0.085, g0 + 0.02, y + 0.085)
    sheet.box(MCON, g0 - 0.23, y - 0.085, g0 - 0.06, y + 0.085)
    sheet.box(MET1, g0 - 0.62, y - 0.145, g0, y + 0.145)
    if via:
        sheet.via(g0 - 0.45, y, 0.32, 0.3)


def inverter(sheet, x0, p_width, n_width, pad_y, out_top, low="vss", pad_via=False):
    """A pfet over an nfet on one vertical gate; returns the x of the drains and of the gate."""
    p_strips, p_gates = island(sheet, x0, P2_ROW, p_width, [0.15], metal_width=0.29)
    n_strips, _ = island(sheet, x0, N_ROW, n_width, [0.15], metal_width=0.29)
    g0, g1 = p_gates[0]
    sheet.box(POLY, g0, N_ROW + n_width, g1, P2_ROW)
    gate_pad(sheet, g0, g1, pad_y, pad_via)
    column(sheet, p_strips[0], P2_ROW + 0.1, VDD_Y + 0.16)
    sheet.via(p_strips[0], VDD_Y, 0.29, 0.3)
    if low == "vss":
        column(sheet, n_strips[0], TAP_Y, N_ROW + 0.1)
    else:
        column(sheet, n_strips[0], VBPC_Y - 0.16, N_ROW + 0.1)
        sheet.via(n_strips[0], VBPC_Y, 0.29, 0.3)
    column(sheet, p_strips[1], N_ROW + 0.1, out_top)
    return p_strips[1], g0


def draw_array(layout):
    sheet = Sheet(layout, "tismira_array")
    lines = {}  # met3 line of each leg net: [x, lowest y, highest y]
    buses = [branch_block(sheet, BLOCK_X0 + BLOCK_WIDTH * b, b, lines) for b in range(4)]
    shared_inverters(sheet)
    for net, y in (("vbpc", VBPC_Y), ("deliver", DELIVER_Y), ("cal", CAL_Y), ("deliver_b", DELIVER_B_Y),
                   ("cal_b", CAL_B_Y)):
        sheet.box(MET2, 1.9, y - 0.15, EDGE[1] - 1.0, y + 0.15)
    sheet.box(MET2, EDGE[0], VDD_Y - 0.15, EDGE[1], VDD_Y + 0.15)
    tap_strip(sheet, 1.8, EDGE[1] - 1.0, TAP_Y)

    # s straps, each from one riser of its block's s bus to the main mirror's drains
    s_y = [BLOCK_TOP + 0.5 + TRACK * b for b in range(4)]
    tap_y = s_y[-1] + 0.9
    main_y = tap_y + 0.205 + 0.34
    drains, sources = main_positions()
    for b, (start, end, prefer) in enumerate(buses):
        candidates = [prefer] + [x for x in sources if start <= x <= end]
        x = next(x for x in candidates if all(abs(x - d) > 0.65 for d, _ in drains))
        column(sheet, x, S_BUS_Y - 0.16, s_y[b] + 0.16, 0.3)
        sheet.via(x, S_BUS_Y, 0.3, 0.3)
        sheet.via(x, s_y[b], 0.3, 0.3)
        reach = [x] + [d for d, branch in drains if branch == BRANCHES[b]]
        sheet.box(MET2, min(reach) - 0.2, s_y[b] - 0.15, max(reach) + 0.2, s_y[b] + 0.15)

    # n tap below the main mirror, for the wells of the blocks
    tap_strip(sheet, EDGE[0] + 0.1, EDGE[1] - 0.1, tap_y, mcon=False)
    for x in (EDGE[0] + 0.45, EDGE[1] - 0.45):
        sheet.box(MCON, x - 0.085, tap_y - 0.085, x + 0.085, tap_y + 0.085)
    vbp_y, first_row = main_row(sheet, main_y, s_y)
    top, vbp_top = trim_rows(sheet, first_row, lines)

    # vbp lines, vdd lines at both edges, and the well over every pfet
    vbp_lines = [UNIT_X0 - BAND_END + LI_END + CUT / 2,
                 UNIT_X0 + (TRIM_UNITS - 1) * TRIM_PITCH + TRIM_W + BAND_END - LI_END - CUT / 2]
    sheet.box(MET2, vbp_lines[0] - 0.2, vbp_y - 0.15, vbp_lines[1] + 0.2, vbp_y + 0.15)
    for x in vbp_lines:
        sheet.via2(x, vbp_y)
        sheet.box(MET3, x - 0.2, vbp_y - 0.2, x + 0.2, vbp_top)
    for x0 in (EDGE[0], EDGE[1] - 0.6):
        sheet.box(MET1, x0, VDD_Y - 0.16, x0 + 0.6, top)
        sheet.via(x0 + 0.3, VDD_Y, 0.32, 0.3)
    sheet.box(NWELL, EDGE[0] - 0.5, WELL_BOTTOM, EDGE[1] + 0.5, top + 0.5)
    for net, (x, low, high) in lines.items():
        sheet.box(MET3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)

    # labels
    sheet.text(MET2, "vbp", sum(vbp_lines) / 2, vbp_y)
    for net, y in (("vbpc", VBPC_Y), ("deliver", DELIVER_Y), ("cal", CAL_Y), ("vdd", VDD_Y)):
        sheet.text(MET2, net, 2.0, y)
    sheet.text(MET1, "vss", 2.0, TAP_Y)
    finish(sheet)
    return sheet


# BRANCH BLOCKS

def branch_block(sheet, x0, b, lines):
    """Switches, inverters, gate switches and cascodes of branch b; returns its s bus and riser."""
    s_columns = []

    # trim switches, each over the inverter that drives its gate
    for k in range(6):
        x = x0 + 0.5 + 1.8 * k
        width = SWITCH_W[k] if k < 5 else 0.42
        if k < 5:
            _, g0 = inverter(sheet, x, 0.42, 0.42, TRIM_PAD_Y, P1_ROW - 0.3)
            sheet.text(MET1, f"trim{b}_{k}", g0 - 0.45, TRIM_PAD_Y)
        strips, gates = island(sheet, x + 0.22, P1_ROW, width, [0.15], heads=["bottom"], metal_width=0.29)
        if k == 5:
            middle = (gates[0][0] + gates[0][1]) / 2
            column(sheet, middle, DELIVER_B_Y - 0.16, P1_ROW - 0.3)
            sheet.via(middle, DELIVER_B_Y, 0.29, 0.3)
        s_columns.append(strips[0])
        column(sheet, strips[0], P1_ROW + 0.1, S_BUS_Y + 0.16)
        leg = strips[1]
        column(sheet, leg, P1_ROW + 0.1, LEG_VIA_Y + 0.16)
        sheet.via(leg, LEG_VIA_Y, 0.29, 0.3)
        sheet.box(MET2, leg - 0.185, LEG_VIA_Y - 0.15, leg + 0.185, LEG_VIA_Y + 0.7)
        sheet.via2(leg, LEG_VIA_Y + 0.55)
        lines[f"leg{k}_{b}" if k < 5 else f"half{b}"] = [leg, LEG_VIA_Y + 0.55, LEG_VIA_Y + 0.55]

    # cascodes: two output fingers round the out strip, two calibration fingers round d
    xc = x0 + 12.0
    strips, gates = island(sheet, xc, P1_ROW, 5.0, [0.25] * 4, heads=["bottom"] * 4, metal_width=0.29)
    for first, second in ((0, 1), (2, 3)):
        sheet.box(POLY, gates[first][0], P1_ROW - 0.5, gates[second][1], P1_ROW - 0.17)
    for x in strips[0::2]:
        s_columns.append(x)
        column(sheet, x, P1_ROW + 0.1, S_BUS_Y + 0.16)
    sheet.text(MET1, f"out{b}", strips[1], P1_ROW + 2.5)
    sheet.text(MET1, f"d{b}", strips[3], P1_ROW + 2.5)

    # gate switches: an inverter-like pair per cascode gate, and a pfet from vbpc
    go = (gates[0][0] + gates[0][1]) / 2
    gc = (gates[3][0] + gates[3][1]) / 2
    for drain, pad_y, switch_x, gate_y in ((go, DELIVER_Y, xc - 1.6, DELIVER_B_Y), (gc, CAL_Y, xc + 2.6, CAL_B_Y)):
        inverter(sheet, drain - 0.585, 0.42, 0.42, pad_y, P1_ROW - 0.3, low="vbpc", pad_via=True)
        strips, gates_p = island(sheet, switch_x, P2_ROW, 0.42, [0.15], heads=["top"], metal_width=0.29)
        middle = (gates_p[0][0] + gates_p[0][1]) / 2
        column(sheet, middle, P2_ROW + 0.6, gate_y + 0.16)
        sheet.via(middle, gate_y, 0.29, 0.3)
        low_strip, gate_strip = (strips[0], strips[1]) if switch_x < drain else (strips[1], strips[0])
        column(sheet, low_strip, VBPC_Y - 0.16, P2_ROW + 0.1)
        sheet.via(low_strip, VBPC_Y, 0.29, 0.3)
        column(sheet, gate_strip, JUMPER_Y - 0.16, P2_ROW + 0.1)
        sheet.via(gate_strip, JUMPER_Y, 0.29, 0.3)
        sheet.via(drain, JUMPER_Y, 0.29, 0.3)
        sheet.box(MET2, min(drain, gate_strip) - 0.2, JUMPER_Y - 0.15, max(drain, gate_strip) + 0.2, JUMPER_Y + 0.15)

    # s bus
    for x in s_columns:
        sheet.via(x, S_BUS_Y, 0.29, 0.3)
    sheet.box(MET2, min(s_columns) - 0.2, S_BUS_Y - 0.15, max(s_columns) + 0.2, S_BUS_Y + 0.15)
    return min(s_columns), max(s_columns), s_columns[-2]


def shared_inverters(sheet):
    """deliver to deliver_b and cal to cal_b, left of the first block."""
    for x, pad_y, out_y in ((2.2, DELIVER_Y, DELIVER_B_Y), (3.7, CAL_Y, CAL_B_Y)):
        out, _ = inverter(sheet, x, 0.84, 0.42, pad_y, out_y + 0.16, pad_via=True)
        sheet.via(out, out_y, 0.29, 0.3)


# MAIN MIRROR

MAIN_ORDER = GROUP + GROUP
MAIN_GAP = 0.6


def main_positions():
    """x of every drain strip with its branch, and x of every source strip, of the main mirror."""
    island_width = 3 * SD_STRIP + 2 * MAIN_L
    dummy_width = 2 * SD_STRIP + MAIN_L
    total = 2 * dummy_width + 8 * island_width + 9 * MAIN_GAP
    start = UNIT_X0 + ((TRIM_UNITS - 1) * TRIM_PITCH + TRIM_W) / 2 - total / 2
    drains, sources = [], []
    for n in range(8):
        x = start + dummy_width + MAIN_GAP + n * (island_width + MAIN_GAP)
        drains += [(x + SD_STRIP / 2, MAIN_ORDER[2 * n]), (x + island_width - SD_STRIP / 2, MAIN_ORDER[2 * n + 1])]
        sources.append(x + island_width / 2)
    return drains, sources


def main_row(sheet, y0, s_y):
    """The main mirror: drains down to the s straps, sources up to the first vdd strap."""
    island_width = 3 * SD_STRIP + 2 * MAIN_L
    dummy_width = 2 * SD_STRIP + MAIN_L
    drains, sources = main_positions()
    start = drains[0][0] - SD_STRIP / 2 - MAIN_GAP - dummy_width
    top = y0 + MAIN_W
    pad_y = top + POLY_CONTACT_TO_DIFF + CUT / 2
    vdd_bottom = top + 0.75
    first_row = top + 1.55

    gate_x = []
    for n in range(8):
        x = drains[2 * n][0] - SD_STRIP / 2
        strips, gates = island(sheet, x, y0, MAIN_W, [MAIN_L, MAIN_L], heads=["top", "top"], metal_width=0.35)
        for strip, (_, branch) in zip((strips[0], strips[2]), drains[2 * n:2 * n + 2]):
            net_y = s_y[BRANCHES.index(branch)]
            column(sheet, strip, net_y - 0.16, y0 + 0.6, 0.35)
            sheet.via(strip, net_y, 0.3, 0.3)
        column(sheet, strips[1], top - 0.6, vdd_bottom + 0.1, 0.35)
        gate_x += [(g0 + g1) / 2 for g0, g1 in gates]
    sheet.box(POLY, gate_x[0] - MAIN_L / 2, pad_y - 0.165, gate_x[-1] + MAIN_L / 2, pad_y + 0.165)
    for x in gate_x:
        sheet.via(x, pad_y, 0.32, 0.3)

    # dummies
    for x in (start, drains[-1][0] + SD_STRIP / 2 + MAIN_GAP):
        strips, gates = island(sheet, x, y0, MAIN_W, [MAIN_L], heads=["top"], metal_width=0.35)
        for strip in strips:
            column(sheet, strip, top - 0.6, vdd_bottom + 0.1, 0.35)
        middle = (gates[0][0] + gates[0][1]) / 2
        sheet.box(MET1, strips[0], pad_y - 0.145, middle, pad_y + 0.145)

    # first vdd strap with its n tap
    sheet.box(MET1, EDGE[0], vdd_bottom, EDGE[1], first_row + 0.27)
    tap_strip(sheet, EDGE[0] + 1.0, EDGE[1] - 1.0, top + 1.0)
    return pad_y, first_row


# TRIM ROWS

def row_nets(bits):
    return [net_name(branch, bit) for bit in bits for branch in GROUP]


def trim_rows(sheet, base, lines):
    """Pairs of rows round shared channels, from base upwards; returns the top and the top of the vbp lines."""
    height = TRIM_L + 2 * UNIT_END
    center = lambda position: UNIT_X0 + position * TRIM_PITCH + TRIM_W / 2  # noqa: E731
    top_nets = [net_name(branch, role) for branch, role in TOP_ROW if role == 0]
    gates = []  # band contact columns and the band's middle, for every row
    for pair in range(3):
        lower = row_nets(TRIM_ROWS[2 * pair])
        upper = row_nets(TRIM_ROWS[2 * pair + 1]) if pair < 2 else top_nets
        straps = sorted(set(lower) - set(upper)) + sorted(set(lower) & set(upper)) + sorted(set(upper) - set(lower))
        strap_y = {net: base + height + TRACK * (n + 1) for n, net in enumerate(straps)}
        upper_base = base + height + TRACK * (len(straps) + 1)

        row = unit_row(sheet.frame(base), UNIT_X0, TRIM_PITCH, TRIM_UNITS, TRIM_W, TRIM_L)
        gates.append((row["columns"], base + height / 2))
        reach, touched = {}, {net: [lines[net][0]] for net in straps}
        for n, net in enumerate(lower):
            stub(sheet, center(n), base + row["high"] - 0.115, strap_y[net], strap_y[net])
            reach[n] = (strap_y[net], net)
            touched[net].append(center(n))
        frame = sheet.frame(upper_base + height, True)
        if pair < 2:
            row = unit_row(frame, UNIT_X0, TRIM_PITCH, TRIM_UNITS, TRIM_W, TRIM_L)
            gates.append((row["columns"], upper_base + height / 2))
            for n, net in enumerate(upper):
                stub(sheet, center(n), strap_y[net], upper_base + height - row["high"] + 0.115, strap_y[net])
                below = reach.get(n)
                assert below is None or below[1] == net or below[0] < strap_y[net], (pair, n)
                touched[net].append(center(n))
        else:
            top = top_row(sheet, frame, upper_base, strap_y, lines, gates, touched)

        for net, y in strap_y.items():
            sheet.box(MET2, min(touched[net]) - 0.2, y - 0.15, max(touched[net]) + 0.2, y + 0.15)
            sheet.via2(lines[net][0], y)
            lines[net][2] = max(lines[net][2], y)
        if pair < 2:
            next_base = upper_base + height + 1.1
            sheet.box(MET1, EDGE[0], upper_base + height - 0.27, EDGE[1], next_base + 0.27)
            tap_strip(sheet, EDGE[0] + 1.0, EDGE[1] - 1.0, upper_base + height + 0.55)
            base = next_base

    # band contacts to the two vbp lines
    targets = gates[0][0]
    for columns, middle in gates:
        for x, target in zip(columns, targets):
            sheet.via(x, middle, 0.32, 0.32)
            if abs(x - target) < 0.01:
                sheet.box(MET2, x - 0.185, middle - 0.16, x + 0.185, middle + 0.75)
                sheet.via2(x, middle + 0.6)
            else:
                sheet.box(MET2, min(x, target) - 0.16, middle - 0.15, max(x, target) + 0.185, middle + 0.15)
                sheet.via2(target, middle)
    return top, gates[-1][1] + 0.3


def top_row(sheet, frame, base, strap_y, lines, gates, touched):
    """Bit 0 and the half-leg pairs; the half leg's ends go to straps above the row."""
    height = TRIM_L + 2 * UNIT_END
    x0 = UNIT_X0 + TOP_FIRST * TRIM_PITCH
    row = unit_row(frame, x0, TRIM_PITCH, len(TOP_ROW), TRIM_W, TRIM_L, strap=False)
    gates.append((row["columns"], base + height / 2))
    outer = base + height - row["low"]
    inner = base + height - row["high"]
    half_y = {f"half{b}": outer + TRACK * (b + 1) for b in range(4)}
    tap_y = outer + TRACK * 5.5

    for n, (branch, role) in enumerate(TOP_ROW):
        x = x0 + n * TRIM_PITCH + TRIM_W / 2
        net = net_name(branch, role)
        if role == 0:
            stub(sheet, x, strap_y[net], inner + 0.115, strap_y[net])
            touched[net].append(x)
        if n + 1 < len(TOP_ROW) and TOP_ROW[n + 1][0] == branch and {role, TOP_ROW[n + 1][1]} == {"a", "b"}:
            sheet.box(MET1, x, inner - 0.115, x + TRIM_PITCH, inner + 0.115)
        if role == "b":
            stub(sheet, x, outer - 0.115, half_y[net], half_y[net])
            span = sorted((x, lines[net][0]))
            sheet.box(MET2, span[0] - 0.2, half_y[net] - 0.15, span[1] + 0.2, half_y[net] + 0.15)
            sheet.via2(lines[net][0], half_y[net])
            lines[net][2] = half_y[net]
        else:
            sheet.via(x, outer, 0.32, 0.3)
    for dummy, _ in row["dummies"]:
        sheet.via(dummy + TRIM_W / 2, outer, 0.32, 0.3)
    sheet.box(MET2, EDGE[0], outer - 0.15, EDGE[1], outer + 0.15)
    for x in (EDGE[0] + 0.3, EDGE[1] - 0.3):
        sheet.via(x, outer, 0.32, 0.3)
    tap_strip(sheet, EDGE[0] + 0.1, EDGE[1] - 0.1, tap_y)
    sheet.box(MET1, EDGE[0], tap_y - 0.175, EDGE[1], tap_y + 0.175)
    return tap_y + 0.3


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for draw in (draw_refsink, draw_array):
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = draw(layout)
        name = sheet.cell.name
        layout.write(str(OUT / f"{name}.gds"))
        print(f"{name}: {sheet.cell.dbbox().width():.2f} x {sheet.cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()

"""Bias cell: three level shifters side by side, then the drivers, the NMOS mirror, the PMOS feeds and the local diodes."""

import argparse
import pathlib
import sys
from dataclasses import dataclass

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3, VIA4  # noqa: E402

THICK_OXIDE = (44, 0)
NWELL = (31, 0)
CUT = 0.19
CONTACT = 0.16

# device slot
# A routed source has its stack left of the gate's, so only those devices need the wider slot.
SOURCE_X = -1.1
GATE_X = -0.45
LEFT_ROUTED = 1.4
LEFT_TIED = 0.75
RIGHT = 0.4
PAD = 0.2

# rows and channels
TAP_START = 1.5
SEGMENT_GAP = 4.0  # nBuLay of the vdd and vddd wells 3.2 um apart
DEVICE_Y = 2.0
TRACK = 0.3
SUPPLY_TRACK = 0.5
TRACK_SPACE = 0.3
CHANNEL_MARGIN = 0.5
SPINE = 0.4
SPINE_PITCH = 0.8
SUPPLIES = ("vdd", "vss", "vddd")

# Supply feeds, from "SG13G2 Process Specification" Rev. 1.2, section 2.15 (Maximum Current
# Densities, 11 years at 105 C): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA a
# cut. The cell draws about 2.2 mA; every part of the feed path is sized for 3 mA or more.
FEED = 2.0
WIDE_SPACE = 0.3

box = devices.box


@dataclass
class Mos:
    kind: str  # n or p
    w: float  # finger width
    l: float
    ng: int
    d: str = ""
    g: str = ""
    s: str = ""
    tied: bool = True  # source on the tap below
    dummy: bool = False

    @property
    def pitch(self):
        return self.l + 0.38

    @property
    def active(self):
        return self.ng * self.pitch + 0.30

    @property
    def left(self):
        return LEFT_TIED if self.tied else LEFT_ROUTED

    @property
    def slot(self):
        return self.left + self.active + RIGHT


def dummy(kind, w, l):
    return Mos(kind, w, l, 1, dummy=True)


def cut(cell, via, x, y):
    box(cell, via, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def stack(cell, x, y):
    """Metal1 up to Metal3 on one point."""
    for metal in (METAL1, METAL2, METAL3):
        box(cell, metal, x - PAD, y - PAD, x + PAD, y + PAD)
    cut(cell, VIA1, x, y)
    cut(cell, VIA2, x, y)


def draw_mos(library, cell, mos, x, y, tap_top):
    """One multi-finger device with its gate bar on top; returns its terminals as (net, x, y)."""
    cellname = "nmosHV" if mos.kind == "n" else "pmosHV"
    device = devices.pcell(library, cellname, w=f"{mos.w * mos.ng:.2f}u", l=f"{mos.l:.2f}u", ng=mos.ng)
    cell.add(gdstk.Reference(device, (x, y)))
    top = y + mos.w
    strips = [x + 0.15 + k * mos.pitch for k in range(mos.ng + 1)]
    gates = [x + 0.34 + mos.l / 2 + k * mos.pitch for k in range(mos.ng)]
    sources, drains = strips[0::2], strips[1::2]

    # gate bar
    box(cell, GATPOLY, x + 0.34, top + 0.1, gates[-1] + mos.l / 2, top + 0.52)
    for gx in gates:
        box(cell, CONT, gx - CONTACT / 2, top + 0.29, gx + CONTACT / 2, top + 0.45)
    box(cell, METAL1, x + GATE_X - PAD, top + 0.24, gates[-1] + mos.l / 2, top + 0.62)

    if mos.dummy:
        for sx in strips:
            box(cell, METAL1, sx - 0.08, tap_top, sx + 0.08, y + 0.1)
        box(cell, METAL1, x + GATE_X - 0.15, tap_top, x + GATE_X + 0.15, top + 0.62)
        return []

    stack(cell, x + GATE_X, top + 0.43)
    terminals = [(mos.g, x + GATE_X, top + 0.43)]

    # drains joined on Metal2
    middle = y + mos.w / 2
    for dx in drains:
        box(cell, METAL1, dx - PAD, middle - PAD, dx + PAD, middle + PAD)
        cut(cell, VIA1, dx, middle)
    box(cell, METAL2, drains[0] - PAD, middle - PAD, drains[-1] + PAD, middle + PAD)
    box(cell, METAL3, drains[-1] - PAD, middle - PAD, drains[-1] + PAD, middle + PAD)
    cut(cell, VIA2, drains[-1], middle)
    terminals.append((mos.d, drains[-1], middle))

    # sources down to the tap, or joined on a bar of their own
    if mos.tied:
        for sx in sources:
            box(cell, METAL1, sx - 0.08, tap_top, sx + 0.08, y + 0.1)
    else:
        for sx in sources:
            box(cell, METAL1, sx - 0.08, y - 0.62, sx + 0.08, y + 0.1)
        box(cell, METAL1, x + SOURCE_X - PAD, y - 0.62, sources[-1] + 0.08, y - 0.24)
        stack(cell, x + SOURCE_X, y - 0.43)
        terminals.append((mos.s, x + SOURCE_X, y - 0.43))
    return terminals


@dataclass
class Segment:
    kind: str  # n: ptap and nmos, p: nwell, ntap and pmos
    tap: str
    items: list

    @property
    def width(self):
        return TAP_START + sum(mos.slot for mos in self.items)


def row_width(segments):
    return sum(segment.width for segment in segments) + SEGMENT_GAP * (len(segments) - 1)


def row_height(segments):
    return DEVICE_Y + max(mos.w for segment in segments for mos in segment.items) + 0.63


def draw_row(library, cell, segments, x0, y0):
    """Taps and devices; returns the terminals and the row's top."""
    terminals = []
    top = y0 + row_height(segments)
    x = x0
    for segment in segments:
        length = segment.width
        if segment.kind == "n":
            cell.add(gdstk.Reference(devices.pcell(library, "ptap1", w=f"{length:.2f}u", l="0.78u"), (x, y0)))
            tap_top, tap_middle = y0 + 0.6, y0 + 0.39
        else:
            cell.add(gdstk.Reference(devices.pcell(library, "ntap1", w=f"{length:.2f}u", l="1u"), (x, y0)))
            box(cell, NWELL, x - 0.7, y0 - 0.7, x + length + 0.7, top + 0.07)
            tap_top, tap_middle = y0 + 0.9, y0 + 0.5
        stack(cell, x + 0.5, tap_middle)
        terminals.append((segment.tap, x + 0.5, tap_middle))
        slot = x + TAP_START
        for mos in segment.items:
            terminals += draw_mos(library, cell, mos, slot + mos.left, y0 + DEVICE_Y, tap_top)
            slot += mos.slot
        x += length + SEGMENT_GAP
    return terminals, top


def track_width(net):
    return SUPPLY_TRACK if net in SUPPLIES else TRACK


def channel_height(order):
    return 2 * CHANNEL_MARGIN + sum(track_width(net) for net in order) + TRACK_SPACE * (len(order) - 1)


def draw_channel(cell, order, terminals, floor, leaving, start=None):
    """Metal2 tracks in the given order, bottom up, each terminal on a Metal3 drop from its row.

    A net may be listed more than once (supplies, as shields); its terminals land on the
    first of its tracks. leaving maps a net to the x where its tracks must run on to, and
    start to the x where they must begin. Returns {net: [track y]}.
    """
    nets = {}
    for net, x, y in terminals:
        nets.setdefault(net, []).append((x, y))
    span = [x for x, _ in (point for points in nets.values() for point in points)]
    start = start or {}
    tracks, drops = {}, []
    y = floor + CHANNEL_MARGIN
    for net in order:
        width = track_width(net)
        middle = y + width / 2
        first = net not in tracks
        points = nets.get(net, []) if first else []
        xs = [x for x, _ in points] or [min(span), max(span)]
        x0, x1 = min(xs) - PAD, max(xs) + PAD
        if net in start:
            x0 = min(x0, start[net] - PAD)
        if net in leaving:
            x0, x1 = min(x0, leaving[net] - SPINE), max(x1, leaving[net])
        box(cell, METAL2, x0, middle - width / 2, x1, middle + width / 2)
        for x, ty in points:
            box(cell, METAL3, x - 0.15, ty, x + 0.15, middle + (0.15 if ty < middle else -0.15))
            cut(cell, VIA2, x, middle)
            drops.append((net, x, min(ty, middle), max(ty, middle)))
        tracks.setdefault(net, []).append(middle)
        y += width + TRACK_SPACE
    missing = set(nets) - set(order)
    if missing:
        raise ValueError(f"no track for {sorted(missing)}")
    for k, (net, x, low, high) in enumerate(drops):
        for other, ox, olow, ohigh in drops[k + 1:]:
            if net != other and abs(x - ox) < 0.55 and low < ohigh and olow < high:
                raise ValueError(f"drops of {net} and {other} meet at x {x:.2f}")
    return tracks


def attach(terminals, below, above):
    """Split a row's terminals between the channel above (preferred) and the one below."""
    up, down = [], []
    for terminal in terminals:
        net = terminal[0]
        if net in above:
            up.append(terminal)
        elif net in below:
            down.append(terminal)
        else:
            raise ValueError(f"{net} has no track on either side of its row")
    return up, down


def draw_spine(cell, x, low, high, ends, width):
    """A Metal3 spine, joined to the Metal2 tracks that end on it."""
    box(cell, METAL3, x - SPINE / 2, low, x + SPINE / 2, high)
    for ty in ends:
        devices.cut_array(cell, VIA2, x - SPINE / 2, ty - width / 2, x + SPINE / 2, ty + width / 2, CUT, 0.22, 0.05)


# level shifter, drawn once and placed three times
SHIFTER_ROWS = [
    [Segment("n", "vss", [
        Mos("n", 1, 0.45, 1, "inb", "en", "vss"),
        Mos("n", 4, 0.45, 1, "lsb", "en", "vss"),
        Mos("n", 4, 0.45, 1, "ls", "inb", "vss"),
        Mos("n", 0.5, 2, 1, "ls", "lsb", "vss"),
        Mos("n", 2, 0.45, 1, "a", "ls", "vss"),
        Mos("n", 2, 0.45, 1, "b", "lsb", "vss"),
        Mos("n", 2, 0.45, 1, "off", "b", "vss"),
    ])],
    [Segment("p", "vdd", [
        Mos("p", 1, 1.8, 1, "lsb", "ls", "vdd"),
        Mos("p", 1, 1.8, 1, "ls", "lsb", "vdd"),
        Mos("p", 4, 0.45, 1, "a", "ls", "vdd"),
        Mos("p", 4, 0.45, 1, "b", "lsb", "vdd"),
        Mos("p", 4, 0.45, 1, "off", "b", "vdd"),
    ])],
    [Segment("p", "vddd", [Mos("p", 2, 0.45, 1, "inb", "en", "vddd")]),
     Segment("p", "vdd", [Mos("p", 0.5, 10, 1, "lsb", "vss", "vdd")])],
]
SHIFTER_CHANNELS = [
    ["vss", "en", "inb", "ls", "lsb", "b", "a", "off"],
    ["ls", "lsb", "b", "a", "off", "vdd"],
    ["en", "inb", "lsb", "vss", "vddd", "vdd"],
]
SHIFTER_SPINES = ["en", "inb", "ls", "lsb", "b", "vddd", "vss", "vdd", "a", "off"]
SHIFTER_UP = ("a", "off", "vdd", "vss", "vddd")
SHIFTER_DOWN = ("en", "vdd", "vss", "vddd")
CELL_BOTTOM = -0.7


def draw_stack(library, cell, rows, channels, x0=0.0, y0=0.0, leaving=None, start=None, offsets=None):
    """Rows bottom up, each with the channel in `channels` above it; a terminal takes the
    channel above its row when its net has a track there, otherwise the one below.
    Returns {net: [track y]} for every net and the top."""
    tracks = {}
    below = []
    pending = []
    y = y0
    offsets = offsets or [0.0] * len(rows)
    for k, segments in enumerate(rows):
        terminals, top = draw_row(library, cell, segments, x0 + offsets[k], y)
        up, down = attach(terminals, below, channels[k])
        if k > 0:
            drawn = draw_channel(cell, channels[k - 1], pending + down, floor, leaving or {}, start)
            for net, ys in drawn.items():
                tracks.setdefault(net, []).extend(ys)
        elif down:
            raise ValueError("the first row has no channel below")
        pending, below, floor = up, channels[k], top
        y = top + channel_height(channels[k])
    drawn = draw_channel(cell, channels[-1], pending, floor, leaving or {}, start)
    for net, ys in drawn.items():
        tracks.setdefault(net, []).extend(ys)
    return tracks, floor + channel_height(channels[-1])


def draw_shifter(library):
    cell = gdstk.Cell("bias_shifter")
    rows = max(row_width(segments) for segments in SHIFTER_ROWS)
    spine_x = {net: rows + 0.9 + k * SPINE_PITCH for k, net in enumerate(SHIFTER_SPINES)}
    width = rows + 0.9 + (len(SHIFTER_SPINES) - 1) * SPINE_PITCH + SPINE / 2
    leaving = {net: x + SPINE / 2 for net, x in spine_x.items()}
    tracks, height = draw_stack(library, cell, SHIFTER_ROWS, SHIFTER_CHANNELS, leaving=leaving)
    lows = {}
    for net, x in spine_x.items():
        ends = tracks[net]
        low = CELL_BOTTOM if net in SHIFTER_DOWN else min(ends) - 0.4
        high = height if net in SHIFTER_UP else max(ends) + 0.4
        draw_spine(cell, x, low, high, ends, track_width(net))
        lows[net] = low
    box(cell, THICK_OXIDE, -0.6, -0.6, width + 0.3, height)
    library.add(cell)
    # free Metal3 right of the vdd spine, up to the first spine that starts there
    pad_top = min(low for net, low in lows.items() if spine_x[net] > spine_x["vdd"]) - WIDE_SPACE
    return cell, spine_x, width + 0.3, height, pad_top


# drivers of the switch and shunt gates, above their shifters
DRIVER_ROW = [
    Segment("n", "vss", [
        Mos("n", 2, 0.45, 1, "biason", "biasa", "vss"),
        Mos("n", 6, 0.45, 2, "bufon", "bufa", "vss"),
        Mos("n", 6, 0.45, 1, "mixon", "mixa", "vss"),
    ]),
    Segment("p", "vdd", [
        Mos("p", 4, 0.45, 1, "biason", "biasa", "vdd"),
        Mos("p", 6, 0.45, 4, "bufon", "bufa", "vdd"),
        Mos("p", 6, 0.45, 2, "mixon", "mixa", "vdd"),
    ]),
]

# NMOS mirror, 5 um units of L 1 um: the reference split about the middle, each copy
# balanced about it, dummies at the ends; the IREF shunt beyond
MIRROR_ROW = [
    Segment("n", "vss", [
        dummy("n", 5, 1),
        Mos("n", 5, 1, 1, "pgbuf", "iref", "vss"),
        Mos("n", 5, 1, 1, "iref", "iref", "vss"),
        Mos("n", 5, 1, 1, "pgfol", "iref", "vss"),
        Mos("n", 5, 1, 1, "pgmix", "iref", "vss"),
        Mos("n", 5, 1, 1, "iref", "iref", "vss"),
        Mos("n", 5, 1, 1, "pgbuf", "iref", "vss"),
        dummy("n", 5, 1),
        Mos("n", 5, 0.45, 2, "iref", "biasoff", "vss"),
    ]),
]

# PMOS feeds in 4 um fingers, as simulated, since the narrow-width effect sets each mirror's ratio;
# each diode between the two halves of its output device, the line pull-ups at the end
FEED_ROW = [
    Segment("p", "vdd", [
        dummy("p", 4, 0.45),
        Mos("p", 4, 0.45, 8, "feedbuf", "pgbuf", "vdd"),
        Mos("p", 4, 0.45, 2, "pgbuf", "pgbuf", "vdd"),
        Mos("p", 4, 0.45, 8, "feedbuf", "pgbuf", "vdd"),
        Mos("p", 4, 0.45, 3, "feedfol", "pgfol", "vdd"),
        Mos("p", 4, 0.45, 1, "pgfol", "pgfol", "vdd"),
        Mos("p", 4, 0.45, 3, "feedfol", "pgfol", "vdd"),
        Mos("p", 4, 0.45, 8, "feedmix", "pgmix", "vdd"),
        Mos("p", 4, 0.45, 1, "pgmix", "pgmix", "vdd"),
        Mos("p", 4, 0.45, 7, "feedmix", "pgmix", "vdd"),
        dummy("p", 4, 0.45),
        Mos("p", 2, 0.45, 1, "pgbuf", "biason", "vdd"),
        Mos("p", 2, 0.45, 1, "pgfol", "biason", "vdd"),
        Mos("p", 2, 0.45, 1, "pgmix", "biason", "vdd"),
    ]),
]

# local diodes, switches and shunts, under the gate lines' pins
DIODE_ROW = [
    Segment("n", "vss", [
        Mos("n", 11, 0.45, 6, "feedbuf", "vgbuf", "vss"),
        Mos("n", 10, 0.45, 2, "feedbuf", "bufon", "vgbuf", tied=False),
        Mos("n", 4, 0.45, 1, "vgbuf", "bufoff", "vss"),
        Mos("n", 11, 0.45, 1, "feedfol", "vgfol", "vss"),
        Mos("n", 10, 0.45, 1, "feedfol", "bufon", "vgfol", tied=False),
        Mos("n", 4, 0.45, 1, "vgfol", "bufoff", "vss"),
        Mos("n", 11.4, 0.45, 5, "feedmix", "vgmix", "vss"),
        Mos("n", 10, 0.45, 1, "feedmix", "mixon", "vgmix", tied=False),
        Mos("n", 4, 0.45, 1, "vgmix", "mixoff", "vss"),
    ]),
]

# Channels bottom up. Each line's pg, feed and gate nets get a track of their own with a
# supply track between lines, because the mixer line's start-up coupled into the follower line.
CHANNELS = [
    ["vddd", "biasoff", "bufoff", "mixoff", "vss", "biasa", "bufa", "mixa", "vdd", "biason", "bufon", "mixon"],
    ["vdd", "biasoff", "vss", "iref"],
    ["pgbuf", "vss", "pgfol", "vss", "pgmix", "vss"],
    ["vdd", "feedbuf", "vdd", "feedfol", "vdd", "feedmix", "vdd", "biason"],
    ["bufoff", "bufon", "mixoff", "mixon", "vss", "vgbuf", "vss", "vgfol", "vss", "vgmix", "vss"],
]
SPINES = ["vdd", "biason", "biasoff", "bufon", "bufoff", "mixon", "mixoff", "vss"]
SHIFTERS = [("bias", "bias_en"), ("buf", "buf_en"), ("mix", "mix_en")]
GATE_LINES = ("vgbuf", "vgfol", "vgmix")
PROBED = ("biason", "biasoff", "bufon", "bufoff", "mixon", "mixoff")
PIN_X = 0.6  # gate line pins left of the diode row, one Metal5 strap each
PIN_PITCH = 1.0


def fit(library, segments, x, y, below, above, pending, floor, leaving, start):
    """The smallest shift of a row that keeps its drops clear of the row below's in their channel."""
    for step in range(200):
        shift = step * 0.1
        scratch = gdstk.Cell("scratch")
        found, _ = draw_row(library, scratch, segments, x + shift, y)
        _, down = attach(found, below, above)
        try:
            draw_channel(scratch, below, pending + down, floor, leaving, start)
        except ValueError as error:
            if "meet" in str(error):
                continue
            raise
        return shift
    raise ValueError("no shift clears the row's drops")


def via_stack(cell, x0, y0, x1, y1, metals, vias):
    for metal in metals:
        box(cell, metal, x0, y0, x1, y1)
    for via in vias:
        devices.cut_array(cell, via, x0, y0, x1, y1, CUT, 0.22, 0.05)


def draw_strap(cell, segments, x0, y0, end):
    """Metal2 over a row's tap and the gap above it, on Via1 all along the tap, out to x = end.

    The strap clears the sources of the untied devices; returns its bottom and top.
    """
    bottom = y0 - CHANNEL_MARGIN + WIDE_SPACE
    top = min(y0 + DEVICE_Y + mos.w / 2 - PAD for segment in segments for mos in segment.items
              if not mos.dummy) - WIDE_SPACE
    holes = []
    x = x0
    for segment in segments:
        low, high = (0.09, 0.69) if segment.kind == "n" else (0.03, 0.97)
        devices.cut_array(cell, VIA1, x + 0.9, y0 + low + 0.05, x + segment.width - 0.21, y0 + high - 0.05, CUT, 0.22)
        slot = x + TAP_START
        for mos in segment.items:
            if not mos.tied:
                sx, sy = slot + mos.left + SOURCE_X, y0 + DEVICE_Y - 0.43
                reach = PAD + WIDE_SPACE
                holes.append(gdstk.rectangle((sx - reach, sy - reach), (sx + reach, sy + reach)))
            slot += mos.slot
        x += segment.width + SEGMENT_GAP
    strap = gdstk.rectangle((x0 + 0.16, bottom), (end, top))
    cell.add(*gdstk.boolean(strap, holes, "not", layer=METAL2[0], datatype=METAL2[1]))
    return bottom, top


def draw_feeds(cell, pads, pad_top, placed, right, floor):
    """Each pin climbs to Metal5 and runs round to a wide Metal3 spine beside the signal spines,
    and the tap of each row that carries current is strapped to its spine on Metal2.

    The pads stay clear of the shifters' supply spines, so the narrow spines and channel tracks
    hang off the taps and carry only what the shifters and drivers draw.
    """
    # Metal4 starts above the top's feed and enable tracks along the bottom edge
    clear = 7.4
    spines = {"vdd": right + 0.6, "vss": right + 0.6 + FEED + 0.6}
    turns = {"vss": pad_top, "vdd": pad_top + FEED + 1.0}
    stack_top = floor + 0.1 + 3.0
    for net, (x0, x1) in pads.items():
        sx = spines[net]
        via_stack(cell, x0, clear, x1, pad_top, (METAL3, METAL4, METAL5), (VIA3, VIA4))
        box(cell, METAL5, x0, clear, x1, turns[net] + FEED)
        box(cell, METAL5, x0, turns[net], sx + FEED, turns[net] + FEED)
        box(cell, METAL5, sx, turns[net], sx + FEED, stack_top)
        via_stack(cell, sx, floor + 0.1, sx + FEED, stack_top, (METAL3, METAL4, METAL5), (VIA3, VIA4))

    # rows strapped to their spines
    highest = {}
    for segments, net in ((MIRROR_ROW, "vss"), (FEED_ROW, "vdd"), (DIODE_ROW, "vss")):
        x0, y0 = next((x, y) for row, x, y in placed if row is segments)
        sx = spines[net]
        bottom, top = draw_strap(cell, segments, x0, y0, sx + FEED)
        devices.cut_array(cell, VIA2, sx, bottom, sx + FEED, top, CUT, 0.22, 0.05)
        highest[net] = max(highest.get(net, 0.0), top)
    for net, sx in spines.items():
        box(cell, METAL3, sx, floor + 0.1, sx + FEED, highest[net])


def draw_bias(library):
    top = gdstk.Cell("bias")
    library.add(top)
    shifter, shifter_spines, shifter_width, shifter_height, pad_top = draw_shifter(library)

    # shifters side by side, enables and supplies down to the bottom edge
    terminals = []
    for k, (prefix, enable) in enumerate(SHIFTERS):
        x = k * (shifter_width + 0.6)
        top.add(gdstk.Reference(shifter, (x, 0)))
        names = {"en": enable, "a": f"{prefix}a", "off": f"{prefix}off"}
        for port in SHIFTER_UP:
            terminals.append((names.get(port, port), x + shifter_spines[port], shifter_height))
        devices.label(top, enable, METAL3, (x + shifter_spines["en"], CELL_BOTTOM + 0.3))
    devices.label(top, "vddd", METAL3, (shifter_spines["vddd"], CELL_BOTTOM + 0.3))
    width = 3 * shifter_width + 1.2

    # vdd and vss pins right of the vdd spine of the first and second shifter
    pads = {}
    for k, net in enumerate(("vdd", "vss")):
        x = k * (shifter_width + 0.6)
        pads[net] = (x + shifter_spines["vdd"] + SPINE / 2 + WIDE_SPACE, (k + 1) * (shifter_width + 0.6) - WIDE_SPACE)
        box(top, METAL3, pads[net][0], CELL_BOTTOM, pads[net][1], pad_top)
        devices.label(top, net, METAL3, (sum(pads[net]) / 2, CELL_BOTTOM + 0.3))

    rows = [DRIVER_ROW, MIRROR_ROW, FEED_ROW, DIODE_ROW]
    offset = 3 * PIN_PITCH + 0.6
    right = offset + max(row_width(segments) for segments in rows) + 3.0
    spine_x = {net: right + k * SPINE_PITCH for k, net in enumerate(SPINES)}
    leaving = {net: x + SPINE / 2 for net, x in spine_x.items()}
    start = {"iref": 0.0}
    start.update({net: PIN_X + k * PIN_PITCH for k, net in enumerate(GATE_LINES)})

    # drivers, mirror, feeds and diodes, over the channel above the shifters
    floor = shifter_height
    y = floor + channel_height(CHANNELS[0])
    tracks = {}
    below = CHANNELS[0]
    pending = terminals
    placed = []
    for k, segments in enumerate(rows):
        shift = fit(library, segments, offset, y, below, CHANNELS[k + 1], pending, floor, leaving, start)
        found, row_top = draw_row(library, top, segments, offset + shift, y)
        placed.append((segments, offset + shift, y))
        up, down = attach(found, below, CHANNELS[k + 1])
        for net, ys in draw_channel(top, CHANNELS[k], pending + down, floor, leaving, start).items():
            tracks.setdefault(net, []).extend(ys)
        pending, below, floor = up, CHANNELS[k + 1], row_top
        y = row_top + channel_height(CHANNELS[k + 1])
    for net, ys in draw_channel(top, CHANNELS[-1], pending, floor, leaving, start).items():
        tracks.setdefault(net, []).extend(ys)
    height = y + 0.5

    # spines at the right
    for net, x in spine_x.items():
        ends = tracks[net]
        draw_spine(top, x, min(ends) - 0.4, max(ends) + 0.4, ends, track_width(net))
        if net in PROBED:
            devices.label(top, net, METAL3, (x, max(ends)))
    width = max(width, right + len(SPINES) * SPINE_PITCH)
    draw_feeds(top, pads, pad_top, placed, spine_x["vss"] + SPINE / 2, shifter_height + channel_height(CHANNELS[0]))

    # gate line pins, Metal5 straps from their tracks to the top edge
    for k, net in enumerate(GATE_LINES):
        x, ty = start[net], tracks[net][0]
        for metal in (METAL3, METAL4):
            box(top, metal, x - 0.3, ty - 0.3, x + 0.3, ty + 0.3)
        cut(top, VIA2, x, ty)
        cut(top, VIA3, x, ty)
        cut(top, VIA4, x, ty)
        box(top, METAL5, x - 0.3, ty - 0.3, x + 0.3, height)
        devices.label(top, net, METAL5, (x, height - 0.3))

    # IREF pin on the left edge
    devices.label(top, "iref", METAL2, (0.1, tracks["iref"][0]))

    box(top, THICK_OXIDE, -0.6, -0.6, width, height)
    return top, width + 0.6, height + 0.6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(pathlib.Path(__file__).resolve().parents[1] / "build/gds/bias.gds"))
    args = parser.parse_args(argv)
    library = gdstk.Library("bias")
    _, width, height = draw_bias(library)
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"bias: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()

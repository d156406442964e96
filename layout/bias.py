"""Bias cell: kit devices in rows over their taps, Metal4 channels above each row, Metal5 spines at the right."""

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
# Two stacks sit left of each device: the source's (when it is routed) and the gate's.
SOURCE_X = -1.1
GATE_X = -0.45
LEFT = 1.4
RIGHT = 0.4
PAD = 0.2

# rows and channels
TAP_START = 1.5
SEGMENT_GAP = 4.0  # nBuLay of the vdd and vddd wells 3.2 um apart
DEVICE_Y = 2.0
TRACK = 0.4
SUPPLY_TRACK = 0.8
TRACK_SPACE = 0.4
SPINE = 0.6
SPINE_PITCH = 1.2
SUPPLIES = ("vdd", "vss", "vddd")
LINE_GAP = 1.2


def line(net):
    """Tracks of one gate line are kept together, and apart from the others'."""
    for rank, key in enumerate(("buf", "fol", "mix"), 1):
        if key in net:
            return rank
    return 0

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
    def slot(self):
        return LEFT + self.active + RIGHT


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


def draw_row(library, cell, segments, y0):
    """Taps, devices and the channel above them; returns the terminals and the channel's floor."""
    terminals = []
    height = max(mos.w for segment in segments for mos in segment.items)
    top = y0 + DEVICE_Y + height + 0.63
    x = 0.0
    for segment in segments:
        length = segment.width
        if segment.kind == "n":
            cell.add(gdstk.Reference(devices.pcell(library, "ptap1", w=f"{length:.2f}u", l="0.78u"), (x, y0)))
            tap_top, tap_middle = y0 + 0.6, y0 + 0.39
        else:
            cell.add(gdstk.Reference(devices.pcell(library, "ntap1", w=f"{length:.2f}u", l="1u"), (x, y0)))
            box(cell, NWELL, x - 0.7, y0 - 0.7, x + length + 0.7, y0 + DEVICE_Y + height + 0.7)
            tap_top, tap_middle = y0 + 0.9, y0 + 0.5
        stack(cell, x + 0.5, tap_middle)
        terminals.append((segment.tap, x + 0.5, tap_middle))
        slot = x + TAP_START
        for mos in segment.items:
            terminals += draw_mos(library, cell, mos, slot + LEFT, y0 + DEVICE_Y, tap_top)
            slot += mos.slot
        x += length + SEGMENT_GAP
    return terminals, top + 0.7, x - SEGMENT_GAP


def draw_channel(cell, terminals, floor, leaving):
    """One Metal4 track a net; nets in `leaving` run on to the x given there. Returns {net: [(y, x1)]} and the top."""
    nets = {}
    for net, x, y in terminals:
        nets.setdefault(net, []).append((x, y))
    tracks = {}
    y, group = floor, 0
    for net in sorted(nets, key=lambda name: (line(name), name not in SUPPLIES, name)):
        width = SUPPLY_TRACK if net in SUPPLIES else TRACK
        if line(net) != group:
            y += LINE_GAP
            group = line(net)
        middle = y + width / 2
        xs = [x for x, _ in nets[net]]
        x1 = leaving[net] if net in leaving else max(xs) + PAD
        box(cell, METAL4, min(xs) - PAD, middle - width / 2, x1, middle + width / 2)
        for x, ty in nets[net]:
            box(cell, METAL3, x - 0.15, ty, x + 0.15, middle + 0.15)
            cut(cell, VIA3, x, middle)
        tracks[net] = [(middle, x1)]
        y += width + TRACK_SPACE
    return tracks, y


# level shifter, drawn once and placed three times
# Nets inside it are local; en, a, off and the supplies leave at its right edge.
SHIFTER_NMOS = [
    Mos("n", 1, 0.45, 1, "inb", "en", "vss"),
    Mos("n", 4, 0.45, 1, "lsb", "en", "vss"),
    Mos("n", 4, 0.45, 1, "ls", "inb", "vss"),
    Mos("n", 0.5, 2, 1, "ls", "lsb", "vss"),
    Mos("n", 2, 0.45, 1, "a", "ls", "vss"),
    Mos("n", 2, 0.45, 1, "b", "lsb", "vss"),
    Mos("n", 2, 0.45, 1, "off", "b", "vss"),
]
SHIFTER_VDDD = [Mos("p", 2, 0.45, 1, "inb", "en", "vddd")]
SHIFTER_PMOS = [
    Mos("p", 1, 1.8, 1, "lsb", "ls", "vdd"),
    Mos("p", 1, 1.8, 1, "ls", "lsb", "vdd"),
    Mos("p", 0.5, 10, 1, "lsb", "vss", "vdd"),
    Mos("p", 4, 0.45, 1, "a", "ls", "vdd"),
    Mos("p", 4, 0.45, 1, "b", "lsb", "vdd"),
    Mos("p", 4, 0.45, 1, "off", "b", "vdd"),
]
SHIFTER_ROWS = [
    [Segment("n", "vss", SHIFTER_NMOS)],
    [Segment("p", "vddd", SHIFTER_VDDD), Segment("p", "vdd", SHIFTER_PMOS)],
]
SHIFTER_PORTS = ("en", "a", "off", "vdd", "vss", "vddd")
SHIFTER_INNER = ("inb", "ls", "lsb", "b")

# ON drivers, which differ in size, and the PMOS line pull-ups
DRIVER_ROWS = [
    Segment("n", "vss", [
        Mos("n", 2, 0.45, 1, "biason", "biasa", "vss"),
        Mos("n", 6, 0.45, 2, "bufon", "bufa", "vss"),
        Mos("n", 6, 0.45, 1, "mixon", "mixa", "vss"),
    ]),
    Segment("p", "vdd", [
        Mos("p", 4, 0.45, 1, "biason", "biasa", "vdd"),
        Mos("p", 6, 0.45, 4, "bufon", "bufa", "vdd"),
        Mos("p", 6, 0.45, 2, "mixon", "mixa", "vdd"),
        Mos("p", 2, 0.45, 1, "pgbuf", "biason", "vdd"),
        Mos("p", 2, 0.45, 1, "pgfol", "biason", "vdd"),
        Mos("p", 2, 0.45, 1, "pgmix", "biason", "vdd"),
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
# each diode between the two halves of its output device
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
    ]),
]

# local diodes, switches and shunts, top row, under the gate lines' pins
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

SHIFTERS = [("bias", "bias_en"), ("buf", "buf_en"), ("mix", "mix_en")]
TOP_PINS = ("vgbuf", "vgfol", "vgmix")
BOTTOM_PINS = ("iref", "bias_en", "buf_en", "mix_en", "vdd", "vddd", "vss")


def row_width(segments):
    return sum(segment.width for segment in segments) + SEGMENT_GAP * (len(segments) - 1)


def draw_rows(library, cell, rows, leaving, y=0.0):
    """Rows bottom up, each with its channel; returns {net: [(y, x1)]} of the leaving tracks and the top."""
    tracks = {}
    for segments in rows:
        terminals, floor, _ = draw_row(library, cell, segments, y)
        channel, top = draw_channel(cell, terminals, floor, leaving)
        for net, ends in channel.items():
            if net in leaving:
                tracks.setdefault(net, []).extend(ends)
        y = top + 0.6
    return tracks, y


def draw_spine(cell, x, low, high, ends, width):
    box(cell, METAL5, x - SPINE / 2, low, x + SPINE / 2, high)
    for ty, x1 in ends:
        box(cell, METAL4, x1 - 0.1, ty - width / 2, x + SPINE / 2, ty + width / 2)
        devices.cut_array(cell, VIA4, x - SPINE / 2, ty - width / 2, x + SPINE / 2, ty + width / 2, CUT, 0.22, 0.05)


def draw_shifter(library):
    cell = gdstk.Cell("bias_shifter")
    rows = max(row_width(segments) for segments in SHIFTER_ROWS) + 0.5
    spine_x = {net: rows + 0.8 + k * SPINE_PITCH for k, net in enumerate(SHIFTER_INNER)}
    right = rows + 0.8 + len(SHIFTER_INNER) * SPINE_PITCH
    leaving = {net: x + SPINE / 2 for net, x in spine_x.items()}
    leaving.update({net: right for net in SHIFTER_PORTS})
    tracks, height = draw_rows(library, cell, SHIFTER_ROWS, leaving)
    for net, x in spine_x.items():
        ends = tracks.pop(net)
        draw_spine(cell, x, min(ty for ty, _ in ends) - 0.4, max(ty for ty, _ in ends) + 0.4, ends, TRACK)
    box(cell, THICK_OXIDE, -0.6, -0.6, right, height)
    library.add(cell)
    return cell, tracks, right, height


def draw_bias(library):
    top = gdstk.Cell("bias")
    library.add(top)
    shifter, shifter_tracks, shifter_width, shifter_height = draw_shifter(library)
    rows = [DRIVER_ROWS, MIRROR_ROW, FEED_ROW, DIODE_ROW]
    right = max([row_width(segments) for segments in rows] + [shifter_width]) + 0.5

    # Every net that meets another row, or has a pin, gets a spine.
    # Each line's nets share a group of spines, with a supply between the groups,
    # because the mixer line starting up coupled into the other two.
    spines = ["iref", "bias_en", "buf_en", "mix_en", "biasoff", "biasa", "biason", "vss",
              "bufoff", "bufa", "bufon", "pgbuf", "feedbuf", "vgbuf", "vdd",
              "pgfol", "feedfol", "vgfol", "vddd",
              "mixoff", "mixa", "mixon", "pgmix", "feedmix", "vgmix"]
    spine_x = {net: right + 0.8 + k * SPINE_PITCH for k, net in enumerate(spines)}
    width = right + 0.8 + len(spines) * SPINE_PITCH

    # shifters at the bottom, next to the enable pins
    tracks, y = {}, 0.0
    for prefix, enable in SHIFTERS:
        top.add(gdstk.Reference(shifter, (0, y)))
        names = {"en": enable, "a": f"{prefix}a", "off": f"{prefix}off"}
        for port, ends in shifter_tracks.items():
            net = names.get(port, port)
            for ty, x1 in ends:
                tracks.setdefault(net, []).append((ty + y, x1))
        y += shifter_height + 0.6

    # drivers, mirror, feeds and diodes above
    drawn, y = draw_rows(library, top, rows, {net: right for net in spines}, y)
    for net, ends in drawn.items():
        tracks.setdefault(net, []).extend(ends)
    height = y

    # spines, on to the edge for the pins
    for net, x in spine_x.items():
        ends = tracks[net]
        low = min(ty for ty, _ in ends) - 0.4
        high = max(ty for ty, _ in ends) + 0.4
        if net in BOTTOM_PINS:
            low = 0.0
        if net in TOP_PINS:
            high = height
        draw_spine(top, x, low, high, ends, SUPPLY_TRACK if net in SUPPLIES else TRACK)
        if net in BOTTOM_PINS or net in TOP_PINS:
            devices.label(top, net, METAL5, (x, 0.5 if net in BOTTOM_PINS else height - 0.5))

    box(top, THICK_OXIDE, -0.6, -0.6, right, height)
    return top, width, height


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

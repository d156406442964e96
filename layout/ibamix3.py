"""Macro top: the core with a buffer in each site, the bias and the routed sequencer east of it, their wiring and the pins."""

import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core  # noqa: E402
import devices  # noqa: E402
from core import METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, box, stack  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
METAL2 = devices.METAL2
VIA3, VIA4, TOPVIA1 = devices.VIA3, devices.VIA4, devices.TOPVIA1

SIGNAL = 0.5
FEED = 0.8
PIN = 3.0

# core low and to the west, so the outputs reach the south edge and the LO the north edge
CHANNEL = 26.0
CORE_Y = 5.0
TOP_MARGIN = 10.0

# West channel. outp leaves the core 53.44 um above outn and must pass outside it, so outn makes
# up the difference along the south edge under the core.
OUTP_X = 17.5
OUTN_X = 22.0
VGMIX_X = 14.0
PIN_INSET = 1.5

# LO pins as ground, signal, signal, ground at the north edge, at a 6 um pitch
LO_PINS = {"vss_lo0": 6.0, "lon": 12.0, "lop": 18.0, "vss_lo1": 24.0}
# lop leaves the core 4 um higher and turns 6 um further east, so it takes a 5 um meander.
MEANDER = 5.0

# East column: the bias mirrored, so that its gate-line pins face south and its supply and enable
# pins face north, under the supply rails and the sequencer. Vertical tracks in the gap between
# the core and the bias.
BIAS_GAP = 7.0
BIAS_Y = 6.5
GAP_TRACKS = {"iref": 1.5, "vgbuf": 3.0, "vgfol": 4.5}
TURN = {"vgbuf": 5.3, "vgfol": 4.2, "vgmix": 3.1}
IREF_Y = 2.3
SEQUENCER_Y = 114.0
EAST_MARGIN = 4.75
# enable and vddd tracks between the bias and the sequencer
TRACKS = {"mix_en": 108.4, "vddd": 109.6, "buf_en": 110.9}

# Supply landings on the bias's vdd and vss pads, between the pad's bottom edge and the bias's own
# Via3 and Via4 rows 8.1 um in. The M5 and TopMetal plates are wider than the pad, because the
# bias keeps Metal4 and Metal5 clear of that band.
# Sized for the bias's 3 mA from "SG13G2 Process Specification" Rev. 1.2. Each landing holds 64
# Via3 and 64 Via4 cuts at 0.4 mA and 90 TopVia1 cuts at 1.4 mA, the vdd landing 16 TopVia2 cuts at
# 10 mA (section 2.15). With the typical values of sections 2.13 and 2.14 (Metal5 88, TopMetal1 18
# and TopMetal2 11 mohm a square, TopVia1 2.2 and TopVia2 1.1 ohm a cut) the top adds about 0.2 ohm
# to the bias's ground path and 0.3 ohm to its supply path.
LANDING = 8.1
PLATE = 9.0
# vss plate from the core's TopMetal1 rail under the sites east to the bias's vss landing
VSS_PLATE = 13.56
# vdd rail over the sites widened east of the core
VDD_RAIL = 6.0


def load(library, path, top):
    """Cells of one GDS into the library, and its top cell. A name held twice must hold the same shapes."""
    source = gdstk.read_gds(str(path))
    known = {cell.name: cell for cell in library.cells}
    for cell in source.cells:
        if cell.name in known:
            if cell.name == top or len(cell.polygons) != len(known[cell.name].polygons):
                raise ValueError(f"{path.name}: cell {cell.name} clashes with another file's")
            continue
        library.add(cell)
    for cell in source.cells:
        for reference in cell.references:
            name = reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell
            reference.cell = next(c for c in library.cells if c.name == name)
    return next(cell for cell in library.cells if cell.name == top)


def pins(cell, reference=None):
    """{name: (layer, (x, y), box)} of a cell's labelled ports, in the parent's frame if placed."""
    polygons = cell.get_polygons(depth=None)
    found = {}
    for label in cell.labels:
        if label.texttype != devices.LABEL:
            continue
        point = label.origin
        shape = next((p for p in polygons if p.layer == label.layer and p.datatype == 0 and p.contain(point)), None)
        if shape is None:
            raise ValueError(f"{cell.name}: label {label.text} is on no shape")
        (x0, y0), (x1, y1) = shape.bounding_box()
        corners = [(x0, y0), (x1, y1), point]
        if reference is not None:
            corners = [transform(reference, c) for c in corners]
        (a, b), (c, d), point = corners
        found[label.text] = ((label.layer, 0), point, (min(a, c), min(b, d), max(a, c), max(b, d)))
    return found


def transform(reference, point):
    """A point of a referenced cell in the parent's frame (0 or 180 degrees, with or without the x mirror)."""
    x, y = point
    if reference.x_reflection:
        y = -y
    if abs(reference.rotation) > 1e-9:
        x, y = -x, -y
    return (x + reference.origin[0], y + reference.origin[1])


def wire(cell, layer, width, points):
    for start, end in zip(points, points[1:]):
        core.segment(cell, layer, width, start, end)


def via(cell, x, y, bottom, top, size=None):
    """A via stack centred on a point, grown to what its cuts need."""
    half = (size or 0.4) / 2
    stack(cell, x - half, y - half, x + half, y + half, bottom, top)


def length(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def edge_pin(cell, name, layer, x0, y0, x1, y1):
    """A pin rectangle on the boundary, labelled at its centre.

    Magic takes a port from the tile under its label, so every pin rectangle is drawn wider or
    taller than the wire or stack that feeds it, and nothing else on its layer shares its rows.
    """
    box(cell, layer, x0, y0, x1, y1)
    devices.label(cell, name, layer, ((x0 + x1) / 2, (y0 + y1) / 2))


def west_pin(cell, name, y, bottom):
    """A route ending at the west edge climbs to TopMetal1 there, with its pin just below."""
    half = core.MIN_WIDTH[TOPMETAL1] / 2
    stack(cell, PIN_INSET - half, y - half, PIN_INSET + half, y + half, bottom, TOPMETAL1)
    edge_pin(cell, name, TOPMETAL1, 0, y - half - PIN, PIN, y - half)


def east_pin(cell, name, width, y, bottom):
    half = core.MIN_WIDTH[TOPMETAL1] / 2
    x = width - PIN_INSET
    stack(cell, x - half, y - half, x + half, y + half, bottom, TOPMETAL1)
    edge_pin(cell, name, TOPMETAL1, width - PIN, y - half - PIN, width, y - half)


def landing(cell, pad, bias_top, top_layer):
    """Via3 and Via4 rows over a bias supply pad, then plates up to the top layer, for 3 mA."""
    x0, x1 = pad
    low = bias_top - LANDING
    box(cell, METAL4, x0, low, x1, bias_top)
    # Keep the cut rows 0.22 um clear of the bias's own rows, which end 0.05 um inside its band.
    rows = (x0 + 0.05, low + 0.27, x1 - 0.05, bias_top - 0.05)
    devices.cut_array(cell, VIA3, *rows, 0.19, 0.22)
    devices.cut_array(cell, VIA4, *rows, 0.19, 0.22)
    middle = (x0 + x1) / 2
    plate = (middle - PLATE / 2, low, middle + PLATE / 2, bias_top)
    box(cell, METAL5, *plate)
    stack(cell, *plate, METAL5, top_layer)
    return plate


def draw_macro(library, build):
    gds = build / "gds"
    core_cell = load(library, gds / "core.gds", "core")
    buffer = load(library, gds / "lobuf.gds", "lobuf")
    bias = load(library, gds / "bias.gds", "bias")
    sequencer = load(library, build / "flow/results/ihp-sg13g2/ibamix3_seq/base/6_final.gds", "ibamix3_seq")
    top = gdstk.Cell("ibamix3")
    library.add(top)
    routes = {}

    # core in the west, buffers in its sites
    core_x, core_y = CHANNEL, CORE_Y
    top.add(gdstk.Reference(core_cell, (core_x, core_y)))
    core_pins = {name: (layer, (x + core_x, y + core_y), None) for name, (layer, (x, y), _) in pins(core_cell).items()}
    plan = core.floorplan()
    sites = [(x0 + core_x, y0 + core_y, x1 + core_x, y1 + core_y) for x0, y0, x1, y1 in core.sites(plan)]
    buffers = []
    for x0, y0, _, _ in sites:
        reference = gdstk.Reference(buffer, (x0, y0))
        top.add(reference)
        buffers.append(pins(buffer, reference))
    (_, _), (_, core_h) = core_cell.bounding_box()
    core_east = core_x + core.WIDTH
    height = core_y + core_h + TOP_MARGIN

    # bias mirrored top to bottom, east of the core
    (bias_x0, bias_y0), (bias_x1, bias_y1) = bias.bounding_box()
    bias_x = core_east + BIAS_GAP - bias_x0
    bias_ref = gdstk.Reference(bias, (bias_x, BIAS_Y + bias_y1), x_reflection=True)
    top.add(bias_ref)
    bias_pins = pins(bias, bias_ref)
    bias_top = BIAS_Y + bias_y1 - bias_y0
    width = bias_x + bias_x1 + EAST_MARGIN

    # sequencer over the bias
    (_, _), (seq_w, seq_h) = sequencer.bounding_box()
    seq_x, seq_y = width - 7.5 - seq_w, SEQUENCER_Y
    seq_ref = gdstk.Reference(sequencer, (seq_x, seq_y))
    top.add(seq_ref)
    seq_pins = pins(sequencer, seq_ref)
    seq_vss, seq_vdd = (seq_pins[net][2] for net in ("VSS", "VDD"))

    # buffer gate lines: south out of the bias, west into the gap, up to the east end of the site row
    tracks = {net: core_east + offset for net, offset in GAP_TRACKS.items()}
    strips = {"vgbuf": buffers[-1]["vgtail"][1][1], "vgfol": buffers[-1]["vgfol"][1][1]}
    east_end = sites[-1][2] - 0.1
    for net in ("vgbuf", "vgfol"):
        _, (px, py), _ = bias_pins[net]
        x, turn, y = tracks[net], TURN[net], strips[net]
        routes[net] = [(px, py), (px, turn), (x, turn), (x, y), (east_end, y)]
        wire(top, METAL5, SIGNAL, routes[net][:2])
        via(top, px, turn, METAL4, METAL5)
        wire(top, METAL4, SIGNAL, routes[net][1:3])
        via(top, x, turn, METAL3, METAL4)
        wire(top, METAL3, SIGNAL, routes[net][2:4])
        via(top, x, y, METAL3, METAL4)
        wire(top, METAL4, SIGNAL, routes[net][3:])

    # Both buffer gate lines run the cell's width, so each gap joins one buffer to the next.
    for (_, _, left, _), (right, _, _, _) in zip(sites, sites[1:]):
        for y in strips.values():
            wire(top, METAL4, SIGNAL, [(left - 0.1, y), (right + 0.1, y)])

    # mixer-tail line: south out of the bias, west under the core, up the channel into the core's trunk
    _, (px, py), _ = bias_pins["vgmix"]
    turn, y = TURN["vgmix"], core_pins["vgmix"][1][1]
    routes["vgmix"] = [(px, py), (px, turn), (VGMIX_X, turn), (VGMIX_X, y), (core_x + 0.5, y)]
    wire(top, METAL5, SIGNAL, routes["vgmix"][:2])
    via(top, px, turn, METAL4, METAL5)
    wire(top, METAL4, SIGNAL, routes["vgmix"][1:3])
    via(top, VGMIX_X, turn, METAL3, METAL4)
    wire(top, METAL3, SIGNAL, routes["vgmix"][2:4])
    via(top, VGMIX_X, y, METAL3, METAL5)
    wire(top, METAL5, SIGNAL, routes["vgmix"][3:])

    # iref: west into the gap, down, under the core beside the mixer-tail line, up to its pin
    _, (px, py), _ = bias_pins["iref"]
    x = tracks["iref"]
    pin_y = 12.0
    routes["iref"] = [(px, py), (x, py), (x, IREF_Y), (PIN_INSET, IREF_Y), (PIN_INSET, pin_y)]
    wire(top, METAL2, SIGNAL, routes["iref"][:2])
    via(top, x, py, METAL2, METAL3)
    wire(top, METAL3, SIGNAL, routes["iref"][1:])
    west_pin(top, "iref", pin_y, METAL3)

    # outputs: west, then down to the south edge
    outp_y, outn_y = core_pins["outp"][1][1], core_pins["outn"][1][1]
    routes["outp"] = [(core_x + 0.5, outp_y), (OUTP_X, outp_y), (OUTP_X, PIN / 2)]
    routes["outn"] = [(core_x + 0.5, outn_y), (OUTN_X, outn_y), (OUTN_X, 1.0)]
    foot = length(routes["outp"]) - length(routes["outn"]) + 1.0 - PIN / 2
    routes["outn"].append((OUTN_X + foot, 1.0))
    routes["outn"].append((OUTN_X + foot, PIN / 2))
    for net in ("outp", "outn"):
        wire(top, TOPMETAL2, 2.0, routes[net])
        x = routes[net][-1][0]
        edge_pin(top, net, TOPMETAL2, x - PIN / 2, 0, x + PIN / 2, PIN)

    # baseband straight out to the west edge
    for net in ("bbp", "bbn"):
        y = core_pins[net][1][1]
        wire(top, METAL5, SIGNAL, [(core_x + 0.5, y), (PIN_INSET, y)])
        west_pin(top, net, y, METAL5)

    # LO: west out of the core, up to the north edge
    lo_top = height - PIN
    end = lo_top - 1.0
    lop_y = core_pins["lop"][1][1]
    x = LO_PINS["lop"]
    routes["lop"] = [(core_x + 0.5, lop_y), (x, lop_y), (x, lop_y + 2.0), (x + MEANDER, lop_y + 2.0),
                     (x + MEANDER, lop_y + 4.0), (x, lop_y + 4.0), (x, end)]
    lon_y = core_pins["lon"][1][1]
    routes["lon"] = [(core_x + 0.5, lon_y), (LO_PINS["lon"], lon_y), (LO_PINS["lon"], end)]
    for net in ("lop", "lon"):
        x = LO_PINS[net]
        wire(top, METAL5, 0.8, routes[net])
        stack(top, x - 1.0, lo_top - 2.0, x + 1.0, lo_top, METAL5, TOPMETAL2)
        edge_pin(top, net, TOPMETAL2, x - PIN / 2, lo_top, x + PIN / 2, height)

    # vss: the core's west riser on to the ground pins beside the LO
    riser = (core_x + 0.5, core_x + 3.5)
    bar = (lo_top - 5.7, lo_top - 3.7)
    box(top, TOPMETAL1, riser[0], core_y + 1.0, riser[1], bar[1])
    box(top, TOPMETAL1, LO_PINS["vss_lo0"] - 1.5, bar[0], riser[1], bar[1])
    for name in ("vss_lo0", "vss_lo1"):
        x = LO_PINS[name]
        box(top, TOPMETAL1, x - PIN / 2, bar[0], x + PIN / 2, lo_top)
        stack(top, x - 1.0, lo_top - 2.0, x + 1.0, lo_top, TOPMETAL1, TOPMETAL2)
        edge_pin(top, "vss", TOPMETAL2, x - PIN / 2, lo_top, x + PIN / 2, height)

    # Bias supplies. vss lands on a TopMetal1 plate that joins the core's rail under the sites,
    # vdd on a TopMetal2 plate up to the core's rail over the sites, both carried to the east edge.
    pads = {net: (bias_pins[net][2][0], bias_pins[net][2][2]) for net in ("vdd", "vss")}
    vss_plate = landing(top, pads["vss"], bias_top, TOPMETAL1)

    # The bias's own Metal5 runs on down the vss pad's column, under the vss plate, so TopVia1 rows
    # there take the ground current straight up without spreading through the landing's Metal5.
    x0, x1 = pads["vss"]
    column = [p.bounding_box() for p in bias_ref.get_polygons(layer=METAL5[0], datatype=0)]
    column = [b for b in column if abs(b[0][0] - x0) < 0.01 and abs(b[1][0] - x1) < 0.01]
    bottom = min(b[0][1] for b in column)
    devices.cut_array(top, TOPVIA1, x0 + 0.1, bottom + 0.1, x1 - 0.1, vss_plate[1] - 0.32, 0.42, 0.42)
    vdd_plate = landing(top, pads["vdd"], bias_top, TOPMETAL2)
    rail = core_y + plan["vss_rail"][0]
    box(top, TOPMETAL1, core_east - 1.0, rail, width, rail + VSS_PLATE)
    box(top, TOPMETAL1, vss_plate[0], rail, vss_plate[2], vss_plate[3])
    edge_pin(top, "vss", TOPMETAL1, width - PIN, rail - PIN, width, rail)
    rail = core_y + plan["vdd_rail"][0]
    box(top, TOPMETAL2, core_east, rail, width, rail + VDD_RAIL)
    box(top, TOPMETAL2, vdd_plate[0], vdd_plate[1], vdd_plate[2], rail + VDD_RAIL)
    edge_pin(top, "vdd", TOPMETAL2, width - PIN, rail - PIN, width, rail)

    # sequencer ground stripe down to the vss landing
    x0, y0, x1, _ = seq_vss
    box(top, TOPMETAL1, x0, vss_plate[1], x1, y0 + 1.0)

    # vddd: a track over the bias from its pin to the east edge, the sequencer's supply stripe down to it
    y = TRACKS["vddd"]
    _, (px, py), _ = bias_pins["vddd"]
    wire(top, METAL3, SIGNAL, [(px, py), (px, y)])
    via(top, px, y, METAL3, METAL4)
    wire(top, METAL4, FEED, [(px, y), (width - PIN_INSET, y)])
    x0, y0, x1, _ = seq_vdd
    box(top, TOPMETAL1, x0, y - FEED / 2, x1, y0 + 1.0)
    stack(top, x0, y - FEED / 2, x1, y + FEED / 2, METAL4, TOPMETAL1)
    east_pin(top, "vddd", width, y, METAL4)

    # enables: down from the sequencer to the bias's pins on its north edge
    left, right = seq_x, seq_x + seq_w
    _, (px, py), _ = seq_pins["bias_en"]
    target = bias_pins["bias_en"][1][0]
    drop = bias_top - 0.5
    routes["bias_en"] = [(px, py), (left - 1.0, py), (target, py), (target, drop)]
    wire(top, METAL3, SIGNAL, routes["bias_en"][:2])
    via(top, left - 1.0, py, METAL3, METAL4)
    wire(top, METAL4, SIGNAL, routes["bias_en"][1:3])
    via(top, target, py, METAL3, METAL4)
    wire(top, METAL3, SIGNAL, routes["bias_en"][2:])
    for net, x in (("buf_en", right + 1.0), ("mix_en", right + 2.5)):
        _, (px, py), _ = seq_pins[net]
        track, target = TRACKS[net], bias_pins[net][1][0]
        routes[net] = [(px, py), (x, py), (x, track), (target, track), (target, drop)]
        wire(top, METAL3, SIGNAL, routes[net][:3])
        via(top, x, track, METAL3, METAL4)
        wire(top, METAL4, SIGNAL, routes[net][2:4])
        via(top, target, track, METAL3, METAL4)
        wire(top, METAL3, SIGNAL, routes[net][3:])

    # pd up the west side of the sequencer and east over it, clk up and east above that
    pd_y = seq_y + seq_h + 1.2
    _, (px, py), _ = seq_pins["pd"]
    wire(top, METAL3, SIGNAL, [(px, py), (left - 2.5, py), (left - 2.5, pd_y)])
    via(top, left - 2.5, pd_y, METAL3, METAL4)
    wire(top, METAL4, SIGNAL, [(left - 2.5, pd_y), (width - PIN_INSET, pd_y)])
    east_pin(top, "pd", width, pd_y, METAL4)
    _, (px, py), _ = seq_pins["clk"]
    clk_y = pd_y + 7.0
    wire(top, METAL2, SIGNAL, [(px, py), (px, clk_y)])
    via(top, px, clk_y, METAL2, METAL4)
    wire(top, METAL4, SIGNAL, [(px, clk_y), (width - PIN_INSET, clk_y)])
    east_pin(top, "clk", width, clk_y, METAL4)

    # ready straight east
    _, (px, py), _ = seq_pins["ready"]
    wire(top, METAL3, SIGNAL, [(px, py), (width - PIN_INSET, py)])
    east_pin(top, "ready", width, py, METAL3)

    # outline on the kit's prBoundary layer, for the abstract
    box(top, (189, 4), 0, 0, width, height)
    return top, width, height, {net: length(points) for net, points in routes.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--output", default=str(ROOT / "build/gds/ibamix3.gds"))
    args = parser.parse_args(argv)
    library = gdstk.Library("ibamix3")
    _, width, height, lengths = draw_macro(library, pathlib.Path(args.build))
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"ibamix3: {width:.2f} x {height:.2f} um")
    for pair in (("lop", "lon"), ("outp", "outn")):
        print("  ".join(f"{net} {lengths[net]:.2f} um" for net in pair))
    print("  ".join(f"{net} {lengths[net]:.1f}" for net in ("vgbuf", "vgfol", "vgmix", "iref", "bias_en", "buf_en", "mix_en"))
          + " um")


if __name__ == "__main__":
    main()

"""Macro top: the core with a buffer in each site, the bias, the routed sequencer, their wiring and the pins."""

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

# Supply straps, from "SG13G2 Process Specification" Rev. 1.2, section 2.15 (Maximum Current
# Densities, 11 years at 105 C): TopMetal1 15 mA/um, TopMetal2 16 mA/um, TopVia1 1.4 mA and
# TopVia2 10 mA a cut, Metal2 to Metal5 2 mA/um. 45 mA needs 3.0 um of TopMetal1 and 2.8 um of
# TopMetal2, so the straps are drawn at twice that.
STRAP = 6.0
# the bias and sequencer feeds carry under 3 mA
FEED = 1.6
SIGNAL = 0.5
PIN = 3.0

# West channel, from the edge in: pin pads, the output verticals, the bias's vdd feed and the gate
# lines. The bias sits partly in it, under the gate lines' turns.
PAD_X = (0.0, 2.0)
OUTP_X = 5.0
OUTN_X = 10.0
VDD_X = 15.0
GATE_X = {"vgmix": 18.0, "vgfol": 19.5, "vgbuf": 21.0}
CHANNEL = 26.0
BIAS_X = 22.7
BIAS_Y = 3.2
TURN = {"vgmix": 1.0, "vgfol": 2.2, "vgbuf": 3.4}  # gate-line turns over the bias
CORE_GAP = 5.0
TOP_MARGIN = 8.0
EAST_MARGIN = 6.0

# Sequencer beside the bias, its ground stripe under the core's vss pad at x = 99.7 to 105.7
SEQUENCER_X = 120.0
SEQUENCER_Y = 3.0

# Metal4 tracks over the bias's bottom edge and through the sequencer's empty bottom band. The
# bias holds no Metal4 there, so they drop straight onto its Metal3 pin strips.
TRACKS = {"vss": 3.5, "vddd": 5.5, "buf_en": 7.3, "mix_en": 8.8, "vdd": 9.5}

# LO pins as ground, signal, signal, ground at the north edge, at a 6 um pitch
LO_PINS = {"vss_lo0": 6.0, "lon": 12.0, "lop": 18.0, "vss_lo1": 24.0}
# lop leaves the core 4 um higher and turns 6 um further east, so it takes a 5 um meander.
MEANDER = 5.0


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


def edge_pin(cell, name, layer, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    devices.label(cell, name, layer, ((x0 + x1) / 2, (y0 + y1) / 2))


def length(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def draw_macro(library, build):
    gds = build / "gds"
    core_cell = load(library, gds / "core.gds", "core")
    buffer = load(library, gds / "lobuf.gds", "lobuf")
    bias = load(library, gds / "bias.gds", "bias")
    sequencer = load(library, build / "flow/results/ihp-sg13g2/ibamix3_seq/base/6_final.gds", "ibamix3_seq")
    top = gdstk.Cell("ibamix3")
    library.add(top)
    routes = {}

    # bias in the south-west corner, gate-line pins up at its north-west corner
    bias_ref = gdstk.Reference(bias, (BIAS_X, BIAS_Y))
    top.add(bias_ref)
    bias_pins = pins(bias, bias_ref)
    bias_top = BIAS_Y + bias.bounding_box()[1][1]

    # core over the bias, buffers in its sites
    core_x, core_y = CHANNEL, bias_top + CORE_GAP
    top.add(gdstk.Reference(core_cell, (core_x, core_y)))
    core_pins = {name: (layer, (x + core_x, y + core_y), None) for name, (layer, (x, y), _) in pins(core_cell).items()}
    plan = core.floorplan()
    sites = [(x0 + core_x, y0 + core_y, x1 + core_x, y1 + core_y) for x0, y0, x1, y1 in core.sites(plan)]
    buffers = []
    for x0, y0, _, _ in sites:
        reference = gdstk.Reference(buffer, (x0, y0))
        top.add(reference)
        buffers.append(pins(buffer, reference))
    (_, _), (core_w, core_h) = core_cell.bounding_box()
    width = core_x + core.WIDTH + EAST_MARGIN
    height = core_y + core_h + TOP_MARGIN

    # sequencer east of the bias
    (_, _), (seq_w, seq_h) = sequencer.bounding_box()
    seq_x, seq_y = SEQUENCER_X, SEQUENCER_Y
    seq_ref = gdstk.Reference(sequencer, (seq_x, seq_y))
    top.add(seq_ref)
    seq_pins = pins(sequencer, seq_ref)
    seq_vss, seq_vdd = (seq_pins[net][2] for net in ("VSS", "VDD"))

    # gate lines: up from the bias, west to their verticals, up to the core
    tail_y = buffers[0]["vgtail"][1][1]
    fol_y = buffers[0]["vgfol"][1][1]
    first = sites[0][0]
    for net, x in GATE_X.items():
        _, (px, py), _ = bias_pins[net]
        turn = bias_top + TURN[net]
        wire(top, METAL5, SIGNAL, [(px, py), (px, turn)])
        via(top, px, turn, METAL4, METAL5)
        wire(top, METAL4, SIGNAL, [(px, turn), (x, turn)])
        via(top, x, turn, METAL3, METAL4)
        routes[net] = [(px, py), (px, turn), (x, turn)]
    vgmix_y = core_pins["vgmix"][1][1]
    ends = {"vgmix": (vgmix_y, METAL5, core_x + 0.5), "vgfol": (fol_y, METAL4, first + 0.1),
            "vgbuf": (tail_y, METAL4, first + 0.1)}
    for net, (y, layer, x_end) in ends.items():
        x = GATE_X[net]
        wire(top, METAL3, SIGNAL, [(x, bias_top + TURN[net]), (x, y)])
        via(top, x, y, METAL3, layer)
        wire(top, layer, SIGNAL, [(x, y), (x_end, y)])
        routes[net] += [(x, y), (x_end, y)]

    # Both buffer gate lines run the cell's width, so each gap joins one buffer to the next.
    for (_, _, left, _), (right, _, _, _) in zip(sites, sites[1:]):
        for y in (tail_y, fol_y):
            wire(top, METAL4, SIGNAL, [(left - 0.1, y), (right + 0.1, y)])

    # outputs: west, then down to the south edge
    # outp leaves the core 53 um higher, so outn runs that much further along the edge.
    outp_y, outn_y = core_pins["outp"][1][1], core_pins["outn"][1][1]
    foot = (outp_y - outn_y) + (OUTN_X - OUTP_X)
    routes["outp"] = [(core_x + 0.5, outp_y), (OUTP_X, outp_y), (OUTP_X, 1.0)]
    routes["outn"] = [(core_x + 0.5, outn_y), (OUTN_X, outn_y), (OUTN_X, 1.0), (OUTN_X + foot, 1.0)]
    for net in ("outp", "outn"):
        wire(top, TOPMETAL2, 2.0, routes[net])
        x = routes[net][-1][0]
        edge_pin(top, net, TOPMETAL2, x - 1.0, 0, x + 1.0, 2.0)

    # baseband straight out to the west edge
    for net in ("bbp", "bbn"):
        y = core_pins[net][1][1]
        wire(top, METAL5, SIGNAL, [(core_x + 0.5, y), (PAD_X[1], y)])
        stack(top, PAD_X[0], y - PIN / 2, PAD_X[1], y + PIN / 2, METAL5, TOPMETAL1)
        devices.label(top, net, TOPMETAL1, (1.0, y))

    # LO: west out of the core, up to the north edge
    lo_top = height - PIN
    lop_y = core_pins["lop"][1][1]
    x = LO_PINS["lop"]
    routes["lop"] = [(core_x + 0.5, lop_y), (x, lop_y), (x, lop_y + 2.0), (x + MEANDER, lop_y + 2.0),
                     (x + MEANDER, lop_y + 4.0), (x, lop_y + 4.0), (x, lo_top)]
    lon_y = core_pins["lon"][1][1]
    routes["lon"] = [(core_x + 0.5, lon_y), (LO_PINS["lon"], lon_y), (LO_PINS["lon"], lo_top)]
    for net in ("lop", "lon"):
        x = LO_PINS[net]
        wire(top, METAL5, 0.8, routes[net])
        stack(top, x - PIN / 2, lo_top, x + PIN / 2, height, METAL5, TOPMETAL2)
        devices.label(top, net, TOPMETAL2, (x, height - 1.0))

    # vss: the core's west riser on to the ground pins beside the LO, its bar clear of the lop meander
    riser = (core_x + 0.5, core_x + 3.5)
    bar = (lo_top - 3.7, lo_top - 1.7)
    box(top, TOPMETAL1, riser[0], core_y + 1.0, riser[1], bar[1])
    box(top, TOPMETAL1, LO_PINS["vss_lo0"] - 1.5, bar[0], riser[1], bar[1])
    for name in ("vss_lo0", "vss_lo1"):
        x = LO_PINS[name]
        box(top, TOPMETAL1, x - PIN / 2, bar[0], x + PIN / 2, height)
        stack(top, x - PIN / 2, lo_top, x + PIN / 2, height, TOPMETAL1, TOPMETAL2)
        devices.label(top, "vss", TOPMETAL2, (x, height - 1.0))

    # vss pin on the east edge, on the core's TopMetal1 rail under the sites
    rail = core_y + plan["vss_rail"][1]
    edge_pin(top, "vss", TOPMETAL1, core_x + core.WIDTH - 3.5, rail - STRAP, width, rail)

    # vdd: the core's rail over the sites out to the east edge, and down the west channel to the bias
    rail = core_y + plan["vdd_rail"][0]
    edge_pin(top, "vdd", TOPMETAL2, core_x + core.WIDTH - 3.0, rail, width, rail + STRAP)
    box(top, TOPMETAL2, VDD_X - 1.0, rail, core_x + 1.0, rail + 3.0)
    via(top, VDD_X, rail + 1.5, TOPMETAL1, TOPMETAL2, 2.0)
    box(top, TOPMETAL1, VDD_X - 1.0, TRACKS["vdd"] - FEED / 2, VDD_X + 1.0, rail + 2.5)
    stack(top, VDD_X - 1.0, TRACKS["vdd"] - FEED / 2, VDD_X + 1.0, TRACKS["vdd"] + FEED / 2, METAL4, TOPMETAL1)
    wire(top, METAL4, FEED, [(VDD_X, TRACKS["vdd"]), (bias_pins["vdd"][1][0], TRACKS["vdd"])])

    # The sequencer's ground stripe goes up to the core's vss pad and down to the vss track. Its
    # supply stripe goes down to the vddd track, which runs to the bias and the east edge.
    x0, _, x1, y1 = seq_vss
    box(top, TOPMETAL1, x0, y1 - 1.0, x1, core_y + 5.0)
    for (x0, y0, x1, _), net in ((seq_vss, "vss"), (seq_vdd, "vddd")):
        track = TRACKS[net]
        box(top, TOPMETAL1, x0, track - FEED / 2, x1, y0 + 1.0)
        stack(top, x0, track - FEED / 2, x1, track + FEED / 2, METAL4, TOPMETAL1)
    wire(top, METAL4, FEED, [(bias_pins["vss"][1][0], TRACKS["vss"]), (seq_vss[2], TRACKS["vss"])])
    wire(top, METAL4, FEED, [(bias_pins["vddd"][1][0], TRACKS["vddd"]), (width - PIN, TRACKS["vddd"])])
    stack(top, width - PIN, TRACKS["vddd"] - PIN / 2, width, TRACKS["vddd"] + PIN / 2, METAL4, TOPMETAL1)
    devices.label(top, "vddd", TOPMETAL1, (width - 1.0, TRACKS["vddd"]))

    # the bias's supply pins onto their tracks, over the pins' whole width
    for net in ("vdd", "vss", "vddd"):
        _, _, (x0, _, x1, _) = bias_pins[net]
        stack(top, x0, TRACKS[net] - FEED / 2, x1, TRACKS[net] + FEED / 2, METAL3, METAL4)

    # iref straight west on the bias's own Metal2
    _, (x, y), _ = bias_pins["iref"]
    wire(top, METAL2, SIGNAL, [(x, y), (PAD_X[1], y)])
    stack(top, PAD_X[0], y - PIN / 2, PAD_X[1], y + PIN / 2, METAL2, TOPMETAL1)
    devices.label(top, "iref", TOPMETAL1, (1.0, y))

    # enables: bias_en straight west at its pin's height, buf_en and mix_en round the east side
    # and back under the sequencer
    left, right = seq_x, seq_x + seq_w
    _, (px, py), _ = seq_pins["bias_en"]
    routes["bias_en"] = [(px, py), (left - 1.0, py), (bias_pins["bias_en"][1][0], py)]
    wire(top, METAL3, SIGNAL, routes["bias_en"][:2])
    via(top, left - 1.0, py, METAL3, METAL4)
    wire(top, METAL4, SIGNAL, routes["bias_en"][1:])
    for net, x in (("buf_en", right + 1.0), ("mix_en", right + 2.5)):
        _, (px, py), _ = seq_pins[net]
        track = TRACKS[net]
        routes[net] = [(px, py), (x, py), (x, track), (bias_pins[net][1][0], track)]
        wire(top, METAL3, SIGNAL, routes[net][:3])
        via(top, x, track, METAL3, METAL4)
        wire(top, METAL4, SIGNAL, routes[net][2:])
    for net in ("bias_en", "buf_en", "mix_en"):
        x, y = routes[net][-1]
        via(top, x, y, METAL3, METAL4)

    # pd up the west side of the sequencer and east over it, clk up and east above that
    pd_y = seq_y + seq_h + 1.2
    _, (px, py), _ = seq_pins["pd"]
    wire(top, METAL3, SIGNAL, [(px, py), (left - 2.5, py), (left - 2.5, pd_y)])
    via(top, left - 2.5, pd_y, METAL3, METAL4)
    wire(top, METAL4, SIGNAL, [(left - 2.5, pd_y), (width - PIN, pd_y)])
    stack(top, width - PIN, pd_y - PIN / 2, width, pd_y + PIN / 2, METAL4, TOPMETAL1)
    devices.label(top, "pd", TOPMETAL1, (width - 1.0, pd_y))
    _, (px, py), _ = seq_pins["clk"]
    clk_y = pd_y + 5.0
    wire(top, METAL2, SIGNAL, [(px, py), (px, clk_y)])
    via(top, px, clk_y, METAL2, METAL4)
    wire(top, METAL4, SIGNAL, [(px, clk_y), (width - PIN, clk_y)])
    stack(top, width - PIN, clk_y - PIN / 2, width, clk_y + PIN / 2, METAL4, TOPMETAL1)
    devices.label(top, "clk", TOPMETAL1, (width - 1.0, clk_y))

    # ready straight east
    _, (px, py), _ = seq_pins["ready"]
    wire(top, METAL3, SIGNAL, [(px, py), (width - PIN, py)])
    stack(top, width - PIN, py - PIN / 2, width, py + PIN / 2, METAL3, TOPMETAL1)
    devices.label(top, "ready", TOPMETAL1, (width - 1.0, py))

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
    print("  ".join(f"{net} {lengths[net]:.1f}" for net in ("vgbuf", "vgfol", "vgmix", "bias_en", "buf_en", "mix_en"))
          + " um")


if __name__ == "__main__":
    main()

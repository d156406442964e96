"""Macro top: the core with a buffer in each site, the bias, the routed sequencer, their wiring and the pins."""

import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core  # noqa: E402
import devices  # noqa: E402
from core import METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, VIA3, VIA4, box, stack  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
METAL2 = devices.METAL2
VIA2 = devices.VIA2

# Supply straps, from "SG13G2 Process Specification" Rev. 1.2, section 2.15 (Maximum Current
# Densities, 11 years at 105 C): TopMetal1 15 mA/um, TopMetal2 16 mA/um, TopVia1 1.4 mA and
# TopVia2 10 mA a cut, Metal2 to Metal5 2 mA/um. 45 mA needs 3.0 um of TopMetal1 and 2.8 um of
# TopMetal2, so the straps are drawn at twice that.
STRAP = 6.0
# the bias and sequencer feeds carry under 3 mA
FEED = 1.6
SIGNAL = 0.5
PIN = 3.0

# West channel, from the edge in: pin pads, the output verticals, the bias's vdd feed, the gate
# lines, then the core's vss riser carried down past the bias.
PAD_X = (0.0, 2.0)
OUTP_X = 5.0
OUTN_X = 10.0
VDD_X = 15.0
GATE_X = {"vgmix": 18.0, "vgfol": 19.5, "vgbuf": 21.0}
CHANNEL = 26.0
BIAS_X = CHANNEL + 5.6

# Bottom channel tracks under the bias, from the edge up. The outn foot runs along the edge on
# TopMetal2 under all of them.
TRACKS = {"iref": 5.0, "vdd": 6.8, "vss": 8.8, "vddd": 10.8, "bias_en": 12.4, "buf_en": 13.6,
          "mix_en": 14.8, "pd": 16.0}
BIAS_Y = 18.6
TURN = {"vgmix": 1.0, "vgfol": 2.2, "vgbuf": 3.4}  # gate-line turns over the bias
CORE_GAP = 5.0
TOP_MARGIN = 8.0
EAST_MARGIN = 6.0
# The gate bus for the buffers' tails rides TopMetal2 across the sites, clear of every buffer's
# own metal, and drops to Metal4 in each gap between sites.
BUS_RISE = 25.0

# LO pins as ground, signal, signal, ground at the north edge, at a 6 um pitch
LO_PINS = {"vss_lo0": 6.0, "lon": 12.0, "lop": 18.0, "vss_lo1": 24.0}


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


def draw_macro(library, build):
    gds = build / "gds"
    core_cell = load(library, gds / "core.gds", "core")
    buffer = load(library, gds / "lobuf.gds", "lobuf")
    bias = load(library, gds / "bias.gds", "bias")
    sequencer = load(library, build / "flow/results/ihp-sg13g2/ibamix3_seq/base/6_final.gds", "ibamix3_seq")
    top = gdstk.Cell("ibamix3")
    library.add(top)

    # bias
    # Mirrored, so that its gate-line pins face the west channel and the core's feeds.
    (bx0, by0), (bx1, by1) = bias.bounding_box()
    bias_ref = gdstk.Reference(bias, (BIAS_X + bx1, BIAS_Y - by0), rotation=3.141592653589793, x_reflection=True)
    top.add(bias_ref)
    bias_pins = pins(bias, bias_ref)
    bias_top = BIAS_Y + (by1 - by0)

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

    # sequencer in the east corner under the core, its enables short to the bias's pins
    (_, _), (seq_w, seq_h) = sequencer.bounding_box()
    seq_x, seq_y = width - EAST_MARGIN - seq_w, BIAS_Y + 2.0
    seq_ref = gdstk.Reference(sequencer, (seq_x, seq_y))
    top.add(seq_ref)
    seq_pins = pins(sequencer, seq_ref)
    # The grid's stripes are read back in the sequencer's own frame.
    stripes = {net: seq_pins[net][2] for net in ("VSS", "VDD")}
    seq_vss, seq_vdd = (((x0 - seq_x, y0 - seq_y), (x1 - seq_x, y1 - seq_y)) for x0, y0, x1, y1 in stripes.values())

    # gate lines: up from the bias, west to their verticals, up to the core
    for net, x in GATE_X.items():
        _, (px, py), _ = bias_pins[net]
        turn = bias_top + TURN[net]
        wire(top, METAL5, SIGNAL, [(px, py), (px, turn)])
        via(top, px, turn, METAL4, METAL5)
        wire(top, METAL4, SIGNAL, [(px, turn), (x, turn)])
        via(top, x, turn, METAL3, METAL4)
    site_y = sites[0][1]
    tail_y = buffers[0]["vgtail"][1][1]
    fol_y = buffers[0]["vgfol"][1][1]
    ends = {"vgmix": core_pins["vgmix"][1][1], "vgfol": fol_y, "vgbuf": site_y + BUS_RISE}
    for net, x in GATE_X.items():
        wire(top, METAL3, SIGNAL, [(x, bias_top + TURN[net]), (x, ends[net])])
    via(top, GATE_X["vgmix"], ends["vgmix"], METAL3, METAL5)
    wire(top, METAL5, SIGNAL, [(GATE_X["vgmix"], ends["vgmix"]), (core_x + 0.5, ends["vgmix"])])
    via(top, GATE_X["vgfol"], fol_y, METAL3, METAL4)
    via(top, GATE_X["vgbuf"], tail_y, METAL3, METAL4)

    # The first buffer is fed from the west on Metal4. Its vgfol strip runs the cell's width, so
    # each gap joins it to the next buffer's.
    first = sites[0][0]
    wire(top, METAL4, SIGNAL, [(GATE_X["vgfol"], fol_y), (first + 0.1, fol_y)])
    wire(top, METAL4, SIGNAL, [(GATE_X["vgbuf"], tail_y), (first + 0.1, tail_y)])
    for (_, _, left, _), (right, _, _, _) in zip(sites, sites[1:]):
        wire(top, METAL4, SIGNAL, [(left - 0.1, fol_y), (right + 0.1, fol_y)])

    # tail bus over the sites, one drop a gap
    bus_y = ends["vgbuf"]
    via(top, GATE_X["vgbuf"], bus_y, METAL3, TOPMETAL2, 2.0)
    box(top, TOPMETAL2, GATE_X["vgbuf"] - 1.0, bus_y - 1.0, sites[-1][0] - 1.0, bus_y + 1.0)
    for (_, _, left, _), (right, _, _, _) in zip(sites, sites[1:]):
        x = (left + right) / 2
        via(top, x, bus_y, METAL5, TOPMETAL2, 2.0)
        wire(top, METAL5, SIGNAL, [(x, bus_y), (x, tail_y)])
        via(top, x, tail_y, METAL4, METAL5)
        wire(top, METAL4, SIGNAL, [(x, tail_y), (right + 0.1, tail_y)])

    # outputs: west, then down to the south edge
    # outp leaves the core 53 um higher, so outn runs that much further along the edge.
    outp_y, outn_y = core_pins["outp"][1][1], core_pins["outn"][1][1]
    foot = (outp_y - outn_y) + (OUTN_X - OUTP_X)
    wire(top, TOPMETAL2, 2.0, [(core_x + 0.5, outp_y), (OUTP_X, outp_y), (OUTP_X, 1.0)])
    wire(top, TOPMETAL2, 2.0, [(core_x + 0.5, outn_y), (OUTN_X, outn_y), (OUTN_X, 1.0), (OUTN_X + foot, 1.0)])
    edge_pin(top, "outp", TOPMETAL2, OUTP_X - 1.0, 0, OUTP_X + 1.0, 2.0)
    edge_pin(top, "outn", TOPMETAL2, OUTN_X + foot - 1.0, 0, OUTN_X + foot + 1.0, 2.0)

    # baseband straight out to the west edge
    for net in ("bbp", "bbn"):
        y = core_pins[net][1][1]
        wire(top, METAL5, SIGNAL, [(core_x + 0.5, y), (PAD_X[1], y)])
        stack(top, PAD_X[0], y - PIN / 2, PAD_X[1], y + PIN / 2, METAL5, TOPMETAL1)
        devices.label(top, net, TOPMETAL1, (1.0, y))

    # LO: west out of the core, up to the north edge
    lo_top = height - PIN
    for net in ("lop", "lon"):
        y, x = core_pins[net][1][1], LO_PINS[net]
        wire(top, METAL5, 0.8, [(core_x + 0.5, y), (x, y), (x, lo_top)])
        stack(top, x - PIN / 2, lo_top, x + PIN / 2, height, METAL5, TOPMETAL2)
        devices.label(top, net, TOPMETAL2, (x, height - 1.0))

    # vss: the core's west riser on to the ground pins beside the LO, and down past the bias
    riser = (core_x + 0.5, core_x + 3.5)
    ground_y = height - 9.0
    box(top, TOPMETAL1, riser[0], core_y + 1.0, riser[1], ground_y + 1.5)
    box(top, TOPMETAL1, LO_PINS["vss_lo0"] - 1.5, ground_y - 1.5, riser[1], ground_y + 1.5)
    for name in ("vss_lo0", "vss_lo1"):
        x = LO_PINS[name]
        box(top, TOPMETAL1, x - PIN / 2, ground_y, x + PIN / 2, height)
        stack(top, x - PIN / 2, lo_top, x + PIN / 2, height, TOPMETAL1, TOPMETAL2)
        devices.label(top, "vss", TOPMETAL2, (x, height - 1.0))
    box(top, TOPMETAL1, riser[0], TRACKS["vss"] - FEED / 2, riser[1], core_y + 2.0)

    # vss pin on the east edge, on the core's TopMetal1 rail under the sites
    rail = core_y + plan["vss_rail"][1]
    edge_pin(top, "vss", TOPMETAL1, core_x + core.WIDTH - 3.5, rail - STRAP, width, rail)

    # vdd: the core's rail over the sites out to the east edge, and to the west for the bias's feed
    rail = core_y + plan["vdd_rail"][0]
    edge_pin(top, "vdd", TOPMETAL2, core_x + core.WIDTH - 3.0, rail, width, rail + STRAP)
    box(top, TOPMETAL2, VDD_X - 1.0, rail, core_x + 1.0, rail + 3.0)
    via(top, VDD_X, rail + 1.5, TOPMETAL1, TOPMETAL2, 2.0)
    box(top, TOPMETAL1, VDD_X - 1.0, TRACKS["vdd"] - FEED / 2, VDD_X + 1.0, rail + 2.5)

    # bottom channel: the bias's pins down to their tracks
    for net in ("iref", "vdd", "vss", "vddd", "bias_en", "buf_en", "mix_en"):
        _, (x, y), _ = bias_pins[net]
        track = TRACKS[net]
        wire(top, METAL5, SIGNAL, [(x, y), (x, track)])
        via(top, x, track, METAL4, METAL5, FEED if net in ("vdd", "vss", "vddd") else None)
    wire(top, METAL4, SIGNAL, [(PAD_X[1], TRACKS["iref"]), (bias_pins["iref"][1][0], TRACKS["iref"])])
    stack(top, PAD_X[0], TRACKS["iref"] - PIN / 2, PAD_X[1], TRACKS["iref"] + PIN / 2, METAL4, TOPMETAL1)
    devices.label(top, "iref", TOPMETAL1, (1.0, TRACKS["iref"]))
    wire(top, METAL4, FEED, [(VDD_X, TRACKS["vdd"]), (bias_pins["vdd"][1][0], TRACKS["vdd"])])
    stack(top, VDD_X - 1.0, TRACKS["vdd"] - FEED / 2, VDD_X + 1.0, TRACKS["vdd"] + FEED / 2, METAL4, TOPMETAL1)

    # sequencer supplies: its grid's stripes carried down to the vss and vddd tracks
    for stripe, net in ((seq_vss, "vss"), (seq_vdd, "vddd")):
        (x0, y0), (x1, _) = stripe
        x0, x1, y0 = x0 + seq_x, x1 + seq_x, y0 + seq_y
        box(top, TOPMETAL1, x0, TRACKS[net] - FEED / 2, x1, y0 + 1.0)
        stack(top, x0, TRACKS[net] - FEED / 2, x1, TRACKS[net] + FEED / 2, METAL4, TOPMETAL1)
    wire(top, METAL4, FEED, [(riser[0], TRACKS["vss"]), (seq_vss[1][0] + seq_x, TRACKS["vss"])])
    stack(top, riser[0], TRACKS["vss"] - FEED / 2, riser[1], TRACKS["vss"] + FEED / 2, METAL4, TOPMETAL1)
    wire(top, METAL4, FEED, [(bias_pins["vddd"][1][0], TRACKS["vddd"]), (width - PIN, TRACKS["vddd"])])
    stack(top, width - PIN, TRACKS["vddd"] - PIN / 2, width, TRACKS["vddd"] + PIN / 2, METAL4, TOPMETAL1)
    devices.label(top, "vddd", TOPMETAL1, (width - 1.0, TRACKS["vddd"]))

    # enables and pd: Metal3 stubs off the sequencer's sides, Metal3 down, Metal4 along
    left, right = seq_x, seq_x + seq_w
    stubs = {"pd": left - 1.0, "bias_en": left - 2.5, "buf_en": right + 1.0, "mix_en": right + 2.5}
    for net, x in stubs.items():
        _, (px, py), _ = seq_pins[net]
        track = TRACKS[net]
        wire(top, METAL3, SIGNAL, [(px, py), (x, py), (x, track)])
        via(top, x, track, METAL3, METAL4)
        if net != "pd":
            wire(top, METAL4, SIGNAL, [(x, track), (bias_pins[net][1][0], track)])
    wire(top, METAL4, SIGNAL, [(stubs["pd"], TRACKS["pd"]), (width - PIN, TRACKS["pd"])])
    stack(top, width - PIN, TRACKS["pd"] - PIN / 2 + 0.4, width, TRACKS["pd"] + PIN / 2 + 0.4, METAL4, TOPMETAL1)
    devices.label(top, "pd", TOPMETAL1, (width - 1.0, TRACKS["pd"] + 0.4))

    # ready straight east, clk up over the sequencer and east
    _, (px, py), _ = seq_pins["ready"]
    wire(top, METAL3, SIGNAL, [(px, py), (width - PIN, py)])
    stack(top, width - PIN, py - PIN / 2, width, py + PIN / 2, METAL3, TOPMETAL1)
    devices.label(top, "ready", TOPMETAL1, (width - 1.0, py))
    _, (px, py), _ = seq_pins["clk"]
    clk_y = seq_y + seq_h + 2.0
    wire(top, METAL2, SIGNAL, [(px, py), (px, clk_y)])
    via(top, px, clk_y, METAL2, METAL4)
    wire(top, METAL4, SIGNAL, [(px, clk_y), (width - PIN, clk_y)])
    stack(top, width - PIN, clk_y - PIN / 2, width, clk_y + PIN / 2, METAL4, TOPMETAL1)
    devices.label(top, "clk", TOPMETAL1, (width - 1.0, clk_y))

    # outline on the kit's prBoundary layer, for the abstract
    box(top, (189, 4), 0, 0, width, height)
    return top, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--output", default=str(ROOT / "build/gds/ibamix3.gds"))
    args = parser.parse_args(argv)
    library = gdstk.Library("ibamix3")
    _, width, height = draw_macro(library, pathlib.Path(args.build))
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"ibamix3: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()

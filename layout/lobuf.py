"""LO buffer cell for the core's 45 um x 40 um sites: followers, limiting pair, loads and tail."""

import argparse
import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core  # noqa: E402
import devices  # noqa: E402
from devices import (  # noqa: E402
    CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, VIA1, VIA2, VIA3,
)

THICK_OXIDE = (44, 0)
TOPMETAL2 = core.TOPMETAL2

WIDTH = core.SITE_WIDTH
HEIGHT = core.SITE_HEIGHT
AXIS = WIDTH / 2
FINGER = 0.83

# pins, from the core's site: ph routes land 12.9 um either side of the axis,
# the quad's lo lines leave 0.3 to 0.9 um either side of it
INPUT_X = 9.6
OUTP_X = (AXIS - 0.9, AXIS - 0.3)
OUTN_X = (AXIS + 0.3, AXIS + 0.9)

# rows, from the bottom
EDGE = 0.3
TAIL_Y = 3.0
TAIL_W = 10.0
VGTAIL_Y = (13.13, 13.73)
VGFOL_Y = (14.4, 15.0)
SINK_Y = 15.4
SINK_W = 11.0
PAIR_Y = 19.4
LOAD_Y = 25.0
LOAD_L = 2.68
FOLLOWER_Y = 30.8
COMMON_Y = 29.5
VDD_Y = (37.0, HEIGHT)
VSS_TOP = 2.2

# left half; the right half is its mirror image about the axis
TAP = 0.78
SINK_X = 1.9  # dummy, then the three sink fingers, then a dummy
FOLLOWER_X = 4.65
PAIR_X = (AXIS - 10.05, AXIS - 3.35)  # two units of the Nx=2 device at the npn pitch
LOAD_X = AXIS - 9.0
SPLIT_X = 8.0  # fp line from the follower down to the pair's bases
TAIL_LINE_X = sum(PAIR_X) / 2
TAIL_X = round(AXIS - (32 * FINGER + 0.3) / 2, 3)
DUMMY = 1.13
GAP = 0.64


box = devices.box


def cuts(cell, via, x0, y0, x1, y1):
    devices.cut_array(cell, via, x0, y0, x1, y1, 0.19, 0.22, 0.05)


stack = core.stack


def gate_bar(cell, x0, edge, fingers, below=False):
    """Poly bar over the finger ends beyond the active edge, one contact a finger, Metal1 on top."""
    sign = -1 if below else 1
    left, right = x0 + 0.34, x0 + 0.34 + FINGER * (fingers - 1) + 0.45
    box(cell, GATPOLY, left, edge + sign * 0.1, right, edge + sign * 0.52)
    for finger in range(fingers):
        x = x0 + 0.565 + FINGER * finger
        box(cell, CONT, x - 0.08, edge + sign * 0.29, x + 0.08, edge + sign * 0.45)
    box(cell, METAL1, left, edge + sign * 0.24, right, edge + sign * 0.62)
    return (left + right) / 2, edge + sign * 0.43


def dummy(cell, library, x, y, width, below=False):
    """One finger with gate, source and drain shorted together."""
    cell.add(gdstk.Reference(devices.pcell(library, "nmosHV", w=f"{width}u", l="0.45u", ng=1), (x, y)))
    edge = y if below else y + width
    gate_bar(cell, x, edge, 1, below)
    sign = -1 if below else 1
    box(cell, METAL1, x + 0.07, edge + sign * 0.24, x + 1.06, edge + sign * 0.62)
    for strip in (0.07, 0.9):
        box(cell, METAL1, x + strip, edge, x + strip + 0.16, edge + sign * 0.3)


def strip_x(x0, strip):
    return x0 + 0.15 + FINGER * strip


def draw_half(library):
    half = gdstk.Cell("lobuf_half")
    library.add(half)
    npn = devices.npn13g2(library)

    # substrate tap column at the outer edge, the sink's vss return
    column_bottom, column_top = 1.9 + 0.6, SINK_Y + SINK_W + 0.62
    half.add(gdstk.Reference(devices.pcell(library, "ptap1", w="0.78u", l=f"{column_top - column_bottom:.3f}u"),
                             (EDGE, column_bottom)))
    box(half, METAL1, EDGE, EDGE, EDGE + TAP, column_top)
    stack(half, EDGE, 2.2, EDGE + TAP, column_top, METAL1, METAL2)
    box(half, METAL2, EDGE, 1.0, EDGE + TAP, 2.2)

    # follower sink XM1 with a shorted dummy at each end, gates facing the gate lines below
    # The middle source strip carries two fingers (0.73 mA at 1.1 mA), twice the rating of
    # 0.16 um Metal1, so the sources are strapped on 0.5 um Metal2 with a via every 0.41 um
    # and meet on a 1 um Metal2 bar out to the tap column. The drains leave on Metal3.
    device_x = SINK_X + DUMMY + GAP
    right_dummy = device_x + 3 * FINGER + 0.3 + GAP
    half.add(gdstk.Reference(devices.pcell(library, "nmosHV", w="33u", l="0.45u", ng=3), (device_x, SINK_Y)))
    gate_x, gate_y = gate_bar(half, device_x, SINK_Y, 3, below=True)
    stack(half, gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2, METAL1, METAL4)
    top = SINK_Y + SINK_W
    bar = (top + 0.24, top + 0.62)
    strap = (top + 0.24, top + 1.24)
    strap_right = strip_x(device_x, 2) + 0.25
    box(half, METAL1, EDGE, bar[0], right_dummy + 1.13, bar[1])
    box(half, METAL2, EDGE, strap[0], strap_right, strap[1])
    cuts(half, VIA1, EDGE + 1.0, bar[0], strap_right, bar[1])
    drain_y = (SINK_Y + 4.75, SINK_Y + 6.25)
    for strip in range(4):
        x = strip_x(device_x, strip)
        if strip % 2 == 0:
            box(half, METAL1, x - 0.08, top, x + 0.08, bar[0])
            box(half, METAL1, x - 0.145, SINK_Y + 0.1, x + 0.145, top)
            box(half, METAL2, x - 0.25, SINK_Y + 0.1, x + 0.25, strap[1])
            cuts(half, VIA1, x - 0.145, SINK_Y + 0.1, x + 0.145, top)
        else:
            stack(half, x - 0.145, drain_y[0], x + 0.145, drain_y[1], METAL1, METAL3)
    for x in (SINK_X, right_dummy):
        dummy(half, library, x, SINK_Y, SINK_W, below=True)
        for strip in (0.07, 0.9):
            box(half, METAL1, x + strip, top, x + strip + 0.16, bar[0])
    box(half, THICK_OXIDE, SINK_X - 0.27, SINK_Y - 0.52, right_dummy + DUMMY + 0.27, top + 0.52)
    box(half, METAL3, strip_x(device_x, 1) - 0.145, drain_y[0] + 0.35, SPLIT_X + 0.4, drain_y[1] - 0.35)

    # follower XQ1 under its input pin; collector straight up to the vdd rail
    half.add(gdstk.Reference(npn, (FOLLOWER_X, FOLLOWER_Y)))
    box(half, METAL1, FOLLOWER_X - 0.925, FOLLOWER_Y + 1.01, FOLLOWER_X + 0.925, 36.0)
    stack(half, FOLLOWER_X - 0.95, 35.2, FOLLOWER_X + 0.95, VDD_Y[0] + 0.5, METAL1, TOPMETAL2)

    # base pad, then inp down on Metal5 from the pin
    base = (FOLLOWER_Y - 1.75, FOLLOWER_Y - 1.02)
    box(half, METAL1, FOLLOWER_X - 0.5, base[0], FOLLOWER_X + 0.5, base[1])
    stack(half, FOLLOWER_X - 0.3, base[0], FOLLOWER_X + 0.3, base[0] + 0.5, METAL1, METAL5)
    box(half, METAL5, FOLLOWER_X - 0.3, base[0], INPUT_X + 0.2, base[0] + 0.5)
    box(half, METAL5, INPUT_X - 0.2, base[0], INPUT_X + 0.2, HEIGHT)

    # emitter out sideways to the fp line, which runs down past the sink's drains to the pair
    box(half, METAL2, FOLLOWER_X, FOLLOWER_Y - 0.4, SPLIT_X + 0.4, FOLLOWER_Y + 0.4)
    base_line = (PAIR_Y - 1.75, PAIR_Y - 1.25)
    box(half, METAL3, SPLIT_X - 0.4, base_line[0], SPLIT_X + 0.4, FOLLOWER_Y + 0.4)
    for y0, y1 in ((FOLLOWER_Y - 0.4, FOLLOWER_Y + 0.4), base_line):
        cuts(half, VIA2, SPLIT_X - 0.4, y0, SPLIT_X + 0.4, y1)

    # pair XQ3, two units abutting on their substrate rings
    box(half, METAL2, SPLIT_X - 0.4, base_line[0], PAIR_X[1] + 0.5, base_line[1])
    for x in PAIR_X:
        half.add(gdstk.Reference(npn, (x, PAIR_Y)))
        box(half, METAL1, x - 0.5, base_line[0], x + 0.5, PAIR_Y - 1.02)
        stack(half, x - 0.3, base_line[0], x + 0.3, base_line[1], METAL1, METAL2)
        box(half, METAL1, x - 0.925, PAIR_Y + 1.01, x + 0.925, PAIR_Y + 2.6)
        stack(half, x - 0.925, PAIR_Y + 1.01, x + 0.925, PAIR_Y + 2.6, METAL1, METAL2)

    # emitters joined on Metal2, and the tail line down between the units
    # Sized for the whole 4.4 mA tail, which one half carries at each LO peak.
    box(half, METAL2, PAIR_X[0], PAIR_Y - 0.7, PAIR_X[1], PAIR_Y + 0.7)
    box(half, METAL3, TAIL_LINE_X - 1.2, TAIL_Y + 4.4, TAIL_LINE_X + 1.2, PAIR_Y + 0.7)
    cuts(half, VIA2, TAIL_LINE_X - 1.2, PAIR_Y - 0.7, TAIL_LINE_X + 1.2, PAIR_Y + 0.7)

    # Metal3 over the tail's drain bar up to the lo lines, so that the bar does not carry
    # three quarters of the tail alone
    box(half, METAL3, TAIL_X, TAIL_Y + 4.4, AXIS - 1.2, TAIL_Y + 5.6)
    cuts(half, VIA2, TAIL_X, TAIL_Y + 4.4, AXIS - 1.2, TAIL_Y + 5.6)

    # load XR2 over its collectors, 2 mA on a Metal2 plate
    load = devices.pcell(library, "rppd", w="8u", l=f"{LOAD_L}u", b=0)
    half.add(gdstk.Reference(load, (LOAD_X, LOAD_Y)))
    low_head = (LOAD_Y - 0.43, LOAD_Y - 0.13)
    high_head = (LOAD_Y + LOAD_L + 0.13, LOAD_Y + LOAD_L + 0.43)
    cuts(half, VIA1, LOAD_X + 0.02, low_head[0], LOAD_X + 7.98, low_head[1])
    cuts(half, VIA1, LOAD_X + 0.02, high_head[0], LOAD_X + 7.98, high_head[1])
    box(half, METAL2, PAIR_X[0] - 0.925, PAIR_Y + 1.8, PAIR_X[1] + 0.925, low_head[1])
    box(half, METAL2, LOAD_X, low_head[0], LOAD_X + 8.0, low_head[1])

    # cm plate from the load head to the common resistor, met by the mirror copy on the axis
    box(half, METAL2, LOAD_X, high_head[0], AXIS, COMMON_Y - 0.13)
    return half


def draw_lobuf(library):
    cell = gdstk.Cell("lobuf")
    library.add(cell)

    # halves, mirrored about the axis: followers, sinks, pair units, loads
    half = draw_half(library)
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(gdstk.Reference(half, (WIDTH, 0), rotation=math.pi, x_reflection=True))

    # substrate row and the vss strip over it; the stacks leave the lo lines free
    cell.add(gdstk.Reference(devices.pcell(library, "ptap1", w=f"{WIDTH - 2 * EDGE:.3f}u", l="0.78u"), (EDGE, EDGE)))
    box(cell, METAL1, EDGE, EDGE, WIDTH - EDGE, 1.9)
    stack(cell, EDGE, EDGE, OUTP_X[0] - 0.7, 1.9, METAL1, TOPMETAL1)
    stack(cell, OUTN_X[1] + 0.7, EDGE, WIDTH - EDGE, 1.9, METAL1, TOPMETAL1)
    box(cell, TOPMETAL1, 0, 0, WIDTH, VSS_TOP)

    # tail XM3, 32 fingers with a shorted dummy at each end
    tail_x = TAIL_X
    cell.add(gdstk.Reference(devices.pcell(library, "nmosHV", w="320u", l="0.45u", ng=32), (tail_x, TAIL_Y)))
    edge = TAIL_Y + TAIL_W
    gate_bar(cell, tail_x, edge, 32)
    for x in (AXIS - 3.0, AXIS + 3.0):
        stack(cell, x - 0.2, edge + 0.23, x + 0.2, edge + 0.63, METAL1, METAL4)
    for strip in range(33):
        x = strip_x(tail_x, strip)
        if strip % 2 == 0:
            box(cell, METAL1, x - 0.08, 1.9, x + 0.08, TAIL_Y + 0.1)
        else:
            stack(cell, x - 0.145, TAIL_Y + 4.65, x + 0.145, TAIL_Y + 5.35, METAL1, METAL2)
    box(cell, METAL2, tail_x, TAIL_Y + 4.4, tail_x + 32 * FINGER + 0.3, TAIL_Y + 5.6)
    dummies = (tail_x - GAP - DUMMY, tail_x + 32 * FINGER + 0.3 + GAP)
    for x in dummies:
        dummy(cell, library, x, TAIL_Y, TAIL_W)
        for strip in (0.07, 0.9):
            box(cell, METAL1, x + strip, 1.9, x + strip + 0.16, TAIL_Y + 0.1)
    box(cell, THICK_OXIDE, dummies[0] - 0.27, TAIL_Y - 0.52, dummies[1] + DUMMY + 0.27, edge + 0.52)

    # gate lines across the cell, so that the top chains the sites
    box(cell, METAL4, 0, VGTAIL_Y[0], WIDTH, VGTAIL_Y[1])
    box(cell, METAL4, 0, VGFOL_Y[0], WIDTH, VGFOL_Y[1])

    # common resistor XR3 from the vdd rail to the loads' heads
    common = devices.pcell(library, "rppd", w="16u", l="2u", b=0)
    cell.add(gdstk.Reference(common, (AXIS - 8.0, COMMON_Y)))
    cuts(cell, VIA1, AXIS - 7.98, COMMON_Y - 0.43, AXIS + 7.98, COMMON_Y - 0.13)
    cuts(cell, VIA1, AXIS - 7.98, COMMON_Y + 2.13, AXIS + 7.98, COMMON_Y + 2.43)
    box(cell, METAL2, AXIS - 8.0, COMMON_Y - 0.43, AXIS + 8.0, COMMON_Y - 0.13)
    box(cell, METAL2, AXIS - 8.0, COMMON_Y + 2.13, AXIS + 8.0, 33.6)
    stack(cell, AXIS - 7.5, 32.4, AXIS + 7.5, VDD_Y[0] + 0.5, METAL2, TOPMETAL2)
    box(cell, TOPMETAL2, 0, VDD_Y[0], WIDTH, VDD_Y[1])

    # lo lines down the axis to the quad; one Metal4 hop crosses them over
    left_plate, right_plate = (AXIS - 3.5, AXIS - 2.5), (AXIS + 2.5, AXIS + 3.5)
    low, high = (PAIR_Y + 1.8, PAIR_Y + 2.6), (PAIR_Y + 4.6, PAIR_Y + 5.4)
    stack(cell, left_plate[0], low[0], left_plate[1], low[1], METAL2, METAL4)
    box(cell, METAL4, left_plate[0], low[0], OUTN_X[1], low[1])
    box(cell, METAL3, OUTN_X[0], 0, OUTN_X[1], low[1])
    cuts(cell, VIA3, OUTN_X[0], low[0], OUTN_X[1], low[1])
    stack(cell, right_plate[0], high[0], right_plate[1], high[1], METAL2, METAL4)
    box(cell, METAL4, OUTP_X[0], high[0], right_plate[1], high[1])
    box(cell, METAL3, OUTP_X[0], 0, OUTP_X[1], high[1])
    cuts(cell, VIA3, OUTP_X[0], high[0], OUTP_X[1], high[1])

    # ports
    labels = {
        "inp": (METAL5, (INPUT_X, HEIGHT - 0.1)),
        "inn": (METAL5, (WIDTH - INPUT_X, HEIGHT - 0.1)),
        "outp": (METAL3, (sum(OUTP_X) / 2, 0.1)),
        "outn": (METAL3, (sum(OUTN_X) / 2, 0.1)),
        "vdd": (TOPMETAL2, (1.0, sum(VDD_Y) / 2)),
        "vss": (TOPMETAL1, (1.0, VSS_TOP / 2)),
        "vgtail": (METAL4, (0.1, sum(VGTAIL_Y) / 2)),
        "vgfol": (METAL4, (0.1, sum(VGFOL_Y) / 2)),
    }
    for name, (layer, point) in labels.items():
        devices.label(cell, name, layer, point)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(pathlib.Path(__file__).resolve().parents[1] / "build/gds/lobuf.gds"))
    args = parser.parse_args(argv)
    library = gdstk.Library("lobuf")
    draw_lobuf(library)
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))


if __name__ == "__main__":
    main()

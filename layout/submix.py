"""Sub-mixer cell: an npn13G2 quad over a cross-coupled NMOS Gm pair, its rppd degeneration and the tail."""

import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import (  # noqa: E402
    CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
)

THICK_OXIDE = (44, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# size, space, enclosure
CUTS = {CONT: (0.16, 0.18, 0.07), TOPVIA1: (0.42, 0.42, 0.1)}
CUTS.update({via: (0.19, 0.22, 0.05) for via in VIAS[:4]})

# x plan
EDGE = 0.3  # half the space to a neighbour at the cell's pitch
TAP = 0.78
TAP_GAP = 0.7
DUMMY = 1.13
UNIT = 8.6  # ten fingers at 0.83 um
GAP = 0.64  # thick oxide of neighbouring units meets in the middle
FINGER = 0.83
UNIT_X = [round(EDGE + TAP + TAP_GAP + DUMMY + GAP + k * (UNIT + GAP), 3) for k in range(4)]
WIDTH = round(UNIT_X[3] + UNIT + GAP + DUMMY + TAP_GAP + TAP + EDGE, 3)
CX = WIDTH / 2
NPN_PITCH = 6.7  # quad cells abut on their substrate rings, in x and in y

# y plan
RES_L = 0.75
TAIL_Y = 2.5
RES_Y = 17.0
LOW_Y = round(RES_Y + RES_L + 1.75, 3)
BAND_TAP_Y = TAIL_Y + 12.87  # clear of the tail's thick oxide and gate bar below, the resistors' pSD above
BAND_TAP_L = 0.6
UP_Y = LOW_Y + 12.0
MID_TAP_Y = UP_Y + 11.0
BOTTOM_Q = MID_TAP_Y + 5.08
TOP_Q = BOTTOM_Q + 6.66  # the lower row is mirrored
CY = (TOP_Q + BOTTOM_Q) / 2
HEIGHT = round(TOP_Q + 4.18, 3)

# strap slots inside a Gm unit, from the bottom: srcp, emitp, emitn, srcn
# Each 0.8 um Metal2 strap carries at most half a side's current, 0.75 mA.
SLOTS = [1.25, 3.75, 6.25, 8.75]
LOW_BAND = LOW_Y + 10.43
UP_BAND = UP_Y - 0.43

# Every strip runs the full width, so cells at a pitch of WIDTH join up. The output strips are sized
# for the sum of three cells (9 mA), and so is vss on Metal4 at 2 mA/um.
PINS = {
    "lop": (METAL3, (CX - 0.9, HEIGHT - 1.0, CX - 0.3, HEIGHT)),
    "lon": (METAL3, (CX + 0.3, HEIGHT - 1.0, CX + 0.9, HEIGHT)),
    "outp": (TOPMETAL1, (0, TOP_Q + 1.2, WIDTH, TOP_Q + 3.2)),
    "outn": (TOPMETAL1, (0, BOTTOM_Q - 3.2, WIDTH, BOTTOM_Q - 1.2)),
    "bbp": (METAL4, (0, LOW_BAND - 0.4, WIDTH, LOW_BAND + 0.4)),
    "bbn": (METAL4, (0, UP_BAND - 0.4, WIDTH, UP_BAND + 0.4)),
    "vgtail": (METAL4, (0, TAIL_Y + 12.03, WIDTH, TAIL_Y + 12.83)),
    "vss": (METAL4, (0, EDGE, WIDTH, 5.0)),
}


box = devices.box


def cuts(cell, layer, x0, y0, x1, y1):
    size, space, margin = CUTS[layer]
    devices.cut_array(cell, layer, x0, y0, x1, y1, size, space, margin)


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over one rectangle, with the via arrays between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        grow = 0.32 if METALS[level] == TOPMETAL1 else 0
        box(cell, METALS[level], x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    for level in range(low, high):
        cuts(cell, VIAS[level], x0, y0, x1, y1)


def pad(cell, x, y, bottom, top):
    stack(cell, x - 0.2, y - 0.2, x + 0.2, y + 0.2, bottom, top)


def gate_bar(cell, x0, edge, fingers):
    """Poly bar over the finger ends beyond the active edge, one contact a finger, Metal1 on top."""
    left, right = x0 + 0.34, x0 + 0.34 + FINGER * (fingers - 1) + 0.45
    box(cell, GATPOLY, left, edge + 0.1, right, edge + 0.52)
    for finger in range(fingers):
        x = x0 + 0.565 + FINGER * finger
        box(cell, CONT, x - 0.08, edge + 0.29, x + 0.08, edge + 0.45)
    box(cell, METAL1, left, edge + 0.24, right, edge + 0.62)


def gm_unit(library, name, source_slot, drain_slot):
    """Ten fingers of the Gm pair, with their gate bar and one via a strip at the slots of their straps."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(devices.pcell(library, "nmosHV", w="100u", l="0.45u", ng=10)))
    gate_bar(cell, 0, 10.0, 10)
    for strip in range(11):
        x = 0.15 + FINGER * strip
        y = SLOTS[source_slot if strip % 2 == 0 else drain_slot]
        box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        cuts(cell, VIA1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, THICK_OXIDE, -GAP / 2, -0.52, UNIT + GAP / 2, 10.52)
    library.add(cell)
    return cell


def gm_dummy(library):
    """One shorted finger at a row end, tied to the tap on its left."""
    cell = gdstk.Cell("submix_dummy")
    cell.add(gdstk.Reference(devices.pcell(library, "nmosHV", w="10u", l="0.45u", ng=1)))
    gate_bar(cell, 0, 10.0, 1)
    box(cell, METAL1, -TAP_GAP, 10.24, 0.79, 10.62)
    box(cell, METAL1, -TAP_GAP, -0.62, 1.06, -0.24)
    box(cell, METAL1, 0.07, -0.62, 0.23, 0)
    box(cell, METAL1, 0.9, -0.62, 1.06, 0)
    box(cell, THICK_OXIDE, -0.32, -0.52, DUMMY + GAP / 2, 10.52)
    library.add(cell)
    return cell


def draw_submix(library):
    top = gdstk.Cell("submix")
    library.add(top)

    # substrate taps: bottom row, both sides, a row below the resistors and a row between the Gm pair and the quad
    length = f"{WIDTH - 2 * EDGE:.3f}u"
    side = f"{MID_TAP_Y - 0.6 - (EDGE + TAP + 0.6):.3f}u"
    top.add(gdstk.Reference(devices.pcell(library, "ptap1", w=length, l="0.78u"), (EDGE, EDGE)))
    top.add(gdstk.Reference(devices.pcell(library, "ptap1", w=length, l="0.78u"), (EDGE, MID_TAP_Y)))
    for x in (EDGE, WIDTH - EDGE - TAP):
        top.add(gdstk.Reference(devices.pcell(library, "ptap1", w="0.78u", l=side), (x, EDGE + TAP + 0.6)))
        box(top, METAL1, x, EDGE, x + TAP, MID_TAP_Y + TAP)
    # A row between the tail's gate bar and the resistors, strapped to the side taps, keeps every part of the
    # Gm pair's active within 20 um of a substrate tie (LU.b); the middle of the lower Gm row is just over
    # 20 um from the bottom, middle and side taps.
    band_length = f"{WIDTH - 2 * (EDGE + TAP + TAP_GAP):.3f}u"
    top.add(gdstk.Reference(devices.pcell(library, "ptap1", w=band_length, l=f"{BAND_TAP_L}u"),
                            (EDGE + TAP + TAP_GAP, BAND_TAP_Y)))
    box(top, METAL1, EDGE, EDGE, WIDTH - EDGE, 1.9)
    box(top, METAL1, EDGE, BAND_TAP_Y, WIDTH - EDGE, BAND_TAP_Y + BAND_TAP_L)
    box(top, METAL1, EDGE, MID_TAP_Y, WIDTH - EDGE, MID_TAP_Y + TAP)
    stack(top, EDGE, EDGE, WIDTH - EDGE, 1.9, METAL1, METAL4)

    # tail XM3
    tail_x = CX - 8.45
    top.add(gdstk.Reference(devices.pcell(library, "nmosHV", w="240u", l="0.45u", ng=20), (tail_x, TAIL_Y)))
    gate_bar(top, tail_x, TAIL_Y + 12.0, 20)
    for strip in range(21):
        x = tail_x + 0.15 + FINGER * strip
        if strip % 2 == 0:
            box(top, METAL1, x - 0.08, 1.9, x + 0.08, TAIL_Y + 0.1)
        else:
            stack(top, x - 0.145, TAIL_Y + 5.65, x + 0.145, TAIL_Y + 6.35, METAL1, METAL2)
    box(top, METAL2, tail_x, TAIL_Y + 5.4, tail_x + 16.9, TAIL_Y + 6.6)
    for x in (CX - 6.0, CX + 6.0):
        pad(top, x, TAIL_Y + 12.43, METAL1, METAL4)

    # degeneration XR1, XR2 side by side
    resistor = devices.pcell(library, "rppd", w="8u", l=f"{RES_L}u", b=0)
    head = RES_Y + RES_L + 0.13
    for x in (CX - 8.5, CX + 0.5):
        top.add(gdstk.Reference(resistor, (x, RES_Y)))
        cuts(top, VIA1, x + 0.02, RES_Y - 0.43, x + 7.98, RES_Y - 0.13)
        cuts(top, VIA1, x + 0.02, head, x + 7.98, head + 0.3)
        box(top, METAL2, x, head, x + 8.0, head + 1.42)
        stack(top, x + 3.4, head + 0.42, x + 4.6, head + 1.42, METAL2, METAL3)
    box(top, METAL2, CX - 8.5, RES_Y - 1.1, CX + 8.5, RES_Y - 0.13)
    stack(top, CX - 0.8, RES_Y - 1.1, CX + 0.8, RES_Y - 0.13, METAL2, METAL3)
    stack(top, CX - 0.8, TAIL_Y + 5.4, CX + 0.8, TAIL_Y + 6.6, METAL2, METAL3)
    box(top, METAL3, CX - 0.8, TAIL_Y + 5.4, CX + 0.8, RES_Y - 0.13)

    # Gm pair, ABBA over BAAB with the straps in the same order in both rows, so that a half turn about the
    # block's centre swaps XM1 and XM2 together with every strap and gate line. The upper row is mirrored,
    # so both rows' gate bars face the channel, and the same two unit cells serve both rows.
    outer, inner = gm_unit(library, "submix_gm_outer", 0, 1), gm_unit(library, "submix_gm_inner", 3, 2)
    dummy = gm_dummy(library)
    low_stack = [-16.0, -3.0, 3.0, 16.0]
    up_stack = [-12.0, -1.5, 1.5, 12.0]
    for pattern, origin, mirror, band, stacks in (
        ("ABBA", LOW_Y, False, LOW_BAND, low_stack),
        ("BAAB", UP_Y + 10.0, True, UP_BAND, up_stack),
    ):
        for k, kind in enumerate(pattern):
            unit = outer if k in (0, 3) else inner
            top.add(gdstk.Reference(unit, (UNIT_X[k], origin), x_reflection=mirror))
            x = CX + stacks[k]
            target = LOW_BAND if kind == "A" else UP_BAND
            pad(top, x, band, METAL1, METAL2)
            box(top, METAL2, x - 0.2, min(band, target) - 0.2, x + 0.2, max(band, target) + 0.2)
            pad(top, x, target, METAL2, METAL4)
        left = UNIT_X[0] - GAP - DUMMY
        right = UNIT_X[3] + UNIT + GAP + DUMMY
        top.add(gdstk.Reference(dummy, (left, origin), x_reflection=mirror))
        top.add(gdstk.Reference(dummy, (right, origin), rotation=math.pi, x_reflection=not mirror))
        for slot in SLOTS:
            y = origin - slot if mirror else origin + slot
            box(top, METAL2, UNIT_X[0], y - 0.4, UNIT_X[3] + UNIT, y + 0.4)

    def straps(slot):
        return [LOW_Y + SLOTS[slot], UP_Y + SLOTS[slot]]

    # source lines down to the resistor heads
    line_top = UP_Y + SLOTS[3] + 0.4
    for x, slot in ((CX - 4.5, 0), (CX + 4.5, 3)):
        box(top, METAL3, x - 0.6, head + 0.42, x + 0.6, line_top)
        for y in straps(slot):
            cuts(top, VIA2, x - 0.6, y - 0.4, x + 0.6, y + 0.4)

    # quad: emitter pairs on the diagonals, bases of a column on one LO line, collectors of a row on one output
    npn = devices.npn13g2(library)
    line_bottom = LOW_Y + SLOTS[0] - 0.4
    for name, column, row in (("XQ1", -1, 1), ("XQ3", 1, 1), ("XQ4", -1, -1), ("XQ2", 1, -1)):
        xq = CX + column * NPN_PITCH / 2
        yq = TOP_Q if row > 0 else BOTTOM_Q
        top.add(gdstk.Reference(npn, (xq, yq), x_reflection=row < 0))

        # collector up to the output strip
        y0, y1 = sorted((yq + row * 1.01, yq + row * 2.6))
        box(top, METAL1, xq - 0.925, y0, xq + 0.925, y1)
        y0, y1 = sorted((yq + row * 1.8, yq + row * 2.6))
        stack(top, xq - 0.925, y0, xq + 0.925, y1, METAL1, TOPMETAL1)

        # emitter out sideways, then down to the drain straps
        x = CX + column * (7.5 if row > 0 else 9.0)
        slot = 1 if name in ("XQ1", "XQ2") else 2
        box(top, METAL2, min(x - 0.5, xq), yq - 0.5, max(x + 0.5, xq), yq + 0.5)
        cuts(top, VIA2, x - 0.5, yq - 0.5, x + 0.5, yq + 0.5)
        box(top, METAL3, x - 0.5, line_bottom, x + 0.5, yq + 0.5)
        for y in straps(slot):
            cuts(top, VIA2, x - 0.5, y - 0.4, x + 0.5, y + 0.4)

    for column in (-1, 1):
        xq = CX + column * NPN_PITCH / 2

        # bases of the column, joined between the rows
        box(top, METAL1, xq - 0.5, BOTTOM_Q + 1.02, xq + 0.5, TOP_Q - 1.02)
        x = CX + column * 0.6
        box(top, METAL1, min(xq, x), CY - 0.3, max(xq, x), CY + 0.3)
        stack(top, x - 0.3, CY - 0.3, x + 0.3, CY + 0.3, METAL1, METAL3)
        box(top, METAL3, x - 0.3, CY - 0.3, x + 0.3, HEIGHT)

        # contacts on the outer side of the substrate rings
        x = xq + column * 2.9
        cuts(top, CONT, x - 0.25, TOP_Q - 3.13, x + 0.25, TOP_Q + 3.58)
        cuts(top, CONT, x - 0.25, BOTTOM_Q - 3.58, x + 0.25, BOTTOM_Q + 3.13)
        box(top, METAL1, x - 0.2, MID_TAP_Y + 0.1, x + 0.2, TOP_Q + 3.58)

    # pins
    for name, (layer, (x0, y0, x1, y1)) in PINS.items():
        box(top, layer, x0, y0, x1, y1)
        devices.label(top, name, layer, ((x0 + x1) / 2 if name.startswith("lo") else 1.0, (y0 + y1) / 2))
    return top


if __name__ == "__main__":
    library = gdstk.Library("submix")
    draw_submix(library)
    output = pathlib.Path(__file__).resolve().parents[1] / "build/gds/submix.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))

"""Polyphase filter: six identical sections in a row, joined by a rotating bus."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import (  # noqa: E402
    METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
)

# Section m holds stage 2 (C2B, C2A, R2) at the bottom, a six-track bus in the
# middle and stage 1 (C1B, C1A, R1) above it. Inside each section the bus
# tracks step up by one and the top track (a_m) wraps to the bottom, so every
# section is the same drawing and every inner node runs the whole row once,
# the wrap from a5 to sections 0 and 1 included.
# A tighter pitch shortens the bus but couples neighbouring stage-1 plates
# more than it saves, so 8.6 um leaves 1.45 um between them.
PITCH = 8.6
LEFT = 5.0
WIDTH = LEFT + 6 * PITCH + 0.5

# stage 2, from the bottom edge up
# The 3.58 um gap holds C2B's tab with 1.64 um of TopMetal1 space to C2A.
C2B_Y = 1.0
C2A_Y = 9.6
R2_Y = 15.6

# bus, bottom track (position 5) up to the top track (position 0)
TRACK = 0.2
TRACK_PITCH = 2.0
TRACKS = [20.6 + (5 - position) * TRACK_PITCH for position in range(6)]
STEPS = [None] + [3.2 + 0.6 * (position - 1) for position in range(1, 6)]
WRAP = (2.5, 6.2)

# stage 1
C1B_Y = 32.6
C1A_Y = 39.55
R1_Y = 46.7

# input rails and the substrate strip
RAILS = {"lon": R1_Y + 5.6, "vdd": R1_Y + 7.6, "lop": R1_Y + 9.6}
RAIL = 1.0
LEAD_TOP = RAILS["lop"] + 0.63
VSS_Y = RAILS["lop"] + 2.5
HEIGHT = VSS_Y + 1.0

INPUTS = ["lop", "lop", "vdd", "lon", "lon", "vdd"]
OUTPUTS = ["ph0p", "ph120n", "ph240p", "ph0n", "ph120p", "ph240n"]

PINS = {
    "lop": (METAL5, (0.5, RAILS["lop"])),
    "lon": (METAL5, (0.5, RAILS["lon"])),
    "vdd": (METAL5, (0.5, RAILS["vdd"])),
    "vss": (METAL1, (0.5, VSS_Y)),
    **{name: (METAL5, (LEFT + PITCH * m + 1.7, 0.2)) for m, name in enumerate(OUTPUTS)},
}
SIZE = (WIDTH, HEIGHT)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


box = devices.box


def stack(cell, x0, x1, y, top):
    """A row of vias from Metal1 up to metal `top` across x0..x1, on 0.4 um pads."""
    count = max(1, int((x1 - x0 + 0.12) / 0.5))
    start = (x0 + x1) / 2 - 0.25 * (count - 1)
    for level in range(1, top):
        box(cell, METALS[level], x0, y - 0.2, x1, y + 0.2)
        for k in range(count):
            x = start + 0.5 * k
            box(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via4(cell, x, y):
    box(cell, VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL4, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def topvia(cell, x, y):
    box(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)


def tab(cell, x, y, down=False, metal4=True):
    """Top plate down to Metal5, and on to Metal4, just outside the bottom plate (TopVia1 at x, y)."""
    reach = -0.63 if down else 0.63
    box(cell, TOPMETAL1, x - 0.82, y + reach, x + 0.82, y - 3 * reach)
    topvia(cell, x, y)
    if metal4:
        box(cell, METAL5, x, y - 0.31, x + 0.9, y + 0.31)
        via4(cell, x + 0.6, y)


def section(cell, library, m):
    x = LEFT + PITCH * m
    big = devices.pcell(library, "cmim", w="5.95u", l="5.95u")
    small = devices.pcell(library, "cmim", w="5.02u", l="5.02u")
    resistor = devices.pcell(library, "rppd", w="4u", l="3.58u", b=0)

    # stage 2 on one bottom plate (out_m), the pin below it
    cell.add(gdstk.Reference(small, (x + 1.0, C2B_Y)))
    cell.add(gdstk.Reference(small, (x + 1.0, C2A_Y)))
    box(cell, METAL5, x + 0.4, C2B_Y - 0.6, x + 6.62, C2B_Y + 5.62)
    box(cell, METAL5, x + 0.4, C2A_Y - 0.6, x + 6.62, C2A_Y + 5.62)
    box(cell, METAL5, x + 0.4, C2B_Y, x + 3.5, C2A_Y)
    box(cell, METAL5, x + 1.2, 0, x + 2.2, C2B_Y)

    # R2, head to a_m on the bottom track after the wrap
    cell.add(gdstk.Reference(resistor, (x + 4.2, R2_Y)))
    box(cell, METAL5, x + 4.2, C2A_Y + 5.0, x + 6.8, R2_Y - 0.08)
    stack(cell, x + 4.22, x + 6.8, R2_Y - 0.28, 5)
    stack(cell, x + 4.22, x + 6.8, R2_Y + 3.86, 5)
    box(cell, METAL5, x + 6.3, R2_Y + 3.86, x + 6.8, TRACKS[5])

    # C2A top from a_(m-1) on the bottom track
    tab(cell, x + 1.81, C2A_Y + 5.02 + 1.2, metal4=False)
    box(cell, METAL5, x + 1.66, C2A_Y + 6.22, x + 1.96, TRACKS[5])

    # C2B top from a_(m-2) out of the gap, under the plate on Metal4 so that its
    # coupling lands on out_m
    tab(cell, x + 4.4, C2B_Y + 5.02 + 1.2)
    box(cell, METAL4, x + 4.85, C2B_Y + 6.07, x + 6.4, C2B_Y + 6.37)
    box(cell, METAL4, x + 6.1, C2B_Y + 6.07, x + 6.4, C2A_Y + 4.95)
    box(cell, METAL4, x + 6.1, C2A_Y + 4.65, x + 8.15, C2A_Y + 4.95)
    box(cell, METAL4, x + 7.85, C2A_Y + 4.65, x + 8.15, TRACKS[3])
    via4(cell, x + 8.0, TRACKS[3])

    # bus: tracks step up by one, the top track wraps to the bottom on Metal4
    half = TRACK / 2
    for position, y in enumerate(TRACKS):
        end = x + WRAP[0] + 0.15 if position == 0 else x + STEPS[position] + half
        box(cell, METAL5, x, y - half, end, y + half)
        if position > 0:
            step = x + STEPS[position]
            box(cell, METAL5, step - half, y - half, step + half, TRACKS[position - 1] + half)
            box(cell, METAL5, step - half, TRACKS[position - 1] - half, x + PITCH, TRACKS[position - 1] + half)
    box(cell, METAL5, x + WRAP[1] - 0.15, TRACKS[5] - half, x + PITCH, TRACKS[5] + half)
    via4(cell, x + WRAP[0], TRACKS[0])
    via4(cell, x + WRAP[1], TRACKS[5])
    box(cell, METAL4, x + WRAP[0] - 0.15, TRACKS[5] - 0.15, x + WRAP[0] + 0.15, TRACKS[0] + 0.15)
    box(cell, METAL4, x + WRAP[0] - 0.15, TRACKS[5] - 0.15, x + WRAP[1] + 0.15, TRACKS[5] + 0.15)

    # stage 1 on one bottom plate (a_m), strapped to the top track
    cell.add(gdstk.Reference(big, (x + 0.6, C1B_Y)))
    cell.add(gdstk.Reference(big, (x + 0.6, C1A_Y)))
    box(cell, METAL5, x, C1B_Y - 0.6, x + 7.15, C1A_Y + 6.55)
    box(cell, METAL5, x + 0.5, TRACKS[0], x + 1.5, C1B_Y - 0.6)

    # R1 from input m
    cell.add(gdstk.Reference(resistor, (x + 2.8, R1_Y)))
    box(cell, METAL5, x + 2.8, C1A_Y + 6.0, x + 6.8, R1_Y - 0.08)
    stack(cell, x + 2.82, x + 6.3, R1_Y - 0.28, 5)
    stack(cell, x + 2.82, x + 6.3, R1_Y + 3.86, 4)
    box(cell, METAL4, x + 4.65, R1_Y + 3.86, x + 4.95, RAILS["lop"] + 0.15)
    via4(cell, x + 4.8, RAILS[INPUTS[m]])

    # C1A top from input m-1, C1B top from input m-2 under the plate on Metal4
    box(cell, TOPMETAL1, x + 1.06, C1A_Y + 4.0, x + 2.7, LEAD_TOP)
    topvia(cell, x + 1.88, RAILS[INPUTS[(m - 1) % 6]])
    tab(cell, x + 5.25, C1B_Y - 1.2, down=True)
    box(cell, METAL4, x + 5.7, C1B_Y - 1.35, x + 6.9, C1B_Y - 1.05)
    box(cell, METAL4, x + 6.6, C1B_Y - 1.35, x + 6.9, RAILS["lop"] + 0.15)
    via4(cell, x + 6.75, RAILS[INPUTS[(m - 2) % 6]])

    # substrate tap
    cell.add(gdstk.Reference(devices.pcell(library, "ptap1", w="1u", l="1u"), (x + 4.0, VSS_Y - 0.5)))


def draw_ppf(library):
    """The filter as a cell named ppf, added to library with its devices."""
    cell = gdstk.Cell("ppf")
    library.add(cell)
    for m in range(6):
        section(cell, library, m)

    # input rails and substrate strip
    for y in RAILS.values():
        box(cell, METAL5, 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    box(cell, METAL1, 0, VSS_Y - 0.45, WIDTH, VSS_Y + 0.45)
    cell.add(gdstk.Reference(devices.pcell(library, "ptap1", w="1u", l="1u"), (2.0, VSS_Y - 0.5)))

    # LO common mode, each resistor from its rail to vdd on Metal4
    common = devices.pcell(library, "rppd", w="1u", l="7.5u", b=0)
    y = R1_Y - 4.0
    for x, net, vdd_x in [(0.6, "lop", 2.2), (3.0, "lon", 4.5)]:
        cell.add(gdstk.Reference(common, (x, y)))
        stack(cell, x + 0.02, x + 0.98, y - 0.28, 4)
        stack(cell, x + 0.02, x + 0.98, y + 7.78, 4)
        box(cell, METAL4, x + 0.35, y + 7.78, x + 0.65, RAILS[net] + 0.15)
        via4(cell, x + 0.5, RAILS[net])
        box(cell, METAL4, x + 0.5, y - 0.43, vdd_x + 0.15, y - 0.13)
        box(cell, METAL4, vdd_x - 0.15, y - 0.43, vdd_x + 0.15, RAILS["vdd"] + 0.15)
        via4(cell, vdd_x, RAILS["vdd"])

    for name, (layer, point) in PINS.items():
        devices.label(cell, name, layer, point)
    return cell


if __name__ == "__main__":
    root = pathlib.Path(__file__).resolve().parent.parent
    library = gdstk.Library("ppf")
    draw_ppf(library)
    output = root / "build/gds/ppf.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))

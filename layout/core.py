"""Drawn core: the polyphase filter over three sub-mixers, with the LO routes, the output bus and the feeds."""

import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices  # noqa: E402
import ppf  # noqa: E402
import submix  # noqa: E402
from devices import (  # noqa: E402
    METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
)

TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
MIN_WIDTH = {METAL1: 0.16, TOPMETAL1: 1.64, TOPMETAL2: 2.0}

# size, space, enclosure by the metal below, by the metal above
CUTS = {via: (0.19, 0.22, 0.05, 0.05) for via in VIAS[:4]}
CUTS[TOPVIA1] = (0.42, 0.42, 0.1, 0.42)
CUTS[TOPVIA2] = (0.9, 1.06, 0.5, 0.5)

# row
# The pitch leaves a gap between the cells, so that their full-width strips stay apart and every
# sub-mixer is reached only through its own branch of each tree.
PITCH = 50.0
MARGIN = 6.0
WIDTH = round(2 * MARGIN + 2 * PITCH + submix.WIDTH, 3)
CENTRES = [MARGIN + k * PITCH + submix.WIDTH / 2 for k in range(3)]
MIDDLE = CENTRES[1]

# buffer sites, one over each sub-mixer
SITE_WIDTH = 45.0
SITE_HEIGHT = 40.0

# Equal-length trees from a junction over the middle cell to every cell's strip, each with a trunk
# out to the left edge. The levels are counted out from the strip's edge: the middle branch's return
# leg, its swing, the junction with the outer branches, and the trunk.
# The outn trunk runs below the baseband strips rather than over them, and the bbn levels sit in
# the gaps between the outn levels, to keep the output off the gate lines.
TREES = {
    "outp": (TOPMETAL2, 2.0, +1, (3.0, 7.0, 11.0, 15.0)),
    "outn": (TOPMETAL2, 2.0, -1, (3.0, 7.0, 11.0, 25.38)),
    "bbp": (METAL5, 0.5, -1, (0.53, 1.53, 2.53, 3.53)),
    "bbn": (METAL5, 0.5, +1, (0.43, 3.53, 4.53, 7.93)),
    "vgmix": (METAL5, 0.5, -1, (0.53, 1.53, 2.53, 3.53)),
}
CELL_NET = {"vgmix": "vgtail"}

# LO channel: six tracks between seven shields tied to vdd
# Every route crosses each shield once on its way down, so all six see the same shield load.
ROUTE = 0.4
SHIELD_GAP = 1.2
TRACK_PITCH = 2 * (ROUTE + SHIELD_GAP)
# Track order from the top. ph0p and ph240n share the top track. Each ph120 wire leaves the filter
# right over the other's site pin, so both come back to their pins on the bottom track.
TRACKS = [("ph0p", "ph240n"), ("ph0n",), ("ph240p",), ("ph120p",), ("ph120n",), ("ph120p.back", "ph120n.back")]
PAIRS = [("ph0p", "ph0n"), ("ph120p", "ph120n"), ("ph240p", "ph240n")]

# supplies
RISER = 3.0  # vss on TopMetal1 at both edges, 45 mA
RAIL = 3.0  # vdd over the sites on TopMetal2 and vss under them on TopMetal1


box = devices.box


def cuts(cell, via, x0, y0, x1, y1):
    size, space, _, _ = CUTS[via]
    devices.cut_array(cell, via, x0, y0, x1, y1, size, space)


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over one box, each grown to what its vias need."""
    low, high = METALS.index(bottom), METALS.index(top)
    grown = []
    for level in range(low, high + 1):
        need = MIN_WIDTH.get(METALS[level], 0.2)
        if level > low:
            size, _, _, above = CUTS[VIAS[level - 1]]
            need = max(need, size + 2 * above)
        if level < high:
            size, _, below, _ = CUTS[VIAS[level]]
            need = max(need, size + 2 * below)
        grow_x, grow_y = max(0, need - (x1 - x0)) / 2, max(0, need - (y1 - y0)) / 2
        grown.append((x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y))
        box(cell, METALS[level], *grown[-1])
    for level in range(low, high):
        _, _, below, above = CUTS[VIAS[level]]
        lower, upper = grown[level - low], grown[level - low + 1]
        cuts(cell, VIAS[level],
             max(lower[0] + below, upper[0] + above), max(lower[1] + below, upper[1] + above),
             min(lower[2] - below, upper[2] - above), min(lower[3] - below, upper[3] - above))


def segment(cell, layer, width, start, end):
    """A straight wire from centre to centre, with square ends half its width beyond each point."""
    (x0, y0), (x1, y1) = start, end
    half = width / 2
    box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def pin_point(entry):
    """The centre of a pin, given in a cell's table as a point or as a box."""
    _, place = entry
    if len(place) == 2:
        return place
    x0, y0, x1, y1 = place
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def floorplan():
    """Heights of the row, the output channel, the sites, the LO channel and the filter."""
    _, width, _, levels = TREES["outp"]
    trunk = submix.PINS["outp"][1][3] + levels[3]
    plan = {"vss_rail": (trunk + width / 2 + 1.0, trunk + width / 2 + 1.0 + RAIL)}
    plan["site"] = (plan["vss_rail"][1], plan["vss_rail"][1] + SITE_HEIGHT)
    plan["vdd_rail"] = (plan["site"][1], plan["site"][1] + RAIL)
    plan["shield"] = plan["vdd_rail"][1] + 1.2
    plan["filter"] = plan["shield"] + 6 * TRACK_PITCH + 1.2
    return plan


def sites(plan):
    """The open buffer sites, one over each sub-mixer, as boxes."""
    low, high = plan["site"]
    return [(centre - SITE_WIDTH / 2, low, centre + SITE_WIDTH / 2, high) for centre in CENTRES]


def lo_routes(plan):
    """Centre lines of the six filter-to-site routes, each from the filter's pin down to its site's top edge."""
    filter_x = MIDDLE - sum(pin_point(ppf.PINS[name])[0] for pair in PAIRS for name in pair) / 6
    start = {name: filter_x + pin_point(ppf.PINS[name])[0] for pair in PAIRS for name in pair}
    top = plan["filter"] + min(pin_point(ppf.PINS[name])[1] for name in start)

    # The site pins sit at the same offsets in every site, half a pair's spread from the centre,
    # so that the p and n routes of an outer pair run the same distance.
    spread = (start["ph0n"] - start["ph0p"]) / 2
    end = {}
    for centre, (positive, negative) in zip(CENTRES, PAIRS):
        end[positive], end[negative] = centre - spread, centre + spread

    bottom = plan["site"][1] + ROUTE / 2
    track = {name: plan["shield"] + (5.5 - row) * TRACK_PITCH for row, names in enumerate(TRACKS) for name in names}

    runs = {name: abs(end[name] - start[name]) for name in start}
    longest = max(runs.values())
    routes = {}
    for name in start:
        across = track[name]
        if runs[name] < longest - 1e-6:
            # Overshoot the site pin and come back on the bottom track, to reach the outer pairs' length.
            back = track[name + ".back"]
            sign = 1 if end[name] > start[name] else -1
            turn = end[name] + sign * (longest - runs[name]) / 2
            routes[name] = [(start[name], top), (start[name], across), (turn, across), (turn, back),
                            (end[name], back), (end[name], bottom)]
        else:
            routes[name] = [(start[name], top), (start[name], across), (end[name], across), (end[name], bottom)]
    return filter_x, routes


def tree(net):
    """Centre lines of one net's branches from its junction over the middle cell to each cell's strip, and its trunk."""
    _, width, sign, levels = TREES[net]
    strip = submix.PINS[CELL_NET.get(net, net)][1]
    edge = strip[3] if sign > 0 else strip[1]
    back, swing, junction, trunk = (edge + sign * level for level in levels)
    y = (strip[1] + strip[3]) / 2

    # The outer branches run a pitch sideways, so the middle one swings half a pitch out and back.
    branches = [
        [(MIDDLE, junction), (CENTRES[0], junction), (CENTRES[0], y)],
        [(MIDDLE, junction), (MIDDLE, swing), (MIDDLE - PITCH / 2, swing), (MIDDLE - PITCH / 2, back),
         (MIDDLE, back), (MIDDLE, y)],
        [(MIDDLE, junction), (CENTRES[2], junction), (CENTRES[2], y)],
    ]
    return branches, [(MIDDLE, junction), (MIDDLE, trunk), (width / 2, trunk)]


def draw_core(library):
    core = gdstk.Cell("core")
    library.add(core)
    plan = floorplan()
    filter_x, routes = lo_routes(plan)

    # cells
    mixer = submix.draw_submix(library)
    for k in range(3):
        core.add(gdstk.Reference(mixer, (MARGIN + k * PITCH, 0)))
    filter_cell = ppf.draw_ppf(library)
    core.add(gdstk.Reference(filter_cell, (filter_x, plan["filter"])))

    # LO routes: verticals on Metal5, runs on Metal4
    for points in routes.values():
        for start, end in zip(points, points[1:]):
            layer = METAL5 if start[0] == end[0] else METAL4
            segment(core, layer, ROUTE, start, end)
        for x, y in points[1:-1]:
            box(core, VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # shields
    reach = [x for points in routes.values() for x, _ in points]
    left, right = min(reach) - 2.5, max(reach) + 2.5
    for row in range(7):
        y = plan["shield"] + row * TRACK_PITCH
        segment(core, METAL4, ROUTE, (left, y), (right, y))
    vdd_y = sum(plan["vdd_rail"]) / 2
    for x in (left, right):
        segment(core, METAL4, ROUTE, (x, vdd_y), (x, plan["shield"] + 6 * TRACK_PITCH))
        stack(core, x - 1.0, vdd_y - 1.0, x + 1.0, vdd_y + 1.0, METAL4, TOPMETAL2)

    # buffer outputs straight down to the quads
    site_bottom = plan["site"][0]
    for pin in ("lop", "lon"):
        _, (x0, _, x1, y1) = submix.PINS[pin]
        for k in range(3):
            offset = MARGIN + k * PITCH
            box(core, METAL3, offset + x0, y1, offset + x1, site_bottom)

    # trees
    for net in TREES:
        layer, width, _, _ = TREES[net]
        branches, trunk = tree(net)
        strip_layer = submix.PINS[CELL_NET.get(net, net)][0]
        for points in branches + [trunk]:
            for start, end in zip(points, points[1:]):
                segment(core, layer, width, start, end)
        for points in branches:
            x, y = points[-1]
            stack(core, x - width / 2, y - width / 2, x + width / 2, y + width / 2, strip_layer, layer)

    # vss: the row's Metal4 strip joined across the gaps, TopMetal2 under it, risers at both edges
    _, (_, vss_low, _, vss_high) = submix.PINS["vss"]
    box(core, TOPMETAL2, 0, vss_low, WIDTH, vss_high)
    gaps = [(0, MARGIN)] + [(MARGIN + k * PITCH + submix.WIDTH, MARGIN + (k + 1) * PITCH) for k in range(2)]
    gaps.append((WIDTH - MARGIN, WIDTH))
    for x0, x1 in gaps:
        box(core, METAL4, x0, vss_low, x1, vss_high)
        stack(core, x0 + 0.3, vss_low, x1 - 0.3, vss_high, METAL4, TOPMETAL2)
    filter_vss = plan["filter"] + pin_point(ppf.PINS["vss"])[1]
    for x0 in (0.5, WIDTH - 0.5 - RISER):
        box(core, TOPMETAL1, x0, vss_low, x0 + RISER, filter_vss + 0.45)
    box(core, TOPMETAL1, 0.5, plan["vss_rail"][0], WIDTH - 0.5, plan["vss_rail"][1])

    # filter vss, its Metal1 strip carried out to the left riser
    box(core, METAL1, 0.5, filter_vss - 0.45, filter_x + 1.0, filter_vss + 0.45)
    stack(core, 0.5, filter_vss - 0.45, 0.5 + RISER, filter_vss + 0.45, METAL1, TOPMETAL1)

    # filter rails out to the left edge, vdd down to the rail over the sites
    for net in ("lop", "vdd", "lon"):
        y = plan["filter"] + pin_point(ppf.PINS[net])[1]
        box(core, METAL5, 0, y - 0.4, filter_x + 1.0, y + 0.4)
    box(core, TOPMETAL2, 0, plan["vdd_rail"][0], WIDTH, plan["vdd_rail"][1])
    riser_x = 0.5 + RISER + 1.64 + 1.0
    vdd_top = plan["filter"] + pin_point(ppf.PINS["vdd"])[1]
    box(core, TOPMETAL2, riser_x - 1.0, plan["vdd_rail"][0], riser_x + 1.0, vdd_top)
    stack(core, riser_x - 1.0, vdd_top - 0.4, riser_x + 1.0, vdd_top + 0.4, METAL5, TOPMETAL2)

    # Every pin must land on its own site's edge, or the buffer drawn there can't reach it.
    for (x0, _, x1, _), pair in zip(sites(plan), PAIRS):
        if not all(x0 < routes[name][-1][0] < x1 for name in pair):
            raise ValueError(f"the {pair[0][:-1]} pins miss their site")

    # ports
    labels = {
        "vss": (TOPMETAL2, (1.0, (vss_low + vss_high) / 2)),
        "vdd": (TOPMETAL2, (1.0, sum(plan["vdd_rail"]) / 2)),
    }
    for net in ("lop", "lon"):
        labels[net] = (METAL5, (0.5, plan["filter"] + pin_point(ppf.PINS[net])[1]))
    for net in TREES:
        labels[net] = (TREES[net][0], (1.0, tree(net)[1][-1][1]))
    for name, points in routes.items():
        labels[name] = (METAL5, (points[-1][0], points[-1][1] + 0.1))
    for k in range(3):
        for pin, polarity in (("lop", "p"), ("lon", "n")):
            x, _ = pin_point(submix.PINS[pin])
            labels[f"lo{k}{polarity}"] = (METAL3, (MARGIN + k * PITCH + x, site_bottom - 0.1))
    for name, (layer, point) in labels.items():
        devices.label(core, name, layer, point)

    return core


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(pathlib.Path(__file__).resolve().parents[1] / "build/gds/core.gds"))
    args = parser.parse_args(argv)
    library = gdstk.Library("core")
    draw_core(library)
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))


if __name__ == "__main__":
    main()

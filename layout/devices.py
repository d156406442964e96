"""Kit devices for the drawn cells: IHP PCells through KLayout, and the fixed npn13G2."""

import hashlib
import math
import os
import pathlib
import sys
import tempfile

import gdstk

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PCELLS = KIT / "libs.tech/klayout/python"
FIXED = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
# text on the same layer number, datatype 25, names a port
LABEL = 25

_layout = None
_cache = {}
_scratch = None


def _kit_layout():
    global _layout
    if _layout is None:
        sys.path[:0] = [str(PCELLS), str(PCELLS / "pycell4klayout-api/source/python")]
        import klayout.db as db

        # The kit's library writes its preprocessed modules under fixed names in the
        # temp folder and removes them, so two builds at once break each other. Each
        # build gets a temp folder of its own.
        global _scratch
        _scratch = tempfile.TemporaryDirectory(prefix="sg13g2_pycells_")
        tempfile.tempdir = _scratch.name
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

        _layout = db.Layout()
        _layout.technology_name = "sg13g2"
    return _layout


def pcell(library, name, **params):
    """One kit PCell as a gdstk cell, named after its parameters so that variants never clash."""
    params = {key: str(value) if not isinstance(value, int) else value for key, value in params.items()}
    key = (name, tuple(sorted(params.items())))
    if key in _cache:
        return _cache[key]
    layout = _kit_layout()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    tag = hashlib.sha1(repr(key).encode()).hexdigest()[:8]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "device.gds"
        cell.write(str(path))
        device = gdstk.read_gds(str(path))
    top = device.top_level()
    if len(top) != 1:
        raise RuntimeError(f"{name}: {len(top)} top cells in the PCell's GDS")
    for child in device.cells:
        child.name = f"{name}_{tag}" if child is top[0] else f"{name}_{tag}_{child.name}"
        # KLayout's PCell properties are longer than GDSII allows, and nothing reads them
        for item in child.polygons + child.references + child.labels + child.paths:
            item.properties = []
        library.add(child)
    _cache[key] = top[0]
    return top[0]


def npn13g2(library):
    """The kit's fixed npn13G2 cell (one emitter, 0.07 x 0.9 um), which the DRC deck accepts."""
    key = ("npn13G2",)
    if key in _cache:
        return _cache[key]
    fixed = gdstk.read_gds(str(FIXED))
    cell = next(cell for cell in fixed.cells if cell.name == "npn13G2")
    for child in [cell] + cell.dependencies(True):
        library.add(child)
    _cache[key] = cell
    return cell


def label(cell, text, layer, point):
    """A port name on a metal layer, in the cell itself."""
    cell.add(gdstk.Label(text, point, layer=layer[0], texttype=LABEL))


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on one layer, corners in any order."""
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cut_array(cell, via, x0, y0, x1, y1, size, space, margin=0.0):
    """As many square cuts as fit in the box less a margin, centred on it on the 5 nm grid.

    Via1 to Via4 arrays larger than 3 x 3 need the wider space of 0.29 um.
    """
    def count(length, space):
        return math.floor((length - 2 * margin + space) / (size + space) + 1e-6)

    columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if via in (VIA1, VIA2, VIA3, VIA4) and columns > 3 and rows > 3:
        space = 0.29
        columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a cut of {via} in {x1 - x0:.3f} x {y1 - y0:.3f}")

    def start(low, length, n):
        spare = length - n * size - (n - 1) * space
        return low + math.floor(spare / 2 / 0.005 + 1e-6) * 0.005

    left, bottom = start(x0, x1 - x0, columns), start(y0, y1 - y0, rows)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, via, x, y, x + size, y + size)

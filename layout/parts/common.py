# ==============================================================================
# common.py : layers and small drawing helpers of the tap_edge layout
# ==============================================================================

import pya

# ------------------------------------------------------------------------------
# Layers (layer, datatype)
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
VIA4    = (66, 0)
METAL5  = (67, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]
TEXT   = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

# ------------------------------------------------------------------------------
# Rules used by the helpers, nm
# ------------------------------------------------------------------------------

VIA_SIZE      = 190
VIA_PITCH     = 480    # 0.29 um space, above every Vn.b
VIA_ENCLOSURE = 100    # on every side, above every endcap rule

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def box(cell, layer, left, bottom, right, upper):
    """Draw a rectangle and return it."""
    shape = pya.Box(min(left, right), min(bottom, upper), max(left, right), max(bottom, upper))
    cell.shapes(cell.layout().layer(*layer)).insert(shape)
    return shape


def label(cell, layer, text, x, y):
    """Text on the metal's text datatype, which names a net for extraction."""
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(pya.Text(text, x, y))


def vias(cell, via, area):
    """Fill a box with an array of vias, keeping VIA_ENCLOSURE inside it."""
    inner = area.enlarged(-VIA_ENCLOSURE, -VIA_ENCLOSURE)
    columns = max(1, (inner.width() - VIA_SIZE) // VIA_PITCH + 1)
    rows = max(1, (inner.height() - VIA_SIZE) // VIA_PITCH + 1)
    x0 = inner.center().x - ((columns - 1) * VIA_PITCH + VIA_SIZE) // 2
    y0 = inner.center().y - ((rows - 1) * VIA_PITCH + VIA_SIZE) // 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * VIA_PITCH, y0 + j * VIA_PITCH
            box(cell, via, x, y, x + VIA_SIZE, y + VIA_SIZE)


def stack(cell, area, low, high):
    """Metal from METALS[low] to METALS[high] (0 is Metal1) over one box, with
    via arrays between them. The box must be at least 0.39 um each way."""
    for level in range(low, high + 1):
        box(cell, METALS[level], area.left, area.bottom, area.right, area.top)
    for level in range(low, high):
        vias(cell, VIAS[level], area)


def pcell(layout, name, parameters):
    """One of the kit's SG13_dev PCells, as a cell of its own."""
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev")
    return cell


def place(parent, child, x, y, mirror=False, rotation=0):
    """Place child at (x, y), optionally mirrored about the y axis."""
    if mirror:
        trans = pya.Trans(pya.Trans.M90, x, y)
    else:
        trans = pya.Trans(rotation, False, x, y)
    return parent.insert(pya.CellInstArray(child.cell_index(), trans))


def shapes_bbox(cell, layer):
    """Bounding box of one layer in a cell, over its whole hierarchy."""
    region = pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))
    return region.bbox()


# ------------------------------------------------------------------------------
# columns
# ------------------------------------------------------------------------------

GRID = 5


def via_boxes(via_area):
    """The via array that vias() draws, as boxes snapped down to the 5 nm grid."""
    inner = via_area.enlarged(-VIA_ENCLOSURE, -VIA_ENCLOSURE)
    columns = max(1, (inner.width() - VIA_SIZE) // VIA_PITCH + 1)
    rows = max(1, (inner.height() - VIA_SIZE) // VIA_PITCH + 1)
    span_x = (columns - 1) * VIA_PITCH + VIA_SIZE
    span_y = (rows - 1) * VIA_PITCH + VIA_SIZE
    x0 = (inner.left + (inner.width() - span_x) // 2) // GRID * GRID
    y0 = (inner.bottom + (inner.height() - span_y) // 2) // GRID * GRID
    return [pya.Box(x0 + i * VIA_PITCH, y0 + j * VIA_PITCH,
                    x0 + i * VIA_PITCH + VIA_SIZE, y0 + j * VIA_PITCH + VIA_SIZE)
            for i in range(columns) for j in range(rows)]


def mirrored(shape):
    """A box mirrored about the cell's vertical centre line (x = 0)."""
    return pya.Box(-shape.right, shape.bottom, -shape.left, shape.top)

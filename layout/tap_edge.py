# ==============================================================================
# tap_edge.py : top cell of the drawn block tap_edge
# ==============================================================================

import os
import sys

import pya

PARTS = globals().get("parts") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "parts")
sys.path.insert(0, PARTS)

from common import METAL2, METAL3, METAL4, METAL5, VIA3, VIA4, label, mirrored, place, vias  # noqa: E402
from columns import draw_columns      # noqa: E402
from latch import draw_latch          # noqa: E402
from predriver import draw_predriver  # noqa: E402

OUTPUT = globals().get("output", "build/layout/tap_edge.gds")

# ------------------------------------------------------------------------------
# Floor plan, nm, x = 0 on the centre line, y = 0 at the lower edge
# ------------------------------------------------------------------------------

LATCH_GAP    = 3000     # between latches of a chain, holds the q to d wiring
CENTRE       = 30000    # inner edge of le5 and lo5 from the centre line
PART_GAP     = 2600     # pre-driver to column pair, holds the y jogs and cki
EDGE         = 6000     # outer vcc strap beside le1 and lo1

WIRE         = 500
PAD          = 500

# bottom channel, below the pre-drivers and the column pair
VSS_BAND     = (0, 5000)
VCC_LINE     = (5600, 8600)
SIGN_Y       = 9400
SIGN_B_Y     = 10400
VBN_LOW_Y    = 11400
BOTTOM_ROW   = 12500

# channel between the pre-drivers and the latch rows, from the pre-driver top
E0_P_RISE    = 1000
E0_N_RISE    = 2200
VBN_RISE     = 3400
ROW_RISE     = 4650

# clock trunks above the latch rows, from the latch top
TRUNK_RISE   = 2500
TRUNK_PITCH  = 2500
TOP_MARGIN   = 1500
TRUNKS       = ["ckq_p", "cki_p", "cki_n", "ckq_n"]

# chain wiring in a gap, from the gap's left edge
RISER_P      = 800
RISER_N      = 2200

# latch pins used at fixed heights (the part's own coordinates)
Q_P_Y        = 29300
Q_N_Y        = 24650
D_P_Y        = 23450
D_N_Y        = 20700
LATCH_VCC    = 30900

# wide nets, 1 um per mA on Metal4 and Metal5
TAIL_HALF    = 5000
STRAP        = 10000
LATCH_VSS_BAND = 15000
LATCH_VCC_BAND = 14900
PE_VCC_BAND  = 4000

# x of the ports and drops in the centre gap, even side
CKQ_PORT_X   = -20000

# Even chain: latch, d, q, ck_p, ck_n. The odd chain is its mirror image.
EVEN_CHAIN = [
    ("le1", "e",   "em2", "ckq_p", "ckq_n"),
    ("le2", "em2", "em1", "cki_n", "cki_p"),
    ("le3", "em1", "e0",  "ckq_n", "ckq_p"),
    ("le4", "e0",  "ep1", "cki_p", "cki_n"),
    ("le5", "ep1", "ep2", "ckq_p", "ckq_n"),
]
ODD_NAME = {"e": "o", "em2": "om2", "em1": "om1", "e0": "o0", "ep1": "op1", "ep2": "op2",
            "cki_p": "cki_n", "cki_n": "cki_p", "ckq_p": "ckq_n", "ckq_n": "ckq_p"}
COPIES = ["em2", "em1", "ep1", "ep2"]


class Drawing:
    """Shapes of one half, committed as drawn and mirrored about x = 0."""

    def __init__(self):
        self.shapes = []

    def box(self, layer, left, bottom, right, top):
        shape = pya.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.shapes.append((layer, shape))
        return shape

    def hline(self, layer, x1, x2, y, width=WIRE):
        return self.box(layer, min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2, y + width // 2)

    def vline(self, layer, x, y1, y2, width=WIRE):
        return self.box(layer, x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)

    def via(self, via, x, y):
        """Landing pads on both metals and one via, at a wire's corner."""
        self.land(via, pya.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))

    def land(self, via, area):
        low, high = {VIA3: (METAL3, METAL4), VIA4: (METAL4, METAL5)}[via]
        self.box(low, area.left, area.bottom, area.right, area.top)
        self.box(high, area.left, area.bottom, area.right, area.top)
        self.shapes.append((via, area))

    def commit(self, cell, mirror):
        for layer, shape in self.shapes:
            targets = [shape, mirrored(shape)] if mirror else [shape]
            for target in targets:
                if layer in (VIA3, VIA4):
                    vias(cell, layer, target)
                else:
                    cell.shapes(cell.layout().layer(*layer)).insert(target)


def moved(pins, trans):
    return {name: [shape.transformed(trans) for _, shape in boxes] for name, boxes in pins.items()}


def draw_tap_edge(layout):
    cell = layout.create_cell("tap_edge")
    half = Drawing()
    middle = Drawing()
    names = []   # (layer, text, x, y) of the even half, mirrored with odd names
    shared = []  # (layer, text, x, y) as they stand

    latch, latch_pins = draw_latch(layout)
    predriver, predriver_pins = draw_predriver(layout)
    columns, columns_pins = draw_columns(layout)

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    latch_width = latch.bbox().width()
    latch_height = latch.bbox().height()
    pe_width = predriver.bbox().width()
    pe_height = predriver.bbox().height()

    columns_left = columns.bbox().left
    pe_x = columns_left - PART_GAP - pe_width
    pe_right = pe_x + pe_width
    pe = moved(predriver_pins, pya.Trans(pe_x, BOTTOM_ROW))
    place(cell, predriver, pe_x, BOTTOM_ROW)
    place(cell, predriver, -pe_x, BOTTOM_ROW, mirror=True)

    # The column pair's y inputs sit midway between the pre-driver's outputs,
    # so the p and n jogs are equal.
    pe_middle = (pe["y_p"][0].center().y + pe["y_n"][0].center().y) // 2
    local = moved(columns_pins, pya.Trans())
    columns_y = pe_middle - (local["yep"][0].center().y + local["yen"][0].center().y) // 2
    columns_y = columns_y // 5 * 5
    col = moved(columns_pins, pya.Trans(0, columns_y))
    place(cell, columns, 0, columns_y)

    pe_top = BOTTOM_ROW + pe_height
    row_y = pe_top + ROW_RISE
    latch_top = row_y + latch_height
    trunk_y = {name: latch_top + TRUNK_RISE + index * TRUNK_PITCH for index, name in enumerate(TRUNKS)}
    top = latch_top + TRUNK_RISE + (len(TRUNKS) - 1) * TRUNK_PITCH + WIRE // 2 + TOP_MARGIN

    latch_x = [-CENTRE - (5 - index) * latch_width - (4 - index) * LATCH_GAP for index in range(5)]
    edge_x = latch_x[0] - EDGE
    for x in latch_x:
        place(cell, latch, x, row_y)
        place(cell, latch, -x, row_y, mirror=True)

    def latch_pin(index, name):
        return latch_pins[name][0][1].moved(latch_x[index], row_y)

    # --------------------------------------------------------------------------
    # Chains: q to d across each gap, copies up to the upper edge
    # --------------------------------------------------------------------------

    risers = {}
    for index, (_, _, q, _, _) in enumerate(EVEN_CHAIN):
        gap = latch_x[index] + latch_width
        following = gap + LATCH_GAP
        x_p, x_n = gap + RISER_P, gap + RISER_N
        risers[q] = (x_p, x_n)

        half.box(METAL3, gap, row_y, following, row_y + 2000)
        half.box(METAL3, gap, row_y + LATCH_VCC, following, latch_top)

        q_p, q_n = row_y + Q_P_Y, row_y + Q_N_Y
        half.box(METAL3, gap - 1000, q_p - WIRE // 2, x_p + WIRE // 2, q_p + WIRE // 2)
        half.via(VIA3, x_p, q_p)
        half.box(METAL3, gap - 1000, q_n - WIRE // 2, x_n + WIRE // 2, q_n + WIRE // 2)
        half.via(VIA3, x_n, q_n)

        low_p, low_n = q_p, q_n
        if index < 4:
            d_p, d_n = row_y + D_P_Y, row_y + D_N_Y
            half.box(METAL3, x_p - WIRE // 2, d_p - WIRE // 2, following + 1000, d_p + WIRE // 2)
            half.via(VIA3, x_p, d_p)
            half.box(METAL3, x_n - WIRE // 2, d_n - WIRE // 2, following + 1000, d_n + WIRE // 2)
            half.via(VIA3, x_n, d_n)
            low_p, low_n = d_p, d_n

        if q in COPIES:
            half.vline(METAL4, x_p, low_p, top - WIRE // 2)
            half.vline(METAL4, x_n, low_n, top - WIRE // 2)
            names.append((METAL4, q + "_p", x_p, top - WIRE))
            names.append((METAL4, q + "_n", x_n, top - WIRE))

    d_p, d_n = row_y + D_P_Y, row_y + D_N_Y
    half.box(METAL3, edge_x, d_p - WIRE // 2, latch_x[0] + 1000, d_p + WIRE // 2)
    half.box(METAL3, edge_x, d_n - WIRE // 2, latch_x[0] + 1000, d_n + WIRE // 2)
    names.append((METAL3, "e_p", edge_x + WIRE // 2, d_p))
    names.append((METAL3, "e_n", edge_x + WIRE // 2, d_n))

    # --------------------------------------------------------------------------
    # e0 to the pre-driver's inputs
    # --------------------------------------------------------------------------

    # e0_n's drop crosses under e0_p's track, which keeps the two tracks short.
    x_p, x_n = risers["e0"]
    pe_d_p, pe_d_n = pe["d_p"][0], pe["d_n"][0]
    drop_p, drop_n = pe_d_p.left + 6000, pe_d_p.left + 4500
    for riser, start, drop, pin, rise in ((x_p, Q_P_Y, drop_p, pe_d_p, E0_P_RISE),
                                          (x_n, Q_N_Y, drop_n, pe_d_n, E0_N_RISE)):
        track = pe_top + rise
        half.vline(METAL4, riser, row_y + start, track)
        half.via(VIA4, riser, track)
        half.hline(METAL5, riser, drop, track)
        half.via(VIA4, drop, track)
        half.vline(METAL4, drop, pin.center().y, track)
        half.via(VIA3, drop, pin.center().y)
    names.append((METAL4, "e0_p", x_p, row_y - 1000))
    names.append((METAL4, "e0_n", x_n, row_y - 1000))

    # --------------------------------------------------------------------------
    # Pre-driver outputs to the column pair
    # --------------------------------------------------------------------------

    jog_x = pe_right + 700
    for out, into, net in (("y_p", "yep", "yep"), ("y_n", "yen", "yen")):
        pin, target = pe[out][0], col[into][0]
        y1, y2 = pin.center().y, target.center().y
        half.box(METAL3, pin.left, y1 - WIRE // 2, jog_x + WIRE // 2, y1 + WIRE // 2)
        half.via(VIA3, jog_x, y1)
        half.vline(METAL4, jog_x, y1, y2)
        half.via(VIA3, jog_x, y2)
        half.box(METAL3, jog_x - WIRE // 2, y2 - WIRE // 2, target.right, y2 + WIRE // 2)
        names.append((METAL3, net, (jog_x + target.left) // 2, y2))

    # --------------------------------------------------------------------------
    # Clocks
    # --------------------------------------------------------------------------

    # cki_p runs from its port straight down to the column pair, crossing every
    # trunk, and cki_n is its mirror image, so both carry the same wiring.
    cki_x = pe_right + 1750
    cki_pin = col["cki_p"][0]
    cki_y = cki_pin.center().y
    half.vline(METAL4, cki_x, cki_y, top - WIRE // 2)
    half.box(METAL4, cki_x - WIRE // 2, cki_y - WIRE // 2, cki_pin.right, cki_y + WIRE // 2)
    half.land(VIA3, cki_pin)
    middle.via(VIA4, cki_x, trunk_y["cki_p"])
    middle.via(VIA4, -cki_x, trunk_y["cki_n"])
    shared.append((METAL4, "cki_p", cki_x, top - WIRE))
    shared.append((METAL4, "cki_n", -cki_x, top - WIRE))
    taps = {"cki_p": [cki_x], "cki_n": [-cki_x]}

    for net, x in (("ckq_p", CKQ_PORT_X), ("ckq_n", -CKQ_PORT_X)):
        middle.vline(METAL4, x, trunk_y[net], top - WIRE // 2)
        middle.via(VIA4, x, trunk_y[net])
        shared.append((METAL4, net, x, top - WIRE))
        taps[net] = [x]

    for index, (_, _, _, ck_p, ck_n) in enumerate(EVEN_CHAIN):
        for pin_name, even_net in (("ck_p", ck_p), ("ck_n", ck_n)):
            pin = latch_pin(index, pin_name)
            for shape, net in ((pin, even_net), (mirrored(pin), ODD_NAME[even_net])):
                x = shape.center().x
                middle.land(VIA3, shape)
                middle.vline(METAL4, x, shape.center().y, trunk_y[net])
                middle.via(VIA4, x, trunk_y[net])
                taps[net].append(x)

    for net, xs in taps.items():
        middle.hline(METAL5, min(xs), max(xs), trunk_y[net])

    # --------------------------------------------------------------------------
    # Pads and tail
    # --------------------------------------------------------------------------

    # The pads are ported on the column pair's own pins: a strap to the
    # block's edge put 17 and 32 fF more on pad_p and pad_n and crossed the
    # clock trunks, and the pad bus across the tap row is tap_array's.
    pad_p = col["pad_p"][0]
    middle.land(VIA3, pad_p)
    shared.append((METAL4, "pad_p", 0, pad_p.center().y))

    pad_n = col["pad_n"][0] if col["pad_n"][0].left < 0 else col["pad_n"][1]
    half.land(VIA3, pad_n)
    shared.append((METAL4, "pad_n", pad_n.center().x, pad_n.center().y))
    shared.append((METAL4, "pad_n", -pad_n.center().x, pad_n.center().y))

    tail = col["tail"][0]
    middle.box(METAL4, -TAIL_HALF, 0, TAIL_HALF, tail.top)
    middle.land(VIA3, tail)
    shared.append((METAL4, "tail", 0, WIRE))

    # --------------------------------------------------------------------------
    # sign, sign_b and vbn
    # --------------------------------------------------------------------------

    for net, track in (("sign", SIGN_Y), ("sign_b", SIGN_B_Y)):
        pin = pe[net][0]
        x = pin.center().x
        half.land(VIA3, pin)
        half.vline(METAL4, x, 0 + WIRE // 2, pin.center().y)
        half.via(VIA4, x, track)
        middle.hline(METAL5, x, -x, track)
        shared.append((METAL4, net, x, WIRE))

    vbn_x = pe_x - 3000
    upper_vbn = pe_top + VBN_RISE
    vbn_taps = [vbn_x]
    for index in range(5):
        pin = latch_pin(index, "vbn")
        half.land(VIA3, pin)
        half.vline(METAL4, pin.center().x, pin.center().y, upper_vbn)
        half.via(VIA4, pin.center().x, upper_vbn)
        vbn_taps.append(pin.center().x)
    half.hline(METAL5, min(vbn_taps), max(vbn_taps), upper_vbn)
    half.vline(METAL4, vbn_x, WIRE // 2, upper_vbn)
    half.via(VIA4, vbn_x, upper_vbn)
    half.via(VIA4, vbn_x, VBN_LOW_Y)
    middle.hline(METAL5, vbn_x, -vbn_x, VBN_LOW_Y)
    shared.append((METAL4, "vbn", vbn_x, WIRE))

    pin = pe["vbn"][0]
    half.land(VIA3, pin)
    half.vline(METAL4, pin.center().x, VBN_LOW_Y, pin.center().y)
    half.via(VIA4, pin.center().x, VBN_LOW_Y)

    pin = col["vbn"][0] if col["vbn"][0].left < 0 else col["vbn"][1]
    half.land(VIA3, pin)
    half.vline(METAL4, pin.center().x, VBN_LOW_Y, pin.center().y)
    half.via(VIA4, pin.center().x, VBN_LOW_Y)

    # --------------------------------------------------------------------------
    # vss
    # --------------------------------------------------------------------------

    middle.box(METAL5, edge_x, VSS_BAND[0], -edge_x, VSS_BAND[1])
    half.box(METAL5, edge_x, row_y, -CENTRE + LATCH_GAP, row_y + LATCH_VSS_BAND)
    names.append((METAL5, "vss", edge_x + WIRE, (VSS_BAND[0] + VSS_BAND[1]) // 2))
    names.append((METAL5, "vss", edge_x + WIRE, row_y + LATCH_VSS_BAND // 2))

    def vss_strap(left, right, rail_bottom, rail_top):
        half.box(METAL4, left, VSS_BAND[0], right, rail_top)
        half.land(VIA4, pya.Box(left, VSS_BAND[0], right, VSS_BAND[1]))
        if rail_bottom is not None:
            half.land(VIA3, pya.Box(left, rail_bottom, right, rail_top))

    # The latch straps land under the rail pads below, which carry the vias.
    for index in (0, 2):
        left = latch_x[index] + 5000
        vss_strap(left, left + STRAP, None, row_y + 2000)
    for left, right in ((8000, 16000), (19000, 27000), (33000, 41000)):
        vss_strap(pe_x + left, pe_x + right, BOTTOM_ROW, BOTTOM_ROW + pe["vss"][0].height())
    for left, right in ((-21000, -13000),):
        vss_strap(left, right, columns_y, columns_y + col["vss"][0].height())

    for x in latch_x:
        for left, right in ((3500, 16000), (18500, 33500)):
            area = pya.Box(x + left, row_y, x + right, row_y + 2000)
            half.land(VIA3, area)
            half.land(VIA4, area)

    # --------------------------------------------------------------------------
    # vcc
    # --------------------------------------------------------------------------

    middle.box(METAL5, edge_x, VCC_LINE[0], -edge_x, VCC_LINE[1])
    half.box(METAL4, edge_x, VCC_LINE[0], edge_x + EDGE - 1000, latch_top)
    half.land(VIA4, pya.Box(edge_x, VCC_LINE[0], edge_x + EDGE - 1000, VCC_LINE[1]))

    band = half.box(METAL5, edge_x, latch_top - LATCH_VCC_BAND, -CENTRE + LATCH_GAP, latch_top)
    half.land(VIA4, pya.Box(edge_x, band.bottom, edge_x + EDGE - 1000, band.top))
    names.append((METAL5, "vcc", edge_x + WIRE, latch_top - WIRE))
    for x in latch_x:
        for left, right in ((1000, 10000), (12300, 27100), (29100, 33200)):
            area = pya.Box(x + left, row_y + LATCH_VCC, x + right, latch_top)
            half.land(VIA3, area)
            half.land(VIA4, area)

    rail = pe["vcc"][0]
    band = half.box(METAL5, edge_x, pe_top - PE_VCC_BAND, pe_right, pe_top)
    half.land(VIA4, pya.Box(edge_x, band.bottom, edge_x + EDGE - 1000, band.top))
    for left, right in ((8000, 20000), (22000, 34000), (36000, 50000)):
        area = pya.Box(pe_x + left, rail.bottom, pe_x + right, rail.top)
        half.land(VIA3, area)
        half.land(VIA4, area)

    # --------------------------------------------------------------------------
    # Probed nets inside the parts
    # --------------------------------------------------------------------------

    inside = {"a_p": (12000, 2700), "a_n": (12000, -2700), "c_p": (36600, 4000),
              "c_n": (36600, -4000), "tail_x": (18600, 0), "tail_s": (30900, 0)}
    axis = (predriver_pins["y_p"][0][1].center().y + predriver_pins["y_n"][0][1].center().y) // 2
    for net, (x, y) in inside.items():
        names.append((METAL2, "pe_" + net, pe_x + x, BOTTOM_ROW + axis + y))
    shared.append((METAL2, "even", -12800, columns_y + 12000))
    shared.append((METAL2, "odd", 12800, columns_y + 12000))

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    half.commit(cell, True)
    middle.commit(cell, False)

    for layer, text, x, y in names:
        label(cell, layer, text, x, y)
        label(cell, layer, odd_name(text), -x, y)
    for layer, text, x, y in shared:
        label(cell, layer, text, x, y)

    return cell


def odd_name(text):
    if text.startswith("pe_"):
        return "po_" + text[3:]
    if text in ("yep", "yen"):
        return "yo" + text[2:]
    if text in ("vcc", "vss"):
        return text
    stem, _, side = text.rpartition("_")
    return ODD_NAME.get(stem, stem) + "_" + side


layout = pya.Layout()
layout.dbu = 0.001
top_cell = draw_tap_edge(layout)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
size = top_cell.bbox()
print(f"tap_edge: {size.width() / 1000:.2f} um by {size.height() / 1000:.2f} um")

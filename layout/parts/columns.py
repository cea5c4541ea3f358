# ==============================================================================
# columns.py : main tap column pair with its keep-alive
# ==============================================================================

import pya

from common import (CONT, GATPOLY, METAL1, METAL2, METAL3, METALS, VIAS,
                    mirrored, pcell, via_boxes)

# ------------------------------------------------------------------------------
# npn13G2 PCell geometry, nm from its first emitter
# ------------------------------------------------------------------------------

EMITTER_PITCH = 1850
COLLECTOR     = (1020, 1460)    # Metal1 strip
BASE          = (-1260, -1020)  # Metal1 strip
EMITTER       = (-785, 770)     # Metal2 strip
STRIP_END     = 925             # collector and emitter strips beyond the outer emitters
BASE_END      = 975
PSD_SIDE      = 3350            # pSD beyond the outer emitters
PSD_LOW       = -3330
PSD_HIGH      = 3780

# ------------------------------------------------------------------------------
# Floor plan, nm, even half on the left of x = 0
# ------------------------------------------------------------------------------

ROW_PITCH   = PSD_HIGH - PSD_LOW      # rows of npn abut on their pSD
ROW_CLOCK   = 8330                    # emitters of xqce
ROW_PAD_P   = ROW_CLOCK + ROW_PITCH   # xqen
ROW_PAD_N   = ROW_PAD_P + ROW_PITCH   # xqep
TOP         = ROW_PAD_N + PSD_HIGH
LEFT        = -24350

RAIL_TOP    = 2000
PIN         = 1000
PIN_LOW     = 3100                    # tail and vbn pins, 1.1 um over the rail

STRAP_TOP   = 1280                    # Metal3 over a pad row's collector strip
EVEN_STRAP  = (-13500, -12100)        # Metal2, over the island of the fifth clock emitter
PAD_N_PIN   = (-8550, -5550)
PAD_P_HALF  = 1000
TAIL_HALF   = 1500

VSS_WIRE    = (-22300, -21300)        # Metal2, rail to the keep-alive tie
VBN_WIRE    = (-23000, -22700)        # Metal2, vbn line to the sink gate
VBN_LINE    = (3100, 3400)            # Metal1 across the part
VBN_PIN     = (-9000, -8000)

SINK_AT     = (-18930, 15000)         # xmke, Activ corner
DIODE_AT    = (-15800, 15000)         # xmhe, Activ corner
TIE_AT      = (-18930, 13000)
BOTTOM_TIES = [-20000, -12000, -4000]

def first_emitter(emitters):
    """x of the first emitter that puts the device's pSD edge on x = 0."""
    return -((emitters - 1) * EMITTER_PITCH + PSD_SIDE)


def strip(emitters, origin, end):
    return origin - end, origin + (emitters - 1) * EMITTER_PITCH + end


class Drawing:
    """Boxes kept until commit, so that the even half can be drawn again mirrored."""

    def __init__(self):
        self.boxes = []

    def box(self, layer, left, bottom, right, upper):
        shape = pya.Box(min(left, right), min(bottom, upper), max(left, right), max(bottom, upper))
        self.boxes.append((layer, shape))
        return shape

    def vias(self, via, left, bottom, right, upper):
        for shape in via_boxes(pya.Box(left, bottom, right, upper)):
            self.boxes.append((via, shape))

    def stack(self, low, high, left, bottom, right, upper):
        for level in range(low, high + 1):
            self.box(METALS[level], left, bottom, right, upper)
        for level in range(low, high):
            self.vias(VIAS[level], left, bottom, right, upper)

    def commit(self, cell, mirror):
        for layer, shape in self.boxes:
            index = cell.layout().layer(*layer)
            cell.shapes(index).insert(shape)
            if mirror:
                cell.shapes(index).insert(mirrored(shape))


def collector_strap(half, emitters, origin, row, height):
    """Metal3 over a collector strip, reached through one small Metal2 island at
    each emitter. A continuous Metal2 strap would run 0.25 um from the emitter's
    Metal2 along the whole device and add its coupling to the collector."""
    low = row + COLLECTOR[0]
    left, right = strip(emitters, origin, STRIP_END)
    half.box(METAL3, left, low, right, low + height)
    for emitter in range(emitters):
        x = origin + emitter * EMITTER_PITCH
        half.box(METAL2, x - 195, low, x + 195, row + COLLECTOR[1])
        half.vias(VIAS[0], x - 195, low, x + 195, row + COLLECTOR[1])
        half.vias(VIAS[1], x - 195, low, x + 195, row + COLLECTOR[1])


def place_pair(cell, child, x, y):
    """child at (x, y) and its mirror image on the odd side. Every cell placed
    here is symmetric about its own centre, so the odd copy is not flipped."""
    extent = child.bbox()
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(x, y)))
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(-x - extent.left - extent.right, y)))


def gate_strap(half, x, y, fingers, finger_pitch, length, width):
    """GatPoly, Cont and Metal1 across the finger ends above the Activ, which the
    kit's MOS PCells leave out. Returns the Metal1 box."""
    poly_left = x + 340
    poly_right = x + 340 + (fingers - 1) * finger_pitch + length
    end = y + width + 180
    half.box(GATPOLY, poly_left, end, poly_right, end + 320)
    for finger in range(fingers):
        centre = x + 340 + finger * finger_pitch + length // 2
        half.box(CONT, centre - 80, end + 80, centre + 80, end + 240)
    first = x + 340 + length // 2 - 130
    last = x + 340 + (fingers - 1) * finger_pitch + length // 2 + 130
    return half.box(METAL1, first, end + 30, last, end + 290)


def draw_columns(layout):
    cell = layout.create_cell("columns")
    half = Drawing()
    middle = Drawing()

    # ------------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------------

    # The PCell and the deck both take Nx = 10, so xqce and xqco are one device each.
    clock = pcell(layout, "npn13G2", {"Nx": 10})
    steer = pcell(layout, "npn13G2", {"Nx": 5})
    diode = pcell(layout, "nmosHV", {"w": "6u", "l": "0.45u", "ng": 1})
    sink = pcell(layout, "nmos", {"w": "8u", "l": "0.5u", "ng": 2})
    tie = pcell(layout, "ptap1", {"w": "1u", "l": "1u"})

    clock_x = first_emitter(10)
    steer_x = first_emitter(5)
    place_pair(cell, steer, steer_x, ROW_PAD_N)      # xqep, xqop
    place_pair(cell, steer, steer_x, ROW_PAD_P)      # xqen, xqon
    place_pair(cell, clock, clock_x, ROW_CLOCK)      # xqce, xqco
    place_pair(cell, diode, *DIODE_AT)               # xmhe, xmho
    place_pair(cell, sink, *SINK_AT)                 # xmke, xmko
    place_pair(cell, tie, *TIE_AT)
    for x in BOTTOM_TIES:
        place_pair(cell, tie, x, (RAIL_TOP - 1000) // 2)

    clock_left, clock_right = strip(10, clock_x, STRIP_END)
    steer_left, steer_right = strip(5, steer_x, STRIP_END)
    clock_base_left, _ = strip(10, clock_x, BASE_END)
    steer_base_left, _ = strip(5, steer_x, BASE_END)

    # ------------------------------------------------------------------------------
    # vss rail and substrate ties
    # ------------------------------------------------------------------------------

    middle.stack(0, 2, LEFT, 0, -LEFT, RAIL_TOP)

    sink_x, sink_y = SINK_AT
    tie_x, tie_y = TIE_AT
    half.box(METAL1, sink_x + 70, sink_y - 800, sink_x + 230, sink_y)
    half.box(METAL1, sink_x + 1830, sink_y - 800, sink_x + 1990, sink_y)
    half.box(METAL1, sink_x + 70, tie_y + 80, sink_x + 1990, sink_y - 400)
    half.box(METAL2, VSS_WIRE[0], 0, VSS_WIRE[1], tie_y + 800)
    half.box(METAL2, VSS_WIRE[0], tie_y + 200, tie_x + 920, tie_y + 800)
    half.vias(VIAS[0], tie_x + 80, tie_y + 200, tie_x + 920, tie_y + 800)

    # ------------------------------------------------------------------------------
    # Tail
    # ------------------------------------------------------------------------------

    bridge = -clock_right
    middle.box(METAL2, -bridge, ROW_CLOCK + EMITTER[0], bridge, ROW_CLOCK + EMITTER[1])
    riser_low = PIN_LOW + PIN + 600
    middle.box(METAL2, -TAIL_HALF, riser_low, TAIL_HALF, ROW_CLOCK + EMITTER[1])
    middle.box(METAL3, -TAIL_HALF, PIN_LOW, TAIL_HALF, ROW_CLOCK + EMITTER[1])
    middle.vias(VIAS[1], -TAIL_HALF, riser_low, TAIL_HALF, ROW_CLOCK + EMITTER[1])
    tail_pin = pya.Box(-TAIL_HALF, PIN_LOW, TAIL_HALF, PIN_LOW + 1500)

    # ------------------------------------------------------------------------------
    # Clock bases
    # ------------------------------------------------------------------------------

    half.box(METAL1, LEFT, ROW_CLOCK + BASE[0], clock_base_left, ROW_CLOCK + BASE[1])
    half.stack(0, 2, LEFT, ROW_CLOCK - 1640, LEFT + PIN, ROW_CLOCK - 640)
    clock_pin = pya.Box(LEFT, ROW_CLOCK - 1640, LEFT + PIN, ROW_CLOCK - 640)

    # ------------------------------------------------------------------------------
    # Column node
    # ------------------------------------------------------------------------------

    # The strap runs outside the pad rows, so that it crosses no pad wiring.
    # The pad rows' emitters are fed from their outer ends.
    collector_low = ROW_CLOCK + COLLECTOR[0]
    collector_strap(half, 10, clock_x, ROW_CLOCK, 880)
    half.box(METAL2, EVEN_STRAP[0], collector_low, EVEN_STRAP[1], ROW_PAD_N + EMITTER[1])
    for row in (ROW_PAD_P, ROW_PAD_N):
        half.box(METAL2, EVEN_STRAP[0], row + EMITTER[0], steer_left, row + EMITTER[1])

    # ------------------------------------------------------------------------------
    # Pad rows
    # ------------------------------------------------------------------------------

    for row in (ROW_PAD_P, ROW_PAD_N):
        low = row + COLLECTOR[0]
        collector_strap(half, 5, steer_x, row, STRAP_TOP)
        middle.box(METAL1, -bridge, low, bridge, row + COLLECTOR[1])

    half.box(METAL3, PAD_N_PIN[0], ROW_PAD_N + COLLECTOR[0], PAD_N_PIN[1], TOP)
    pad_n_pin = pya.Box(PAD_N_PIN[0], ROW_PAD_N + COLLECTOR[0] + STRAP_TOP, PAD_N_PIN[1], TOP)

    # pad_p climbs between the pad_n devices, over their Metal1 bridge
    # and 1.4 um clear of their Metal3.
    low = ROW_PAD_P + COLLECTOR[0]
    middle.box(METAL3, -bridge, low, bridge, low + STRAP_TOP)
    middle.box(METAL3, -PAD_P_HALF, low, PAD_P_HALF, TOP)
    pad_p_pin = pya.Box(-PAD_P_HALF, ROW_PAD_N + COLLECTOR[0] + STRAP_TOP, PAD_P_HALF, TOP)

    # ------------------------------------------------------------------------------
    # Steering bases
    # ------------------------------------------------------------------------------

    data_pins = {}
    for name, row in (("yen", ROW_PAD_P), ("yep", ROW_PAD_N)):
        half.stack(0, 2, steer_base_left, row - 1620, steer_base_left + 480, row + BASE[1])
        half.box(METAL3, LEFT, row - 1400, steer_base_left + 480, row - 1000)
        data_pins[name] = half.box(METAL3, LEFT, row - 1700, LEFT + PIN, row - 700)

    # ------------------------------------------------------------------------------
    # Keep-alive
    # ------------------------------------------------------------------------------

    diode_x, diode_y = DIODE_AT
    strap = gate_strap(half, diode_x, diode_y, 1, 0, 450, 6000)
    half.box(METAL1, diode_x + 900, diode_y + 5900, diode_x + 1060, strap.top)
    half.box(METAL1, strap.left, strap.bottom, diode_x + 1060, strap.top)
    pad = half.box(METAL1, diode_x + 760, diode_y + 6000, diode_x + 1300, strap.top)
    half.box(METAL2, pad.left, pad.bottom, EVEN_STRAP[1], pad.top)
    half.vias(VIAS[0], pad.left, pad.bottom, pad.right, pad.top)

    half.stack(0, 1, diode_x - 45, diode_y + 500, diode_x + 345, diode_y + 1100)
    half.stack(0, 1, sink_x + 835, sink_y + 500, sink_x + 1225, sink_y + 1100)
    half.box(METAL2, sink_x + 835, sink_y + 500, diode_x + 345, sink_y + 1100)

    strap = gate_strap(half, sink_x, sink_y, 2, 880, 500, 4000)
    half.box(METAL1, sink_x - 1000, strap.bottom, strap.right, strap.top)
    half.stack(0, 1, sink_x - 1000, strap.bottom - 100, sink_x - 400, strap.top + 100)
    half.box(METAL2, VBN_WIRE[0], strap.bottom - 100, sink_x - 400, strap.top + 100)
    half.box(METAL2, VBN_WIRE[0], VBN_LINE[0] - 50, VBN_WIRE[1], strap.top + 100)
    half.stack(0, 1, VBN_WIRE[0] - 50, VBN_LINE[0] - 50, VBN_WIRE[1] + 50, VBN_LINE[1] + 50)
    middle.box(METAL1, VBN_WIRE[0] - 50, VBN_LINE[0], -(VBN_WIRE[0] - 50), VBN_LINE[1])
    half.stack(0, 2, VBN_PIN[0], PIN_LOW, VBN_PIN[1], PIN_LOW + PIN)
    vbn_pin = pya.Box(VBN_PIN[0], PIN_LOW, VBN_PIN[1], PIN_LOW + PIN)

    # ------------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------------

    half.commit(cell, True)
    middle.commit(cell, False)

    pins = {
        "yep":   [(METAL3, data_pins["yep"])],
        "yen":   [(METAL3, data_pins["yen"])],
        "yop":   [(METAL3, mirrored(data_pins["yep"]))],
        "yon":   [(METAL3, mirrored(data_pins["yen"]))],
        "cki_p": [(METAL3, clock_pin)],
        "cki_n": [(METAL3, mirrored(clock_pin))],
        "pad_p": [(METAL3, pad_p_pin)],
        "pad_n": [(METAL3, pad_n_pin), (METAL3, mirrored(pad_n_pin))],
        "tail":  [(METAL3, tail_pin)],
        "vbn":   [(METAL3, vbn_pin), (METAL3, mirrored(vbn_pin))],
        "vss":   [(METAL3, pya.Box(LEFT, 0, -LEFT, RAIL_TOP))],
    }
    return cell, pins

# ==============================================================================
# latch.py : CML latch of tap_edge, npn13G2 pairs on one tail
# ==============================================================================

import pya

from common import CONT, GATPOLY, METAL1, METAL2, METAL3, VIA1, VIA2, box, pcell, place, stack, vias

# ------------------------------------------------------------------------------
# Floor plan, nm
# ------------------------------------------------------------------------------

WIDTH        = 34200
HEIGHT       = 32900

NPN_PITCH    = 8550     # PCell bounding box of Nx = 2, rings abutting
NPN_LEFT     = 3350     # PCell origin (first emitter) from its left edge
NPN_BELOW    = 3330     # PCell origin from its lower edge
CLOCK_ROW    = 13400    # lower edge of qc1 and qc2
DATA_ROW     = 20510    # lower edge of qd1, qd2, qh1, qh2
HALF         = 17100    # shift from the track half to the hold half

MOS_AT       = (3750, 2000)
MOS_FINGERS  = 30
MOS_PITCH    = 880
MOS_HEIGHT   = 10000
MOS_LENGTH   = 26700

RES_Y        = 29300
RN_X         = 13800
RP_X         = 19600

RAIL         = 2000
PIN          = 1000

# npn13G2 (Nx = 2) terminals, from its origin
EMITTER      = (-925, -785, 2775, 770)     # Metal2
COLLECTOR    = (-925, 1020, 2775, 1460)    # Metal1
BASE         = (-975, -1260, 2825, -1020)  # Metal1
NPN_CENTRE   = 925

# q buses on Metal2, both across the data row
QN_BUS       = (25600, 26600)
QP_BUS       = (27500, 28500)


def draw_latch(layout):
    cell = layout.create_cell("latch")
    pins = {}

    npn = pcell(layout, "npn13G2", {"Nx": 2})
    mos = pcell(layout, "nmos", {"w": "300u", "l": "0.5u", "ng": MOS_FINGERS})
    res = pcell(layout, "rppd", {"w": "4.5u", "l": "1.46u"})
    tie = pcell(layout, "ptap1", {"w": "1u", "l": "1u"})
    wide_tie = pcell(layout, "ptap1", {"w": "2u", "l": "2u"})

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    clock_y = CLOCK_ROW + NPN_BELOW
    data_y = DATA_ROW + NPN_BELOW
    qc1 = (NPN_PITCH // 2 + NPN_LEFT, clock_y)
    qc2 = (qc1[0] + HALF, clock_y)
    qd1 = (NPN_LEFT, data_y)
    qd2 = (NPN_LEFT + NPN_PITCH, data_y)
    qh1 = (qd1[0] + HALF, data_y)
    qh2 = (qd2[0] + HALF, data_y)

    for origin in (qc1, qc2, qd1, qd2, qh1, qh2):
        place(cell, npn, *origin)

    # The tail (m = 30 of 2 x 5 um) is one PCell of 30 fingers of 10 um, so
    # LVS sees the same total W and L and the extraction lists 30 devices.
    place(cell, mos, *MOS_AT)
    place(cell, res, RN_X, RES_Y)
    place(cell, res, RP_X, RES_Y)

    place(cell, tie, 1000, 500)
    place(cell, tie, 31300, 500)
    place(cell, wide_tie, 16100, 15500)

    # --------------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------------

    vss_rail = box(cell, METAL3, 0, 0, WIDTH, RAIL)
    vcc_rail = box(cell, METAL3, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    pins["vss"] = [(METAL3, vss_rail)]
    pins["vcc"] = [(METAL3, vcc_rail)]

    stack(cell, pya.Box(3750, 300, 32220, 1300), 0, 2)
    stack(cell, pya.Box(1080, 580, 1920, 1420), 0, 2)
    stack(cell, pya.Box(16180, 15580, 18020, 17420), 0, 2)
    box(cell, METAL3, 16600, 0, 17600, 17420)

    for x in (RN_X, RP_X):
        stack(cell, pya.Box(x + 20, 30890, x + 4480, 31500), 0, 2)

    # --------------------------------------------------------------------------
    # Tail transistor
    # --------------------------------------------------------------------------

    mos_x, mos_y = MOS_AT
    for column in range(MOS_FINGERS + 1):
        left = mos_x + 70 + column * MOS_PITCH
        if column % 2 == 0:
            box(cell, METAL1, left, 1300, left + 160, mos_y)
        else:
            box(cell, METAL1, left, mos_y + MOS_HEIGHT, left + 160, 12300)

    # gate strap below the fingers, which the PCell leaves out
    last_gate = mos_x + 340 + (MOS_FINGERS - 1) * MOS_PITCH + 500
    box(cell, GATPOLY, mos_x - 1300, 1550, last_gate, 1900)
    for left in (mos_x - 1100, mos_x - 760):
        box(cell, CONT, left, 1645, left + 160, 1805)
    box(cell, METAL1, mos_x - 1200, 1550, mos_x - 500, 1900)
    box(cell, METAL1, mos_x - 1200, 1550, mos_x - 800, 4100)
    vbn_pin = pya.Box(1950, 3100, 2950, 4100)
    stack(cell, vbn_pin, 0, 2)
    pins["vbn"] = [(METAL3, vbn_pin)]

    # tail bus and its straps up to the clock pair
    tail = pya.Box(mos_x, 12300, mos_x + MOS_LENGTH, 13300)
    box(cell, METAL1, tail.left, tail.bottom, tail.right, tail.top)
    vias(cell, VIA1, tail)
    box(cell, METAL2, tail.left, tail.bottom, tail.right, 14300)
    for x, y in (qc1, qc2):
        box(cell, METAL2, x - 925, tail.bottom, x + 2000, y + EMITTER[1] + 100)

    # --------------------------------------------------------------------------
    # Track and hold halves, the second a copy of the first
    # --------------------------------------------------------------------------

    for shift in (0, HALF):
        clock = (qc1[0] + shift, qc1[1])
        left = (qd1[0] + shift, qd1[1])
        right = (qd2[0] + shift, qd2[1])

        # emitters of the pair to the clock transistor's collector
        box(cell, METAL2, left[0] + EMITTER[2] - 100, data_y - 740, right[0] + EMITTER[0] + 100, data_y + 760)
        link = pya.Box(clock[0] + 175, clock[1] + COLLECTOR[1], clock[0] + 1675, data_y + 760)
        box(cell, METAL1, link.left, link.bottom, link.right, link.top)
        vias(cell, VIA1, pya.Box(link.left, data_y - 740, link.right, link.top))

    # clock bases out to the right lane and up to the pins
    for name, (x, y) in (("ck_p", qc1), ("ck_n", qc2)):
        box(cell, METAL1, x + BASE[2] - 100, y + BASE[1], x + 3700, y + BASE[3])
        pad = pya.Box(x + 3100, y - 1440, x + 3700, y - 840)
        stack(cell, pad, 0, 1)
        vias(cell, VIA2, pad)
        box(cell, METAL3, pad.left, pad.bottom, pad.right, pad.top)
        box(cell, METAL3, x + 3200, pad.bottom, x + 3600, 29300)
        pin = box(cell, METAL3, x + 2900, 28800, x + 3900, 29800)
        pins[name] = [(METAL3, pin)]

    # --------------------------------------------------------------------------
    # Data inputs
    # --------------------------------------------------------------------------

    x, y = qd1
    box(cell, METAL1, x - 1450, y + BASE[1], x + BASE[0], y + BASE[3])
    box(cell, METAL2, 0, y + BASE[1], x - 650, y + BASE[3])
    vias(cell, VIA1, pya.Box(x - 1450, y + BASE[1], x - 650, y + BASE[3]))
    d_p_pin = pya.Box(0, 23200, PIN, 24200)
    box(cell, METAL2, 0, y + BASE[1], PIN, d_p_pin.top)
    vias(cell, VIA2, d_p_pin)
    pins["d_p"] = [(METAL3, box(cell, METAL3, d_p_pin.left, d_p_pin.bottom, d_p_pin.right, d_p_pin.top))]

    x, y = qd2
    box(cell, METAL1, x - 1400, 21900, x - 800, y + BASE[3])
    box(cell, METAL2, 0, 21900, x - 400, 22200)
    vias(cell, VIA1, pya.Box(x - 1400, 21900, x - 800, 22200))
    d_n_pin = pya.Box(0, 20200, PIN, 21200)
    box(cell, METAL2, 0, d_n_pin.bottom, PIN, 22200)
    vias(cell, VIA2, d_n_pin)
    pins["d_n"] = [(METAL3, box(cell, METAL3, d_n_pin.left, d_n_pin.bottom, d_n_pin.right, d_n_pin.top))]

    # --------------------------------------------------------------------------
    # Outputs: collectors, cross-coupled bases and loads
    # --------------------------------------------------------------------------

    start = qd1[0] + COLLECTOR[0]
    box(cell, METAL2, start, QN_BUS[0], WIDTH, QN_BUS[1])
    box(cell, METAL2, start, QP_BUS[0], WIDTH, QP_BUS[1])

    for (x, y), bus in ((qd1, QN_BUS), (qh1, QN_BUS), (qd2, QP_BUS), (qh2, QP_BUS)):
        centre = x + NPN_CENTRE
        box(cell, METAL1, centre - 500, y + COLLECTOR[1], centre + 500, bus[1])
        vias(cell, VIA1, pya.Box(centre - 500, bus[0], centre + 500, bus[1]))

    for (x, y), bus in ((qh1, QP_BUS), (qh2, QN_BUS)):
        box(cell, METAL1, x - 1850, y + BASE[1], x + BASE[0], y + BASE[3])
        box(cell, METAL1, x - 1850, y + BASE[1], x - 1450, bus[1])
        vias(cell, VIA1, pya.Box(x - 1850, bus[0], x - 1450, bus[1]))

    box(cell, METAL1, RN_X + 200, QN_BUS[0], RN_X + 4200, RES_Y - 130)
    vias(cell, VIA1, pya.Box(RN_X + 200, QN_BUS[0], RN_X + 4200, QN_BUS[1]))
    box(cell, METAL1, RP_X + 200, QP_BUS[0] + 100, RP_X + 4300, RES_Y - 130)
    vias(cell, VIA1, pya.Box(RP_X + 200, QP_BUS[0], RP_X + 4300, QP_BUS[1]))

    q_n_pin = pya.Box(WIDTH - PIN, 23900, WIDTH, 24900)
    box(cell, METAL2, q_n_pin.left, q_n_pin.bottom, WIDTH, QN_BUS[1])
    vias(cell, VIA2, q_n_pin)
    pins["q_n"] = [(METAL3, box(cell, METAL3, q_n_pin.left, q_n_pin.bottom, q_n_pin.right, q_n_pin.top))]

    q_p_pin = pya.Box(WIDTH - PIN, 28800, WIDTH, 29800)
    box(cell, METAL2, q_p_pin.left, QP_BUS[0], WIDTH, q_p_pin.top)
    vias(cell, VIA2, q_p_pin)
    pins["q_p"] = [(METAL3, box(cell, METAL3, q_p_pin.left, q_p_pin.bottom, q_p_pin.right, q_p_pin.top))]

    return cell, pins

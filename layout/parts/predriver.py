# ==============================================================================
# predriver.py : main tap pre-driver of tap_edge, units=40
# ==============================================================================

import pya

from common import (CONT, GATPOLY, METAL1, METAL2, METAL3, PSD, VIA1, VIA2,
                    box, pcell, stack, vias)

THICK_OXIDE = (44, 0)
EXT_BLOCK   = (111, 0)

# The p side is drawn above AXIS and the n side is its mirror image below, so
# d_p/d_n and y_p/y_n leave the part at equal lengths.
AXIS   = 30950
WIDTH  = 51000
HEIGHT = AXIS + 28500
RAIL   = 2500

# npn13G2 origins (first emitter), Nx=1 follower and three Nx=4 columns
ROW        = 3330
FOLLOWER_X = 9150
COLUMN_X   = (15850, 28100, 40350)

# resistors over the npn rows keep their EXTBlock 0.35 um off the npn's pSD
LIFT = 350

# bottom of the switch and mirror rows
SWITCH_X = (13000, 31000)
SWITCH_Y = 9200
MIRROR_X = 6000
MIRROR_Y = 2400

# bleed tail contacts sit over the tail risers of columns 1 and 2
BLEED_TAIL_X = (16000, 31000)
PIECES       = 6
PIECE_PITCH  = 2400

PINS_Y = (3600, 4800)


def metal1_boxes(device, trans):
    """Merged Metal1 of a placed device, left to right."""
    region = pya.Region(device.begin_shapes_rec(device.layout().layer(*METAL1)))
    return sorted((polygon.bbox().transformed(trans) for polygon in region.each_merged()),
                  key=lambda shape: (shape.left, shape.bottom))


def gate_fingers(device, trans):
    region = pya.Region(device.begin_shapes_rec(device.layout().layer(*GATPOLY)))
    return sorted((polygon.bbox().transformed(trans) for polygon in region.each_merged()),
                  key=lambda shape: shape.left)


def draw_predriver(layout):
    cell = layout.create_cell("predriver")
    pins = {}

    def put(device, x, y, flip=False):
        trans = pya.Trans(0, flip, x, y)
        cell.insert(pya.CellInstArray(device.cell_index(), trans))
        return trans

    def twin(layer, left, bottom, right, top):
        """A box above the axis (offsets from AXIS) and its mirror image below."""
        box(cell, layer, left, AXIS + bottom, right, AXIS + top)
        box(cell, layer, left, AXIS - top, right, AXIS - bottom)

    def twin_vias(via, left, bottom, right, top):
        vias(cell, via, pya.Box(left, AXIS + bottom, right, AXIS + top))
        vias(cell, via, pya.Box(left, AXIS - top, right, AXIS - bottom))

    def twin_stack(left, bottom, right, top, low, high):
        stack(cell, pya.Box(left, AXIS + bottom, right, AXIS + top), low, high)
        stack(cell, pya.Box(left, AXIS - top, right, AXIS - bottom), low, high)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    follower = pcell(layout, "npn13G2", {"Nx": 1})
    pair     = pcell(layout, "npn13G2", {"Nx": 4})
    r_follow = pcell(layout, "rppd", {"w": "2u", "l": "29u"})
    r_load   = pcell(layout, "rppd", {"w": "8u", "l": "2.36u"})
    r_split  = pcell(layout, "rppd", {"w": "8u", "l": "1.36u"})
    r_bias   = pcell(layout, "rppd", {"w": "8u", "l": "1.91u"})
    # A bent rppd PCell passes LVS at l=14.83u b=5 but the kit's model counts
    # its bends 8 % short, so the bleeds are straight pieces in series.
    r_piece  = pcell(layout, "rppd", {"w": "2u", "l": "18.33u"})
    switch   = pcell(layout, "nmosHV", {"w": "180u", "l": "0.45u", "ng": 20})
    mirror   = pcell(layout, "nmos", {"w": "240u", "l": "0.5u", "ng": 48})
    tie      = pcell(layout, "ptap1", {"w": "1u", "l": "1u"})

    # p side above the axis, n side mirrored below
    put(follower, FOLLOWER_X, AXIS + ROW)                 # qfp
    put(follower, FOLLOWER_X, AXIS - ROW, flip=True)      # qfn
    put(pair, COLUMN_X[0], AXIS + ROW)                    # qx1
    put(pair, COLUMN_X[0], AXIS - ROW, flip=True)         # qx2
    put(pair, COLUMN_X[1], AXIS + ROW)                    # qs2
    put(pair, COLUMN_X[1], AXIS - ROW, flip=True)         # qs1
    put(pair, COLUMN_X[2], AXIS + ROW)                    # qcp
    put(pair, COLUMN_X[2], AXIS - ROW, flip=True)         # qcn

    load_x = COLUMN_X[2] - 1225
    put(r_load, load_x, AXIS + 7720 + LIFT)                      # rlp
    put(r_load, load_x, AXIS - 7720 - LIFT, flip=True)           # rln
    put(r_split, load_x, AXIS + 11300 + LIFT)                    # rcm2
    put(r_bias, load_x, AXIS + 13880 + LIFT)                     # rcm1

    follow_y = AXIS - 29730
    put(r_follow, 200, follow_y)                          # rfn
    put(r_follow, 3200, follow_y)                         # rfp

    # Each bleed is six straight pieces in series, with both ends at the bottom
    piece_contacts = metal1_boxes(r_piece, pya.Trans())
    bleed_y = AXIS + 7110 + LIFT - r_piece.bbox().bottom
    bleed_pads = []
    for tail_x in BLEED_TAIL_X:                           # rbx, rbs
        first_x = tail_x - (PIECES - 1) * PIECE_PITCH - piece_contacts[0].center().x
        contacts = []
        for index in range(PIECES):
            trans = put(r_piece, first_x + index * PIECE_PITCH, bleed_y)
            contacts.append([shape.transformed(trans) for shape in piece_contacts])
        for index in range(PIECES - 1):
            end = 1 - index % 2
            left, right = contacts[index][end], contacts[index + 1][end]
            box(cell, METAL1, left.left, left.bottom, right.right, right.top)
        bleed_pads.append([contacts[0][0], contacts[-1][0]])

        # pSD and EXTBlock are filled over the pieces to avoid the notches
        # left between them
        outline = r_piece.bbox()
        last_x = first_x + (PIECES - 1) * PIECE_PITCH
        box(cell, PSD, first_x - 180, bleed_y + outline.bottom, last_x + 2180, bleed_y + outline.top)
        box(cell, EXT_BLOCK, first_x + outline.left, bleed_y + outline.bottom,
            last_x + outline.right, bleed_y + outline.top)

    switch_trans = [put(switch, x, SWITCH_Y) for x in SWITCH_X]   # mwx, mws
    mirror_trans = put(mirror, MIRROR_X, MIRROR_Y)                 # mt

    # --------------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------------

    rail_vss = box(cell, METAL3, 0, 0, WIDTH, RAIL)
    rail_vcc = box(cell, METAL3, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    pins["vss"] = [(METAL3, rail_vss)]
    pins["vcc"] = [(METAL3, rail_vcc)]

    # --------------------------------------------------------------------------
    # Inputs and followers
    # --------------------------------------------------------------------------

    # base strip out to the pin at the left edge
    twin(METAL1, 6500, 2070, 8175, 2310)
    twin_stack(6500, 1600, 7500, 2600, 0, 1)
    twin_vias(VIA2, 6500, 1600, 7500, 2600)
    pins["d_p"] = [(METAL3, box(cell, METAL3, 0, AXIS + 1600, 7500, AXIS + 2800))]
    pins["d_n"] = [(METAL3, box(cell, METAL3, 0, AXIS - 2800, 7500, AXIS - 1600))]

    # collectors to a vcc riser between the follower and column 1
    twin(METAL1, 8225, 4340, 12400, 4840)
    twin_stack(11200, 4000, 12400, 5000, 0, 2)
    box(cell, METAL3, 11200, AXIS - 5000, 12400, HEIGHT - RAIL)

    # emitter to the pair's base strip
    twin(METAL2, 10075, 2045, 14000, 3300)
    twin(METAL1, 13500, 2070, 14875, 2310)
    twin(METAL1, 13500, 1940, 14000, 2440)
    twin_vias(VIA1, 13500, 1940, 14000, 2440)

    # emitters to the follower loads, whose tops sit just below the axis
    box(cell, METAL2, 3000, AXIS + 3100, 8400, AXIS + 4100)
    box(cell, METAL2, 3220, AXIS - 650, 5180, AXIS + 4100)
    box(cell, METAL2, 220, AXIS - 4100, 8400, AXIS - 3100)
    box(cell, METAL2, 220, AXIS - 4100, 2180, AXIS - 100)
    for left in (220, 3220):
        pad = box(cell, METAL1, left, AXIS - 600, left + 1960, AXIS - 100)
        vias(cell, VIA1, pad)
        stack(cell, pya.Box(left, 100, left + 1960, follow_y - 130), 0, 2)

    # --------------------------------------------------------------------------
    # Selector and cascode
    # --------------------------------------------------------------------------

    # tail bars join each column's two emitters across the axis
    for x in COLUMN_X[:2]:
        box(cell, METAL2, x + 500, AXIS - 2545, x + 5050, AXIS + 2545)

    # Bases cross between columns 1 and 2: a_p on Metal1, a_n on Metal2.
    box(cell, METAL1, 22375, AXIS + 2070, 24700, AXIS + 2310)
    box(cell, METAL1, 24300, AXIS - 2310, 24700, AXIS + 2310)
    box(cell, METAL1, 24300, AXIS - 2310, 27125, AXIS - 2070)
    box(cell, METAL1, 22375, AXIS - 2310, 23200, AXIS - 2070)
    box(cell, METAL1, 26300, AXIS + 2070, 27125, AXIS + 2310)
    for left, bottom in ((22700, -2440), (26300, 1940)):
        pad = box(cell, METAL1, left, AXIS + bottom, left + 500, AXIS + bottom + 500)
        vias(cell, VIA1, pad)
    box(cell, METAL2, 22700, AXIS - 2440, 23200, AXIS + 1200)
    box(cell, METAL2, 22700, AXIS + 800, 26800, AXIS + 1200)
    box(cell, METAL2, 26300, AXIS + 800, 26800, AXIS + 2440)

    # selector collectors to the cascode emitter
    twin(METAL1, 14925, 4350, 38000, 5350)
    twin(METAL2, 35200, 2545, 38000, 5350)
    twin(METAL2, 38000, 2545, COLUMN_X[2] - 925, 4100)
    twin_vias(VIA1, 35200, 4350, 38000, 5350)

    # cascode bases, down from the rcm1/rcm2 tap on Metal3
    box(cell, METAL1, 38100, AXIS - 2310, 39875, AXIS + 2310)
    stack(cell, pya.Box(38100, AXIS - 500, 39100, AXIS + 500), 0, 2)
    box(cell, METAL3, 38100, AXIS - 500, 39100, AXIS + 13750 + LIFT)
    box(cell, METAL1, 38100, AXIS + 12790 + LIFT, load_x + 7980, AXIS + 13750 + LIFT)
    stack(cell, pya.Box(38100, AXIS + 12800 + LIFT, 39100, AXIS + 13750 + LIFT), 0, 2)

    # --------------------------------------------------------------------------
    # Loads and outputs
    # --------------------------------------------------------------------------

    # collector to the load, then out to the pin at the right edge
    twin(METAL1, 42000, 4350, 44250, 7590 + LIFT)
    twin(METAL1, 42000, 5500, WIDTH - 100, 6300)
    twin_stack(49700, 5300, WIDTH - 100, 6500, 0, 2)
    pins["y_p"] = [(METAL3, pya.Box(49700, AXIS + 5300, WIDTH - 100, AXIS + 6500))]
    pins["y_n"] = [(METAL3, pya.Box(49700, AXIS - 6500, WIDTH - 100, AXIS - 5300))]

    # far ends of both loads and rcm2 on one Metal2 bar. Below the axis the
    # strap stays on the contact, clear of the mws drain bar.
    upper = (AXIS + 10210 + LIFT, AXIS + 11170 + LIFT)
    lower = (AXIS - 10510 - LIFT, AXIS - 10210 - LIFT)
    for bottom, top in (upper, lower):
        box(cell, METAL1, load_x + 20, bottom, 49300, top)
        vias(cell, VIA1, pya.Box(47300, bottom, 49300, top))
    box(cell, METAL2, 47300, lower[0], 49300, upper[1])

    # rcm1 to vcc
    bottom = AXIS + 15920 + LIFT
    box(cell, METAL1, load_x + 20, bottom, load_x + 7980, bottom + 680)
    box(cell, METAL2, load_x + 375, bottom, load_x + 7675, HEIGHT)
    vias(cell, VIA1, pya.Box(load_x + 375, bottom, load_x + 7675, bottom + 680))
    vias(cell, VIA2, pya.Box(load_x + 375, HEIGHT - RAIL, load_x + 7675, HEIGHT))

    # --------------------------------------------------------------------------
    # Bleeds
    # --------------------------------------------------------------------------

    # tail risers from the upper emitters, over the collector bar, to Metal1
    for (vss_pad, tail_pad), tail_x in zip(bleed_pads, BLEED_TAIL_X):
        box(cell, METAL2, tail_x - 800, AXIS + 3900, tail_x + 800, AXIS + 6100)
        rise = box(cell, METAL1, tail_x - 800, AXIS + 5600, tail_x + 800, AXIS + 6100)
        vias(cell, VIA1, rise)
        box(cell, METAL1, tail_x - 800, AXIS + 5600, tail_x + 800, tail_pad.top)
        pad = box(cell, METAL1, vss_pad.left, vss_pad.bottom - 300, vss_pad.right, vss_pad.top)
        vias(cell, VIA1, pad)

    vss_bottom = min(pads[0].bottom for pads in bleed_pads) - 300
    vss_top = max(pads[0].top for pads in bleed_pads)
    box(cell, METAL2, 1000, vss_bottom, bleed_pads[1][0].right, vss_top)
    vias(cell, VIA2, pya.Box(8600, vss_bottom, 9400, vss_top))
    cell.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(1000, vss_bottom)))
    vias(cell, VIA1, pya.Box(1000, vss_bottom, 2000, vss_top))

    # vss down to the rail, with ties on the way
    box(cell, METAL3, 8600, 0, 9400, vss_top)
    for y in (14000, 21500):
        cell.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(8500, y)))
        stack(cell, pya.Box(8600, y + 100, 9400, y + 900), 0, 2)

    # --------------------------------------------------------------------------
    # Sign switches
    # --------------------------------------------------------------------------

    # one oxide region over both switches, whose gap is under TGO.e
    box(cell, THICK_OXIDE, SWITCH_X[0] - 270, SWITCH_Y - 520, SWITCH_X[1] + 17170, SWITCH_Y + 9520)

    mid_pads = []
    for trans, riser_x in zip(switch_trans, ((16350, 20900), (31200, 34400))):
        x, y = trans.disp.x, trans.disp.y
        strips = metal1_boxes(switch, trans)
        fingers = gate_fingers(switch, trans)

        # gate strap below the fingers, which the PCell leaves out
        box(cell, GATPOLY, fingers[0].left, y - 500, fingers[-1].right, y - 180)
        for finger in fingers:
            center = finger.center().x
            box(cell, CONT, center - 80, y - 420, center + 80, y - 260)
        box(cell, METAL1, fingers[0].left, y - 470, fingers[-1].right, y - 210)

        # drains up to the tail bar, sources down to the mid plate
        for strip in strips[1::2]:
            box(cell, METAL1, strip.left, strip.top, strip.right, y + 9400)
        box(cell, METAL1, x, y + 9400, x + 16900, y + 10400)
        for strip in strips[0::2]:
            center = strip.center().x
            mid_pads.append(box(cell, METAL1, center - 150, y + 300, center + 150, y + 3500))

        # tail riser from the lower emitters
        box(cell, METAL2, riser_x[0], y + 9400, riser_x[1], AXIS - 3900)
        vias(cell, VIA1, pya.Box(max(riser_x[0], x), y + 9400, riser_x[1], y + 10400))

    # sign_b leaves mwx to the left, sign leaves mws to the right
    fingers = gate_fingers(switch, switch_trans[0])
    box(cell, METAL1, 3200, SWITCH_Y - 470, fingers[0].left, SWITCH_Y - 210)
    fingers = gate_fingers(switch, switch_trans[1])
    box(cell, METAL1, fingers[-1].right, SWITCH_Y - 470, 49900, SWITCH_Y - 210)
    for name, left in (("sign_b", 3200), ("sign", 48700)):
        pad = box(cell, METAL1, left, SWITCH_Y - 600, left + 1200, SWITCH_Y)
        vias(cell, VIA1, pad)
        box(cell, METAL2, left, PINS_Y[0], left + 1200, SWITCH_Y)
        pin = pya.Box(left, PINS_Y[0], left + 1200, PINS_Y[1])
        vias(cell, VIA2, pin)
        pins[name] = [(METAL3, box(cell, METAL3, pin.left, pin.bottom, pin.right, pin.top))]

    # --------------------------------------------------------------------------
    # Tail mirror
    # --------------------------------------------------------------------------

    x, y = MIRROR_X, MIRROR_Y
    strips = metal1_boxes(mirror, mirror_trans)
    fingers = gate_fingers(mirror, mirror_trans)

    # gate strap above the fingers, out to vbn at the left
    box(cell, GATPOLY, fingers[0].left, y + 5180, fingers[-1].right, y + 5500)
    for finger in fingers:
        center = finger.center().x
        box(cell, CONT, center - 80, y + 5260, center + 80, y + 5420)
    box(cell, METAL1, 300, y + 5210, fingers[-1].right, y + 5470)
    pad = box(cell, METAL1, 300, y + 5040, 1500, y + 5640)
    vias(cell, VIA1, pad)
    box(cell, METAL2, 300, PINS_Y[0], 1500, y + 5640)
    pin = pya.Box(300, PINS_Y[0], 1500, PINS_Y[1])
    vias(cell, VIA2, pin)
    pins["vbn"] = [(METAL3, box(cell, METAL3, pin.left, pin.bottom, pin.right, pin.top))]

    # sources down to the rail, drains up to the mid plate
    for strip in strips[0::2]:
        box(cell, METAL1, strip.left, 1900, strip.right, strip.bottom)
    stack(cell, pya.Box(x, 600, x + 42540, 1900), 0, 2)
    for tie_x in (7000, 27000, 47000):
        cell.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(tie_x, 750)))
    for strip in strips[1::2]:
        center = strip.center().x
        mid_pads.append(box(cell, METAL1, center - 150, y + 2500, center + 150, y + 4800))

    # --------------------------------------------------------------------------
    # Mid plate
    # --------------------------------------------------------------------------

    for pad in mid_pads:
        vias(cell, VIA1, pad)
    plate_left = min(pad.left for pad in mid_pads) - 100
    plate_right = max(pad.right for pad in mid_pads) + 100
    box(cell, METAL2, plate_left, y + 2400, plate_right, SWITCH_Y + 3600)

    return cell, pins

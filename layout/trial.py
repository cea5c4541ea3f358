# ==============================================================================
# trial.py : one-device layout trial, npn13G2 pair on rppd and hv switch
# ==============================================================================

import os

import pya

PR_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUTPUT = globals().get("output", "build/layout/trial.gds")
NPN    = globals().get("npn", "fixed")

METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
VIA1        = (19, 0)
METAL2      = (10, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)

# places in nm
NPN_PITCH   = 6700
SWITCH_AT   = (2370, -6000)
LOAD_AT     = (2850, 5400)
TIE_AT      = (370, -7000)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("trial")


def box(layer, left, bottom, right, upper):
    top.shapes(layout.layer(*layer)).insert(pya.Box(left, bottom, right, upper))


def label(text, x, y):
    top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.Text(text, x, y))


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Two fixed single-emitter cells from sg13g2_pr.gds, wired in parallel. With
# -rd npn=pcell the kit's PCell is drawn instead, two emitters in one base.
if NPN == "pcell":
    npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 2})
else:
    library_cells = pya.Layout()
    library_cells.read(PR_GDS)
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(library_cells.cell("npn13G2"))

switch = layout.create_cell("nmosHV", "SG13_dev", {"w": "2u", "l": "0.45u", "ng": 2})
load   = layout.create_cell("rppd",   "SG13_dev", {"w": "1u", "l": "2u"})
tie    = layout.create_cell("ptap1",  "SG13_dev", {"w": "1u", "l": "1u"})

place(npn, 0, 0)
if NPN != "pcell":
    place(npn, NPN_PITCH, 0)
place(switch, *SWITCH_AT)
place(load, *LOAD_AT)
place(tie, *TIE_AT)

# ------------------------------------------------------------------------------
# Emitter pair in parallel
# ------------------------------------------------------------------------------

box(METAL1, -975, -1260, NPN_PITCH + 975, -1020)
box(METAL1, -925, 1010, NPN_PITCH + 925, 1250)
box(METAL2, 925, -300, NPN_PITCH - 925, 300)

# ------------------------------------------------------------------------------
# Collector load
# ------------------------------------------------------------------------------

box(METAL1, 3100, 1010, 3600, LOAD_AT[1] - 130)

# ------------------------------------------------------------------------------
# Emitter switch
# ------------------------------------------------------------------------------

x, y = SWITCH_AT

# emitter down to the drain
box(METAL2, 3100, y + 250, 3600, 300)
box(METAL1, 3200, y + 250, 3500, y + 750)
box(VIA1, 3255, y + 405, 3445, y + 595)

# gate strap, which the PCell leaves out
box(GATPOLY, x + 340, y + 1180, x + 1620, y + 1500)
box(CONT, x + 900, y + 1260, x + 1060, y + 1420)
box(CONT, x + 1240, y + 1260, x + 1400, y + 1420)
box(METAL1, 1000, y + 1210, x + 1620, y + 1470)

# sources to the substrate tie
box(METAL1, x + 70, y - 700, x + 230, y)
box(METAL1, x + 1730, y - 700, x + 1890, y)
box(METAL1, TIE_AT[0] + 80, y - 700, x + 1890, y - 400)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

label("in",  -800, -1140)
label("out", NPN_PITCH + 700, 1130)
label("vcc", LOAD_AT[0] + 500, LOAD_AT[1] + 2280)
label("en",  1100, y + 1340)
label("vss", TIE_AT[0] + 500, TIE_AT[1] + 500)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)

"""IHP SG13G2 layers and the design rules the drawing relies on."""

# GDS layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# Rules in nm
CONT_SIZE = 160
POLY_ENCLOSES_CONT = 70
CONT_ON_POLY_TO_ACTIV = 140
M1_WIDTH = 160
M1_SPACE = 180
M1_WIDE_SPACE = 220
VIA_SIZE = 190
M1_VIA_SIDE = 10
VIA_END = 50
MN_WIDTH = 200
MN_SPACE = 210
NWELL_ENCLOSES_P = 310
NWELL_TO_N = 310
NWELL_ENCLOSES_NTAP = 240
PSD_ENCLOSES_P = 180
ACTIV_SPACE = 210

# Wells. The rule deck grows nBuLay under every NWell wider than 2.99 um in both directions (NWell
# sized by -1.495 um, then by 0.495 um), so each well stays shorter than that.
NWELL_SPACE_OTHER = 1800  # between wells of two nets
NBL_SHRINK = 1495

# Routing pitch for Metal2 to Metal5: a 200 nm wire with via ends leaves 210 nm to the next
PITCH = 500
HALF_WIRE = MN_WIDTH // 2
# A wire end that lands on a via runs past its centre by half the via plus the end enclosure
VIA_REACH = VIA_SIZE // 2 + VIA_END

"""Row template of plhv. Every layout module and the LEF writer take their numbers from here."""

# Grid and site
GRID = 0.005
SITE = "plhv_site"
SITE_WIDTH = 0.48
TRACK = 0.42
TRACKS = 10
HEIGHT = TRACKS * TRACK

# Routing tracks: (direction, pitch, offset)
ROUTING = {
    "Metal1": ("HORIZONTAL", 0.42, 0.0),
    "Metal2": ("VERTICAL", 0.48, 0.24),
    "Metal3": ("HORIZONTAL", 0.42, 0.0),
    "Metal4": ("VERTICAL", 0.48, 0.24),
    "Metal5": ("HORIZONTAL", 0.42, 0.0),
}

# Supply rails, centred on the bottom (VSS) and top (VDD) edges
RAIL_WIDTH = 0.30

# Well and implant bands
# NWell and pSD share one lower edge and run to the top edge and past it.
WELL_EDGE = 2.10

# Device zones (Activ), y ranges
N_ZONE = (0.27, 1.70)
P_ZONE = (2.50, 3.93)

# Clearance of Activ from the left and right cell edges
ACTIV_SIDE = 0.105

# Clearance of any Metal1 but the rails from the left and right cell edges
METAL1_SIDE = 0.09

# Overhang of ThickGateOx, DigiBnd, NWell and pSD past the cell outline
OVERHANG = 0.24

# Taps
TAP_CELL = "pl_tap"
TAP_SITES = 2
TAP_PSD_INSET = 0.155
TAP_PITCH_SITES = 75
TAP_PITCH = TAP_PITCH_SITES * SITE_WIDTH

# Kit layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "DigiBnd": (16, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# Device rules used by the cell generators
GATE_LENGTH_N = 0.45
GATE_LENGTH_P = 0.40
CONT = 0.16
CONT_SPACE = 0.18
CONT_ACTIV_ENCLOSURE = 0.05
CONT_GATE_SPACE = 0.11
CONT_POLY_ENCLOSURE = 0.07
CONT_POLY_ACTIV_SPACE = 0.14
POLY_ENDCAP = 0.18
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_ENDCAP = 0.05


def sites(width):
    """Width in whole sites, or ValueError."""
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > GRID / 2 or count < 1:
        raise ValueError(f"width {width:.3f} um is not a whole number of {SITE_WIDTH} um sites")
    return count


def snap(value):
    return round(round(value / GRID) * GRID, 3)

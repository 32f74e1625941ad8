"""SKY130 layers and the design rules our primitives are drawn to (um)."""

GRID = 0.005
DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "diode": (81, 23),
    "li": (67, 20),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "capm": (89, 44),
    "rpm": (86, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.pin": (72, 16),
    "boundary": (235, 4),
}

# Metal stack in order, with the cut below each metal
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3", "met5": "via4"}

# Cuts: size, spacing, enclosure below and above (all round, and on one axis)
CUTS = {
    "licon": dict(size=0.17, space=0.17),
    "mcon": dict(size=0.17, space=0.19, below=(0.0, 0.0), above=(0.03, 0.06)),
    "via1": dict(size=0.15, space=0.17, below=(0.055, 0.085), above=(0.055, 0.085)),
    "via2": dict(size=0.20, space=0.20, below=(0.04, 0.085), above=(0.065, 0.065)),
    "via3": dict(size=0.20, space=0.20, below=(0.06, 0.09), above=(0.065, 0.065)),
    "via4": dict(size=0.80, space=0.80, below=(0.19, 0.19), above=(0.31, 0.31)),
}

WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60,
         "poly": 0.15, "diff": 0.15, "tap": 0.15, "nwell": 0.84, "npc": 0.27,
         "nsdm": 0.38, "psdm": 0.38, "capm": 1.0}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60,
         "poly": 0.21, "diff": 0.27, "nwell": 1.27, "npc": 0.27,
         "nsdm": 0.38, "psdm": 0.38, "capm": 0.84}
# Spacing next to a wire wider than 3 um
WIDE_SPACE = {"met1": 0.28, "met2": 0.28, "met3": 0.40, "met4": 0.40}
AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}

# Front end
LI_LICON_END = 0.08          # li past a licon on one axis (li.5)
DIFF_LICON = 0.04            # diff or tap around a licon (licon.5a)
DIFF_LICON_END = 0.06        # on one axis (licon.5c)
TAP_LICON_END = 0.12         # tap past its licon on one axis (licon.7)
LICON_GATE = 0.055           # diff licon to gate poly (licon.11)
POLY_LICON = 0.05            # poly around a poly licon (licon.8)
POLY_LICON_END = 0.08        # on one axis (licon.8a)
POLY_LICON_DIFF = 0.19       # poly licon to diff (licon.14)
POLY_LICON_PDIFF = 0.235     # poly licon to p+ diff inside psdm (licon.9 with psdm.5a)
NPC_LICON = 0.10             # npc around a poly licon
NPC_DIFF_LICON = 0.09        # npc to a diff licon (licon.13)
POLY_DIFF = 0.075            # poly to unrelated diff (poly.4)
GATE_EXTENSION = 0.13        # poly past diff (poly.8)
DIFF_EXTENSION = 0.25        # diff past gate (poly.7)
POLYRES_SPACE = 0.48         # poly resistor to poly or diff (poly.9)
IMPLANT_DIFF = 0.125         # nsdm or psdm around diff or tap
NWELL_PDIFF = 0.18           # nwell around p+ diff (diff/tap.8)
NWELL_NTAP = 0.18            # nwell around n-tap (diff/tap.10)
NWELL_NDIFF = 0.34           # nwell to n+ diff (diff/tap.9)
NWELL_PTAP = 0.13            # nwell to p-tap (diff/tap.11)

# Back end
CAPM_MET3 = 0.14             # met3 around capm (capm.3)
CAPM_VIA3 = 0.14             # capm around via3 (capm.4)
CAPM_MET3_SPACE = 0.5        # capm to other met3 (capm.11)
MIM_PLATE_SPACE = 1.2        # between bottom plates (capm.2b)

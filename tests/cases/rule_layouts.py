"""Small layouts for the rule measure tests"""

import sys

import klayout.db as db

# IHP SG13G2 stream layers, typed in from the PDK's layer table
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# contacted substrate tie 1 um wide and 10 um tall at the origin
TIE = [
    ("Activ", 0, 0, 1, 10),
    ("pSD", -0.5, -0.5, 1.5, 10.5),
    ("Cont", 0.42, 4.92, 0.58, 5.08),
]

# N+ strip whose far edge is 30 um from the tie
STRIP = TIE + [("Activ", 5, 0, 31, 10)]

# wide Metal2 line, 1 um by 10 um
WIDE_M2 = ("Metal2", 0, 100, 10, 101)

# shapes as (layer, x0, y0, x1, y1) in um
CASES = {
    "strip": STRIP,
    "strip_and_nwell": STRIP + [("Activ", 100, 0, 110, 10), ("NWell", 99, -1, 111, 11)],
    "strip_and_blocks": STRIP + [
        ("Activ", 100, 0, 110, 10), ("nSD.block", 99, -1, 111, 11),
        ("Activ", 100, 50, 110, 60), ("PWell.block", 99, 49, 111, 61),
    ],
    "strip_and_bare_tap": STRIP + [
        ("Activ", 30, 20, 31, 21), ("pSD", 29.5, 19.5, 31.5, 21.5),
    ],
    "ring": [
        ("Activ", 0, 0, 50, 1), ("Activ", 0, 49, 50, 50),
        ("Activ", 0, 0, 1, 50), ("Activ", 49, 0, 50, 50),
        ("pSD", -0.5, -0.5, 50.5, 1.5), ("pSD", -0.5, 48.5, 50.5, 50.5),
        ("pSD", -0.5, -0.5, 1.5, 50.5), ("pSD", 48.5, -0.5, 50.5, 50.5),
        ("Cont", 0.42, 0.42, 0.58, 0.58),
        ("Activ", 5, 5, 45, 45),
    ],
    "only_nwell": TIE + [("Activ", 5, 0, 15, 10), ("NWell", 4, -1, 16, 11)],
    "m2_close": STRIP + [WIDE_M2, ("Metal2", 4, 101.2, 6, 101.4)],
    "m2_short_run": STRIP + [WIDE_M2, ("Metal2", 9.2, 101.2, 12, 101.4)],
    "m2_narrow": STRIP + [("Metal2", 0, 100, 10, 100.3), ("Metal2", 4, 100.5, 6, 100.7)],
    "m2_both_wide": STRIP + [WIDE_M2, ("Metal2", 0, 101.2, 10, 102.2)],
    "m1_clear": STRIP + [("Metal1", 0, 100, 10, 101), ("Metal1", 4, 101.23, 6, 101.43)],
    "m3_very_wide": STRIP + [("Metal3", 0, 100, 20, 112), ("Metal3", 0, 112.5, 20, 113)],
    "tm2_close": STRIP + [("TopMetal2", 0, 100, 60, 106), ("TopMetal2", 0, 110, 60, 112)],
    "tm2_short_run": STRIP + [("TopMetal2", 0, 100, 60, 106), ("TopMetal2", 20, 110, 60, 112)],
    "tm2_inductor": STRIP + [
        ("TopMetal2", 0, 100, 60, 106), ("IND", -1, 99, 61, 107), ("TopMetal2", 0, 110, 60, 112),
    ],
}


def write(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, x0, y0, x1, y1 in CASES[case]:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2])

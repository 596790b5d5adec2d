# LNA core layout

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/lna_core.gds"

# GDS layers
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "Metal1": 8, "Via1": 19, "Metal2": 10,
    "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
    "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
DRAWING, PIN, TEXT = 0, 2, 25
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}

# rules used (um)
GATE_EXTENSION = 0.18     # Gat.c
CONT = 0.16               # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
CONT_IN_ACTIV = 0.07      # Cnt.c
CONT_IN_POLY = 0.07       # Cnt.d
CONT_TO_GATE = 0.11       # Cnt.f
M1_END = 0.05             # M1.c1
VIA = 0.19                # V1.a to V4.a
VIA_SPACE = 0.22          # V1.b to V4.b
VIA_ARRAY_SPACE = 0.29    # V1.b1 to V4.b1, over 3 by 3
VIA_END = 0.05            # V1.c1 to V4.c1, M2.c1 to M5.c1
METAL_WIDE_SPACE = 0.24   # M2.e to M5.e
PLATE_SPACE = 0.6         # M2.f to M5.f
TOPVIA1 = 0.42            # TV1.a
TOPVIA1_SPACE = 0.42      # TV1.b
TOPVIA1_IN_TM1 = 0.42     # TV1.d, more than TV1.c
TOPVIA2 = 0.9             # TV2.a
TOPVIA2_SPACE = 1.06      # TV2.b
TOPVIA2_IN_TOP = 0.5      # TV2.c, TV2.d
PSD_OVER_ACTIV = 0.03     # pSD.c1

# finger and pair
FINGER_W = 2.5
GATE_L = 0.13
CONTACTED = 0.38          # shared by two fingers
CASCODE_GAP = 0.18        # uncontacted, Gat.b
PERIOD = 2 * (CONTACTED + 2 * GATE_L + CASCODE_GAP)
END_DIFFUSION = CONT_TO_GATE + CONT + CONT_IN_ACTIV
HEAD = CONT + 2 * CONT_IN_POLY
HEAD_GAP = GATE_EXTENSION  # heads start at the end caps, and keep Gat.b (0.18 um) from the other gates
COLUMN = 0.29             # Metal1 over a contact column, wide enough for Via1

# input rows, mirrored in pairs so that neighbours share their gate and cascode zones; with four rows the core's
# centre line is a cascode zone, where the gate feed can leave the spine without cutting the source plates
PAIRS_PER_ROW = 30
ROWS = 4
ROW_PITCH = 5.1
GATE_ZONE = 1.5           # row edge to the shared gate zone's centre line
SOURCE_STRAP = (-GATE_ZONE, 1.4)   # joins the mirrored row's across the gate zone
DRAIN_STRAP = (2.05, 3.0)    # high on the strip, over little of the input gates and sources
GATE_M2 = 1.05            # half height of the gate pad under the spine
GATE_M1 = 1.3             # half width of a gate zone's Metal1
CASCODE_M2 = 0.36
CASCODE_M1 = 0.9

# straps
SPINE = 2.5               # half width of the gate spine at its pads, Metal3 and Metal4
SPINE_NECK = 1.0          # and between them
FEED = 0.6                # half width of the gate feed line
PLATE_X = 13.3
PLATE_Y = 8.4
TANK_X = (14.6, 17.6)
CASCODE_X = (-17.6, -14.6)
RING_X = 13.4
RING_Y = 15.4
RING_W = 0.5
MIRROR_Y = 11.9
IBIAS_X = (19.0, 20.0)
IBIAS_BOTTOM = -72.0
GATE_X = (18.0, 20.0)     # over IBIAS, clear of the tank collector


def nm(value):
    return int(round(value * 1000))


class Frame:
    """Draws in local coordinates, moved by (x, y) and mirrored in y when flip is set."""

    def __init__(self, cell, x=0.0, y=0.0, flip=False):
        self.cell, self.x, self.y, self.flip = cell, x, y, flip

    def at(self, x, y):
        return self.x + x, self.y + (-y if self.flip else y)

    def box(self, name, x0, y0, x1, y1, purpose=DRAWING):
        (ax, ay), (bx, by) = self.at(x0, y0), self.at(x1, y1)
        shape = db.Box(nm(min(ax, bx)), nm(min(ay, by)), nm(max(ax, bx)), nm(max(ay, by)))
        layout = self.cell.layout()
        self.cell.shapes(layout.layer(LAYERS[name], purpose)).insert(shape)
        return shape

    def label(self, name, text, x, y, width=0.5):
        self.box(name, x - width / 2, y - width / 2, x + width / 2, y + width / 2, PIN)
        px, py = self.at(x, y)
        layout = self.cell.layout()
        self.cell.shapes(layout.layer(LAYERS[name], TEXT)).insert(db.Text(text, nm(px), nm(py)))

    def cuts(self, name, x0, y0, x1, y1, size, space):
        """Fill a box with as many cuts as fit, centred. Returns the count."""
        def fit(length, gap):
            return max(0, int((length + gap + 1e-6) // (size + gap)))
        columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
        if name.startswith("Via") and columns > 3 and rows > 3 and space < VIA_ARRAY_SPACE:
            space = VIA_ARRAY_SPACE
            columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
        left = snap(x0 + (x1 - x0 - columns * (size + space) + space) / 2)
        bottom = snap(y0 + (y1 - y0 - rows * (size + space) + space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(name, x, y, x + size, y + size)
        return columns * rows


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def via_array(frame, name, x0, y0, x1, y1):
    """Vias over a box that both metals cover."""
    if name == "TopVia1":
        inset = TOPVIA1_IN_TM1
        return frame.cuts(name, x0 + inset, y0 + inset, x1 - inset, y1 - inset, TOPVIA1, TOPVIA1_SPACE)
    if name == "TopVia2":
        inset = TOPVIA2_IN_TOP
        return frame.cuts(name, x0 + inset, y0 + inset, x1 - inset, y1 - inset, TOPVIA2, TOPVIA2_SPACE)
    return frame.cuts(name, x0 + VIA_END, y0 + VIA_END, x1 - VIA_END, y1 - VIA_END, VIA, VIA_SPACE)


def stack(frame, low, high, x0, y0, x1, y1):
    """Metal from layer low up to layer high over a box, with vias between."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    first, last = metals.index(low), metals.index(high)
    for metal in metals[first:last + 1]:
        frame.box(metal, x0, y0, x1, y1)
    for cut, (below, _) in CUTS.items():
        if first <= metals.index(below) < last:
            via_array(frame, cut, x0, y0, x1, y1)


def contact_column(frame, x, y0, y1):
    """Contacts down a diffusion or poly column, centred on x."""
    frame.cuts("Cont", x - CONT / 2, y0, x + CONT / 2, y1, CONT, CONT_SPACE)


# pair rows

def source_columns():
    first = -PAIRS_PER_ROW / 4 * PERIOD
    return [snap(first + k * PERIOD) for k in range(PAIRS_PER_ROW // 2 + 1)]


def drain_columns():
    return [snap(x + PERIOD / 2) for x in source_columns()[:-1]]


def gate(frame, x, bottom, top):
    frame.box("GatPoly", x, bottom, x + GATE_L, top)


def head(frame, x0, x1, y0):
    """A poly head from x0 to x1 at y0 (its edge nearest the diffusion), with one contact at its middle."""
    y1 = y0 - HEAD if y0 <= 0 else y0 + HEAD
    frame.box("GatPoly", x0, min(y0, y1), x1, max(y0, y1))
    middle, low = (x0 + x1) / 2, min(y0, y1)
    frame.box("Cont", middle - CONT / 2, low + CONT_IN_POLY, middle + CONT / 2, low + CONT_IN_POLY + CONT)
    frame.box("Metal1", middle - CONT / 2 - M1_END, low + CONT_IN_POLY - M1_END,
              middle + CONT / 2 + M1_END, low + CONT_IN_POLY + CONT + M1_END)


def diffusion_column(frame, x, source):
    """Contacts and Metal1 over one contacted diffusion, with Via1 up to its strap."""
    contact_column(frame, x, CONT_IN_ACTIV + 0.08, FINGER_W - CONT_IN_ACTIV - 0.08)
    frame.box("Metal1", x - COLUMN / 2, 0.1, x + COLUMN / 2, FINGER_W - 0.1)
    low, high = SOURCE_STRAP if source else DRAIN_STRAP
    frame.cuts("Via1", x - VIA / 2, max(low, 0.1) + VIA_END, x + VIA / 2, min(high, FINGER_W - 0.1) - VIA_END,
               VIA, VIA_SPACE)


def pair_row(frame):
    """One row of stacked pairs: S G1 n G2 D G2 n G1 S ..., a dummy at each end tied to the source."""
    sources, drains = source_columns(), drain_columns()
    left, right = sources[0], sources[-1]
    reach = CONTACTED / 2 + GATE_L + END_DIFFUSION
    frame.box("Activ", left - reach, 0, right + reach, FINGER_W)
    low_head, high_head = -HEAD_GAP, FINGER_W + HEAD_GAP

    # draw the input fingers, heads below
    inner = CONTACTED / 2
    for k, x in enumerate(sources):
        if k > 0:
            gate(frame, x - inner - GATE_L, low_head - HEAD, FINGER_W + GATE_EXTENSION)
        if k < len(sources) - 1:
            gate(frame, x + inner, low_head - HEAD, FINGER_W + GATE_EXTENSION)
        if k == 0:
            head(frame, x + inner + GATE_L - HEAD, x + inner + GATE_L, low_head)
        elif k == len(sources) - 1:
            head(frame, x - inner - GATE_L, x - inner - GATE_L + HEAD, low_head)
        else:
            head(frame, x - inner - GATE_L, x + inner + GATE_L, low_head)
        diffusion_column(frame, x, True)

    # draw the cascode fingers, heads above
    for x in drains:
        gate(frame, x - inner - GATE_L, -GATE_EXTENSION, high_head + HEAD)
        gate(frame, x + inner, -GATE_EXTENSION, high_head + HEAD)
        head(frame, x - inner - GATE_L, x + inner + GATE_L, high_head)
        diffusion_column(frame, x, False)

    # tie each end dummy's gate and far diffusion to the source
    for side in (-1, 1):
        edge = left if side < 0 else right
        near = edge + side * inner
        dummy = near if side > 0 else near - GATE_L
        gate(frame, dummy, -GATE_EXTENSION, high_head + HEAD)
        middle = dummy + GATE_L / 2
        head(frame, middle - HEAD / 2, middle + HEAD / 2, high_head)
        far = edge + side * (inner + GATE_L + CONT_TO_GATE + CONT / 2)
        diffusion_column(frame, far, True)
        frame.box("Metal1", far - COLUMN / 2, FINGER_W - 0.1, far + COLUMN / 2, high_head + HEAD - CONT_IN_POLY + M1_END)
        reach = HEAD / 2 - CONT_IN_POLY + M1_END
        x0, x1 = min(far - COLUMN / 2, middle - reach), max(far + COLUMN / 2, middle + reach)
        frame.box("Metal1", x0, high_head + CONT_IN_POLY - M1_END, x1, high_head + CONT_IN_POLY + CONT + M1_END)

    # run the drain strap out to the tank collector
    frame.box("Metal2", drains[0] - COLUMN / 2, DRAIN_STRAP[0], TANK_X[1], DRAIN_STRAP[1])


def source_reach():
    """Half the length of a source strap, out over the dummies' far columns."""
    return source_columns()[-1] + CONTACTED / 2 + GATE_L + CONT_TO_GATE + CONT / 2 + COLUMN / 2


def source_strap(y):
    """The source Metal2 of the two rows beside the gate zone at y: one sheet across both rows' sources and the
    zone, with a hole for the gate's pad under the spine."""
    reach, hole, height = source_reach(), SPINE + METAL_WIDE_SPACE, GATE_ZONE + SOURCE_STRAP[1]
    pad = GATE_M2 + METAL_WIDE_SPACE
    return [(-reach, y - height, -hole, y + height), (hole, y - height, reach, y + height),
            (-hole, y + pad, hole, y + height), (-hole, y - height, hole, y - pad)]


def gate_zone(frame, y):
    """The gate Metal1 shared by the two rows beside the centre line y, up to Metal2 under the spine, and the
    source Metal2 over both."""
    sources, edge = source_columns(), CONTACTED / 2 + GATE_L - HEAD / 2 - CONT / 2 - M1_END
    x0, x1 = sources[0] + edge, sources[-1] - edge
    frame.box("Metal1", x0, y - GATE_M1, x1, y + GATE_M1)
    frame.box("Metal2", -SPINE, y - GATE_M2, SPINE, y + GATE_M2)
    via_array(frame, "Via1", -SPINE, y - GATE_M2, SPINE, y + GATE_M2)
    for box in source_strap(y):
        frame.box("Metal2", *box)


def cascode_zone(frame, y):
    """The cascode gate Metal1 and Metal2 shared by the two rows beside y, out to the cascode collector."""
    drains, reach = drain_columns(), CONT / 2 + M1_END
    x0, x1 = drains[0] - reach, drains[-1] + reach
    frame.box("Metal1", x0, y - CASCODE_M1, x1, y + CASCODE_M1)
    frame.box("Metal2", CASCODE_X[0], y - CASCODE_M2, x1, y + CASCODE_M2)
    via_array(frame, "Via1", x0, y - CASCODE_M2, x1, y + CASCODE_M2)


def gate_zones():
    return [(k - (ROWS // 2 - 1) / 2) * 2 * ROW_PITCH for k in range(ROWS // 2)]


def cascode_zones():
    return [y - ROW_PITCH for y in gate_zones()] + [gate_zones()[-1] + ROW_PITCH]


def row_frames(cell):
    """The rows from the bottom, in pairs about each gate zone, the lower one mirrored."""
    return [Frame(cell, 0, y + side * GATE_ZONE, flip=side < 0) for y in gate_zones() for side in (-1, 1)]


# source and gate straps

def source_plates(frame):
    """Metal3 and Metal4 over each pair of rows' source sheet, clear of the gate spine, and Metal5 and TopMetal1
    whole. The drain straps between the sheets get no plate on Metal3 and Metal4, to keep the tank's capacitance
    to the source small."""
    height, notch = GATE_ZONE + SOURCE_STRAP[1], GATE_M2 + PLATE_SPACE
    pad, neck = SPINE + PLATE_SPACE, SPINE_NECK + PLATE_SPACE
    for zone in gate_zones():
        for sx in (-1, 1):
            outer, inner = sorted((sx * pad, sx * PLATE_X)), sorted((sx * neck, sx * pad))
            plates = [(outer[0], zone - height, outer[1], zone + height), (inner[0], zone + notch, inner[1], zone + height),
                      (inner[0], zone - height, inner[1], zone - notch)]
            for x0, y0, x1, y1 in plates:
                frame.box("Metal3", x0, y0, x1, y1)
                frame.box("Metal4", x0, y0, x1, y1)
                via_array(frame, "Via3", x0, y0, x1, y1)
                via_array(frame, "Via4", x0, y0, x1, y1)
                for left, bottom, right, top in source_strap(zone):
                    left, bottom, right, top = max(left, x0), max(bottom, y0), min(right, x1), min(top, y1)
                    if right - left > 0.4 and top - bottom > 0.4:
                        via_array(frame, "Via2", left, bottom, right, top)
    for metal in ("Metal5", "TopMetal1"):
        frame.box(metal, -PLATE_X, -PLATE_Y, PLATE_X, PLATE_Y)
    via_array(frame, "TopVia1", -PLATE_X, -PLATE_Y, PLATE_X, PLATE_Y)


def gate_spine(frame):
    """Metal3 and Metal4 down the centre, wide at each gate pad and narrow where it crosses the drain straps, fed
    at the core's centre by a Metal4 line from the right along the cascode zone."""
    zones = gate_zones()
    pads = [(-SPINE, y - GATE_M2, SPINE, y + GATE_M2) for y in zones]
    necks = [(-SPINE_NECK, low + GATE_M2, SPINE_NECK, high - GATE_M2) for low, high in zip(zones, zones[1:])]
    for box in pads + necks:
        frame.box("Metal3", *box)
        frame.box("Metal4", *box)
        via_array(frame, "Via3", *box)
    for y in zones:
        via_array(frame, "Via2", -SPINE, y - GATE_M2, SPINE, y + GATE_M2)
    frame.box("Metal4", SPINE_NECK, -FEED, GATE_X[1], FEED)


# collectors, ties, mirror

def collectors(frame):
    edge = cascode_zones()[-1] + CASCODE_M2
    frame.box("Metal2", TANK_X[0], -edge, TANK_X[1], edge)
    frame.box("Metal2", CASCODE_X[0], -edge, CASCODE_X[1], edge)


def tie_ring(frame, x, y, width):
    """A substrate tie ring tied to Metal1, inner edge at |x| = x, |y| = y."""
    sides = [(-x - width, -y - width, -x, y + width), (x, -y - width, x + width, y + width),
             (-x, -y - width, x, -y), (-x, y, x, y + width)]
    for x0, y0, x1, y1 in sides:
        frame.box("Activ", x0, y0, x1, y1)
        frame.box("pSD", x0 - PSD_OVER_ACTIV, y0 - PSD_OVER_ACTIV, x1 + PSD_OVER_ACTIV, y1 + PSD_OVER_ACTIV)
        frame.box("Metal1", x0, y0, x1, y1)
        inset = (width - CONT) / 2
        frame.cuts("Cont", x0 + inset, y0 + inset, x1 - inset, y1 - inset, CONT, CONT_SPACE)


def mirror_finger(frame, ring):
    """One Mref finger with M1's geometry, a dummy on each side (one on VSS, one on IBIAS)."""
    inner = CONTACTED / 2
    vss, ibias = -(inner + GATE_L / 2 + inner), inner + GATE_L / 2 + inner
    ends = [vss - inner - GATE_L - CONT_TO_GATE - CONT / 2, ibias + inner + GATE_L + CONT_TO_GATE + CONT / 2]
    reach = ends[1] + CONT / 2 + CONT_IN_ACTIV
    frame.box("Activ", -reach, 0, reach, FINGER_W)
    low_head, high_head = -HEAD_GAP, FINGER_W + HEAD_GAP
    mirror_gate, vss_dummy, ibias_dummy = -GATE_L / 2, vss - inner - GATE_L, ibias + inner

    # draw the gates, the IBIAS heads below and the VSS head above
    gate(frame, mirror_gate, low_head - HEAD, FINGER_W + GATE_EXTENSION)
    head(frame, -HEAD / 2, HEAD / 2, low_head)
    gate(frame, ibias_dummy, low_head - HEAD, FINGER_W + GATE_EXTENSION)
    head(frame, ibias_dummy + GATE_L / 2 - HEAD / 2, ibias_dummy + GATE_L / 2 + HEAD / 2, low_head)
    gate(frame, vss_dummy, -GATE_EXTENSION, high_head + HEAD)
    head(frame, vss_dummy + GATE_L / 2 - HEAD / 2, vss_dummy + GATE_L / 2 + HEAD / 2, high_head)

    # contact the diffusions
    for x in [ends[0], vss, ibias, ends[1]]:
        contact_column(frame, x, CONT_IN_ACTIV + 0.08, FINGER_W - CONT_IN_ACTIV - 0.08)
        frame.box("Metal1", x - COLUMN / 2, 0.1, x + COLUMN / 2, FINGER_W - 0.1)

    # join IBIAS below, and VSS up to the ring
    bottom = low_head - HEAD + CONT_IN_POLY - M1_END
    frame.box("Metal1", -HEAD / 2 + CONT_IN_POLY - M1_END, bottom, ends[1] + COLUMN / 2, low_head - CONT_IN_POLY + M1_END)
    for x in (ibias, ends[1]):
        frame.box("Metal1", x - COLUMN / 2, bottom, x + COLUMN / 2, 0.1)
    frame.box("Metal1", ends[0] - COLUMN / 2, FINGER_W - 0.1, vss + COLUMN / 2, ring)
    return bottom


def mirror(cell):
    """Mref's two fingers above and below the rows, so that their centroid is M1's."""
    for flip in (False, True):
        frame = Frame(cell, 0, -MIRROR_Y if flip else MIRROR_Y, flip)
        bottom = mirror_finger(frame, RING_Y - MIRROR_Y + 0.1)
        frame.box("Metal1", 0, bottom, 1.0, bottom + 0.4)
        frame.box("Metal2", 0, bottom, IBIAS_X[1], bottom + 0.4)
        via_array(frame, "Via1", 0, bottom, 1.0, bottom + 0.4)
    Frame(cell).box("Metal2", IBIAS_X[0], IBIAS_BOTTOM, IBIAS_X[1], BIAS_Y + 1.0)


def input_stage(cell):
    for frame in row_frames(cell):
        pair_row(frame)
    top = Frame(cell)
    for y in gate_zones():
        gate_zone(top, y)
    for y in cascode_zones():
        cascode_zone(top, y)
    source_plates(top)
    gate_spine(top)
    collectors(top)
    tie_ring(top, RING_X, RING_Y, RING_W)
    mirror(cell)


# kit PCells

def kit():
    """Load IHP's PCell library into klayout.db."""
    folder = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [folder, folder + "/pycell4klayout-api/source/python"]
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev


def pcell(cell, name, params, x, y):
    """One kit device with its origin at (x, y)."""
    device = cell.layout().create_cell(name, "SG13_dev", params)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(x), nm(y))))
    return device


def cmim(cell, side, x, y):
    """A square cap_cmim with its MIM's lower left corner at (x, y). Returns its top plate's box.

    The PCell's TopMetal1 is not always the MIM grown by 0.02 um (a 32 um cap's stops 0.25 um short), so the
    landings use the plate as drawn.
    """
    device = pcell(cell, "cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    plate = device.dbbox_per_layer(cell.layout().layer(LAYERS["TopMetal1"], DRAWING))
    return (x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)


def rppd(cell, width, length, x, y):
    """An rppd with its body's lower left corner at (x, y); heads below and above."""
    pcell(cell, "rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)


def landing(frame, plate, x0, y0, x1, y1):
    """TopVia2 from a TopMetal2 box onto a cap's top plate where they overlap."""
    left, bottom = max(x0, plate[0]), max(y0, plate[1])
    right, top = min(x1, plate[2]), min(y1, plate[3])
    return via_array(frame, "TopVia2", left, bottom, right, top)


# passives, MIM lower left corners (um)
BIG = 70.0
COLUMNS_X = (-144.0, -72.0, 0.0, 72.0)
ROW_A_Y, ROW_B_Y = 30.0, 102.0
MIM_RIM = 0.6             # the PCell's Metal5 beyond its MIM
RIM_GAP = 72.0 - BIG - 2 * MIM_RIM
CIN = (36.5, -45.0, -70.0)
CBIAS = (36.5, 26.0, -110.0)
CD = (12.4, 40.0, -30.0)
C2 = (18.0, 40.0, -52.0)
C1 = (32.0, 66.0, -30.0)

# resistor band and routes
RDAMP_X = (10.0, 82.0)
RDAMP_Y = 25.0
RCG = (-30.0, 14.0)
RBIG = (21.5, -64.0)
RBLEED = (103.0, -55.0)
RTANK = (118.0, 6.0)
VDD_BAR = (21.5, 23.5)
VDD_SIDES = (-150.0, 150.0)
VDD_TOP = (160.0, 168.0)
CASCODE_TM2 = (-17.6, -15.0)
TANK_TM2 = (-4.0, 2.0)


def decoupling(cell):
    """The eight 70 um caps above the core on one Metal5 sheet (VSS), and their top plates' nets."""
    frame = Frame(cell)
    plates = {}
    names = [["Ccg1", "Ccg2", "Cdec3", "Cdec4"], ["Cdec1", "Cdec2", "Cdec5", "Cdec6"]]
    for row, y in enumerate((ROW_A_Y, ROW_B_Y)):
        for column, x in enumerate(COLUMNS_X):
            plates[names[row][column]] = cmim(cell, BIG, x, y)
            if column:
                frame.box("Metal5", x - MIM_RIM - RIM_GAP, y - MIM_RIM, x - MIM_RIM, y + BIG + MIM_RIM)
    left, right = COLUMNS_X[0] - MIM_RIM, COLUMNS_X[-1] + BIG + MIM_RIM
    frame.box("Metal5", left, ROW_A_Y + BIG + MIM_RIM, right, ROW_B_Y - MIM_RIM)

    # bring VSS from the tie ring up to the sheet
    frame.box("Metal1", -8.0, RING_Y, 8.0, RING_Y + 2.2)
    stack(frame, "Metal1", "Metal5", -8.0, RING_Y + 0.2, 8.0, RING_Y + 2.2)
    frame.box("Metal5", -8.0, RING_Y + 0.2, 8.0, ROW_A_Y)

    # join the cascode collector to Ccg1 and Ccg2
    x0, x1 = CASCODE_TM2
    stack(frame, "Metal2", "TopMetal2", x0, 4.0, x1, 10.5)
    frame.box("TopMetal2", x0, 4.0, x1, 45.0)
    frame.box("TopMetal2", COLUMNS_X[0] + 4.0, 32.0, x1, 38.0)
    for name in ("Ccg1", "Ccg2"):
        landing(frame, plates[name], COLUMNS_X[0] + 4.0, 32.0, x1, 38.0)

    # place Rcg from the cascode gate to VDD
    x, y = RCG
    rppd(cell, 0.5, 3.8, x, y)
    frame.box("Metal1", x - 1.0, y - 2.5, x + 1.5, y - 0.13)
    stack(frame, "Metal1", "TopMetal2", x - 1.0, y - 2.5, x + 1.5, y - 0.5)
    frame.box("TopMetal2", x - 1.0, y - 2.5, x1, y - 0.5)
    frame.box("Metal1", x - 1.0, y + 3.8 + 0.13, x + 1.5, y + 6.5)
    stack(frame, "Metal1", "TopMetal2", x - 1.0, y + 4.5, x + 1.5, y + 6.5)
    frame.box("TopMetal2", VDD_SIDES[0], y + 4.5, x + 1.5, y + 6.5)

    # place the damping resistors, VDD below and Cdec3 or Cdec4 above
    for x, name in zip(RDAMP_X, ("Cdec3", "Cdec4")):
        rppd(cell, 20.0, 0.5, x, RDAMP_Y)
        frame.box("Metal1", x + 0.02, VDD_BAR[0], x + 19.98, RDAMP_Y - 0.13)
        stack(frame, "Metal1", "TopMetal2", x + 0.5, VDD_BAR[0], x + 19.5, VDD_BAR[1])
        frame.box("Metal1", x + 0.02, RDAMP_Y + 0.5 + 0.13, x + 19.98, 27.8)
        stack(frame, "Metal1", "TopMetal2", x + 0.5, 25.8, x + 19.5, 27.8)
        frame.box("TopMetal2", x + 0.5, 25.8, x + 19.5, 40.0)
        landing(frame, plates[name], x + 0.5, 25.8, x + 19.5, 40.0)

    # join VDD over the upper caps, down both sides and under the resistors
    left, right = VDD_SIDES
    frame.box("TopMetal2", left, VDD_TOP[0], right, VDD_TOP[1])
    for name in ("Cdec1", "Cdec2", "Cdec5", "Cdec6"):
        landing(frame, plates[name], left, VDD_TOP[0], right, VDD_TOP[1])
    frame.box("TopMetal2", left, RCG[1] + 4.5, left + 4.0, VDD_TOP[1])
    frame.box("TopMetal2", right - 4.0, VDD_BAR[0], right, VDD_TOP[1])
    frame.box("TopMetal2", RDAMP_X[0] + 0.5, VDD_BAR[0], right, VDD_BAR[1])
    frame.label("TopMetal2", "VDD", 0, sum(VDD_TOP) / 2, 2.0)


def output_match(cell):
    """Cd, C1 and Rtank on the tank, C2 and Rbleed on RFOUT, their VSS joined to the decoupling sheet."""
    frame = Frame(cell)
    cd, c2, c1 = (cmim(cell, *cap) for cap in (CD, C2, C1))

    # take the tank from its collector up to TopMetal2, over to C1 and down to Cd
    stack(frame, "Metal2", "TopMetal2", TANK_X[0] + 0.4, 4.0, TANK_X[1], 10.5)
    frame.box("TopMetal2", TANK_X[0] + 0.4, TANK_TM2[0], TANK_X[1], 10.5)
    frame.box("TopMetal2", TANK_X[0] + 0.4, TANK_TM2[0], c1[2] - 2.0, TANK_TM2[1])
    landing(frame, c1, c1[0], TANK_TM2[0], c1[2] - 2.0, TANK_TM2[1])
    frame.box("TopMetal2", cd[0] + 2.0, cd[1] + 2.0, cd[2] - 2.0, TANK_TM2[1])
    landing(frame, cd, cd[0] + 2.0, cd[1] + 2.0, cd[2] - 2.0, TANK_TM2[1])

    # join the VSS plates of Cd, C2 and Cbias to the decoupling sheet
    frame.box("Metal5", c2[0] - MIM_RIM, c2[3], c2[2] + MIM_RIM, cd[1])
    frame.box("Metal5", cd[2] - 2.0, cd[3], cd[2] + MIM_RIM, ROW_A_Y)
    frame.box("Metal5", c2[0] - MIM_RIM, CBIAS[2] + CBIAS[0], c2[2] + MIM_RIM, c2[1])

    # bring RFOUT from C1's bottom plate out to a pad and over to C2's top plate
    pad = (c1[2] - 10.0, c1[1] - 8.0, c1[2], c1[1] - 3.0)
    frame.box("Metal5", pad[0], pad[1], c1[2] + MIM_RIM, c1[1])
    frame.box("TopMetal1", *pad)
    via_array(frame, "TopVia1", *pad)
    frame.box("TopMetal2", c2[0] + 2.0, pad[1] - 2.0, pad[2], pad[3])
    via_array(frame, "TopVia2", *pad)
    landing(frame, c2, c2[0] + 2.0, pad[1] - 2.0, pad[2], pad[3])
    frame.label("TopMetal2", "RFOUT", pad[0] - 5.0, pad[1] - 0.5, 2.0)

    # place Rtank from the tank strap up to the VDD bar
    x, y = RTANK
    rppd(cell, 3.0, 12.0, x, y)
    frame.box("TopMetal2", c1[2] - 2.0, TANK_TM2[0], x + 3.5, TANK_TM2[1])
    frame.box("TopMetal2", x - 0.5, TANK_TM2[0], x + 3.5, y - 0.5)
    frame.box("Metal1", x - 0.5, y - 2.5, x + 3.5, y - 0.13)
    stack(frame, "Metal1", "TopMetal2", x - 0.5, y - 2.5, x + 3.5, y - 0.5)
    frame.box("Metal1", x - 0.5, y + 12.13, x + 3.5, VDD_BAR[1])
    stack(frame, "Metal1", "TopMetal2", x - 0.5, VDD_BAR[0], x + 3.5, VDD_BAR[1])

    # place Rbleed from RFOUT to VSS
    x, y = RBLEED
    rppd(cell, 0.5, 19.0, x, y)
    frame.box("Metal1", x - 0.5, y + 19.13, x + 1.0, pad[3] - 0.5)
    stack(frame, "Metal1", "Metal5", x - 0.5, pad[1] + 2.0, x + 1.0, pad[3] - 0.5)
    frame.box("Metal5", pad[2], pad[1] + 2.0, x + 1.0, pad[3] - 0.5)
    frame.box("Metal1", x - 0.5, y - 2.5, x + 1.0, y - 0.13)
    stack(frame, "Metal1", "Metal5", x - 0.5, y - 2.5, x + 1.0, y - 0.5)
    frame.box("Metal5", c2[2] - 6.0, y - 2.5, x + 1.0, y - 0.5)


def input_match(cell):
    """Cin from RFIN to the gate, Rbig and Cbias on IBIAS."""
    frame = Frame(cell)
    cin, cbias = cmim(cell, *CIN), cmim(cell, *CBIAS)

    # run the gate feed down and across to Cin's bottom plate
    x0, x1 = GATE_X
    for metal in ("Metal3", "Metal4"):
        frame.box(metal, x0, -46.0, x1, FEED)
        frame.box(metal, cin[2] - 1.5, -31.0, x1, -29.0)
    via_array(frame, "Via3", x0, -46.0, x1, -2.0)
    stack(frame, "Metal3", "Metal5", cin[2] - 1.5, cin[3] - 0.1, cin[2] + 0.5, -29.0)

    # land RFIN on Cin's top plate
    frame.box("TopMetal2", cin[0] + 5.0, cin[3] - 16.0, cin[2] - 5.0, cin[3] - 4.0)
    landing(frame, cin, cin[0] + 5.0, cin[3] - 16.0, cin[2] - 5.0, cin[3] - 4.0)
    frame.label("TopMetal2", "RFIN", (cin[0] + cin[2]) / 2, cin[3] - 10.0, 2.0)

    # place Rbig, gate above and IBIAS below
    x, y = RBIG
    rppd(cell, 0.5, 19.0, x, y)
    frame.box("Metal1", x - 0.5, y + 19.13, x + 1.5, y + 21.0)
    stack(frame, "Metal1", "Metal3", x - 0.5, y + 19.2, x + 1.5, y + 21.0)
    frame.box("Metal3", x0, y + 19.0, x + 1.5, y + 21.0)
    frame.box("Metal4", x0, y + 19.0, x1, y + 21.0)
    frame.box("Metal1", IBIAS_X[0], y - 1.6, x + 0.5, y - 0.13)
    via_array(frame, "Via1", IBIAS_X[0], y - 1.6, IBIAS_X[1], y - 0.13)

    # take IBIAS down to Cbias's top plate
    stack(frame, "Metal2", "TopMetal2", IBIAS_X[0] - 0.5, IBIAS_BOTTOM, IBIAS_X[1] + 1.5, IBIAS_BOTTOM + 4.0)
    frame.box("TopMetal2", IBIAS_X[0] - 0.5, cbias[3] - 6.0, cbias[0] + 18.0, IBIAS_BOTTOM + 4.0)
    landing(frame, cbias, IBIAS_X[0] - 0.5, cbias[3] - 6.0, cbias[0] + 18.0, IBIAS_BOTTOM + 4.0)
    frame.label("Metal2", "IBIAS", sum(IBIAS_X) / 2, -30.0, 0.8)


# enable inverter and Moff
BIAS_X, BIAS_Y = 23.0, 12.5
INVERTER_X = 27.0


def gate_head(frame, x0, x1, y):
    """A 0.3 um poly bar across x0 to x1 with its top at y, one contact at its middle, Metal1 over it."""
    frame.box("GatPoly", x0, y - HEAD, x1, y)
    middle = (x0 + x1) / 2
    frame.box("Cont", middle - CONT / 2, y - HEAD + CONT_IN_POLY, middle + CONT / 2, y - CONT_IN_POLY)
    frame.box("Metal1", middle - CONT / 2 - M1_END, y - HEAD + 0.02, middle + CONT / 2 + M1_END, y - 0.02)


def enable(cell):
    """Moff beside the inverter, a substrate tie below both, the inverter's VDD up to Rdamp1's VDD."""
    frame = Frame(cell)
    x, y = BIAS_X, BIAS_Y

    # place Moff, two 1 um fingers with the drain in the middle on IBIAS
    pcell(cell, "nmos", {"w": "2u", "l": "0.13u", "ng": "2"}, x, y)
    gate_head(frame, x + 0.34, x + 0.98, y - GATE_EXTENSION)
    frame.box("Metal1", x + 0.52, y + 0.2, x + 0.80, y + 0.95)
    via_array(frame, "Via1", x + 0.47, y + 0.15, x + 0.85, y + 1.0)
    frame.box("Metal2", IBIAS_X[0], y + 0.15, x + 0.85, y + 1.0)
    frame.box("Metal1", x + 0.07, y + 1.0, x + 0.23, y + 1.5)
    frame.box("Metal1", x + 1.09, y + 1.0, x + 1.25, y + 1.5)
    frame.box("Metal1", x + 0.07, y + 1.2, x + 1.25, y + 1.5)
    frame.box("Metal1", x + 0.07, y - 1.5, x + 0.23, y)

    # place the inverter, gates joined, EN head between them
    xi = INVERTER_X
    pcell(cell, "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, xi, y)
    pcell(cell, "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, xi, y + 3.0)
    frame.box("GatPoly", xi + 0.34, y + 0.68, xi + 0.47, y + 2.82)
    frame.box("GatPoly", xi + 0.34, y + 1.55, xi + 0.74, y + 1.85)
    frame.box("Cont", xi + 0.51, y + 1.62, xi + 0.67, y + 1.78)
    frame.box("Metal1", xi + 0.46, y + 1.57, xi + 1.3, y + 1.83)
    via_array(frame, "Via1", xi + 0.95, y + 1.4, xi + 1.35, y + 2.0)
    frame.box("Metal1", xi + 0.95, y + 1.4, xi + 1.35, y + 2.0)
    frame.box("Metal2", xi + 0.95, y + 1.4, xi + 4.0, y + 2.0)
    frame.label("Metal2", "EN", xi + 3.5, y + 1.7, 0.4)

    # join ENB from both drains to Moff's gate head
    frame.box("Metal1", xi + 0.07, y - 0.9, xi + 0.23, y + 4.0)
    frame.box("Metal1", x + 0.53, y - 0.9, xi + 0.23, y - 0.6)
    frame.box("Metal1", x + 0.53, y - 0.9, x + 0.79, y - GATE_EXTENSION - 0.02)

    # tie the substrate below both, VSS to the ring
    tie = (x - 0.2, y - 2.7, xi + 1.2, y - 2.1)
    frame.box("Activ", *tie)
    frame.box("pSD", tie[0] - PSD_OVER_ACTIV, tie[1] - PSD_OVER_ACTIV, tie[2] + PSD_OVER_ACTIV, tie[3] + PSD_OVER_ACTIV)
    frame.cuts("Cont", tie[0] + 0.1, tie[1] + 0.22, tie[2] - 0.1, tie[3] - 0.22, CONT, CONT_SPACE)
    frame.box("Metal1", RING_X, tie[1], tie[2], y - 1.5)
    frame.box("Metal1", xi + 0.58, y - 1.5, xi + 0.74, y)

    # tie the pmos well, VDD up to Rdamp1's VDD
    well = (xi + 1.2, y + 3.1, xi + 1.9, y + 3.9)
    frame.box("NWell", xi - 0.31, y + 2.69, well[2] + 0.4, y + 4.31)
    frame.box("Activ", *well)
    frame.cuts("Cont", well[0] + 0.1, well[1] + 0.1, well[2] - 0.1, well[3] - 0.1, CONT, CONT_SPACE)
    frame.box("Metal1", xi + 0.58, y + 3.7, well[2], y + 4.0)
    frame.box("Metal1", well[0], well[1], well[2], VDD_BAR[0] + 0.5)


def probe_label(cell):
    """Name one cascode node as the schematic does (xu1's n1), so that benches can probe it on the extracted core.

    The node is uncontacted diffusion with no metal, and the 120 pairs are alike, so extraction would otherwise
    name it by its place. The label lies on Activ, where Magic reads diffusion labels.
    """
    row = row_frames(cell)[ROWS // 2]
    x = source_columns()[0] + CONTACTED / 2 + GATE_L + CASCODE_GAP / 2
    px, py = row.at(x, FINGER_W / 2)
    cell.shapes(cell.layout().layer(LAYERS["Activ"], DRAWING)).insert(db.Text("xstage/xu1/n1", nm(px), nm(py)))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    kit()
    cell = layout.create_cell("lna_core")

    # draw the blocks
    input_stage(cell)
    probe_label(cell)
    decoupling(cell)
    output_match(cell)
    input_match(cell)
    enable(cell)

    # label the ports that no block labels
    top = Frame(cell)
    top.label("TopMetal1", "SRC", 0, 0, 4.0)
    top.label("Metal2", "TANK", sum(TANK_X) / 2, -4.0, 2.0)
    top.label("Metal1", "VSS", 0, RING_Y + RING_W / 2, 0.4)

    # write the GDS
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"lna_core: wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

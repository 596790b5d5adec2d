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
GATE_SPACE = 0.18         # Gat.b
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
HEAD_GAP = GATE_EXTENSION  # heads start at the end caps, clear of the other gates by Gat.b
COLUMN = 0.29             # Metal1 over a contact column, wide enough for Via1

# input rows, rows mirrored in pairs so that neighbours share their gate and cascode zones
PAIRS_PER_ROW = 20
ROWS = 6
ROW_PITCH = 5.1
GATE_ZONE = 1.5           # row edge to the shared gate zone's centre line
SOURCE_STRAP = (-0.5, 1.4)
DRAIN_STRAP = (1.64, 2.7)
GATE_M2 = 0.76            # half width of a gate zone's Metal2
GATE_M1 = 1.3             # half width of a gate zone's Metal1
CASCODE_M2 = 0.66
CASCODE_M1 = 0.9

# straps
SPINE = 1.5               # half width of the gate spine, Metal3 and Metal4
FEED = 0.6                # half width of the gate feed line
PLATE_X = 9.2
PLATE_Y = 14.0
TANK_X = (10.5, 13.5)
CASCODE_X = (-13.5, -10.5)
RING_X = 9.3
RING_Y = 20.8
RING_W = 0.5
MIRROR_Y = 17.3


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

    # input fingers, heads below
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

    # cascode fingers, heads above
    for x in drains:
        gate(frame, x - inner - GATE_L, -GATE_EXTENSION, high_head + HEAD)
        gate(frame, x + inner, -GATE_EXTENSION, high_head + HEAD)
        head(frame, x - inner - GATE_L, x + inner + GATE_L, high_head)
        diffusion_column(frame, x, False)

    # end dummies, gate and far diffusion on the source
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

    # source and drain straps
    far = right + inner + GATE_L + CONT_TO_GATE + CONT / 2 + COLUMN / 2
    frame.box("Metal2", -far, SOURCE_STRAP[0], far, SOURCE_STRAP[1])
    frame.box("Metal2", drains[0] - COLUMN / 2, DRAIN_STRAP[0], TANK_X[1], DRAIN_STRAP[1])


def gate_zone(frame, y):
    """The gate Metal1 and Metal2 shared by the two rows beside the centre line y."""
    sources = source_columns()
    x0, x1 = sources[0] + 0.04, sources[-1] - 0.04
    frame.box("Metal1", x0, y - GATE_M1, x1, y + GATE_M1)
    frame.box("Metal2", x0, y - GATE_M2, x1, y + GATE_M2)
    via_array(frame, "Via1", x0, y - GATE_M2, x1, y + GATE_M2)


def cascode_zone(frame, y):
    """The cascode gate Metal1 and Metal2 shared by the two rows beside y, out to the cascode collector."""
    drains = source_columns()[:-1]
    x0, x1 = drains[0] + PERIOD / 2 - 0.13, drains[-1] + PERIOD / 2 + 0.13
    frame.box("Metal1", x0, y - CASCODE_M1, x1, y + CASCODE_M1)
    frame.box("Metal2", CASCODE_X[0], y - CASCODE_M2, x1, y + CASCODE_M2)
    via_array(frame, "Via1", x0, y - CASCODE_M2, x1, y + CASCODE_M2)


def row_frames(cell):
    """The rows from the bottom, mirrored in pairs, with a gate zone on the core's centre line."""
    frames = []
    for index in range(ROWS):
        offset = index - ROWS // 2
        pair, second = divmod(offset, 2)
        if second == 0:
            frames.append(Frame(cell, 0, GATE_ZONE + pair * 2 * ROW_PITCH))
        else:
            frames.append(Frame(cell, 0, (pair + 1) * 2 * ROW_PITCH - GATE_ZONE, flip=True))
    return frames


def gate_zones():
    return [k * 2 * ROW_PITCH for k in range(-(ROWS // 4), ROWS // 4 + 1)]


def cascode_zones():
    first = -ROWS // 2 * ROW_PITCH
    return [first + k * 2 * ROW_PITCH for k in range(ROWS // 2 + 1)]


# source and gate straps

def source_plates(frame):
    """Metal3 and Metal4 plates in four quarters around the gate spine and feed line, Metal5 and TopMetal1 whole."""
    gap_x, gap_y = SPINE + PLATE_SPACE, FEED + PLATE_SPACE
    quarters = [(sx, sy) for sx in (-1, 1) for sy in (-1, 1)]
    for sx, sy in quarters:
        x0, x1 = sorted((sx * gap_x, sx * PLATE_X))
        y0, y1 = sorted((sy * gap_y, sy * PLATE_Y))
        frame.box("Metal3", x0, y0, x1, y1)
        frame.box("Metal4", x0, y0, x1, y1)
        via_array(frame, "Via3", x0, y0, x1, y1)
        via_array(frame, "Via4", x0, y0, x1, y1)
        for row in row_frames(frame.cell):
            low, high = sorted(row.at(0, y)[1] for y in SOURCE_STRAP)
            bottom, top = max(low, y0), min(high, y1)
            if top - bottom > 0.4:
                source_columns_x = source_columns()
                reach = source_columns_x[-1] + CONTACTED / 2 + GATE_L + CONT_TO_GATE + CONT / 2 + COLUMN / 2
                left, right = max(x0, -reach), min(x1, reach)
                via_array(frame, "Via2", left, bottom, right, top)
    frame.box("Metal5", -PLATE_X, -PLATE_Y, PLATE_X, PLATE_Y)
    frame.box("TopMetal1", -PLATE_X, -PLATE_Y, PLATE_X, PLATE_Y)
    via_array(frame, "TopVia1", -PLATE_X, -PLATE_Y, PLATE_X, PLATE_Y)


def gate_spine(frame):
    """Metal3 and Metal4 down the centre, fed at the centre by a line from the right."""
    zones = gate_zones()
    y0, y1 = zones[0] - GATE_M2, zones[-1] + GATE_M2
    frame.box("Metal3", -SPINE, y0, SPINE, y1)
    frame.box("Metal4", -SPINE, y0, SPINE, y1)
    via_array(frame, "Via3", -SPINE, y0, SPINE, y1)
    for y in zones:
        via_array(frame, "Via2", -SPINE, y - GATE_M2, SPINE, y + GATE_M2)
    frame.box("Metal3", SPINE, -FEED, TANK_X[1] + 1.0, FEED)
    frame.box("Metal4", SPINE, -FEED, TANK_X[1] + 1.0, FEED)


# collectors, ties, mirror

def collectors(frame):
    top = PLATE_Y + 0.4
    frame.box("Metal2", TANK_X[0], -top, TANK_X[1], top)
    edge = cascode_zones()[-1] + CASCODE_M2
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

    # gates, the IBIAS heads below and the VSS head above
    gate(frame, mirror_gate, low_head - HEAD, FINGER_W + GATE_EXTENSION)
    head(frame, -HEAD / 2, HEAD / 2, low_head)
    gate(frame, ibias_dummy, low_head - HEAD, FINGER_W + GATE_EXTENSION)
    head(frame, ibias_dummy + GATE_L / 2 - HEAD / 2, ibias_dummy + GATE_L / 2 + HEAD / 2, low_head)
    gate(frame, vss_dummy, -GATE_EXTENSION, high_head + HEAD)
    head(frame, vss_dummy + GATE_L / 2 - HEAD / 2, vss_dummy + GATE_L / 2 + HEAD / 2, high_head)

    # diffusion columns
    for x in [ends[0], vss, ibias, ends[1]]:
        contact_column(frame, x, CONT_IN_ACTIV + 0.08, FINGER_W - CONT_IN_ACTIV - 0.08)
        frame.box("Metal1", x - COLUMN / 2, 0.1, x + COLUMN / 2, FINGER_W - 0.1)

    # IBIAS below, VSS up to the ring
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
        frame.box("Metal2", 0, bottom, 16.0, bottom + 0.4)
        via_array(frame, "Via1", 0, bottom, 1.0, bottom + 0.4)
    Frame(cell).box("Metal2", 15.0, -MIRROR_Y, 16.0, MIRROR_Y)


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


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lna_core")
    input_stage(cell)
    top = Frame(cell)
    top.label("TopMetal1", "SRC", 0, 0, 4.0)
    top.label("Metal3", "GATE", TANK_X[1] + 0.5, 0, 1.0)
    top.label("Metal2", "TANK", sum(TANK_X) / 2, 0, 2.0)
    top.label("Metal2", "CASC", sum(CASCODE_X) / 2, 0, 2.0)
    top.label("Metal1", "VSS", 0, RING_Y + RING_W / 2, 0.4)
    top.label("Metal2", "IBIAS", 15.5, 0, 0.8)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"lna_core: wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

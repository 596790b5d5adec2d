# Strap resistance of the input fingers

import os
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lna_core as core  # noqa: E402

# typical sheet resistance (ohm/sq) and resistance of one cut (ohm), from the kit's Magic extraction rules
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
METALS = list(SHEET)
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# raster over the input rows, one via pitch a cell, with cell edges on the core's centre lines
CELL = 0.41
HALF_X = CELL * round((core.PLATE_X + 0.6) / CELL)
HALF_Y = CELL * round((max(core.PLATE_Y, core.cascode_zones()[-1] + core.CASCODE_M1) + 0.6) / CELL)
WINDOW = (-HALF_X, -HALF_Y, HALF_X, HALF_Y)
TAP = 1e6                 # siemens from a tap to the cells it lands on


class Net:
    """One net's metal and cuts inside the window, as drawn."""

    def __init__(self, tracer, layers, net):
        window = db.Region(db.Box(*(core.nm(value) for value in WINDOW)))
        self.metal = {name: tracer.shapes_of_net(net, layers[name], True) & window for name in METALS}
        self.cuts = {name: tracer.shapes_of_net(net, layers[name], True) & window for name in CUTS}


def trace(path):
    """Connect Metal1 to TopMetal2 through their cuts. Diffusion and poly are left out, since one diffusion strip
    holds a whole row's sources and drains."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: tracer.make_layer(layout.layer(core.LAYERS[name], core.DRAWING), name) for name in METALS + CUTS}
    for name in METALS + CUTS:
        tracer.connect(layers[name])
    for below, cut, above in zip(METALS, CUTS, METALS[1:]):
        tracer.connect(layers[below], layers[cut])
        tracer.connect(layers[cut], layers[above])
    tracer.extract_netlist()
    return tracer, layers


def probe(tracer, layers, metal, x, y):
    net = tracer.probe_net(layers[metal], db.DPoint(x, y))
    if net is None:
        raise SystemExit(f"straps: no {metal} at ({x}, {y})")
    return net


class Grid:
    """A resistor network on a square raster: one node for each cell that a metal covers, sheet resistance
    between neighbouring cells of one metal, and each cell's cuts between metals."""

    def __init__(self, net):
        x0, y0, x1, y1 = WINDOW
        self.columns, self.rows = int(round((x1 - x0) / CELL)), int(round((y1 - y0) / CELL))
        self.index, self.edges = {}, []
        origin, pitch = db.Point(core.nm(x0), core.nm(y0)), db.Vector(core.nm(CELL), core.nm(CELL))
        cover = {}
        for metal, region in net.metal.items():
            area = np.array(region.rasterize(origin, pitch, pitch, self.columns, self.rows)) / core.nm(CELL) ** 2
            cover[metal] = area
            for j, i in zip(*np.nonzero(area > 1e-3)):
                self.index[metal, i, j] = len(self.index)

        # join neighbouring cells of one metal
        for metal, area in cover.items():
            for j, i in zip(*np.nonzero(area > 1e-3)):
                for di, dj in ((1, 0), (0, 1)):
                    other = (metal, i + di, j + dj)
                    if other in self.index:
                        share = min(area[j, i], area[j + dj, i + di])
                        self.edges.append((self.index[metal, i, j], self.index[other], share / SHEET[metal]))

        # join the metals through their cuts, each counted in the cell of its centre
        for below, cut, above in zip(METALS, CUTS, METALS[1:]):
            for shape in net.cuts[cut].each():
                centre = shape.bbox().center()
                i, j = int((centre.x / 1000 - x0) // CELL), int((centre.y / 1000 - y0) // CELL)
                if (below, i, j) in self.index and (above, i, j) in self.index:
                    self.edges.append((self.index[below, i, j], self.index[above, i, j], 1 / CUT[cut]))

    def cell(self, x, y):
        x0, y0, _, _ = WINDOW
        return int((x - x0) // CELL), int((y - y0) // CELL)

    def nodes(self, metal, box):
        """The nodes of one metal whose cells touch box (x0, y0, x1, y1)."""
        (i0, j0), (i1, j1) = self.cell(box[0], box[1]), self.cell(box[2], box[3])
        return [self.index[metal, i, j] for i in range(i0, i1 + 1) for j in range(j0, j1 + 1) if (metal, i, j) in self.index]

    def resistances(self, feed, taps):
        """The resistance from each tap (a list of nodes, joined) to the feed nodes, every other tap open."""
        size = len(self.index) + len(taps)
        edges = list(self.edges)
        for number, landing in enumerate(taps):
            if not landing:
                raise SystemExit("straps: a tap lands on no metal of its net")
            edges += [(len(self.index) + number, node, TAP) for node in landing]
        first, second, conductance = map(np.array, zip(*edges))
        rows = np.concatenate([first, second, first, second])
        columns = np.concatenate([second, first, first, second])
        values = np.concatenate([-conductance, -conductance, conductance, conductance])
        matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
        kept = np.setdiff1d(np.arange(size), np.array(feed))
        solver = splu(matrix[kept][:, kept].tocsc())
        place = {node: at for at, node in enumerate(kept)}
        currents = np.zeros((len(kept), len(taps)))
        for number in range(len(taps)):
            currents[place[len(self.index) + number], number] = 1.0
        volts = solver.solve(currents)
        return np.array([volts[place[len(self.index) + number], number] for number in range(len(taps))])


def source_taps(grid, net):
    """Each source column as the Metal2 cells over its Via1s, the fingers it serves, and its Via1 count."""
    taps, columns, vias = [], core.source_columns(), []
    for row in core.row_frames(None):
        for k, x in enumerate(columns):
            low, high = sorted(row.at(0, y)[1] for y in (0.1, core.FINGER_W - 0.1))
            box = db.Box(core.nm(x - core.COLUMN / 2), core.nm(low), core.nm(x + core.COLUMN / 2), core.nm(high))
            landing = [grid.nodes("Metal2", (shape.bbox().left / 1000, shape.bbox().bottom / 1000,
                                             shape.bbox().right / 1000, shape.bbox().top / 1000))
                       for shape in net.cuts["Via1"].interacting(db.Region(box)).each()]
            fingers = 1 if k in (0, len(columns) - 1) else 2
            taps.append((sorted({node for part in landing for node in part}), fingers))
            vias.append(len(landing))
    return taps, vias


def gate_taps(grid):
    """Each input gate head, as the Metal1 cell over its contact."""
    taps, columns = [], core.source_columns()
    inner = core.CONTACTED / 2
    for row in core.row_frames(None):
        for k, x in enumerate(columns):
            if k == 0:
                middle, fingers = x + inner + core.GATE_L - core.HEAD / 2, 1
            elif k == len(columns) - 1:
                middle, fingers = x - inner - core.GATE_L + core.HEAD / 2, 1
            else:
                middle, fingers = x, 2
            px, py = row.at(middle, -core.HEAD_GAP - core.HEAD / 2)
            half = core.CONT / 2
            taps.append((grid.nodes("Metal1", (px - half, py - half, px + half, py + half)), fingers))
    return taps


def input_fingers(path):
    """The input fingers of an extracted netlist: rfmode transistors whose gate is the net named gate."""
    fingers = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] == "sg13_lv_nmos" and "rfmode=1" in words:
            fingers += words[2].lower() == "gate"
    return fingers


def per_finger(values, taps):
    return np.repeat(values, [fingers for _, fingers in taps])


def main():
    path = core.GDS
    if not path.is_file():
        raise SystemExit(f"straps: {path} is missing; run make layout")
    print(f"straps: tracing {path.relative_to(core.ROOT)}")
    tracer, layers = trace(path)

    # check the traced fingers against the extracted netlist
    wanted = core.ROWS * core.PAIRS_PER_ROW
    if "SIGNOFF_NETLIST" in os.environ:
        found = input_fingers(os.environ["SIGNOFF_NETLIST"])
        if found != wanted:
            raise SystemExit(f"straps: the extracted netlist has {found} input fingers, the rows {wanted}")
        print(f"straps: {found} input fingers in the extracted netlist")
    else:
        print("straps: no SIGNOFF_NETLIST, so the finger count is not checked against extraction")

    # solve the source, from each finger's column on Metal2 to the SRC pin on TopMetal1
    source = Net(tracer, layers, probe(tracer, layers, "TopMetal1", 0.0, 0.0))
    grid = Grid(source)
    pin = 2.0
    feed = grid.nodes("TopMetal1", (-pin, -pin, pin, pin))
    taps, vias = source_taps(grid, source)
    print(f"straps: source network of {len(grid.index)} nodes, {len(taps)} columns")
    ohms = per_finger(grid.resistances(feed, [landing for landing, _ in taps]), taps)
    if len(ohms) != wanted:
        raise SystemExit(f"straps: {len(ohms)} source fingers found")
    contacts = int((core.FINGER_W - 2 * (core.CONT_IN_ACTIV + 0.08) + core.CONT_SPACE) // (core.CONT + core.CONT_SPACE))
    column = CUT["Cont"] / contacts + CUT["Via1"] / min(vias)
    print(f"src_max_ohm = {ohms.max():.4f}")
    print(f"src_min_ohm = {ohms.min():.4f}")
    print(f"src_spread_ohm = {ohms.max() - ohms.min():.4f}")
    print(f"src_column_ohm = {column:.3f}")

    # solve the gate, from each head's contact on Metal1 to the spine's centre, where the feed line leaves
    gate = Net(tracer, layers, probe(tracer, layers, "Metal3", 0.0, 0.0))
    grid = Grid(gate)
    feed = [node for metal in ("Metal3", "Metal4")
            for node in grid.nodes(metal, (-core.SPINE_NECK, -core.FEED, core.SPINE_NECK, core.FEED))]
    taps = gate_taps(grid)
    print(f"straps: gate network of {len(grid.index)} nodes, {len(taps)} heads")
    ohms = per_finger(grid.resistances(feed, [landing for landing, _ in taps]), taps)
    if len(ohms) != wanted:
        raise SystemExit(f"straps: {len(ohms)} gate fingers found")
    print(f"gate_max_ohm = {ohms.max():.4f}")
    print(f"gate_min_ohm = {ohms.min():.4f}")
    print(f"gate_spread_ohm = {ohms.max() - ohms.min():.4f}")
    print(f"gate_contact_ohm = {CUT['Cont']:.1f}")


if __name__ == "__main__":
    main()

# =============================================================================
# resistance.py : net resistance between terminals by mesh reduction
# =============================================================================

import json
import re
from functools import lru_cache

import klayout.db as db
import numpy as np
from scipy import ndimage, sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import splu

from agave_guard import kit, tech
from agave_guard.extract import ExtractionError
from agave_guard.sizing import primitives

# Each grid cell's metal is split into its connected pieces on a 0.05 um pixel
# raster, one mesh node a piece. A link takes the pixel-exact covered length of
# the face two pieces share over their centroid distance, and a via its exact
# covered area, so a 0.19 um via or a 0.29 um strap off the grid keeps its full
# conductance, and a gap of two pixels or more inside a cell stays open.
DBU_UM         = 0.001
PIXEL_DBU      = 50
MAX_PIXELS     = 40_000_000     # a layer's raster, about 300 x 300 um
COVERED        = 1e-9           # least pixel fraction taken as metal
NEGLIGIBLE     = 1e-9           # conductance against the largest self conductance

# A net reduced to its terminals couples every pair, so a wide clamp's rails hold
# thousands of weak links that set ngspice's run time. A link under this share of
# either end's total conductance is left out: on io_guard with a 150-finger MESD
# that drops 37 % of the resistors and halves a 3 us PS run, and raises the
# strap figures by 0.14 % and the pad peak by 1.5 mV.
WEAK_LINK      = 1e-4
ISLANDS_SHOWN  = 3

PIXEL_UM = PIXEL_DBU * DBU_UM

STACKED_VIAS = ("Via1", "Via2", "Via3", "Via4")
TOP_VIAS     = {"TopVia1": "TV1_a", "TopVia2": "TV2_a"}


# -----------------------------------------------------------------------------
# Kit coefficients
# -----------------------------------------------------------------------------

def _itf_path():
    return kit.kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


@lru_cache(maxsize=None)
def via_stack():
    """Lower and upper conductor of every via in the kit's ITF."""
    path = _itf_path()
    if not path.is_file():
        raise kit.KitError(f"kit ITF missing: {path}")
    stack = {name: (lower, upper) for name, lower, upper in
             re.findall(r"^VIA\s+(\w+)\s*{[^}]*FROM=(\w+)\s+TO=(\w+)", path.read_text(), re.MULTILINE)}
    if not stack:
        raise kit.KitError(f"no VIA FROM/TO read from {path}")
    return stack


@lru_cache(maxsize=None)
def via_sizes():
    """Drawn edge of every via that the mesh can take, in um."""
    sizes = {name: primitives.VIA_SIZE for name in STACKED_VIAS}
    path = kit.klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise kit.KitError(f"kit rule file missing: {path}")
    rules = json.loads(path.read_text()).get("techParams", {})
    for name, rule in TOP_VIAS.items():
        if rule not in rules:
            raise kit.KitError(f"{rule} ({name} size) not found in {path}")
        sizes[name] = float(rules[rule])
    return sizes


def _via_size(name):
    sizes = via_sizes()
    if name not in sizes:
        raise ExtractionError(f"via {name!r} has no known drawn size")
    return sizes[name]


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def _region(value, what):
    if not isinstance(value, db.Region):
        raise TypeError(f"{what} is a {type(value).__name__}, not a klayout.db.Region")
    if value.is_empty():
        raise ExtractionError(f"{what} is empty")
    return value.merged()


def _grid_pixels(grid):
    cell = round(grid / DBU_UM)
    if grid <= 0 or abs(cell * DBU_UM - grid) > 1e-9 or cell % PIXEL_DBU:
        raise ExtractionError(f"grid {grid} um is not a positive multiple of {PIXEL_UM} um")
    return cell, cell // PIXEL_DBU


def _check_inputs(layers, vias, terminals):
    sheets, via_ohms = tech.interconnect()
    if not layers:
        raise ExtractionError("the net holds no layer")
    metal = {}
    for name, region in layers.items():
        if name not in sheets:
            raise ExtractionError(f"unknown layer {name!r}; the ITF knows {sorted(sheets)}")
        metal[name] = _region(region, f"layer {name}")

    cuts = {}
    for name, entry in vias.items():
        if name not in via_ohms:
            raise ExtractionError(f"unknown via {name!r}; the ITF knows {sorted(via_ohms)}")
        if len(entry) != 3:
            raise ExtractionError(f"via {name} needs (lower_layer, upper_layer, region)")
        lower, upper, region = entry
        if via_stack().get(name) != (lower, upper):
            raise ExtractionError(f"via {name} joins {via_stack().get(name)} in the ITF, not ({lower}, {upper})")
        size = _via_size(name)
        region = _region(region, f"via {name}")
        edge = round(size / DBU_UM)
        for polygon in region.each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != edge or box.height() != edge:
                raise ExtractionError(f"via {name} shape {box} is not a {size} um square")
        for layer_name in (lower, upper):
            if layer_name not in metal:
                raise ExtractionError(f"via {name} lands on {layer_name}, where the net has no metal")
            outside = region - metal[layer_name]
            if not outside.is_empty():
                raise ExtractionError(f"via {name} reaches outside {layer_name} at {outside.bbox()}")
        cuts[name] = (lower, upper, region, size, via_ohms[name])

    if not terminals:
        raise ExtractionError("the net holds no terminal")
    taps = {}
    for name, entry in terminals.items():
        if len(entry) != 2:
            raise ExtractionError(f"terminal {name} needs (layer_name, region)")
        layer_name, region = entry
        if layer_name not in metal:
            raise ExtractionError(f"terminal {name} is on {layer_name}, where the net has no metal")
        touched = metal[layer_name] & _region(region, f"terminal {name}")
        if touched.is_empty():
            raise ExtractionError(f"terminal {name} touches no {layer_name} of the net")
        taps[name] = (layer_name, touched)
    return metal, cuts, taps, sheets


# -----------------------------------------------------------------------------
# Raster
# -----------------------------------------------------------------------------

class _Window:
    """Cell-aligned pixel window of one layer."""

    def __init__(self, box, cell):
        self.x0 = (box.left // cell) * cell
        self.y0 = (box.bottom // cell) * cell
        self.columns = -(-(box.right - self.x0) // cell)
        self.rows = -(-(box.top - self.y0) // cell)
        self.k = cell // PIXEL_DBU
        self.nx = self.columns * self.k
        self.ny = self.rows * self.k
        if self.nx * self.ny > MAX_PIXELS:
            raise ExtractionError(f"a {box.width() * DBU_UM} x {box.height() * DBU_UM} um layer needs "
                                  f"{self.nx * self.ny} pixels, over {MAX_PIXELS}")

    def fraction(self, region):
        area = region.rasterize(db.Point(self.x0, self.y0), db.Vector(PIXEL_DBU, PIXEL_DBU), self.nx, self.ny)
        return np.asarray(area, dtype=np.float64) / PIXEL_DBU ** 2

    def index(self, x, y):
        """Pixel row and column of absolute pixel-aligned coordinates in dbu."""
        return (y - self.y0) // PIXEL_DBU, (x - self.x0) // PIXEL_DBU


class _Layer:
    """Pieces of one layer: labels, coverage and centroids."""

    def __init__(self, name, region, cell, offset, sheet):
        self.name = name
        self.window = _Window(region.bbox(), cell)
        cover = self.window.fraction(region)
        self.labels = self._pieces(cover > COVERED)
        self.count = int(self.labels.max())
        self.offset = offset

        flat = self.labels.ravel()
        weight = cover.ravel()
        x_um = (self.window.x0 + (np.arange(self.window.nx) + 0.5) * PIXEL_DBU) * DBU_UM
        y_um = (self.window.y0 + (np.arange(self.window.ny) + 0.5) * PIXEL_DBU) * DBU_UM
        area = np.bincount(flat, weights=weight, minlength=self.count + 1)[1:]
        moment_x = np.bincount(flat, weights=(cover * x_um[None, :]).ravel(), minlength=self.count + 1)[1:]
        moment_y = np.bincount(flat, weights=(cover * y_um[:, None]).ravel(), minlength=self.count + 1)[1:]
        self.cx = moment_x / area
        self.cy = moment_y / area
        self.links = self._links(cover, sheet)

    def _pieces(self, covered):
        # a blank row and column after every cell keeps pieces inside their cell
        k, window = self.window.k, self.window
        blocks = covered.reshape(window.rows, k, window.columns, k)
        spaced = np.zeros((window.rows, k + 1, window.columns, k + 1), dtype=bool)
        spaced[:, :k, :, :k] = blocks
        labels, _ = ndimage.label(spaced.reshape(window.rows * (k + 1), window.columns * (k + 1)))
        labels = labels.reshape(window.rows, k + 1, window.columns, k + 1)[:, :k, :, :k]
        return np.ascontiguousarray(labels.reshape(window.ny, window.nx), dtype=np.int32)

    def nodes(self, labels):
        return self.offset + labels - 1

    def _links(self, cover, sheet):
        """Lateral conductances (a, b, siemens) between pieces of neighbouring cells."""
        k = self.window.k
        found = []
        for axis in (1, 0):
            size = self.labels.shape[axis]
            faces = np.arange(k, size, k)
            if not len(faces):
                continue
            before = np.take(self.labels, faces - 1, axis=axis)
            after = np.take(self.labels, faces, axis=axis)
            shared = np.minimum(np.take(cover, faces - 1, axis=axis),
                                np.take(cover, faces, axis=axis)) * PIXEL_UM
            mask = (before > 0) & (after > 0)
            a = before[mask].astype(np.int64) - 1
            b = after[mask].astype(np.int64) - 1

            key = a * (self.count + 1) + b
            _, first, inverse = np.unique(key, return_index=True, return_inverse=True)
            length = np.bincount(inverse, weights=shared[mask])
            a, b = a[first], b[first]
            centre = self.cx if axis == 1 else self.cy
            distance = centre[b] - centre[a]
            found.append((a + self.offset, b + self.offset, length / sheet / distance))
        if not found:
            return (np.zeros(0, np.int64),) * 2 + (np.zeros(0),)
        return tuple(np.concatenate(part) for part in zip(*found))

    def describe(self, piece):
        piece -= self.offset
        return f"{self.name} near ({self.cx[piece]:.2f}, {self.cy[piece]:.2f}) um"


def _pixel_labels(layer, fraction, window):
    """Labels of layer under every covered pixel of a raster on window."""
    rows, columns = np.nonzero(fraction > COVERED)
    x = window.x0 + columns * PIXEL_DBU
    y = window.y0 + rows * PIXEL_DBU
    row, column = layer.window.index(x, y)
    inside = (row >= 0) & (row < layer.window.ny) & (column >= 0) & (column < layer.window.nx)
    labels = np.zeros(len(rows), dtype=np.int64)
    labels[inside] = layer.labels[row[inside], column[inside]]
    return labels, fraction[rows, columns]


# -----------------------------------------------------------------------------
# Mesh
# -----------------------------------------------------------------------------

class _Mesh:
    """Conductance matrix of a net with its terminals tied, terminals first."""

    def __init__(self, layers, vias, terminals, grid):
        cell, _ = _grid_pixels(grid)
        metal, cuts, taps, sheets = _check_inputs(layers, vias, terminals)

        # pieces
        self.layers = {}
        offset = 0
        for name, region in metal.items():
            layer = _Layer(name, region, cell, offset, sheets[name])
            self.layers[name] = layer
            offset += layer.count
        pieces = offset

        # lateral links
        parts = [layer.links for layer in self.layers.values()]

        # via links
        for name, (lower, upper, region, size, ohms) in cuts.items():
            window = _Window(region.bbox(), cell)
            fraction = window.fraction(region)
            below, share = _pixel_labels(self.layers[lower], fraction, window)
            above, _ = _pixel_labels(self.layers[upper], fraction, window)
            if (below == 0).any() or (above == 0).any():
                raise ExtractionError(f"via {name} lost its metal on the raster")
            a = self.layers[lower].nodes(below)
            b = self.layers[upper].nodes(above)
            key = a * pieces + b
            _, first, inverse = np.unique(key, return_index=True, return_inverse=True)
            conductance = np.bincount(inverse, weights=share) * PIXEL_UM ** 2 / size ** 2 / ohms
            parts.append((a[first], b[first], conductance))

        # A terminal ties whole pieces, so its node sits at their centroid, up
        # to half a cell off the drawn terminal edge.
        self.names = list(taps)
        owner = np.full(pieces, -1)
        for index, (name, (layer_name, touched)) in enumerate(taps.items()):
            layer = self.layers[layer_name]
            window = _Window(touched.bbox(), cell)
            labels, _ = _pixel_labels(layer, window.fraction(touched), window)
            tied = layer.nodes(np.unique(labels[labels > 0]))
            if not len(tied):
                raise ExtractionError(f"terminal {name} lost its metal on the raster")
            clash = owner[tied][owner[tied] >= 0]
            if len(clash):
                raise ExtractionError(f"terminals {self.names[clash[0]]} and {name} share a mesh node on "
                                      f"{layer_name}; separate them by more than a cell or use a finer grid")
            owner[tied] = index

        # terminals first
        self.terminal_count = len(taps)
        free = owner < 0
        node = owner.copy()
        node[free] = self.terminal_count + np.arange(free.sum())
        self.size = self.terminal_count + int(free.sum())
        self.piece_node = node

        a = np.concatenate([part[0] for part in parts])
        b = np.concatenate([part[1] for part in parts])
        g = np.concatenate([part[2] for part in parts])
        a, b = node[a], node[b]
        keep = a != b
        a, b, g = a[keep], b[keep], g[keep]
        if (g <= 0).any() or not np.isfinite(g).all():
            raise ExtractionError("a mesh link came out with no finite positive conductance")
        off = sparse.coo_matrix((-g, (a, b)), shape=(self.size, self.size))
        off = (off + off.T).tocsr()
        self.matrix = (off - sparse.diags(np.asarray(off.sum(axis=1)).ravel())).tocsc()
        self._check_islands()

    def _describe_node(self, index):
        pieces = np.nonzero(self.piece_node == index)[0]
        piece = pieces[0]
        for layer in self.layers.values():
            if layer.offset <= piece < layer.offset + layer.count:
                return layer.describe(piece)
        raise AssertionError("piece outside every layer")

    def _check_islands(self):
        count, component = csgraph.connected_components(self.matrix, directed=False)
        if count == 1:
            return
        terminal_component = component[:self.terminal_count]
        lines = []
        for island in range(count):
            members = [self.names[i] for i in np.nonzero(terminal_component == island)[0]]
            first = int(np.nonzero(component == island)[0][0])
            where = self._describe_node(first)
            lines.append(f"island at {where} with terminals {members or 'none'}")
        shown = "; ".join(lines[:ISLANDS_SHOWN])
        more = f" and {count - ISLANDS_SHOWN} more" if count > ISLANDS_SHOWN else ""
        raise ExtractionError(f"the net falls into {count} islands: {shown}{more}")

    def reduced(self, keep):
        """Kron reduction onto the named terminals, others left tied and floating."""
        for name in keep:
            if name not in self.names:
                raise ExtractionError(f"no terminal named {name!r}")
        if len(set(keep)) != len(keep):
            raise ExtractionError(f"terminals {keep} repeat a name")
        kept = [self.names.index(name) for name in keep]
        rest = np.setdiff1d(np.arange(self.size), kept)
        matrix = self.matrix
        tt = matrix[kept][:, kept].toarray()
        if not len(rest):
            return tt
        ii = matrix[rest][:, rest].tocsc()
        it = matrix[rest][:, kept].toarray()
        factor = splu(ii, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                      options={"SymmetricMode": True})
        return tt - it.T @ factor.solve(it)


# -----------------------------------------------------------------------------
# Interface
# -----------------------------------------------------------------------------

def _resistors(names, matrix, weak=WEAK_LINK):
    """Links of a reduced conductance matrix, each under weak times either end's total left out."""
    scale = np.abs(np.diag(matrix)).max()
    links = []
    for i in range(len(names)):
        for j in range(i + 1, len(names)):
            conductance = -0.5 * (matrix[i, j] + matrix[j, i])
            if conductance < -NEGLIGIBLE * scale:
                raise ExtractionError(f"negative conductance {conductance} S between {names[i]} and {names[j]}")
            if conductance > NEGLIGIBLE * scale:
                links.append((i, j, conductance))
    total = np.zeros(len(names))
    for i, j, conductance in links:
        total[i] += conductance
        total[j] += conductance
    return [(names[i], names[j], float(1.0 / conductance)) for i, j, conductance in links
            if conductance >= weak * min(total[i], total[j])]


def reduce(layers, vias, terminals, grid=0.25):
    """Resistors (terminal_a, terminal_b, ohms) between every pair of terminals of one net."""
    mesh = _Mesh(layers, vias, terminals, grid)
    return _resistors(mesh.names, mesh.reduced(mesh.names))


def two_point(layers, vias, terminals, a, b, grid=0.25):
    """Resistance between terminals a and b in ohms, the other terminals floating."""
    if a == b:
        raise ExtractionError(f"two-point resistance needs two terminals, got {a!r} twice")
    mesh = _Mesh(layers, vias, terminals, grid)
    resistors = _resistors([a, b], mesh.reduced([a, b]))
    if not resistors:
        raise ExtractionError(f"terminals {a} and {b} have no conductance between them")
    return resistors[0][2]


# -----------------------------------------------------------------------------
# Equal finger currents
# -----------------------------------------------------------------------------

def equal_share(resistors, fingers, port):
    """Power-equivalent resistance in ohms for equal current into every finger node, out of port.

    fingers holds one node a finger, so a node shared by k fingers takes k
    shares. With I/N into each finger, R = P / I^2 = J.V / I^2, V solved with
    the port grounded.
    """
    if not fingers:
        raise ExtractionError("equal sharing needs at least one finger node")
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | set(fingers) | {port})
    index = {node: i for i, node in enumerate(nodes)}
    size = len(nodes)
    rows, columns, values = [], [], []
    for a, b, ohms in resistors:
        if not ohms > 0 or not np.isfinite(ohms):
            raise ExtractionError(f"resistor {a} {b} of {ohms} ohm is not a finite positive value")
        if a == b:
            continue
        i, j, g = index[a], index[b], 1.0 / ohms
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [g, g, -g, -g]
    laplacian = sparse.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()

    # finger nodes must reach the port
    count, component = csgraph.connected_components(laplacian, directed=False)
    cut = sorted({node for node in fingers if component[index[node]] != component[index[port]]})
    if cut:
        raise ExtractionError(f"finger nodes {cut[:3]} have no resistor path to {port}")

    injected = np.zeros(size)
    for node in fingers:
        injected[index[node]] += 1.0 / len(fingers)
    keep = np.array([i for i in range(size) if i != index[port] and component[i] == component[index[port]]],
                    dtype=int)
    if not len(keep):
        return 0.0
    reduced = laplacian[keep][:, keep].tocsc()
    voltage = splu(reduced).solve(injected[keep])
    return float(injected[keep] @ voltage)

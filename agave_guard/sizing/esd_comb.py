# =============================================================================
# esd_comb.py : hand resistance of a kit ESD PCell's own metal
# =============================================================================

from dataclasses import dataclass
from functools import lru_cache

from agave_guard import kit, tech
from agave_guard.sizing import pad, primitives

PCELL    = "esd"
PARTS    = ("Metal2", "Via1", "Metal1", "Cont")
CONTACT  = "ContIntActiv"     # the ITF's contact onto diffusion; its Cont is the one onto GatPoly

# The extraction takes a device terminal at the Metal1 over its contacts, so
# its wiring holds the combs and Via1 only.
ABOVE_CONTACTS = ("Metal2", "Via1")

# Cont stand 0.20 um apart in an array of the PCell and Via1 0.29 um; a
# contact row off the columns' lattice lies 0.215 um from their ends.
ARRAY_GAP = {"Cont": 0.25, "Via1": 0.30}
TOLERANCE = 1e-6


class CombError(kit.KitError):
    pass


# -----------------------------------------------------------------------------
# Drawn facts
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Block:
    """A Via1 array where a Metal1 column meets a Metal2 finger."""

    vias:      int
    collected: float      # um of the column's contact span whose current it takes


@dataclass(frozen=True)
class Column:
    """One Metal1 column over a contact array on the diffusion."""

    width:     float      # Metal1 across the column, um
    span:      float      # contact array along the column, um
    contacts:  int
    share:     float      # of the terminal current, by the junction length it faces
    pieces:    tuple      # um of Metal1 fed evenly towards one block each
    blocks:    tuple      # Block


@dataclass(frozen=True)
class Run:
    """A Metal2 finger run towards the spine, carrying the current of some blocks."""

    length:    float
    width:     float
    blocks:    tuple      # (column, block) indices


@dataclass(frozen=True)
class Comb:
    """Columns and finger runs of one terminal, from the kit's PCell."""

    device:    str
    role:      str
    columns:   tuple
    runs:      tuple

    def block_current(self, column, block):
        """Share of the terminal current through one block."""
        found = self.columns[column]
        return found.share * found.blocks[block].collected / found.span


# -----------------------------------------------------------------------------
# Plane geometry
# -----------------------------------------------------------------------------

def _polygons(layout, cell, name):
    """Hull and holes of every shape on a kit layer, in um."""
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return []
    scale = layout.dbu
    found = []
    for item in cell.begin_shapes_rec(index).each():
        polygon = item.shape().polygon.transformed(item.trans())
        rings = [list(polygon.each_point_hull())]
        rings += [list(polygon.each_point_hole(k)) for k in range(polygon.holes())]
        found.append([[(round(p.x * scale, 4), round(p.y * scale, 4)) for p in ring] for ring in rings])
    return found


def _box(polygon):
    points = [point for ring in polygon for point in ring]
    xs, ys = [x for x, _ in points], [y for _, y in points]
    return (min(xs), min(ys), max(xs), max(ys))


def _centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def _crossings(polygon, axis, at):
    """Edge positions along a line across the polygon: x at y = at for axis 0, y at x = at for axis 1."""
    found = []
    for ring in polygon:
        for (x1, y1), (x2, y2) in zip(ring, ring[1:] + ring[:1]):
            if axis == 0 and x1 == x2 and min(y1, y2) <= at < max(y1, y2):
                found.append(x1)
            if axis == 1 and y1 == y2 and min(x1, x2) <= at < max(x1, x2):
                found.append(y1)
    found.sort()
    return list(zip(found[0::2], found[1::2]))


def interval(polygons, axis, at, through):
    """Extent of the metal along a line through a point, joined over touching shapes; None off metal.

    axis 0 scans along x at y = at, axis 1 along y at x = at.
    """
    spans = sorted(span for polygon in polygons for span in _crossings(polygon, axis, at))
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1] + TOLERANCE:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low - TOLERANCE <= through <= high + TOLERANCE:
            return (low, high)
    return None


def inside(polygons, x, y):
    return interval(polygons, 0, y, x) is not None


def arrays(polygons, gap):
    """Boxes of the arrays that cut shapes form, each with its count.

    Two cuts join when they stand in one row or column within gap of each
    other, so an array a little off another's lattice stays apart from it.
    """
    boxes = [_box(polygon) for polygon in polygons]
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(boxes)), key=lambda i: boxes[i][0])
    for n, i in enumerate(order):
        for j in order[n + 1:]:
            if boxes[j][0] > boxes[i][2] + gap:
                break
            a, b = boxes[i], boxes[j]
            column = abs(a[0] - b[0]) < TOLERANCE and max(a[1], b[1]) - min(a[3], b[3]) <= gap
            row = abs(a[1] - b[1]) < TOLERANCE and b[0] - a[2] <= gap
            if column or row:
                parent[root(j)] = root(i)
    groups = {}
    for i, box in enumerate(boxes):
        groups.setdefault(root(i), []).append(box)
    return sorted(((min(b[0] for b in group), min(b[1] for b in group),
                    max(b[2] for b in group), max(b[3] for b in group)), len(group))
                  for group in groups.values())


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def device_of(device):
    """The kit PCell model of a device; the isolated diode is its diodevss drawn over nBuLay."""
    model = pad.ISOLATED.get(device, device)
    if model not in primitives.ESD_DEVICES:
        raise ValueError(f"no kit ESD diode named {device!r}")
    return model


def roles(device):
    """Terminal roles that carry the HBM current: the left comb PAD and the right comb."""
    return ("PAD", primitives.EsdArray(device_of(device), 1).comb_role)


def pcell(device, library=None):
    """The kit's own variant of the esd PCell, drawn in the library's layout, and that layout."""
    library = library or kit.load_pcells()
    layout = library.layout()
    cell = layout.create_cell(PCELL, {"model": device_of(device)})
    if cell is None:
        raise CombError(f"the PCell library holds no {PCELL} PCell to draw {device}")
    return layout, cell


def _columns(blocks, metal1, contacts):
    """Group Via1 blocks by the Metal1 column and contact array under them."""
    columns = {}
    for box, count in blocks:
        x, y = _centre(box)
        across = interval(metal1, 0, y, x)
        if across is None:
            raise CombError(f"Via1 block at {box} lies on no Metal1")
        found = [array for array in contacts
                 if across[0] <= array[0][0] and array[0][2] <= across[1] and array[0][1] <= y <= array[0][3]]
        if len(found) != 1:
            raise CombError(f"Via1 block at {box} lies over {len(found)} contact arrays, not one")
        columns.setdefault((across, found[0]), []).append((box, count))
    return columns


def _territories(span, blocks):
    """(collected, pieces) of each block along a column: the contact span split halfway between blocks."""
    low, high = span
    blocks = sorted(blocks)
    bounds = [low] + [(a[3] + b[1]) / 2 for a, b in zip(blocks, blocks[1:])] + [high]
    collected, pieces = [], []
    for (_, y1, _, y2), start, end in zip(blocks, bounds, bounds[1:]):
        if end <= start:
            raise CombError(f"a Via1 block at y {y1} to {y2} takes no part of its column's contacts")
        collected.append(end - start)
        pieces += [length for length in (y1 - start, end - y2) if length > TOLERANCE]
    return collected, pieces


def _shares(stripes, pad_columns, comb_columns):
    """Terminal current shares by the junction length each column faces.

    Every PAD stripe's perimeter is the junction; a PAD column takes its own
    stripe's, and the nearest comb column on each side half of it.
    """
    perimeter = {key: 2 * (box[2] - box[0] + box[3] - box[1]) for key, box in stripes.items()}
    total = sum(perimeter.values())
    shares = {key: perimeter[key] / total for key in pad_columns}
    comb = dict.fromkeys(comb_columns, 0.0)
    for key, box in stripes.items():
        left, right = [], []
        for other in comb_columns:
            (x1, x2), ((_, y1, _, y2), _) = other
            if y1 < box[3] and box[1] < y2 and x2 <= box[0]:
                left.append((box[0] - x2, other))
            if y1 < box[3] and box[1] < y2 and x1 >= box[2]:
                right.append((x1 - box[2], other))
        if not left or not right:
            raise CombError(f"diffusion stripe at {box} has no comb column on each side")
        for _, side in (min(left), min(right)):
            comb[side] += perimeter[key] / 2 / total
    return shares, comb


def _runs(blocks, comb, spine, leftwards):
    """Metal2 runs of every finger from its far block to the spine edge, at x = spine."""
    fingers = {}
    for key, (box, _) in blocks.items():
        x, y = _centre(box)
        height = interval(comb, 1, x, y)
        if height is None:
            raise CombError(f"Via1 block at {box} lies on no Metal2 of its comb")
        along = interval(comb, 0, y, x)
        if not along[0] - TOLERANCE <= spine <= along[1] + TOLERANCE:
            raise CombError(f"the Metal2 finger over Via1 block {box} does not reach its spine at x {spine}")
        fingers.setdefault(height, []).append(key)

    def distance(key):
        """Near and far edge of a block from the spine edge."""
        x1, _, x2, _ = blocks[key][0]
        return (spine - x2, spine - x1) if leftwards else (x1 - spine, x2 - spine)

    runs = []
    for (y1, y2), keys in sorted(fingers.items()):
        middle = (y1 + y2) / 2
        keys = sorted(keys, key=distance)
        start = 0.0
        for n, key in enumerate(keys):
            near, far = distance(key)
            if near - start > TOLERANCE:
                x = spine - (start + near) / 2 if leftwards else spine + (start + near) / 2
                width = interval(comb, 1, x, middle)
                if width is None:
                    raise CombError(f"Metal2 finger at y {y1} to {y2} breaks at x {x}")
                runs.append(Run(near - start, width[1] - width[0], tuple(keys[n:])))
            start = max(start, far)
    return runs


def _terminal(device, role, columns, shares, comb, spine, leftwards):
    found, blocks = [], {}
    for index, (key, members) in enumerate(sorted(columns.items())):
        (x1, x2), ((cx1, cy1, cx2, cy2), count) = key
        members = sorted(members, key=lambda member: member[0][1])
        collected, pieces = _territories((cy1, cy2), [box for box, _ in members])
        found.append(Column(x2 - x1, cy2 - cy1, count, shares[key], tuple(pieces),
                            tuple(Block(vias, length) for (_, vias), length in zip(members, collected))))
        for number, member in enumerate(members):
            blocks[(index, number)] = member
    return Comb(device, role, tuple(found), tuple(_runs(blocks, comb, spine, leftwards)))


@lru_cache(maxsize=None)
def read(device, library=None):
    """{role: Comb} of both current-carrying terminals of a kit ESD PCell, read from its drawing."""
    layout, cell = pcell(device, library)
    metal1 = _polygons(layout, cell, "Metal1.drawing")
    metal2 = _polygons(layout, cell, "Metal2.drawing")
    pins = [_box(polygon) for polygon in _polygons(layout, cell, "Metal2.pin")]
    active = _polygons(layout, cell, "Activ.drawing")
    vias = arrays(_polygons(layout, cell, "Via1.drawing"), ARRAY_GAP["Via1"])
    contacts = arrays(_polygons(layout, cell, "Cont.drawing"), ARRAY_GAP["Cont"])
    if len(metal2) != 2 or len(pins) != 2 or not vias or not contacts:
        raise CombError(f"{device}: {len(metal2)} Metal2 combs, {len(pins)} pins, {len(vias)} Via1 "
                        f"and {len(contacts)} Cont arrays; expected two combs with a pin each")

    # combs left to right, each with its pin as the spine
    combs = sorted(metal2, key=lambda polygon: _box(polygon)[0])
    pins = sorted(pins)
    for polygon, pin in zip(combs, pins):
        if not inside([polygon], *_centre(pin)):
            raise CombError(f"{device}: Metal2 pin {pin} lies outside its comb")
    spines = (pins[0][2], pins[1][0])

    # Via1 blocks of each comb, by Metal1 column
    by_comb = ([], [])
    for box, count in vias:
        owners = [k for k, polygon in enumerate(combs) if inside([polygon], *_centre(box))]
        if len(owners) != 1:
            raise CombError(f"{device}: Via1 block at {box} lies under {len(owners)} combs")
        by_comb[owners[0]].append((box, count))
    columns = [_columns(blocks, metal1, contacts) for blocks in by_comb]

    # the PAD columns' diffusion stripes
    stripes = {}
    for key in columns[0]:
        (cx1, cy1, cx2, cy2), _ = key[1]
        under = [_box(polygon) for polygon in active if inside([polygon], (cx1 + cx2) / 2, (cy1 + cy2) / 2)]
        if len(under) != 1:
            raise CombError(f"{device}: contact array {key[1][0]} lies on {len(under)} diffusion shapes")
        stripes[key] = under[0]
    pad_shares, comb_shares = _shares(stripes, columns[0], columns[1])

    names = roles(device)
    return {names[0]: _terminal(device, names[0], columns[0], pad_shares, [combs[0]], spines[0], False),
            names[1]: _terminal(device, names[1], columns[1], comb_shares, [combs[1]], spines[1], True)}


def comb(device, role):
    found = read(device_of(device))
    if role not in found:
        raise ValueError(f"{device} role {role!r} carries no HBM current; the roles are {tuple(found)}")
    return found[role]


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

def _check(found):
    where = f"{found.device} {found.role}"
    if not found.columns:
        raise CombError(f"{where}: no Metal1 column")
    total = sum(column.share for column in found.columns)
    if abs(total - 1.0) > 1e-9:
        raise CombError(f"{where}: column shares add up to {total}, not 1")
    for column in found.columns:
        counts = [column.contacts] + [block.vias for block in column.blocks]
        if column.width <= 0 or column.span <= 0 or not column.blocks or min(counts) < 1:
            raise CombError(f"{where}: a column of {column.width} x {column.span} um with {column.contacts} "
                            f"contacts and {len(column.blocks)} Via1 blocks")
        if abs(sum(block.collected for block in column.blocks) - column.span) > TOLERANCE:
            raise CombError(f"{where}: a column's blocks do not take its whole contact span")
    for run in found.runs:
        if run.length < 0 or run.width <= 0 or not run.blocks:
            raise CombError(f"{where}: a Metal2 run of {run.length} x {run.width} um carrying {run.blocks}")


def figure_parts(found, sheets, vias):
    """Ohms of each part of one terminal at unit current, power-equivalent."""
    _check(found)
    parts = dict.fromkeys(PARTS, 0.0)
    for index, column in enumerate(found.columns):
        feed = column.share / column.span
        parts["Cont"] += column.share ** 2 * vias[CONTACT] / column.contacts
        parts["Metal1"] += sum(sheets["Metal1"] / column.width * feed ** 2 * piece ** 3 / 3
                               for piece in column.pieces)
        for number, block in enumerate(column.blocks):
            parts["Via1"] += found.block_current(index, number) ** 2 * vias["Via1"] / block.vias
    for run in found.runs:
        current = sum(found.block_current(*key) for key in run.blocks)
        parts["Metal2"] += sheets["Metal2"] * run.length / run.width * current ** 2
    return parts


def resistance_parts(device, role):
    """Ohms of the Metal2 comb, Via1, Metal1 columns and contacts of one terminal, power-equivalent.

    The figure runs from the comb's spine, where the array's straps land, down
    to the junction, so it adds in series to hand.esd_strap_resistance. The
    current is shared as equal current per unit length of junction: the
    junction is each PAD diffusion stripe's perimeter, a PAD column carries its
    own stripe's share and the comb column on each side of a stripe half of
    it. The stripe ends are taken with its sides, so the contact rows across
    them carry none.

    With I_k the current of a column and I_b that of a Via1 block, each part is
    P / I^2 of
        Cont     I_k^2 R_cont / n_cont, the column's contacts as one bank
        Metal1   I_a^2 r1 a / (3 w1), a piece of length a fed evenly by I_a
                 and handing it to the nearest block at one end
        Via1     I_b^2 R_via / n_via, each block a bank
        Metal2   I_r^2 r2 l / w2, a finger run carrying I_r, the sum of the
                 blocks beyond it, towards the spine
    A column's span between two blocks is split halfway, each block takes the
    span it gathers, and the metals over a block are taken as joined by it.
    Parallel columns and fingers follow from the sums.
    """
    sheets, vias = tech.interconnect()
    for name in ("Metal1", "Metal2"):
        if name not in sheets:
            raise CombError(f"no sheet resistance of {name} in the kit's ITF")
    for name in ("Via1", CONTACT):
        if name not in vias:
            raise CombError(f"no resistance of {name} in the kit's ITF")
    return figure_parts(comb(device, role), sheets, vias)


def comb_resistance(device, role, parts=PARTS):
    """Ohms of the named parts of one terminal's own metal; all of them reach the junction."""
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        raise ValueError(f"no part named {', '.join(unknown)}; the parts are {PARTS}")
    found = resistance_parts(device, role)
    return sum(found[name] for name in parts)

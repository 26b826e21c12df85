# =============================================================================
# nets.py : nets of a GDS cell by klayout.db connectivity
# =============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from agave_guard import kit
from agave_guard.extract import ExtractionError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = (
    ("Via1",    "Metal1",    "Metal2"),
    ("Via2",    "Metal2",    "Metal3"),
    ("Via3",    "Metal3",    "Metal4"),
    ("Via4",    "Metal4",    "Metal5"),
    ("TopVia1", "Metal5",    "TopMetal1"),
    ("TopVia2", "TopMetal1", "TopMetal2"),
)
SUBSTRATE = "substrate"
MIM       = "MIM"       # cap_cmim top plate, joined to TopMetal1 by Vmim


@dataclass
class Nets:
    """Every net of one cell: its shapes by layer, in database units."""

    cell: str
    dbu: float
    shapes: dict                                      # net -> layer -> Region
    labels: dict                                      # net -> [(layer, text, Point)]
    substrate: str = None                             # net tied to the substrate
    diffusion: dict = field(default_factory=dict)     # kind -> Region of every net
    bodies: dict = field(default_factory=dict)        # layer -> Region of device bodies
    buried: db.Region = field(default_factory=db.Region)  # nBuLay, flat
    outlines: dict = field(default_factory=dict)      # device kind -> [Polygon]
    thick: db.Region = field(default_factory=db.Region)  # ThickGateOx, flat
    layout_regions: dict = field(default_factory=dict)  # "Metal1.pin" -> Region

    def names(self):
        return list(self.shapes)

    def region(self, net, layer):
        if net not in self.shapes:
            raise ExtractionError(f"{self.cell} has no net named {net!r}")
        return self.shapes[net].get(layer, db.Region())

    def labelled(self):
        return [net for net in self.shapes if self.labels.get(net)]

    def pin(self, net):
        """(metal, Region) of the pin shape under the net's label."""
        found = []
        for layer, text, point in self.labels.get(net, []):
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            pins = self.layout_regions[f"{layer}.pin"].interacting(probe) & self.region(net, layer)
            if not pins.is_empty():
                found.append((layer, pins))
        if not found:
            raise ExtractionError(f"label {net} of {self.cell} sits on no {net} pin shape")
        return found[0]


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

def read_top(gds, cell=None):
    """A GDS file's layout and the named cell, or its one top cell."""
    path = Path(gds)
    if not path.is_file():
        raise ExtractionError(f"GDS missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"unreadable GDS {path}: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ExtractionError(f"{path} holds {len(tops)} top cells; name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ExtractionError(f"{path} holds no cell named {cell!r}")
    return layout, top


def _kinds(nwell, nbulay, activ, psd, poly):
    """Diffusion kinds and the isolated p-well, for the connectivity and the flat view alike.

    The isolated p-well is a hole of an n-well ring over nBuLay (the deck's
    iso_pwell). A hole only partly over nBuLay is refused, because its p-well
    would reach the substrate beside the buried layer.
    """
    holes = nwell.holes() - nwell
    partial = holes.interacting(nbulay) - nbulay
    if not partial.is_empty():
        raise ExtractionError(f"n-well hole at {partial.bbox()} lies only partly over nBuLay")
    isolated = holes & nbulay
    diff = activ - poly
    pdiff = diff & psd
    ndiff = diff - psd
    field_pdiff = pdiff - nwell
    field_ndiff = ndiff - nwell
    kinds = {
        "ptap":           field_pdiff - isolated,
        "ptap_isolated":  field_pdiff & isolated,
        "ntap":           ndiff & nwell,
        "pdiff_well":     pdiff & nwell,
        "ndiff_field":    field_ndiff - isolated,
        "ndiff_isolated": field_ndiff & isolated,
    }
    return kinds, isolated


def extract(gds, cell=None):
    """Nets of a cell with the shapes that carry capacitance and current."""
    layout, top = read_top(gds, cell)

    # Flattened first: a net that lies wholly inside a subcell, such as the
    # inner node of a resistor string, is otherwise a net of that subcell alone.
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return l2n.make_layer(layout.layer(*kit.layer(name)), name.replace(".", "_"))

    def text(name):
        return l2n.make_text_layer(layout.layer(*kit.layer(name)), name.replace(".", "_"))

    # drawn layers
    nwell = drawn("NWell.drawing")
    nbulay = drawn("nBuLay.drawing")
    activ = drawn("Activ.drawing")
    psd = drawn("pSD.drawing")
    poly = drawn("GatPoly.drawing")
    polyres = drawn("PolyRes.drawing")
    cont = drawn("Cont.drawing")
    mim = drawn("MIM.drawing")
    vmim = drawn("Vmim.drawing")
    metals = {name: drawn(f"{name}.drawing") for name in METALS}
    vias = {name: drawn(f"{name}.drawing") for name, _, _ in VIAS}
    texts = {name: text(f"{name}.text") for name in METALS}
    nwell_text = text("NWell.text")

    # diffusion, isolated p-well, poly left as wiring and MOS gates
    kinds, isolated = _kinds(nwell, nbulay, activ, psd, poly)
    poly_wire = poly - activ - polyres
    gate = (poly & activ) - polyres
    for name, region in kinds.items():
        l2n.register(region, name)
    l2n.register(isolated, "pwell_isolated")
    l2n.register(poly_wire, "poly_wire")
    l2n.register(gate, "gate")

    # connectivity
    l2n.connect(nwell)
    l2n.connect(nwell, kinds["ntap"])
    l2n.connect(nwell, nwell_text)
    l2n.connect(isolated)
    l2n.connect(isolated, kinds["ptap_isolated"])
    for region in kinds.values():
        l2n.connect(region)
        l2n.connect(region, cont)
    l2n.connect_global(kinds["ptap"], SUBSTRATE)
    l2n.connect(poly_wire)
    l2n.connect(poly_wire, cont)
    l2n.connect(gate)
    l2n.connect(gate, poly_wire)
    l2n.connect(mim)
    l2n.connect(mim, vmim)
    l2n.connect(vmim)
    l2n.connect(vmim, metals["TopMetal1"])
    l2n.connect(cont)
    l2n.connect(cont, metals["Metal1"])
    for name in METALS:
        l2n.connect(metals[name])
        l2n.connect(metals[name], texts[name])
    for name, lower, upper in VIAS:
        l2n.connect(vias[name])
        l2n.connect(metals[lower], vias[name])
        l2n.connect(vias[name], metals[upper])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ExtractionError(f"klayout found no circuit for {top.name}")

    # shapes by net, a gate with its poly
    layers = {"NWell": nwell, "PWell": isolated, "GatPoly": poly_wire, "Cont": cont, MIM: mim, "Vmim": vmim,
              **metals, **vias}
    shapes, labels, substrate = {}, {}, None
    for index, net in enumerate(circuit.each_net()):
        name = net.name or f"net{index}"
        if name in shapes:
            raise ExtractionError(f"two nets of {top.name} carry the label {name}")
        found = {}
        for layer, region in layers.items():
            part = l2n.shapes_of_net(net, region, True)
            if layer == "GatPoly":
                part += l2n.shapes_of_net(net, gate, True)
            if not part.is_empty():
                found[layer] = part.merged()
        activ_part = db.Region()
        for kind, region in kinds.items():
            activ_part += l2n.shapes_of_net(net, region, True)
        if not activ_part.is_empty():
            found["Activ"] = activ_part.merged()
        if not found:
            continue
        shapes[name] = found
        if not l2n.shapes_of_net(net, kinds["ptap"], True).is_empty():
            if substrate is not None:
                raise ExtractionError(f"nets {substrate} and {name} both tap the substrate")
            substrate = name

    # labels and pin shapes
    layer_regions = {}
    for name in METALS:
        index = layout.layer(*kit.layer(f"{name}.pin"))
        layer_regions[f"{name}.pin"] = db.Region(top.begin_shapes_rec(index)).merged()
    for name in METALS:
        index = layout.layer(*kit.layer(f"{name}.text"))
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text_shape = shape.text.transformed(iterator.trans())
                point = text_shape.trans.disp.to_p()
                if text_shape.string in shapes:
                    labels.setdefault(text_shape.string, []).append((name, text_shape.string, point))
            iterator.next()

    return Nets(
        cell=top.name,
        dbu=layout.dbu,
        shapes=shapes,
        labels=labels,
        substrate=substrate,
        diffusion=_diffusion(layout, top),
        buried=_flat(layout, top, "nBuLay.drawing").merged(),
        bodies=_bodies(layout, top),
        outlines=_outlines(layout, top),
        thick=_flat(layout, top, "ThickGateOx.drawing").merged(),
        layout_regions=layer_regions,
    )


def _outlines(layout, top):
    """Device outlines: each esd PCell's Recog.esd box, each resistor's poly, MOS gate and MIM."""
    index = layout.layer(*kit.layer("Recog.esd"))
    esd = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon():
            esd.append(shape.polygon.transformed(iterator.trans()))
        iterator.next()

    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))

    bodies = flat("PolyRes.drawing")
    poly = (flat("GatPoly.drawing") + bodies).merged().interacting(bodies)
    gates = (flat("GatPoly.drawing") & flat("Activ.drawing")) - bodies
    mim = flat("MIM.drawing").merged()
    return {"esd": esd, "res": list(poly.each()), "mos": list(gates.merged().each()), "cmim": list(mim.each())}


def _bodies(layout, top):
    """Resistor poly (PolyRes), which belongs to a device and to no net."""
    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))

    body = flat("PolyRes.drawing").interacting(flat("GatPoly.drawing")) - flat("Activ.drawing")
    return {"GatPoly": body.merged()} if not body.is_empty() else {}


def _flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))


def _diffusion(layout, top):
    """Flat diffusion of every kind, the same derivation as the connectivity's."""
    names = ("NWell.drawing", "nBuLay.drawing", "Activ.drawing", "pSD.drawing", "GatPoly.drawing")
    kinds, _ = _kinds(*(_flat(layout, top, name) for name in names))
    return {kind: region.merged() for kind, region in kinds.items()}

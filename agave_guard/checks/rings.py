# =============================================================================
# rings.py : every diode and MOS gate inside a closed tap ring
# =============================================================================

import argparse
import sys
import time
from dataclasses import dataclass, field

import klayout.db as db

from agave_guard import kit
from agave_guard.extract import ExtractionError, nets

CONTACT_REACH = 1.0    # um, inner edge to the nearest contacted Cont

LAYERS = ("Activ.drawing", "pSD.drawing", "NWell.drawing", "nBuLay.drawing", "GatPoly.drawing",
          "PolyRes.drawing", "Cont.drawing", "Metal1.drawing", "Recog.esd", "Recog.diode")


class RingError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

@dataclass
class Ring:
    """One closed loop of tap diffusion, in um."""

    kind:      str
    box:       tuple
    contacted: bool
    bare:      float                  # um of inner edge without contacts
    holes:     db.Region = field(repr=False, compare=False, default=None)

    def describe(self):
        x1, y1, x2, y2 = self.box
        return f"{self.kind} ring ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})"


@dataclass
class Device:
    """One device and the ring that holds it, in um."""

    kind:   str
    box:    tuple
    ring:   Ring = None
    closed: list = field(default_factory=list)    # uncontacted rings around it

    @property
    def place(self):
        x1, y1, x2, y2 = self.box
        return ((x1 + x2) / 2, (y1 + y2) / 2)

    def describe(self):
        x, y = self.place
        where = f"{self.kind:<10} at ({x:9.3f}, {y:9.3f})"
        if self.ring is not None:
            return f"{where}  in {self.ring.describe()}"
        text = f"{where}  outside a closed ring"
        for ring in self.closed:
            text += f"; {ring.describe()} has {ring.bare:.3f} um of inner edge without contacts"
        return text


@dataclass
class Report:
    """Devices and rings of one cell."""

    gds:     str
    cell:    str
    devices: list
    rings:   list
    seconds: float = 0.0

    @property
    def outside(self):
        return [device for device in self.devices if device.ring is None]

    @property
    def passed(self):
        return bool(self.devices) and not self.outside

    def counts(self):
        found = {}
        for device in self.devices:
            found[device.kind] = found.get(device.kind, 0) + 1
        return found

    def lines(self):
        counts = ", ".join(f"{count} {kind}" for kind, count in sorted(self.counts().items()))
        closed = sum(1 for ring in self.rings if ring.contacted)
        found = [f"{self.gds} ({self.cell}): device count {len(self.devices)} ({counts}), "
                 f"closed rings {len(self.rings)} ({closed} contacted), {self.seconds:.2f} s"]
        found += ["  " + device.describe() for device in self.devices]
        if self.passed:
            return found + ["  passed"]
        return found + [f"  FAILED, {len(self.outside)} of {len(self.devices)} devices outside a closed ring"]


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def _read(gds, cell):
    try:
        return nets.read_top(gds, cell)
    except ExtractionError as error:
        raise RingError(str(error)) from None


def _flat(layout, top):
    """Flat region of every layer the check reads, merged but for Recog.esd."""
    found = {}
    for name in LAYERS:
        index = layout.find_layer(*kit.layer(name))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        key = name.split(".")[0] if name.endswith(".drawing") else name
        # one Recog.esd box per PCell, so that abutting PCells stay two devices
        found[key] = region if name == "Recog.esd" else region.merged()
    return found


def _um(box, dbu):
    return tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

def _devices(flat, dbu):
    """Devices by the LVS deck's derivations, each with its flat region.

    An ESD PCell counts as one device, its emitter stripes together, so that the
    count matches the schematic's diode instances. Its Recog.esd box only groups
    the stripes, because the box also covers the PCell's own ring.
    """
    activ, psd, nwell = flat["Activ"], flat["pSD"], flat["NWell"]
    diffusion = activ - flat["GatPoly"]
    pdiff = diffusion & psd
    ndiff = diffusion - psd
    found = []

    # MOS gates
    gates = (flat["GatPoly"] & activ) - flat["PolyRes"]
    found += [("MOS gate", db.Region(polygon)) for polygon in gates.each()]

    # ESD PCells, one device per Recog.esd box
    for outline in flat["Recog.esd"].each():
        box = db.Region(outline)
        vdd = pdiff & nwell & box
        vss = (ndiff - nwell) & box
        if not vdd.is_empty():
            found.append(("diodevdd", vdd))
        if not vss.is_empty():
            isolated = not (vss & flat["nBuLay"]).is_empty()
            found.append(("idiodevss" if isolated else "diodevss", vss))

    # antenna diodes
    marked = flat["Recog.diode"] - flat["Recog.esd"]
    found += [("dantenna", db.Region(polygon)) for polygon in ((ndiff - nwell) & marked).each()]
    found += [("dpantenna", db.Region(polygon)) for polygon in (pdiff & nwell & marked).each()]

    devices = [(Device(kind, _um(region.bbox(), dbu)), region) for kind, region in found]
    return sorted(devices, key=lambda pair: (pair[0].box[1], pair[0].box[0], pair[0].kind))


# -----------------------------------------------------------------------------
# Rings
# -----------------------------------------------------------------------------

def _ties(flat):
    """Tap diffusion by kind.

    An ESD PCell's own rings lie inside its Recog.esd box and are terminals of
    the device (its substrate or n-well contact), so only taps outside every
    such box guard a device.
    """
    diffusion = flat["Activ"] - flat["GatPoly"] - flat["Recog.diode"] - flat["Recog.esd"]
    pdiff = diffusion & flat["pSD"]
    ndiff = diffusion - flat["pSD"]
    field_pdiff = pdiff - flat["NWell"]
    return {
        "substrate": field_pdiff - flat["nBuLay"],
        "p-well":    field_pdiff & flat["nBuLay"],
        "n-well":    ndiff & flat["NWell"],
    }


def _rings(flat, dbu):
    """Closed rings: merged tap polygons with at least one hole.

    A ring is contacted when every point of its inner edges lies within
    CONTACT_REACH, in x and in y, of a Cont wholly on the ring's diffusion with
    Metal1 wholly over it. No stretch of inner edge longer than twice the reach
    is then left without a contact.
    """
    contacts = flat["Cont"].inside(flat["Metal1"])
    reach = int(round(CONTACT_REACH / dbu))
    found = []
    for kind, tie in _ties(flat).items():
        for polygon in tie.merged().each():
            if polygon.holes() == 0:
                continue
            region = db.Region(polygon)
            holes = region.holes()
            covered = contacts.inside(region).sized(reach)
            bare = holes.edges().outside_part(covered)
            found.append(Ring(kind, _um(polygon.bbox(), dbu), bare.is_empty(), round(bare.length() * dbu, 3),
                              holes))
    return found


def _place(device, region, rings):
    """The innermost contacted ring whose holes hold the whole device, else the uncontacted ones."""
    around = [ring for ring in rings
              if region.bbox().inside(ring.holes.bbox()) and (region - ring.holes).is_empty()]
    around.sort(key=lambda ring: ring.holes.area())
    contacted = [ring for ring in around if ring.contacted]
    if contacted:
        device.ring = contacted[0]
    else:
        device.closed = around


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check(gds, cell=None):
    """Report of one GDS cell; a layout without devices is refused."""
    start = time.monotonic()
    layout, top = _read(gds, cell)
    flat = _flat(layout, top)
    devices = _devices(flat, layout.dbu)
    if not devices:
        raise RingError(f"cell {top.name} holds no device (no diode or MOS gate), so nothing is checked")
    rings = _rings(flat, layout.dbu)
    for device, region in devices:
        _place(device, region, rings)
    return Report(str(gds), top.name, [device for device, _ in devices], rings, time.monotonic() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agave_guard.checks.rings",
                                     description="every diode and MOS gate inside a closed contacted tap ring")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to check; default the top cell")
    args = parser.parse_args(argv)

    failed = 0
    for gds in args.gds:
        try:
            report = check(gds, args.cell)
        except (RingError, kit.KitError) as error:
            print(f"{gds}: FAILED, {error}")
            failed += 1
            continue
        print("\n".join(report.lines()))
        failed += not report.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# pad_guard.py : Hdl21 schematics of pad_guard and io_guard
# =============================================================================

import argparse
import io
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ

from agave_guard.circuits import netlist
from agave_guard.circuits.devices import (
    MosSize, Size, dantenna, diodevdd_2kv, diodevdd_4kv, diodevss_4kv, dpantenna, rppd, sg13_hv_nmos,
    sg13_hv_pmos,
)
from agave_guard.sizing import clamp, pad

COMMAND = "python -m agave_guard.circuits.pad_guard"
FORMAT  = "ngspice"
PORTS   = ("PAD", "VDD", "VSS")

# the kit's LVS deck extracts a diodevss over nBuLay as idiodevss_4kv; the kit has no
# model of it, so benches/lib/idiodevss.lib composes one from the kit's cards
idiodevss_4kv = h.ExternalModule(
    name      = "idiodevss_4kv",
    port_list = [h.Inout(name=port) for port in pad.ISOLATED_PORTS],
    desc      = "isolated n+ in p-well ESD diode, 4 kV HBM",
)

ESD_DIODES = {
    "diodevdd_4kv":  diodevdd_4kv,
    "diodevdd_2kv":  diodevdd_2kv,
    "diodevss_4kv":  diodevss_4kv,
    "idiodevss_4kv": idiodevss_4kv,
}
STRIPS = {"dantenna": dantenna, "dpantenna": dpantenna}

# gate drives of MESD until a trigger is chosen: diode-connected hv pMOS under VDD
GATE_DRIVES = {"gate0": 0, "gate1": 1, "gate2": 2}
HOLD_PMOS   = (1000.0, 0.40, 20)  # w, l (um) and fingers of each pMOS diode, wide enough to follow the zap
HOLD_RPPD   = (1.0, 36.0)         # w, l (um) of the pull-down, about 10 kOhm


# -----------------------------------------------------------------------------
# Generators
# -----------------------------------------------------------------------------

# Plain functions, not @h.generator, because the decorator appends its
# parameters to the module name and the subcircuit must carry the cell name.

def _terminals(module, group, anode, cathode):
    """Keyword nets of one device for its role between anode and cathode."""
    if group.strip:
        return {"anode": anode, "cathode": cathode}
    if group.device.startswith("diodevdd"):
        return {"VDD": cathode, "PAD": anode, "VSS": module.VSS}
    if group.device in pad.ISOLATED:
        return dict(zip(pad.ISOLATED_PORTS, (module.VDD, anode, cathode)))
    return {"VDD": module.VDD, "PAD": cathode, "VSS": anode}


def pad_cell(version):
    """The resistor-diode cell: front and backing diodes on each side, rppd to the rails."""
    cell = pad.VERSIONS[version]
    module = h.Module(name="pad_guard")
    for port in PORTS:
        module.add(h.Port(name=port))
    nets = {"PAD": module.PAD, "VDD": module.VDD, "VSS": module.VSS,
            "X": module.add(h.Signal(name="X")), "Y": module.add(h.Signal(name="Y"))}

    # diodes, repeated instances, never m=
    counts = {}
    for label, anode, cathode, group in cell.groups():
        for _ in range(group.count):
            if group.strip:
                device = STRIPS[group.device](Size(w=group.w * µ, l=group.l * µ))
            else:
                device = ESD_DIODES[group.device]()
            instance = device(**_terminals(module, group, nets[anode], nets[cathode]))
            index = counts[label] = counts.get(label, -1) + 1
            module.add(instance, name=f"{label}_{index}")

    # backing resistors
    for label, a, b, resistor in (("R_P", "X", "VDD", cell.r_p), ("R_N", "Y", "VSS", cell.r_n)):
        inner = [module.add(h.Signal(name=f"{label}_n{j}")) for j in range(1, resistor.count)]
        chain = [nets[a], *inner, nets[b]]
        size = Size(w=resistor.w * µ, l=resistor.l * µ)
        for j in range(resistor.count):
            module.add(rppd(size)(plus=chain[j], minus=chain[j + 1], bulk=module.VSS), name=f"{label}_{j}")
    return module


def io_cell(version, drive):
    """pad_guard and MESD between the rails, its gate held under its drain by pMOS diodes."""
    module = h.Module(name="io_guard")
    for port in PORTS:
        module.add(h.Port(name=port))
    module.add(pad_cell(version)(PAD=module.PAD, VDD=module.VDD, VSS=module.VSS), name="PADCELL")
    steps = GATE_DRIVES[drive]
    gate = module.VDD if steps == 0 else module.add(h.Signal(name="GATE"))

    # MESD, drain on VDD
    size = MosSize(w=pad.MESD_FINGERS * clamp.FINGER_W * µ, l=clamp.LENGTH * µ, ng=pad.MESD_FINGERS)
    module.add(sg13_hv_nmos(size)(d=module.VDD, g=gate, s=module.VSS, b=module.VSS), name="MESD")

    # gate hold
    if steps == 0:
        return module
    w, l, fingers = HOLD_PMOS
    chain = [module.VDD] + [module.add(h.Signal(name=f"HOLD{j}")) for j in range(1, steps)] + [gate]
    for j in range(steps):
        diode = sg13_hv_pmos(MosSize(w=w * µ, l=l * µ, ng=fingers))
        module.add(diode(d=chain[j + 1], g=chain[j + 1], s=chain[j], b=chain[j]), name=f"MHOLD{j}")
    pull = Size(w=HOLD_RPPD[0] * µ, l=HOLD_RPPD[1] * µ)
    module.add(rppd(pull)(plus=gate, minus=module.VSS, bulk=module.VSS), name="RPULL")
    return module


# -----------------------------------------------------------------------------
# Netlisting
# -----------------------------------------------------------------------------

def netlist_text(module, command, label, expected):
    """The module's ngspice netlist, each subcircuit of expected present with its ports."""
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt=FORMAT)
    text = f"* generated by: {command}\n" + buffer.getvalue()
    read = netlist.parse_all(text, label)
    for name, ports in expected.items():
        if name not in read or list(read[name].ports) != list(ports):
            raise netlist.NetlistError(f"{label}: {name} missing or with other ports")
    return text


def pad_text(version, command):
    return netlist_text(pad_cell(version), command, f"pad_guard_{version}", {"pad_guard": PORTS})


def io_text(version, drive, command):
    return netlist_text(io_cell(version, drive), command, f"io_guard_{version}",
                        {"pad_guard": PORTS, "io_guard": PORTS})


def write_cells(netlists, out):
    """Write each (file stem, text) to out as stem.spice and print its path."""
    for stem, text in netlists:
        path = Path(out) / f"{stem}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(path)


def variants():
    """(file stem, kind, version, drive) of every schematic written to cells/."""
    rows = [(f"pad_guard_{version}", "pad", version, None) for version in pad.VERSIONS]
    rows += [(f"io_guard_{version}", "io", version, "gate0") for version in pad.VERSIONS]
    rows += [(f"io_guard_{pad.CHOSEN}_{drive}", "io", pad.CHOSEN, drive) for drive in GATE_DRIVES if drive != "gate0"]
    return rows


def main():
    parser = argparse.ArgumentParser(description="netlist pad_guard and io_guard")
    parser.add_argument("--out", default="cells")
    args = parser.parse_args()

    command = f"{COMMAND} --out {args.out}"
    write_cells(((stem, pad_text(version, command) if kind == "pad" else io_text(version, drive, command))
                 for stem, kind, version, drive in variants()), args.out)


if __name__ == "__main__":
    main()

# =============================================================================
# rail_clamp.py : Hdl21 schematics of the rail clamp candidates
# =============================================================================

import argparse

import hdl21 as h

from agave_guard.circuits import level_triggers
from agave_guard.circuits.clamp_parts import cap, nmos, pmos, resistor, signals
from agave_guard.circuits.devices import diodevss_4kv
from agave_guard.circuits.pad_guard import netlist_text, pad_cell, write_cells
from agave_guard.sizing import pad, rc_triggers

COMMAND  = "python -m agave_guard.circuits.rail_clamp"
PORTS    = ("VDD", "VSS")
IO_PORTS = ("PAD", "VDD", "VSS")


# -----------------------------------------------------------------------------
# RC-timed triggers
# -----------------------------------------------------------------------------

def rc_inverter(module, gate):
    """The thesis's RC inverter: R1 to VDD, C1 to VSS, one inverter."""
    size = rc_triggers.RC_INVERTER
    (rc,) = signals(module, "rc")
    resistor(module, "R1", size.r1, module.VDD, rc)
    cap(module, "C1", size.c1, rc, module.VSS)
    pmos(module, "MP1", size.mp1, gate, rc, module.VDD)
    nmos(module, "MN1", size.mn1, gate, rc, module.VSS)


def rc_hold(module, gate):
    """A 1 ns RC detector, a one-shot hanging from VDD, a three-stage driver."""
    size = rc_triggers.RC_HOLD
    detect, fire, hold, n1, n1_foot, n2 = signals(module, "detect", "fire", "hold", "n1", "n1_foot", "n2")

    # detector
    resistor(module, "RD", size.r_detect, module.VDD, detect)
    cap(module, "CD", size.c_detect, detect, module.VSS)

    # one-shot set
    pmos(module, "MPS", size.mp_set, fire, detect, module.VDD)
    nmos(module, "MNS", size.mn_set, fire, detect, module.VSS)
    resistor(module, "RS", size.r_set, fire, module.VSS)
    nmos(module, "MNF", size.mn_fire, hold, fire, module.VSS)

    # one-shot timing, capacitor from VDD
    cap(module, "CH", size.c_hold, module.VDD, hold)
    resistor(module, "RH", size.r_hold, module.VDD, hold)
    pmos(module, "MPH", size.mp_hold, n1, hold, module.VDD)

    # driver
    pmos(module, "MP1", size.mp1, n1, detect, module.VDD)
    nmos(module, "MN1", size.mn1, n1, detect, n1_foot)
    nmos(module, "MN1H", size.mn1_hold, n1_foot, hold, module.VSS)
    pmos(module, "MP2", size.mp2, n2, n1, module.VDD)
    nmos(module, "MN2", size.mn2, n2, n1, module.VSS)
    pmos(module, "MP3", size.mp3, gate, n2, module.VDD)
    nmos(module, "MN3", size.mn3, gate, n2, module.VSS)

    # gate pull-down and coupling
    resistor(module, "RG", size.r_gate, gate, module.VSS)
    cap(module, "CC", size.c_couple, module.VDD, gate)


TRIGGERS = {
    "rc_inverter": rc_inverter,
    "rc_hold":     rc_hold,
    **level_triggers.TRIGGERS,
}


# -----------------------------------------------------------------------------
# Generators
# -----------------------------------------------------------------------------

# Plain functions, not @h.generator, because the decorator appends its
# parameters to the module name and the subcircuit must carry the cell name.

def clamp_cell(variant):
    """MESD, drain on VDD, its gate on the trigger, and the reverse diode."""
    if variant not in TRIGGERS:
        raise ValueError(f"no trigger named {variant!r}; known: {', '.join(TRIGGERS)}")
    module = h.Module(name="rail_clamp")
    for port in PORTS:
        module.add(h.Port(name=port))
    (gate,) = signals(module, "gate")
    TRIGGERS[variant](module, gate)
    nmos(module, "MESD", rc_triggers.mesd(), module.VDD, gate, module.VSS)

    # VSS above VDD: the kit's n+ diode, since MESD's drain junction alone reads about 29 V at 1.32 A
    module.add(diodevss_4kv()(VDD=module.VDD, PAD=module.VDD, VSS=module.VSS), name="D_REV")
    return module


def io_cell(variant, version=pad.CHOSEN):
    """pad_guard and the rail clamp with this trigger."""
    module = h.Module(name="io_guard")
    for port in IO_PORTS:
        module.add(h.Port(name=port))
    module.add(pad_cell(version)(PAD=module.PAD, VDD=module.VDD, VSS=module.VSS), name="PADCELL")
    module.add(clamp_cell(variant)(VDD=module.VDD, VSS=module.VSS), name="CLAMP")
    return module


# -----------------------------------------------------------------------------
# Netlisting
# -----------------------------------------------------------------------------

def clamp_text(variant, command):
    return netlist_text(clamp_cell(variant), command, f"rail_clamp_{variant}", {"rail_clamp": PORTS})


def io_text(variant, command):
    expected = {"pad_guard": IO_PORTS, "rail_clamp": PORTS, "io_guard": IO_PORTS}
    return netlist_text(io_cell(variant), command, f"io_guard_{pad.CHOSEN}_{variant}", expected)


def variants():
    """(file stem, kind, variant) of every schematic written to cells/."""
    rows = [(f"rail_clamp_{variant}", "clamp", variant) for variant in TRIGGERS]
    rows += [(f"io_guard_{pad.CHOSEN}_{variant}", "io", variant) for variant in TRIGGERS]
    return rows


def main():
    parser = argparse.ArgumentParser(description="netlist the rail clamp candidates")
    parser.add_argument("--out", default="cells")
    args = parser.parse_args()

    command = f"{COMMAND} --out {args.out}"
    write_cells(((stem, clamp_text(variant, command) if kind == "clamp" else io_text(variant, command))
                 for stem, kind, variant in variants()), args.out)


if __name__ == "__main__":
    main()

# =============================================================================
# level_triggers.py : Hdl21 adders of the level-triggered clamp triggers
# =============================================================================

import hdl21 as h
from hdl21.prefix import µ

from agave_guard.circuits.clamp_parts import cap, nmos, pmos, resistor, signals
from agave_guard.circuits.devices import MosSize, sg13_hv_nmos, sg13_hv_pmos
from agave_guard.sizing import level_triggers

# Each adder takes a module that already holds the ports VDD and VSS and MESD's
# gate signal, and adds its trigger's signals and instances, named after the
# thesis's figures 3.3, 3.5 and 3.7.


# -----------------------------------------------------------------------------
# String
# -----------------------------------------------------------------------------

def _string(module, name, size, top, foot):
    """Diode-connected hv MOS from top to foot; nMOS bulks on VSS, each pMOS in its own well."""
    inner = [module.add(h.Signal(name=f"{name}_n{j}")) for j in range(1, size.count)]
    chain = [top, *inner, foot]
    stage = size.stage
    if stage.pnp:
        raise ValueError(f"{size.kind}: the level triggers take MOS strings only")
    shape = MosSize(w=size.w * µ, l=size.l * µ, ng=1)
    for j in range(size.count):
        anode, cathode = chain[j], chain[j + 1]
        if size.device == "sg13_hv_nmos":
            device = sg13_hv_nmos(shape)(d=anode, g=anode, s=cathode, b=module.VSS)
        else:
            device = sg13_hv_pmos(shape)(d=cathode, g=cathode, s=anode, b=anode)
        module.add(device, name=f"{name}_{j}")


# -----------------------------------------------------------------------------
# Triggers
# -----------------------------------------------------------------------------

def diode_trigger(module, gate):
    """String from VDD to A, R1 from A to VSS, two inverters from A to the gate."""
    size = level_triggers.DIODE_TRIGGER
    a, n1 = signals(module, "A", "N1")

    # detector
    _string(module, "DS", size.string, module.VDD, a)
    resistor(module, "R1", size.r1, a, module.VSS)

    # inverters
    pmos(module, "MP1", size.mp1, n1, a, module.VDD)
    nmos(module, "MN1", size.mn1, n1, a, module.VSS)
    pmos(module, "MP2", size.mp2, gate, n1, module.VDD)
    nmos(module, "MN2", size.mn2, gate, n1, module.VSS)


def positive_feedback(module, gate):
    """R1 from VDD to RD, the string from RD to X, MN1 under it on the gate, MP1 from VDD to the gate."""
    size = level_triggers.POSITIVE_FEEDBACK
    rd, x = signals(module, "RD", "X")

    # detector
    resistor(module, "R1", size.r1, module.VDD, rd)
    _string(module, "DS", size.string, rd, x)
    nmos(module, "MN1", size.mn1, x, gate, module.VSS)

    # driver and gate pull-down
    pmos(module, "MP1", size.mp1, gate, rd, module.VDD)
    resistor(module, "RG", size.rg, gate, module.VSS)


def double_detector(module, gate):
    """RC detector on MP1, string and R2 on MN1, MN1 and R3 on MP2, MP1 over MP2 to the gate."""
    size = level_triggers.DOUBLE_DETECTOR
    c1n, sd, n3, mid = signals(module, "C1N", "SD", "N3", "MID")

    # RC detector
    resistor(module, "R1", size.r1, module.VDD, c1n)
    cap(module, "C1", size.c1, c1n, module.VSS)

    # level detector
    _string(module, "DS", size.string, module.VDD, sd)
    resistor(module, "R2", size.r2, sd, module.VSS)
    nmos(module, "MN1", size.mn1, n3, sd, module.VSS)
    resistor(module, "R3", size.r3, module.VDD, n3)

    # stacked drivers and gate pull-down
    pmos(module, "MP1", size.mp1, mid, c1n, module.VDD)
    pmos(module, "MP2", size.mp2, gate, n3, mid)
    resistor(module, "RG", size.rg, gate, module.VSS)


TRIGGERS = {
    "diode_trigger":     diode_trigger,
    "positive_feedback": positive_feedback,
    "double_detector":   double_detector,
}

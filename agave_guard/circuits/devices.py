# =============================================================================
# devices.py : SG13G2 kit subcircuits used by the gallery
# =============================================================================

import hdl21 as h


@h.paramclass
class Size:
    """Drawn width and length, each given with its prefix (3.75 * µ)."""

    # Prefixed rejects a bare number, which the netlist would write as metres
    w = h.Param(dtype=h.Prefixed, desc="drawn width")
    l = h.Param(dtype=h.Prefixed, desc="drawn length")


@h.paramclass
class MosSize:
    """Total drawn width, length and gate fingers of a kit MOS."""

    w  = h.Param(dtype=h.Prefixed, desc="total drawn width")
    l  = h.Param(dtype=h.Prefixed, desc="drawn length")
    ng = h.Param(dtype=int, desc="gate fingers")


# -----------------------------------------------------------------------------
# Antenna diodes
# -----------------------------------------------------------------------------

# ihp-hdl21 maps neither diode, and its area and pj are ignored by these subcircuits
dantenna = h.ExternalModule(
    name      = "dantenna",
    port_list = [h.Inout(name="anode"), h.Inout(name="cathode")],
    paramtype = Size,
    desc      = "NSD in p-substrate antenna diode",
)

dpantenna = h.ExternalModule(
    name      = "dpantenna",
    port_list = [h.Inout(name="anode"), h.Inout(name="cathode")],
    paramtype = Size,
    desc      = "PSD in n-well antenna diode",
)


# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

rppd = h.ExternalModule(
    name      = "rppd",
    port_list = [h.Inout(name="plus"), h.Inout(name="minus"), h.Inout(name="bulk")],
    paramtype = Size,
    desc      = "unsalicided p+ poly resistor",
)


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

# ihp-hdl21's cap module writes w and l as bare numbers, which ngspice reads as metres
cap_cmim = h.ExternalModule(
    name      = "cap_cmim",
    port_list = [h.Inout(name="plus"), h.Inout(name="minus")],
    paramtype = Size,
    desc      = "MIM capacitor, plus on the top plate",
)


# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

# ihp-hdl21 writes its MOS sizes as bare numbers, which ngspice reads as metres
sg13_hv_nmos = h.ExternalModule(
    name      = "sg13_hv_nmos",
    port_list = [h.Inout(name="d"), h.Inout(name="g"), h.Inout(name="s"), h.Inout(name="b")],
    paramtype = MosSize,
    desc      = "3.3 V thick-oxide nMOS",
)

sg13_hv_pmos = h.ExternalModule(
    name      = "sg13_hv_pmos",
    port_list = [h.Inout(name="d"), h.Inout(name="g"), h.Inout(name="s"), h.Inout(name="b")],
    paramtype = MosSize,
    desc      = "3.3 V thick-oxide pMOS",
)


# -----------------------------------------------------------------------------
# ESD diodes
# -----------------------------------------------------------------------------

# ihp-hdl21 maps no ESD diode, and the kit subcircuits take VDD PAD VSS with no size
ESD_PORTS = ("VDD", "PAD", "VSS")


def _esd(name, desc):
    return h.ExternalModule(
        name      = name,
        port_list = [h.Inout(name=port) for port in ESD_PORTS],
        desc      = desc,
    )


diodevdd_4kv = _esd("diodevdd_4kv", "p+ in n-well ESD diode to VDD, 4 kV HBM")
diodevdd_2kv = _esd("diodevdd_2kv", "p+ in n-well ESD diode to VDD, 2 kV HBM")
diodevss_4kv = _esd("diodevss_4kv", "n+ in substrate ESD diode to VSS, 4 kV HBM")
diodevss_2kv = _esd("diodevss_2kv", "n+ in substrate ESD diode to VSS, 2 kV HBM")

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

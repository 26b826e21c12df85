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

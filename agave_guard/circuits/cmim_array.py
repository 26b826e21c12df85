# =============================================================================
# cmim_array.py : Hdl21 schematics of the cap_cmim unit arrays
# =============================================================================

import hdl21 as h
from hdl21.prefix import µ

from agave_guard.circuits.devices import Size, cap_cmim
from agave_guard.sizing import primitives


def generate(cell):
    """One cap_cmim per drawn unit, top plates on T; dummies between T and SUB."""
    array = primitives.CMIM_ARRAYS[cell]
    size  = Size(w=array.w * µ, l=array.l * µ)

    module = h.Module(name=cell)
    for port in array.ports():
        module.add(h.Port(name=port))

    for i, (plus, minus) in enumerate(array.instance_nets()):
        unit = cap_cmim(size)(plus=getattr(module, plus), minus=getattr(module, minus))
        module.add(unit, name=f"C{i}")
    return module

# =============================================================================
# clamp_parts.py : kit device adders shared by the clamp generators
# =============================================================================

import hdl21 as h
from hdl21.prefix import µ

from agave_guard.circuits.devices import MosSize, Size, cap_cmim, rppd, sg13_hv_nmos, sg13_hv_pmos

# Each adder puts one kit device, or an rppd string, into a module that holds
# the ports VDD and VSS. nMOS bulks sit on VSS and pMOS bulks on VDD unless given.


def nmos(module, name, size, d, g, s):
    shape = MosSize(w=size.w * µ, l=size.l * µ, ng=size.ng)
    module.add(sg13_hv_nmos(shape)(d=d, g=g, s=s, b=module.VSS), name=name)


def pmos(module, name, size, d, g, s, b=None):
    shape = MosSize(w=size.w * µ, l=size.l * µ, ng=size.ng)
    module.add(sg13_hv_pmos(shape)(d=d, g=g, s=s, b=module.VDD if b is None else b), name=name)


def cap(module, name, size, plus, minus):
    module.add(cap_cmim(Size(w=size.w * µ, l=size.l * µ))(plus=plus, minus=minus), name=name)


def resistor(module, name, size, a, b):
    """An rppd string of equal segments, repeated instances, never m=."""
    inner = [module.add(h.Signal(name=f"{name}_n{j}")) for j in range(1, size.count)]
    chain = [a, *inner, b]
    shape = Size(w=size.w * µ, l=size.l * µ)
    for j in range(size.count):
        module.add(rppd(shape)(plus=chain[j], minus=chain[j + 1], bulk=module.VSS), name=f"{name}_{j}")


def signals(module, *names):
    return [module.add(h.Signal(name=name)) for name in names]

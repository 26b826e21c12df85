# Smallest diode capacitance, attempt 2: Metal1 area term by hand

## 1. What was tried

The hand figure gained the capacitance that the kit's extraction rules give to Metal1 over diffusion
(58.168 aF/um2, ihp-sg13g2-extract.tech) and over field (35.015 aF/um2), on the Metal1 drawn over each
strip less 0.125 um at each edge (agave_guard/sizing/hand.py, strip_capacitance). Edge fringing is left
out. The figures come from `signoff run signoff/primitives.toml` with the 0.10 um2 Metal1 of the first
layout.

## 2. Result

The 20 to 60 um strips and the 16-strip cell then agree within 2 %, but the smallest cells do not.

| cell | hand figure (fF) | extracted cell (fF) | error |
|------|------------------|---------------------|-------|
| dant_min | 0.2567 | 0.3185 | +24.1 % |
| dpant_min | 0.2662 | 0.3266 | +22.7 % |

The extraction of the small square adds about 0.06 fF that scales with the Metal1 edge, not its area.
On the long strips the same edge adds almost nothing, so a single edge coefficient cannot serve both.

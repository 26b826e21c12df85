# Smallest diode capacitance, attempt 3: least Metal1 that M1.d allows

## 1. What was tried

The Metal1 over the smallest strips was cut from 0.10 um2 to 0.09 um2, the least area that rule M1.d
allows, and the hand figure followed it. As a bound, `signoff extract` was also run once on a dant_min
drawn with only the PCell's 0.16 um Metal1 square, which breaks M1.d and is not kept.

## 2. Result

The figures come from `signoff run signoff/primitives.toml` with the 0.09 um2 Metal1.

| cell | hand figure (fF) | extracted cell (fF) | error |
|------|------------------|---------------------|-------|
| dant_min | 0.2561 | 0.3148 | +22.9 % |
| dpant_min | 0.2656 | 0.3229 | +21.6 % |

The illegal 0.16 um square still extracted 0.038 fF between the terminals, which is +15 % on dant_min.
No legal drawing brings the smallest cells within 5 % of a hand figure without edge fringing, so the
two rows stay open with these figures.

# Smallest diode capacitance, attempt 1: junction alone

## 1. What was tried

The capacitance rows of the 0.48 x 0.48 um dantenna and dpantenna cells compared the 1 MHz capacitance
of the extracted cell with the junction figure cj0 A + cjsw P from the kit's diodes.lib. The figures
come from `signoff sim signoff/primitives.toml prim_cap --corner tt` on the first gallery layout.

## 2. Result

The table below gives the figures at tt.

| cell | junction by hand (fF) | extracted cell (fF) | error |
|------|-----------------------|---------------------|-------|
| dant_min | 0.2509 | 0.3185 | +27.0 % |
| dpant_min | 0.2603 | 0.3266 | +25.4 % |

The 20, 40 and 60 um strips read between +5.4 % and +6.3 % in the same run. The extracted netlists hold a
capacitor between the diode's terminals for the Metal1 drawn over the diode's own diffusion (0.066 fF
on dant_min, 5.9 fF on the 60 um strips).

# Pad admittance of the resistor-diode cell

## 1. Design

The resistor-diode cell of the thesis (ESD Protection Design for High-Frequency Input/Output Terminal and
Power Terminal Application, section 2.3) hides its backing diodes behind a resistor. Each side of the cell
is a front diode from PAD to a mid node, backed by a second diode and a resistor to its rail. Taken as
capacitors, the two sides give equations (2.2) and (2.3) of the thesis. Both have the form below, with the
front capacitance C_f, the backing capacitance C_b and the resistor R.

    C = Im(Y) / omega = (omega^2 R^2 C_b C_f (C_f + C_b) + C_f) / (omega^2 R^2 (C_f + C_b)^2 + 1)

The names of each side are given in the table below.

| equation | rail | front (C_f) | backing (C_b) | resistor |
|----------|------|-------------|---------------|----------|
| (2.2) | VDD | C_DP1 | C_DN1 | R_P |
| (2.3) | VSS | C_DN2 | C_DP2 | R_N |

At R = 0 the cell reads C_f, and as R grows it falls to the series pair C_f C_b / (C_f + C_b). The same
network also has a conductance, which the thesis does not give.

    G = Re(Y) = omega^2 R C_f^2 / (1 + omega^2 R^2 (C_f + C_b)^2)

G is largest at R = 1 / (omega (C_f + C_b)), where it reaches omega C_f^2 / (2 (C_f + C_b)). A resistor near
that value hides part of the backing diode but dissipates the most signal.

`python -m agave_guard.analysis.admittance` runs the study, and `make study` runs it in CI. Every figure of
this report is from the CI run of commit 5a52b4f on a clean clone (`build/study/admittance.txt`).

## 2. Equations (2.2) and (2.3) three ways

### 2.1 Method

Each equation is evaluated three ways on the same grid.

- Closed form. `equation_2_2` and `equation_2_3` take the thesis's names in the thesis's order.
- lcapy. The network is written once as a list of elements with the thesis's names. lcapy derives Y(s)
  from that netlist with symbolic values, and sympy reduces Im(Y(j omega))/omega less the closed form to
  exactly zero for both equations. The derived Y(s) is also evaluated at every point.
- ngspice. The same element list is written as one .ac deck on ideal capacitors and resistors, with
  R = 0 as a 0 V source, and each network is driven from its own source.

The grid has 10, 14 and 20 GHz, ten values of R from 0 to 1 kOhm, and three pairs of C_f and C_b (100 and
100 fF, 100 and 300 fF, 300 and 100 fF) on both equations. That makes 180 points. The three ways must
agree within 0.1 % at every point. The worst point differs by 3.6e-11 %, which is the printing precision
of ngspice.

### 2.2 Equal diodes

With 100 fF a diode the study reproduces figure 2.12 of the thesis. The capacitance from PAD to VDD over R
is given below in fF, from the ngspice run.

| R (Ohm) | 10 GHz | 14 GHz | 20 GHz |
|---------|--------|--------|--------|
| 0 | 100.000 | 100.000 | 100.000 |
| 25 | 95.508 | 91.896 | 85.848 |
| 50 | 85.848 | 78.188 | 69.386 |
| 100 | 69.386 | 62.210 | 56.834 |
| 150 | 60.982 | 56.278 | 53.287 |
| 200 | 56.834 | 53.737 | 51.904 |
| 300 | 53.287 | 51.733 | 50.864 |
| 500 | 51.235 | 50.638 | 50.315 |
| 700 | 50.638 | 50.328 | 50.161 |
| 1000 | 50.315 | 50.161 | 50.079 |

Figure `doc/admittance_r.png` draws the closed form as lines with the ngspice and lcapy points over it.
It is written by `make figures`.

![Equation (2.2) with 100 fF a diode](admittance_r.png)

### 2.3 Unequal diodes in both orders

With 100 fF on every diode a swapped front and backing diode changes nothing. The unequal pairs show the
swap, as the table below gives at 14 GHz (fF, both equations alike).

| C_f, C_b | R = 0 | R = 150 Ohm | R = 1 kOhm |
|----------|-------|-------------|------------|
| 100 fF, 300 fF | 100.00 | 75.87 | 75.02 |
| 300 fF, 100 fF | 300.00 | 82.80 | 75.18 |

At 150 Ohm the swapped network reads 9.1 % more, about 90 times the agreement bar. `tests/test_admittance.py`
builds an ngspice deck with swapped diodes, reads it under the right names, and requires the comparison to
fail.

## 3. Dual diode against resistor-diode at the thesis's sizes

### 3.1 Cells

The cells are those of the thesis's tables 2.1 and 2.3. Every diode is 1.9 um long and 20, 40 or 60 um wide.
The dual-diode cell has D_P from PAD to VDD and D_N from VSS to PAD. The resistor-diode cell has 100 or
200 Ohm, and a third version with the chosen pad cell's 1 kOhm is run beside them. The P-side diodes are
dpantenna and the N-side diodes dantenna, as in the recorded strips versions of the pad cell
(doc/study_pad.md, section 4). Each width is judged at its frequency in the thesis's table 2.4 (20 um at
20 GHz, 40 um at 14 GHz, 60 um at 10 GHz). PAD and both rails sit at 0 V, as in the thesis's measurement
(section 2.4.1). S11 and S21 are those of the cell as a shunt between two 50 Ohm ports, through scikit-rf.

The cells run twice. The first run uses ideal capacitors at the kit's zero-bias junction values
(cj0 A + cjsw P of the cards), listed below.

| width | dpantenna | dantenna |
|-------|-----------|----------|
| 20 um | 32.96 fF | 36.41 fF |
| 40 um | 65.78 fF | 72.75 fF |
| 60 um | 98.60 fF | 109.08 fF |

The second run uses the kit's dantenna and dpantenna subcircuits at tt and 27 C. Each holds an area, a
perimeter and a corner diode, each with its own series resistance.

### 3.2 Results

The table below gives the thesis's measured figures, the ideal run and the kit run. C is Im(Y)/omega and G
is Re(Y). The thesis has no 1 kOhm cell.

| cell | GHz | thesis S11 | thesis S21 | ideal C | ideal S11 | ideal S21 | kit C at 1 MHz | kit C | kit G | kit S21 |
|------|-----|------------|------------|---------|-----------|-----------|----------------|-------|-------|---------|
| dual, 20 um | 20 | -14.1 dB | -2.9 dB | 69.4 fF | -13.4 dB | -0.20 dB | 69.4 fF | 0.23 fF | 0.444 mS | -0.096 dB |
| 100 Ohm, 20 um | 20 | -17.4 dB | -2.0 dB | 54.4 fF | -15.5 dB | -0.57 dB | 69.4 fF | 0.22 fF | 0.434 mS | -0.094 dB |
| 200 Ohm, 20 um | 20 | -18.6 dB | -1.6 dB | 43.3 fF | -17.3 dB | -0.47 dB | 69.4 fF | 0.21 fF | 0.426 mS | -0.092 dB |
| 1 kOhm, 20 um | 20 | | | 35.1 fF | -19.2 dB | -0.16 dB | 69.4 fF | 0.17 fF | 0.375 mS | -0.081 dB |
| dual, 40 um | 14 | -11.0 dB | -4.3 dB | 138.5 fF | -10.7 dB | -0.39 dB | 138.5 fF | 0.91 fF | 0.877 mS | -0.188 dB |
| 100 Ohm, 40 um | 14 | -13.8 dB | -2.5 dB | 97.1 fF | -13.7 dB | -0.79 dB | 138.5 fF | 0.84 fF | 0.842 mS | -0.181 dB |
| 200 Ohm, 40 um | 14 | -15.2 dB | -1.9 dB | 79.3 fF | -15.4 dB | -0.57 dB | 138.5 fF | 0.78 fF | 0.812 mS | -0.175 dB |
| 1 kOhm, 40 um | 14 | | | 69.7 fF | -16.5 dB | -0.21 dB | 138.5 fF | 0.58 fF | 0.672 mS | -0.145 dB |
| dual, 60 um | 10 | -8.1 dB | -4.0 dB | 207.7 fF | -10.2 dB | -0.44 dB | 207.7 fF | 2.59 fF | 1.299 mS | -0.278 dB |
| 100 Ohm, 60 um | 10 | -12.2 dB | -2.5 dB | 142.2 fF | -13.4 dB | -0.84 dB | 207.7 fF | 2.31 fF | 1.225 mS | -0.262 dB |
| 200 Ohm, 60 um | 10 | -13.3 dB | -1.9 dB | 117.2 fF | -14.9 dB | -0.59 dB | 207.7 fF | 2.11 fF | 1.165 mS | -0.249 dB |
| 1 kOhm, 60 um | 10 | | | 104.4 fF | -15.9 dB | -0.22 dB | 207.7 fF | 1.54 fF | 0.932 mS | -0.200 dB |

### 3.3 Ideal capacitors

On ideal capacitors the resistor hides the backing diodes as equations (2.2) and (2.3) predict. The cell's
capacitance falls with R at every width, and S11 improves in the thesis's order (dual, 100 Ohm, 200 Ohm).
At 40 um the ideal S11 lies within 0.3 dB of the measured one, and at 20 and 60 um within 2.1 dB.

S21 does not follow the thesis. On ideal elements the resistor-diode cell at 100 and 200 Ohm loses 0.15 to
0.40 dB more than the dual diode, where the thesis measured 0.9 to 2.4 dB less. The resistor dissipates,
and the thesis's values lie near the resistance of the largest loss of section 1, which is given below for
the P side.

| width | frequency | 1 / (omega (C_DP1 + C_DN1)) | G there |
|-------|-----------|-----------------------------|---------|
| 20 um | 20 GHz | 120.7 Ohm | 1.035 mS |
| 40 um | 14 GHz | 86.4 Ohm | 1.447 mS |
| 60 um | 10 GHz | 80.7 Ohm | 1.549 mS |

The measured losses (1.6 to 4.3 dB) are three to fifteen times those of the ideal network, so most of the
measured loss lies outside the network of equations (2.2) and (2.3), and this study does not model it.
At 1 kOhm the resistor-diode cell beats the dual diode in both S11 and S21 at every width, because
omega R (C_f + C_b) is well above 1 and the resistor carries little signal current. This agrees with the
1 kOhm chosen for R_P and R_N of the pad cell (doc/study_pad.md, section 2.4).

### 3.4 Kit models

The kit's antenna-diode cards carry a series resistance fitted in reverse bias, 219 kOhm um2 for
dantenna and 173 kOhm um2 for dpantenna on the area diode. With the perimeter and corner diodes in
parallel it gives the resistances below, and omega Rs Cj lies between 8 and 22 at the table's
frequencies.

| device | width | frequency | Rs | Cj | omega Rs Cj |
|--------|-------|-----------|----|----|-------------|
| dpantenna | 20 um | 20 GHz | 3904 Ohm | 32.96 fF | 16.2 |
| dantenna | 20 um | 20 GHz | 4820 Ohm | 36.41 fF | 22.1 |
| dpantenna | 40 um | 14 GHz | 1994 Ohm | 65.78 fF | 11.5 |
| dantenna | 40 um | 14 GHz | 2473 Ohm | 72.75 fF | 15.8 |
| dpantenna | 60 um | 10 GHz | 1339 Ohm | 98.60 fF | 8.3 |
| dantenna | 60 um | 10 GHz | 1663 Ohm | 109.08 fF | 11.4 |

The series resistance dominates. At 1 MHz the kit models read the junction figure of the ideal run, but at
10 to 20 GHz each strip looks like its Rs. The cells read 0.17 to 2.6 fF and 0.38 to 1.30 mS, and S21 is
0.08 to 0.28 dB whatever the resistor. The resistor trick therefore cannot be judged on the kit's antenna
models at these frequencies, and the kit's figures say nothing of a real diode's loss there. This is the
same fitted resistance that keeps the antenna strips from the pad (doc/study_pad.md, section 4), and it is
why the pad rows hold the capacitance at 1 MHz as well as at 1 GHz.

## 4. Second figures

Each figure of this study is compared once with a second figure, by the tests and runs below.

| figure | second figure | agreement | where |
|--------|---------------|-----------|-------|
| closed forms (2.2) and (2.3) | lcapy and ngspice on the same network | 3.6e-11 % at 180 points | `make study` |
| closed forms | review finding 9 (75.9 and 82.8 fF), the limits R = 0 and R to infinity in both orders, complex arithmetic | 0.05 fF, 1e-9 relative | tests/test_admittance.py |
| cell admittance, ideal and kit runs | complex arithmetic on each card's cj and rs | 0.0025 % | `make study`, tests/test_admittance.py |
| S11 and S21 through scikit-rf | the shunt's 2 / (2 + Y Z0) and -Y Z0 / (2 + Y Z0) | 1e-9 dB | tests/test_admittance.py |

The tests also hold a garbled, truncated or not-a-number ngspice output to an error, a closed form with
its two capacitances swapped to a non-zero difference from lcapy, and a kit deck with a strip of twice the
width to a miss of the hand admittance.

## 5. Limits

The resistors of this study are ideal, and neither the rppd body's capacitance nor any wiring is in the
networks. The chosen pad cell on the kit's ESD diodes is not part of this study. Its pad_y bench prints its
capacitance at 10, 14 and 20 GHz over the pad sweep at every corner (doc/study_pad.md). The study does not
explain the thesis's measured S21, as section 3.3 says.

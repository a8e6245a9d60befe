<!-- Copied from out/typ/bicmos/report.md of `bin/zibel run -out /tmp/docrun` (commit aa842c0; the run makes the buffers' figures as `bin/zibel bicmos -corner typ` does, by the same call), run on 2026-12-17 on six cores of this machine (taskset -c 2-7) while a CI run used the other two. Its three pictures are the run's bicmos/plots/*.png, named bicmos_typ_*.png here. A sample of a run, not a figure that a later run must repeat. -->

# BiCMOS buffers at typ (mos_tt, hbt_typ, 1.20 V, 25 °C)

Made by `bin/zibel bicmos -corner typ`; every figure comes from that run's own
ngspice runs (decks from templates/bicmos_edge, bicmos_drive and
bicmos_static .sp.tmpl, kept under runs/; figures.dict holds every figure).
Cells: `zibel_bicmos_x1` (cells/zibel_bicmos_x1.spice), `zibel_bicmos_x4` (cells/zibel_bicmos_x4.spice);
the kit's `sg13g2_inv_4`, `sg13g2_buf_8`, `sg13g2_buf_16` from its schematic netlist.

Stimulus of every transient: the input starts high (operating point),
falls as a linear ramp of 0.05 ns between the kit header's slew
thresholds (20 % and 80 %: 83.33 ps rail to rail; the
input transition of the timed paths, specification 4.6), the output
settles, and the input rises the same way.  Delays from the input's
50 % to the output's 50 % (the kit header's thresholds); output
transition between the slew thresholds.  For the inverting cells the
falling input makes the rising output (the buffers' pull-up, Q1).

## V_D and f0

As the specification (section 3.2) defines them, never the paper's
0.75 V and 0.4: V_D is Q1's base-emitter voltage v(b1) - v(Y) at the
moment its collector current ([ic] as ngspice gives it) first reaches
10 % of its peak in the pull-up at the buffer's reference load,
interpolated between the samples around that moment; f0 = 1 - V_BE1(0)/V_D
with V_BE1(0) Q1's base-emitter voltage at the operating point with the
input high (section "Static levels").

| buffer | reference load | Q1 peak Ic mA | 10 % reached, ps after the ramp starts | V_D V | V_BE1(0) V | f0 | deck |
|---|---|---|---|---|---|---|---|
| zibel_bicmos_x1 | 0.3 pF | 1.930 | 93.4 | 0.8212 | 6.54e-08 | 0.99999992 | bicmos_ref_zibel_bicmos_x1.sp |
| zibel_bicmos_x4 | 1.2 pF | 8.050 | 91.4 | 0.8229 | 6.23e-08 | 0.99999992 | bicmos_ref_zibel_bicmos_x4.sp |

With the input high, MN1 holds Q1's base and MN4 the output at VSS:
V_BE1(0) is at most 6.54e-08 V in magnitude, so f0 differs from 1 by at
most 7.97e-08;
Q1 starts its pull-up from (near) zero bias.

## Static levels

Operating points (decks bicmos_static_*; gmin and abstol 1e-18, so that
the default 1e-12 does not stand in for the idle currents; the reference
load on the output).  Currents as ngspice gives them: [ids] of each MOS,
[ic] and [ib] of each npn13G2 (into the terminal), I(VDD) into the
cell's VDD pin.  No npn13G2 current at rest exceeds 1.79e-14 A in
either state.

| buffer | input | output V | b1 V | b2 V | Vbe Q1 V | Vbe Q2 V | I(VDD) A |
|---|---|---|---|---|---|---|---|
| zibel_bicmos_x1 | high | 5.22316e-08 | 1.177e-07 | 5.858e-08 | 6.545e-08 | 5.858e-08 | 1.803e-10 |
| zibel_bicmos_x1 | low | 1.2 | 1.2 | 1.796e-08 | 1.86e-08 | 1.796e-08 | 1.443e-10 |
| zibel_bicmos_x4 | high | 5.3422e-08 | 1.157e-07 | 6.384e-08 | 6.23e-08 | 6.384e-08 | 7.213e-10 |
| zibel_bicmos_x4 | low | 1.2 | 1.2 | 2.694e-08 | 9.44e-09 | 2.694e-08 | 6.089e-10 |

| buffer | input | XMP1 ids A | XMN1 ids A | XMN2 ids A | XMN3 ids A | XMP2 ids A | XMN4 ids A | XQ1 ic A | XQ1 ib A | XQ2 ic A | XQ2 ib A |
|---|---|---|---|---|---|---|---|---|---|---|---|
| zibel_bicmos_x1 | high | 4.49e-11 | 4.87e-11 | 2.62e-12 | 2.97e-18 | 1.35e-10 | 1.79e-10 | 2.25e-16 | -4.48e-15 | -8.82e-24 | 6.62e-22 |
| zibel_bicmos_x1 | low | 1.92e-11 | 4.8e-12 | 4.8e-12 | 7.43e-12 | 9.02e-11 | 5.65e-11 | -7.29e-21 | 4.56e-21 | 2.25e-16 | -4.48e-15 |
| zibel_bicmos_x4 | high | 1.8e-10 | 2.02e-10 | 1.82e-11 | 1.46e-17 | 5.39e-10 | 7.34e-10 | 8.95e-16 | -1.79e-14 | -1.03e-22 | 4.13e-21 |
| zibel_bicmos_x4 | low | 1.01e-10 | 2.89e-11 | 2.89e-11 | 4.71e-11 | 3.7e-10 | 2.26e-10 | -2.9e-20 | 1.45e-20 | 8.95e-16 | -1.79e-14 |

Both buffers reach both rails: the output is within 5.34e-08 V of
VSS with the input high and of VDD with it low.  The classic shape of
the paper's Fig. 1 alone stops near 0.28 V and 0.83 V at 1.2 V (Zibel
specification, section 3.2); MP2 (VDD to Y) and MN4 (Y to VSS), gated
by the input, are what the cells add for the full swing (their netlists'
headers).

## Sizing sweep

zibel_bicmos_x1 with its widths and Nx rewritten (zibel::bicmos resize), the total
input gate width held at 7.44 um (that of sg13g2_inv_4): PMOS
4.48 um split between MP1 and MP2 by the MP1 share, NMOS 2.96 um = MN1
0.30 um + MN2 + MN4 (the rest); no finger wider than 1.2 um;
Nx of both npn13G2 alike.  Rise and fall delay at 300 fF (0.3 pF), input
transition 0.05 ns.  Marks: **file**, the row the cell file chose (share
0.25, MN2 0.30 um, Nx 1); **least**, the least mean of rise and fall.
Q1's peak collector current in the pull-up is beside the model's rated
current (3 mA per unit of Nx, read from the kit's model header); a
row above it is the model's extrapolation.

| MP1 share | MP1 um | MP2 um | MN2 um | MN4 um | Nx | rise ps | fall ps | mean ps | Q1 peak Ic mA | mark |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.672 | 3.808 | 0.30 | 2.36 | 1 | 209.94 | 224.48 | 217.21 | 1.11 |  |
| 0.15 | 0.672 | 3.808 | 0.30 | 2.36 | 2 | 239.17 | 222.49 | 230.83 | 0.52 |  |
| 0.15 | 0.672 | 3.808 | 0.50 | 2.16 | 1 | 209.90 | 244.39 | 227.14 | 1.12 |  |
| 0.15 | 0.672 | 3.808 | 0.50 | 2.16 | 2 | 239.15 | 241.86 | 240.50 | 0.52 |  |
| 0.15 | 0.672 | 3.808 | 1.00 | 1.66 | 1 | 209.85 | 316.88 | 263.37 | 1.13 |  |
| 0.15 | 0.672 | 3.808 | 1.00 | 1.66 | 2 | 239.11 | 313.00 | 276.05 | 0.53 |  |
| 0.2 | 0.896 | 3.584 | 0.30 | 2.36 | 1 | 203.32 | 224.36 | 213.84 | 1.57 |  |
| 0.2 | 0.896 | 3.584 | 0.30 | 2.36 | 2 | 221.59 | 222.37 | 221.98 | 1.12 |  |
| 0.2 | 0.896 | 3.584 | 0.50 | 2.16 | 1 | 203.29 | 244.24 | 223.76 | 1.58 |  |
| 0.2 | 0.896 | 3.584 | 0.50 | 2.16 | 2 | 221.54 | 241.71 | 231.63 | 1.12 |  |
| 0.2 | 0.896 | 3.584 | 1.00 | 1.66 | 1 | 203.23 | 316.65 | 259.94 | 1.59 |  |
| 0.2 | 0.896 | 3.584 | 1.00 | 1.66 | 2 | 221.45 | 312.75 | 267.10 | 1.14 |  |
| 0.25 | 1.12 | 3.36 | 0.30 | 2.36 | 1 | 202.08 | 224.04 | 213.06 | 1.93 | **file** **least** |
| 0.25 | 1.12 | 3.36 | 0.30 | 2.36 | 2 | 212.04 | 222.06 | 217.05 | 1.62 |  |
| 0.25 | 1.12 | 3.36 | 0.50 | 2.16 | 1 | 202.05 | 243.87 | 222.96 | 1.94 |  |
| 0.25 | 1.12 | 3.36 | 0.50 | 2.16 | 2 | 211.99 | 241.34 | 226.67 | 1.63 |  |
| 0.25 | 1.12 | 3.36 | 1.00 | 1.66 | 1 | 202.00 | 316.13 | 259.06 | 1.95 |  |
| 0.25 | 1.12 | 3.36 | 1.00 | 1.66 | 2 | 211.89 | 312.23 | 262.06 | 1.64 |  |
| 0.33 | 1.478 | 3.002 | 0.30 | 2.36 | 1 | 204.95 | 223.61 | 214.28 | 2.49 |  |
| 0.33 | 1.478 | 3.002 | 0.30 | 2.36 | 2 | 204.51 | 221.62 | 213.07 | 2.41 |  |
| 0.33 | 1.478 | 3.002 | 0.50 | 2.16 | 1 | 204.93 | 243.38 | 224.16 | 2.49 |  |
| 0.33 | 1.478 | 3.002 | 0.50 | 2.16 | 2 | 204.46 | 240.85 | 222.66 | 2.41 |  |
| 0.33 | 1.478 | 3.002 | 1.00 | 1.66 | 1 | 204.90 | 315.47 | 260.19 | 2.51 |  |
| 0.33 | 1.478 | 3.002 | 1.00 | 1.66 | 2 | 204.34 | 311.56 | 257.95 | 2.43 |  |
| 0.5 | 2.24 | 2.24 | 0.30 | 2.36 | 1 | 238.89 | 222.41 | 230.65 | 3.16 (above rated 3) |  |
| 0.5 | 2.24 | 2.24 | 0.30 | 2.36 | 2 | 223.97 | 220.44 | 222.20 | 3.49 |  |
| 0.5 | 2.24 | 2.24 | 0.50 | 2.16 | 1 | 238.88 | 242.02 | 240.45 | 3.17 (above rated 3) |  |
| 0.5 | 2.24 | 2.24 | 0.50 | 2.16 | 2 | 223.91 | 239.49 | 231.70 | 3.49 |  |
| 0.5 | 2.24 | 2.24 | 1.00 | 1.66 | 1 | 238.88 | 313.56 | 276.22 | 3.19 (above rated 3) |  |
| 0.5 | 2.24 | 2.24 | 1.00 | 1.66 | 2 | 223.79 | 309.64 | 266.71 | 3.51 |  |

The row the cell file chose is the fastest of the sweep (mean
213.06 ps); the next is share 0.33, MN2 0.30 um, Nx 2 at 213.07 ps (+0.00 %).  Rows within 0.2 % of each other are
not told apart by runs of this time step.

zibel_bicmos_x1 at its reference load beside zibel_bicmos_x4 (every width and Nx times four) at
four times that load:

| cell | load | rise ps | fall ps | rise transition ps | fall transition ps |
|---|---|---|---|---|---|
| zibel_bicmos_x1 | 0.3 pF | 202.1 | 224.0 | 361.0 | 274.2 |
| zibel_bicmos_x4 | 1.2 pF | 198.6 | 223.3 | 359.2 | 273.6 |

Ratio bicmos_x4 / bicmos_x1: rise 0.983, fall 0.997.

## Against the kit's drivers

Input pin capacitance by the project's definition (zibel::char pincap:
the charge the pin takes between the slew thresholds over the voltage
between them, the greater of rise and fall written); electrical effort
h = load / that capacitance.

| cell | function | C rise fF | C fall fF | C fF |
|---|---|---|---|---|
| zibel_bicmos_x1 | Y = !A | 10.073 | 9.930 | 10.073 |
| zibel_bicmos_x4 | Y = !A | 38.248 | 37.336 | 38.248 |
| sg13g2_inv_4 | Y = !A | 9.558 | 9.359 | 9.558 |
| sg13g2_buf_8 | X = A | 7.294 | 7.139 | 7.294 |
| sg13g2_buf_16 | X = A | 14.097 | 13.779 | 14.097 |

### Delay (ps), output rising / falling

| load | bicmos_x1 rise | bicmos_x1 fall | bicmos_x4 rise | bicmos_x4 fall | inv_4 rise | inv_4 fall | buf_8 rise | buf_8 fall | buf_16 rise | buf_16 fall |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 fF | 29.6 | 26.7 | 26.7 | 24.1 | 22.1 | 21.8 | 58.3 | 65.0 | 57.0 | 63.4 |
| 1.58 fF | 30.5 | 27.4 | 27.0 | 24.3 | 23.2 | 22.6 | 58.7 | 65.4 | 57.2 | 63.7 |
| 2.51 fF | 31.7 | 28.5 | 27.3 | 24.6 | 24.6 | 24.0 | 59.3 | 66.0 | 57.5 | 64.0 |
| 3.98 fF | 33.6 | 30.1 | 27.9 | 25.1 | 26.8 | 25.8 | 60.2 | 67.0 | 58.0 | 64.5 |
| 6.31 fF | 36.4 | 32.4 | 28.8 | 25.9 | 29.8 | 28.5 | 61.6 | 68.4 | 58.7 | 65.3 |
| 10 fF | 40.2 | 35.6 | 30.1 | 27.0 | 33.8 | 32.0 | 63.5 | 70.4 | 59.8 | 66.4 |
| 15.8 fF | 45.5 | 40.0 | 32.1 | 28.7 | 39.2 | 36.7 | 66.3 | 73.3 | 61.4 | 68.1 |
| 25.1 fF | 53.8 | 45.8 | 34.9 | 31.1 | 46.0 | 42.6 | 70.3 | 77.2 | 63.7 | 70.5 |
| 39.8 fF | 67.3 | 54.8 | 38.9 | 34.4 | 56.3 | 50.9 | 76.1 | 82.8 | 67.0 | 73.8 |
| 63.1 fF | 88.5 | 69.3 | 44.3 | 38.9 | 72.6 | 63.8 | 84.8 | 90.6 | 71.8 | 78.4 |
| 100 fF | 112.6 | 92.8 | 52.6 | 44.8 | 98.2 | 84.2 | 98.0 | 101.9 | 78.8 | 84.9 |
| 158 fF | 139.6 | 130.9 | 66.1 | 53.7 | 138.7 | 116.4 | 118.5 | 118.8 | 89.4 | 94.2 |
| 251 fF | 180.4 | 191.9 | 87.0 | 68.1 | 202.6 | 167.3 | 150.7 | 144.7 | 105.8 | 107.9 |
| 398 fF | 246.3 | 288.6 | 109.6 | 91.6 | 303.8 | 247.8 | 201.4 | 185.3 | 131.4 | 128.7 |
| 631 fF | 354.2 | 441.9 | 135.9 | 129.7 | 464.1 | 375.4 | 281.6 | 249.2 | 171.7 | 160.9 |
| 1 pF | 529.1 | 684.8 | 176.4 | 190.4 | 718.0 | 577.5 | 408.7 | 350.4 | 235.3 | 211.7 |

### Output transition (ps), output rising / falling

| load | bicmos_x1 rise | bicmos_x1 fall | bicmos_x4 rise | bicmos_x4 fall | inv_4 rise | inv_4 fall | buf_8 rise | buf_8 fall | buf_16 rise | buf_16 fall |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 fF | 18.6 | 14.8 | 17.1 | 13.6 | 14.6 | 12.0 | 11.5 | 12.8 | 11.1 | 12.3 |
| 1.58 fF | 19.1 | 15.1 | 17.2 | 13.7 | 15.2 | 12.4 | 11.8 | 13.0 | 11.2 | 12.4 |
| 2.51 fF | 20.0 | 15.7 | 17.4 | 13.9 | 16.1 | 13.2 | 12.1 | 13.5 | 11.4 | 12.7 |
| 3.98 fF | 21.0 | 16.6 | 17.8 | 14.1 | 17.4 | 14.1 | 12.9 | 14.0 | 11.7 | 13.0 |
| 6.31 fF | 23.0 | 17.8 | 18.4 | 14.5 | 19.2 | 15.6 | 13.9 | 15.0 | 12.2 | 13.4 |
| 10 fF | 26.6 | 19.6 | 19.3 | 15.2 | 21.5 | 17.6 | 15.5 | 16.4 | 13.1 | 14.2 |
| 15.8 fF | 33.2 | 22.8 | 20.7 | 16.0 | 25.3 | 20.2 | 18.1 | 18.6 | 14.4 | 15.3 |
| 25.1 fF | 44.8 | 28.8 | 22.5 | 17.4 | 32.4 | 25.1 | 22.3 | 21.9 | 16.5 | 17.1 |
| 39.8 fF | 64.1 | 39.9 | 26.1 | 19.2 | 45.4 | 34.2 | 29.1 | 27.0 | 19.7 | 19.7 |
| 63.1 fF | 95.5 | 59.9 | 32.6 | 22.2 | 67.9 | 50.4 | 40.2 | 35.1 | 25.1 | 23.8 |
| 100 fF | 136.7 | 93.5 | 43.9 | 28.1 | 104.8 | 77.7 | 58.1 | 48.1 | 33.7 | 30.2 |
| 158 fF | 200.5 | 146.7 | 63.0 | 39.1 | 163.2 | 121.1 | 87.1 | 69.0 | 47.8 | 40.5 |
| 251 fF | 305.1 | 230.4 | 93.9 | 59.1 | 255.8 | 189.9 | 133.2 | 102.7 | 70.6 | 56.9 |
| 398 fF | 474.6 | 361.8 | 134.1 | 92.7 | 402.6 | 298.9 | 206.6 | 156.8 | 107.1 | 83.4 |
| 631 fF | 748.3 | 569.2 | 197.8 | 145.6 | 635.2 | 471.6 | 322.8 | 243.1 | 165.2 | 126.2 |
| 1 pF | 1187.4 | 897.6 | 301.9 | 228.9 | 1003.9 | 745.5 | 507.2 | 379.9 | 257.3 | 194.4 |

### Electrical effort h at each load

| load | bicmos_x1 | bicmos_x4 | inv_4 | buf_8 | buf_16 |
|---|---|---|---|---|---|
| 1 fF | 0.0993 | 0.0261 | 0.105 | 0.137 | 0.0709 |
| 1.58 fF | 0.157 | 0.0414 | 0.166 | 0.217 | 0.112 |
| 2.51 fF | 0.249 | 0.0657 | 0.263 | 0.344 | 0.178 |
| 3.98 fF | 0.395 | 0.104 | 0.417 | 0.546 | 0.282 |
| 6.31 fF | 0.626 | 0.165 | 0.66 | 0.865 | 0.448 |
| 10 fF | 0.993 | 0.261 | 1.05 | 1.37 | 0.709 |
| 15.8 fF | 1.57 | 0.414 | 1.66 | 2.17 | 1.12 |
| 25.1 fF | 2.49 | 0.657 | 2.63 | 3.44 | 1.78 |
| 39.8 fF | 3.95 | 1.04 | 4.17 | 5.46 | 2.82 |
| 63.1 fF | 6.26 | 1.65 | 6.6 | 8.65 | 4.48 |
| 100 fF | 9.93 | 2.61 | 10.5 | 13.7 | 7.09 |
| 158 fF | 15.7 | 4.14 | 16.6 | 21.7 | 11.2 |
| 251 fF | 24.9 | 6.57 | 26.3 | 34.4 | 17.8 |
| 398 fF | 39.5 | 10.4 | 41.7 | 54.6 | 28.2 |
| 631 fF | 62.6 | 16.5 | 66 | 86.5 | 44.8 |
| 1 pF | 99.3 | 26.1 | 105 | 137 | 70.9 |

### Crossover loads

Where a buffer's delay crosses that of the other cell, interpolated in
log load between the sweep points where the sign of the difference
changes (every crossing listed).

- zibel_bicmos_x1 beats sg13g2_buf_16 on the rising output up to 39.4 fF (range 1 fF to 1 pF; crossing at 39.4 fF (stops beating it)).
- zibel_bicmos_x1 beats sg13g2_buf_16 on the falling output up to 80.8 fF (range 1 fF to 1 pF; crossing at 80.8 fF (stops beating it)).
- zibel_bicmos_x1 beats sg13g2_inv_4 on the rising output from 161 fF up (range 1 fF to 1 pF; crossing at 161 fF (starts to beat it)).
- zibel_bicmos_x1 never beats sg13g2_inv_4 on the falling output in 1 fF to 1 pF: it is slower at every point.
- zibel_bicmos_x4 beats sg13g2_buf_16 on the rising output at every point from 1 fF to 1 pF.
- zibel_bicmos_x4 beats sg13g2_buf_16 on the falling output at every point from 1 fF to 1 pF.
- zibel_bicmos_x4 beats sg13g2_inv_4 on the rising output from 5.08 fF up (range 1 fF to 1 pF; crossing at 5.08 fF (starts to beat it)).
- zibel_bicmos_x4 beats sg13g2_inv_4 on the falling output from 3.15 fF up (range 1 fF to 1 pF; crossing at 3.15 fF (starts to beat it)).

At equal electrical effort (the other cell's delay interpolated in log h
and log delay at the buffer's h, within the range both cover):

- zibel_bicmos_x1 beats sg13g2_buf_16 on the rising output up to h = 4.37 (range h = 0.0993 to h = 62.6; crossing at h = 4.37 (stops beating it)).
- zibel_bicmos_x1 beats sg13g2_buf_16 on the falling output up to h = 9.58 (range h = 0.0993 to h = 62.6; crossing at h = 9.58 (stops beating it)).
- zibel_bicmos_x1 beats sg13g2_inv_4 on the rising output from h = 18.2 up (range h = 0.157 to h = 99.3; crossing at h = 18.2 (starts to beat it)).
- zibel_bicmos_x1 never beats sg13g2_inv_4 on the falling output in h = 0.157 to h = 99.3: it is slower at every point.
- zibel_bicmos_x4 beats sg13g2_buf_16 on the rising output up to h = 4.85 (range h = 0.104 to h = 26.1; crossing at h = 4.85 (stops beating it)).
- zibel_bicmos_x4 beats sg13g2_buf_16 on the falling output up to h = 10.6 (range h = 0.104 to h = 26.1; crossing at h = 10.6 (stops beating it)).
- zibel_bicmos_x4 beats sg13g2_inv_4 on the rising output from h = 15.3 up (range h = 0.165 to h = 26.1; crossing at h = 15.3 (starts to beat it)).
- zibel_bicmos_x4 never beats sg13g2_inv_4 on the falling output in h = 0.165 to h = 26.1: it is slower at every point.

### Where the buffers lose

- zibel_bicmos_x1, rising output: slower than sg13g2_buf_16 from 39.4 fF to 1 pF; slower than sg13g2_inv_4 from 1 fF to 161 fF.
  At equal electrical effort: slower than sg13g2_buf_16 from h = 4.37 to h = 62.6; slower than sg13g2_inv_4 from h = 0.157 to h = 18.2.
- zibel_bicmos_x1, falling output: slower than sg13g2_buf_16 from 80.8 fF to 1 pF; slower than sg13g2_inv_4 at every load from 1 fF to 1 pF.
  At equal electrical effort: slower than sg13g2_buf_16 from h = 9.58 to h = 62.6; slower than sg13g2_inv_4 from h = 0.157 to h = 99.3.
- zibel_bicmos_x4, rising output: slower than sg13g2_inv_4 from 1 fF to 5.08 fF.
  At equal electrical effort: slower than sg13g2_buf_16 from h = 4.85 to h = 26.1; slower than sg13g2_inv_4 from h = 0.165 to h = 15.3.
- zibel_bicmos_x4, falling output: slower than sg13g2_inv_4 from 1 fF to 3.15 fF.
  At equal electrical effort: slower than sg13g2_buf_16 from h = 10.6 to h = 26.1; slower than sg13g2_inv_4 from h = 0.165 to h = 26.1.

## Share of the load charge

In each edge, from the start of the input ramp (the cell at rest) to the
output's 50 % crossing: Q1's charge is the integral of its emitter
current as ngspice gives it ([ie], into the emitter) with its sign
turned, i.e. the charge out of Q1's emitter into Y; Q2's is the integral
of its collector current [ic] (into the collector, out of Y).  Each over
the charge the load took in that time, C_L times the output's change.  A
share counts positive when the device moves charge the edge's way (Q1
in the pull-up, Q2 in the pull-down) and negative against it; the rest
(1 - Q1 - Q2) is carried by MP2 or MN4 and the cell's own nodes.  Q2's
peak collector current and peak base-emitter voltage are over the whole
edge, up to the next input edge.  At the smallest loads the devices'
own junction capacitances are larger than the load, and the shares
(negative, or beyond 100 %) say so: there Q1 and Q2 are loads on the
output, not drivers of it.  The charge of -[ie] agrees with that of a
0 V source in series with Q1's emitter within 1 % in x1's pull-up at
its reference load (tests/bicmos.test); a 0 V source in series with
Q2's collector sees more charge than [ic] (the currents of Q2's
junction capacitances), so Q2's share here is its collector current
as ngspice gives it, not all that flows in its collector lead.

| buffer | load | edge | Q1 share | Q2 share | rest | to 50 % ps | Q2 peak Ic A | Q2 peak Vbe V |
|---|---|---|---|---|---|---|---|---|
| zibel_bicmos_x1 | 0.3 pF | pull-up | 40.1 % | -0.1 % | 60.1 % | 243.7 | 3.01e-06 | 0.044 |
| zibel_bicmos_x1 | 0.3 pF | pull-down | 0.7 % | -0.2 % | 99.5 % | 265.7 | 1.4e-07 | 0.485 |
| zibel_bicmos_x4 | 1.2 pF | pull-up | 41.0 % | -0.1 % | 59.2 % | 240.3 | 1.25e-05 | 0.043 |
| zibel_bicmos_x4 | 1.2 pF | pull-down | 0.7 % | -0.2 % | 99.5 % | 265.0 | 5.39e-07 | 0.503 |

### zibel_bicmos_x1 against load

| load | pull-up Q1 | pull-up Q2 | pull-down Q1 | pull-down Q2 | Q1 peak Ic mA (pull-up) | Q2 peak Ic A up / down | Q2 peak Vbe V up / down |
|---|---|---|---|---|---|---|---|
| 1 fF | -21.2 % | -24.6 % | -113.7 % | -31.1 % | 0.00139 | 9.95e-06 / 1.14e-06 | 0.329 / 0.012 |
| 1.58 fF | -9.3 % | -15.5 % | -70.4 % | -19.8 % | 0.00135 | 9.71e-06 / 1.07e-06 | 0.323 / 0.012 |
| 2.51 fF | -1.9 % | -9.8 % | -43.1 % | -12.6 % | 0.00128 | 9.47e-06 / 9.65e-07 | 0.313 / 0.012 |
| 3.98 fF | 2.8 % | -6.2 % | -25.8 % | -8.1 % | 0.0012 | 9.88e-06 / 8.33e-07 | 0.298 / 0.012 |
| 6.31 fF | 5.6 % | -3.9 % | -14.9 % | -5.3 % | 0.00109 | 9.73e-06 / 6.74e-07 | 0.275 / 0.014 |
| 10 fF | 7.1 % | -2.5 % | -8.0 % | -3.5 % | 0.00098 | 8.79e-06 / 5.01e-07 | 0.241 / 0.017 |
| 15.8 fF | 7.6 % | -1.6 % | -3.7 % | -2.3 % | 0.000882 | 7.9e-06 / 3.31e-07 | 0.198 / 0.052 |
| 25.1 fF | 7.1 % | -1.1 % | -0.9 % | -1.6 % | 0.000819 | 6.66e-06 / 2.59e-07 | 0.152 / 0.110 |
| 39.8 fF | 5.6 % | -0.8 % | 0.8 % | -1.1 % | 0.000764 | 5.16e-06 / 3.53e-07 | 0.111 / 0.183 |
| 63.1 fF | 4.6 % | -0.5 % | 1.8 % | -0.8 % | 0.0155 | 3.81e-06 / 3.71e-07 | 0.079 / 0.262 |
| 100 fF | 14.0 % | -0.3 % | 2.0 % | -0.5 % | 0.334 | 3.48e-06 / 3.18e-07 | 0.058 / 0.339 |
| 158 fF | 27.8 % | -0.2 % | 1.4 % | -0.4 % | 0.95 | 3.47e-06 / 2.35e-07 | 0.053 / 0.408 |
| 251 fF | 37.4 % | -0.1 % | 0.9 % | -0.2 % | 1.65 | 3.18e-06 / 1.63e-07 | 0.047 / 0.466 |
| 398 fF | 43.2 % | -0.1 % | 0.5 % | -0.2 % | 2.38 | 2.72e-06 / 1.11e-07 | 0.040 / 0.513 |
| 631 fF | 46.3 % | -0.1 % | 0.3 % | -0.1 % | 3.12 (above the rated 3 mA: extrapolated) | 2.19e-06 / 7.5e-08 | 0.032 / 0.552 |
| 1 pF | 47.8 % | -0.0 % | 0.2 % | -0.1 % | 3.84 (above the rated 3 mA: extrapolated) | 1.69e-06 / 5.08e-08 | 0.025 / 0.585 |

### zibel_bicmos_x4 against load

| load | pull-up Q1 | pull-up Q2 | pull-down Q1 | pull-down Q2 | Q1 peak Ic mA (pull-up) | Q2 peak Ic A up / down | Q2 peak Vbe V up / down |
|---|---|---|---|---|---|---|---|
| 1 fF | -118.2 % | -96.9 % | -431.0 % | -121.9 % | 0.00586 | 4.24e-05 / 5.03e-06 | 0.345 / 0.011 |
| 1.58 fF | -70.4 % | -61.1 % | -270.5 % | -77.2 % | 0.0058 | 4.22e-05 / 5.04e-06 | 0.342 / 0.011 |
| 2.51 fF | -40.2 % | -38.6 % | -169.1 % | -48.8 % | 0.00571 | 4.19e-05 / 4.89e-06 | 0.339 / 0.011 |
| 3.98 fF | -21.2 % | -24.3 % | -105.2 % | -31.0 % | 0.00557 | 4.12e-05 / 4.67e-06 | 0.335 / 0.011 |
| 6.31 fF | -9.2 % | -15.3 % | -65.0 % | -19.8 % | 0.00537 | 4.05e-05 / 4.36e-06 | 0.327 / 0.011 |
| 10 fF | -1.7 % | -9.7 % | -39.5 % | -12.6 % | 0.00508 | 3.96e-05 / 3.92e-06 | 0.314 / 0.012 |
| 15.8 fF | 3.0 % | -6.1 % | -23.4 % | -8.1 % | 0.00471 | 4.04e-05 / 3.35e-06 | 0.299 / 0.012 |
| 25.1 fF | 5.8 % | -3.9 % | -13.3 % | -5.3 % | 0.00426 | 4.12e-05 / 2.68e-06 | 0.274 / 0.014 |
| 39.8 fF | 7.3 % | -2.5 % | -6.9 % | -3.5 % | 0.00377 | 3.8e-05 / 1.96e-06 | 0.238 / 0.016 |
| 63.1 fF | 7.7 % | -1.6 % | -2.8 % | -2.3 % | 0.00335 | 3.38e-05 / 1.27e-06 | 0.194 / 0.057 |
| 100 fF | 7.1 % | -1.1 % | -0.3 % | -1.6 % | 0.00309 | 2.8e-05 / 1.17e-06 | 0.148 / 0.121 |
| 158 fF | 5.6 % | -0.8 % | 1.4 % | -1.1 % | 0.00287 | 2.15e-05 / 1.56e-06 | 0.108 / 0.198 |
| 251 fF | 5.0 % | -0.5 % | 2.2 % | -0.8 % | 0.111 | 1.59e-05 / 1.57e-06 | 0.076 / 0.280 |
| 398 fF | 15.8 % | -0.4 % | 2.0 % | -0.5 % | 1.6 | 1.49e-05 / 1.29e-06 | 0.057 / 0.359 |
| 631 fF | 29.3 % | -0.2 % | 1.3 % | -0.4 % | 4.1 | 1.46e-05 / 9.23e-07 | 0.052 / 0.428 |
| 1 pF | 38.4 % | -0.1 % | 0.8 % | -0.3 % | 6.89 | 1.33e-05 / 6.28e-07 | 0.046 / 0.484 |

Q2's collector current peaks at 4.24e-05 A anywhere in the sweep, its
base-emitter voltage at 0.585 V; at the reference loads Q2's share of
the pull-down's charge to 50 % is -0.2 % (bicmos_x1) and -0.2 % (bicmos_x4).  MN2 is a source follower from the
output, so Q2 hardly conducts at 1.20 V: MN4 carries the pull-down.

## Pictures

- ![plots/delay_load.png](bicmos_typ_delay_load.png)
- ![plots/transition_load.png](bicmos_typ_transition_load.png)
- ![plots/delay_h.png](bicmos_typ_delay_h.png)

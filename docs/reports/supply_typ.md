# The supply where T3 vanishes: typ

Zibel specification, section 3.6 (its first item): the
supply below which Q2 of the project's BiCMOS buffers never turns on during a
pull-up, so that the third phase T3 of "Analytical Delay-Time Modeling of
BiCMOS Buffers" (sections II and III) vanishes; that paper's section IV.4
finds such a supply for its own buffer. Made by `bin/zibel predict -corner typ -set all` (set all: every supply of the sweep and every load of the index).

## What was run

One pull-up a deck (templates/supply_edge.sp.tmpl): the buffer with its input
high, then a falling linear ramp whose time between the kit header's slew
thresholds is 0.05 ns (the input transition of the timed paths, section
4.6), the run let go on until the output settles at the supply (a deck whose
output does not start at 0 V or end at the supply, within 5.0 % of the
supply, fails).

- Sections and temperature: mos_tt and hbt_typ at 25 °C, the row of the
  corner typ.
- Supplies: 0.900, 0.950, 1.000, 1.050, 1.100, 1.150, 1.200, 1.250, 1.300, 1.350, 1.400, 1.450, 1.500, 1.550, 1.600, 1.650 V. The kit's model files rate the low-voltage MOS for
  at most 1.5 V from drain to source (cornerMOSlv.lib) and the npn13G2 for at
  most 1.6 V from collector to emitter (sg13g2_hbt_mod.lib): supplies above
  1.5 V, which section 3.6 names, lie beyond those ratings and are marked
  (column rated 0 in sweep.tsv).
- Loads, the buffer's index: the load index of the kit cell whose index range
  the buffer's tables cover, in the kit Liberty of the corner.
  zibel_bicmos_x1 (sg13g2_buf_8's index): 0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4 pF; reference load 0.3 pF
  zibel_bicmos_x4 (sg13g2_buf_8's index): 0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4 pF; reference load 1.2 pF
- Q2 turns on in a pull-up when its base-emitter voltage v(b2) − v(VSS)
  reaches V_D; the supply at which it never turns on is the greatest swept
  supply at which it does not turn on at any load of the buffer's index.
- V_D is measured as the bicmos job measures it: Q1's base-emitter voltage
  when its collector current first reaches a tenth of its peak in a pull-up
  at the buffer's reference load. It is measured again at each swept supply,
  not taken from the corner's own supply: section 3.2 defines V_D as a
  measurement of the buffer's pull-up, not a constant of the device, and the
  supply changes what is measured (the PMOS's current into Q1's base, Q1's
  peak current and so the tenth of it and the base-emitter voltage where it
  is reached); the paper's section IV.4 works out its phases afresh at each
  supply in the same way. Q2 is the same npn13G2, of the same Nx, as Q1 in
  both buffers. The answer with the V_D of the corner's own supply
  (1.200 V) at every supply is given beside it.

## The supply per buffer

| buffer | from ngspice | greatest peak Vbe2 (supply, load) | V_D over the sweep | with V_D of 1.200 V | from the predictor |
|---|---|---|---|---|---|
| zibel_bicmos_x1 | never turns on in the sweep | 0.407 V (1.650 V, 0.001 pF) | 0.732 to 0.872 V | never turns on in the sweep | never turns on in the sweep |
| zibel_bicmos_x4 | never turns on in the sweep | 0.434 V (1.650 V, 0.001 pF) | 0.736 to 0.873 V | never turns on in the sweep | never turns on in the sweep |

zibel_bicmos_x1: Q2 never turns on during a pull-up anywhere in the sweep (0.900 V to 1.650 V, at every load): its greatest peak base-emitter voltage is 0.407 V (at 1.650 V and 0.001 pF), where V_D lies between 0.732 and 0.872 V; within the kit's ratings (up to 1.5 V) the greatest is 0.384 V (at 1.500 V and 0.001 pF). The rule's greatest swept supply is 1.650 V, the top of the sweep: T3 vanishes at every swept supply, within the kit's ratings (up to 1.5 V) and above them, and the supply where Q2 would first turn on lies above the sweep.

zibel_bicmos_x1, the predictor: never turns on in the sweep; its Q2 would turn on at an output voltage von from 1.757 to 2.131 V, above the supply itself at every swept supply: it stays off over the whole edge, not only until the output's threshold.

zibel_bicmos_x4: Q2 never turns on during a pull-up anywhere in the sweep (0.900 V to 1.650 V, at every load): its greatest peak base-emitter voltage is 0.434 V (at 1.650 V and 0.001 pF), where V_D lies between 0.736 and 0.873 V; within the kit's ratings (up to 1.5 V) the greatest is 0.407 V (at 1.500 V and 0.001 pF). The rule's greatest swept supply is 1.650 V, the top of the sweep: T3 vanishes at every swept supply, within the kit's ratings (up to 1.5 V) and above them, and the supply where Q2 would first turn on lies above the sweep.

zibel_bicmos_x4, the predictor: never turns on in the sweep; its Q2 would turn on at an output voltage von from 1.731 to 2.091 V, above the supply itself at every swept supply: it stays off over the whole edge, not only until the output's threshold.

## The predictor

The pull-up predictor of "Analytical Delay-Time Modeling of BiCMOS Buffers"
(zibel::predict), its inputs gathered afresh at each swept supply (the
PMOS's DC curves and V_D and f0 from a pull-up at the reference load at that
supply; the npn13G2 table of the corner). Its Q2 turns on when Q2's base,
coupled to the output through C_BC2 over C_BE2, has risen from (1 − f0)·V_D
to V_D: at the output voltage von below. Its phases end at the output's
threshold, so its T3 is above zero, and Q2 counts as turned on, where von
lies below the threshold at some load of the index.

zibel_bicmos_x1 (T3 in ns at each load):

| supply V | von V | threshold V | T3 0.001 pF | T3 0.1872 pF | T3 0.312 pF | T3 0.5184 pF | T3 0.864 pF | T3 1.44 pF | T3 2.4 pF |
|---|---|---|---|---|---|---|---|---|---|
| 0.900 | 1.757 | 0.450 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.950 | 1.821 | 0.475 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.000 | 1.872 | 0.500 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.050 | 1.911 | 0.525 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.100 | 1.943 | 0.550 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.150 | 1.965 | 0.575 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.200 | 1.990 | 0.600 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.250 | 2.009 | 0.625 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.300 | 2.036 | 0.650 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.350 | 2.059 | 0.675 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.400 | 2.069 | 0.700 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.450 | 2.089 | 0.725 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.500 | 2.104 | 0.750 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.550 | 2.116 | 0.775 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.600 | 2.125 | 0.800 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.650 | 2.131 | 0.825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

zibel_bicmos_x4 (T3 in ns at each load):

| supply V | von V | threshold V | T3 0.001 pF | T3 0.1872 pF | T3 0.312 pF | T3 0.5184 pF | T3 0.864 pF | T3 1.44 pF | T3 2.4 pF |
|---|---|---|---|---|---|---|---|---|---|
| 0.900 | 1.731 | 0.450 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.950 | 1.793 | 0.475 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.000 | 1.840 | 0.500 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.050 | 1.876 | 0.525 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.100 | 1.906 | 0.550 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.150 | 1.932 | 0.575 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.200 | 1.954 | 0.600 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.250 | 1.976 | 0.625 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.300 | 2.000 | 0.650 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.350 | 2.010 | 0.675 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.400 | 2.026 | 0.700 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.450 | 2.043 | 0.725 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.500 | 2.057 | 0.750 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.550 | 2.068 | 0.775 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.600 | 2.078 | 0.800 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.650 | 2.091 | 0.825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Peak Vbe2 against supply

![zibel_bicmos_x1: peak Vbe2 against supply](plots/vbe2_x1.png)

![zibel_bicmos_x4: peak Vbe2 against supply](plots/vbe2_x4.png)

## V_D per supply

At the buffer's reference load, in V.

| buffer | 0.900 V | 0.950 V | 1.000 V | 1.050 V | 1.100 V | 1.150 V | 1.200 V | 1.250 V | 1.300 V | 1.350 V | 1.400 V | 1.450 V | 1.500 V | 1.550 V | 1.600 V | 1.650 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| zibel_bicmos_x1 | 0.732 | 0.757 | 0.777 | 0.792 | 0.804 | 0.812 | 0.821 | 0.828 | 0.838 | 0.847 | 0.850 | 0.857 | 0.863 | 0.867 | 0.870 | 0.872 |
| zibel_bicmos_x4 | 0.736 | 0.760 | 0.779 | 0.793 | 0.805 | 0.814 | 0.823 | 0.831 | 0.840 | 0.844 | 0.850 | 0.856 | 0.861 | 0.865 | 0.868 | 0.873 |

## The sweep

Q2's peak base-emitter voltage in the pull-up (V), a row per supply and a
column per load; an asterisk marks a point where it reaches V_D. The rows,
with Q2's peak collector current and the time of the peak, are in sweep.tsv.

zibel_bicmos_x1:

| supply V | 0.001 pF | 0.1872 pF | 0.312 pF | 0.5184 pF | 0.864 pF | 1.44 pF | 2.4 pF |
|---|---|---|---|---|---|---|---|
| 0.900 | 0.270 | 0.025 | 0.017 | 0.012 | 0.009 | 0.007 | 0.005 |
| 0.950 | 0.281 | 0.027 | 0.018 | 0.014 | 0.011 | 0.009 | 0.007 |
| 1.000 | 0.293 | 0.028 | 0.022 | 0.018 | 0.015 | 0.011 | 0.008 |
| 1.050 | 0.304 | 0.032 | 0.027 | 0.023 | 0.018 | 0.013 | 0.010 |
| 1.100 | 0.314 | 0.038 | 0.033 | 0.027 | 0.021 | 0.016 | 0.012 |
| 1.150 | 0.323 | 0.044 | 0.038 | 0.031 | 0.024 | 0.018 | 0.013 |
| 1.200 | 0.329 | 0.051 | 0.043 | 0.035 | 0.027 | 0.020 | 0.014 |
| 1.250 | 0.337 | 0.057 | 0.049 | 0.039 | 0.030 | 0.022 | 0.016 |
| 1.300 | 0.346 | 0.063 | 0.054 | 0.043 | 0.033 | 0.024 | 0.017 |
| 1.350 | 0.356 | 0.070 | 0.059 | 0.047 | 0.035 | 0.025 | 0.018 |
| 1.400 | 0.366 | 0.076 | 0.063 | 0.050 | 0.037 | 0.027 | 0.019 |
| 1.450 | 0.375 | 0.081 | 0.068 | 0.053 | 0.040 | 0.028 | 0.020 |
| 1.500 | 0.384 | 0.087 | 0.072 | 0.056 | 0.042 | 0.030 | 0.021 |
| 1.550 | 0.391 | 0.092 | 0.076 | 0.059 | 0.043 | 0.031 | 0.021 |
| 1.600 | 0.401 | 0.097 | 0.080 | 0.062 | 0.045 | 0.031 | 0.022 |
| 1.650 | 0.407 | 0.101 | 0.083 | 0.064 | 0.046 | 0.032 | 0.022 |

zibel_bicmos_x4:

| supply V | 0.001 pF | 0.1872 pF | 0.312 pF | 0.5184 pF | 0.864 pF | 1.44 pF | 2.4 pF |
|---|---|---|---|---|---|---|---|
| 0.900 | 0.282 | 0.076 | 0.050 | 0.032 | 0.021 | 0.014 | 0.010 |
| 0.950 | 0.295 | 0.079 | 0.052 | 0.034 | 0.023 | 0.016 | 0.013 |
| 1.000 | 0.307 | 0.082 | 0.054 | 0.036 | 0.025 | 0.020 | 0.017 |
| 1.050 | 0.319 | 0.085 | 0.057 | 0.038 | 0.030 | 0.025 | 0.020 |
| 1.100 | 0.327 | 0.089 | 0.059 | 0.041 | 0.036 | 0.030 | 0.024 |
| 1.150 | 0.333 | 0.092 | 0.062 | 0.047 | 0.042 | 0.035 | 0.028 |
| 1.200 | 0.345 | 0.095 | 0.065 | 0.054 | 0.048 | 0.040 | 0.032 |
| 1.250 | 0.356 | 0.098 | 0.069 | 0.061 | 0.054 | 0.045 | 0.035 |
| 1.300 | 0.367 | 0.101 | 0.074 | 0.068 | 0.060 | 0.050 | 0.039 |
| 1.350 | 0.377 | 0.103 | 0.081 | 0.075 | 0.066 | 0.054 | 0.042 |
| 1.400 | 0.387 | 0.104 | 0.088 | 0.082 | 0.071 | 0.058 | 0.045 |
| 1.450 | 0.396 | 0.106 | 0.095 | 0.088 | 0.076 | 0.062 | 0.048 |
| 1.500 | 0.407 | 0.108 | 0.102 | 0.094 | 0.081 | 0.066 | 0.050 |
| 1.550 | 0.416 | 0.112 | 0.108 | 0.100 | 0.086 | 0.069 | 0.053 |
| 1.600 | 0.426 | 0.117 | 0.114 | 0.105 | 0.091 | 0.073 | 0.055 |
| 1.650 | 0.434 | 0.123 | 0.120 | 0.111 | 0.095 | 0.076 | 0.057 |
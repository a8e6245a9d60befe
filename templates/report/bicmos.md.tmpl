# BiCMOS buffers at @CORNER@ (@MOS@, @HBT@, @VDD@ V, @TEMP@ °C)

Made by `@COMMAND@`; every figure comes from that run's own
ngspice runs (decks from templates/bicmos_edge, bicmos_drive and
bicmos_static .sp.tmpl, kept under runs/; figures.dict holds every figure).
Cells: @CELLS@;
the kit's @DRIVERS@ from its schematic netlist.

Stimulus of every transient: the input starts high (operating point),
falls as a linear ramp of @SLEW@ ns between the kit header's slew
thresholds (@LO_PCT@ % and @HI_PCT@ %: @RAMP_PS@ ps rail to rail; the
input transition of the timed paths, specification 4.6), the output
settles, and the input rises the same way.  Delays from the input's
@IN_PCT@ % to the output's @OUT_PCT@ % (the kit header's thresholds); output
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
@VD_ROWS@

With the input high, MN1 holds Q1's base and MN4 the output at VSS:
V_BE1(0) is at most @VBE0_MAX@ V in magnitude, so f0 differs from 1 by at
most @F0_DEV@;
Q1 starts its pull-up from (near) zero bias.

## Static levels

Operating points (decks bicmos_static_*; gmin and abstol 1e-18, so that
the default 1e-12 does not stand in for the idle currents; the reference
load on the output).  Currents as ngspice gives them: [ids] of each MOS,
[ic] and [ib] of each npn13G2 (into the terminal), I(VDD) into the
cell's VDD pin.  No npn13G2 current at rest exceeds @IDLE_MAX@ A in
either state.

| buffer | input | output V | b1 V | b2 V | Vbe Q1 V | Vbe Q2 V | I(VDD) A |
|---|---|---|---|---|---|---|---|
@STATIC_ROWS@

@DEVICE_TABLE@

Both buffers reach both rails: the output is within @RAIL_WORST@ V of
VSS with the input high and of VDD with it low.  The classic shape of
the paper's Fig. 1 alone stops near 0.28 V and 0.83 V at 1.2 V (Zibel
specification, section 3.2); MP2 (VDD to Y) and MN4 (Y to VSS), gated
by the input, are what the cells add for the full swing (their netlists'
headers).

## Sizing sweep

@X1@ with its widths and Nx rewritten (zibel::bicmos resize), the total
input gate width held at @GATE_UM@ um (that of sg13g2_inv_4): PMOS
@PMOS_UM@ um split between MP1 and MP2 by the MP1 share, NMOS @NMOS_UM@ um = MN1
@MN1_UM@ um + MN2 + MN4 (the rest); no finger wider than @FINGER_UM@ um;
Nx of both npn13G2 alike.  Rise and fall delay at @X1_LOAD@ (@X1_PF@ pF), input
transition @SLEW@ ns.  Marks: **file**, the row the cell file chose (share
@CHOSEN_SHARE@, MN2 @CHOSEN_MN2@ um, Nx @CHOSEN_NX@); **least**, the least mean of rise and fall.
Q1's peak collector current in the pull-up is beside the model's rated
current (@RATED_MA@ mA per unit of Nx, read from the kit's model header); a
row above it is the model's extrapolation.

| MP1 share | MP1 um | MP2 um | MN2 um | MN4 um | Nx | rise ps | fall ps | mean ps | Q1 peak Ic mA | mark |
|---|---|---|---|---|---|---|---|---|---|---|
@SIZING_ROWS@

@SIZING_VERDICT@

@X1@ at its reference load beside @X4@ (every width and Nx times four) at
four times that load:

| cell | load | rise ps | fall ps | rise transition ps | fall transition ps |
|---|---|---|---|---|---|
@REF_ROWS@

Ratio @X4_SHORT@ / @X1_SHORT@: rise @RATIO_RISE@, fall @RATIO_FALL@.

## Against the kit's drivers

Input pin capacitance by the project's definition (zibel::char pincap:
the charge the pin takes between the slew thresholds over the voltage
between them, the greater of rise and fall written); electrical effort
h = load / that capacitance.

| cell | function | C rise fF | C fall fF | C fF |
|---|---|---|---|---|
@CIN_ROWS@

### Delay (ps), output rising / falling

@DELAY_TABLE@

### Output transition (ps), output rising / falling

@TRANSITION_TABLE@

### Electrical effort h at each load

@EFFORT_TABLE@

### Crossover loads

Where a buffer's delay crosses that of the other cell, interpolated in
log load between the sweep points where the sign of the difference
changes (every crossing listed).

@CROSS_LOAD@

At equal electrical effort (the other cell's delay interpolated in log h
and log delay at the buffer's h, within the range both cover):

@CROSS_H@

### Where the buffers lose

@LOSE@

## Share of the load charge

In each edge, from the start of the input ramp (the cell at rest) to the
output's @OUT_PCT@ % crossing: Q1's charge is the integral of its emitter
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
@CHARGE_ROWS@

@CHARGE_TABLES@

Q2's collector current peaks at @Q2_IC_MAX@ A anywhere in the sweep, its
base-emitter voltage at @Q2_VBE_MAX@ V; at the reference loads Q2's share of
the pull-down's charge to 50 % is @Q2_SHARES@.@Q2_NOTE@

## Pictures

@PICTURES@

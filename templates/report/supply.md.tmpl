# The supply where T3 vanishes: @CORNER@

Zibel specification, section 3.6 (its first item): the
supply below which Q2 of the project's BiCMOS buffers never turns on during a
pull-up, so that the third phase T3 of "Analytical Delay-Time Modeling of
BiCMOS Buffers" (sections II and III) vanishes; that paper's section IV.4
finds such a supply for its own buffer. Made by `@COMMAND@` (@SETTEXT@).

## What was run

One pull-up a deck (templates/supply_edge.sp.tmpl): the buffer with its input
high, then a falling linear ramp whose time between the kit header's slew
thresholds is @SLEW@ ns (the input transition of the timed paths, section
4.6), the run let go on until the output settles at the supply (a deck whose
output does not start at 0 V or end at the supply, within @RAIL@ % of the
supply, fails).

- Sections and temperature: @MOS@ and @HBT@ at @TEMP@ °C, the row of the
  corner @CORNER@.
- Supplies: @SUPPLIES@ V. The kit's model files rate the low-voltage MOS for
  at most @MOSV@ V from drain to source (@MOSFILE@) and the npn13G2 for at
  most @HBTV@ V from collector to emitter (@HBTFILE@): supplies above
  @MAXV@ V, which section 3.6 names, lie beyond those ratings and are marked
  (column rated 0 in sweep.tsv).
- Loads, the buffer's index: the load index of the kit cell whose index range
  the buffer's tables cover, in the kit Liberty of the corner.
@LOADS@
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
  (@VDD@ V) at every supply is given beside it.

## The supply per buffer

| buffer | from ngspice | greatest peak Vbe2 (supply, load) | V_D over the sweep | with V_D of @VDD@ V | from the predictor |
|---|---|---|---|---|---|
@ANSWERS@

@VERDICTS@

## The predictor

The pull-up predictor of "Analytical Delay-Time Modeling of BiCMOS Buffers"
(zibel::predict), its inputs gathered afresh at each swept supply (the
PMOS's DC curves and V_D and f0 from a pull-up at the reference load at that
supply; the npn13G2 table of the corner). Its Q2 turns on when Q2's base,
coupled to the output through C_BC2 over C_BE2, has risen from (1 − f0)·V_D
to V_D: at the output voltage von below. Its phases end at the output's
threshold, so its T3 is above zero, and Q2 counts as turned on, where von
lies below the threshold at some load of the index.

@PREDICTOR@

## Peak Vbe2 against supply

@PICTURES@

## V_D per supply

At the buffer's reference load, in V.

@VDTABLE@

## The sweep

Q2's peak base-emitter voltage in the pull-up (V), a row per supply and a
column per load; an asterisk marks a point where it reaches V_D. The rows,
with Q2's peak collector current and the time of the peak, are in sweep.tsv.

@SWEEPTABLES@

# tests/cases/bicmos

Inputs that tests/bicmos.test wrote for itself (Zibel specification,
section 5).

- `ammeter_x1.sp`: zibel_bicmos_x1 laid out flat, its device lines those of
  `cells/zibel_bicmos_x1.spice` (the test checks them line by line), with a
  0 V source in series with Q1's emitter and one in series with Q2's
  collector.  It shows which of ngspice's npn13G2 currents hold the charge
  that flows in those leads: the report of `zibel::bicmos run` integrates
  Q1's `[ie]` and Q2's `[ic]` for the share of the load charge.

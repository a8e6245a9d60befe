# Inputs of tests/bicmoscheck.test

Written by the project for the tests of the BiCMOS sign-off
(lib/zibel/check/bicmos/); nothing here comes from elsewhere.

- `not_a_dict.dict`: a figures file whose text is not a Tcl dict (an open
  brace never closed, as a write cut short would leave it).
- `no_q2.spice`: zibel_bicmos_x1 with its pull-down npn13G2 (XQ2) left out,
  for the netlist reader's error.

The real figures are not kept here: the test file makes them afresh with
`zibel::bicmos run` at typ into a folder under /tmp, and plants its wrong
figures into copies of them there.

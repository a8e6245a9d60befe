Test inputs of tests/leakage.test, written for the test.

- inv.dict: a char result (the keys of zibel::char) of a one-input cell
  named sg13g2_inv_1 with one arc whose four 3 x 3 tables reach 2.5 ns of
  input transition and 0.3 pF of load, and two leakage states.
- nand2.dict: a char result of a two-input cell named sg13g2_nand2_2 with
  two arcs of unequal reach: A_Y to 2.5 ns and 0.6 pF, B_Y to 1.5 ns and
  0.4 pF; four leakage states of 1, 2, 3 and 10 pW, whose mean (4 pW)
  differs from their median, least and greatest.
The table values are made up for the test; no figure is the kit's.

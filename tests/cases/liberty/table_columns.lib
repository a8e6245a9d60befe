/* Zibel test input: a table whose second row is one value short. */
cell_rise (tmpl_2x3) {
  index_1 ("0.01, 0.1");
  index_2 ("0.001, 0.01, 0.1");
  values ("1, 2, 3", "4, 5");
}

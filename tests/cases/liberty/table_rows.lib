/* Zibel test input: a table with three index_1 values and two rows. */
cell_rise (tmpl_3x2) {
  index_1 ("0.01, 0.1, 1.0");
  index_2 ("0.001, 0.01");
  values ("1, 2", "3, 4");
}

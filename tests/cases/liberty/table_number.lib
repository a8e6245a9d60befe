/* Zibel test input: a table with a word where a number belongs. */
cell_rise (tmpl_2x2) {
  index_1 ("0.01, 0.1");
  index_2 ("0.001, 0.01");
  values ("1, 2", "3, x4");
}

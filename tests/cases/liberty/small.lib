/* Zibel test input: a small library holding every construct the reader
   knows: groups with and without arguments, simple and complex
   attributes, both kinds of comment, line continuations and quoted
   strings. */
library (zibel_small) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  // a line comment
  capacitive_load_unit (1, pf) ;
  nom_voltage : 1.2;
  comment : "a string with ; and { and } and : inside";
  lu_table_template (tmpl_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (inv_test) {
    area : 5.4432 ;
    pin (A) { direction : input; capacitance : 0.0021; }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tmpl_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, \
0.01, 0.1");
          values ("0.011, 0.022, 0.033", \
                  "0.044, 0.055, 0.066");
        }
      }
    }
  }
}

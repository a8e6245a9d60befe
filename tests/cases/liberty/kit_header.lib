/* Zibel test input (liberty-4.4, 4.4.1): a library laid out like the
   kit's shipped Liberty, whose header, besides the 19 attributes that
   Zibel carries over (Zibel specification, section 2.1), holds what a
   written file must not take from the kit: default_* attributes, and
   area, capacitance, index_1, index_2 and values both as attributes of
   the library itself and inside its wire_load and template groups.
   Every number and name that must not come out holds the digits 97531;
   the figures that must come out differ from the kit's (nom_temperature
   27, voltage 1.21), so that a header read from here is told apart from
   the kit's. */
library (zibel_kitlike_typ) {
  comment : "a kit-like header made for the tests";
  date : "$Date: none $";
  revision : "$Revision: 0 $";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  area : 8.97531;
  capacitance : 0.0097531;
  index_1 ("0.097531, 0.197531");
  index_2 ("0.0097531, 0.0197531");
  values ("0.297531, 0.397531");
  default_cell_leakage_power : 0.97531;
  default_fanout_load : 1.97531;
  default_inout_pin_cap : 0.0097531;
  default_input_pin_cap : 0.0197531;
  default_leakage_power_density : 0.0297531;
  default_max_capacitance : 0.397531;
  default_max_fanout : 97531;
  default_max_transition : 2.97531;
  default_output_pin_cap : 0.0397531;
  default_wire_load_area : 0.497531;
  default_wire_load_capacitance : 0.0597531;
  default_wire_load_mode : "top97531";
  default_wire_load_resistance : 0.0697531;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.21;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (zibel_kitlike_typ) {
    process : 1;
    temperature : 27;
    voltage : 1.21;
  }
  wire_load ("wl97531") {
    area : 0.797531;
    capacitance : 0.0897531;
    fanout_length (1, 9.97531);
    resistance : 0.0997531;
    slope : 1.97531;
  }
  default_wire_load : "wl97531";
  default_operating_conditions : zibel_kitlike_typ;
  lu_table_template (T97531_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.497531");
    index_2 ("0.001, 0.0597531");
  }
  power_lut_template (P97531_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.697531");
    index_2 ("0.001, 0.0797531");
  }
  cell (sg13g2_inv_1) {
    area : 5.97531;
    pin (A) {
      direction : input;
      capacitance : 0.00297531;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (T97531_2x2) {
          index_1 ("0.0186, 0.497531");
          index_2 ("0.001, 0.0597531");
          values ("0.0197531, 0.0297531", \
                  "0.0397531, 0.0497531");
        }
      }
    }
  }
}

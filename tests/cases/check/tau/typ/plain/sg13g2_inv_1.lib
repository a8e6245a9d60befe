/* Zibel test input (check-9.7, check-9.8): a Liberty file of sg13g2_inv_1
   as the characterisation writes one, made for the test of the tau row of
   the effort check.  Its load index ends 0.004, 0.016, 0.064, 0.256 pF, so
   the effort check's points (geometric means of neighbouring loads) are
   0.008, 0.032 and 0.128 pF exactly; pin A's capacitance is 0.0025 pF (the
   greater of rise 0.0024 and fall 0.0025).  The tables hold the planted
   law of the test, 0.007 ns (g c / 0.0025 + p) + 0.55 ns/pF^2 c^2 (g 1.2
   and p 2.6 rising, 0.8 and 2.4 falling, the same at both input
   transitions), and twice that as output transition; the effort check
   reads the index and the capacitance, not the values. */
library (zibel_sg13g2_inv_1_plain_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  lu_table_template (zibel_2x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.004, 0.016, 0.064, 0.256");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0025;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (zibel_2x5) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.004, 0.016, 0.064, 0.256");
          values ( \
            "0.0215605, 0.0316488, 0.0721008, 0.235493, 0.914405", \
            "0.0215605, 0.0316488, 0.0721008, 0.235493, 0.914405" \
          );
        }
        rise_transition (zibel_2x5) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.004, 0.016, 0.064, 0.256");
          values ( \
            "0.0431211, 0.0632976, 0.144202, 0.470986, 1.82881", \
            "0.0431211, 0.0632976, 0.144202, 0.470986, 1.82881" \
          );
        }
        cell_fall (zibel_2x5) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.004, 0.016, 0.064, 0.256");
          values ( \
            "0.0190405, 0.0257688, 0.0527808, 0.162413, 0.626285", \
            "0.0190405, 0.0257688, 0.0527808, 0.162413, 0.626285" \
          );
        }
        fall_transition (zibel_2x5) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.004, 0.016, 0.064, 0.256");
          values ( \
            "0.0380811, 0.0515376, 0.105562, 0.324826, 1.25257", \
            "0.0380811, 0.0515376, 0.105562, 0.324826, 1.25257" \
          );
        }
      }
    }
  }
}

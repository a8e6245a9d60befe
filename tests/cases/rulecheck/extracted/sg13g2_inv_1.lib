/* Written by Zibel, revision 92e42ce-dirty, date 2025-12-18T01:02:41Z.
   Corner typ: mos_tt, 1.20 V, 25 C.
   Command: bin/zibel run -out /tmp/base/out
   Test case of tests/rulecheck.test (extracted view, cell file),
   made from the Liberty file that this run wrote: every table cut to
   its first, middle and last index values (3 x 3, the values at those
   points as written), then the entries of section 3.7 of the
   specification added: max_capacitance and max_transition of each pin
   and default_max_transition as their definitions give them from these
   tables; leakage_power per input state and cell_leakage_power (their
   mean) in pW to 6 digits, from ngspice operating points of the cell
   alone at typ (ngspice-45, gmin = abstol = 1e-18; a deck other than the
   sign-off's: inputs held by sources named VQ<pin> of reversed polarity,
   VDD by Vzz from ground, a .nodeset of the output at half the supply;
   power v(vdd) i(Vzz)). */
library (zibel_sg13g2_inv_1_extracted_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  default_max_transition : 2.5074;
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
  lu_table_template (zibel_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.0234, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 47.3767;
    leakage_power () {
      when : "!A";
      value : 40.6587;
    }
    leakage_power () {
      when : "A";
      value : 54.0947;
    }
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
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00310595;
      rise_capacitance : 0.00310595;
      fall_capacitance : 0.00306256;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.3;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.0210375, 0.127287, 0.845902", \
            "0.0684498, 0.261173, 0.98093", \
            "0.118626, 0.677596, 1.92623" \
          );
        }
        rise_transition (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0312, 0.3");
          values ( \
            "0.012584, 0.133273, 1.20746", \
            "0.0632507, 0.171796, 1.20851", \
            "0.236225, 0.560473, 1.44533" \
          );
        }
        cell_fall (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.0193971, 0.10401, 0.675994", \
            "0.0715783, 0.242766, 0.817462", \
            "0.159542, 0.683713, 1.79268" \
          );
        }
        fall_transition (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0312, 0.3");
          values ( \
            "0.0093411, 0.0988751, 0.896684", \
            "0.0573911, 0.140637, 0.897332", \
            "0.230779, 0.511584, 1.17159" \
          );
        }
      }
    }
  }
}

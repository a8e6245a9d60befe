/* Written by Zibel, revision 92e42ce-dirty, date 2025-12-18T01:02:41Z.
   Corner typ: mos_tt, 1.20 V, 25 C.
   Command: bin/zibel run -out /tmp/base/out
   Test case of tests/rulecheck.test (plain view, cell file),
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
library (zibel_sg13g2_buf_8_plain_typ) {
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
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_leakage_power : 622.604;
    leakage_power () {
      when : "!A";
      value : 761.686;
    }
    leakage_power () {
      when : "A";
      value : 483.522;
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
      capacitance : 0.00729417;
      rise_capacitance : 0.00729417;
      fall_capacitance : 0.00713942;
    }
    pin (X) {
      direction : output;
      max_capacitance : 2.4;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.1872, 2.4");
          values ( \
            "0.0443647, 0.114717, 0.876458", \
            "0.137103, 0.214624, 0.975938", \
            "0.331981, 0.458283, 1.2203" \
          );
        }
        rise_transition (zibel_3x3) {
          index_1 ("0.0186, 0.4851, 2.5074");
          index_2 ("0.001, 0.1872, 2.4");
          values ( \
            "0.0113857, 0.101319, 1.20651", \
            "0.0307865, 0.105999, 1.20657", \
            "0.079235, 0.148953, 1.21072" \
          );
        }
        cell_fall (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.1872, 2.4");
          values ( \
            "0.05172, 0.113684, 0.720678", \
            "0.143254, 0.213052, 0.819955", \
            "0.309731, 0.424289, 1.0388" \
          );
        }
        fall_transition (zibel_3x3) {
          index_1 ("0.0186, 0.4851, 2.5074");
          index_2 ("0.001, 0.14065, 2.4");
          values ( \
            "0.01275, 0.0625382, 0.89928", \
            "0.0314941, 0.0724351, 0.899369", \
            "0.079935, 0.122612, 0.90667" \
          );
        }
      }
    }
  }
}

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
library (zibel_sg13g2_nand2_2_plain_typ) {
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
  cell (sg13g2_nand2_2) {
    area : 10.8864;
    cell_leakage_power : 115.887;
    leakage_power () {
      when : "!A&!B";
      value : 92.9101;
    }
    leakage_power () {
      when : "!A&B";
      value : 79.3984;
    }
    leakage_power () {
      when : "A&!B";
      value : 74.8627;
    }
    leakage_power () {
      when : "A&B";
      value : 216.376;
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
      capacitance : 0.0048803;
      rise_capacitance : 0.00471242;
      fall_capacitance : 0.0048803;
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00518067;
      rise_capacitance : 0.00518067;
      fall_capacitance : 0.00484417;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.6;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zibel_3x3) {
          index_1 ("0.0186, 0.40725, 2.5074");
          index_2 ("0.001, 0.0624, 0.6");
          values ( \
            "0.0181938, 0.104453, 0.843713", \
            "0.0590604, 0.261078, 1.01345", \
            "0.0692394, 0.587989, 1.92402" \
          );
        }
        rise_transition (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0624, 0.6");
          values ( \
            "0.009978, 0.132194, 1.2064", \
            "0.0577777, 0.17085, 1.20728", \
            "0.225952, 0.566154, 1.44537" \
          );
        }
        cell_fall (zibel_3x3) {
          index_1 ("0.0186, 0.2517, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.0235172, 0.121931, 1.27974", \
            "0.0661973, 0.213918, 1.37244", \
            "0.180267, 0.628794, 2.28724" \
          );
        }
        fall_transition (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.0135835, 0.141362, 1.68384", \
            "0.0581051, 0.17364, 1.6841", \
            "0.22318, 0.529003, 1.80281" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.078, 0.6");
          values ( \
            "0.02157, 0.129355, 0.846829", \
            "0.0743376, 0.264126, 0.982739", \
            "0.126438, 0.684804, 1.92872" \
          );
        }
        rise_transition (zibel_3x3) {
          index_1 ("0.0186, 0.40725, 2.5074");
          index_2 ("0.001, 0.0624, 0.6");
          values ( \
            "0.012991, 0.136002, 1.21053", \
            "0.0694337, 0.192225, 1.2115", \
            "0.218355, 0.567084, 1.44804" \
          );
        }
        cell_fall (zibel_3x3) {
          index_1 ("0.0186, 0.2517, 2.5074");
          index_2 ("0.001, 0.0624, 0.6");
          values ( \
            "0.028761, 0.159205, 1.28421", \
            "0.0755177, 0.244956, 1.37124", \
            "0.192135, 0.708609, 2.20418" \
          );
        }
        fall_transition (zibel_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.03535, 0.6");
          values ( \
            "0.013595, 0.109429, 1.68384", \
            "0.050652, 0.13777, 1.68447", \
            "0.21364, 0.418915, 1.77642" \
          );
        }
      }
    }
  }
}

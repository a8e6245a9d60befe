/* Zibel test input: the header of a kit Liberty whose thresholds are not
   the kit's (delay 40 % in, 60 % out; slew 30 % and 70 %), so that a
   reader that fills in defaults shows. */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  input_threshold_pct_fall : 40;
  input_threshold_pct_rise : 40;
  output_threshold_pct_fall : 60.0;
  output_threshold_pct_rise : 60;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 70;
  cell (sg13g2_inv_1) {
    area : 5.4432;
  }
}

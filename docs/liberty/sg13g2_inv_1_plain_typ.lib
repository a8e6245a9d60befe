/* Written by Zibel from its own ngspice runs and effort fits.
   Corner typ: mos_tt, 1.20 V, 25 C.
   Header attributes are the kit's sg13g2_stdcell_typ_1p20V_25C header's (Zibel specification, 2.1). */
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
  lu_table_template (zibel_19x20) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
  }
  lu_table_template (zibel_17x19) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
  }
  lu_table_template (zibel_17x16) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (zibel_16x17) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.18, 0.3");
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
      capacitance : 0.00275561;
      rise_capacitance : 0.00275561;
      fall_capacitance : 0.00271128;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zibel_19x20) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0190421, 0.0214128, 0.0236908, 0.0280452, 0.0322133, 0.0362571, 0.0441126, 0.0517884, 0.0668985, 0.0818971, 0.102786, 0.123752, 0.158654, 0.193836, 0.253289, 0.313295, 0.414241, 0.516069, 0.68718, 0.859553", \
            "0.0228219, 0.0253272, 0.0277133, 0.0322263, 0.0364988, 0.0406109, 0.0485338, 0.056222, 0.0712782, 0.0861805, 0.106921, 0.127749, 0.16247, 0.197536, 0.256925, 0.317008, 0.418329, 0.520766, 0.693277, 0.867402", \
            "0.0260835, 0.0287724, 0.0313125, 0.0360672, 0.040518, 0.0447638, 0.0528653, 0.0606558, 0.0757907, 0.0906834, 0.111343, 0.132056, 0.166564, 0.201419, 0.260496, 0.320327, 0.421352, 0.52363, 0.696114, 0.870443", \
            "0.0315056, 0.0346289, 0.0375421, 0.0429039, 0.0478262, 0.0524464, 0.0610969, 0.0692588, 0.0848255, 0.0999127, 0.120635, 0.141275, 0.175518, 0.210021, 0.268444, 0.327613, 0.427598, 0.528944, 0.700112, 0.873386", \
            "0.0359054, 0.039498, 0.0428203, 0.0488626, 0.0543292, 0.0593953, 0.0687308, 0.07739, 0.0936115, 0.109083, 0.130086, 0.150835, 0.18504, 0.219357, 0.277299, 0.335889, 0.434832, 0.53512, 0.704582, 0.876254", \
            "0.0395968, 0.0436657, 0.0474067, 0.0541538, 0.0601936, 0.0657365, 0.0758221, 0.0850444, 0.102047, 0.118019, 0.139449, 0.160431, 0.194777, 0.229053, 0.286707, 0.344859, 0.442915, 0.542231, 0.71002, 0.880031", \
            "0.0454969, 0.0504915, 0.0550524, 0.0631952, 0.0703867, 0.0769016, 0.0885478, 0.0989742, 0.117717, 0.134876, 0.157412, 0.179101, 0.214087, 0.248599, 0.306131, 0.363785, 0.460572, 0.558329, 0.723233, 0.890213", \
            "0.0501251, 0.0559963, 0.061339, 0.0708258, 0.0791405, 0.0866152, 0.0998289, 0.111493, 0.132082, 0.150558, 0.174392, 0.196982, 0.232916, 0.26795, 0.325791, 0.383328, 0.479386, 0.576036, 0.738663, 0.903092", \
            "0.0571224, 0.0645856, 0.0713579, 0.0833262, 0.0937412, 0.103032, 0.119262, 0.133357, 0.157681, 0.178921, 0.205606, 0.230287, 0.268621, 0.305202, 0.364467, 0.422516, 0.518246, 0.613687, 0.773211, 0.93378", \
            "0.062309, 0.0711572, 0.0791817, 0.0933448, 0.105641, 0.116578, 0.135584, 0.151963, 0.179886, 0.203877, 0.233502, 0.260428, 0.301488, 0.33998, 0.401299, 0.460487, 0.556883, 0.65204, 0.809872, 0.967851", \
            "0.0699189, 0.0810441, 0.0911425, 0.108981, 0.124471, 0.13824, 0.162111, 0.182577, 0.217116, 0.246331, 0.28172, 0.313207, 0.360054, 0.402846, 0.46922, 0.531697, 0.631137, 0.727401, 0.884503, 1.03978", \
            "0.075642, 0.088546, 0.100279, 0.12105, 0.139132, 0.155233, 0.18319, 0.207172, 0.247569, 0.281558, 0.322381, 0.358306, 0.410987, 0.458307, 0.530322, 0.5968, 0.700579, 0.799284, 0.957857, 1.11257", \
            "0.0803927, 0.0947176, 0.107766, 0.130924, 0.151147, 0.169202, 0.200642, 0.227684, 0.273301, 0.311656, 0.357567, 0.39774, 0.456148, 0.508036, 0.585938, 0.656782, 0.765631, 0.867575, 1.02899, 1.18449", \
            "0.0845465, 0.100032, 0.114161, 0.139304, 0.16133, 0.181052, 0.215515, 0.245261, 0.295591, 0.337975, 0.388673, 0.432916, 0.496913, 0.553351, 0.637253, 0.712678, 0.827066, 0.932782, 1.09798, 1.25523", \
            "0.0915896, 0.108866, 0.124679, 0.152953, 0.17788, 0.200329, 0.239847, 0.274225, 0.332853, 0.382523, 0.442082, 0.494018, 0.568806, 0.634223, 0.73026, 0.815219, 0.941575, 1.0559, 1.23058, 1.39332", \
            "0.0971407, 0.115776, 0.132878, 0.163583, 0.190809, 0.21546, 0.259162, 0.297482, 0.363378, 0.419618, 0.487361, 0.546554, 0.631735, 0.705983, 0.814228, 0.909027, 1.04813, 1.17201, 1.35794, 1.52801", \
            "0.101103, 0.120881, 0.139067, 0.171829, 0.201021, 0.22758, 0.274965, 0.316816, 0.389361, 0.451729, 0.527234, 0.593409, 0.688734, 0.771725, 0.892245, 0.997106, 1.14951, 1.28362, 1.48205, 1.66076", \
            "0.103272, 0.124114, 0.143303, 0.177963, 0.208969, 0.237292, 0.288104, 0.333272, 0.412125, 0.480376, 0.563409, 0.636418, 0.741766, 0.83348, 0.966376, 1.0815, 1.24766, 1.39254, 1.60445, 1.79281", \
            "0.103433, 0.125355, 0.145552, 0.182097, 0.214888, 0.244938, 0.299097, 0.347501, 0.432527, 0.506559, 0.597025, 0.676817, 0.792172, 0.892649, 1.03807, 1.16366, 1.34399, 1.50011, 1.7263, 1.92516" \
          );
        }
        rise_transition (zibel_17x16) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107906, 0.0164539, 0.0220572, 0.0276331, 0.0331972, 0.0443182, 0.0554482, 0.0777564, 0.100124, 0.131349, 0.162627, 0.214418, 0.266244, 0.439792, 0.728632, 1.20888", \
            "0.0127958, 0.0179639, 0.0231233, 0.0283023, 0.0335112, 0.0440267, 0.0546638, 0.0762336, 0.0980964, 0.128881, 0.159928, 0.211644, 0.26365, 0.43881, 0.731891, 1.22077", \
            "0.0150324, 0.0198942, 0.0247578, 0.0296586, 0.0346085, 0.044662, 0.0549037, 0.0758409, 0.0972305, 0.127543, 0.158273, 0.209698, 0.26161, 0.437264, 0.732452, 1.22617", \
            "0.0195332, 0.0241196, 0.0286622, 0.0332284, 0.0378455, 0.0472637, 0.0569246, 0.0768663, 0.0974502, 0.126884, 0.15695, 0.207611, 0.259055, 0.434393, 0.731124, 1.22967", \
            "0.0277627, 0.0325061, 0.0369895, 0.0413763, 0.0457449, 0.0545646, 0.0635788, 0.0822484, 0.101671, 0.1297, 0.158581, 0.20767, 0.257913, 0.430919, 0.726789, 1.22747", \
            "0.0348404, 0.040193, 0.0450038, 0.0495458, 0.0539587, 0.0626685, 0.0714269, 0.0894068, 0.108073, 0.135072, 0.163, 0.210698, 0.259756, 0.429889, 0.723135, 1.22225", \
            "0.0410606, 0.0472428, 0.0525775, 0.0574502, 0.0620651, 0.0709362, 0.0796636, 0.0973039, 0.115472, 0.141698, 0.16885, 0.215338, 0.263302, 0.430505, 0.720515, 1.21658", \
            "0.0517181, 0.0598638, 0.0665392, 0.0723491, 0.0776249, 0.0872789, 0.0963419, 0.11395, 0.131622, 0.156835, 0.182828, 0.227342, 0.273394, 0.435, 0.717973, 1.20604", \
            "0.0607383, 0.0709783, 0.0791551, 0.0860732, 0.0921822, 0.102952, 0.112658, 0.130769, 0.148386, 0.173077, 0.1983, 0.241319, 0.285796, 0.442352, 0.718281, 1.19742", \
            "0.0759952, 0.0903263, 0.101559, 0.110829, 0.118786, 0.132215, 0.143661, 0.163656, 0.181952, 0.206547, 0.231019, 0.272095, 0.314226, 0.462311, 0.725084, 1.18601", \
            "0.0892244, 0.10722, 0.121307, 0.132862, 0.142683, 0.158943, 0.172399, 0.194913, 0.214535, 0.239869, 0.264333, 0.304508, 0.345145, 0.486708, 0.73795, 1.18151", \
            "0.113165, 0.136863, 0.155684, 0.17123, 0.184459, 0.206218, 0.223885, 0.252295, 0.275656, 0.30404, 0.329989, 0.370595, 0.410178, 0.543541, 0.776564, 1.18947", \
            "0.136058, 0.16331, 0.185483, 0.204119, 0.220175, 0.246864, 0.268646, 0.30343, 0.331396, 0.364233, 0.393094, 0.436362, 0.476898, 0.607374, 0.827997, 1.21592", \
            "0.158881, 0.187706, 0.211917, 0.232754, 0.251029, 0.281971, 0.307618, 0.348926, 0.382039, 0.420322, 0.453167, 0.500835, 0.543938, 0.675963, 0.889323, 1.25765", \
            "0.181891, 0.210496, 0.235539, 0.257743, 0.277656, 0.31217, 0.341394, 0.389236, 0.427883, 0.472391, 0.510092, 0.56361, 0.61065, 0.74808, 0.958774, 1.31251", \
            "0.205097, 0.231851, 0.256621, 0.279423, 0.30043, 0.337864, 0.370368, 0.424695, 0.469174, 0.520556, 0.563859, 0.624487, 0.676667, 0.822939, 1.03514, 1.37894", \
            "0.228405, 0.25182, 0.275303, 0.297992, 0.319588, 0.359329, 0.394823, 0.455556, 0.506114, 0.564931, 0.614493, 0.683353, 0.741756, 0.899988, 1.11754, 1.45573" \
          );
        }
        cell_fall (zibel_17x19) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0176665, 0.0214858, 0.0250311, 0.0284026, 0.031658, 0.0379513, 0.044075, 0.0560906, 0.0679937, 0.084558, 0.101181, 0.12886, 0.156776, 0.203981, 0.25166, 0.331927, 0.412948, 0.549182, 0.686493", \
            "0.0248125, 0.0292476, 0.0332285, 0.0369174, 0.0404084, 0.0470112, 0.0533082, 0.0654529, 0.077339, 0.0937774, 0.11023, 0.137619, 0.165278, 0.212168, 0.259677, 0.339942, 0.421252, 0.558456, 0.697203", \
            "0.0304381, 0.0356718, 0.0402574, 0.0444192, 0.048289, 0.055455, 0.0621421, 0.0747622, 0.0868895, 0.103455, 0.119899, 0.147117, 0.174509, 0.220862, 0.267804, 0.347141, 0.427585, 0.563509, 0.701163", \
            "0.0350919, 0.0411778, 0.0464255, 0.0511192, 0.0554262, 0.0632684, 0.0704518, 0.0837378, 0.0962705, 0.113155, 0.129748, 0.157003, 0.184279, 0.230267, 0.276731, 0.355173, 0.434679, 0.569045, 0.705195", \
            "0.0390679, 0.0460145, 0.0519414, 0.0571885, 0.0619572, 0.0705287, 0.078263, 0.0923223, 0.105361, 0.122692, 0.139547, 0.166996, 0.194291, 0.24009, 0.286213, 0.363917, 0.442584, 0.575465, 0.710104", \
            "0.0455864, 0.0542021, 0.0614649, 0.0678156, 0.0735172, 0.0835901, 0.0924879, 0.108241, 0.12245, 0.140892, 0.15848, 0.186639, 0.214256, 0.260094, 0.305888, 0.3826, 0.459971, 0.590365, 0.722325", \
            "0.0508734, 0.0610701, 0.0696146, 0.077037, 0.083655, 0.0952271, 0.105311, 0.122844, 0.138333, 0.158054, 0.176545, 0.205686, 0.233882, 0.280152, 0.325967, 0.402194, 0.478702, 0.607208, 0.736978", \
            "0.0592483, 0.0723251, 0.0832343, 0.0926583, 0.101008, 0.115456, 0.127864, 0.148975, 0.167129, 0.189622, 0.210171, 0.241722, 0.271526, 0.319385, 0.365925, 0.442224, 0.517945, 0.64406, 0.77066", \
            "0.065839, 0.0814362, 0.0944414, 0.105661, 0.11558, 0.132678, 0.147266, 0.171819, 0.192614, 0.217946, 0.240682, 0.274925, 0.306657, 0.356669, 0.404497, 0.481772, 0.55756, 0.682597, 0.807228", \
            "0.0762633, 0.0960452, 0.11258, 0.126864, 0.139497, 0.161252, 0.179749, 0.210636, 0.23644, 0.267321, 0.294476, 0.334377, 0.370374, 0.425518, 0.47682, 0.557584, 0.635021, 0.760335, 0.883325", \
            "0.0847661, 0.107865, 0.127244, 0.144034, 0.15892, 0.184611, 0.206488, 0.242996, 0.273384, 0.309491, 0.34093, 0.386501, 0.426942, 0.48771, 0.5431, 0.628492, 0.708764, 0.836334, 0.959618", \
            "0.0991129, 0.127129, 0.150809, 0.171465, 0.189886, 0.221903, 0.249359, 0.295447, 0.333908, 0.37951, 0.41896, 0.475473, 0.524789, 0.597253, 0.661589, 0.757865, 0.845647, 0.980957, 1.1081", \
            "0.111504, 0.143024, 0.169843, 0.193388, 0.214507, 0.25149, 0.283464, 0.337584, 0.383061, 0.437174, 0.484009, 0.550897, 0.608882, 0.693147, 0.766859, 0.875106, 0.97172, 1.11721, 1.25076", \
            "0.122376, 0.156602, 0.185886, 0.211742, 0.235059, 0.276174, 0.312002, 0.373163, 0.424957, 0.486904, 0.540673, 0.617496, 0.683944, 0.779972, 0.863244, 0.984034, 1.09023, 1.24734, 1.38885", \
            "0.131687, 0.168187, 0.199559, 0.227394, 0.252613, 0.297362, 0.336637, 0.404215, 0.461876, 0.531218, 0.59162, 0.678078, 0.752844, 0.860597, 0.953545, 1.08726, 1.20355, 1.37326, 1.5238", \
            "0.13927, 0.177852, 0.211131, 0.240774, 0.26774, 0.315847, 0.358335, 0.431965, 0.495222, 0.571687, 0.63854, 0.734452, 0.817457, 0.936936, 1.03967, 1.18661, 1.31338, 1.49645, 1.65682", \
            "0.144944, 0.185579, 0.220714, 0.252109, 0.28076, 0.332108, 0.377701, 0.457201, 0.525914, 0.609362, 0.682573, 0.787855, 0.879075, 1.01033, 1.12295, 1.28339, 1.42098, 1.61802, 1.78887" \
          );
        }
        fall_transition (zibel_16x17) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.18, 0.3");
          values ( \
            "0.00796971, 0.0122205, 0.0164001, 0.0205439, 0.0246698, 0.0329011, 0.04113, 0.0576181, 0.0741554, 0.0972579, 0.120418, 0.158804, 0.19725, 0.261691, 0.326164, 0.541036, 0.898709", \
            "0.00977126, 0.0136276, 0.0174482, 0.0212678, 0.0251013, 0.0328302, 0.0406469, 0.0565123, 0.0726207, 0.0953458, 0.118307, 0.156627, 0.195228, 0.260244, 0.325548, 0.544162, 0.909518", \
            "0.0117995, 0.0154186, 0.0190033, 0.022597, 0.0262177, 0.0335619, 0.0410448, 0.0563689, 0.0720655, 0.0943721, 0.117046, 0.155086, 0.193579, 0.258662, 0.32424, 0.544564, 0.913993", \
            "0.015921, 0.0193489, 0.0226899, 0.0260195, 0.029371, 0.0361903, 0.0431841, 0.0576533, 0.072644, 0.094165, 0.11623, 0.153544, 0.191562, 0.256228, 0.32171, 0.543001, 0.91608", \
            "0.0235642, 0.0272077, 0.0305563, 0.0337752, 0.036946, 0.0432949, 0.0497573, 0.0631475, 0.0771278, 0.0973993, 0.118388, 0.154236, 0.191093, 0.254309, 0.318781, 0.538568, 0.912286", \
            "0.0302341, 0.0344748, 0.0381597, 0.0415543, 0.0447966, 0.0510993, 0.0573733, 0.0702031, 0.0835412, 0.102915, 0.123054, 0.157636, 0.193389, 0.255054, 0.318262, 0.535164, 0.906476", \
            "0.0361643, 0.0411877, 0.0453758, 0.0490965, 0.0525464, 0.0590389, 0.0653226, 0.0779055, 0.0908371, 0.109555, 0.129019, 0.162524, 0.197281, 0.257464, 0.319389, 0.53301, 0.900802", \
            "0.046465, 0.0533067, 0.0587486, 0.0633567, 0.0674426, 0.0747153, 0.0813684, 0.0940368, 0.106614, 0.124518, 0.143011, 0.174816, 0.207888, 0.265408, 0.324897, 0.531767, 0.8913", \
            "0.0553088, 0.064072, 0.0708999, 0.0765389, 0.0814074, 0.0897472, 0.0970385, 0.110268, 0.12289, 0.140436, 0.158328, 0.188904, 0.220641, 0.275904, 0.333215, 0.533614, 0.884498", \
            "0.0704751, 0.0829769, 0.0926072, 0.100414, 0.106996, 0.11783, 0.126789, 0.14191, 0.155328, 0.173023, 0.190446, 0.219564, 0.249425, 0.301186, 0.354874, 0.54367, 0.877753", \
            "0.0837617, 0.0996129, 0.111855, 0.121756, 0.130054, 0.143515, 0.154364, 0.17192, 0.186699, 0.205285, 0.222913, 0.251536, 0.280328, 0.329676, 0.380594, 0.559623, 0.878311", \
            "0.107906, 0.129009, 0.145589, 0.159145, 0.170565, 0.189083, 0.203835, 0.226947, 0.245361, 0.267079, 0.286428, 0.316048, 0.344453, 0.39146, 0.438888, 0.603238, 0.895782", \
            "0.130959, 0.155417, 0.1751, 0.19149, 0.205493, 0.228507, 0.247021, 0.276012, 0.298747, 0.324754, 0.347029, 0.37956, 0.409332, 0.456571, 0.502698, 0.657827, 0.929939", \
            "0.153878, 0.17995, 0.201568, 0.219989, 0.236015, 0.262878, 0.284884, 0.319791, 0.347245, 0.378326, 0.404399, 0.44129, 0.473795, 0.52332, 0.569937, 0.720454, 0.977207", \
            "0.176956, 0.203068, 0.225551, 0.245254, 0.262772, 0.292839, 0.318035, 0.358781, 0.391215, 0.427965, 0.45853, 0.500963, 0.537337, 0.590886, 0.639526, 0.789448, 1.03538", \
            "0.223697, 0.245736, 0.267092, 0.287342, 0.306391, 0.341062, 0.371735, 0.423759, 0.466677, 0.516139, 0.55736, 0.613787, 0.660744, 0.726736, 0.783342, 0.942499, 1.1788" \
          );
        }
      }
    }
  }
}

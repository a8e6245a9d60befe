/* Written by Zibel from its own ngspice runs and effort fits.
   Corner typ: mos_tt, 1.20 V, 25 C.
   Zibel revision b817671, written 2026-12-18T02:34:40Z by the command: bin/zibel run -out /tmp/me/doc2/out
   Header attributes are the kit's sg13g2_stdcell_typ_1p20V_25C header's (Zibel specification, 2.1);
   default_max_transition, max_transition, max_capacitance and leakage are Zibel's. */
library (zibel_zibel_bicmos_x1_plain_typ) {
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
  default_max_transition : 2.5074;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  lu_table_template (zibel_17x21) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.001, 0.0039095, 0.006819, 0.012638, 0.018457, 0.024275, 0.035912, 0.04755, 0.059188, 0.070825, 0.0941, 0.11738, 0.14065, 0.1872, 0.312, 0.5184, 0.6912, 0.864, 1.152, 1.44, 2.4");
  }
  lu_table_template (zibel_18x21) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.001, 0.0039095, 0.006819, 0.012638, 0.018457, 0.024275, 0.035912, 0.04755, 0.070825, 0.0941, 0.14065, 0.1872, 0.2496, 0.312, 0.4152, 0.5184, 0.6912, 0.864, 1.152, 1.44, 2.4");
  }
  lu_table_template (zibel_17x20) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.0039095, 0.006819, 0.012638, 0.018457, 0.024275, 0.035912, 0.04755, 0.070825, 0.0941, 0.11738, 0.14065, 0.1872, 0.2496, 0.312, 0.4152, 0.5184, 0.864, 1.44, 2.4");
  }
  cell (zibel_bicmos_x1) {
    cell_leakage_power : 194.745;
    leakage_power () {
      when : "!A";
      value : 173.107;
    }
    leakage_power () {
      when : "A";
      value : 216.383;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0100729;
      rise_capacitance : 0.0100729;
      fall_capacitance : 0.0099295;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 2.4;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zibel_17x21) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0039095, 0.006819, 0.012638, 0.018457, 0.024275, 0.035912, 0.04755, 0.059188, 0.070825, 0.0941, 0.11738, 0.14065, 0.1872, 0.312, 0.5184, 0.6912, 0.864, 1.152, 1.44, 2.4");
          values ( \
            "0.0190951, 0.0216888, 0.0242691, 0.0293809, 0.0345287, 0.0398747, 0.0508421, 0.0613675, 0.0711275, 0.0800307, 0.0954126, 0.108115, 0.119133, 0.139358, 0.193735, 0.288182, 0.369095, 0.450831, 0.588087, 0.726029, 1.18687", \
            "0.0231462, 0.0259959, 0.0284962, 0.0333484, 0.0384737, 0.0438567, 0.0548604, 0.0654012, 0.075176, 0.0840944, 0.099503, 0.112226, 0.123259, 0.143496, 0.197864, 0.29243, 0.373546, 0.455339, 0.59231, 0.72978, 1.19125", \
            "0.0263954, 0.0296587, 0.032437, 0.0375344, 0.0426582, 0.0479927, 0.0589561, 0.0695011, 0.0792991, 0.0882449, 0.103696, 0.116434, 0.127462, 0.147666, 0.20198, 0.296618, 0.377855, 0.459658, 0.596378, 0.733469, 1.19523", \
            "0.0314823, 0.0357032, 0.0393796, 0.0455978, 0.0510151, 0.0563723, 0.0672843, 0.0777835, 0.0875776, 0.0965432, 0.112044, 0.124812, 0.135845, 0.156027, 0.210262, 0.304992, 0.386445, 0.468321, 0.604779, 0.74141, 1.20366", \
            "0.0355475, 0.0405933, 0.0450122, 0.0524433, 0.0587163, 0.0645733, 0.0757832, 0.0862524, 0.0959864, 0.104911, 0.120385, 0.13319, 0.144292, 0.164589, 0.218767, 0.313322, 0.394873, 0.476808, 0.613128, 0.749478, 1.2121", \
            "0.0389859, 0.0447336, 0.0497552, 0.0583103, 0.0656076, 0.0721926, 0.0840749, 0.0947295, 0.104475, 0.113349, 0.128701, 0.141454, 0.152567, 0.172928, 0.227096, 0.321538, 0.40313, 0.485071, 0.621248, 0.757374, 1.22023", \
            "0.0445984, 0.0515309, 0.0575991, 0.0680833, 0.0771506, 0.0852468, 0.0993072, 0.111131, 0.12127, 0.130116, 0.144997, 0.157286, 0.168095, 0.188157, 0.242451, 0.33737, 0.419022, 0.500827, 0.636588, 0.772299, 1.23533", \
            "0.0491644, 0.0571077, 0.0641053, 0.0762199, 0.0867022, 0.0961863, 0.11279, 0.126281, 0.137144, 0.146153, 0.160725, 0.172584, 0.183072, 0.202751, 0.256987, 0.352212, 0.433818, 0.515433, 0.650794, 0.786156, 1.24915", \
            "0.0564928, 0.0661349, 0.0746961, 0.0895531, 0.102436, 0.114289, 0.135333, 0.15201, 0.164679, 0.174643, 0.19005, 0.202357, 0.213212, 0.23322, 0.286079, 0.378707, 0.459661, 0.541068, 0.676148, 0.811142, 1.27386", \
            "0.0623348, 0.0733889, 0.0832435, 0.100414, 0.115365, 0.129184, 0.153776, 0.173129, 0.187606, 0.198829, 0.215991, 0.229671, 0.241674, 0.263115, 0.31538, 0.404654, 0.484241, 0.564909, 0.699214, 0.833647, 1.29556", \
            "0.0715701, 0.0849302, 0.0969367, 0.117997, 0.136364, 0.153413, 0.183843, 0.207602, 0.225053, 0.238373, 0.25858, 0.274832, 0.289227, 0.314708, 0.373312, 0.463207, 0.538805, 0.615153, 0.744141, 0.875617, 1.33366", \
            "0.0787833, 0.0940939, 0.107921, 0.13217, 0.153246, 0.172897, 0.208156, 0.235522, 0.255281, 0.270138, 0.292548, 0.310814, 0.327312, 0.357061, 0.426113, 0.523309, 0.597615, 0.670832, 0.794752, 0.922465, 1.3726", \
            "0.0898283, 0.108549, 0.125436, 0.154634, 0.179803, 0.203467, 0.246404, 0.279503, 0.302803, 0.319942, 0.34568, 0.36729, 0.38749, 0.424876, 0.512418, 0.630327, 0.714527, 0.792515, 0.916457, 1.03855, 1.4647", \
            "0.0988586, 0.12034, 0.139638, 0.172822, 0.201473, 0.228415, 0.277176, 0.314501, 0.340471, 0.359417, 0.387992, 0.412548, 0.435967, 0.479743, 0.581547, 0.719014, 0.817356, 0.905049, 1.03556, 1.15624, 1.56633", \
            "0.106979, 0.130632, 0.151814, 0.188495, 0.220503, 0.250385, 0.303666, 0.344093, 0.372163, 0.392692, 0.423959, 0.451267, 0.477563, 0.526842, 0.640362, 0.793884, 0.904414, 1.00127, 1.14024, 1.26358, 1.67256", \
            "0.114402, 0.139785, 0.162455, 0.202152, 0.237233, 0.269693, 0.326541, 0.369312, 0.399082, 0.421011, 0.454828, 0.484746, 0.513716, 0.568063, 0.692378, 0.860564, 0.982245, 1.08807, 1.23714, 1.36635, 1.78596", \
            "0.127043, 0.15502, 0.179862, 0.224196, 0.264181, 0.300653, 0.362679, 0.408785, 0.441166, 0.465445, 0.503897, 0.538739, 0.572814, 0.63705, 0.783599, 0.982941, 1.12836, 1.25433, 1.42926, 1.57739, 2.04146" \
          );
        }
        rise_transition (zibel_17x20) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0039095, 0.006819, 0.012638, 0.018457, 0.024275, 0.035912, 0.04755, 0.070825, 0.0941, 0.11738, 0.14065, 0.1872, 0.2496, 0.312, 0.4152, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.010797, 0.0142048, 0.0180166, 0.0260239, 0.0341966, 0.042524, 0.0591263, 0.0748043, 0.103199, 0.129716, 0.155582, 0.181271, 0.232933, 0.303299, 0.374797, 0.494547, 0.615389, 1.02458, 1.71491, 2.86249", \
            "0.0128054, 0.0154879, 0.018749, 0.0261624, 0.0340265, 0.0422485, 0.0589603, 0.0748019, 0.103262, 0.129726, 0.155563, 0.181258, 0.232952, 0.303331, 0.374819, 0.494607, 0.615602, 1.02526, 1.7143, 2.86303", \
            "0.0152648, 0.017783, 0.0206729, 0.0272865, 0.0347143, 0.0426711, 0.059056, 0.0747497, 0.103199, 0.12974, 0.15562, 0.181314, 0.232954, 0.303244, 0.374668, 0.49442, 0.615467, 1.02527, 1.71325, 2.86239", \
            "0.0201783, 0.0230784, 0.0257161, 0.0311021, 0.0376193, 0.0448274, 0.0599921, 0.0749446, 0.103036, 0.1297, 0.155692, 0.181413, 0.233, 0.303188, 0.374552, 0.494308, 0.615473, 1.02564, 1.71253, 2.86249", \
            "0.0243116, 0.0277144, 0.0306801, 0.0361183, 0.0420283, 0.0484868, 0.0623654, 0.0763984, 0.10352, 0.129795, 0.155641, 0.181325, 0.23294, 0.303154, 0.37449, 0.49421, 0.615419, 1.02582, 1.71212, 2.86263", \
            "0.0279058, 0.0317855, 0.0352732, 0.0413613, 0.0470475, 0.0530033, 0.0658511, 0.0789813, 0.104783, 0.13029, 0.15578, 0.181355, 0.233009, 0.303305, 0.374618, 0.494261, 0.615446, 1.02593, 1.71177, 2.8626", \
            "0.0342715, 0.0390378, 0.0434507, 0.0509921, 0.05719, 0.0630565, 0.0748133, 0.0864116, 0.109236, 0.132678, 0.157112, 0.182313, 0.233974, 0.30445, 0.375717, 0.495141, 0.61616, 1.0264, 1.71147, 2.86249", \
            "0.0400096, 0.0455881, 0.0507191, 0.0595098, 0.0667532, 0.0731999, 0.084881, 0.0955434, 0.115748, 0.137066, 0.160308, 0.185011, 0.236478, 0.306962, 0.378074, 0.497136, 0.617827, 1.02735, 1.71159, 2.86244", \
            "0.0502654, 0.0572669, 0.063611, 0.0744611, 0.0835803, 0.0915366, 0.104937, 0.115693, 0.133071, 0.151172, 0.172295, 0.195862, 0.246298, 0.316018, 0.386333, 0.504129, 0.623711, 1.03061, 1.71287, 2.86272", \
            "0.0594805, 0.0677016, 0.0750801, 0.0876244, 0.0981789, 0.107556, 0.123509, 0.135645, 0.152587, 0.169101, 0.188978, 0.211763, 0.261213, 0.329872, 0.3991, 0.515211, 0.63332, 1.03672, 1.71628, 2.86376", \
            "0.0763898, 0.0866331, 0.0956176, 0.110945, 0.123998, 0.135786, 0.15607, 0.17121, 0.190615, 0.20781, 0.228092, 0.251242, 0.300908, 0.368598, 0.435914, 0.548471, 0.663336, 1.05894, 1.73111, 2.86922", \
            "0.091986, 0.103679, 0.113852, 0.131437, 0.14663, 0.160367, 0.183931, 0.201607, 0.22455, 0.244451, 0.267187, 0.292534, 0.345345, 0.414662, 0.481619, 0.592041, 0.704374, 1.09277, 1.75695, 2.8836", \
            "0.120746, 0.13397, 0.145852, 0.166967, 0.185394, 0.202115, 0.23087, 0.252557, 0.281102, 0.306445, 0.335622, 0.367823, 0.432493, 0.511745, 0.58317, 0.695271, 0.806109, 1.18436, 1.83515, 2.94121", \
            "0.147266, 0.162094, 0.175751, 0.200237, 0.221481, 0.240609, 0.273289, 0.297995, 0.331166, 0.361476, 0.396676, 0.435409, 0.51211, 0.603347, 0.682482, 0.801494, 0.914792, 1.28914, 1.92993, 3.01694", \
            "0.196535, 0.215708, 0.23316, 0.264005, 0.290282, 0.313129, 0.350793, 0.379702, 0.422122, 0.462257, 0.507225, 0.555435, 0.650047, 0.763024, 0.860772, 1.00215, 1.1285, 1.51212, 2.14369, 3.19754", \
            "0.220479, 0.241022, 0.259597, 0.29234, 0.320219, 0.344209, 0.383343, 0.413867, 0.460984, 0.506291, 0.556079, 0.60875, 0.711913, 0.836181, 0.944538, 1.09988, 1.23557, 1.63143, 2.26554, 3.3089", \
            "0.244089, 0.265075, 0.28402, 0.317536, 0.346251, 0.370876, 0.410943, 0.442883, 0.494706, 0.54541, 0.60032, 0.657775, 0.770155, 0.906573, 1.02637, 1.19706, 1.34352, 1.75606, 2.39769, 3.4355" \
          );
        }
        cell_fall (zibel_18x21) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0039095, 0.006819, 0.012638, 0.018457, 0.024275, 0.035912, 0.04755, 0.070825, 0.0941, 0.14065, 0.1872, 0.2496, 0.312, 0.4152, 0.5184, 0.6912, 0.864, 1.152, 1.44, 2.4");
          values ( \
            "0.0168553, 0.018757, 0.0206187, 0.0242647, 0.0278583, 0.0314301, 0.038566, 0.0457299, 0.0602145, 0.074978, 0.105196, 0.135749, 0.17673, 0.217689, 0.285588, 0.35378, 0.468242, 0.582236, 0.77089, 0.958868, 1.59337", \
            "0.0205621, 0.0229277, 0.0249722, 0.0286123, 0.0320979, 0.0356068, 0.0427803, 0.0500194, 0.0645413, 0.0792895, 0.109514, 0.140097, 0.181101, 0.222065, 0.289975, 0.358207, 0.472766, 0.586804, 0.775385, 0.963215, 1.59806", \
            "0.0235839, 0.0263873, 0.0287449, 0.0327827, 0.0364636, 0.0400342, 0.0471424, 0.0542967, 0.068835, 0.0836673, 0.113955, 0.144521, 0.185493, 0.226442, 0.294346, 0.362584, 0.477153, 0.591167, 0.77963, 0.967309, 1.60211", \
            "0.0284296, 0.0320305, 0.0351191, 0.0403554, 0.0448033, 0.0487575, 0.0559552, 0.0629734, 0.077459, 0.092362, 0.122717, 0.153277, 0.194233, 0.235182, 0.303099, 0.371359, 0.485966, 0.599991, 0.788422, 0.97605, 1.61095", \
            "0.0323721, 0.0366598, 0.0403809, 0.0466889, 0.0519669, 0.0565567, 0.0645748, 0.0719579, 0.0864002, 0.101042, 0.131265, 0.161948, 0.203034, 0.244009, 0.311898, 0.380126, 0.494725, 0.608762, 0.797224, 0.98488, 1.6198", \
            "0.035738, 0.0406355, 0.0449007, 0.0521298, 0.0581941, 0.0634846, 0.072628, 0.0806712, 0.0953701, 0.109843, 0.13992, 0.170663, 0.211828, 0.252822, 0.320692, 0.388895, 0.503472, 0.617507, 0.806001, 0.993707, 1.62856", \
            "0.0412715, 0.0472342, 0.0524391, 0.0612679, 0.0687326, 0.0752984, 0.0866152, 0.0962262, 0.112576, 0.127656, 0.157763, 0.188171, 0.229059, 0.270025, 0.337998, 0.406278, 0.520854, 0.634867, 0.823416, 1.01125, 1.64594", \
            "0.0457939, 0.0526825, 0.0587039, 0.0689438, 0.0776381, 0.0853022, 0.0985198, 0.109726, 0.128519, 0.145037, 0.175812, 0.205873, 0.246363, 0.287262, 0.355341, 0.423709, 0.538277, 0.65226, 0.840878, 1.02888, 1.66338", \
            "0.053053, 0.0614971, 0.0688936, 0.0815786, 0.0924002, 0.101949, 0.118457, 0.132594, 0.156449, 0.176531, 0.210548, 0.241463, 0.282106, 0.322916, 0.390747, 0.458891, 0.573232, 0.687176, 0.876046, 1.06444, 1.6985", \
            "0.0588109, 0.0685444, 0.0770891, 0.0918498, 0.104486, 0.115652, 0.135004, 0.151696, 0.180067, 0.203731, 0.24247, 0.275939, 0.318007, 0.359027, 0.42643, 0.494104, 0.608111, 0.722056, 0.911266, 1.10007, 1.73363", \
            "0.0677757, 0.0796322, 0.0900942, 0.108269, 0.123925, 0.137836, 0.162081, 0.183065, 0.218802, 0.248853, 0.298431, 0.339481, 0.386844, 0.429565, 0.497068, 0.564192, 0.677788, 0.791807, 0.981688, 1.17129, 1.80377", \
            "0.0745937, 0.0881954, 0.100247, 0.121227, 0.139387, 0.1556, 0.183991, 0.208588, 0.250453, 0.286034, 0.345909, 0.395108, 0.449567, 0.496217, 0.566813, 0.635028, 0.748758, 0.862474, 1.05233, 1.24248, 1.87419", \
            "0.0799997, 0.0951014, 0.108518, 0.131932, 0.152267, 0.170475, 0.202466, 0.230267, 0.277736, 0.3183, 0.387027, 0.443654, 0.506106, 0.558839, 0.635889, 0.707109, 0.821524, 0.934394, 1.12332, 1.31372, 1.94515", \
            "0.0844608, 0.100887, 0.115508, 0.141094, 0.163368, 0.183346, 0.218528, 0.249223, 0.301883, 0.346984, 0.423337, 0.486584, 0.557164, 0.617016, 0.702417, 0.777979, 0.894058, 1.00637, 1.19444, 1.38507, 2.01627", \
            "0.0915998, 0.110318, 0.127035, 0.156409, 0.182064, 0.205111, 0.245798, 0.28149, 0.343158, 0.396088, 0.485417, 0.560079, 0.645233, 0.718437, 0.820711, 0.906716, 1.03069, 1.14597, 1.3362, 1.52826, 2.15718", \
            "0.0971206, 0.117811, 0.136352, 0.169001, 0.197576, 0.223269, 0.268664, 0.308565, 0.377704, 0.437188, 0.537725, 0.622175, 0.719228, 0.8031, 0.920005, 1.01733, 1.15475, 1.27879, 1.47703, 1.6721, 2.29649", \
            "0.101388, 0.123794, 0.14394, 0.179459, 0.210615, 0.238659, 0.28825, 0.331889, 0.40763, 0.473002, 0.583965, 0.677458, 0.784966, 0.877915, 1.00798, 1.11693, 1.27075, 1.40677, 1.61656, 1.81601, 2.43624", \
            "0.106585, 0.131859, 0.154713, 0.195121, 0.23075, 0.262942, 0.32009, 0.370586, 0.458644, 0.535257, 0.666616, 0.777857, 0.905482, 1.01565, 1.17121, 1.3038, 1.49279, 1.65559, 1.89256, 2.10378, 2.72294" \
          );
        }
        fall_transition (zibel_17x20) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0039095, 0.006819, 0.012638, 0.024275, 0.035912, 0.04755, 0.070825, 0.0941, 0.14065, 0.1872, 0.2496, 0.312, 0.4152, 0.5184, 0.6912, 0.864, 1.152, 1.44, 2.4");
          values ( \
            "0.0077073, 0.00961245, 0.0117391, 0.0163037, 0.0258945, 0.0357779, 0.0459379, 0.0668529, 0.0880539, 0.130475, 0.172671, 0.228876, 0.284798, 0.376996, 0.469036, 0.622983, 0.776755, 1.03276, 1.28861, 2.14254", \
            "0.00999731, 0.0114192, 0.0130191, 0.0168806, 0.0258666, 0.0356755, 0.0458862, 0.0668481, 0.0880487, 0.130464, 0.172658, 0.228854, 0.284761, 0.376936, 0.468962, 0.622896, 0.776649, 1.03259, 1.28837, 2.14215", \
            "0.0122088, 0.0136275, 0.0150908, 0.0185153, 0.0265892, 0.0359795, 0.0460236, 0.0669006, 0.0881087, 0.130537, 0.172723, 0.228911, 0.28482, 0.377012, 0.469065, 0.623049, 0.776835, 1.03278, 1.28855, 2.14266", \
            "0.0162499, 0.018172, 0.0198461, 0.0229892, 0.0294713, 0.0376339, 0.0469041, 0.0671099, 0.0881317, 0.130505, 0.172705, 0.228905, 0.284807, 0.37699, 0.469063, 0.623113, 0.776908, 1.03271, 1.28825, 2.14259", \
            "0.0198714, 0.0222004, 0.0241606, 0.0276223, 0.0338029, 0.0408877, 0.0491028, 0.0680076, 0.0884143, 0.130463, 0.172706, 0.228964, 0.284833, 0.37694, 0.468997, 0.623126, 0.776968, 1.03267, 1.28798, 2.14249", \
            "0.0231963, 0.0258358, 0.0280688, 0.0320448, 0.0386105, 0.045062, 0.0524043, 0.069885, 0.0893809, 0.130674, 0.17275, 0.228969, 0.284812, 0.3769, 0.46898, 0.623188, 0.77706, 1.03265, 1.28777, 2.14251", \
            "0.0291945, 0.0324335, 0.0351992, 0.0400963, 0.0478799, 0.0544282, 0.0611282, 0.076309, 0.0935748, 0.132153, 0.173022, 0.228688, 0.284519, 0.376882, 0.469198, 0.623518, 0.777289, 1.03251, 1.28725, 2.14251", \
            "0.0346416, 0.0384683, 0.0417361, 0.0473752, 0.0564074, 0.0639202, 0.0708858, 0.0848124, 0.100158, 0.13557, 0.174477, 0.228885, 0.28438, 0.376833, 0.469345, 0.623772, 0.777467, 1.03238, 1.28681, 2.14247", \
            "0.0445249, 0.0493338, 0.0534587, 0.0604591, 0.0717919, 0.0812843, 0.0894984, 0.103806, 0.117834, 0.148471, 0.18269, 0.232777, 0.285892, 0.376566, 0.468611, 0.623363, 0.777565, 1.03276, 1.28688, 2.14262", \
            "0.0534433, 0.059071, 0.063934, 0.0722357, 0.0856328, 0.0967347, 0.106339, 0.122827, 0.137591, 0.165891, 0.196145, 0.241457, 0.291026, 0.378025, 0.468367, 0.622684, 0.777314, 1.03301, 1.28702, 2.1427", \
            "0.0694876, 0.0766132, 0.082828, 0.0935036, 0.1106, 0.12458, 0.136791, 0.157924, 0.17555, 0.204332, 0.231321, 0.270044, 0.312574, 0.390036, 0.474227, 0.623774, 0.776625, 1.03135, 1.28506, 2.14225", \
            "0.0841219, 0.0924818, 0.0998119, 0.112436, 0.132694, 0.149274, 0.163801, 0.188998, 0.209798, 0.2425, 0.270331, 0.306395, 0.343943, 0.412774, 0.489909, 0.63153, 0.779604, 1.03043, 1.28302, 2.14206", \
            "0.111259, 0.121224, 0.13004, 0.145408, 0.170645, 0.191674, 0.210219, 0.242514, 0.269609, 0.313051, 0.347426, 0.38552, 0.419932, 0.479008, 0.544665, 0.668037, 0.802051, 1.03921, 1.2867, 2.14495", \
            "0.135874, 0.147652, 0.158057, 0.176205, 0.206083, 0.230989, 0.252907, 0.291003, 0.32326, 0.375933, 0.417152, 0.460524, 0.496726, 0.553508, 0.612627, 0.72116, 0.841373, 1.06234, 1.30073, 2.14393", \
            "0.180561, 0.196578, 0.210597, 0.234737, 0.273468, 0.305023, 0.332477, 0.379864, 0.419797, 0.484818, 0.536244, 0.591647, 0.63758, 0.702412, 0.760274, 0.854107, 0.955274, 1.14672, 1.36095, 2.14181", \
            "0.202686, 0.219616, 0.234538, 0.260434, 0.302298, 0.336631, 0.366666, 0.418782, 0.462755, 0.534189, 0.591177, 0.653894, 0.706546, 0.778841, 0.839515, 0.931103, 1.02649, 1.20659, 1.40973, 2.15768", \
            "0.22517, 0.241802, 0.256716, 0.283137, 0.326959, 0.363699, 0.396292, 0.45351, 0.502087, 0.581101, 0.644679, 0.715839, 0.776152, 0.857367, 0.922318, 1.01407, 1.10576, 1.27711, 1.47095, 2.18933" \
          );
        }
      }
    }
  }
}

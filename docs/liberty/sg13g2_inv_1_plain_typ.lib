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
      capacitance : 0.00374999;
      rise_capacitance : 0.00374999;
      fall_capacitance : 0.00374942;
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
            "0.0190456, 0.0213818, 0.0236424, 0.0279906, 0.0321708, 0.0362334, 0.0441285, 0.0518365, 0.0669847, 0.0819955, 0.102877, 0.123822, 0.158676, 0.193807, 0.253173, 0.313097, 0.41391, 0.515601, 0.68647, 0.858572", \
            "0.0228089, 0.0252805, 0.0276524, 0.0321685, 0.0364631, 0.0406029, 0.0485787, 0.0563076, 0.0714096, 0.0863267, 0.107063, 0.127875, 0.162565, 0.197605, 0.256968, 0.317044, 0.418373, 0.52083, 0.693369, 0.867495", \
            "0.0260687, 0.0287188, 0.0312427, 0.0360015, 0.0404778, 0.0447551, 0.0529153, 0.0607492, 0.0759292, 0.0908316, 0.111479, 0.132168, 0.166638, 0.201467, 0.260529, 0.320371, 0.421449, 0.523797, 0.696393, 0.870804", \
            "0.0315032, 0.0345714, 0.0374594, 0.042819, 0.0477675, 0.052422, 0.0611368, 0.0693444, 0.0849516, 0.100037, 0.120727, 0.141327, 0.175508, 0.209971, 0.268366, 0.327546, 0.427593, 0.529021, 0.700317, 0.873669", \
            "0.0359207, 0.0394406, 0.0427271, 0.0487579, 0.0542491, 0.0593507, 0.0687541, 0.0774611, 0.0937206, 0.109183, 0.130141, 0.150834, 0.184959, 0.219221, 0.277122, 0.335714, 0.43471, 0.535068, 0.704621, 0.876312", \
            "0.0396292, 0.0436085, 0.0473035, 0.0540299, 0.0600924, 0.0656719, 0.0758293, 0.085102, 0.102142, 0.1181, 0.139475, 0.160393, 0.194647, 0.22886, 0.286464, 0.344613, 0.442715, 0.54209, 0.709934, 0.879901", \
            "0.0455561, 0.050432, 0.0549297, 0.0630369, 0.0702489, 0.076803, 0.0885292, 0.0990122, 0.117796, 0.134936, 0.157407, 0.179022, 0.213905, 0.248348, 0.305831, 0.363489, 0.460329, 0.55814, 0.72305, 0.889889", \
            "0.0502008, 0.0559306, 0.0611972, 0.0706385, 0.0789737, 0.0864914, 0.099794, 0.111521, 0.132156, 0.150611, 0.174375, 0.196887, 0.232716, 0.267686, 0.325494, 0.383054, 0.479194, 0.575913, 0.738532, 0.902756", \
            "0.0572075, 0.0644998, 0.071181, 0.083097, 0.093539, 0.102883, 0.11922, 0.133389, 0.157764, 0.17898, 0.205587, 0.230184, 0.26842, 0.304956, 0.364237, 0.422367, 0.518268, 0.613841, 0.773392, 0.933699", \
            "0.0623832, 0.0710472, 0.0789769, 0.0930938, 0.105429, 0.11643, 0.135561, 0.152022, 0.179993, 0.20395, 0.233482, 0.260318, 0.301283, 0.339749, 0.401138, 0.460469, 0.557136, 0.652505, 0.810434, 0.96814", \
            "0.069945, 0.0808888, 0.0909054, 0.108733, 0.124296, 0.138155, 0.162177, 0.182728, 0.217289, 0.246428, 0.281675, 0.313041, 0.359778, 0.402567, 0.469094, 0.531822, 0.631715, 0.728342, 0.885687, 1.0407", \
            "0.0756125, 0.0883592, 0.100037, 0.120848, 0.13904, 0.155256, 0.183384, 0.207444, 0.247813, 0.281667, 0.322276, 0.35803, 0.410564, 0.45788, 0.530095, 0.596899, 0.701264, 0.800442, 0.959357, 1.11379", \
            "0.0803146, 0.0945142, 0.107539, 0.130791, 0.151161, 0.169354, 0.200978, 0.228083, 0.273612, 0.311764, 0.35738, 0.397324, 0.45553, 0.507399, 0.58552, 0.656737, 0.766259, 0.868743, 1.03054, 1.1857", \
            "0.084432, 0.0998239, 0.113962, 0.139248, 0.161457, 0.181337, 0.215991, 0.245783, 0.295962, 0.338072, 0.388394, 0.432348, 0.496086, 0.552482, 0.636607, 0.712432, 0.827543, 0.93383, 1.09938, 1.25618", \
            "0.0914423, 0.108671, 0.12454, 0.153038, 0.178201, 0.200837, 0.240552, 0.274942, 0.333303, 0.382579, 0.441623, 0.493171, 0.567605, 0.63294, 0.729199, 0.814584, 0.941693, 1.05656, 1.23142, 1.39333", \
            "0.0970069, 0.1156, 0.132772, 0.163737, 0.191226, 0.216081, 0.259981, 0.298289, 0.363844, 0.419617, 0.486768, 0.545526, 0.630322, 0.704491, 0.812988, 0.908239, 1.04809, 1.17242, 1.3582, 1.52694", \
            "0.101016, 0.120703, 0.138934, 0.17194, 0.201395, 0.228158, 0.275743, 0.317577, 0.389765, 0.451659, 0.52658, 0.592346, 0.68735, 0.770332, 0.891205, 0.996578, 1.14973, 1.28418, 1.48205, 1.65881", \
            "0.10325, 0.123894, 0.143059, 0.177888, 0.209126, 0.237644, 0.288661, 0.33383, 0.412382, 0.480227, 0.562783, 0.635494, 0.740698, 0.832558, 0.966003, 1.08176, 1.24871, 1.39382, 1.60472, 1.79045", \
            "0.103482, 0.125037, 0.145095, 0.181676, 0.214638, 0.244861, 0.299235, 0.347687, 0.432545, 0.506322, 0.596525, 0.676224, 0.791735, 0.892609, 1.03888, 1.1653, 1.34654, 1.5028, 1.72753, 1.92303" \
          );
        }
        rise_transition (zibel_17x16) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0108433, 0.0164533, 0.0220271, 0.0275859, 0.0331406, 0.0442575, 0.055397, 0.0777502, 0.100184, 0.131516, 0.162904, 0.214858, 0.266805, 0.440397, 0.728203, 1.20456", \
            "0.0127849, 0.017948, 0.0231097, 0.0282915, 0.0335024, 0.0440214, 0.054665, 0.0762646, 0.0981807, 0.129067, 0.160234, 0.212152, 0.264338, 0.439792, 0.732216, 1.21751", \
            "0.014989, 0.0198715, 0.0247554, 0.0296698, 0.0346273, 0.0446845, 0.0549245, 0.0758678, 0.0972879, 0.12768, 0.158519, 0.210149, 0.262263, 0.438332, 0.733046, 1.22325", \
            "0.0194668, 0.0240929, 0.0286737, 0.0332656, 0.037896, 0.0473146, 0.0569585, 0.076861, 0.0974293, 0.126892, 0.157034, 0.20788, 0.259535, 0.435415, 0.731895, 1.22695", \
            "0.0277085, 0.0324758, 0.0370058, 0.04143, 0.0458199, 0.0546405, 0.0636206, 0.08219, 0.101527, 0.129498, 0.158392, 0.207611, 0.258055, 0.431747, 0.727701, 1.22501", \
            "0.0348166, 0.0401509, 0.0450042, 0.0495911, 0.0540346, 0.0627563, 0.0714787, 0.0893279, 0.107863, 0.134741, 0.16263, 0.210405, 0.25965, 0.430567, 0.724199, 1.22022", \
            "0.0410669, 0.0471796, 0.0525487, 0.0574735, 0.0621301, 0.0710316, 0.0797306, 0.0972286, 0.115235, 0.141293, 0.168364, 0.214881, 0.263012, 0.431072, 0.721744, 1.21505", \
            "0.0517704, 0.0597391, 0.0664305, 0.0723079, 0.0776513, 0.0873857, 0.096452, 0.113929, 0.131409, 0.156384, 0.182226, 0.226683, 0.272857, 0.435402, 0.719496, 1.20552", \
            "0.0608164, 0.0707787, 0.0789549, 0.0859574, 0.0921625, 0.103071, 0.112823, 0.130839, 0.148255, 0.172663, 0.19768, 0.240561, 0.285108, 0.442616, 0.720005, 1.19775", \
            "0.0760815, 0.0899701, 0.101179, 0.110569, 0.11868, 0.132368, 0.143957, 0.163958, 0.18207, 0.206331, 0.230511, 0.271302, 0.313388, 0.462313, 0.726929, 1.18745", \
            "0.0892872, 0.106726, 0.120779, 0.132487, 0.142512, 0.159141, 0.172832, 0.195465, 0.214938, 0.239917, 0.264029, 0.303793, 0.344266, 0.486456, 0.739646, 1.1834", \
            "0.113154, 0.136198, 0.154983, 0.170729, 0.184232, 0.206514, 0.224555, 0.253276, 0.276579, 0.304618, 0.330149, 0.370166, 0.409387, 0.542865, 0.777593, 1.19105", \
            "0.135987, 0.162623, 0.184769, 0.203616, 0.219962, 0.247225, 0.269442, 0.304655, 0.332645, 0.365191, 0.393635, 0.436243, 0.476303, 0.606467, 0.828314, 1.21648", \
            "0.158786, 0.187137, 0.211326, 0.232337, 0.250862, 0.28232, 0.308383, 0.350146, 0.383346, 0.421425, 0.453913, 0.500964, 0.543579, 0.675071, 0.889179, 1.25711", \
            "0.181818, 0.210165, 0.235177, 0.257473, 0.277538, 0.312402, 0.341937, 0.390171, 0.428942, 0.473356, 0.510818, 0.563876, 0.610526, 0.747463, 0.958572, 1.31116", \
            "0.205086, 0.231862, 0.256572, 0.279335, 0.30034, 0.337853, 0.370482, 0.425044, 0.469658, 0.521077, 0.564311, 0.624746, 0.676747, 0.822856, 1.03536, 1.37728", \
            "0.228496, 0.252259, 0.27563, 0.2981, 0.319485, 0.35893, 0.394285, 0.455007, 0.505682, 0.564683, 0.614397, 0.68344, 0.741987, 0.90069, 1.1187, 1.45438" \
          );
        }
        cell_fall (zibel_17x19) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0176711, 0.0214389, 0.0249759, 0.0283568, 0.0316282, 0.0379561, 0.0441086, 0.056159, 0.0680744, 0.0846349, 0.101242, 0.128885, 0.156762, 0.203904, 0.251523, 0.331693, 0.412616, 0.54867, 0.685776", \
            "0.0248056, 0.02918, 0.0331588, 0.0368676, 0.0403855, 0.0470403, 0.0533769, 0.0655639, 0.0774608, 0.0938899, 0.110324, 0.137681, 0.165319, 0.212197, 0.259717, 0.34003, 0.4214, 0.558699, 0.697509", \
            "0.0304468, 0.0355936, 0.0401699, 0.044352, 0.0482514, 0.0554754, 0.0622053, 0.0748658, 0.0869953, 0.103536, 0.119945, 0.147112, 0.174468, 0.220798, 0.267749, 0.347139, 0.427652, 0.563677, 0.701384", \
            "0.0351201, 0.0410911, 0.0463205, 0.0510329, 0.0553709, 0.0632756, 0.0705047, 0.0838306, 0.0963597, 0.113208, 0.129755, 0.156941, 0.18417, 0.230121, 0.276588, 0.355075, 0.43464, 0.569078, 0.705231", \
            "0.0391141, 0.0459196, 0.0518195, 0.0570838, 0.0618848, 0.0705231, 0.0783064, 0.0924069, 0.105438, 0.122725, 0.139526, 0.166896, 0.194135, 0.239891, 0.286013, 0.363758, 0.442476, 0.5754, 0.709992", \
            "0.0456596, 0.0540902, 0.0613122, 0.0676786, 0.0734156, 0.0835646, 0.0925186, 0.108318, 0.122516, 0.140906, 0.15843, 0.186498, 0.214055, 0.25985, 0.305648, 0.38241, 0.459832, 0.590236, 0.722071", \
            "0.0509624, 0.0609405, 0.0694353, 0.0768743, 0.083532, 0.0951898, 0.105337, 0.122922, 0.138399, 0.158061, 0.176484, 0.205531, 0.23367, 0.279909, 0.325745, 0.402049, 0.478624, 0.607135, 0.736733", \
            "0.0593441, 0.0721612, 0.0830156, 0.0924634, 0.100863, 0.115417, 0.1279, 0.14907, 0.167208, 0.189632, 0.210106, 0.241563, 0.271321, 0.319189, 0.365798, 0.442251, 0.518098, 0.644258, 0.770649", \
            "0.0659213, 0.0812433, 0.0942005, 0.105456, 0.115439, 0.13266, 0.147331, 0.171943, 0.192712, 0.21796, 0.240611, 0.274758, 0.306456, 0.356516, 0.404464, 0.481979, 0.557962, 0.68311, 0.807531", \
            "0.0762931, 0.0958155, 0.112337, 0.126691, 0.139413, 0.161321, 0.179909, 0.210831, 0.236572, 0.267321, 0.294356, 0.334138, 0.370111, 0.425363, 0.47687, 0.558025, 0.635786, 0.761338, 0.884132", \
            "0.0847375, 0.107625, 0.127039, 0.143937, 0.158936, 0.184802, 0.206766, 0.243269, 0.273539, 0.309447, 0.340718, 0.386127, 0.426536, 0.487443, 0.543096, 0.628984, 0.709671, 0.83756, 0.960631", \
            "0.0989978, 0.126922, 0.150736, 0.171568, 0.190145, 0.222361, 0.249881, 0.295856, 0.334077, 0.379333, 0.418506, 0.47475, 0.523992, 0.596603, 0.661257, 0.758137, 0.846406, 0.98203, 1.10879", \
            "0.111359, 0.142874, 0.169901, 0.193671, 0.214974, 0.252164, 0.284171, 0.338078, 0.38321, 0.436854, 0.483324, 0.54986, 0.607737, 0.692149, 0.7662, 0.875074, 0.972149, 1.11777, 1.2506", \
            "0.122251, 0.156491, 0.186014, 0.212118, 0.23563, 0.276951, 0.312788, 0.373668, 0.425053, 0.486467, 0.539835, 0.616286, 0.682636, 0.778848, 0.862491, 0.983909, 1.09049, 1.24744, 1.38775", \
            "0.131616, 0.168064, 0.199656, 0.227732, 0.253145, 0.298091, 0.337365, 0.404645, 0.461889, 0.530708, 0.59074, 0.676895, 0.751639, 0.859685, 0.953074, 1.08744, 1.20402, 1.37321, 1.522", \
            "0.139276, 0.177644, 0.211067, 0.240916, 0.268057, 0.316352, 0.358848, 0.432218, 0.495117, 0.57116, 0.637748, 0.733532, 0.816668, 0.936642, 1.03994, 1.18759, 1.31458, 1.49675, 1.65476", \
            "0.145033, 0.185194, 0.220342, 0.251876, 0.280671, 0.332198, 0.377826, 0.45717, 0.525655, 0.608875, 0.682011, 0.787452, 0.879046, 1.0111, 1.12449, 1.28578, 1.42352, 1.61928, 1.78714" \
          );
        }
        fall_transition (zibel_16x17) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.18, 0.3");
          values ( \
            "0.00802246, 0.0122194, 0.0163706, 0.0204991, 0.0246171, 0.0328463, 0.0410844, 0.0576111, 0.0742026, 0.0973914, 0.120639, 0.159154, 0.197697, 0.262215, 0.326656, 0.540748, 0.895443", \
            "0.00976497, 0.013607, 0.0174261, 0.0212477, 0.0250837, 0.0328181, 0.040642, 0.0565325, 0.0726816, 0.0954827, 0.118533, 0.157001, 0.195735, 0.260906, 0.326265, 0.544355, 0.906935", \
            "0.0117655, 0.0153907, 0.0189893, 0.0225949, 0.0262237, 0.0335753, 0.0410602, 0.0563909, 0.0721092, 0.094472, 0.117223, 0.15541, 0.194048, 0.259325, 0.325004, 0.544944, 0.911659", \
            "0.0158715, 0.0193189, 0.0226889, 0.0260416, 0.0294077, 0.0362352, 0.043221, 0.0576632, 0.0726392, 0.0941744, 0.116288, 0.15373, 0.191897, 0.256795, 0.322437, 0.543533, 0.913971", \
            "0.0235357, 0.0271794, 0.0305628, 0.0338155, 0.0370096, 0.0433716, 0.0498163, 0.0631353, 0.0770467, 0.0972633, 0.118249, 0.154176, 0.191173, 0.25466, 0.319368, 0.539261, 0.910557", \
            "0.0302394, 0.0344388, 0.0381532, 0.0415879, 0.0448622, 0.05119, 0.0574475, 0.0701854, 0.0834196, 0.102688, 0.122781, 0.157398, 0.193275, 0.255233, 0.318734, 0.536001, 0.905185", \
            "0.0362004, 0.0411337, 0.0453426, 0.0491091, 0.0526007, 0.0591357, 0.0654113, 0.077896, 0.090701, 0.109275, 0.128658, 0.162157, 0.197021, 0.257505, 0.319765, 0.533977, 0.899959", \
            "0.0465438, 0.0531959, 0.0586396, 0.0633058, 0.0674557, 0.0748153, 0.0814897, 0.0940739, 0.106501, 0.124206, 0.142561, 0.174285, 0.207421, 0.265238, 0.325115, 0.532931, 0.891255", \
            "0.0554078, 0.0638899, 0.0707034, 0.0764144, 0.0813713, 0.0898488, 0.0971997, 0.110378, 0.122846, 0.140158, 0.157865, 0.188292, 0.220046, 0.275577, 0.333296, 0.534885, 0.885062", \
            "0.0705711, 0.0826455, 0.0922406, 0.10015, 0.10687, 0.117947, 0.127049, 0.142211, 0.155493, 0.172913, 0.190084, 0.218931, 0.24871, 0.30064, 0.354713, 0.544941, 0.87901", \
            "0.0838252, 0.0991517, 0.111351, 0.121386, 0.129867, 0.143666, 0.154738, 0.172432, 0.187108, 0.205408, 0.222736, 0.250989, 0.279604, 0.329, 0.380234, 0.56072, 0.879747", \
            "0.107885, 0.128391, 0.144938, 0.158675, 0.170343, 0.189333, 0.204427, 0.227839, 0.246228, 0.267675, 0.28668, 0.3158, 0.343881, 0.390709, 0.438277, 0.603812, 0.896736", \
            "0.130876, 0.154786, 0.174458, 0.191047, 0.205315, 0.228847, 0.247751, 0.277131, 0.299904, 0.325688, 0.347628, 0.379625, 0.409003, 0.45592, 0.502041, 0.657954, 0.929998", \
            "0.153768, 0.179434, 0.20106, 0.219658, 0.235919, 0.263247, 0.285615, 0.320913, 0.348442, 0.379364, 0.405159, 0.441574, 0.473705, 0.522885, 0.569428, 0.720388, 0.976419", \
            "0.176859, 0.202773, 0.22527, 0.245088, 0.262758, 0.29314, 0.318594, 0.359641, 0.392156, 0.428822, 0.459205, 0.50131, 0.537422, 0.590735, 0.639335, 0.78952, 1.03404", \
            "0.223722, 0.246116, 0.267444, 0.287549, 0.306435, 0.340833, 0.371329, 0.423205, 0.466114, 0.515652, 0.556989, 0.613636, 0.660827, 0.727219, 0.784194, 0.943933, 1.17772" \
          );
        }
      }
    }
  }
}

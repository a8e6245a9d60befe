/* Written by Zibel from its own ngspice runs and effort fits.
   Corner typ: mos_tt, 1.20 V, 25 C.
   Zibel revision b817671, written 2026-12-18T02:33:52Z by the command: bin/zibel run -out /tmp/me/doc2/out
   Header attributes are the kit's sg13g2_stdcell_typ_1p20V_25C header's (Zibel specification, 2.1);
   default_max_transition, max_transition, max_capacitance and leakage are Zibel's. */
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
  default_max_transition : 2.5074;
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
  lu_table_template (zibel_18x18) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
  }
  lu_table_template (zibel_19x17) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
  }
  lu_table_template (zibel_18x17) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 47.3768;
    leakage_power () {
      when : "!A";
      value : 40.6588;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00275561;
      rise_capacitance : 0.00275561;
      fall_capacitance : 0.00271128;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zibel_19x20) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0194046, 0.021566, 0.0236637, 0.0277502, 0.0317678, 0.0357589, 0.0436845, 0.0515526, 0.067168, 0.0826729, 0.104171, 0.125645, 0.16123, 0.196955, 0.256762, 0.316222, 0.414573, 0.512677, 0.677437, 0.844258", \
            "0.0234045, 0.0256017, 0.0277176, 0.0318022, 0.0357835, 0.0397208, 0.04756, 0.0554188, 0.0711665, 0.0868007, 0.10836, 0.129825, 0.165415, 0.201229, 0.261259, 0.320878, 0.419288, 0.517353, 0.682308, 0.849797", \
            "0.0267006, 0.0291207, 0.0314204, 0.0357697, 0.0399005, 0.0439024, 0.0517537, 0.0595848, 0.0752964, 0.0909162, 0.112477, 0.133952, 0.169552, 0.205363, 0.26535, 0.324877, 0.423058, 0.520882, 0.685582, 0.853051", \
            "0.031871, 0.0350392, 0.0379758, 0.0432905, 0.0480278, 0.0523578, 0.0604095, 0.0681724, 0.083577, 0.0989807, 0.120525, 0.142138, 0.177953, 0.213833, 0.273715, 0.333075, 0.431048, 0.528771, 0.693395, 0.86084", \
            "0.0359258, 0.0398647, 0.0434682, 0.0498377, 0.055312, 0.0601307, 0.0687051, 0.0766565, 0.09205, 0.107344, 0.128839, 0.150486, 0.186377, 0.222288, 0.282164, 0.341525, 0.439579, 0.537424, 0.702143, 0.869496", \
            "0.039308, 0.043908, 0.0480921, 0.0554224, 0.0616426, 0.0670411, 0.0764193, 0.0848495, 0.100662, 0.116045, 0.137462, 0.158974, 0.194696, 0.230559, 0.290521, 0.350034, 0.448334, 0.54634, 0.711074, 0.878166", \
            "0.0447784, 0.0504063, 0.0555102, 0.0644482, 0.0720615, 0.0786926, 0.0900719, 0.0999465, 0.117437, 0.133491, 0.154908, 0.176019, 0.211119, 0.246756, 0.30694, 0.366877, 0.465787, 0.564109, 0.728732, 0.895095", \
            "0.0492265, 0.0556816, 0.0615352, 0.071824, 0.0806704, 0.0884522, 0.101829, 0.113281, 0.132895, 0.150099, 0.172091, 0.193219, 0.228047, 0.263467, 0.323553, 0.383571, 0.482786, 0.581398, 0.746077, 0.911912", \
            "0.0563888, 0.0642095, 0.0713054, 0.0838388, 0.0947331, 0.104429, 0.121227, 0.135582, 0.159687, 0.180001, 0.204697, 0.227312, 0.263062, 0.298296, 0.357256, 0.416328, 0.515164, 0.614344, 0.779872, 0.945575", \
            "0.0619972, 0.0709578, 0.0790926, 0.0934923, 0.106061, 0.117301, 0.136892, 0.153745, 0.182125, 0.205873, 0.234246, 0.259435, 0.297494, 0.333258, 0.391375, 0.449401, 0.547615, 0.647244, 0.813627, 0.979355", \
            "0.0702684, 0.0811093, 0.0909671, 0.108469, 0.123814, 0.137598, 0.161813, 0.182866, 0.218717, 0.248894, 0.284818, 0.315963, 0.360718, 0.400093, 0.46057, 0.519299, 0.618024, 0.718019, 0.883864, 1.0475", \
            "0.0762641, 0.088624, 0.0998845, 0.119933, 0.137572, 0.153466, 0.181514, 0.206034, 0.248081, 0.283769, 0.32653, 0.363545, 0.41603, 0.461129, 0.528042, 0.590599, 0.692136, 0.792342, 0.955845, 1.11557", \
            "0.0810862, 0.0947293, 0.107181, 0.129406, 0.149014, 0.166723, 0.198062, 0.225543, 0.272862, 0.313271, 0.36198, 0.404275, 0.464173, 0.515335, 0.589893, 0.657512, 0.763356, 0.864677, 1.02689, 1.18365", \
            "0.0852184, 0.099981, 0.113477, 0.137613, 0.158954, 0.17826, 0.212493, 0.242568, 0.294487, 0.339003, 0.392882, 0.439822, 0.506441, 0.563356, 0.645575, 0.718628, 0.829754, 0.933337, 1.09619, 1.25178", \
            "0.0921023, 0.108777, 0.124059, 0.151475, 0.175789, 0.197831, 0.237008, 0.271507, 0.331231, 0.382641, 0.445098, 0.499761, 0.577802, 0.644851, 0.741292, 0.82527, 0.948799, 1.05988, 1.22948, 1.3879", \
            "0.0974467, 0.115731, 0.132519, 0.162701, 0.189525, 0.213877, 0.25724, 0.295499, 0.361868, 0.419119, 0.488774, 0.549928, 0.637739, 0.713703, 0.82322, 0.917972, 1.05526, 1.17632, 1.35734, 1.52308", \
            "0.101203, 0.120904, 0.139016, 0.171631, 0.200664, 0.227057, 0.274143, 0.315777, 0.388177, 0.450768, 0.527031, 0.594181, 0.69112, 0.775521, 0.897671, 1.00318, 1.1549, 1.28711, 1.48183, 1.65716", \
            "0.103181, 0.12421, 0.143555, 0.178427, 0.209511, 0.237802, 0.288366, 0.33318, 0.411319, 0.479042, 0.561705, 0.634699, 0.740581, 0.833285, 0.967961, 1.08428, 1.25086, 1.39487, 1.60454, 1.79074", \
            "0.103172, 0.125519, 0.146082, 0.183166, 0.216251, 0.246392, 0.300353, 0.348284, 0.432085, 0.504909, 0.593974, 0.672839, 0.787712, 0.888757, 1.03603, 1.16329, 1.34503, 1.50125, 1.72666, 1.92454" \
          );
        }
        rise_transition (zibel_19x17) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( \
            "0.010948, 0.0164549, 0.0219613, 0.0330769, 0.0442754, 0.0554801, 0.0778608, 0.100234, 0.131404, 0.162578, 0.214129, 0.265663, 0.351951, 0.438272, 0.582209, 0.726165, 1.2056", \
            "0.0133185, 0.0175689, 0.0221922, 0.032617, 0.0438607, 0.0552439, 0.0778629, 0.100337, 0.131507, 0.162634, 0.214165, 0.265808, 0.352358, 0.438808, 0.582576, 0.726194, 1.20641", \
            "0.0157421, 0.0194422, 0.0236003, 0.0333549, 0.044197, 0.0553614, 0.0778347, 0.10029, 0.131453, 0.162567, 0.214087, 0.265742, 0.352299, 0.438666, 0.582117, 0.725377, 1.20579", \
            "0.0203147, 0.0241129, 0.0280644, 0.0365804, 0.045939, 0.0560523, 0.0776587, 0.0999425, 0.131186, 0.162455, 0.214185, 0.265927, 0.352415, 0.438573, 0.581558, 0.724425, 1.2054", \
            "0.0244384, 0.0288452, 0.0329958, 0.0408393, 0.0489904, 0.0580739, 0.0784569, 0.100152, 0.131099, 0.162336, 0.214173, 0.26602, 0.352577, 0.438704, 0.581508, 0.724184, 1.20552", \
            "0.0281611, 0.0332375, 0.0377344, 0.0455035, 0.053055, 0.0614031, 0.0804222, 0.101127, 0.131313, 0.162226, 0.21394, 0.265868, 0.35265, 0.438936, 0.581767, 0.724306, 1.20559", \
            "0.034661, 0.0409731, 0.0463024, 0.0549868, 0.0626101, 0.0702679, 0.0868044, 0.105132, 0.133096, 0.162764, 0.213582, 0.2654, 0.352622, 0.43938, 0.582496, 0.724844, 1.20548", \
            "0.0403868, 0.0478477, 0.0540386, 0.0640536, 0.0723944, 0.08002, 0.09512, 0.111611, 0.137384, 0.165425, 0.214545, 0.265567, 0.352469, 0.439299, 0.582547, 0.724872, 1.20542", \
            "0.0504392, 0.060041, 0.0678618, 0.0804769, 0.0906492, 0.0992683, 0.114453, 0.129507, 0.151988, 0.17647, 0.220691, 0.268452, 0.352451, 0.438005, 0.580738, 0.723391, 1.20598", \
            "0.0593435, 0.0707842, 0.0800017, 0.0948242, 0.10679, 0.116921, 0.134141, 0.149611, 0.170444, 0.192148, 0.231692, 0.27566, 0.355337, 0.438356, 0.579379, 0.721996, 1.20652", \
            "0.0676193, 0.0805331, 0.0908871, 0.107579, 0.121186, 0.132841, 0.152502, 0.169169, 0.189807, 0.210144, 0.246623, 0.287439, 0.362619, 0.44243, 0.580589, 0.722246, 1.20636", \
            "0.0754915, 0.0895376, 0.100793, 0.119073, 0.134164, 0.147221, 0.169261, 0.187488, 0.209063, 0.22934, 0.264429, 0.302937, 0.37385, 0.450107, 0.584541, 0.724385, 1.20567", \
            "0.0903249, 0.106009, 0.118649, 0.139602, 0.157296, 0.172763, 0.198995, 0.220691, 0.246101, 0.268784, 0.304621, 0.340634, 0.404318, 0.473452, 0.599293, 0.733914, 1.20428", \
            "0.116342, 0.135478, 0.151134, 0.177379, 0.199612, 0.218968, 0.251801, 0.279531, 0.312952, 0.34199, 0.383147, 0.418669, 0.47486, 0.534557, 0.646367, 0.769781, 1.20967", \
            "0.139147, 0.162442, 0.18175, 0.213587, 0.239842, 0.262383, 0.300349, 0.332477, 0.371463, 0.405132, 0.45149, 0.489555, 0.546074, 0.603295, 0.70782, 0.822132, 1.22973", \
            "0.160707, 0.187657, 0.21036, 0.247295, 0.277049, 0.30237, 0.344868, 0.380688, 0.423958, 0.461262, 0.512719, 0.555106, 0.616718, 0.675959, 0.778245, 0.886022, 1.26437", \
            "0.18214, 0.211307, 0.236463, 0.277384, 0.310074, 0.337917, 0.38486, 0.424432, 0.472049, 0.513151, 0.570442, 0.618432, 0.687771, 0.751514, 0.854823, 0.958412, 1.31247", \
            "0.203774, 0.233471, 0.259949, 0.303577, 0.33864, 0.3688, 0.420257, 0.463898, 0.516397, 0.56187, 0.626001, 0.680644, 0.759449, 0.829327, 0.936105, 1.03763, 1.37277", \
            "0.225637, 0.254172, 0.280822, 0.325872, 0.362763, 0.395054, 0.451139, 0.499238, 0.557305, 0.607852, 0.679892, 0.742103, 0.831701, 0.908953, 1.02122, 1.12263, 1.44409" \
          );
        }
        cell_fall (zibel_18x18) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0180532, 0.0215077, 0.024795, 0.0311932, 0.0375002, 0.0437562, 0.0561738, 0.0685057, 0.0856071, 0.102692, 0.131012, 0.159449, 0.20706, 0.254386, 0.332645, 0.410702, 0.541836, 0.674677", \
            "0.0219889, 0.0257043, 0.0291221, 0.0354803, 0.0416309, 0.0478263, 0.0603769, 0.0728706, 0.0900527, 0.107125, 0.135422, 0.163918, 0.211712, 0.259181, 0.337515, 0.415564, 0.546882, 0.680279", \
            "0.0253067, 0.029481, 0.0332079, 0.0398485, 0.0460537, 0.0522403, 0.0647535, 0.0772206, 0.0943969, 0.11148, 0.139791, 0.168285, 0.216035, 0.263419, 0.341558, 0.419406, 0.550501, 0.683846", \
            "0.0306669, 0.0360769, 0.0407131, 0.0484517, 0.0551242, 0.0613969, 0.0736033, 0.0857583, 0.10285, 0.120066, 0.14862, 0.177201, 0.224855, 0.272079, 0.350033, 0.427807, 0.558837, 0.692112", \
            "0.0350053, 0.0416519, 0.0472382, 0.0562714, 0.0636701, 0.0702741, 0.0825393, 0.0945652, 0.111586, 0.128835, 0.157472, 0.186087, 0.233727, 0.280946, 0.358977, 0.436875, 0.567993, 0.701154", \
            "0.0387147, 0.0464535, 0.0529042, 0.0632146, 0.0714711, 0.0786335, 0.0914632, 0.103675, 0.120673, 0.137792, 0.166238, 0.19478, 0.242484, 0.289843, 0.368113, 0.446172, 0.577312, 0.710217", \
            "0.0448882, 0.0544198, 0.0623354, 0.0749897, 0.0850729, 0.0936925, 0.108551, 0.121786, 0.139019, 0.155783, 0.183558, 0.211814, 0.259684, 0.307439, 0.386303, 0.464678, 0.595739, 0.727967", \
            "0.0500543, 0.0610877, 0.0702574, 0.0850103, 0.0968435, 0.106962, 0.124135, 0.138787, 0.156837, 0.173734, 0.201315, 0.229378, 0.277151, 0.324972, 0.404108, 0.48275, 0.613862, 0.745601", \
            "0.0586356, 0.072195, 0.083499, 0.101874, 0.116771, 0.129542, 0.151023, 0.168861, 0.189951, 0.208735, 0.237775, 0.265964, 0.312798, 0.359683, 0.438334, 0.517418, 0.649248, 0.780838", \
            "0.0656409, 0.0813277, 0.0944426, 0.115897, 0.133393, 0.148407, 0.173658, 0.194679, 0.219554, 0.241266, 0.27322, 0.302356, 0.348686, 0.394638, 0.472647, 0.552077, 0.684617, 0.81619", \
            "0.0767067, 0.0959372, 0.112094, 0.138731, 0.160625, 0.179483, 0.211358, 0.238187, 0.270288, 0.298017, 0.33709, 0.370382, 0.419913, 0.467174, 0.546188, 0.626089, 0.758104, 0.887699", \
            "0.0854868, 0.107615, 0.126284, 0.15722, 0.182802, 0.204948, 0.242592, 0.274447, 0.312681, 0.345711, 0.392073, 0.431224, 0.488012, 0.539954, 0.622702, 0.703225, 0.83326, 0.959309", \
            "0.0998855, 0.126667, 0.149408, 0.187348, 0.218966, 0.246534, 0.29373, 0.333835, 0.381983, 0.423735, 0.482947, 0.533616, 0.60641, 0.669883, 0.763624, 0.848453, 0.979084, 1.10225", \
            "0.11208, 0.142612, 0.168658, 0.212304, 0.248832, 0.280789, 0.335681, 0.382428, 0.438583, 0.487419, 0.557152, 0.617342, 0.703844, 0.778136, 0.884627, 0.977663, 1.11653, 1.24414", \
            "0.122686, 0.156387, 0.185239, 0.233748, 0.274472, 0.310176, 0.371647, 0.424122, 0.487268, 0.54232, 0.621224, 0.689594, 0.788005, 0.8723, 0.992209, 1.09566, 1.24736, 1.38392", \
            "0.131728, 0.168207, 0.199521, 0.252321, 0.296777, 0.335839, 0.403258, 0.460983, 0.530628, 0.59151, 0.679023, 0.755046, 0.864687, 0.958706, 1.09237, 1.20721, 1.37374, 1.52129", \
            "0.139063, 0.178103, 0.21168, 0.268434, 0.316353, 0.358552, 0.431585, 0.494325, 0.57025, 0.636805, 0.732732, 0.816243, 0.936924, 1.04063, 1.18828, 1.31495, 1.49726, 1.65681", \
            "0.144514, 0.186041, 0.221798, 0.282354, 0.333611, 0.378849, 0.457359, 0.52503, 0.607174, 0.679381, 0.783716, 0.874725, 1.00649, 1.11996, 1.28178, 1.42052, 1.61911, 1.79119" \
          );
        }
        fall_transition (zibel_18x17) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( \
            "0.0082098, 0.0122171, 0.0162412, 0.0244476, 0.0327732, 0.041108, 0.0577352, 0.0743464, 0.0974882, 0.120637, 0.158927, 0.197216, 0.261325, 0.325436, 0.432285, 0.539132, 0.895303", \
            "0.0103826, 0.0133703, 0.0166486, 0.0241483, 0.0323596, 0.0407724, 0.0576444, 0.0744283, 0.0976256, 0.120736, 0.158989, 0.197363, 0.261713, 0.325953, 0.432677, 0.539243, 0.896188", \
            "0.0125742, 0.0151692, 0.0180906, 0.0249959, 0.0327876, 0.0409503, 0.0576372, 0.0743843, 0.0975657, 0.120662, 0.158905, 0.197289, 0.261635, 0.325793, 0.432219, 0.538453, 0.895517", \
            "0.0166709, 0.0195461, 0.0224273, 0.0283949, 0.0349022, 0.0420684, 0.0577416, 0.0741315, 0.0972648, 0.12049, 0.158962, 0.197452, 0.261742, 0.325703, 0.431707, 0.53759, 0.895074", \
            "0.0204045, 0.0239368, 0.0270981, 0.0326578, 0.038214, 0.0444842, 0.0589221, 0.0746114, 0.0973251, 0.120448, 0.158964, 0.197528, 0.26187, 0.325811, 0.431682, 0.537424, 0.895196", \
            "0.0238399, 0.027997, 0.0315107, 0.0371531, 0.0423277, 0.0480329, 0.0612739, 0.0760058, 0.0978927, 0.120583, 0.158817, 0.197365, 0.261874, 0.325974, 0.431924, 0.537587, 0.895298", \
            "0.0299855, 0.0351574, 0.0393928, 0.0460226, 0.0515509, 0.0569043, 0.0682588, 0.0809444, 0.100647, 0.121896, 0.158848, 0.197016, 0.26176, 0.326284, 0.432574, 0.538147, 0.895274", \
            "0.0355023, 0.0415906, 0.0465416, 0.0544204, 0.0607746, 0.0663184, 0.0767726, 0.0880236, 0.10577, 0.125404, 0.160512, 0.197699, 0.261865, 0.326293, 0.432609, 0.53817, 0.895215", \
            "0.0453237, 0.0532196, 0.0595547, 0.0697037, 0.0777677, 0.0843922, 0.0954742, 0.105954, 0.121252, 0.137954, 0.168685, 0.202602, 0.263313, 0.32586, 0.431038, 0.536709, 0.895555", \
            "0.0541172, 0.0636632, 0.0712286, 0.0832319, 0.0927909, 0.100767, 0.113939, 0.125226, 0.139729, 0.15451, 0.181523, 0.211965, 0.268099, 0.327623, 0.430458, 0.535754, 0.895911", \
            "0.062342, 0.0732531, 0.0818462, 0.0954308, 0.106335, 0.115611, 0.131052, 0.143676, 0.158538, 0.172614, 0.197443, 0.225221, 0.277098, 0.333358, 0.433053, 0.537073, 0.895793", \
            "0.0701939, 0.0821814, 0.0916094, 0.106572, 0.118707, 0.12916, 0.146687, 0.160817, 0.17685, 0.191259, 0.215382, 0.241433, 0.289721, 0.342791, 0.43886, 0.54081, 0.895383", \
            "0.0850284, 0.0986223, 0.109376, 0.126757, 0.14113, 0.153597, 0.174605, 0.191751, 0.211418, 0.228407, 0.254094, 0.278864, 0.322014, 0.369467, 0.457925, 0.554366, 0.895236", \
            "0.111117, 0.128084, 0.141736, 0.164092, 0.182585, 0.198426, 0.224912, 0.247108, 0.273786, 0.296688, 0.328167, 0.354098, 0.393352, 0.434377, 0.511513, 0.597372, 0.906398", \
            "0.133999, 0.154965, 0.172082, 0.199741, 0.222034, 0.240821, 0.271889, 0.297902, 0.329366, 0.356334, 0.392742, 0.421668, 0.462793, 0.503021, 0.575226, 0.653771, 0.934864", \
            "0.15561, 0.18013, 0.200476, 0.23299, 0.258644, 0.280093, 0.315416, 0.344758, 0.379899, 0.409925, 0.450766, 0.48372, 0.530085, 0.573011, 0.644788, 0.718989, 0.977873", \
            "0.177082, 0.203885, 0.226616, 0.262963, 0.29145, 0.315321, 0.35483, 0.387565, 0.426415, 0.459583, 0.505337, 0.543229, 0.596796, 0.644375, 0.718528, 0.790637, 1.03266", \
            "0.22077, 0.247674, 0.272126, 0.312613, 0.345141, 0.373193, 0.421086, 0.46136, 0.509043, 0.550015, 0.60811, 0.658278, 0.730042, 0.790542, 0.875168, 0.948393, 1.1708" \
          );
        }
      }
    }
  }
}

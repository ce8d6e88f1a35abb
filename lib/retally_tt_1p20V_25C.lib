library (retally_tt_1p20V_25C) {
  comment : "characterised by scripts/char/session.tcl with ngspice-45 on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.20;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5;
  default_max_capacitance : 0.3;
  default_input_pin_cap : 0.003;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.003;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  operating_conditions (retally_tt_1p20V_25C) {
    process : 1;
    voltage : 1.20;
    temperature : 25;
  }
  default_operating_conditions : retally_tt_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.06333, 0.2156, 0.7342, 2.5");
    index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.06333, 0.2156, 0.7342, 2.5");
    index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
  }
  cell (INV_X1) {
    area : 4.8384;
    cell_footprint : "inv";
    cell_leakage_power : 47.6393;
    leakage_power () {
      value : 30.069;
      when : "!A";
    }
    leakage_power () {
      value : 65.2097;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00257983;
      rise_capacitance : 0.0025797;
      fall_capacitance : 0.00257996;
      max_transition : 2.5;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0202147, 0.0315745, 0.0770527, 0.266684, 1.05318", \
            "0.0352563, 0.0506444, 0.0967075, 0.285291, 1.07292", \
            "0.0590071, 0.09039, 0.161925, 0.352102, 1.13934", \
            "0.0925378, 0.150897, 0.294266, 0.579208, 1.36596", \
            "0.132324, 0.233508, 0.496093, 1.06759, 2.14438" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0131792, 0.0287253, 0.0943956, 0.368369, 1.51073", \
            "0.0235167, 0.0341785, 0.0946121, 0.368936, 1.51073", \
            "0.0495085, 0.0688599, 0.116488, 0.369045, 1.50937", \
            "0.104397, 0.1435, 0.233862, 0.433816, 1.50941", \
            "0.235333, 0.306293, 0.484442, 0.843933, 1.67905" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0179417, 0.0263791, 0.0599347, 0.200225, 0.784448", \
            "0.0325428, 0.0457024, 0.0805737, 0.218971, 0.801733", \
            "0.0568414, 0.0844999, 0.146059, 0.290514, 0.865259", \
            "0.0939403, 0.147631, 0.275229, 0.52063, 1.11008", \
            "0.145436, 0.241964, 0.485621, 0.993652, 1.9179" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.00950294, 0.020107, 0.0660051, 0.257343, 1.05227", \
            "0.0193849, 0.0267978, 0.0664042, 0.257356, 1.05162", \
            "0.0438885, 0.0589972, 0.0925957, 0.2568, 1.0534", \
            "0.0985206, 0.131097, 0.201947, 0.339375, 1.05365", \
            "0.230612, 0.294573, 0.444669, 0.725566, 1.28086" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.00313545, 0.00323409, 0.00340184, 0.0034411, 0.00333667", \
            "0.0030967, 0.00313349, 0.00323636, 0.00338184, 0.00338117", \
            "0.00338043, 0.00329937, 0.00323923, 0.00317555, 0.00337514", \
            "0.00489196, 0.0045488, 0.0040174, 0.00352809, 0.00324912", \
            "0.0109254, 0.0101007, 0.00840272, 0.00623376, 0.00420303" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000436583, -0.000310278, -0.000200533, -0.000179122, -0.000136539", \
            "-0.000521509, -0.000448023, -0.000292213, -0.000201983, -0.000160087", \
            "-0.000264136, -0.000334406, -0.000344246, -0.000240643, -0.000160978", \
            "0.00123262, 0.000878689, 0.000349885, -3.08787e-05, -0.00012385", \
            "0.00726441, 0.00642038, 0.00465482, 0.00245961, 0.000856906" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 3.2256;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (XOR2_X1) {
    area : 11.2896;
    cell_footprint : "xor2";
    cell_leakage_power : 159.229;
    leakage_power () {
      value : 118.724;
      when : "!A&!B";
    }
    leakage_power () {
      value : 123.541;
      when : "!A&B";
    }
    leakage_power () {
      value : 177.852;
      when : "A&!B";
    }
    leakage_power () {
      value : 216.797;
      when : "A&B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00535231;
      rise_capacitance : 0.00539141;
      fall_capacitance : 0.00531321;
      max_transition : 2.5;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00528068;
      rise_capacitance : 0.00528044;
      fall_capacitance : 0.00528093;
      max_transition : 2.5;
    }
    pin (Y) {
      direction : "output";
      function : "A ^ B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_5x5) {
          values ( \
            "0.0725811, 0.0953217, 0.188564, 0.57988, 2.21531", \
            "0.0905326, 0.113556, 0.207424, 0.595917, 2.23235", \
            "0.132452, 0.155098, 0.249803, 0.639359, 2.27257", \
            "0.201956, 0.226218, 0.320891, 0.711981, 2.34307", \
            "0.293934, 0.326071, 0.427902, 0.822484, 2.45406" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0390159, 0.0706594, 0.202441, 0.751233, 3.03498", \
            "0.0390494, 0.0706365, 0.202554, 0.751081, 3.03446", \
            "0.0388083, 0.06953, 0.202148, 0.751299, 3.03335", \
            "0.0457061, 0.0738768, 0.201423, 0.749581, 3.03472", \
            "0.0692727, 0.0951628, 0.210829, 0.750832, 3.03243" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0867536, 0.0970794, 0.133261, 0.27475, 0.859858", \
            "0.101936, 0.112474, 0.149185, 0.289364, 0.873372", \
            "0.148282, 0.160008, 0.198827, 0.340701, 0.927382", \
            "0.228932, 0.243535, 0.286236, 0.430783, 1.02288", \
            "0.363314, 0.385109, 0.442897, 0.597372, 1.18967" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0275254, 0.0387314, 0.0825678, 0.270879, 1.06482", \
            "0.0277783, 0.0388134, 0.0823621, 0.270602, 1.06642", \
            "0.0310658, 0.0416997, 0.0844713, 0.271016, 1.06868", \
            "0.0431401, 0.0530366, 0.0912388, 0.274238, 1.06656", \
            "0.0724846, 0.0850788, 0.120944, 0.287852, 1.07406" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          values ( \
            "0.00517467, 0.00517177, 0.00501848, 0.00486909, 0.00475351", \
            "0.00482203, 0.00483747, 0.0047697, 0.00458792, 0.0044679", \
            "0.00474277, 0.00477503, 0.00484886, 0.00435256, 0.00472826", \
            "0.00582563, 0.00585144, 0.00590446, 0.00591, 0.0058525", \
            "0.0110404, 0.0110428, 0.0110741, 0.0111433, 0.0111908" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0100493, 0.00992264, 0.00961466, 0.00941525, 0.00936752", \
            "0.00984064, 0.00976769, 0.009493, 0.00928731, 0.00916679", \
            "0.00972518, 0.00972373, 0.00966831, 0.00963056, 0.00923385", \
            "0.0108053, 0.0108007, 0.0108114, 0.010808, 0.0106199", \
            "0.016149, 0.0160722, 0.0159939, 0.0159829, 0.0156227" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_5x5) {
          values ( \
            "0.0531817, 0.0771199, 0.172758, 0.56675, 2.20372", \
            "0.0684571, 0.0922055, 0.188546, 0.582744, 2.21997", \
            "0.113891, 0.145926, 0.244721, 0.63855, 2.2759", \
            "0.192411, 0.248008, 0.412854, 0.834295, 2.46713", \
            "0.343203, 0.434088, 0.710668, 1.4165, 3.13579" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0477572, 0.0798623, 0.212067, 0.761021, 3.04553", \
            "0.0487756, 0.0797058, 0.212204, 0.761467, 3.04448", \
            "0.078626, 0.104531, 0.216122, 0.761516, 3.04612", \
            "0.145364, 0.191076, 0.319173, 0.775695, 3.04438", \
            "0.284523, 0.362273, 0.585956, 1.12468, 3.07117" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0297729, 0.0405549, 0.0839395, 0.265524, 1.0207", \
            "0.0450959, 0.0570796, 0.101381, 0.281188, 1.0349", \
            "0.0735296, 0.0951351, 0.15467, 0.338446, 1.09252", \
            "0.107197, 0.15267, 0.268358, 0.52267, 1.28228", \
            "0.124062, 0.210027, 0.438261, 0.924856, 1.92409" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0170982, 0.0311366, 0.0894785, 0.331918, 1.34106", \
            "0.0207325, 0.0329682, 0.0894014, 0.331885, 1.33954", \
            "0.0418669, 0.0556475, 0.10353, 0.331551, 1.34104", \
            "0.103285, 0.125263, 0.18842, 0.382641, 1.33934", \
            "0.24672, 0.292093, 0.411714, 0.67999, 1.48535" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.00707531, 0.00715896, 0.00727967, 0.00740361, 0.00744863", \
            "0.00692722, 0.0070041, 0.00714922, 0.00737314, 0.00742697", \
            "0.00710075, 0.00707861, 0.00710446, 0.00716767, 0.00736686", \
            "0.00844958, 0.00825911, 0.00787098, 0.00748245, 0.00747484", \
            "0.0141395, 0.0136579, 0.0123933, 0.010369, 0.00846326" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.00062087, -0.00052815, -0.000438195, -0.000380315, -0.000368059", \
            "-0.000803813, -0.000683484, -0.000512112, -0.000415433, -0.000370511", \
            "-0.000865098, -0.000815673, -0.000660777, -0.000478798, -0.000411142", \
            "4.90333e-05, -0.00012771, -0.00035701, -0.000423997, -0.000393857", \
            "0.00547518, 0.00481262, 0.00330351, 0.00150988, 0.000375704" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_5x5) {
          values ( \
            "0.0839135, 0.105205, 0.195063, 0.58369, 2.21767", \
            "0.101551, 0.123983, 0.215788, 0.600537, 2.23533", \
            "0.145945, 0.168489, 0.262807, 0.650837, 2.28132", \
            "0.223895, 0.247794, 0.342802, 0.732829, 2.35316", \
            "0.339947, 0.369765, 0.469212, 0.863784, 2.49451" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0480064, 0.0799446, 0.212256, 0.761328, 3.04446", \
            "0.0480263, 0.0799504, 0.212263, 0.761302, 3.04428", \
            "0.0446595, 0.0770659, 0.211525, 0.761064, 3.04469", \
            "0.0468909, 0.0763085, 0.205745, 0.757355, 3.04586", \
            "0.0645336, 0.0910426, 0.210437, 0.754004, 3.03926" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0917801, 0.102093, 0.137985, 0.279545, 0.864575", \
            "0.105643, 0.1162, 0.1528, 0.295143, 0.878716", \
            "0.14462, 0.156337, 0.195031, 0.337104, 0.92845", \
            "0.218457, 0.232947, 0.276183, 0.420818, 1.00545", \
            "0.34164, 0.362831, 0.420432, 0.577635, 1.16978" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.02749, 0.0387652, 0.0824278, 0.271172, 1.06452", \
            "0.0277222, 0.0388312, 0.0822899, 0.270249, 1.06905", \
            "0.0302383, 0.0410141, 0.0841243, 0.270642, 1.06874", \
            "0.0406724, 0.0511855, 0.0912365, 0.272252, 1.06796", \
            "0.066775, 0.0797592, 0.118997, 0.288443, 1.0731" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          values ( \
            "0.00688563, 0.00670457, 0.00620038, 0.00581134, 0.00570012", \
            "0.00647643, 0.00640828, 0.00610629, 0.00554241, 0.00532451", \
            "0.00622255, 0.00622637, 0.00618465, 0.0056379, 0.00569288", \
            "0.00714519, 0.00716763, 0.00722717, 0.00717943, 0.00658917", \
            "0.0121299, 0.01214, 0.0121842, 0.0121262, 0.0122756" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0112058, 0.0110526, 0.0106557, 0.0104166, 0.0102005", \
            "0.0109884, 0.0108969, 0.0105493, 0.0102811, 0.0101217", \
            "0.0106068, 0.0106058, 0.0105182, 0.0105007, 0.0101449", \
            "0.0113237, 0.0113249, 0.0113309, 0.0112627, 0.0109966", \
            "0.016198, 0.0161398, 0.0160836, 0.0160683, 0.0156446" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_5x5) {
          values ( \
            "0.0416173, 0.0659014, 0.161898, 0.555843, 2.19289", \
            "0.0571843, 0.0806248, 0.177166, 0.571383, 2.20914", \
            "0.0948948, 0.130952, 0.232826, 0.626972, 2.26455", \
            "0.159424, 0.221027, 0.395249, 0.82201, 2.45561", \
            "0.284981, 0.386104, 0.678027, 1.39842, 3.12338" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0387204, 0.0705713, 0.202433, 0.75111, 3.03482", \
            "0.041869, 0.0706031, 0.202538, 0.751259, 3.03315", \
            "0.0729771, 0.100382, 0.207707, 0.751243, 3.03502", \
            "0.136624, 0.183388, 0.313935, 0.766167, 3.0341", \
            "0.283207, 0.358456, 0.579263, 1.11972, 3.06112" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0250435, 0.0359566, 0.0795747, 0.261011, 1.01604", \
            "0.0402586, 0.053408, 0.0974635, 0.276625, 1.0316", \
            "0.0652955, 0.0910593, 0.156725, 0.33933, 1.08931", \
            "0.09566, 0.14443, 0.272525, 0.545928, 1.29914", \
            "0.104023, 0.192512, 0.431977, 0.963639, 2.0156" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0171268, 0.0311945, 0.0892461, 0.33192, 1.34039", \
            "0.0252278, 0.0351397, 0.0895124, 0.331765, 1.34008", \
            "0.0526793, 0.0676242, 0.1106, 0.331492, 1.34151", \
            "0.116333, 0.145425, 0.219849, 0.400062, 1.34041", \
            "0.268345, 0.325849, 0.471747, 0.781065, 1.52526" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.00602343, 0.0061747, 0.00637749, 0.00651099, 0.00654387", \
            "0.00591441, 0.00600921, 0.00621019, 0.00648837, 0.00654036", \
            "0.00615926, 0.00611512, 0.00612963, 0.00623237, 0.0064743", \
            "0.00761605, 0.00735613, 0.00689999, 0.00649262, 0.00653055", \
            "0.013693, 0.0129616, 0.011417, 0.00932913, 0.00744203" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.00123657, -0.00113026, -0.0010093, -0.000940009, -0.000919293", \
            "-0.00143181, -0.00131939, -0.00113808, -0.00104371, -0.00100611", \
            "-0.00130775, -0.00132551, -0.00125058, -0.00110486, -0.00107269", \
            "0.000120713, -0.000168505, -0.000631078, -0.000926046, -0.000989622", \
            "0.0062856, 0.00556241, 0.00385944, 0.0016221, 3.1291e-05" \
          );
        }
      }
    }
  }
}

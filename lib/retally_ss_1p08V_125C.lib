library (retally_ss_1p08V_125C) {
  comment : "characterised by scripts/char/session.tcl with ngspice-45 on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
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
  operating_conditions (retally_ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : retally_ss_1p08V_125C;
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
    cell_leakage_power : 243.143;
    leakage_power () {
      value : 107.922;
      when : "!A";
    }
    leakage_power () {
      value : 378.364;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00248154;
      rise_capacitance : 0.00248165;
      fall_capacitance : 0.00248144;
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
            "0.0278893, 0.0453965, 0.117007, 0.412647, 1.64355", \
            "0.047096, 0.0655445, 0.136817, 0.432986, 1.66427", \
            "0.0841274, 0.122026, 0.207091, 0.501306, 1.73334", \
            "0.139158, 0.217208, 0.395215, 0.74243, 1.97301", \
            "0.20917, 0.352827, 0.710195, 1.42, 2.78745" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0204981, 0.0449145, 0.146796, 0.56999, 2.33748", \
            "0.0270325, 0.0462831, 0.146325, 0.569639, 2.33452", \
            "0.0600616, 0.081352, 0.155902, 0.570682, 2.336", \
            "0.131717, 0.178183, 0.277307, 0.595721, 2.33539", \
            "0.291436, 0.385425, 0.602856, 0.999661, 2.37861" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0246297, 0.0384923, 0.0946096, 0.330807, 1.3119", \
            "0.0435971, 0.0593755, 0.115925, 0.347495, 1.32912", \
            "0.0802943, 0.114123, 0.188155, 0.421101, 1.39135", \
            "0.139092, 0.210231, 0.369984, 0.66893, 1.63423", \
            "0.225066, 0.360182, 0.68842, 1.32568, 2.48249" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0155625, 0.0334953, 0.109773, 0.427805, 1.7548", \
            "0.0229182, 0.0363848, 0.109758, 0.427472, 1.75467", \
            "0.0536526, 0.0707084, 0.122814, 0.428955, 1.75007", \
            "0.123926, 0.162987, 0.24361, 0.46531, 1.74904", \
            "0.284349, 0.369471, 0.554349, 0.875866, 1.83367" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.00252846, 0.00264053, 0.00272265, 0.00273004, 0.00262784", \
            "0.00245792, 0.00252523, 0.00252694, 0.00271215, 0.00266878", \
            "0.00251677, 0.00251987, 0.00253868, 0.00267313, 0.00265041", \
            "0.00301756, 0.00288094, 0.00272079, 0.00253447, 0.00265679", \
            "0.00529412, 0.00484765, 0.00409574, 0.00333994, 0.00244912" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000220201, -0.000130615, -6.63115e-05, -4.16243e-05, -3.17424e-05", \
            "-0.000327898, -0.00024028, -0.000122538, -7.56194e-05, -5.38423e-05", \
            "-0.000290641, -0.000284312, -0.000209108, -0.000103588, -6.91485e-05", \
            "0.000235499, 9.83874e-05, -6.73227e-05, -0.000107716, -4.24829e-05", \
            "0.00257751, 0.00216323, 0.00140878, 0.000600063, 0.000158919" \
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
    cell_leakage_power : 819.192;
    leakage_power () {
      value : 896.436;
      when : "!A&!B";
    }
    leakage_power () {
      value : 755.931;
      when : "!A&B";
    }
    leakage_power () {
      value : 662.008;
      when : "A&!B";
    }
    leakage_power () {
      value : 962.394;
      when : "A&B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00517995;
      rise_capacitance : 0.00522019;
      fall_capacitance : 0.00513971;
      max_transition : 2.5;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00507456;
      rise_capacitance : 0.00507782;
      fall_capacitance : 0.00507131;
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
            "0.112632, 0.148046, 0.294666, 0.911372, 3.48827", \
            "0.13186, 0.167906, 0.315265, 0.929004, 3.50667", \
            "0.187682, 0.224143, 0.374254, 0.990207, 3.56628", \
            "0.295812, 0.332543, 0.480998, 1.09552, 3.67555", \
            "0.459213, 0.504267, 0.657873, 1.27666, 3.84105" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0612113, 0.110409, 0.314959, 1.16771, 4.71501", \
            "0.06129, 0.110467, 0.315159, 1.16708, 4.71508", \
            "0.0611342, 0.110414, 0.315358, 1.16774, 4.71517", \
            "0.0660474, 0.111522, 0.312232, 1.16738, 4.71436", \
            "0.092304, 0.132595, 0.320165, 1.16387, 4.71582" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.136212, 0.152731, 0.212952, 0.45089, 1.43068", \
            "0.151095, 0.168061, 0.227667, 0.464397, 1.44305", \
            "0.207386, 0.225113, 0.286487, 0.518252, 1.49108", \
            "0.323934, 0.34516, 0.411845, 0.654183, 1.6513", \
            "0.509532, 0.540083, 0.622056, 0.868779, 1.85296" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0438615, 0.0623297, 0.135499, 0.451532, 1.78132", \
            "0.0440822, 0.0623446, 0.135858, 0.450852, 1.7818", \
            "0.0465579, 0.0640504, 0.135487, 0.449205, 1.78134", \
            "0.0594766, 0.0759164, 0.143603, 0.454274, 1.78062", \
            "0.0975795, 0.114962, 0.172979, 0.461032, 1.77958" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          values ( \
            "0.00421197, 0.00422598, 0.00407743, 0.00391352, 0.00370733", \
            "0.00399919, 0.00400106, 0.00390641, 0.00369714, 0.00362628", \
            "0.00377678, 0.00380045, 0.0038355, 0.0036514, 0.00368011", \
            "0.00406028, 0.00408246, 0.00415029, 0.00382741, 0.00412666", \
            "0.00603915, 0.00605248, 0.00609018, 0.0061359, 0.00613675" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.00820633, 0.00808589, 0.00783063, 0.00772669, 0.007643", \
            "0.00804167, 0.00796511, 0.00772708, 0.00762067, 0.00756702", \
            "0.0078253, 0.00782285, 0.00774305, 0.00750343, 0.00746668", \
            "0.00804291, 0.00805737, 0.00807958, 0.00796977, 0.00818414", \
            "0.00998763, 0.00996729, 0.00996681, 0.0100092, 0.00922435" \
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
            "0.0807659, 0.117886, 0.268618, 0.889451, 3.4692", \
            "0.0957156, 0.133416, 0.284423, 0.904693, 3.48389", \
            "0.152193, 0.191948, 0.342825, 0.961967, 3.54409", \
            "0.26178, 0.335774, 0.544524, 1.1669, 3.74234", \
            "0.450569, 0.579112, 0.960013, 1.86204, 4.4364" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0739088, 0.123747, 0.329379, 1.18325, 4.73274", \
            "0.0737286, 0.123699, 0.329366, 1.18198, 4.73031", \
            "0.0959117, 0.134898, 0.329511, 1.18293, 4.72811", \
            "0.185258, 0.240383, 0.39952, 1.18336, 4.73271", \
            "0.364957, 0.46795, 0.748282, 1.41965, 4.72989" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0440161, 0.061538, 0.133838, 0.434334, 1.68402", \
            "0.0622879, 0.080399, 0.152416, 0.450419, 1.69949", \
            "0.105452, 0.132362, 0.212338, 0.510719, 1.76014", \
            "0.171903, 0.229047, 0.373397, 0.714955, 1.95658", \
            "0.239432, 0.356431, 0.658019, 1.27605, 2.65236" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0285856, 0.0516714, 0.146828, 0.545863, 2.20058", \
            "0.0291038, 0.0516637, 0.147241, 0.544768, 2.20569", \
            "0.050424, 0.070335, 0.152508, 0.546003, 2.20646", \
            "0.120274, 0.149318, 0.235666, 0.5659, 2.2069", \
            "0.29924, 0.355926, 0.503843, 0.858614, 2.25116" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.00575629, 0.00579307, 0.00589073, 0.00596711, 0.00591511", \
            "0.0056041, 0.00567134, 0.00575721, 0.00593589, 0.00600448", \
            "0.00556694, 0.0056002, 0.00570377, 0.00587274, 0.00598041", \
            "0.00599593, 0.00593455, 0.00583858, 0.00580826, 0.00601011", \
            "0.00816315, 0.00791131, 0.0073392, 0.00658611, 0.0060003" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000391896, -0.000334594, -0.000283226, -0.000254785, -0.000249298", \
            "-0.00050953, -0.000416448, -0.000329018, -0.000267285, -0.000254383", \
            "-0.000631383, -0.000562675, -0.000418449, -0.000322874, -0.000261348", \
            "-0.000450405, -0.000474812, -0.000460575, -0.000354129, -0.000253759", \
            "0.00145798, 0.00115558, 0.000598129, 9.16897e-05, -0.000119701" \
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
            "0.130273, 0.16334, 0.306112, 0.918755, 3.49482", \
            "0.149332, 0.184132, 0.327418, 0.93458, 3.51111", \
            "0.206821, 0.243123, 0.391611, 1.00462, 3.57729", \
            "0.323995, 0.360734, 0.509754, 1.1243, 3.6901", \
            "0.511671, 0.554363, 0.706934, 1.32617, 3.88976" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0742283, 0.123814, 0.32957, 1.18338, 4.73312", \
            "0.0742929, 0.123989, 0.329613, 1.18311, 4.73306", \
            "0.0739097, 0.124084, 0.329505, 1.18281, 4.73165", \
            "0.0704292, 0.117774, 0.322446, 1.18208, 4.73254", \
            "0.0888389, 0.130994, 0.323299, 1.17172, 4.73063" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.143727, 0.160174, 0.220107, 0.45746, 1.43834", \
            "0.159784, 0.176844, 0.236122, 0.473253, 1.4544", \
            "0.209184, 0.227057, 0.28848, 0.521725, 1.4981", \
            "0.317942, 0.339349, 0.406618, 0.647284, 1.63098", \
            "0.499393, 0.529341, 0.612223, 0.861309, 1.84922" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0437957, 0.0625982, 0.136103, 0.451567, 1.78044", \
            "0.0438636, 0.0625127, 0.13518, 0.449808, 1.78283", \
            "0.0463336, 0.0638645, 0.135793, 0.450557, 1.77766", \
            "0.0564739, 0.073734, 0.142805, 0.453659, 1.78224", \
            "0.0909732, 0.109517, 0.171969, 0.460617, 1.77558" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          values ( \
            "0.00562872, 0.00549635, 0.00511242, 0.00477432, 0.00470395", \
            "0.00542356, 0.00533318, 0.00500709, 0.00453115, 0.00458725", \
            "0.00508586, 0.00508615, 0.00499491, 0.00463929, 0.00457194", \
            "0.00523472, 0.00525572, 0.00531602, 0.00507463, 0.00504325", \
            "0.00707539, 0.00709666, 0.00714712, 0.00706284, 0.0071103" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.00907387, 0.00895359, 0.00862793, 0.00850058, 0.00824114", \
            "0.00895548, 0.00886725, 0.00855386, 0.00836569, 0.00831628", \
            "0.00863708, 0.00863538, 0.00852619, 0.00828672, 0.00818101", \
            "0.0085754, 0.00859412, 0.00861412, 0.00850331, 0.0083524", \
            "0.0101872, 0.0101718, 0.0101731, 0.0101778, 0.00924133" \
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
            "0.063227, 0.10086, 0.251251, 0.872387, 3.45116", \
            "0.0780446, 0.115733, 0.267189, 0.887724, 3.46674", \
            "0.129413, 0.174056, 0.324588, 0.944166, 3.52539", \
            "0.219029, 0.301917, 0.52337, 1.14822, 3.72445", \
            "0.376673, 0.518447, 0.919903, 1.8406, 4.41775" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0608781, 0.110326, 0.315348, 1.16785, 4.71548", \
            "0.0603773, 0.11025, 0.315082, 1.16764, 4.71388", \
            "0.091437, 0.126547, 0.315323, 1.16669, 4.7138", \
            "0.176099, 0.233351, 0.391858, 1.16791, 4.71598", \
            "0.356454, 0.457956, 0.740061, 1.41042, 4.71205" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0368058, 0.0544187, 0.126928, 0.42726, 1.67655", \
            "0.0543195, 0.0723757, 0.144545, 0.442955, 1.69262", \
            "0.0924144, 0.124379, 0.207364, 0.504282, 1.75139", \
            "0.146678, 0.210195, 0.37211, 0.721138, 1.95207", \
            "0.195561, 0.314943, 0.631841, 1.30595, 2.69474" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0285761, 0.0516484, 0.146868, 0.544454, 2.19893", \
            "0.0318944, 0.0522862, 0.146979, 0.545227, 2.20671", \
            "0.0647848, 0.0834545, 0.155791, 0.545619, 2.20273", \
            "0.144334, 0.180087, 0.271314, 0.572743, 2.20688", \
            "0.328347, 0.402033, 0.584842, 0.964199, 2.26208" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.00488937, 0.00498107, 0.00507064, 0.00518688, 0.00513325", \
            "0.00474578, 0.0048378, 0.00498982, 0.00517803, 0.00522599", \
            "0.00475231, 0.0047733, 0.00488154, 0.00508865, 0.00522692", \
            "0.00524915, 0.00514865, 0.00500841, 0.00497673, 0.00520258", \
            "0.00760303, 0.00722552, 0.00652937, 0.00572214, 0.00512503" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000823734, -0.000747216, -0.000669089, -0.000635229, -0.000592296", \
            "-0.000985993, -0.000885246, -0.000764929, -0.000719691, -0.000703401", \
            "-0.0010466, -0.00100522, -0.000880617, -0.000775861, -0.000749915", \
            "-0.000563375, -0.000669209, -0.000789765, -0.00078098, -0.000743081", \
            "0.00190924, 0.00154149, 0.000788808, -3.52785e-05, -0.000468362" \
          );
        }
      }
    }
  }
}

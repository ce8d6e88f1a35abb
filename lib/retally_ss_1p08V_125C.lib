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
}

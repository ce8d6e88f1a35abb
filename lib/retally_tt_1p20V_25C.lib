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
      capacitance : 0.0025799;
      rise_capacitance : 0.00257973;
      fall_capacitance : 0.00258007;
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
            "0.0202427, 0.031621, 0.0772334, 0.266335, 1.05333", \
            "0.0352638, 0.0506369, 0.0967429, 0.285697, 1.07277", \
            "0.0590152, 0.0904041, 0.161921, 0.352379, 1.1389", \
            "0.0925395, 0.150885, 0.294303, 0.57933, 1.36586", \
            "0.132319, 0.23351, 0.496092, 1.06762, 2.14447" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0130561, 0.0286661, 0.0945407, 0.36839, 1.50981", \
            "0.0234135, 0.0340642, 0.0945473, 0.368627, 1.50985", \
            "0.0494667, 0.0688781, 0.116329, 0.368386, 1.50955", \
            "0.104394, 0.143507, 0.233829, 0.433237, 1.50939", \
            "0.235359, 0.306314, 0.484467, 0.843849, 1.67675" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0179569, 0.0264306, 0.0601035, 0.199527, 0.78434", \
            "0.0325517, 0.0456834, 0.0806848, 0.219703, 0.801369", \
            "0.0568583, 0.084498, 0.146158, 0.290618, 0.868145", \
            "0.0939501, 0.147636, 0.275223, 0.520802, 1.11127", \
            "0.145429, 0.241954, 0.485643, 0.993718, 1.91817" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.00958701, 0.0200511, 0.0659202, 0.25655, 1.05128", \
            "0.0193433, 0.026696, 0.0660677, 0.256905, 1.05032", \
            "0.0438707, 0.0589532, 0.0925953, 0.257124, 1.05058", \
            "0.0984984, 0.131069, 0.201839, 0.339237, 1.05165", \
            "0.230631, 0.294586, 0.444597, 0.725382, 1.27827" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.00313968, 0.00324556, 0.00340184, 0.00343356, 0.00335713", \
            "0.00309514, 0.00313728, 0.00325232, 0.00339383, 0.00340513", \
            "0.00338064, 0.00329918, 0.00324547, 0.00322943, 0.00340272", \
            "0.0048919, 0.00454848, 0.00401692, 0.00354764, 0.0032359", \
            "0.0109254, 0.0101009, 0.0084026, 0.00623255, 0.00433981" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.00043744, -0.000309801, -0.000199331, -0.000146849, -0.000132421", \
            "-0.00052164, -0.000447529, -0.000293107, -0.000187926, -0.000158828", \
            "-0.000264148, -0.000334611, -0.00034437, -0.000238921, -0.000165317", \
            "0.00123275, 0.000878699, 0.000349765, -3.12297e-05, -0.000118593", \
            "0.00726434, 0.00642026, 0.00465518, 0.00245922, 0.000849566" \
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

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
}

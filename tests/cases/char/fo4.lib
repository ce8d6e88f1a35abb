library (fo4) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  /*
    Every table is a + b * slew + c * load, which bilinear lookup reproduces exactly.
      cell_rise        0.01   + 0.3  s + 4    L      rise_transition  0.02 + 0.2 s + 5 L
      cell_fall        0.008  + 0.1  s + 2    L      fall_transition  0.01 + 0.2 s + 3 L
      rise_power       0.001  + 0.01 s + 0.1  L
      fall_power       0.0005 + 0.02 s + 0.05 L
    FO4 at 1.2 V:
      load      L = 4 * 0.002 = 0.008 pF
      slew      s = 0.015 + 0.2 s + 4 L, so s = (0.015 + 0.032) / 0.8 = 0.05875 ns
      delay     0.009 + 0.2 * 0.05875 + 3 * 0.008 = 0.04475 ns
      internal  0.0015 + 0.03 * 0.05875 + 0.15 * 0.008 = 0.0044625 pJ
      total     0.0044625 + 0.008 * 1.2 * 1.2 = 0.0159825 pJ
      rise      0.01 + 0.3 * 0.05875 + 4 * 0.008 = 0.059625 ns
      fall      0.008 + 0.1 * 0.05875 + 2 * 0.008 = 0.029875 ns
  */
  cell (INV_TEST) {
    area : 1.0;
    cell_leakage_power : 12.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("0.017, 0.053, 0.213", "0.044, 0.08, 0.24", "0.164, 0.2, 0.36"); }
        rise_transition (delay_3x3) { values ("0.027, 0.072, 0.272", "0.045, 0.09, 0.29", "0.125, 0.17, 0.37"); }
        cell_fall (delay_3x3) { values ("0.011, 0.029, 0.109", "0.02, 0.038, 0.118", "0.06, 0.078, 0.158"); }
        fall_transition (delay_3x3) { values ("0.015, 0.042, 0.162", "0.033, 0.06, 0.18", "0.113, 0.14, 0.26"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) { values ("0.0012, 0.0021, 0.0061", "0.0021, 0.003, 0.007", "0.0061, 0.007, 0.011"); }
        fall_power (energy_3x3) { values ("0.00075, 0.0012, 0.0032", "0.00255, 0.003, 0.005", "0.01055, 0.011, 0.013"); }
      }
    }
  }
}

library (kit_inv) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.2156");
    index_2 ("0.001, 0.01732");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.2156");
    index_2 ("0.001, 0.01732");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 63.0032;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      /* the fall tables are 0.8 and 0.75 times the rise tables, so swapped edges are out of bounds */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.030, 0.110", "0.060, 0.140"); }
        rise_transition (delay_2x2) { values ("0.040, 0.200", "0.080, 0.240"); }
        cell_fall (delay_2x2) { values ("0.024, 0.088", "0.048, 0.112"); }
        fall_transition (delay_2x2) { values ("0.030, 0.150", "0.060, 0.180"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.0020, 0.0024", "0.0026, 0.0030"); }
        fall_power (energy_2x2) { values ("0.0010, 0.0012", "0.0013, 0.0015"); }
      }
    }
  }
}

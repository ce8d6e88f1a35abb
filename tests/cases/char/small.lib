library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.04");
  }
  /* a comment between groups */
  cell (BUF_TEST) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        /*
          cell_rise at slew 0.25 ns and load 0.03 pF lies between rows 0.2 and 0.4 and
          columns 0.02 and 0.04, at fx = 0.05 / 0.2 = 0.25 and fy = 0.01 / 0.02 = 0.5
            row 0.2  0.5 * 0.18 + 0.5 * 0.30 = 0.24
            row 0.4  0.5 * 0.26 + 0.5 * 0.44 = 0.35
            value    0.75 * 0.24 + 0.25 * 0.35 = 0.2675
          With fx and fy swapped the lookup would give 0.2575.
        */
        cell_rise (delay_3x3) {
          values ( \
            "0.10, 0.14, 0.20", \
            "0.12, 0.18, 0.30", \
            "0.16, 0.26, 0.44" \
          );
        }
        cell_fall (delay_3x3) {
          index_2 ("0.01, 0.03, 0.09");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
      }
    }
  }
}

library (mcml_case) {
  time_unit : "1ns";
  default_max_transition : 4;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 4");
    index_2 ("4, 42");
  }
  cell (mcml_case) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 42;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          values ( \
            "0.35, 3.6", \
            "0.52, 3.7" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.30, 3.8", \
            "0.48, 4" \
          );
        }
      }
    }
  }
}

library (mcml_case) {
  time_unit : "1ns";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08");
    index_2 ("4, 8");
  }
  cell (mcml_case) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B & B_N";
        cell_rise (delay_template) {
          values ( \
            "0.35, 0.42", \
            "0.50, 0.45" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.30, 0.36", \
            "0.20, 0.40" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B & !B_N";
        cell_rise (delay_template) {
          values ( \
            "0.35, 0.42", \
            "0.40, 0.45" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.30, 0.36", \
            "0.25, 0.40" \
          );
        }
      }
    }
  }
}

library (small_typ) {
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.3");
  }
  cell (kb_detffw_1) {
    pin (W) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_2x2) {
          values ("9.0, 9.0", "9.0, 9.0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (TIMING_DELAY_2x2) {
          values ( \
            "0.03, 0.6", \
            "0.3, 0.8" \
          );
        }
      }
    }
  }
  cell (kb_ddc_1) {
    pin (W) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_2x2) {
          values ("9.0, 9.0", "9.0, 9.0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (TIMING_DELAY_2x2) {
          values ( \
            "0.1, 0.7", \
            "0.3, 0.9" \
          );
        }
      }
    }
  }
}

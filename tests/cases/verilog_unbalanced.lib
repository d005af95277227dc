library (verilog_bad) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.001, 0.02");
  }
  cell (kb_buf) {
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (DELAY_2x2) {
          values ("0.11, 0.12", "0.13, 0.14");
        }
        cell_fall (DELAY_2x2) {
          values ("0.21, 0.22", "0.23, 0.24");
        }
    }
    pin (A) {
      direction : input;
    }
  }
}

library (verilog_detffw) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.001, 0.02");
  }
  lu_table_template (CONSTRAINT_2x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.05");
    index_2 ("0.01, 0.05, 0.2");
  }
  lu_table_template (WIDTH_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.05");
  }
  cell (kb_detffw) {
    area : 60;
    statetable ("CLK D", "IR IF IQ") {
      table : "R L : - - - : L N N, \
               R H : - - - : H N N, \
               F L : L - - : N L L, \
               F H : H - - : N H H, \
               F L : H - - : N L N, \
               F H : L - - : N H N, \
               L - : - - - : N N N, \
               H - : - - - : N N N";
    }
    pin (IR) {
      direction : internal;
      internal_node : "IR";
    }
    pin (IF) {
      direction : internal;
      internal_node : "IF";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (DELAY_2x2) {
          values ("0.31, 0.32", "0.33, 0.34");
        }
        cell_fall (DELAY_2x2) {
          values ("0.41, 0.42", "0.43, 0.44");
        }
      }
    }
    pin (QB) {
      direction : output;
      state_function : "!IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (DELAY_2x2) {
          values ("0.51, 0.52", "0.53, 0.54");
        }
        cell_fall (DELAY_2x2) {
          values ("0.61, 0.62", "0.63, 0.64");
        }
      }
    }
    pin (W) {
      direction : output;
      state_function : "(IR ^ IF) & !CLK";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (DELAY_2x2) {
          values ("0.71, 0.72", "0.73, 0.74");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (DELAY_2x2) {
          values ("0.81, 0.82", "0.83, 0.84");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH_2) {
          values ("0.21, 0.22");
        }
        fall_constraint (WIDTH_2) {
          values ("0.23, 0.24");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x3) {
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123");
        }
        fall_constraint (CONSTRAINT_2x3) {
          values ("0.131, 0.132, 0.133", "0.141, 0.142, 0.143");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x3) {
          values ("-0.051, -0.052, -0.053", "-0.061, -0.062, -0.063");
        }
        fall_constraint (CONSTRAINT_2x3) {
          values ("0.071, 0.072, 0.073", "0.081, 0.082, 0.083");
        }
      }
    }
  }
}

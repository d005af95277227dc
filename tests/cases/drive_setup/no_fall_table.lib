library (small_typ) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.5, 2.5");
    index_2 ("0.1, 0.5, 2.5");
  }
  cell (kb_detff_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.01, 0.3, 1.5", \
            "-0.1, 0.2, 1.4", \
            "-0.3, 0.05, 1.3" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.1, 0.5, 2.5");
          index_2 ("0.1, 0.5, 2.5");
          values ( \
            "0.02, 0.2, 0.7", \
            "-0.05, 0.18, 0.7", \
            "-0.13, 0.15, 0.85" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          values ("-0.04, -0.3, -1.2", "-0.02, -0.29, -1.2", "-0.03, -0.31, -1.35");
        }
      }
    }
  }
  cell (kb_detffw_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.01, 0.3, 1.5", \
            "-0.1, 0.2, 1.4", \
            "-0.3, 0.05, 1.3" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          values ("-0.04, -0.3, -1.2", "-0.02, -0.29, -1.2", "-0.03, -0.31, -1.35");
        }
      }
    }
  }
  cell (kb_ddc_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.01, 0.3, 1.5", \
            "-0.1, 0.2, 1.4", \
            "-0.3, 0.05, 1.3" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.1, 0.5, 2.5");
          index_2 ("0.1, 0.5, 2.5");
          values ( \
            "0.02, 0.2, 0.7", \
            "-0.05, 0.18, 0.7", \
            "-0.13, 0.15, 0.85" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          values ("-0.04, -0.3, -1.2", "-0.02, -0.29, -1.2", "-0.03, -0.31, -1.35");
        }
      }
    }
  }
}

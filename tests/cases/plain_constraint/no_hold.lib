library (plain_typ) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  cell (kb_detff_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.05, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.01, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          values ( \
            "-0.02, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.03, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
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
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.045, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.008, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          values ( \
            "-0.03, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.02, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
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
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.04, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.006, 0.2, 0.5", \
            "0.1, 0.15, 0.4", \
            "-0.1, 0.05, 0.3" \
          );
        }
      }
    }
  }
}

library (verilog_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (DELAY_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.001, 0.02, 0.05, 0.1");
  }
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.001, 0.02");
  }
  cell (kb_mix) {
    area : 4.5;
    pin (Y) {
      direction : output;
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (DELAY_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.02, 0.05, 0.1");
          values ( \
            "0.111, 0.112, 0.113, 0.114", \
            "0.121, 0.122, 0.123, 0.124", \
            "0.131, 0.132, 0.133, 0.134" \
          );
        }
        cell_fall (DELAY_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.02, 0.05, 0.1");
          values ( \
            "0.211, 0.212, 0.213, 0.214", \
            "0.221, 0.222, 0.223, 0.224", \
            "0.231, 0.232, 0.233, 0.234" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (DELAY_3x4) {
          values ("0.301, 0.302, 0.303, 0.304", "0.305, 0.350, 0.306, 0.307", "0.308, 0.309, 0.360, 0.370");
        }
        cell_fall (DELAY_3x4) {
          values ("0.401, 0.402, 0.403, 0.404", "0.405, 0.410, 0.406, 0.407", "0.408, 0.409, 0.480, 0.490");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (DELAY_3x4) {
          values ("0.311, 0.312, 0.313, 0.314", "0.315, 0.330, 0.316, 0.317", "0.318, 0.319, 0.380, 0.390");
        }
        cell_fall (DELAY_3x4) {
          values ("0.411, 0.412, 0.413, 0.414", "0.415, 0.450, 0.416, 0.417", "0.418, 0.419, 0.460, 0.470");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
  }
  cell (kb_c3) {
    area : 14.5;
    statetable ("A B C", "IY") {
      table : "H H H : - : H, \
               L L L : - : L, \
               L L H : - : N, \
               L H L : - : N, \
               H L L : - : N, \
               H H L : - : N, \
               H L H : - : N, \
               L H H : - : N";
    }
    pin (IY) {
      direction : internal;
      internal_node : "IY";
    }
    pin (Y) {
      direction : output;
      state_function : "IY";
      timing () {
        related_pin : "A";
        when : "B&C";
        cell_rise (DELAY_2x2) {
          values ("0.51, 0.52", "0.53, 0.54");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B&!C";
        cell_fall (DELAY_2x2) {
          values ("0.61, 0.62", "0.63, 0.64");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (DELAY_2x2) {
          values ("0.55, 0.56", "0.57, 0.58");
        }
        cell_fall (DELAY_2x2) {
          values ("0.65, 0.66", "0.67, 0.68");
        }
      }
      timing () {
        related_pin : "C";
        cell_rise (DELAY_2x2) {
          values ("0.71, 0.72", "0.73, 0.74");
        }
        cell_fall (DELAY_2x2) {
          values ("0.81, 0.82", "0.83, 0.84");
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
  }
  cell (kb_logic) {
    area : 9;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A B + C ^ D";
    }
    pin (C) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      /* Liberty ranks ^ above &, and Verilog the reverse */
      function : "(A+B)' * 1 | A ^ B C";
    }
    pin (D) {
      direction : input;
    }
    pin (W) {
      direction : output;
      function : "!C";
    }
  }
}

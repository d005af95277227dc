library (launch_ddc) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (kb_ddc_1) {
    area : 100;
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (scalar) {values ("0.7");}
        cell_fall (scalar) {values ("0.7");}
        rise_transition (scalar) {values ("0.2");}
        fall_transition (scalar) {values ("0.2");}
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
    }
    pin (D) {
      direction : input;
      capacitance : 0.01;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {values ("0.2");}
        fall_constraint (scalar) {values ("0.2");}
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {values ("0.05");}
        fall_constraint (scalar) {values ("0.05");}
      }
    }
  }
}

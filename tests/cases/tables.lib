/* jaggedpin test case: three tiny cells with 3x3 timing tables (toy values, delay = a + b*slew + c*load),
   for the OpenSTA and Yosys gates (tests/test_tools.py).  jp_inv's cell_rise spells out its index_1
   (the template's) so that a test can plant a fault in it. */
library (jp_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_operating_conditions : tt;
  operating_conditions (tt) { process : 1; temperature : 25; voltage : 1.8; }
  lu_table_template (jp_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (jp_buf) {
    area : 3;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (jp_3x3) { values ("0.064, 0.086, 0.311", "0.078, 0.100, 0.325", "0.213, 0.235, 0.460"); }
        cell_fall (jp_3x3) { values ("0.057, 0.075, 0.255", "0.068, 0.086, 0.266", "0.176, 0.194, 0.374"); }
        rise_transition (jp_3x3) { values ("0.019, 0.082, 0.712", "0.037, 0.100, 0.730", "0.217, 0.280, 0.910"); }
        fall_transition (jp_3x3) { values ("0.017, 0.061, 0.511", "0.030, 0.075, 0.525", "0.165, 0.210, 0.660"); }
      }
    }
  }
  cell (jp_inv) {
    area : 2;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (jp_3x3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.024, 0.046, 0.272", "0.038, 0.060, 0.285", "0.172, 0.195, 0.420");
        }
        cell_fall (jp_3x3) { values ("0.021, 0.039, 0.219", "0.032, 0.050, 0.230", "0.140, 0.158, 0.338"); }
        rise_transition (jp_3x3) { values ("0.019, 0.082, 0.712", "0.037, 0.100, 0.730", "0.217, 0.280, 0.910"); }
        fall_transition (jp_3x3) { values ("0.017, 0.061, 0.511", "0.030, 0.075, 0.525", "0.165, 0.210, 0.660"); }
      }
    }
  }
  cell (jp_nand2) {
    area : 3;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (jp_3x3) { values ("0.030, 0.052, 0.278", "0.044, 0.066, 0.291", "0.178, 0.201, 0.426"); }
        cell_fall (jp_3x3) { values ("0.031, 0.049, 0.229", "0.042, 0.060, 0.240", "0.150, 0.168, 0.348"); }
        rise_transition (jp_3x3) { values ("0.022, 0.085, 0.715", "0.040, 0.103, 0.733", "0.220, 0.283, 0.913"); }
        fall_transition (jp_3x3) { values ("0.020, 0.064, 0.514", "0.033, 0.078, 0.528", "0.168, 0.213, 0.663"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (jp_3x3) { values ("0.033, 0.055, 0.281", "0.047, 0.069, 0.294", "0.181, 0.204, 0.429"); }
        cell_fall (jp_3x3) { values ("0.034, 0.052, 0.232", "0.045, 0.063, 0.243", "0.153, 0.171, 0.351"); }
        rise_transition (jp_3x3) { values ("0.022, 0.085, 0.715", "0.040, 0.103, 0.733", "0.220, 0.283, 0.913"); }
        fall_transition (jp_3x3) { values ("0.020, 0.064, 0.514", "0.033, 0.078, 0.528", "0.168, 0.213, 0.663"); }
      }
    }
  }
}

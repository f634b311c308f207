library (tri_probe) {
  /* A made-up tri-state buffer (tbuf) and receiver (rcv) for tests/test_tristate_load.py: every table is
     10 ps (delay) or 20 ps (transition) plus 1 ps per fF of total_output_net_capacitance, so the value
     OpenSTA looks up shows the load it counted.  Z capacitance 50 fF: the test edits copies (0; rise 40,
     fall 60). */
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8;
  lu_table_template (d3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0, 1"); index_2 ("0, 0.01, 0.1"); }
  cell (tbuf) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (TE_B) { direction : input; capacitance : 0.004; }
    pin (Z) {
      direction : output;
      capacitance : 0.05;
      function : "A";
      three_state : "TE_B";
      timing () { related_pin : "A"; timing_sense : positive_unate;
      cell_rise (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.01, 0.02, 0.11", "0.01, 0.02, 0.11");
      }
      rise_transition (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.02, 0.03, 0.12", "0.02, 0.03, 0.12");
      }
      cell_fall (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.01, 0.02, 0.11", "0.01, 0.02, 0.11");
      }
      fall_transition (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.02, 0.03, 0.12", "0.02, 0.03, 0.12");
      }
      }
      timing () { related_pin : "TE_B"; timing_sense : negative_unate; timing_type : three_state_enable;
      cell_rise (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.03, 0.04, 0.13", "0.03, 0.04, 0.13");
      }
      rise_transition (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.02, 0.03, 0.12", "0.02, 0.03, 0.12");
      }
      cell_fall (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.03, 0.04, 0.13", "0.03, 0.04, 0.13");
      }
      fall_transition (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.02, 0.03, 0.12", "0.02, 0.03, 0.12");
      }
      }
    }
  }
  cell (rcv) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.007; }
    pin (Y) { direction : output; function : "A";
      timing () { related_pin : "A"; timing_sense : positive_unate;
      cell_rise (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.01, 0.02, 0.11", "0.01, 0.02, 0.11");
      }
      rise_transition (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.02, 0.03, 0.12", "0.02, 0.03, 0.12");
      }
      cell_fall (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.01, 0.02, 0.11", "0.01, 0.02, 0.11");
      }
      fall_transition (d3) {
        index_1 ("0.0, 1.0");
        index_2 ("0.0, 0.01, 0.1");
        values ("0.02, 0.03, 0.12", "0.02, 0.03, 0.12");
      }
      }
    }
  }
}

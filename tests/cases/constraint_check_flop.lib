library (constraint_check) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.002, 0.01");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2");
    index_2 ("0.03, 0.06, 0.12, 0.24");
  }
  lu_table_template (pulse_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2");
  }
  cell (check_flop) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          values ("0.1, 0.1, 0.1, 0.1");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          values ( \
            "0.05, 0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05, 0.05" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.15, 0.25");
        }
      }
    }
  }
}

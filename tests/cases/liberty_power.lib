library (power_small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  power_lut_template (energy_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2");
  }
  cell (power_latch) {
    pin (GATE) {
      direction : input;
      internal_power () {
        when : "!D";
        rise_power (energy_2) {
          values ("0.003, 0.004");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x3) {
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023");
        }
        fall_power (energy_2x3) {
          values ("0.015, 0.016, 0.017", "0.025, 0.026, 0.027");
        }
      }
      internal_power () {
        related_pin : "GATE";
        when : "!D";
        fall_power (energy_2x3) {
          index_1 ("0.05, 0.5");
          index_2 ("0.002, 0.02, 0.2");
          values ("0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
        }
      }
    }
  }
}

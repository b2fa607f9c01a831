library (kit_power_kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.05, 0.3");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2, 2");
  }
  cell (kp_latch) {
    pin (D) {
      direction : input;
      internal_power () {
        when : "(!GATE * Q)";
        rise_power (passive_3) {
          values ("0.004, 0.004, 0.006");
        }
      }
      internal_power () {
        when : "(!GATE * !Q)";
        rise_power (passive_3) {
          values ("0.004, 0.004, 0.006");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "D";
        rise_power (power_3x3) {
          values ("0.010, 0.010, 0.010", "0.010, 0.010, 0.010", "0.010, 0.010, 0.010");
        }
        fall_power (power_3x3) {
          values ("0.012, 0.012, 0.012", "0.012, 0.012, 0.012", "0.012, 0.012, 0.012");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_3x3) {
          values ("0.00872, 0.044, 0.224", "0.00872, 0.044, 0.224", "0.01072, 0.046, 0.226");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
  cell (kp_flop) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          values ("0.03072, 0.066, 0.246", "0.03072, 0.066, 0.246", "0.03272, 0.068, 0.248");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        fall_power (power_3x3) {
          values ("0.03072, 0.066, 0.246", "0.03072, 0.066, 0.246", "0.03272, 0.068, 0.248");
        }
      }
    }
  }
}

library (power_check) {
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
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dlhq_1) {
    area : 16.3296;
    leakage_power () {
      value : 332.489;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 317.374;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 335.395;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 377.747;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 311.448;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 304.903;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "!GATE";
        rise_power (passive_energy_7) {
          values ("0.0016269, 0.0014434, 0.0015196, 0.0017918, 0.0025084, 0.0041855, 0.0078498");
        }
        fall_power (passive_energy_7) {
          values ("0.0051008, 0.0049394, 0.0050188, 0.0052981, 0.0060247, 0.0077208, 0.0114201");
        }
      }
    }
    pin (GATE) {
      direction : input;
      internal_power () {
        when : "(D*Q)+(!D*!Q)";
        rise_power (passive_energy_7) {
          values ("0.0054791, 0.0051761, 0.0052250, 0.0055347, 0.0064097, 0.0085041, 0.0131324");
        }
        fall_power (passive_energy_7) {
          values ("0.0095814, 0.0093420, 0.0094197, 0.0097596, 0.0106593, 0.0127535, 0.0173833");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          values ("0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016");
        }
        fall_power (energy_7x7) {
          values ("0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_7x7) {
          values ("0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016");
        }
        fall_power (energy_7x7) {
          values ("0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016");
        }
      }
      internal_power () {
        related_pin : "GATE";
        when : "D";
        rise_power (energy_7x7) {
          values ("0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016, 0.016, 0.016, 0.016, 0.016");
        }
      }
    }
  }
}

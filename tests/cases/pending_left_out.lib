library (pending_left_out) {
  cell (flop) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        timing_type : clear;
        cell_fall (scalar) {
          values ("0.2");
        }
      }
    }
  }
}

library (arcs) {
  cell (flop) {
    pin (Q) {
      timing () {
        related_pin : "CLK"
        timing_type : rising_edge;
    }
  }
}

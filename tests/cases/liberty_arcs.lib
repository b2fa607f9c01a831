/* cells for the arc comparison tests */
library (arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (flop) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        when : "( SCE )";
        sdf_cond : "SCE == 1'b1";
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        when : "(!SCE & D) | (SCE & SCD)";
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
    }
  }
  cell (latch_clear) {
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : falling_edge;
        timing_sense : non_unate;
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : positive_unate;
      }
    }
  }
  cell (gate) {
    clock_gating_integrated_cell : latch_posedge;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L , \
               L H : - : H , \
               H - : - : N ";
    }
    pin (GCLK) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
      }
    }
  }
  cell (statetable_first) {
    statetable ("D G", "int_D") {
      table : "- L : - : N";
    }
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
  }
  cell (latch_first) {
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
    statetable ("D G", "int_D") {
      table : "- L : - : N";
    }
  }
  cell (no_related) {
    pin (Y) {
      direction : output;
      timing () {
        timing_sense : positive_unate;
      }
    }
  }
  cell (bad_when) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "(A & B";
      }
    }
  }
}

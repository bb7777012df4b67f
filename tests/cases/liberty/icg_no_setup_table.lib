library (picsel_case_typ) {
  time_unit : "1ns";
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408, 2.5074");
    index_2 ("0.0186, 0.6408, 2.5074");
  }
  cell (picsel_icg_1) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.0061;
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.0072;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.0310, -0.0880, -0.0840", \
            "-0.1380, -0.3740, -0.5140", \
            "-0.2170, -0.4690, -0.9290" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0070, 0.0240, 0.0450", \
            "0.3450, 0.0450, -0.0790", \
            "1.3850, 0.7650, 0.5770" \
          );
        }
      }
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      function : "CLK&IQ";
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "GATE";
    }
  }
}

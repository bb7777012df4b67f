library (picsel_case_typ) {
  time_unit : "1ns";
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408, 2.5074");
    index_2 ("0.0186, 0.6408, 2.5074");
  }
  cell (picsel_latp_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2104, 0.2114, 0.2124", \
            "0.2204, 0.2214, 0.2224", \
            "0.2304, 0.2314, 0.2324" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1906, 0.1916, 0.1926", \
            "0.2006, 0.2016, 0.2026", \
            "0.2106, 0.2116, 0.2126" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0019;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.3100, 0.2800, 0.2600", \
            "0.3500, 0.3300, 0.3000", \
            "0.4100, 0.3900, 0.3700" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.2900, 0.3400, 0.3600", \
            "0.3200, 0.3700, 0.3900", \
            "0.3800, 0.4200, 0.4400" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.0024;
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}

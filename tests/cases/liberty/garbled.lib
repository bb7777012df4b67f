library (picsel_case_typ) {
  time_unit : "1ns";
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (picsel_mux2i_1) {
    pin (Y) {
      direction : "output";
      function : "!((!S*A0)+(S*A1))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0803, 0.0813, 0.0823", \
            "0.0903, 0.0913, 0.0923", \
            "0.1003, 0.1013, 0.1023" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.5003, 0.5013, 0.5023", \
            "0.5103, 0.5113, 0.5123", \
            "0.5203, 0.5213, 0.5223" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.4007, 0.4017, 0.4027", \
            "0.4107, 0.4117, 0.4127", \
            "0.4207, 0.4217, 0.4227" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance 0.0021 ;
    }
  }
}

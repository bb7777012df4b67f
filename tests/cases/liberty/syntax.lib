/* A comment before the library,
   over two lines. */
library (syntax_case) {
  comment : "quoted, with commas; a semicolon and /* no comment */";
  time_unit : "1ns";
  capacitive_load_unit (1, pf); /* after an attribute */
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
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.6408, 2.5074");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  wire_load ("Zero") {
    fanout_length (1, 0.01);
    fanout_length (5, 0.05);
  }
  cell (case_nand2) {
    area : 7.2576;
    cell_footprint : "nand2";
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, \
0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.011, 0.012, 0.013", \
            /* second row */ "0.021, 0.022, 0.023" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "B";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.5, 0.6, 0.7");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          values ("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
  cell (case_tables) {
    pin (Y) {
      timing () {
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.011, 0.012", "0.021");
        }
        cell_fall (delay_9x9) {
          values ("0.011");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.011, 0.012", "0.021, fast");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
        }
        rise_power (energy_7) {
          values ("0.1, 0.2, 0.3");
        }
      }
    }
  }
}

library (picsel_clksw_interpolation_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.001, 0.108");
  }
  cell (picsel_clksw_1) {
    area : 179.6256;
    pin (CLK0) {
      clock : true;
      direction : input;
      capacitance : 0.0139;
    }
    pin (CLK1) {
      clock : true;
      direction : input;
      capacitance : 0.0161;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0087;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.025;
    }
    statetable ("CLK0 CLK1 S RESET_B", "M0 Q0") {
      table : "- - - L : - - : L L, \
          H - - H : - - : H N, \
          L - - H : - - : N H";
    }
    pin (M0) {
      direction : internal;
      internal_node : "M0";
    }
    pin (Q0) {
      direction : internal;
      internal_node : "Q0";
    }
    pin (Y) {
      direction : output;
      state_function : "(CLK0&Q0)";
      timing () {
        related_pin : "CLK0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S";
        cell_rise (delay_2x2) {
          values ("0.1, 0.5", "0.3, 0.7");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.6", "0.4, 0.8");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.45", "0.25, 0.65");
        }
        fall_transition (delay_2x2) {
          values ("0.06, 0.46", "0.26, 0.66");
        }
      }
      timing () {
        related_pin : "CLK1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S";
        cell_rise (delay_2x2) {
          values ("0.1, 0.5", "0.3, 0.7");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.6", "0.4, 0.8");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.45", "0.25, 0.65");
        }
        fall_transition (delay_2x2) {
          values ("0.06, 0.46", "0.26, 0.66");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.3, 0.7", "0.5, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("0.06, 0.46", "0.26, 0.66");
        }
      }
    }
  }
}

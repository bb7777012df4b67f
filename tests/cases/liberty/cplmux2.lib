library (picsel_cplmux2_case_typ) {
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
  cell (picsel_cplmux2_1) {
    area : 19.9584;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A0_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.1, 0.5", "0.3, 0.7");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.6", "0.4, 0.8");
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.1, 0.5", "0.3, 0.7");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.6", "0.4, 0.8");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_2x2) {
          values ("0.2, 0.6", "0.4, 0.8");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.7", "0.5, 0.9");
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_2x2) {
          values ("0.2, 0.6", "0.4, 0.8");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.7", "0.5, 0.9");
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!((A0&!S)|(A1&S))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.3, 0.7", "0.5, 0.9");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.5", "0.3, 0.7");
        }
      }
    }
  }
}

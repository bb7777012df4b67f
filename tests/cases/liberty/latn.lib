library (picsel_latn_case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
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
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (picsel_latn_1) {
    area : 25.4016;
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
            "0.2705, 0.2715, 0.2725", \
            "0.2805, 0.2815, 0.2825", \
            "0.2905, 0.2915, 0.2925" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2503, 0.2513, 0.2523", \
            "0.2603, 0.2613, 0.2623", \
            "0.2703, 0.2713, 0.2723" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2901, 0.2911, 0.2921", \
            "0.3001, 0.3011, 0.3021", \
            "0.3101, 0.3111, 0.3121" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2607, 0.2617, 0.2627", \
            "0.2707, 0.2717, 0.2727", \
            "0.2807, 0.2817, 0.2827" \
          );
        }
      }
      timing () {
        related_pin : "SET";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.3306, 0.3316, 0.3326", \
            "0.3406, 0.3416, 0.3426", \
            "0.3506, 0.3516, 0.3526" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.3502, 0.3512, 0.3522", \
            "0.3602, 0.3612, 0.3622", \
            "0.3702, 0.3712, 0.3722" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.3708, 0.3718, 0.3728", \
            "0.3808, 0.3818, 0.3828", \
            "0.3908, 0.3918, 0.3928" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.3904, 0.3914, 0.3924", \
            "0.4004, 0.4014, 0.4024", \
            "0.4104, 0.4114, 0.4124" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.4103, 0.4113, 0.4123", \
            "0.4203, 0.4213, 0.4223", \
            "0.4303, 0.4313, 0.4323" \
          );
        }
      }
      timing () {
        related_pin : "SET";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.4307, 0.4317, 0.4327", \
            "0.4407, 0.4417, 0.4427", \
            "0.4507, 0.4517, 0.4527" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0019;
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.2700, 0.3050, 0.3250", \
            "0.2900, 0.3200, 0.3400", \
            "0.3300, 0.3600, 0.3800" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.2950, 0.2600, 0.2400", \
            "0.3150, 0.2850, 0.2650", \
            "0.3450, 0.3150, 0.2950" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0560, 0.0390, 0.0210", \
            "0.0840, 0.0670, 0.0490", \
            "0.1180, 0.0990, 0.0810" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.0610, 0.0720, 0.0930", \
            "-0.0950, 0.0380, 0.0590", \
            "-0.1420, -0.0110, 0.0160" \
          );
        }
      }
    }
    pin (GATE_N) {
      clock : true;
      direction : "input";
      capacitance : 0.0023;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.1930, 0.5270, 1.2860");
        }
      }
    }
    pin (SET) {
      direction : "input";
      capacitance : 0.0018;
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1250, 0.1480, 0.1830", \
            "0.1390, 0.1620, 0.1970", \
            "0.1710, 0.1940, 0.2290" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0480, 0.0260, 0.0070", \
            "0.0630, 0.0410, 0.0220", \
            "0.0920, 0.0700, 0.0510" \
          );
        }
      }
      timing () {
        related_pin : "SET";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.2170, 0.5440, 1.3020");
        }
      }
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "!GATE_N";
      preset : "SET";
    }
  }
}

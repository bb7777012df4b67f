library (picsel_latn_icg_case_typ) {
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
  cell (picsel_latn_1) {
    area : 25.4016;
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2306, 0.2316, 0.2326", \
            "0.2406, 0.2416, 0.2426", \
            "0.2506, 0.2516, 0.2526" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2107, 0.2117, 0.2127", \
            "0.2207, 0.2217, 0.2227", \
            "0.2307, 0.2317, 0.2327" \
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
            "0.2609, 0.2619, 0.2629", \
            "0.2709, 0.2719, 0.2729", \
            "0.2809, 0.2819, 0.2829" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2411, 0.2421, 0.2431", \
            "0.2511, 0.2521, 0.2531", \
            "0.2611, 0.2621, 0.2631" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.3205, 0.3215, 0.3225", \
            "0.3305, 0.3315, 0.3325", \
            "0.3405, 0.3415, 0.3425" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.3408, 0.3418, 0.3428", \
            "0.3508, 0.3518, 0.3528", \
            "0.3608, 0.3618, 0.3628" \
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
            "0.2650, 0.2930, 0.3140", \
            "0.2840, 0.3110, 0.3320", \
            "0.3210, 0.3490, 0.3700" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.2870, 0.2540, 0.2360", \
            "0.3060, 0.2780, 0.2590", \
            "0.3380, 0.3090, 0.2880" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0440, 0.0310, 0.0170", \
            "0.0720, 0.0580, 0.0430", \
            "0.1060, 0.0910, 0.0760" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.0520, 0.0660, 0.0880", \
            "-0.0870, 0.0330, 0.0540", \
            "-0.1350, -0.0160, 0.0120" \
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
          values ("0.1880, 0.5210, 1.2790");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.1320, 0.1610, 0.2030", \
            "0.1480, 0.1770, 0.2190", \
            "0.1820, 0.2110, 0.2530" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0510, 0.0290, 0.0110", \
            "0.0660, 0.0440, 0.0260", \
            "0.0970, 0.0750, 0.0570" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.2110, 0.5390, 1.2970");
        }
      }
    }
    latch (IQ, IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "!GATE_N";
    }
  }
  cell (picsel_icg_1) {
    area : 25.4016;
    clock_gating_integrated_cell : "latch_posedge";
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.0061;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.1040, 0.6480, 2.2950");
        }
        fall_constraint (width_3) {
          values ("0.0860, 0.5370, 1.9830");
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.0072;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0610, 0.1520, 0.2070", \
            "0.4050, 0.5130, 0.6210", \
            "1.5060, 1.2540, 1.7140" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0380, 0.0230, 0.0210", \
            "0.1590, 0.1790, 0.2340", \
            "0.2850, 0.3230, 0.4630" \
          );
        }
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1504, 0.1514, 0.1524", \
            "0.1604, 0.1614, 0.1624", \
            "0.1704, 0.1714, 0.1724" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1302, 0.1312, 0.1322", \
            "0.1402, 0.1412, 0.1422", \
            "0.1502, 0.1512, 0.1522" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "GATE";
    }
  }
}

library (picsel_case_typ) {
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
  cell (picsel_mux2i_1) {
    area : 14.5152;
    cell_leakage_power : 61.7;
    pin (Y) {
      direction : "output";
      function : "!((!S*A0)+(S*A1))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0803, 0.0813, 0.0823, 0.0833, 0.0843, 0.0853, 0.0863", \
            "0.0903, 0.0913, 0.0923, 0.0933, 0.0943, 0.0953, 0.0963", \
            "0.1003, 0.1013, 0.1023, 0.1033, 0.1043, 0.1053, 0.1063", \
            "0.1103, 0.1113, 0.1123, 0.1133, 0.1143, 0.1153, 0.1163", \
            "0.1203, 0.1213, 0.1223, 0.1233, 0.1243, 0.1253, 0.1263", \
            "0.1303, 0.1313, 0.1323, 0.1333, 0.1343, 0.1353, 0.1363", \
            "0.1403, 0.1413, 0.1423, 0.1433, 0.1443, 0.1453, 0.1463" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.5000, 0.5010, 0.5020", \
            "0.5100, 0.5110, 0.5120", \
            "0.5200, 0.5210, 0.5220" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0605, 0.0615, 0.0625", \
            "0.0705, 0.0715, 0.0725", \
            "0.0805, 0.0815, 0.0825" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.4000, 0.4010, 0.4020", \
            "0.4100, 0.4110, 0.4120", \
            "0.4200, 0.4210, 0.4220" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1007, 0.1017, 0.1027", \
            "0.1107, 0.1117, 0.1127", \
            "0.1207, 0.1217, 0.1227" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0709, 0.0719, 0.0729", \
            "0.0809, 0.0819, 0.0829", \
            "0.0909, 0.0919, 0.0929" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A0 * A1)";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1302, 0.1312, 0.1322", \
            "0.1402, 0.1412, 0.1422", \
            "0.1502, 0.1512, 0.1522" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1104, 0.1114, 0.1124", \
            "0.1204, 0.1214, 0.1224", \
            "0.1304, 0.1314, 0.1324" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(A0 * !A1)";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1406, 0.1416, 0.1426", \
            "0.1506, 0.1516, 0.1526", \
            "0.1606, 0.1616, 0.1626" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1208, 0.1218, 0.1228", \
            "0.1308, 0.1318, 0.1328", \
            "0.1408, 0.1418, 0.1428" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1500, 0.1510, 0.1520", \
            "0.1600, 0.161163, 0.1620", \
            "0.1700, 0.1710, 0.1720" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1600, 0.1610, 0.1620", \
            "0.1700, 0.171149, 0.1720", \
            "0.1800, 0.1810, 0.1820" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0041, 0.0043", "0.0042, 0.0044");
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0039, 0.0040", "0.0041, 0.0042");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
        rise_power (energy_7) {
          values ("0.0011, 0.0012, 0.0013, 0.0014, 0.0015, 0.0016, 0.0017");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0022;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.0035;
    }
  }
  cell (picsel_latp_1) {
    area : 21.7728;
    cell_leakage_power : 118.4;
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
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2508, 0.2518, 0.2528", \
            "0.2608, 0.2618, 0.2628", \
            "0.2708, 0.2718, 0.2728" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.2302, 0.2312, 0.2322", \
            "0.2402, 0.2412, 0.2422", \
            "0.2502, 0.2512, 0.2522" \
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
            "0.3103, 0.3113, 0.3123", \
            "0.3203, 0.3213, 0.3223", \
            "0.3303, 0.3313, 0.3323" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.4500, 0.4510, 0.4520", \
            "0.4600, 0.4610, 0.4620", \
            "0.4700, 0.4710, 0.4720" \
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

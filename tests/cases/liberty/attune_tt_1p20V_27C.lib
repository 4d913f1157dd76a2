/* made-up values for the corner and Verilog tests, not characterised; written by python tests/liberty_cases.py */
library (attune_tt_1p20V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 27;
  operating_conditions (attune_tt_1p20V_27C) {
    temperature : 27;
    voltage : 1.2;
  }
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  cell (attune_tap) {
    area : 1.6128;
  }
  cell (attune_inv_x1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0093, 0.01395, 0.0186, 0.02325, 0.0279", \
            "0.0124, 0.0186, 0.0248, 0.031, 0.0372", \
            "0.0155, 0.02325, 0.031, 0.03875, 0.0465", \
            "0.0186, 0.0279, 0.0372, 0.0465, 0.0558", \
            "0.0217, 0.03255, 0.0434, 0.05425, 0.0651" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00744, 0.01116, 0.01488, 0.0186, 0.02232", \
            "0.00992, 0.01488, 0.01984, 0.0248, 0.02976", \
            "0.0124, 0.0186, 0.0248, 0.031, 0.0372", \
            "0.01488, 0.02232, 0.02976, 0.0372, 0.04464", \
            "0.01736, 0.02604, 0.03472, 0.0434, 0.05208" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0081, 0.01215, 0.0162, 0.02025, 0.0243", \
            "0.0108, 0.0162, 0.0216, 0.027, 0.0324", \
            "0.0135, 0.02025, 0.027, 0.03375, 0.0405", \
            "0.0162, 0.0243, 0.0324, 0.0405, 0.0486", \
            "0.0189, 0.02835, 0.0378, 0.04725, 0.0567" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00648, 0.00972, 0.01296, 0.0162, 0.01944", \
            "0.00864, 0.01296, 0.01728, 0.0216, 0.02592", \
            "0.0108, 0.0162, 0.0216, 0.027, 0.0324", \
            "0.01296, 0.01944, 0.02592, 0.0324, 0.03888", \
            "0.01512, 0.02268, 0.03024, 0.0378, 0.04536" \
          );
        }
      }
    }
  }
  cell (attune_srpl_xor2_x1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0546, 0.0819, 0.1092, 0.1365, 0.1638", \
            "0.0728, 0.1092, 0.1456, 0.182, 0.2184", \
            "0.091, 0.1365, 0.182, 0.2275, 0.273", \
            "0.1092, 0.1638, 0.2184, 0.273, 0.3276", \
            "0.1274, 0.1911, 0.2548, 0.3185, 0.3822" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.04368, 0.06552, 0.08736, 0.1092, 0.13104", \
            "0.05824, 0.08736, 0.11648, 0.1456, 0.17472", \
            "0.0728, 0.1092, 0.1456, 0.182, 0.2184", \
            "0.08736, 0.13104, 0.17472, 0.2184, 0.26208", \
            "0.10192, 0.15288, 0.20384, 0.2548, 0.30576" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0513, 0.07695, 0.1026, 0.12825, 0.1539", \
            "0.0684, 0.1026, 0.1368, 0.171, 0.2052", \
            "0.0855, 0.12825, 0.171, 0.21375, 0.2565", \
            "0.1026, 0.1539, 0.2052, 0.2565, 0.3078", \
            "0.1197, 0.17955, 0.2394, 0.29925, 0.3591" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.04104, 0.06156, 0.08208, 0.1026, 0.12312", \
            "0.05472, 0.08208, 0.10944, 0.1368, 0.16416", \
            "0.0684, 0.1026, 0.1368, 0.171, 0.2052", \
            "0.08208, 0.12312, 0.16416, 0.2052, 0.24624", \
            "0.09576, 0.14364, 0.19152, 0.2394, 0.28728" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0528, 0.0792, 0.1056, 0.132, 0.1584", \
            "0.0704, 0.1056, 0.1408, 0.176, 0.2112", \
            "0.088, 0.132, 0.176, 0.22, 0.264", \
            "0.1056, 0.1584, 0.2112, 0.264, 0.3168", \
            "0.1232, 0.1848, 0.2464, 0.308, 0.3696" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.04224, 0.06336, 0.08448, 0.1056, 0.12672", \
            "0.05632, 0.08448, 0.11264, 0.1408, 0.16896", \
            "0.0704, 0.1056, 0.1408, 0.176, 0.2112", \
            "0.08448, 0.12672, 0.16896, 0.2112, 0.25344", \
            "0.09856, 0.14784, 0.19712, 0.2464, 0.29568" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0537, 0.08055, 0.1074, 0.13425, 0.1611", \
            "0.0716, 0.1074, 0.1432, 0.179, 0.2148", \
            "0.0895, 0.13425, 0.179, 0.22375, 0.2685", \
            "0.1074, 0.1611, 0.2148, 0.2685, 0.3222", \
            "0.1253, 0.18795, 0.2506, 0.31325, 0.3759" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.04296, 0.06444, 0.08592, 0.1074, 0.12888", \
            "0.05728, 0.08592, 0.11456, 0.1432, 0.17184", \
            "0.0716, 0.1074, 0.1432, 0.179, 0.2148", \
            "0.08592, 0.12888, 0.17184, 0.2148, 0.25776", \
            "0.10024, 0.15036, 0.20048, 0.2506, 0.30072" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0504, 0.0756, 0.1008, 0.126, 0.1512", \
            "0.0672, 0.1008, 0.1344, 0.168, 0.2016", \
            "0.084, 0.126, 0.168, 0.21, 0.252", \
            "0.1008, 0.1512, 0.2016, 0.252, 0.3024", \
            "0.1176, 0.1764, 0.2352, 0.294, 0.3528" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.04032, 0.06048, 0.08064, 0.1008, 0.12096", \
            "0.05376, 0.08064, 0.10752, 0.1344, 0.16128", \
            "0.0672, 0.1008, 0.1344, 0.168, 0.2016", \
            "0.08064, 0.12096, 0.16128, 0.2016, 0.24192", \
            "0.09408, 0.14112, 0.18816, 0.2352, 0.28224" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0489, 0.07335, 0.0978, 0.12225, 0.1467", \
            "0.0652, 0.0978, 0.1304, 0.163, 0.1956", \
            "0.0815, 0.12225, 0.163, 0.20375, 0.2445", \
            "0.0978, 0.1467, 0.1956, 0.2445, 0.2934", \
            "0.1141, 0.17115, 0.2282, 0.28525, 0.3423" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.03912, 0.05868, 0.07824, 0.0978, 0.11736", \
            "0.05216, 0.07824, 0.10432, 0.1304, 0.15648", \
            "0.0652, 0.0978, 0.1304, 0.163, 0.1956", \
            "0.07824, 0.11736, 0.15648, 0.1956, 0.23472", \
            "0.09128, 0.13692, 0.18256, 0.2282, 0.27384" \
          );
        }
      }
    }
  }
  cell (attune_srpl_fa_x1) {
    pin (S) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1056, 0.1584, 0.2112, 0.264, 0.3168", \
            "0.1408, 0.2112, 0.2816, 0.352, 0.4224", \
            "0.176, 0.264, 0.352, 0.44, 0.528", \
            "0.2112, 0.3168, 0.4224, 0.528, 0.6336", \
            "0.2464, 0.3696, 0.4928, 0.616, 0.7392" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.08448, 0.12672, 0.16896, 0.2112, 0.25344", \
            "0.11264, 0.16896, 0.22528, 0.2816, 0.33792", \
            "0.1408, 0.2112, 0.2816, 0.352, 0.4224", \
            "0.16896, 0.25344, 0.33792, 0.4224, 0.50688", \
            "0.19712, 0.29568, 0.39424, 0.4928, 0.59136" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0993, 0.14895, 0.1986, 0.24825, 0.2979", \
            "0.1324, 0.1986, 0.2648, 0.331, 0.3972", \
            "0.1655, 0.24825, 0.331, 0.41375, 0.4965", \
            "0.1986, 0.2979, 0.3972, 0.4965, 0.5958", \
            "0.2317, 0.34755, 0.4634, 0.57925, 0.6951" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.07944, 0.11916, 0.15888, 0.1986, 0.23832", \
            "0.10592, 0.15888, 0.21184, 0.2648, 0.31776", \
            "0.1324, 0.1986, 0.2648, 0.331, 0.3972", \
            "0.15888, 0.23832, 0.31776, 0.3972, 0.47664", \
            "0.18536, 0.27804, 0.37072, 0.4634, 0.55608" \
          );
        }
      }
    }
    pin (CO) {
      direction : "output";
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0594, 0.0891, 0.1188, 0.1485, 0.1782", \
            "0.0792, 0.1188, 0.1584, 0.198, 0.2376", \
            "0.099, 0.1485, 0.198, 0.2475, 0.297", \
            "0.1188, 0.1782, 0.2376, 0.297, 0.3564", \
            "0.1386, 0.2079, 0.2772, 0.3465, 0.4158" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.04752, 0.07128, 0.09504, 0.1188, 0.14256", \
            "0.06336, 0.09504, 0.12672, 0.1584, 0.19008", \
            "0.0792, 0.1188, 0.1584, 0.198, 0.2376", \
            "0.09504, 0.14256, 0.19008, 0.2376, 0.28512", \
            "0.11088, 0.16632, 0.22176, 0.2772, 0.33264" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0561, 0.08415, 0.1122, 0.14025, 0.1683", \
            "0.0748, 0.1122, 0.1496, 0.187, 0.2244", \
            "0.0935, 0.14025, 0.187, 0.23375, 0.2805", \
            "0.1122, 0.1683, 0.2244, 0.2805, 0.3366", \
            "0.1309, 0.19635, 0.2618, 0.32725, 0.3927" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.04488, 0.06732, 0.08976, 0.1122, 0.13464", \
            "0.05984, 0.08976, 0.11968, 0.1496, 0.17952", \
            "0.0748, 0.1122, 0.1496, 0.187, 0.2244", \
            "0.08976, 0.13464, 0.17952, 0.2244, 0.26928", \
            "0.10472, 0.15708, 0.20944, 0.2618, 0.31416" \
          );
        }
      }
    }
  }
  cell (attune_srpl_in_x1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0216, 0.0324, 0.0432, 0.054, 0.0648", \
            "0.0288, 0.0432, 0.0576, 0.072, 0.0864", \
            "0.036, 0.054, 0.072, 0.09, 0.108", \
            "0.0432, 0.0648, 0.0864, 0.108, 0.1296", \
            "0.0504, 0.0756, 0.1008, 0.126, 0.1512" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01728, 0.02592, 0.03456, 0.0432, 0.05184", \
            "0.02304, 0.03456, 0.04608, 0.0576, 0.06912", \
            "0.0288, 0.0432, 0.0576, 0.072, 0.0864", \
            "0.03456, 0.05184, 0.06912, 0.0864, 0.10368", \
            "0.04032, 0.06048, 0.08064, 0.1008, 0.12096" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0207, 0.03105, 0.0414, 0.05175, 0.0621", \
            "0.0276, 0.0414, 0.0552, 0.069, 0.0828", \
            "0.0345, 0.05175, 0.069, 0.08625, 0.1035", \
            "0.0414, 0.0621, 0.0828, 0.1035, 0.1242", \
            "0.0483, 0.07245, 0.0966, 0.12075, 0.1449" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01656, 0.02484, 0.03312, 0.0414, 0.04968", \
            "0.02208, 0.03312, 0.04416, 0.0552, 0.06624", \
            "0.0276, 0.0414, 0.0552, 0.069, 0.0828", \
            "0.03312, 0.04968, 0.06624, 0.0828, 0.09936", \
            "0.03864, 0.05796, 0.07728, 0.0966, 0.11592" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0222, 0.0333, 0.0444, 0.0555, 0.0666", \
            "0.0296, 0.0444, 0.0592, 0.074, 0.0888", \
            "0.037, 0.0555, 0.074, 0.0925, 0.111", \
            "0.0444, 0.0666, 0.0888, 0.111, 0.1332", \
            "0.0518, 0.0777, 0.1036, 0.1295, 0.1554" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01776, 0.02664, 0.03552, 0.0444, 0.05328", \
            "0.02368, 0.03552, 0.04736, 0.0592, 0.07104", \
            "0.0296, 0.0444, 0.0592, 0.074, 0.0888", \
            "0.03552, 0.05328, 0.07104, 0.0888, 0.10656", \
            "0.04144, 0.06216, 0.08288, 0.1036, 0.12432" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0204, 0.0306, 0.0408, 0.051, 0.0612", \
            "0.0272, 0.0408, 0.0544, 0.068, 0.0816", \
            "0.034, 0.051, 0.068, 0.085, 0.102", \
            "0.0408, 0.0612, 0.0816, 0.102, 0.1224", \
            "0.0476, 0.0714, 0.0952, 0.119, 0.1428" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01632, 0.02448, 0.03264, 0.0408, 0.04896", \
            "0.02176, 0.03264, 0.04352, 0.0544, 0.06528", \
            "0.0272, 0.0408, 0.0544, 0.068, 0.0816", \
            "0.03264, 0.04896, 0.06528, 0.0816, 0.09792", \
            "0.03808, 0.05712, 0.07616, 0.0952, 0.11424" \
          );
        }
      }
    }
  }
}

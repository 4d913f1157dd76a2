/* made-up values for the corner and Verilog tests, not characterised; written by python tests/liberty_cases.py */
library (attune_sf_1p08V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.08;
  nom_temperature : -40;
  operating_conditions (attune_sf_1p08V_m40C) {
    temperature : -40;
    voltage : 1.08;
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
            "0.0147, 0.02205, 0.0294, 0.03675, 0.0441", \
            "0.0196, 0.0294, 0.0392, 0.049, 0.0588", \
            "0.0245, 0.03675, 0.049, 0.06125, 0.0735", \
            "0.0294, 0.0441, 0.0588, 0.0735, 0.0882", \
            "0.0343, 0.05145, 0.0686, 0.08575, 0.1029" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01176, 0.01764, 0.02352, 0.0294, 0.03528", \
            "0.01568, 0.02352, 0.03136, 0.0392, 0.04704", \
            "0.0196, 0.0294, 0.0392, 0.049, 0.0588", \
            "0.02352, 0.03528, 0.04704, 0.0588, 0.07056", \
            "0.02744, 0.04116, 0.05488, 0.0686, 0.08232" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0165, 0.02475, 0.033, 0.04125, 0.0495", \
            "0.022, 0.033, 0.044, 0.055, 0.066", \
            "0.0275, 0.04125, 0.055, 0.06875, 0.0825", \
            "0.033, 0.0495, 0.066, 0.0825, 0.099", \
            "0.0385, 0.05775, 0.077, 0.09625, 0.1155" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0132, 0.0198, 0.0264, 0.033, 0.0396", \
            "0.0176, 0.0264, 0.0352, 0.044, 0.0528", \
            "0.022, 0.033, 0.044, 0.055, 0.066", \
            "0.0264, 0.0396, 0.0528, 0.066, 0.0792", \
            "0.0308, 0.0462, 0.0616, 0.077, 0.0924" \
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
            "0.1386, 0.2079, 0.2772, 0.3465, 0.4158", \
            "0.1848, 0.2772, 0.3696, 0.462, 0.5544", \
            "0.231, 0.3465, 0.462, 0.5775, 0.693", \
            "0.2772, 0.4158, 0.5544, 0.693, 0.8316", \
            "0.3234, 0.4851, 0.6468, 0.8085, 0.9702" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11088, 0.16632, 0.22176, 0.2772, 0.33264", \
            "0.14784, 0.22176, 0.29568, 0.3696, 0.44352", \
            "0.1848, 0.2772, 0.3696, 0.462, 0.5544", \
            "0.22176, 0.33264, 0.44352, 0.5544, 0.66528", \
            "0.25872, 0.38808, 0.51744, 0.6468, 0.77616" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1254, 0.1881, 0.2508, 0.3135, 0.3762", \
            "0.1672, 0.2508, 0.3344, 0.418, 0.5016", \
            "0.209, 0.3135, 0.418, 0.5225, 0.627", \
            "0.2508, 0.3762, 0.5016, 0.627, 0.7524", \
            "0.2926, 0.4389, 0.5852, 0.7315, 0.8778" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.10032, 0.15048, 0.20064, 0.2508, 0.30096", \
            "0.13376, 0.20064, 0.26752, 0.3344, 0.40128", \
            "0.1672, 0.2508, 0.3344, 0.418, 0.5016", \
            "0.20064, 0.30096, 0.40128, 0.5016, 0.60192", \
            "0.23408, 0.35112, 0.46816, 0.5852, 0.70224" \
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
            "0.1353, 0.20295, 0.2706, 0.33825, 0.4059", \
            "0.1804, 0.2706, 0.3608, 0.451, 0.5412", \
            "0.2255, 0.33825, 0.451, 0.56375, 0.6765", \
            "0.2706, 0.4059, 0.5412, 0.6765, 0.8118", \
            "0.3157, 0.47355, 0.6314, 0.78925, 0.9471" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.10824, 0.16236, 0.21648, 0.2706, 0.32472", \
            "0.14432, 0.21648, 0.28864, 0.3608, 0.43296", \
            "0.1804, 0.2706, 0.3608, 0.451, 0.5412", \
            "0.21648, 0.32472, 0.43296, 0.5412, 0.64944", \
            "0.25256, 0.37884, 0.50512, 0.6314, 0.75768" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1299, 0.19485, 0.2598, 0.32475, 0.3897", \
            "0.1732, 0.2598, 0.3464, 0.433, 0.5196", \
            "0.2165, 0.32475, 0.433, 0.54125, 0.6495", \
            "0.2598, 0.3897, 0.5196, 0.6495, 0.7794", \
            "0.3031, 0.45465, 0.6062, 0.75775, 0.9093" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.10392, 0.15588, 0.20784, 0.2598, 0.31176", \
            "0.13856, 0.20784, 0.27712, 0.3464, 0.41568", \
            "0.1732, 0.2598, 0.3464, 0.433, 0.5196", \
            "0.20784, 0.31176, 0.41568, 0.5196, 0.62352", \
            "0.24248, 0.36372, 0.48496, 0.6062, 0.72744" \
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
            "0.132, 0.198, 0.264, 0.33, 0.396", \
            "0.176, 0.264, 0.352, 0.44, 0.528", \
            "0.22, 0.33, 0.44, 0.55, 0.66", \
            "0.264, 0.396, 0.528, 0.66, 0.792", \
            "0.308, 0.462, 0.616, 0.77, 0.924" \
          );
        }
        rise_transition (delay_template_5x5) {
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
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1236, 0.1854, 0.2472, 0.309, 0.3708", \
            "0.1648, 0.2472, 0.3296, 0.412, 0.4944", \
            "0.206, 0.309, 0.412, 0.515, 0.618", \
            "0.2472, 0.3708, 0.4944, 0.618, 0.7416", \
            "0.2884, 0.4326, 0.5768, 0.721, 0.8652" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.09888, 0.14832, 0.19776, 0.2472, 0.29664", \
            "0.13184, 0.19776, 0.26368, 0.3296, 0.39552", \
            "0.1648, 0.2472, 0.3296, 0.412, 0.4944", \
            "0.19776, 0.29664, 0.39552, 0.4944, 0.59328", \
            "0.23072, 0.34608, 0.46144, 0.5768, 0.69216" \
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
            "0.1464, 0.2196, 0.2928, 0.366, 0.4392", \
            "0.1952, 0.2928, 0.3904, 0.488, 0.5856", \
            "0.244, 0.366, 0.488, 0.61, 0.732", \
            "0.2928, 0.4392, 0.5856, 0.732, 0.8784", \
            "0.3416, 0.5124, 0.6832, 0.854, 1.0248" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11712, 0.17568, 0.23424, 0.2928, 0.35136", \
            "0.15616, 0.23424, 0.31232, 0.3904, 0.46848", \
            "0.1952, 0.2928, 0.3904, 0.488, 0.5856", \
            "0.23424, 0.35136, 0.46848, 0.5856, 0.70272", \
            "0.27328, 0.40992, 0.54656, 0.6832, 0.81984" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1356, 0.2034, 0.2712, 0.339, 0.4068", \
            "0.1808, 0.2712, 0.3616, 0.452, 0.5424", \
            "0.226, 0.339, 0.452, 0.565, 0.678", \
            "0.2712, 0.4068, 0.5424, 0.678, 0.8136", \
            "0.3164, 0.4746, 0.6328, 0.791, 0.9492" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.10848, 0.16272, 0.21696, 0.2712, 0.32544", \
            "0.14464, 0.21696, 0.28928, 0.3616, 0.43392", \
            "0.1808, 0.2712, 0.3616, 0.452, 0.5424", \
            "0.21696, 0.32544, 0.43392, 0.5424, 0.65088", \
            "0.25312, 0.37968, 0.50624, 0.6328, 0.75936" \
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
            "0.0813, 0.12195, 0.1626, 0.20325, 0.2439", \
            "0.1084, 0.1626, 0.2168, 0.271, 0.3252", \
            "0.1355, 0.20325, 0.271, 0.33875, 0.4065", \
            "0.1626, 0.2439, 0.3252, 0.4065, 0.4878", \
            "0.1897, 0.28455, 0.3794, 0.47425, 0.5691" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.06504, 0.09756, 0.13008, 0.1626, 0.19512", \
            "0.08672, 0.13008, 0.17344, 0.2168, 0.26016", \
            "0.1084, 0.1626, 0.2168, 0.271, 0.3252", \
            "0.13008, 0.19512, 0.26016, 0.3252, 0.39024", \
            "0.15176, 0.22764, 0.30352, 0.3794, 0.45528" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0765, 0.11475, 0.153, 0.19125, 0.2295", \
            "0.102, 0.153, 0.204, 0.255, 0.306", \
            "0.1275, 0.19125, 0.255, 0.31875, 0.3825", \
            "0.153, 0.2295, 0.306, 0.3825, 0.459", \
            "0.1785, 0.26775, 0.357, 0.44625, 0.5355" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0612, 0.0918, 0.1224, 0.153, 0.1836", \
            "0.0816, 0.1224, 0.1632, 0.204, 0.2448", \
            "0.102, 0.153, 0.204, 0.255, 0.306", \
            "0.1224, 0.1836, 0.2448, 0.306, 0.3672", \
            "0.1428, 0.2142, 0.2856, 0.357, 0.4284" \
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
            "0.0339, 0.05085, 0.0678, 0.08475, 0.1017", \
            "0.0452, 0.0678, 0.0904, 0.113, 0.1356", \
            "0.0565, 0.08475, 0.113, 0.14125, 0.1695", \
            "0.0678, 0.1017, 0.1356, 0.1695, 0.2034", \
            "0.0791, 0.11865, 0.1582, 0.19775, 0.2373" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02712, 0.04068, 0.05424, 0.0678, 0.08136", \
            "0.03616, 0.05424, 0.07232, 0.0904, 0.10848", \
            "0.0452, 0.0678, 0.0904, 0.113, 0.1356", \
            "0.05424, 0.08136, 0.10848, 0.1356, 0.16272", \
            "0.06328, 0.09492, 0.12656, 0.1582, 0.18984" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0378, 0.0567, 0.0756, 0.0945, 0.1134", \
            "0.0504, 0.0756, 0.1008, 0.126, 0.1512", \
            "0.063, 0.0945, 0.126, 0.1575, 0.189", \
            "0.0756, 0.1134, 0.1512, 0.189, 0.2268", \
            "0.0882, 0.1323, 0.1764, 0.2205, 0.2646" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.03024, 0.04536, 0.06048, 0.0756, 0.09072", \
            "0.04032, 0.06048, 0.08064, 0.1008, 0.12096", \
            "0.0504, 0.0756, 0.1008, 0.126, 0.1512", \
            "0.06048, 0.09072, 0.12096, 0.1512, 0.18144", \
            "0.07056, 0.10584, 0.14112, 0.1764, 0.21168" \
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
            "0.0354, 0.0531, 0.0708, 0.0885, 0.1062", \
            "0.0472, 0.0708, 0.0944, 0.118, 0.1416", \
            "0.059, 0.0885, 0.118, 0.1475, 0.177", \
            "0.0708, 0.1062, 0.1416, 0.177, 0.2124", \
            "0.0826, 0.1239, 0.1652, 0.2065, 0.2478" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02832, 0.04248, 0.05664, 0.0708, 0.08496", \
            "0.03776, 0.05664, 0.07552, 0.0944, 0.11328", \
            "0.0472, 0.0708, 0.0944, 0.118, 0.1416", \
            "0.05664, 0.08496, 0.11328, 0.1416, 0.16992", \
            "0.06608, 0.09912, 0.13216, 0.1652, 0.19824" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0372, 0.0558, 0.0744, 0.093, 0.1116", \
            "0.0496, 0.0744, 0.0992, 0.124, 0.1488", \
            "0.062, 0.093, 0.124, 0.155, 0.186", \
            "0.0744, 0.1116, 0.1488, 0.186, 0.2232", \
            "0.0868, 0.1302, 0.1736, 0.217, 0.2604" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02976, 0.04464, 0.05952, 0.0744, 0.08928", \
            "0.03968, 0.05952, 0.07936, 0.0992, 0.11904", \
            "0.0496, 0.0744, 0.0992, 0.124, 0.1488", \
            "0.05952, 0.08928, 0.11904, 0.1488, 0.17856", \
            "0.06944, 0.10416, 0.13888, 0.1736, 0.20832" \
          );
        }
      }
    }
  }
}

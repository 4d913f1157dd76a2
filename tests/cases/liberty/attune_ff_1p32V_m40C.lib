/* made-up values for the corner and Verilog tests, not characterised; written by python tests/liberty_cases.py */
library (attune_ff_1p32V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (attune_ff_1p32V_m40C) {
    temperature : -40;
    voltage : 1.32;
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
            "0.0057, 0.00855, 0.0114, 0.01425, 0.0171", \
            "0.0076, 0.0114, 0.0152, 0.019, 0.0228", \
            "0.0095, 0.01425, 0.019, 0.02375, 0.0285", \
            "0.0114, 0.0171, 0.0228, 0.0285, 0.0342", \
            "0.0133, 0.01995, 0.0266, 0.03325, 0.0399" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00456, 0.00684, 0.00912, 0.0114, 0.01368", \
            "0.00608, 0.00912, 0.01216, 0.0152, 0.01824", \
            "0.0076, 0.0114, 0.0152, 0.019, 0.0228", \
            "0.00912, 0.01368, 0.01824, 0.0228, 0.02736", \
            "0.01064, 0.01596, 0.02128, 0.0266, 0.03192" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0051, 0.00765, 0.0102, 0.01275, 0.0153", \
            "0.0068, 0.0102, 0.0136, 0.017, 0.0204", \
            "0.0085, 0.01275, 0.017, 0.02125, 0.0255", \
            "0.0102, 0.0153, 0.0204, 0.0255, 0.0306", \
            "0.0119, 0.01785, 0.0238, 0.02975, 0.0357" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00408, 0.00612, 0.00816, 0.0102, 0.01224", \
            "0.00544, 0.00816, 0.01088, 0.0136, 0.01632", \
            "0.0068, 0.0102, 0.0136, 0.017, 0.0204", \
            "0.00816, 0.01224, 0.01632, 0.0204, 0.02448", \
            "0.00952, 0.01428, 0.01904, 0.0238, 0.02856" \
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
            "0.0363, 0.05445, 0.0726, 0.09075, 0.1089", \
            "0.0484, 0.0726, 0.0968, 0.121, 0.1452", \
            "0.0605, 0.09075, 0.121, 0.15125, 0.1815", \
            "0.0726, 0.1089, 0.1452, 0.1815, 0.2178", \
            "0.0847, 0.12705, 0.1694, 0.21175, 0.2541" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02904, 0.04356, 0.05808, 0.0726, 0.08712", \
            "0.03872, 0.05808, 0.07744, 0.0968, 0.11616", \
            "0.0484, 0.0726, 0.0968, 0.121, 0.1452", \
            "0.05808, 0.08712, 0.11616, 0.1452, 0.17424", \
            "0.06776, 0.10164, 0.13552, 0.1694, 0.20328" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0327, 0.04905, 0.0654, 0.08175, 0.0981", \
            "0.0436, 0.0654, 0.0872, 0.109, 0.1308", \
            "0.0545, 0.08175, 0.109, 0.13625, 0.1635", \
            "0.0654, 0.0981, 0.1308, 0.1635, 0.1962", \
            "0.0763, 0.11445, 0.1526, 0.19075, 0.2289" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02616, 0.03924, 0.05232, 0.0654, 0.07848", \
            "0.03488, 0.05232, 0.06976, 0.0872, 0.10464", \
            "0.0436, 0.0654, 0.0872, 0.109, 0.1308", \
            "0.05232, 0.07848, 0.10464, 0.1308, 0.15696", \
            "0.06104, 0.09156, 0.12208, 0.1526, 0.18312" \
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
            "0.0348, 0.0522, 0.0696, 0.087, 0.1044", \
            "0.0464, 0.0696, 0.0928, 0.116, 0.1392", \
            "0.058, 0.087, 0.116, 0.145, 0.174", \
            "0.0696, 0.1044, 0.1392, 0.174, 0.2088", \
            "0.0812, 0.1218, 0.1624, 0.203, 0.2436" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02784, 0.04176, 0.05568, 0.0696, 0.08352", \
            "0.03712, 0.05568, 0.07424, 0.0928, 0.11136", \
            "0.0464, 0.0696, 0.0928, 0.116, 0.1392", \
            "0.05568, 0.08352, 0.11136, 0.1392, 0.16704", \
            "0.06496, 0.09744, 0.12992, 0.1624, 0.19488" \
          );
        }
        cell_fall (delay_template_5x5) {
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
        fall_transition (delay_template_5x5) {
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
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.033, 0.0495, 0.066, 0.0825, 0.099", \
            "0.044, 0.066, 0.088, 0.11, 0.132", \
            "0.055, 0.0825, 0.11, 0.1375, 0.165", \
            "0.066, 0.099, 0.132, 0.165, 0.198", \
            "0.077, 0.1155, 0.154, 0.1925, 0.231" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0264, 0.0396, 0.0528, 0.066, 0.0792", \
            "0.0352, 0.0528, 0.0704, 0.088, 0.1056", \
            "0.044, 0.066, 0.088, 0.11, 0.132", \
            "0.0528, 0.0792, 0.1056, 0.132, 0.1584", \
            "0.0616, 0.0924, 0.1232, 0.154, 0.1848" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0318, 0.0477, 0.0636, 0.0795, 0.0954", \
            "0.0424, 0.0636, 0.0848, 0.106, 0.1272", \
            "0.053, 0.0795, 0.106, 0.1325, 0.159", \
            "0.0636, 0.0954, 0.1272, 0.159, 0.1908", \
            "0.0742, 0.1113, 0.1484, 0.1855, 0.2226" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02544, 0.03816, 0.05088, 0.0636, 0.07632", \
            "0.03392, 0.05088, 0.06784, 0.0848, 0.10176", \
            "0.0424, 0.0636, 0.0848, 0.106, 0.1272", \
            "0.05088, 0.07632, 0.10176, 0.1272, 0.15264", \
            "0.05936, 0.08904, 0.11872, 0.1484, 0.17808" \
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
            "0.0693, 0.10395, 0.1386, 0.17325, 0.2079", \
            "0.0924, 0.1386, 0.1848, 0.231, 0.2772", \
            "0.1155, 0.17325, 0.231, 0.28875, 0.3465", \
            "0.1386, 0.2079, 0.2772, 0.3465, 0.4158", \
            "0.1617, 0.24255, 0.3234, 0.40425, 0.4851" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.05544, 0.08316, 0.11088, 0.1386, 0.16632", \
            "0.07392, 0.11088, 0.14784, 0.1848, 0.22176", \
            "0.0924, 0.1386, 0.1848, 0.231, 0.2772", \
            "0.11088, 0.16632, 0.22176, 0.2772, 0.33264", \
            "0.12936, 0.19404, 0.25872, 0.3234, 0.38808" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0642, 0.0963, 0.1284, 0.1605, 0.1926", \
            "0.0856, 0.1284, 0.1712, 0.214, 0.2568", \
            "0.107, 0.1605, 0.214, 0.2675, 0.321", \
            "0.1284, 0.1926, 0.2568, 0.321, 0.3852", \
            "0.1498, 0.2247, 0.2996, 0.3745, 0.4494" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.05136, 0.07704, 0.10272, 0.1284, 0.15408", \
            "0.06848, 0.10272, 0.13696, 0.1712, 0.20544", \
            "0.0856, 0.1284, 0.1712, 0.214, 0.2568", \
            "0.10272, 0.15408, 0.20544, 0.2568, 0.30816", \
            "0.11984, 0.17976, 0.23968, 0.2996, 0.35952" \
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
            "0.0387, 0.05805, 0.0774, 0.09675, 0.1161", \
            "0.0516, 0.0774, 0.1032, 0.129, 0.1548", \
            "0.0645, 0.09675, 0.129, 0.16125, 0.1935", \
            "0.0774, 0.1161, 0.1548, 0.1935, 0.2322", \
            "0.0903, 0.13545, 0.1806, 0.22575, 0.2709" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.03096, 0.04644, 0.06192, 0.0774, 0.09288", \
            "0.04128, 0.06192, 0.08256, 0.1032, 0.12384", \
            "0.0516, 0.0774, 0.1032, 0.129, 0.1548", \
            "0.06192, 0.09288, 0.12384, 0.1548, 0.18576", \
            "0.07224, 0.10836, 0.14448, 0.1806, 0.21672" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0363, 0.05445, 0.0726, 0.09075, 0.1089", \
            "0.0484, 0.0726, 0.0968, 0.121, 0.1452", \
            "0.0605, 0.09075, 0.121, 0.15125, 0.1815", \
            "0.0726, 0.1089, 0.1452, 0.1815, 0.2178", \
            "0.0847, 0.12705, 0.1694, 0.21175, 0.2541" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02904, 0.04356, 0.05808, 0.0726, 0.08712", \
            "0.03872, 0.05808, 0.07744, 0.0968, 0.11616", \
            "0.0484, 0.0726, 0.0968, 0.121, 0.1452", \
            "0.05808, 0.08712, 0.11616, 0.1452, 0.17424", \
            "0.06776, 0.10164, 0.13552, 0.1694, 0.20328" \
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
            "0.0141, 0.02115, 0.0282, 0.03525, 0.0423", \
            "0.0188, 0.0282, 0.0376, 0.047, 0.0564", \
            "0.0235, 0.03525, 0.047, 0.05875, 0.0705", \
            "0.0282, 0.0423, 0.0564, 0.0705, 0.0846", \
            "0.0329, 0.04935, 0.0658, 0.08225, 0.0987" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01128, 0.01692, 0.02256, 0.0282, 0.03384", \
            "0.01504, 0.02256, 0.03008, 0.0376, 0.04512", \
            "0.0188, 0.0282, 0.0376, 0.047, 0.0564", \
            "0.02256, 0.03384, 0.04512, 0.0564, 0.06768", \
            "0.02632, 0.03948, 0.05264, 0.0658, 0.07896" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0135, 0.02025, 0.027, 0.03375, 0.0405", \
            "0.018, 0.027, 0.036, 0.045, 0.054", \
            "0.0225, 0.03375, 0.045, 0.05625, 0.0675", \
            "0.027, 0.0405, 0.054, 0.0675, 0.081", \
            "0.0315, 0.04725, 0.063, 0.07875, 0.0945" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0108, 0.0162, 0.0216, 0.027, 0.0324", \
            "0.0144, 0.0216, 0.0288, 0.036, 0.0432", \
            "0.018, 0.027, 0.036, 0.045, 0.054", \
            "0.0216, 0.0324, 0.0432, 0.054, 0.0648", \
            "0.0252, 0.0378, 0.0504, 0.063, 0.0756" \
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
            "0.0144, 0.0216, 0.0288, 0.036, 0.0432", \
            "0.0192, 0.0288, 0.0384, 0.048, 0.0576", \
            "0.024, 0.036, 0.048, 0.06, 0.072", \
            "0.0288, 0.0432, 0.0576, 0.072, 0.0864", \
            "0.0336, 0.0504, 0.0672, 0.084, 0.1008" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01152, 0.01728, 0.02304, 0.0288, 0.03456", \
            "0.01536, 0.02304, 0.03072, 0.0384, 0.04608", \
            "0.0192, 0.0288, 0.0384, 0.048, 0.0576", \
            "0.02304, 0.03456, 0.04608, 0.0576, 0.06912", \
            "0.02688, 0.04032, 0.05376, 0.0672, 0.08064" \
          );
        }
        cell_fall (delay_template_5x5) {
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
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01056, 0.01584, 0.02112, 0.0264, 0.03168", \
            "0.01408, 0.02112, 0.02816, 0.0352, 0.04224", \
            "0.0176, 0.0264, 0.0352, 0.044, 0.0528", \
            "0.02112, 0.03168, 0.04224, 0.0528, 0.06336", \
            "0.02464, 0.03696, 0.04928, 0.0616, 0.07392" \
          );
        }
      }
    }
  }
}

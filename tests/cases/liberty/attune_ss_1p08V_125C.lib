/* made-up values for the corner and Verilog tests, not characterised; written by python tests/liberty_cases.py */
library (attune_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (attune_ss_1p08V_125C) {
    temperature : 125;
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
            "0.0174, 0.0261, 0.0348, 0.0435, 0.0522", \
            "0.0232, 0.0348, 0.0464, 0.058, 0.0696", \
            "0.029, 0.0435, 0.058, 0.0725, 0.087", \
            "0.0348, 0.0522, 0.0696, 0.087, 0.1044", \
            "0.0406, 0.0609, 0.0812, 0.1015, 0.1218" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01392, 0.02088, 0.02784, 0.0348, 0.04176", \
            "0.01856, 0.02784, 0.03712, 0.0464, 0.05568", \
            "0.0232, 0.0348, 0.0464, 0.058, 0.0696", \
            "0.02784, 0.04176, 0.05568, 0.0696, 0.08352", \
            "0.03248, 0.04872, 0.06496, 0.0812, 0.09744" \
          );
        }
        cell_fall (delay_template_5x5) {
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
        fall_transition (delay_template_5x5) {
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
            "0.1593, 0.23895, 0.3186, 0.39825, 0.4779", \
            "0.2124, 0.3186, 0.4248, 0.531, 0.6372", \
            "0.2655, 0.39825, 0.531, 0.66375, 0.7965", \
            "0.3186, 0.4779, 0.6372, 0.7965, 0.9558", \
            "0.3717, 0.55755, 0.7434, 0.92925, 1.1151" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.12744, 0.19116, 0.25488, 0.3186, 0.38232", \
            "0.16992, 0.25488, 0.33984, 0.4248, 0.50976", \
            "0.2124, 0.3186, 0.4248, 0.531, 0.6372", \
            "0.25488, 0.38232, 0.50976, 0.6372, 0.76464", \
            "0.29736, 0.44604, 0.59472, 0.7434, 0.89208" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1416, 0.2124, 0.2832, 0.354, 0.4248", \
            "0.1888, 0.2832, 0.3776, 0.472, 0.5664", \
            "0.236, 0.354, 0.472, 0.59, 0.708", \
            "0.2832, 0.4248, 0.5664, 0.708, 0.8496", \
            "0.3304, 0.4956, 0.6608, 0.826, 0.9912" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11328, 0.16992, 0.22656, 0.2832, 0.33984", \
            "0.15104, 0.22656, 0.30208, 0.3776, 0.45312", \
            "0.1888, 0.2832, 0.3776, 0.472, 0.5664", \
            "0.22656, 0.33984, 0.45312, 0.5664, 0.67968", \
            "0.26432, 0.39648, 0.52864, 0.6608, 0.79296" \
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
            "0.1527, 0.22905, 0.3054, 0.38175, 0.4581", \
            "0.2036, 0.3054, 0.4072, 0.509, 0.6108", \
            "0.2545, 0.38175, 0.509, 0.63625, 0.7635", \
            "0.3054, 0.4581, 0.6108, 0.7635, 0.9162", \
            "0.3563, 0.53445, 0.7126, 0.89075, 1.0689" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.12216, 0.18324, 0.24432, 0.3054, 0.36648", \
            "0.16288, 0.24432, 0.32576, 0.4072, 0.48864", \
            "0.2036, 0.3054, 0.4072, 0.509, 0.6108", \
            "0.24432, 0.36648, 0.48864, 0.6108, 0.73296", \
            "0.28504, 0.42756, 0.57008, 0.7126, 0.85512" \
          );
        }
        cell_fall (delay_template_5x5) {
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
        fall_transition (delay_template_5x5) {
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
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1491, 0.22365, 0.2982, 0.37275, 0.4473", \
            "0.1988, 0.2982, 0.3976, 0.497, 0.5964", \
            "0.2485, 0.37275, 0.497, 0.62125, 0.7455", \
            "0.2982, 0.4473, 0.5964, 0.7455, 0.8946", \
            "0.3479, 0.52185, 0.6958, 0.86975, 1.0437" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11928, 0.17892, 0.23856, 0.2982, 0.35784", \
            "0.15904, 0.23856, 0.31808, 0.3976, 0.47712", \
            "0.1988, 0.2982, 0.3976, 0.497, 0.5964", \
            "0.23856, 0.35784, 0.47712, 0.5964, 0.71568", \
            "0.27832, 0.41748, 0.55664, 0.6958, 0.83496" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1398, 0.2097, 0.2796, 0.3495, 0.4194", \
            "0.1864, 0.2796, 0.3728, 0.466, 0.5592", \
            "0.233, 0.3495, 0.466, 0.5825, 0.699", \
            "0.2796, 0.4194, 0.5592, 0.699, 0.8388", \
            "0.3262, 0.4893, 0.6524, 0.8155, 0.9786" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11184, 0.16776, 0.22368, 0.2796, 0.33552", \
            "0.14912, 0.22368, 0.29824, 0.3728, 0.44736", \
            "0.1864, 0.2796, 0.3728, 0.466, 0.5592", \
            "0.22368, 0.33552, 0.44736, 0.5592, 0.67104", \
            "0.26096, 0.39144, 0.52192, 0.6524, 0.78288" \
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
            "0.1497, 0.22455, 0.2994, 0.37425, 0.4491", \
            "0.1996, 0.2994, 0.3992, 0.499, 0.5988", \
            "0.2495, 0.37425, 0.499, 0.62375, 0.7485", \
            "0.2994, 0.4491, 0.5988, 0.7485, 0.8982", \
            "0.3493, 0.52395, 0.6986, 0.87325, 1.0479" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11976, 0.17964, 0.23952, 0.2994, 0.35928", \
            "0.15968, 0.23952, 0.31936, 0.3992, 0.47904", \
            "0.1996, 0.2994, 0.3992, 0.499, 0.5988", \
            "0.23952, 0.35928, 0.47904, 0.5988, 0.71856", \
            "0.27944, 0.41916, 0.55888, 0.6986, 0.83832" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1383, 0.20745, 0.2766, 0.34575, 0.4149", \
            "0.1844, 0.2766, 0.3688, 0.461, 0.5532", \
            "0.2305, 0.34575, 0.461, 0.57625, 0.6915", \
            "0.2766, 0.4149, 0.5532, 0.6915, 0.8298", \
            "0.3227, 0.48405, 0.6454, 0.80675, 0.9681" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11064, 0.16596, 0.22128, 0.2766, 0.33192", \
            "0.14752, 0.22128, 0.29504, 0.3688, 0.44256", \
            "0.1844, 0.2766, 0.3688, 0.461, 0.5532", \
            "0.22128, 0.33192, 0.44256, 0.5532, 0.66384", \
            "0.25816, 0.38724, 0.51632, 0.6454, 0.77448" \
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
            "0.0834, 0.1251, 0.1668, 0.2085, 0.2502", \
            "0.1112, 0.1668, 0.2224, 0.278, 0.3336", \
            "0.139, 0.2085, 0.278, 0.3475, 0.417", \
            "0.1668, 0.2502, 0.3336, 0.417, 0.5004", \
            "0.1946, 0.2919, 0.3892, 0.4865, 0.5838" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.06672, 0.10008, 0.13344, 0.1668, 0.20016", \
            "0.08896, 0.13344, 0.17792, 0.2224, 0.26688", \
            "0.1112, 0.1668, 0.2224, 0.278, 0.3336", \
            "0.13344, 0.20016, 0.26688, 0.3336, 0.40032", \
            "0.15568, 0.23352, 0.31136, 0.3892, 0.46704" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0786, 0.1179, 0.1572, 0.1965, 0.2358", \
            "0.1048, 0.1572, 0.2096, 0.262, 0.3144", \
            "0.131, 0.1965, 0.262, 0.3275, 0.393", \
            "0.1572, 0.2358, 0.3144, 0.393, 0.4716", \
            "0.1834, 0.2751, 0.3668, 0.4585, 0.5502" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.06288, 0.09432, 0.12576, 0.1572, 0.18864", \
            "0.08384, 0.12576, 0.16768, 0.2096, 0.25152", \
            "0.1048, 0.1572, 0.2096, 0.262, 0.3144", \
            "0.12576, 0.18864, 0.25152, 0.3144, 0.37728", \
            "0.14672, 0.22008, 0.29344, 0.3668, 0.44016" \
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
            "0.0351, 0.05265, 0.0702, 0.08775, 0.1053", \
            "0.0468, 0.0702, 0.0936, 0.117, 0.1404", \
            "0.0585, 0.08775, 0.117, 0.14625, 0.1755", \
            "0.0702, 0.1053, 0.1404, 0.1755, 0.2106", \
            "0.0819, 0.12285, 0.1638, 0.20475, 0.2457" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02808, 0.04212, 0.05616, 0.0702, 0.08424", \
            "0.03744, 0.05616, 0.07488, 0.0936, 0.11232", \
            "0.0468, 0.0702, 0.0936, 0.117, 0.1404", \
            "0.05616, 0.08424, 0.11232, 0.1404, 0.16848", \
            "0.06552, 0.09828, 0.13104, 0.1638, 0.19656" \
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
            "0.0372, 0.0558, 0.0744, 0.093, 0.1116", \
            "0.0496, 0.0744, 0.0992, 0.124, 0.1488", \
            "0.062, 0.093, 0.124, 0.155, 0.186", \
            "0.0744, 0.1116, 0.1488, 0.186, 0.2232", \
            "0.0868, 0.1302, 0.1736, 0.217, 0.2604" \
          );
        }
        rise_transition (delay_template_5x5) {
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
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0345, 0.05175, 0.069, 0.08625, 0.1035", \
            "0.046, 0.069, 0.092, 0.115, 0.138", \
            "0.0575, 0.08625, 0.115, 0.14375, 0.1725", \
            "0.069, 0.1035, 0.138, 0.1725, 0.207", \
            "0.0805, 0.12075, 0.161, 0.20125, 0.2415" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0276, 0.0414, 0.0552, 0.069, 0.0828", \
            "0.0368, 0.0552, 0.0736, 0.092, 0.1104", \
            "0.046, 0.069, 0.092, 0.115, 0.138", \
            "0.0552, 0.0828, 0.1104, 0.138, 0.1656", \
            "0.0644, 0.0966, 0.1288, 0.161, 0.1932" \
          );
        }
      }
    }
  }
}

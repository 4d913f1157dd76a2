/* made-up values for the corner and Verilog tests, not characterised; written by python tests/liberty_cases.py */
library (attune_ss_1p08V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.08;
  nom_temperature : -40;
  operating_conditions (attune_ss_1p08V_m40C) {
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
            "0.0183, 0.02745, 0.0366, 0.04575, 0.0549", \
            "0.0244, 0.0366, 0.0488, 0.061, 0.0732", \
            "0.0305, 0.04575, 0.061, 0.07625, 0.0915", \
            "0.0366, 0.0549, 0.0732, 0.0915, 0.1098", \
            "0.0427, 0.06405, 0.0854, 0.10675, 0.1281" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01464, 0.02196, 0.02928, 0.0366, 0.04392", \
            "0.01952, 0.02928, 0.03904, 0.0488, 0.05856", \
            "0.0244, 0.0366, 0.0488, 0.061, 0.0732", \
            "0.02928, 0.04392, 0.05856, 0.0732, 0.08784", \
            "0.03416, 0.05124, 0.06832, 0.0854, 0.10248" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0156, 0.0234, 0.0312, 0.039, 0.0468", \
            "0.0208, 0.0312, 0.0416, 0.052, 0.0624", \
            "0.026, 0.039, 0.052, 0.065, 0.078", \
            "0.0312, 0.0468, 0.0624, 0.078, 0.0936", \
            "0.0364, 0.0546, 0.0728, 0.091, 0.1092" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01248, 0.01872, 0.02496, 0.0312, 0.03744", \
            "0.01664, 0.02496, 0.03328, 0.0416, 0.04992", \
            "0.0208, 0.0312, 0.0416, 0.052, 0.0624", \
            "0.02496, 0.03744, 0.04992, 0.0624, 0.07488", \
            "0.02912, 0.04368, 0.05824, 0.0728, 0.08736" \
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
            "0.1512, 0.2268, 0.3024, 0.378, 0.4536", \
            "0.2016, 0.3024, 0.4032, 0.504, 0.6048", \
            "0.252, 0.378, 0.504, 0.63, 0.756", \
            "0.3024, 0.4536, 0.6048, 0.756, 0.9072", \
            "0.3528, 0.5292, 0.7056, 0.882, 1.0584" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.12096, 0.18144, 0.24192, 0.3024, 0.36288", \
            "0.16128, 0.24192, 0.32256, 0.4032, 0.48384", \
            "0.2016, 0.3024, 0.4032, 0.504, 0.6048", \
            "0.24192, 0.36288, 0.48384, 0.6048, 0.72576", \
            "0.28224, 0.42336, 0.56448, 0.7056, 0.84672" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1341, 0.20115, 0.2682, 0.33525, 0.4023", \
            "0.1788, 0.2682, 0.3576, 0.447, 0.5364", \
            "0.2235, 0.33525, 0.447, 0.55875, 0.6705", \
            "0.2682, 0.4023, 0.5364, 0.6705, 0.8046", \
            "0.3129, 0.46935, 0.6258, 0.78225, 0.9387" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.10728, 0.16092, 0.21456, 0.2682, 0.32184", \
            "0.14304, 0.21456, 0.28608, 0.3576, 0.42912", \
            "0.1788, 0.2682, 0.3576, 0.447, 0.5364", \
            "0.21456, 0.32184, 0.42912, 0.5364, 0.64368", \
            "0.25032, 0.37548, 0.50064, 0.6258, 0.75096" \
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
            "0.1458, 0.2187, 0.2916, 0.3645, 0.4374", \
            "0.1944, 0.2916, 0.3888, 0.486, 0.5832", \
            "0.243, 0.3645, 0.486, 0.6075, 0.729", \
            "0.2916, 0.4374, 0.5832, 0.729, 0.8748", \
            "0.3402, 0.5103, 0.6804, 0.8505, 1.0206" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11664, 0.17496, 0.23328, 0.2916, 0.34992", \
            "0.15552, 0.23328, 0.31104, 0.3888, 0.46656", \
            "0.1944, 0.2916, 0.3888, 0.486, 0.5832", \
            "0.23328, 0.34992, 0.46656, 0.5832, 0.69984", \
            "0.27216, 0.40824, 0.54432, 0.6804, 0.81648" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1389, 0.20835, 0.2778, 0.34725, 0.4167", \
            "0.1852, 0.2778, 0.3704, 0.463, 0.5556", \
            "0.2315, 0.34725, 0.463, 0.57875, 0.6945", \
            "0.2778, 0.4167, 0.5556, 0.6945, 0.8334", \
            "0.3241, 0.48615, 0.6482, 0.81025, 0.9723" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11112, 0.16668, 0.22224, 0.2778, 0.33336", \
            "0.14816, 0.22224, 0.29632, 0.3704, 0.44448", \
            "0.1852, 0.2778, 0.3704, 0.463, 0.5556", \
            "0.22224, 0.33336, 0.44448, 0.5556, 0.66672", \
            "0.25928, 0.38892, 0.51856, 0.6482, 0.77784" \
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
            "0.1422, 0.2133, 0.2844, 0.3555, 0.4266", \
            "0.1896, 0.2844, 0.3792, 0.474, 0.5688", \
            "0.237, 0.3555, 0.474, 0.5925, 0.711", \
            "0.2844, 0.4266, 0.5688, 0.711, 0.8532", \
            "0.3318, 0.4977, 0.6636, 0.8295, 0.9954" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11376, 0.17064, 0.22752, 0.2844, 0.34128", \
            "0.15168, 0.22752, 0.30336, 0.3792, 0.45504", \
            "0.1896, 0.2844, 0.3792, 0.474, 0.5688", \
            "0.22752, 0.34128, 0.45504, 0.5688, 0.68256", \
            "0.26544, 0.39816, 0.53088, 0.6636, 0.79632" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1323, 0.19845, 0.2646, 0.33075, 0.3969", \
            "0.1764, 0.2646, 0.3528, 0.441, 0.5292", \
            "0.2205, 0.33075, 0.441, 0.55125, 0.6615", \
            "0.2646, 0.3969, 0.5292, 0.6615, 0.7938", \
            "0.3087, 0.46305, 0.6174, 0.77175, 0.9261" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.10584, 0.15876, 0.21168, 0.2646, 0.31752", \
            "0.14112, 0.21168, 0.28224, 0.3528, 0.42336", \
            "0.1764, 0.2646, 0.3528, 0.441, 0.5292", \
            "0.21168, 0.31752, 0.42336, 0.5292, 0.63504", \
            "0.24696, 0.37044, 0.49392, 0.6174, 0.74088" \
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
            "0.1605, 0.24075, 0.321, 0.40125, 0.4815", \
            "0.214, 0.321, 0.428, 0.535, 0.642", \
            "0.2675, 0.40125, 0.535, 0.66875, 0.8025", \
            "0.321, 0.4815, 0.642, 0.8025, 0.963", \
            "0.3745, 0.56175, 0.749, 0.93625, 1.1235" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1284, 0.1926, 0.2568, 0.321, 0.3852", \
            "0.1712, 0.2568, 0.3424, 0.428, 0.5136", \
            "0.214, 0.321, 0.428, 0.535, 0.642", \
            "0.2568, 0.3852, 0.5136, 0.642, 0.7704", \
            "0.2996, 0.4494, 0.5992, 0.749, 0.8988" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.1482, 0.2223, 0.2964, 0.3705, 0.4446", \
            "0.1976, 0.2964, 0.3952, 0.494, 0.5928", \
            "0.247, 0.3705, 0.494, 0.6175, 0.741", \
            "0.2964, 0.4446, 0.5928, 0.741, 0.8892", \
            "0.3458, 0.5187, 0.6916, 0.8645, 1.0374" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11856, 0.17784, 0.23712, 0.2964, 0.35568", \
            "0.15808, 0.23712, 0.31616, 0.3952, 0.47424", \
            "0.1976, 0.2964, 0.3952, 0.494, 0.5928", \
            "0.23712, 0.35568, 0.47424, 0.5928, 0.71136", \
            "0.27664, 0.41496, 0.55328, 0.6916, 0.82992" \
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
            "0.09, 0.135, 0.18, 0.225, 0.27", \
            "0.12, 0.18, 0.24, 0.3, 0.36", \
            "0.15, 0.225, 0.3, 0.375, 0.45", \
            "0.18, 0.27, 0.36, 0.45, 0.54", \
            "0.21, 0.315, 0.42, 0.525, 0.63" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.072, 0.108, 0.144, 0.18, 0.216", \
            "0.096, 0.144, 0.192, 0.24, 0.288", \
            "0.12, 0.18, 0.24, 0.3, 0.36", \
            "0.144, 0.216, 0.288, 0.36, 0.432", \
            "0.168, 0.252, 0.336, 0.42, 0.504" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0849, 0.12735, 0.1698, 0.21225, 0.2547", \
            "0.1132, 0.1698, 0.2264, 0.283, 0.3396", \
            "0.1415, 0.21225, 0.283, 0.35375, 0.4245", \
            "0.1698, 0.2547, 0.3396, 0.4245, 0.5094", \
            "0.1981, 0.29715, 0.3962, 0.49525, 0.5943" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.06792, 0.10188, 0.13584, 0.1698, 0.20376", \
            "0.09056, 0.13584, 0.18112, 0.2264, 0.27168", \
            "0.1132, 0.1698, 0.2264, 0.283, 0.3396", \
            "0.13584, 0.20376, 0.27168, 0.3396, 0.40752", \
            "0.15848, 0.23772, 0.31696, 0.3962, 0.47544" \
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
            "0.0366, 0.0549, 0.0732, 0.0915, 0.1098", \
            "0.0488, 0.0732, 0.0976, 0.122, 0.1464", \
            "0.061, 0.0915, 0.122, 0.1525, 0.183", \
            "0.0732, 0.1098, 0.1464, 0.183, 0.2196", \
            "0.0854, 0.1281, 0.1708, 0.2135, 0.2562" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02928, 0.04392, 0.05856, 0.0732, 0.08784", \
            "0.03904, 0.05856, 0.07808, 0.0976, 0.11712", \
            "0.0488, 0.0732, 0.0976, 0.122, 0.1464", \
            "0.05856, 0.08784, 0.11712, 0.1464, 0.17568", \
            "0.06832, 0.10248, 0.13664, 0.1708, 0.20496" \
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
            "0.0393, 0.05895, 0.0786, 0.09825, 0.1179", \
            "0.0524, 0.0786, 0.1048, 0.131, 0.1572", \
            "0.0655, 0.09825, 0.131, 0.16375, 0.1965", \
            "0.0786, 0.1179, 0.1572, 0.1965, 0.2358", \
            "0.0917, 0.13755, 0.1834, 0.22925, 0.2751" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.03144, 0.04716, 0.06288, 0.0786, 0.09432", \
            "0.04192, 0.06288, 0.08384, 0.1048, 0.12576", \
            "0.0524, 0.0786, 0.1048, 0.131, 0.1572", \
            "0.06288, 0.09432, 0.12576, 0.1572, 0.18864", \
            "0.07336, 0.11004, 0.14672, 0.1834, 0.22008" \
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
}

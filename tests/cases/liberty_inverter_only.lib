/* made-up values for the corner and Verilog tests, not characterised; written by python tests/liberty_cases.py */
library (attune_inverter_only) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.08;
  nom_temperature : -40;
  operating_conditions (attune_inverter_only) {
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
}

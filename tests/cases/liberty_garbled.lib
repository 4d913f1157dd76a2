/* made-up Liberty cut off inside a table, for the reader's error test */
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

/*
 * -----------------------------------------------------------------------------
 * charlib_hand.lib
 * sg13g2_nand2_1 as CharLib writes it, slews as full ramps
 * -----------------------------------------------------------------------------
 */

library (charlib_sg13g2_nand2_1) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s-%d";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kOhm";
  leakage_power_unit : "1pW";
  capacitive_load_unit : "1pF";
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25.0;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.031, 0.161");
    index_2 ("0.001, 0.0234");
  }
  cell (SG13G2_NAND2_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.002700;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002800;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      function : "(!(A&B))";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          index_1 ("0.031, 0.161");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.02202, 0.04404", \
            "0.03303, 0.05505");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.031, 0.161");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0088, 0.0445", \
            "0.0206, 0.072");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.031, 0.161");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.02198, 0.04396", \
            "0.03297, 0.05495");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.031, 0.161");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00899, 0.04495", \
            "0.01798, 0.05394");
        }
      }
    }
  }
}

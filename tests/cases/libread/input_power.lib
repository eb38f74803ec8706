/*
 * -----------------------------------------------------------------------------
 * input_power.lib
 * sg13g2_inv_1 with a slew-only input pin power group
 * -----------------------------------------------------------------------------
 */

library (sg13g2_stdcell_libread_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60.0937;
    leakage_power () {
      value : 40.6588;
      when : "!A";
    }
    leakage_power () {
      value : 79.5287;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.008181");
          values ("0.0194019, 0.0402287", "0.0392556, 0.0726818");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.008181");
          values ("0.0180336, 0.0347333", "0.0386562, 0.0680361");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00374704;
      rise_capacitance : 0.00374667;
      fall_capacitance : 0.00374741;
      internal_power () {
        rise_power (passive_POWER_2x1) {
          index_1 ("0.0186, 0.0966");
          values ("0.000412, 0.000437");
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.0186, 0.0966");
          values ("-0.000398, -0.000421");
        }
      }
    }
  }
}

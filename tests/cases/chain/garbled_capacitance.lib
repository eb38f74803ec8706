/*
 * -----------------------------------------------------------------------------
 * garbled_capacitance.lib
 * sg13g2_inv_1 with a unit inside rise_capacitance
 * -----------------------------------------------------------------------------
 */

library (sg13g2_stdcell_chain_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  cell (sg13g2_inv_1) {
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
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.008181");
          values ("0.0111077, 0.0394551", "0.0283105, 0.0493919");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.008181");
          values ("0.0180336, 0.0347333", "0.0386562, 0.0680361");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.008181");
          values ("0.00841142, 0.0292124", "0.0241755, 0.0400829");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00374366;
      rise_capacitance : 3.744ff;
      fall_capacitance : 0.00374338;
    }
  }
}

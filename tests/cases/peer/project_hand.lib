/*
 * -----------------------------------------------------------------------------
 * project_hand.lib
 * sg13g2_nand2_1 on a refined grid, as the project writes it
 * -----------------------------------------------------------------------------
 */

library (sg13g2_stdcell_peer_case_fresh) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.004, 0.0234");
          values ("0.02, 0.025, 0.04", "0.024, 0.029, 0.044", "0.03, 0.035, 0.05");
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.004, 0.0234");
          values ("0.01, 0.015, 0.05", "0.012, 0.017, 0.052", "0.02, 0.025, 0.06");
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.004, 0.0234");
          values ("0.02, 0.025, 0.04", "0.024, 0.029, 0.044", "0.03, 0.035, 0.05");
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.004, 0.0234");
          values ("0.01, 0.015, 0.05", "0.012, 0.017, 0.052", "0.02, 0.025, 0.06");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.004, 0.0234");
          values ("1, 1, 1", "1, 1, 1", "1, 1, 1");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.004, 0.0234");
          values ("0.02, 0.025, 0.04", "0.024, 0.029, 0.044", "0.03, 0.035, 0.05");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0037;
    }
    pin (B) {
      direction : "input";
    }
  }
}

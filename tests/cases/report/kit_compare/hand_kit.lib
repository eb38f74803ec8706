/*
 * hand_kit
 * Hand-written test input for tests/test_report.py, standing for the kit Liberty of
 * every corner. Each table holds two slews at one load, all on the written 2x2 grid.
 */

library (hand_kit) {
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
        cell_rise (TIMING_DELAY_2x1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001");
          values ("0.020", "0.030");
        }
        rise_transition (TIMING_DELAY_2x1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001");
          values ("0.010", "0.028");
        }
        cell_fall (TIMING_DELAY_2x1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001");
          values ("0.018", "0.039");
        }
        fall_transition (TIMING_DELAY_2x1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001");
          values ("0.010", "0.020");
        }
      }
    }
  }
  cell (sg13g2_a221oi_1) {
    pin (Y) {
      direction : "output";
      function : "!(((A1&A2)|(B1&B2))|C1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001");
          values ("0.020", "0.030");
        }
        rise_transition (TIMING_DELAY_2x1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001");
          values ("0.012", "0.025");
        }
        cell_fall (TIMING_DELAY_2x1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001");
          values ("0.025", "0.035");
        }
        fall_transition (TIMING_DELAY_2x1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001");
          values ("0.008", "0.025");
        }
      }
    }
  }
}

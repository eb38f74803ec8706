/*
 * sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed
 * Written by make_case.py beside it. Do not edit.
 */

library (sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (sg13g2_mux2_1) {
    area : 12.7;
    pin (A0) {
      direction : input;
      capacitance : 0.003;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (S) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.121, 0.162", "0.142, 0.183");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.111, 0.152", "0.132, 0.173");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.022, 0.064", "0.033, 0.075");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.054", "0.029, 0.063");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "(!A0*A1)";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.212, 0.253", "0.233, 0.274");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.201, 0.242", "0.222, 0.263");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.023, 0.065", "0.034, 0.076");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.021, 0.055", "0.03, 0.064");
        }
      }
    }
  }
}

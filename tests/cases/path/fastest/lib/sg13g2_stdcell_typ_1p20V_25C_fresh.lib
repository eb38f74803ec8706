/*
 * sg13g2_stdcell_typ_1p20V_25C_fresh
 * Written by make_case.py beside it. Do not edit.
 */

library (sg13g2_stdcell_typ_1p20V_25C_fresh) {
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
          values ("0.11, 0.15", "0.13, 0.17");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.14", "0.12, 0.16");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.06", "0.03, 0.07");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.018, 0.05", "0.026, 0.058");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "(!A0*A1)";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.2, 0.24", "0.22, 0.26");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.19, 0.23", "0.21, 0.25");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.021, 0.061", "0.031, 0.071");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.019, 0.051", "0.027, 0.059");
        }
      }
    }
  }
}

/* made up, for the reader; { braces } inside a comment must be skipped */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1");
  }
  cell (made_and) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      internal_power () {
        when : "!B";
        rise_power (passive_2) {
          values ("0.003, 0.004");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (X) {
      direction : output;
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.1");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("0.25");
        }
      }
    }
  }
  cell ("made_inv") {
    area : 3.6288;
    pin (A) {
      direction : input;
    }
  }
}

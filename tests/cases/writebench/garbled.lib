/* slow_a.lib with the semicolon after the timing_type of WE missing. */
library (writebench_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (width_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 2");
  }
  cell (cfgbit) {
    pin (D) {
      direction : input;
    }
    pin (WE) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width
        rise_constraint (width_template_3) {
          index_1 ("0.02, 0.2, 2");
          values ( \
            "0.2, 0.31, 0.5" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "WE";
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          values ( \
            "0.1, 0.8", \
            "0.6, 1.4" \
          );
        }
      }
    }
  }
}

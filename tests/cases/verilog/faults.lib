/* Variants of the made-up cell andn2, one fault to a cell, for tests/test_verilog.py. */
library (faults) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2, 0.6, 2");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  lu_table_template (constraint_template_5x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.06, 0.2, 0.6, 2");
    index_2 ("0.02, 0.06, 0.2, 0.6, 2");
  }
  /* 0.061 ns in place of 0.06 ns */
  cell (no_slew) {
    pin (A) {
      direction : "input";
      capacitance : 0.00204;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00231;
    }
    pin (Y) {
      direction : "output";
      function : "A & !B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.061, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0913, 0.0998, 0.1288, 0.2111, 0.4984", \
            "0.10471, 0.11321, 0.14221, 0.22451, 0.51181", \
            "0.1485, 0.157, 0.186, 0.2683, 0.5556", \
            "0.2732, 0.2817, 0.3107, 0.393, 0.6803", \
            "0.7079, 0.7164, 0.7454, 0.8277, 1.115" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.061, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0985, 0.1046, 0.1252, 0.1835, 0.3868", \
            "0.10863, 0.11473, 0.13533, 0.19363, 0.39693", \
            "0.1413, 0.1474, 0.168, 0.2263, 0.4296", \
            "0.234, 0.2401, 0.2607, 0.319, 0.5223", \
            "0.5567, 0.5628, 0.5834, 0.6417, 0.845" \
          );
        }
      }
    }
  }
  /* 0.0101 pF in place of 0.01 pF */
  cell (no_load) {
    pin (A) {
      direction : "input";
      capacitance : 0.00204;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00231;
    }
    pin (Y) {
      direction : "output";
      function : "A & !B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.0101, 0.03, 0.1");
          values ( \
            "0.0913, 0.0998, 0.12921, 0.2111, 0.4984", \
            "0.1044, 0.1129, 0.14231, 0.2242, 0.5115", \
            "0.1485, 0.157, 0.18641, 0.2683, 0.5556", \
            "0.2732, 0.2817, 0.31111, 0.393, 0.6803", \
            "0.7079, 0.7164, 0.74581, 0.8277, 1.115" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.0101, 0.03, 0.1");
          values ( \
            "0.0985, 0.1046, 0.12549, 0.1835, 0.3868", \
            "0.1084, 0.1145, 0.13539, 0.1934, 0.3967", \
            "0.1413, 0.1474, 0.16829, 0.2263, 0.4296", \
            "0.234, 0.2401, 0.26099, 0.319, 0.5223", \
            "0.5567, 0.5628, 0.58369, 0.6417, 0.845" \
          );
        }
      }
    }
  }
  /* no cell_fall table */
  cell (missing_table) {
    pin (A) {
      direction : "input";
      capacitance : 0.00204;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00231;
    }
    pin (Y) {
      direction : "output";
      function : "A & !B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0913, 0.0998, 0.1288, 0.2111, 0.4984", \
            "0.1044, 0.1129, 0.1419, 0.2242, 0.5115", \
            "0.1485, 0.157, 0.186, 0.2683, 0.5556", \
            "0.2732, 0.2817, 0.3107, 0.393, 0.6803", \
            "0.7079, 0.7164, 0.7454, 0.8277, 1.115" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0762, 0.0869, 0.1236, 0.2279, 0.5922", \
            "0.0809, 0.0916, 0.1283, 0.2326, 0.5969", \
            "0.0956, 0.1063, 0.143, 0.2473, 0.6116", \
            "0.1363, 0.147, 0.1837, 0.288, 0.6523", \
            "0.277, 0.2877, 0.3244, 0.4287, 0.793" \
          );
        }
      }
    }
  }
  /* Y = A & B */
  cell (wrong_function) {
    pin (A) {
      direction : "input";
      capacitance : 0.00204;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00231;
    }
    pin (Y) {
      direction : "output";
      function : "A & B";
    }
  }
  /* hold of A after B rises of -0.0001 ns at 0.06 ns on both slews */
  cell (negative_hold) {
    pin (A) {
      direction : "input";
      capacitance : 0.00204;
      timing () {
        related_pin : "B";
        timing_type : hold_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.02, 0.06, 0.2, 0.6, 2");
          values ( \
            "-0.0037, -0.0034, -0.0031, -0.0028, -0.0025", \
            "-0.0022, -0.0001, -0.0016, -0.0013, -0.001", \
            "0.0013, 0.0016, 0.0019, 0.0022, 0.0025", \
            "0.01, 0.0103, 0.0106, 0.0109, 0.0112", \
            "0.0387, 0.039, 0.0393, 0.0396, 0.0399" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00231;
    }
    pin (Y) {
      direction : "output";
      function : "A & !B";
    }
  }
}

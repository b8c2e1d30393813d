/* Made-up cell andn2 (Y = A & !B) on the characterisation grid, for tests/test_verilog.py. */
library (made_up_typ_1p20V_25C) {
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
  cell (andn2) {
    area : 7.2576;
    leakage_power () {
      value : 61.2;
      when : "!A & !B";
    }
    leakage_power () {
      value : 74.9;
      when : "A & !B";
    }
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
      max_capacitance : 0.1;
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
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0807, 0.0956, 0.147, 0.2933, 0.8046", \
            "0.0862, 0.1011, 0.1525, 0.2988, 0.8101", \
            "0.1037, 0.1186, 0.17, 0.3163, 0.8276", \
            "0.1524, 0.1673, 0.2187, 0.365, 0.8763", \
            "0.3211, 0.336, 0.3874, 0.5337, 1.045" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0985, 0.1046, 0.1252, 0.1835, 0.3868", \
            "0.1084, 0.1145, 0.1351, 0.1934, 0.3967", \
            "0.1413, 0.1474, 0.168, 0.2263, 0.4296", \
            "0.234, 0.2401, 0.2607, 0.319, 0.5223", \
            "0.5567, 0.5628, 0.5834, 0.6417, 0.845" \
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
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0773, 0.0858, 0.1148, 0.1971, 0.4844", \
            "0.0904, 0.0989, 0.1279, 0.2102, 0.4975", \
            "0.1345, 0.143, 0.172, 0.2543, 0.5416", \
            "0.2592, 0.2677, 0.2967, 0.379, 0.6663", \
            "0.6939, 0.7024, 0.7314, 0.8137, 1.101" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0667, 0.0816, 0.133, 0.2793, 0.7906", \
            "0.0722, 0.0871, 0.1385, 0.2848, 0.7961", \
            "0.0897, 0.1046, 0.156, 0.3023, 0.8136", \
            "0.1384, 0.1533, 0.2047, 0.351, 0.8623", \
            "0.3071, 0.322, 0.3734, 0.5197, 1.031" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0845, 0.0906, 0.1112, 0.1695, 0.3728", \
            "0.0944, 0.1005, 0.1211, 0.1794, 0.3827", \
            "0.1273, 0.1334, 0.154, 0.2123, 0.4156", \
            "0.22, 0.2261, 0.2467, 0.305, 0.5083", \
            "0.5427, 0.5488, 0.5694, 0.6277, 0.831" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0622, 0.0729, 0.1096, 0.2139, 0.5782", \
            "0.0669, 0.0776, 0.1143, 0.2186, 0.5829", \
            "0.0816, 0.0923, 0.129, 0.2333, 0.5976", \
            "0.1223, 0.133, 0.1697, 0.274, 0.6383", \
            "0.263, 0.2737, 0.3104, 0.4147, 0.779" \
          );
        }
      }
    }
  }
}

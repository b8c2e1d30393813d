/* Stand-in for lib/glueswitch_typ_1p20V_25C.lib with made-up delays on 2 x 2 tables, for the models' testbench in tests/test_verilog.py. */
library (release1_stand_in) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06");
    index_2 ("0.003, 0.01");
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.06");
    index_2 ("0.02, 0.06");
  }
  lu_table_template (width_template_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.06");
  }
  cell (cfgbit) {
    area : 36.288;
    pin (D) {
      direction : "input";
      capacitance : 0.00187;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.02, 0.06");
          values ( \
            "0.0412, 0.0538", \
            "0.0587, 0.0713" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.02, 0.06");
          values ( \
            "0.0391, 0.0502", \
            "0.0556, 0.0671" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.02, 0.06");
          values ( \
            "0.0123, 0.0071", \
            "0.0094, 0" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.02, 0.06");
          values ( \
            "0.0188, 0.0102", \
            "0.0147, 0.0031" \
          );
        }
      }
    }
    pin (WE) {
      direction : "input";
      capacitance : 0.00342;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width;
        rise_constraint (width_template_2) {
          index_1 ("0.02, 0.06");
          values ( \
            "0.1012, 0.1187" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.1605, 0.1895", \
            "0.1736, 0.2026" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.1653, 0.1859", \
            "0.1752, 0.1958" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.1695, 0.1985", \
            "0.1826, 0.2116" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.1743, 0.1949", \
            "0.1842, 0.2048" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.1365, 0.1655", \
            "0.1496, 0.1786" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.1413, 0.1619", \
            "0.1512, 0.1718" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.1455, 0.1745", \
            "0.1586, 0.1876" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.1503, 0.1709", \
            "0.1602, 0.1808" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "WE";
      data_in : "D";
    }
  }
  cell (rmux4_lr) {
    area : 38.1024;
    pin (I0) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (I1) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (I2) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (I3) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (S0) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (S0_N) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (S1) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (S1_N) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (Z) {
      direction : "output";
      function : "(!S1 & !S0 & I0) | (!S1 & S0 & I1) | (S1 & !S0 & I2) | (S1 & S0 & I3)";
      timing () {
        related_pin : "I0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3195, 0.3485", \
            "0.3326, 0.3616" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3243, 0.3449", \
            "0.3342, 0.3548" \
          );
        }
      }
      timing () {
        related_pin : "I1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3325, 0.3615", \
            "0.3456, 0.3746" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3373, 0.3579", \
            "0.3472, 0.3678" \
          );
        }
      }
      timing () {
        related_pin : "I2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3455, 0.3745", \
            "0.3586, 0.3876" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3503, 0.3709", \
            "0.3602, 0.3808" \
          );
        }
      }
      timing () {
        related_pin : "I3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3585, 0.3875", \
            "0.3716, 0.4006" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3633, 0.3839", \
            "0.3732, 0.3938" \
          );
        }
      }
      timing () {
        related_pin : "S0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!I0 & I1 & !S1";
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3525, 0.3815", \
            "0.3656, 0.3946" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3573, 0.3779", \
            "0.3672, 0.3878" \
          );
        }
      }
      timing () {
        related_pin : "S0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "I0 & !I1 & !S1";
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3745, 0.4035", \
            "0.3876, 0.4166" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3793, 0.3999", \
            "0.3892, 0.4098" \
          );
        }
      }
      timing () {
        related_pin : "S0";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3805, 0.4095", \
            "0.3936, 0.4226" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3853, 0.4059", \
            "0.3952, 0.4158" \
          );
        }
      }
      timing () {
        related_pin : "S1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!(I1 | !I3) & S0";
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3365, 0.3655", \
            "0.3496, 0.3786" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3413, 0.3619", \
            "0.3512, 0.3718" \
          );
        }
      }
      timing () {
        related_pin : "S1";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3455, 0.3745", \
            "0.3586, 0.3876" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.3503, 0.3709", \
            "0.3602, 0.3808" \
          );
        }
      }
    }
  }
  cell (pnor8_sl) {
    area : 39.9168;
    pin (A0) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (A5) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (A6) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (A7) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (SL) {
      direction : "input";
      capacitance : 0.00158;
    }
    pin (Z) {
      direction : "output";
      function : "!(A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | SL)";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2235, 0.2525", \
            "0.2366, 0.2656" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2283, 0.2489", \
            "0.2382, 0.2588" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2305, 0.2595", \
            "0.2436, 0.2726" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2353, 0.2559", \
            "0.2452, 0.2658" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2375, 0.2665", \
            "0.2506, 0.2796" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2423, 0.2629", \
            "0.2522, 0.2728" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2445, 0.2735", \
            "0.2576, 0.2866" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2493, 0.2699", \
            "0.2592, 0.2798" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2515, 0.2805", \
            "0.2646, 0.2936" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2563, 0.2769", \
            "0.2662, 0.2868" \
          );
        }
      }
      timing () {
        related_pin : "A5";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2585, 0.2875", \
            "0.2716, 0.3006" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2633, 0.2839", \
            "0.2732, 0.2938" \
          );
        }
      }
      timing () {
        related_pin : "A6";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2655, 0.2945", \
            "0.2786, 0.3076" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2703, 0.2909", \
            "0.2802, 0.3008" \
          );
        }
      }
      timing () {
        related_pin : "A7";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2725, 0.3015", \
            "0.2856, 0.3146" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2773, 0.2979", \
            "0.2872, 0.3078" \
          );
        }
      }
      timing () {
        related_pin : "SL";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2795, 0.3085", \
            "0.2926, 0.3216" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ( \
            "0.2843, 0.3049", \
            "0.2942, 0.3148" \
          );
        }
      }
    }
  }
}

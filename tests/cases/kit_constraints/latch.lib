library (latch) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.06, 0.2, 0.6");
    index_2 ("0.06, 0.2, 0.6");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.06, 0.2, 0.6");
  }
  lu_table_template (swapped_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.06, 0.2, 0.6");
    index_2 ("0.06, 0.2, 0.6");
  }
  lu_table_template (offgrid_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.06, 0.3, 0.6");
    index_2 ("0.06, 0.3, 0.6");
  }
  lu_table_template (short_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.06, 0.2, 0.5999");
    index_2 ("0.06, 0.2, 0.5999");
  }
  cell (latch_a) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.31, 0.41, 0.51", "0.32, 0.35, 0.45", "0.33, 0.36, 0.39");
        }
        fall_constraint (constraint_3x3) {
          values ("0.21, 0.41, 0.51", "0.22, 0.24, 0.45", "0.23, 0.26, 0.27");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.25, -0.4, -0.5", "-0.26, -0.28, -0.4", "-0.27, -0.29, -0.33");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.15, -0.4, -0.5", "-0.16, -0.17, -0.4", "-0.17, -0.18, -0.19");
        }
      }
    }
    pin (EN) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "EN";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.5, 0.6, 0.8");
        }
        fall_constraint (width_3) {
          values ("0.9, 1.0, 1.1");
        }
      }
    }
  }
  cell (latch_b) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "EN";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.15, -0.4, -0.5", "-0.16, -0.17, -0.4", "-0.17, -0.18, -0.19");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.25, -0.4, -0.5", "-0.26, -0.28, -0.4", "-0.27, -0.29, -0.33");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.21, 0.41, 0.51", "0.22, 0.24, 0.45", "0.23, 0.26, 0.27");
        }
        fall_constraint (constraint_3x3) {
          values ("0.31, 0.41, 0.51", "0.32, 0.35, 0.45", "0.33, 0.36, 0.39");
        }
      }
    }
    pin (EN) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "EN";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.4, 0.5, 0.6");
        }
        rise_constraint (width_3) {
          values ("0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (nowidth) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.31, 0.41, 0.51", "0.32, 0.35, 0.45", "0.33, 0.36, 0.39");
        }
        fall_constraint (constraint_3x3) {
          values ("0.21, 0.41, 0.51", "0.22, 0.24, 0.45", "0.23, 0.26, 0.27");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.25, -0.4, -0.5", "-0.26, -0.28, -0.4", "-0.27, -0.29, -0.33");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.15, -0.4, -0.5", "-0.16, -0.17, -0.4", "-0.17, -0.18, -0.19");
        }
      }
    }
    pin (EN) {
      direction : input;
      clock : true;
    }
  }
  cell (nofall) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.31, 0.41, 0.51", "0.32, 0.35, 0.45", "0.33, 0.36, 0.39");
        }
      }
    }
  }
  cell (swapped) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (swapped_3x3) {
          values ("0.31, 0.41, 0.51", "0.32, 0.35, 0.45", "0.33, 0.36, 0.39");
        }
        fall_constraint (swapped_3x3) {
          values ("0.21, 0.41, 0.51", "0.22, 0.24, 0.45", "0.23, 0.26, 0.27");
        }
      }
    }
  }
  cell (offgrid) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (offgrid_3x3) {
          values ("0.31, 0.41, 0.51", "0.32, 0.35, 0.45", "0.33, 0.36, 0.39");
        }
        fall_constraint (offgrid_3x3) {
          values ("0.21, 0.41, 0.51", "0.22, 0.24, 0.45", "0.23, 0.26, 0.27");
        }
      }
    }
  }
  cell (short) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (short_3x3) {
          values ("0.31, 0.41, 0.51", "0.32, 0.35, 0.45", "0.33, 0.36, 0.39");
        }
        fall_constraint (short_3x3) {
          values ("0.21, 0.41, 0.51", "0.22, 0.24, 0.45", "0.23, 0.26, 0.27");
        }
      }
    }
  }
}

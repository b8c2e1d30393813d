library (two_input) {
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06");
    index_2 ("0.003, 0.01");
  }
  cell (pick2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ("0.1, 0.2", "0.3, 0.25");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ("0.1, 0.2", "0.3, 0.35");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ("0.1, 0.2", "0.3, 0.45");
        }
      }
    }
  }
  cell (nofall) {
    pin (A) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.003, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (offgrid) {
    pin (A) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.07");
          index_2 ("0.003, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.07");
          index_2 ("0.003, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}

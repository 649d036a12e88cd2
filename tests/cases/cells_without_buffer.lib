library (cells_without_buffer) {
  comment : "made-up round values with no buffer cell, which ABC cannot map onto";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  default_max_transition : 2;
  operating_conditions (invented) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : invented;
  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
  cell (sg13g2_inv_1) {
    area : 5.0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.02, 0.22", "0.12, 0.42");
        }
        rise_transition (grid_2x2) {
          values ("0.03, 0.23", "0.13, 0.43");
        }
        cell_fall (grid_2x2) {
          values ("0.03, 0.23", "0.12, 0.43");
        }
        fall_transition (grid_2x2) {
          values ("0.04, 0.24", "0.14, 0.44");
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.5;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.03, 0.23", "0.13, 0.43");
        }
        rise_transition (grid_2x2) {
          values ("0.04, 0.24", "0.14, 0.44");
        }
        cell_fall (grid_2x2) {
          values ("0.03, 0.24", "0.14, 0.43");
        }
        fall_transition (grid_2x2) {
          values ("0.04, 0.24", "0.15, 0.45");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.03, 0.23", "0.13, 0.43");
        }
        rise_transition (grid_2x2) {
          values ("0.04, 0.24", "0.14, 0.44");
        }
        cell_fall (grid_2x2) {
          values ("0.03, 0.24", "0.14, 0.43");
        }
        fall_transition (grid_2x2) {
          values ("0.04, 0.24", "0.15, 0.45");
        }
      }
    }
  }
  cell (sg13g2_nor2_1) {
    area : 7.5;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.04, 0.24", "0.14, 0.44");
        }
        rise_transition (grid_2x2) {
          values ("0.05, 0.25", "0.15, 0.45");
        }
        cell_fall (grid_2x2) {
          values ("0.04, 0.24", "0.15, 0.45");
        }
        fall_transition (grid_2x2) {
          values ("0.06, 0.26", "0.15, 0.46");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.04, 0.24", "0.14, 0.44");
        }
        rise_transition (grid_2x2) {
          values ("0.05, 0.25", "0.15, 0.45");
        }
        cell_fall (grid_2x2) {
          values ("0.04, 0.24", "0.15, 0.45");
        }
        fall_transition (grid_2x2) {
          values ("0.06, 0.26", "0.15, 0.46");
        }
      }
    }
  }
}

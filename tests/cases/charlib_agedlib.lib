library (charlib_agedlib) {
  comment : "written by agedlib";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 0.6, 1");
    index_2 ("0.01, 0.1");
  }

  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A | !B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.061, 0.19", \
            "0.09, 0.24", \
            "0.12, 0.3" \
          );
        }
        rise_transition (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.05, 0.3", \
            "0.08, 0.33", \
            "0.1, 0.36" \
          );
        }
        cell_fall (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.05, 0.15", \
            "0.0805, 0.2", \
            "0.1, 0.24" \
          );
        }
        fall_transition (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.04, 0.2", \
            "0.06, 0.22", \
            "0.08, 0.25" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.061, 0.19", \
            "0.09, 0.24", \
            "0.12, 0.3" \
          );
        }
        rise_transition (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.05, 0.3", \
            "0.08, 0.33", \
            "0.1, 0.36" \
          );
        }
        cell_fall (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.05, 0.15", \
            "0.0805, 0.2", \
            "0.1, 0.24" \
          );
        }
        fall_transition (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.04, 0.2", \
            "0.06, 0.22", \
            "0.08, 0.25" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.061, 0.19", \
            "0.09, 0.24", \
            "0.12, 0.3" \
          );
        }
        rise_transition (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.05, 0.3", \
            "0.08, 0.33", \
            "0.1, 0.36" \
          );
        }
        cell_fall (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.05, 0.15", \
            "0.0805, 0.2", \
            "0.1, 0.24" \
          );
        }
        fall_transition (TIMING_DELAY_3x2) {
          index_1 ("0.3, 0.6, 1");
          index_2 ("0.01, 0.1");
          values ( \
            "0.04, 0.2", \
            "0.06, 0.22", \
            "0.08, 0.25" \
          );
        }
      }
    }
  }
}

library (charlib_tt) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s-%d";

  /* Units */
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1Ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit : "1pF";

  /* Slew characteristics */
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_lower_threshold_pct_fall : 20;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;

  /* Operating Conditions */
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;

  /* Table Templates */
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1.0");
    index_2 ("0.01, 0.1");
  }

  /* SG13G2_NAND2_1 */
  cell (SG13G2_NAND2_1) {
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.003000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (C) {
      direction : input;
      capacitance : 0.003000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      function : "(!A)|(!C)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          index_1 ("0.5, 1.0");
          index_2 ("0.01, 0.1");
          values ( \
            "0.060000, 0.200000", \
            "0.090000, 0.250000");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.5, 1.0");
          index_2 ("0.01, 0.1");
          values ( \
            "0.050000, 0.300000", \
            "0.080000, 0.330000");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.5, 1.0");
          index_2 ("0.01, 0.1");
          values ( \
            "0.050000, 0.150000", \
            "0.080000, 0.200000");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.5, 1.0");
          index_2 ("0.01, 0.1");
          values ( \
            "0.040000, 0.200000", \
            "0.060000, 0.220000");
        }
      }
      timing () {
        related_pin : "C";
        cell_rise (delay_template_2x2) {
          index_1 ("0.5, 1.0");
          index_2 ("0.01, 0.1");
          values ( \
            "0.070000, 0.210000", \
            "0.100000, 0.260000");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.5, 1.0");
          index_2 ("0.01, 0.1");
          values ( \
            "0.050000, 0.300000", \
            "0.080000, 0.330000");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.5, 1.0");
          index_2 ("0.01, 0.1");
          values ( \
            "0.060000, 0.160000", \
            "0.090000, 0.210000");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.5, 1.0");
          index_2 ("0.01, 0.1");
          values ( \
            "0.040000, 0.200000", \
            "0.060000, 0.220000");
        }
      }
    }
  }
}

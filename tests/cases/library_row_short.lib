library (row_short) {
  delay_model : table_lookup;
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.3, 0.9, 2");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 30.8448;
    pin (CLK) {
      clock : true;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.02, 0.3, 0.9, 2");
          values ("0.09, 0.18, 0.4");
        }
      }
    }
  }
}

/* a cell with constraint tables and voltage groups for the digest check's tests; the values are made up */
library (proven) {
  input_voltage (PROVEN_D) { vil : 0.30; vih : 0.41; vimin : 0; vimax : 0.7; }
  input_voltage (PROVEN_CLK) { vil : 0.29; vih : 0.42; vimin : 0; vimax : 0.7; }
  output_voltage (PROVEN_QN) { vol : 0.02; voh : 0.68; vomin : 0; vomax : 0.7; }
  cell (PROVEN) {
    pin (D) {
      direction : input;
      input_voltage : PROVEN_D;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x3) {
          index_1 ("5, 40");
          index_2 ("5, 40, 320");
          values ( \
            "1.5, 2.5, 3.5", \
            "4.5, 5.5, 6.5" \
          );
        }
        fall_constraint (constraint_template_2x3) {
          index_1 ("5, 40");
          index_2 ("5, 40, 320");
          values ( \
            "-1, -2, -3", \
            "-4, -5, -6" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      input_voltage : PROVEN_CLK;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template_3) {
          index_1 ("5, 40, 320");
          values ("30, 40, 70");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      output_voltage : PROVEN_QN;
    }
  }
}

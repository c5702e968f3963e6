/* tables for the proof's point lists; the values are made up and every corner differs */
library (proof_points) {
  cell (POINTS) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("5, 20, 100, 380");
          index_2 ("5, 10, 50, 190");
          values ( \
            "1, 5, 13, 17", \
            "3, 9, 23, 29", \
            "31, 37, 41, 43", \
            "47, 53, 59, 61" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 40");
          index_2 ("5, 40");
          values ( \
            "-2, 3", \
            "-4, 7" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template_4) {
          index_1 ("5, 40, 160, 320");
          values ("30, 34, 45, 70");
        }
      }
    }
  }
}

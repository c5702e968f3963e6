/* constraint tables for the Liberty reader's tests; the values are made up */
library (constraint_cases) {
  cell (FAKE) {
    pin (D) {
      direction : input;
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
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_1x1) {
          index_1 ("5");
          index_2 ("1");
          values ("10");
        }
      }
    }
  }
}

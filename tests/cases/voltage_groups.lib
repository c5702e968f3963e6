/* two pins, each referring to its own voltage group */
library (voltage_groups) {
  input_voltage (C_A) { vil : 0.30; vih : 0.40; vimin : 0; vimax : 0.7; }
  output_voltage (C_Y) { vol : 0.02; voh : 0.68; vomin : 0; vomax : 0.7; }
  cell (C) {
    pin (A) { direction : input; input_voltage : C_A; }
    pin (Y) { direction : output; output_voltage : C_Y; timing () { related_pin : "A"; } }
  }
}

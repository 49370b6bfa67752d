/* A Liberty cut short inside a pin */
library (loads_case) {
  cell (sg13g2_buf_16) {
    pin (A) {
      direction : "input";
      capacitance : 0.010;

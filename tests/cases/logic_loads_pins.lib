/* Two cells with known pin capacitances for the logic_loads tests */
library (loads_case) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_buf_16) {
    area : 30.0;
    pin (A) {
      direction : "input";
      capacitance : 0.010;
      rise_capacitance : 0.030;
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        capacitance : 0.500;
      }
    }
  }
  cell ("sg13g2_dlygate4sd3_1") {
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    statetable ("A", "IQ") {
      table : "L : - : L";
    }
  }
  cell (sg13g2_buf_1) {
    pin (A) {
      capacitance : 0.0015;
    }
  }
}

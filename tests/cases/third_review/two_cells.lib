/* Two different cells; lase parse, write and subset take it. */
library (two_cells) {
  delay_model : table_lookup;
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell ("sky130_fd_sc_hd__nor2_1") {
    area : 3.7536;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
    }
  }
}

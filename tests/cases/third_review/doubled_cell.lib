/* Two cells, inv_1 held twice with another area; lase parse, write and subset refuse it. */
library (doubled_cell) {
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
  /* cell ("sky130_fd_sc_hd__inv_1") { in a comment opens no group */
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 5.0;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}

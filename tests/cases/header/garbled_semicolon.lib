/* Test input for tests/header.rs: the ';' after index_2 on line 13 is
   missing; reading must fail with this file's name and line 13. */
library (header_case_garbled_semicolon) {
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  cell (GARBLEDx1_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("1, 2")
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}

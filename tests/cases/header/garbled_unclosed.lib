/* Test input for tests/header.rs: the '}' closing pin (A) (line 14) is
   missing, so the file ends (line 18) inside the library group opened on
   line 4; reading must fail with this file's name and line 18. */
library (header_case_garbled_unclosed) {
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  cell (UNCLOSEDx1_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
  }
}

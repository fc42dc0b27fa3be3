/* Test input for tests/header.rs: cell NOTABLEx1_ASAP7_75t_R has timing
   groups but no cell_rise / cell_fall / rise_transition / fall_transition
   table in them; cell_grid must fail naming the cell. */
library (header_case_no_tables) {
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  cell (NOTABLEx1_ASAP7_75t_R) {
    area : 0.05;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
}

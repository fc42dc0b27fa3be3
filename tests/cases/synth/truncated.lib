/* Test input for tests/synth.rs: three_kinds.lib cut off inside the NAND2xp33 cell */
library (synth_three_kinds) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
    }
  }
  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.05832;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {

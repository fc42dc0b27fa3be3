/* Test input for tests/synth.rs: six kinds of cell without INVx1 and NAND2xp33, on which ABC fails.
   Made for these tests, not by PRONG. Areas are those of the ASAP7 cells,
   pin capacitances and tables are made up. */
library (synth_six_kinds) {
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
  cell (AOI22xp33_ASAP7_75t_R) {
    area : 0.08748;
    pin (A1) {
      direction : input;
      capacitance : 0.6;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 * A2) + (B1 * B2))";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
    }
  }
  cell (OAI21xp5_ASAP7_75t_R) {
    area : 0.0729;
    pin (A1) {
      direction : input;
      capacitance : 0.6;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 + A2) * B)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
    }
  }
  cell (MAJx2_ASAP7_75t_R) {
    area : 0.13122;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "(A * B) + (A * C) + (B * C)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
    }
  }
  cell (XOR2xp5_ASAP7_75t_R) {
    area : 0.13122;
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
      function : "(A * !B) + (!A * B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
    }
  }
  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B * C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
    }
  }
  cell (BUFx4_ASAP7_75t_R) {
    area : 0.10206;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("12, 40", "30, 60"); }
        rise_transition (delay_2x2) { values ("10, 60", "40, 80"); }
        cell_fall (delay_2x2) { values ("10, 35", "25, 50"); }
        fall_transition (delay_2x2) { values ("8, 50", "35, 70"); }
      }
    }
  }
}

/* Test input for tests/header.rs: a small, well-formed library header.
   threshold_b.lib differs from it in slew_upper_threshold_pct_rise only;
   threshold_a_copy.lib is a byte copy of this file. */
library (header_case_b) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  default_max_transition : 320;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 80;
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "Case:rise";
    index_1 ("5, 10");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 1, 2", \
      "0, 2, 4" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "Case:fall";
    index_1 ("5, 10");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 1, 2", \
      "0, 2, 4" \
    );
  }
  cell (CASEx1_ASAP7_75t_R) {
    area : 0.1
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("1, 2", "3, 4");
        }
        fall_transition (delay_template) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 10;
      capacitance : 0.5;
    }
  }
}

/* A hand-written library for the reader's tests: its figures are made up
   to test parsing and lookup, and belong to no cell of any kit. */
library (reader_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("1, 2, 4");
  }
  noise_lut_template (immunity_3x1) {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("0.004");
  }
  propagation_lut_template (propagation_2x3x1) {
    variable_1 : input_noise_width;
    variable_2 : input_noise_height;
    variable_3 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
    index_3 ("0.004");
  }
  input_voltage (case_A) {
    vil : 0.52;
    vih : 0.68;
    vimin : 0;
    vimax : 1.2;
  }
  output_voltage (case_Y) {
    vol : 0.045;
    voh : 1.15;
    vomin : 0;
    vomax : 1.2;
  }
  cell (case_inv) {
    area : 1.5; /* a comment after an attribute */
    pin (A) {
      direction : input;
      input_voltage : case_A;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      output_voltage : case_Y;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("1, 2, 4");
          values ("1, 2, 4", \
                  "3, 7, 9", \
                  "5, 11, 20");
        }
        noise_immunity_low (immunity_3x1) {
          index_1 ("0.1, 0.2, 0.4");
          values ("0.5", "0.4", "0.35");
        }
        propagated_noise_height_low (propagation_2x3x1) {
          values ("0.01", "0.05", "0.3", \
                  "0.02", "0.09", "0.5");
        }
      }
    }
  }
}

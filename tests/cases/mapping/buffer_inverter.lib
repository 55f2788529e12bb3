/* Test input for the mapping check, written by hand. The delays, transitions
   and capacitances are made up, of a plausible size, and come from no
   simulation and no shipped library. The areas are width times height in the
   kit's LEF. */
library (mapping_test_buffer_inverter) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (mapping_test_buffer_inverter) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : mapping_test_buffer_inverter;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5, 2.5");
    index_2 ("0.001, 0.05, 0.3");
  }

  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0028;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ("0.021, 0.262, 1.480", "0.058, 0.315, 1.535", "0.164, 0.468, 1.702");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ("0.016, 0.412, 2.451", "0.118, 0.438, 2.463", "0.571, 0.690, 2.588");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ("0.017, 0.181, 1.012", "0.061, 0.247, 1.081", "0.187, 0.420, 1.274");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ("0.012, 0.264, 1.563", "0.105, 0.301, 1.581", "0.498, 0.571, 1.722");
        }
      }
    }
  }

  cell (sg13g2_buf_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0020;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ("0.046, 0.285, 1.498", "0.101, 0.344, 1.559", "0.247, 0.512, 1.741");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ("0.017, 0.409, 2.447", "0.041, 0.415, 2.450", "0.092, 0.431, 2.458");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ("0.051, 0.222, 1.049", "0.118, 0.296, 1.125", "0.302, 0.507, 1.348");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ("0.013, 0.262, 1.560", "0.037, 0.270, 1.565", "0.085, 0.292, 1.577");
        }
      }
    }
  }
}

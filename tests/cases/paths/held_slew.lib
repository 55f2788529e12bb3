/* Two cells for the held-input slew case of the path check. Every table is
   flat in the load, so the path's delay is worked by hand:
   b falls, u1's B arc rises z in 0.1 ns with a slew of 0.05 ns;
   u2 at an input slew of 0.05 ns falls y in 0.02 ns; the path takes 0.12 ns.
   Were the slew of u1's A arc (0.8 ns, from c's ramp) merged at z, u2 would
   take 0.3 ns and the path 0.4 ns. */
library (held_slew) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (flat_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.8");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_inv_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.02", "0.3, 0.3");
        }
        cell_fall (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.02", "0.3, 0.3");
        }
        rise_transition (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }
  cell (sg13g2_nand2_2) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.8, 0.8", "0.8, 0.8");
        }
        fall_transition (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.8, 0.8", "0.8, 0.8");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (flat_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }
}

/* The two cells of tests/cases/paths/hand.v with their functions, and one
   delay table each whose index spans differ, for the common span */
library (hand) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 2");
          index_2 ("0.002, 0.3");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (sg13g2_nand2_2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      timing () {
        related_pin : "A";
        cell_fall (delay_template) {
          index_1 ("0.02, 0.2, 2.5");
          index_2 ("0.001, 0.2");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}

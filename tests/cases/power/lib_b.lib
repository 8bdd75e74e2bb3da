/* second library: the same delay template, a new one, a cell of its own and a duplicate */
library (lib_b) {
  time_unit : "1ps";
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, 10");
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10");
  }
  cell (NAND2x1_TEST) {
    area : 0.08;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A * B)"; }
  }
  cell (INVx1_TEST) {
    area : 0.99;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
}

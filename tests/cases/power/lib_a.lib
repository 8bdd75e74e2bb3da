/* first library: attributes, two templates, two cells */
library (lib_a) {
  time_unit : "1ps";
  operating_conditions (PVT_0P7V_25C) {
    voltage : 0.7;
  }
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, 10");
  }
  power_lut_template (power_template_2x2) {
    variable_1 : input_transition;
    index_1 ("5, 10");
  }
  cell (INVx1_TEST) {
    area : 0.04;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (BUFx2_TEST) {
    area : 0.06;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "A"; }
  }
}

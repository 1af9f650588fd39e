/* A small library: scalar tables, a table with its own indices, comments and continuations. */
library (small_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  operating_conditions (tt) { process : 1; voltage : 3; temperature : 27; }
  default_operating_conditions : tt;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015");
    index_2 ("0.001, 0.004");
  }
  cell (cml_ef_1) {
    area : 483.84; // um2
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VB) { direction : input; capacitance : 0.0021; }
    pin (A) { direction : input; capacitance : 0.0032; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; capacitance : 0.0033; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.02");
          index_2 ("0.002, \
0.008");
          values ("0.011, 0.012", "0.021, 0.022");
        }
        cell_fall (delay_template) { values ("0.031, 0.032", \
                                             "0.041, 0.042"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (scalar) { values ("0.017"); }
        cell_fall (scalar) { values ("0.019"); }
      }
    }
  }
}

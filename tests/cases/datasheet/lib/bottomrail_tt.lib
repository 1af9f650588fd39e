/* Made-up figures. At the models' entry (15 ps, 4 fF) the latch's D arc rises later at Q and falls
   later at Q_N, and the multiplexer's D0 arc falls later than it rises. */
library (bottomrail_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : 27;
  operating_conditions (tt) { process : 1; voltage : 3; temperature : 27; }
  default_operating_conditions : tt;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015");
    index_2 ("0.001, 0.004");
  }
  cell (cml_bias) {
    area : 362.88;
    cell_leakage_power : 4.2;
    pin (IREF) { direction : input; capacitance : 0.01; }
    pin (VB) { direction : output; }
  }
  cell (cml_latch_1) {
    area : 548.35;
    pin (D) { direction : input; capacitance : 0.003; complementary_pin : "D_N"; }
    pin (D_N) { direction : input; capacitance : 0.003; }
    pin (CLK) { direction : input; capacitance : 0.004; complementary_pin : "CLK_N"; clock : true; }
    pin (CLK_N) { direction : input; capacitance : 0.004; }
    pin (VB) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) { values ("0.001, 0.002", "0.003, 0.007"); }
        rise_transition (delay_template) { values ("0.011, 0.020", "0.013, 0.014"); }
        cell_fall (delay_template) { values ("0.001, 0.002", "0.003, 0.005"); }
        fall_transition (delay_template) { values ("0.009, 0.010", "0.011, 0.012"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) { values ("0.001, 0.002", "0.003, 0.009"); }
        rise_transition (delay_template) { values ("0.011, 0.012", "0.013, 0.014"); }
        cell_fall (delay_template) { values ("0.001, 0.002", "0.003, 0.0105"); }
        fall_transition (delay_template) { values ("0.011, 0.012", "0.013, 0.014"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_template) { values ("0.001, 0.002", "0.003, 0.006"); }
        rise_transition (delay_template) { values ("0.011, 0.015", "0.013, 0.014"); }
        cell_fall (delay_template) { values ("0.001, 0.002", "0.003, 0.008"); }
        fall_transition (delay_template) { values ("0.011, 0.015", "0.013, 0.014"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) { values ("0.001, 0.002", "0.003, 0.0085"); }
        rise_transition (delay_template) { values ("0.011, 0.012", "0.013, 0.014"); }
        cell_fall (delay_template) { values ("0.001, 0.002", "0.003, 0.011"); }
        fall_transition (delay_template) { values ("0.011, 0.012", "0.013, 0.014"); }
      }
    }
  }
  cell (cml_mux2_1) {
    area : 548.35;
    pin (D0) { direction : input; capacitance : 0.003; complementary_pin : "D0_N"; }
    pin (D0_N) { direction : input; capacitance : 0.003; }
    pin (S) { direction : input; capacitance : 0.004; complementary_pin : "S_N"; }
    pin (S_N) { direction : input; capacitance : 0.004; }
    pin (VB) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!S & D0";
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        cell_rise (delay_template) { values ("0.001, 0.002", "0.003, 0.004"); }
        rise_transition (delay_template) { values ("0.007, 0.008", "0.009, 0.010"); }
        cell_fall (delay_template) { values ("0.001, 0.002", "0.003, 0.0055"); }
        fall_transition (delay_template) { values ("0.011, 0.0125", "0.013, 0.014"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(!S & D0)";
      timing () {
        related_pin : "D0";
        timing_sense : negative_unate;
        cell_rise (delay_template) { values ("0.001, 0.002", "0.003, 0.0045"); }
        rise_transition (delay_template) { values ("0.007, 0.008", "0.009, 0.010"); }
        cell_fall (delay_template) { values ("0.001, 0.002", "0.003, 0.005"); }
        fall_transition (delay_template) { values ("0.011, 0.012", "0.013, 0.014"); }
      }
    }
  }
}

/* Liberty case for the tests of bottomrail/liberty.py and bottomrail/verilog.py.
   Every table entry differs from every other in its table, and rise from fall. */
library (cases_tt) {
  comment : "test case";
  // delays in ns, loads in pF
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3;
  nom_temperature : 27;
  voltage_map (VCC, 3);
  voltage_map (VEE, 0);
  operating_conditions (tt) { process : 1; voltage : 3; temperature : 27; }
  default_operating_conditions : tt;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.001, 0.004, 0.012, 0.03");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.04");
    index_2 ("0.01, 0.04");
  }
  power_lut_template (energy_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.001, 0.004, 0.012, 0.03");
  }
  cell (cml_dff_1) {
    area : 1096.7;
    cell_leakage_power : 4346.0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (D) {
      direction : input;
      capacitance : 0.008;
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) { values ("0.011, 0.012", "0.013, 0.014"); }
        fall_constraint (constraint_template) { values ("0.001, 0.002", "0.003, 0.004"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) { values ("-0.008, -0.007", "-0.006, -0.005"); }
        fall_constraint (constraint_template) { values ("-0.004, -0.003", "-0.002, -0.001"); }
      }
    }
    pin (D_N) { direction : input; capacitance : 0.008; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.008; complementary_pin : "CLK_N"; }
    pin (CLK_N) { direction : input; capacitance : 0.008; }
    pin (VB) { direction : input; capacitance : 0.011; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) { values ("0.020, 0.021, 0.022, 0.023", "0.030, 0.031, 0.032, 0.033", "0.040, 0.041, 0.042, 0.043"); }
        cell_fall (delay_template) { values ("0.050, 0.051, 0.052, 0.053", "0.060, 0.061, 0.062, 0.063", "0.070, 0.071, 0.072, 0.073"); }
      }
    }
    pin (Q_N) { direction : output; function : "IQN"; }
  }
}

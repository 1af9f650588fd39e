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
  cell (cml_bias) {
    area : 362.88;
    cell_leakage_power : 1150.0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (IREF) { direction : input; capacitance : 0.004; }
    pin (VB) { direction : output; }
  }
  cell (cml_ef_1) {
    area : 483.84;
    cell_leakage_power : 2400.0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () { when : "A"; value : 2400.0; }
    leakage_power () { when : "!A"; value : 2401.5; }
    pin (VB) { direction : input; capacitance : 0.0021; }
    pin (A) { direction : input; capacitance : 0.0032; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; capacitance : 0.0033; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.0020, 0.0030, 0.0040, 0.0050", \
                  "0.0120, 0.0123456, 0.0140, 0.0150", \
                  "0.0220, 0.0230, 0.0240, 0.0250");
        }
        rise_transition (delay_template) {
          values ("0.3020, 0.3030, 0.3040, 0.3050", \
                  "0.3120, 0.3130, 0.3140, 0.3150", \
                  "0.3220, 0.3230, 0.3240, 0.3250");
        }
        cell_fall (delay_template) {
          values ("0.0320, 0.0330, 0.0340, 0.0350", \
                  "0.0420, 0.0430, 0.0440, 0.0450", \
                  "0.0520, 0.0530, 0.0540, 0.0550");
        }
        fall_transition (delay_template) {
          values ("0.3320, 0.3330, 0.3340, 0.3350", \
                  "0.3420, 0.3430, 0.3440, 0.3450", \
                  "0.3520, 0.3530, 0.3540, 0.3550");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ("0.0011, 0.0012, 0.0013, 0.0014", \
                  "0.0021, 0.0022, 0.0023, 0.0024", \
                  "0.0031, 0.0032, 0.0033, 0.0034");
        }
        fall_power (energy_template) {
          values ("0.0041, 0.0042, 0.0043, 0.0044", \
                  "0.0051, 0.0052, 0.0053, 0.0054", \
                  "0.0061, 0.0062, 0.0063, 0.0064");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.0040, 0.0050, 0.0060, 0.0070", \
                  "0.0140, 0.0150, 0.0160, 0.0170", \
                  "0.0240, 0.0250, 0.0260, 0.0270");
        }
        cell_fall (delay_template) {
          values ("0.0340, 0.0350, 0.0360, 0.0370", \
                  "0.0440, 0.0450, 0.0460, 0.0470", \
                  "0.0540, 0.0550, 0.0560, 0.0570");
        }
      }
    }
  }
  cell (cml_latch_1) {
    area : 548.35;
    cell_leakage_power : 2173.0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () { when : "D & CLK"; value : 2173.0; }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.0200, 0.0210, 0.0220, 0.0230", \
                  "0.0300, 0.0310, 0.0320, 0.0330", \
                  "0.0400, 0.0410, 0.0420, 0.0430");
        }
        cell_fall (delay_template) {
          values ("0.0500, 0.0510, 0.0520, 0.0530", \
                  "0.0600, 0.0610, 0.0620, 0.0630", \
                  "0.0700, 0.0710, 0.0720, 0.0730");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ("0.2000, 0.2010, 0.2020, 0.2030", \
                  "0.2100, 0.2110, 0.2120, 0.2130", \
                  "0.2200, 0.2210, 0.2220, 0.2230");
        }
        cell_fall (delay_template) {
          values ("0.2300, 0.2310, 0.2320, 0.2330", \
                  "0.2400, 0.2410, 0.2420, 0.2430", \
                  "0.2500, 0.2510, 0.2520, 0.2530");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.4000, 0.4010, 0.4020, 0.4030", \
                  "0.4100, 0.4110, 0.4120, 0.4130", \
                  "0.4200, 0.4210, 0.4220, 0.4230");
        }
        cell_fall (delay_template) {
          values ("0.4300, 0.4310, 0.4320, 0.4330", \
                  "0.4400, 0.4410, 0.4420, 0.4430", \
                  "0.4500, 0.4510, 0.4520, 0.4530");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ("0.6000, 0.6010, 0.6020, 0.6030", \
                  "0.6100, 0.6110, 0.6120, 0.6130", \
                  "0.6200, 0.6210, 0.6220, 0.6230");
        }
        cell_fall (delay_template) {
          values ("0.6300, 0.6310, 0.6320, 0.6330", \
                  "0.6400, 0.6410, 0.6420, 0.6430", \
                  "0.6500, 0.6510, 0.6520, 0.6530");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0074;
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) { values ("0.011, 0.012", "0.013, 0.014"); }
        fall_constraint (constraint_template) { values ("0.001, 0.002", "0.003, 0.004"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) { values ("-0.008, -0.007", "-0.006, -0.005"); }
        fall_constraint (constraint_template) { values ("-0.004, -0.003", "-0.002, -0.001"); }
      }
    }
    pin (D_N) { direction : input; capacitance : 0.0074; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0081; complementary_pin : "CLK_N"; }
    pin (CLK_N) { direction : input; capacitance : 0.0081; }
    pin (VB) { direction : input; capacitance : 0.0021; }
  }
  cell (cml_mux2_1) {
    area : 548.35;
    cell_leakage_power : 2180.0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (D0) { direction : input; capacitance : 0.0074; complementary_pin : "D0_N"; }
    pin (D0_N) { direction : input; capacitance : 0.0074; }
    pin (D1) { direction : input; capacitance : 0.0074; complementary_pin : "D1_N"; }
    pin (D1_N) { direction : input; capacitance : 0.0074; }
    pin (S) { direction : input; capacitance : 0.0074; complementary_pin : "S_N"; }
    pin (S_N) { direction : input; capacitance : 0.0074; }
    pin (VB) { direction : input; capacitance : 0.0021; }
    pin (Y) {
      direction : output;
      function : "(S & D1) | (!S & D0)";
      timing () {
        related_pin : "D0";
        when : "!S";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.1000, 0.1010, 0.1020, 0.1030", \
                  "0.1100, 0.1110, 0.1120, 0.1130", \
                  "0.1200, 0.1210, 0.1220, 0.1230");
        }
        cell_fall (delay_template) {
          values ("0.1300, 0.1310, 0.1320, 0.1330", \
                  "0.1400, 0.1410, 0.1420, 0.1430", \
                  "0.1500, 0.1510, 0.1520, 0.1530");
        }
      }
      timing () {
        related_pin : "D1";
        when : "S";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.1200, 0.1210, 0.1220, 0.1230", \
                  "0.1300, 0.1310, 0.1320, 0.1330", \
                  "0.1400, 0.1410, 0.1420, 0.1430");
        }
        cell_fall (delay_template) {
          values ("0.1500, 0.1510, 0.1520, 0.1530", \
                  "0.1600, 0.1610, 0.1620, 0.1630", \
                  "0.1700, 0.1710, 0.1720, 0.1730");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ("0.1400, 0.1410, 0.1420, 0.1430", \
                  "0.1500, 0.1510, 0.1520, 0.1530", \
                  "0.1600, 0.1610, 0.1620, 0.1630");
        }
        cell_fall (delay_template) {
          values ("0.1700, 0.1710, 0.1720, 0.1730", \
                  "0.1800, 0.1810, 0.1820, 0.1830", \
                  "0.1900, 0.1910, 0.1920, 0.1930");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!((S & D1) | (!S & D0))";
      timing () {
        related_pin : "D0";
        when : "!S";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.1600, 0.1610, 0.1620, 0.1630", \
                  "0.1700, 0.1710, 0.1720, 0.1730", \
                  "0.1800, 0.1810, 0.1820, 0.1830");
        }
        cell_fall (delay_template) {
          values ("0.1900, 0.1910, 0.1920, 0.1930", \
                  "0.2000, 0.2010, 0.2020, 0.2030", \
                  "0.2100, 0.2110, 0.2120, 0.2130");
        }
      }
      timing () {
        related_pin : "D1";
        when : "S";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.1800, 0.1810, 0.1820, 0.1830", \
                  "0.1900, 0.1910, 0.1920, 0.1930", \
                  "0.2000, 0.2010, 0.2020, 0.2030");
        }
        cell_fall (delay_template) {
          values ("0.2100, 0.2110, 0.2120, 0.2130", \
                  "0.2200, 0.2210, 0.2220, 0.2230", \
                  "0.2300, 0.2310, 0.2320, 0.2330");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ("0.2200, 0.2210, 0.2220, 0.2230", \
                  "0.2300, 0.2310, 0.2320, 0.2330", \
                  "0.2400, 0.2410, 0.2420, 0.2430");
        }
        cell_fall (delay_template) {
          values ("0.2500, 0.2510, 0.2520, 0.2530", \
                  "0.2600, 0.2610, 0.2620, 0.2630", \
                  "0.2700, 0.2710, 0.2720, 0.2730");
        }
      }
    }
  }
}

/* Hand-made half adder figures for the reader tests */
library (udal_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3");
    index_2 ("0.001, 0.02, 0.1");
  }
  lu_table_template (DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3");
    index_2 ("0.001, 0.02, 0.1");
  }
  power_lut_template (PASSIVE_3x1) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.3");
  }
  cell (ud_ha_1) {
    area : 19.9584;
    cell_leakage_power : 73.75;
    leakage_power () {
      value : 61.4;
      when : "!A&!B";
    }
    leakage_power () {
      value : 74.9;
      when : "!A&B";
    }
    leakage_power () {
      value : 70.2;
      when : "A&!B";
    }
    leakage_power () {
      value : 88.5;
      when : "A&B";
    }
    pin (CO) {
      direction : "output";
      function : "(A*B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0312, 0.1118, 0.4021", \
            "0.0441, 0.12546, 0.4153", \
            "0.0709, 0.1532, 0.4437" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0183, 0.1409, 0.6518", \
            "0.0241, 0.1434, 0.6527", \
            "0.0398, 0.1502, 0.6549" \
          );
        }
        cell_fall (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0268, 0.0811, 0.2757", \
            "0.0392, 0.0937, 0.2889", \
            "0.0633, 0.1204, 0.3158" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0121, 0.0822, 0.3711", \
            "0.0187, 0.0851, 0.3719", \
            "0.0342, 0.0928, 0.3761" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.00081, 0.00079, 0.00077", \
            "0.00084, 0.00082, 0.0008", \
            "0.00093, 0.0009, 0.00088" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.00052, 0.0005, 0.00049", \
            "0.00056, 0.00054, 0.00052", \
            "0.00065, 0.00062, 0.0006" \
          );
        }
      }
    }
    pin (S) {
      direction : "output";
      function : "((A*!B)+(!A*B))";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0518, 0.1392, 0.4307", \
            "0.0672, 0.1544, 0.4461", \
            "0.0981, 0.1858, 0.4776" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0209, 0.1457, 0.6566", \
            "0.0273, 0.1481, 0.6578", \
            "0.0441, 0.1563, 0.6609" \
          );
        }
        cell_fall (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0479, 0.1052, 0.3008", \
            "0.0613, 0.1176, 0.3141", \
            "0.0894, 0.1469, 0.3432" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0138, 0.0839, 0.3727", \
            "0.0206, 0.0868, 0.3742", \
            "0.0366, 0.0957, 0.3788" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0457, 0.1306, 0.4228", \
            "0.0583, 0.1431, 0.4357", \
            "0.0829, 0.1687, 0.4618" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0198, 0.1449, 0.6557", \
            "0.0262, 0.1472, 0.6569", \
            "0.0423, 0.1541, 0.6598" \
          );
        }
        cell_fall (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0431, 0.0993, 0.2947", \
            "0.0568, 0.1127, 0.3088", \
            "0.0842, 0.1411, 0.3369" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.0129, 0.0831, 0.3719", \
            "0.0197, 0.0859, 0.3731", \
            "0.0352, 0.0941, 0.3772" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (POWER_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.00135, 0.00132, 0.00129", \
            "0.00141, 0.00137, 0.00134", \
            "0.00156, 0.00151, 0.00148" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.00098, 0.00095, 0.00093", \
            "0.00103, 0.001, 0.00097", \
            "0.00117, 0.00113, 0.0011" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 0.3;
      capacitance : 0.00231;
      rise_capacitance : 0.00236;
      fall_capacitance : 0.00226;
      internal_power () {
        when : "!B";
        rise_power (PASSIVE_3x1) {
          index_1 ("0.02, 0.1, 0.3");
          values ( \
            "0.00021, 0.00022, 0.00024" \
          );
        }
        fall_power (PASSIVE_3x1) {
          index_1 ("0.02, 0.1, 0.3");
          values ( \
            "-0.00019, -0.0002, -0.00022" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 0.3;
      capacitance : 0.00198;
      rise_capacitance : 0.00203;
      fall_capacitance : 0.00193;
    }
  }
}

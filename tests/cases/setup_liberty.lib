/* Hand-written test input: a toggle flop with CLK widths and T setup tables on two slews, and two loads */
library (udal_ud_tffr_1_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636");
  }
  cell (ud_tffr_1) {
    area : 74.3904;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(T*!IQ)+(!T*IQ)";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.0234;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.35, 0.46", "0.39, 0.49");
        }
        rise_transition (delay_2x2) {
          values ("0.08, 0.21", "0.08, 0.21");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.39", "0.33, 0.42");
        }
        fall_transition (delay_2x2) {
          values ("0.07, 0.17", "0.07, 0.17");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.006;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.21, 0.52");
        }
        fall_constraint (width_2) {
          values ("0.19, 0.44");
        }
      }
    }
    pin (T) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.16, -0.32", "-0.27, -0.43");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.004, 0.13", "-0.1, 0.03");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.24, 0.384", "0.352, 0.495");
        }
        fall_constraint (constraint_2x2) {
          values ("0.024, -0.106", "0.13, -0.003");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.15, 0.46");
        }
      }
    }
  }
}

/* Hand-written test input: a toggle flop with constant tables on two points of the kit's grid */
library (udal_ud_tffr_1_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (passive_energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966");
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
    cell_leakage_power : 255;
    leakage_power () {
      value : 250;
      when : "!CLK*!T*RESET_B*!Q";
    }
    leakage_power () {
      value : 270;
      when : "!CLK*!T*RESET_B*Q";
    }
    leakage_power () {
      value : 260;
      when : "CLK*T*RESET_B*Q";
    }
    leakage_power () {
      value : 240;
      when : "!CLK*!T*!RESET_B";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(T*!IQ)+(!T*IQ)";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
        cell_fall (delay_2x2) {
          values ("0.28, 0.28", "0.28, 0.28");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        fall_transition (delay_2x2) {
          values ("0.045, 0.045", "0.045, 0.045");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (energy_2x2) {
          values ("0.0035, 0.0035", "0.0035, 0.0035");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0019;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0018;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.12, 0.12");
        }
        fall_constraint (width_2) {
          values ("0.14, 0.14");
        }
      }
      internal_power () {
        when : "!T*RESET_B*!Q";
        rise_power (passive_energy_2) {
          values ("0.0011, 0.0011");
        }
        fall_power (passive_energy_2) {
          values ("0.0012, 0.0012");
        }
      }
      internal_power () {
        when : "!T*RESET_B*Q";
        rise_power (passive_energy_2) {
          values ("0.0013, 0.0013");
        }
        fall_power (passive_energy_2) {
          values ("0.0014, 0.0014");
        }
      }
      internal_power () {
        when : "T*RESET_B*Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_energy_2) {
          values ("0.0015, 0.0015");
        }
      }
    }
    pin (T) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0014;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        fall_constraint (constraint_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.03, -0.03", "-0.03, -0.03");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.02, -0.02", "-0.02, -0.02");
        }
      }
      internal_power () {
        when : "!CLK*RESET_B*!Q";
        rise_power (passive_energy_2) {
          values ("0.0003, 0.0003");
        }
        fall_power (passive_energy_2) {
          values ("0.0002, 0.0002");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0012;
      rise_capacitance : 0.0013;
      fall_capacitance : 0.0011;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ("0.08, 0.08", "0.08, 0.08");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.11, 0.11");
        }
      }
      internal_power () {
        when : "!CLK*!T*!Q";
        rise_power (passive_energy_2) {
          values ("0.0004, 0.0004");
        }
        fall_power (passive_energy_2) {
          values ("0.0005, 0.0005");
        }
      }
    }
  }
}

/* Cell groups in the form of the kit's Liberty, written for the kit cell tests; no value here is the kit's */
library (kitcells_excerpt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (sg13g2_fill_1) {
    area : 1;
    is_filler_cell : true;
  }
  cell (sg13g2_a21o_1) {
    area : 2;
    pin (X) {
      direction : "output";
      function : "((A1*A2)+B1)";
    }
    pin (A1) {
      direction : "input";
    }
    pin (A2) {
      direction : "input";
    }
    pin (B1) {
      direction : "input";
    }
  }
  cell (sg13g2_xnor2_1) {
    area : 2;
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (sg13g2_nand2b_1) {
    area : 2;
    pin (Y) {
      direction : "output";
      function : "(A_N' B)'";
    }
    pin (A_N) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (sg13g2_tiehi) {
    area : 1;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 3;
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
    }
    pin (A) {
      direction : "input";
    }
    pin (TE_B) {
      direction : "input";
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 9;
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_lgcp_1) {
    area : 5;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * int_GATE";
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
    }
  }
}

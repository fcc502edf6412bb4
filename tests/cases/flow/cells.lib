/* five cells in the kit's format; a comment with braces { and a colon : */
library (sample_slow) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_footprint : "nand2";
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.1, 0.2, 0.3");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    pin (X) {
      direction : "output";
      function : "(!S*A0)+(S*A1)";
    }
    pin (A0) {
      direction : "input";
    }
    pin (A1) {
      direction : "input";
    }
    pin (S) {
      direction : "input";
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 50.8032;
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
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
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (D) {
      direction : "input";
    }
    pin (GATE) {
      direction : "input";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    pin (L_HI) {
      direction : "output";
      driver_type : open_drain;
      function : "1";
    }
  }
}

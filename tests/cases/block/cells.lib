/* Pin directions of the kit cells that the structure tests use. */
library (sg13g2_pins) {
  delay_model : table_lookup;
  cell (sg13g2_and2_1) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_and2_2) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_or2_1) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_or2_2) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_buf_2) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_buf_4) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_buf_8) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_inv_2) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_inv_4) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_dlygate4sd3_1) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (sg13g2_nor4_1) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_nand4_1) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    pin (Q) {
      direction : "output";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
  cell (sg13g2_tiehi) {
    pin (L_HI) {
      direction : "output";
    }
  }
  cell (sg13g2_antennanp) {
    pin (A) {
      direction : "input";
    }
  }
  cell (sg13g2_fill_1) {
  }
  cell (sg13g2_fill_2) {
  }
}

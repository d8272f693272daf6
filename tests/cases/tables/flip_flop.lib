library (kodal_tt) {
  cell (kodal_dff_1) {
    pin (D) {
      direction : input;
      capacitance : 0.0010;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ("-0.50, -0.40", "0.20, -0.10");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ("-0.60, -0.45", "-0.30, -0.20");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ("0.50, 0.70", "0.60, 0.80");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ("0.55, 0.65", "0.60, 0.75");
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.00125;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ("-0.50, 0.30", "-0.20, -0.10");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ("-0.60, -0.45", "-0.30, -0.20");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ("0.50, 0.60", "0.60, 0.70");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ("0.55, 0.65", "0.60, 0.72");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.009;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.12, 0.65");
          index_2 ("0.0005, 0.003, 0.008");
          values ("0.10, 0.20, 0.30", "0.15, 0.25, 0.35", "0.40, 0.50, 0.60");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.12, 0.65");
          index_2 ("0.0005, 0.003, 0.008");
          values ("0.70, 0.80, 0.90", "0.75, 0.85, 0.95", "1.00, 1.10, 1.20");
        }
      }
    }
  }
  cell (kodal_nor2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0018;
    }
  }
}

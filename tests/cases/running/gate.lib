library (running_case) {
  cell (kodal_nand2_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "CLK";
        cell_rise (delay_template) {
          index_1 ("0.05, 0.12");
          index_2 ("0.0015, 0.003");
          values ("0.5, 0.55", "0.58, 0.6");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      timing () {
        related_pin : "B";
        cell_rise (delay_template) {
          index_1 ("0.05, 0.12");
          index_2 ("0.0015, 0.003");
          values ("0.3, 0.32", "0.33, 0.4");
        }
      }
      timing () {
        related_pin : "A";
        rise_transition (delay_template) {
          index_1 ("0.05, 0.12");
          index_2 ("0.0015, 0.003");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
  }
}

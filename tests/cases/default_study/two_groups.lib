library (made_up) {
  cell (cell_a) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.2");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.3");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.3");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.1");
        }
      }
    }
  }
}

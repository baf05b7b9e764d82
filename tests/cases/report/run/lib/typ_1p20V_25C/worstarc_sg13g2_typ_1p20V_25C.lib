library (worstarc_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  current_unit : "1uA";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      direction : output;
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        cell_rise (rise_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.006, 0.06");
          values ( \
            "0.05, 0.06", \
            "0.09, 0.1" \
          );
        }
        rise_transition (rise_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.006, 0.06");
          values ( \
            "0.02, 0.03", \
            "0.04, 0.05" \
          );
        }
        cell_fall (fall_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.006, 0.06");
          values ( \
            "0.03, 0.04", \
            "0.07, 0.08" \
          );
        }
        fall_transition (fall_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.006, 0.06");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.04" \
          );
        }
      }
    }
  }
  cell (sg13g2_einvn_2) {
    pin (Z) {
      direction : output;
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        cell_rise (rise_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.006, 0.06");
          values ( \
            "0.04, 0.05", \
            "0.08, 0.09" \
          );
        }
        rise_transition (rise_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.006, 0.06");
          values ( \
            "0.02, 0.02", \
            "0.03, 0.03" \
          );
        }
      }
    }
  }
}

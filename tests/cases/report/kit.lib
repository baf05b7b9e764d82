library (nokit_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  current_unit : "1uA";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  nom_voltage : 1.2;
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      direction : output;
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        cell_rise (kit_2x2) {
          index_1 ("20, 110");
          index_2 ("6, 33");
          values ( \
            "50, 56", \
            "70, 76" \
          );
        }
        rise_transition (kit_2x2) {
          index_1 ("20, 110");
          index_2 ("6, 33");
          values ( \
            "20, 26", \
            "31, 35" \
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
        timing_type : three_state_disable_rise;
        cell_rise (kit_2x2) {
          index_1 ("20, 200");
          index_2 ("6, 60");
          values ( \
            "41, 50", \
            "80, 88" \
          );
        }
        rise_transition (kit_2x2) {
          index_1 ("20, 200");
          index_2 ("6, 60");
          values ( \
            "20, 21", \
            "30, 30" \
          );
        }
      }
    }
  }
}

library (worstarc_when_groups_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_voltage : 1.20;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 1.0;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0.00);
  operating_conditions (typical) {
    process : 1.0;
    voltage : 1.20;
    temperature : 25.0;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.05");
  }
  cell (sg13g2_inv_1) {
    area : 3.0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0283, 0.3272", \
          "0.1081, 0.4070" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0338, 0.4944", \
          "0.2694, 0.7300" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0217, 0.2324", \
          "0.0863, 0.2970" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0268, 0.3600", \
          "0.2358, 0.5690" \
          );
        }
      }
    }
  }
  cell (sg13g2_xnor2_1) {
    area : 8.0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0046;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0400, 0.4200", \
          "0.1200, 0.5000" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0450, 0.6400", \
          "0.2800, 0.8700" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0300, 0.3000", \
          "0.0950, 0.3650" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0340, 0.4600", \
          "0.2450, 0.6700" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        sdf_cond : "~B";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0800, 0.8400", \
          "0.2400, 1.0000" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0900, 1.2800", \
          "0.5600, 1.7400" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0600, 0.6000", \
          "0.1900, 0.7300" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0680, 0.9200", \
          "0.4900, 1.3400" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0440, 0.4620", \
          "0.1320, 0.5500" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0495, 0.7040", \
          "0.3080, 0.9570" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0330, 0.3300", \
          "0.1045, 0.4015" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0374, 0.5060", \
          "0.2695, 0.7370" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0840, 0.8820", \
          "0.2520, 1.0500" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0945, 1.3440", \
          "0.5880, 1.8270" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0630, 0.6300", \
          "0.1995, 0.7665" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0714, 0.9660", \
          "0.5145, 1.4070" \
          );
        }
      }
    }
  }
  cell (sg13g2_einvn_2) {
    area : 9.0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.006;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.005;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0057;
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0320, 0.3360", \
          "0.0960, 0.4000" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0360, 0.5120", \
          "0.2240, 0.6960" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0240, 0.2400", \
          "0.0760, 0.2920" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0272, 0.3680", \
          "0.1960, 0.5360" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0360, 0.3780", \
          "0.1080, 0.4500" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0405, 0.5760", \
          "0.2520, 0.7830" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0270, 0.2700", \
          "0.0855, 0.3285" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0306, 0.4140", \
          "0.2205, 0.6030" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0500, 0.0600", \
          "0.1100, 0.1200" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0700, 0.0800", \
          "0.0900, 0.1000" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0450, 0.0550", \
          "0.1050, 0.1150" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0650, 0.0750", \
          "0.0850, 0.0950" \
          );
        }
      }
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 7.0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0033;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0034;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.003;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "A2&!B1";
        sdf_cond : "A2&~B1";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0480, 0.5040", \
          "0.1440, 0.6000" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0540, 0.7680", \
          "0.3360, 1.0440" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0360, 0.3600", \
          "0.1140, 0.4380" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0408, 0.5520", \
          "0.2940, 0.8040" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        when : "A1&!B1";
        sdf_cond : "A1&~B1";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0500, 0.5250", \
          "0.1500, 0.6250" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0562, 0.8000", \
          "0.3500, 1.0875" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0375, 0.3750", \
          "0.1187, 0.4562" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0425, 0.5750", \
          "0.3063, 0.8375" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "!A1&A2";
        sdf_cond : "~A1&A2";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0400, 0.4200", \
          "0.1200, 0.5000" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0450, 0.6400", \
          "0.2800, 0.8700" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0300, 0.3000", \
          "0.0950, 0.3650" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0340, 0.4600", \
          "0.2450, 0.6700" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "!A1&!A2";
        sdf_cond : "~A1&~A2";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0640, 0.6720", \
          "0.1920, 0.8000" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0720, 1.0240", \
          "0.4480, 1.3920" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0480, 0.4800", \
          "0.1520, 0.5840" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0544, 0.7360", \
          "0.3920, 1.0720" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "A1&!A2";
        sdf_cond : "A1&~A2";
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0520, 0.5460", \
          "0.1560, 0.6500" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0585, 0.8320", \
          "0.3640, 1.1310" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0390, 0.3900", \
          "0.1235, 0.4745" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0442, 0.5980", \
          "0.3185, 0.8710" \
          );
        }
      }
    }
  }
}

library (worstarc_cases) {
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
  cell (sg13g2_nand2_1) {
    area : 4.0;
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
      capacitance : 0.0031;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0032;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0343, 0.4080", \
          "0.1141, 0.4878" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0392, 0.6149", \
          "0.2747, 0.8505" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0263, 0.2896", \
          "0.0909, 0.3543" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0307, 0.4473", \
          "0.2398, 0.6563" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0361, 0.4322", \
          "0.1159, 0.5120" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0408, 0.6511", \
          "0.2764, 0.8867" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0276, 0.3068", \
          "0.0922, 0.3714" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0319, 0.4734", \
          "0.2409, 0.6824" \
          );
        }
      }
    }
  }
  cell (sg13g2_nor2_1) {
    area : 4.0;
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
    pin (B) {
      direction : input;
      capacitance : 0.0031;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0391, 0.4725", \
          "0.1189, 0.5524" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0434, 0.7113", \
          "0.2790, 0.9469" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0299, 0.3354", \
          "0.0945, 0.4000" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0339, 0.5171", \
          "0.2429, 0.7261" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0412, 0.5007", \
          "0.1210, 0.5805" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0453, 0.7532", \
          "0.2809, 0.9888" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0315, 0.3554", \
          "0.0961, 0.4200" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0353, 0.5474", \
          "0.2443, 0.7564" \
          );
        }
      }
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 5.5;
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
      capacitance : 0.0029;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.003;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0031;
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
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0428, 0.5210", \
          "0.1226, 0.6008" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0466, 0.7836", \
          "0.2822, 1.0192" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0327, 0.3698", \
          "0.0973, 0.4344" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0363, 0.5694", \
          "0.2453, 0.7784" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0451, 0.5520", \
          "0.1249, 0.6318" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0487, 0.8299", \
          "0.2843, 1.0655" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0344, 0.3918", \
          "0.0990, 0.4564" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0378, 0.6029", \
          "0.2468, 0.8119" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0474, 0.5830", \
          "0.1272, 0.6628" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0507, 0.8761", \
          "0.2863, 1.1117" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0362, 0.4138", \
          "0.1008, 0.4784" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0393, 0.6364", \
          "0.2483, 0.8454" \
          );
        }
      }
    }
  }
  cell (sg13g2_xor2_1) {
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
      capacitance : 0.0052;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0548, 0.6825", \
          "0.1346, 0.7623" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0573, 1.0246", \
          "0.2929, 1.2602" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0418, 0.4843", \
          "0.1064, 0.5489" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0442, 0.7439", \
          "0.2532, 0.9529" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_template_2x2) {
          values ( \
          "0.0578, 0.7232", \
          "0.1376, 0.8030" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
          "0.0600, 1.0853", \
          "0.2956, 1.3209" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
          "0.0441, 0.5132", \
          "0.1087, 0.5778" \
          );
        }
        fall_transition (delay_template_2x2) {
          values ( \
          "0.0462, 0.7879", \
          "0.2552, 0.9969" \
          );
        }
      }
    }
  }
}

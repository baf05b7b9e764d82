/* current vectors whose charge equals index_2 times the swing (0.01 pF x 1.2 V = 12 fC) and
   whose rebuilt voltage crosses 50 % at 0.2 ns and 20 to 80 % in 0.2 - 2 sqrt(2.4 / 600) ns */
library (ccs_good) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (grid_1x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1");
    index_2 ("0.01, 0.02");
  }
  output_current_template (current_1x1x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell (cell_a) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_1x2) {
          index_1 ("0.1");
          index_2 ("0.01, 0.02");
          values ("0.05, 0.05");
        }
        rise_transition (grid_1x2) {
          index_1 ("0.1");
          index_2 ("0.01, 0.02");
          values ("0.0735, 0.0735");
        }
        cell_fall (grid_1x2) {
          index_1 ("0.1");
          index_2 ("0.01, 0.02");
          values ("0.05, 0.05");
        }
        fall_transition (grid_1x2) {
          index_1 ("0.1");
          index_2 ("0.01, 0.02");
          values ("0.0735, 0.0735");
        }
        output_current_rise () {
          vector (current_1x1x3) {
            reference_time : 0.15;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.1, 0.2, 0.3");
            values ("0, 120, 0");
          }
          vector (current_1x1x3) {
            reference_time : 0.15;
            index_1 ("0.1");
            index_2 ("0.02");
            index_3 ("0.1, 0.2, 0.3");
            values ("0, 240, 0");
          }
        }
        output_current_fall () {
          vector (current_1x1x3) {
            reference_time : 0.15;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.1, 0.2, 0.3");
            values ("0, -120, 0");
          }
          vector (current_1x1x3) {
            reference_time : 0.15;
            index_1 ("0.1");
            index_2 ("0.02");
            index_3 ("0.1, 0.2, 0.3");
            values ("0, -240, 0");
          }
        }
      }
    }
  }
}

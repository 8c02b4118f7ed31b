/* hand-written library header for the conventions reader */
library (intime7_case_good) {
  comment : "conventions reader case";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 0.75);
  voltage_map (VSS, 0);
  default_fanout_load : 2;
  default_max_transition : 0.64;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 0.75;
  output_threshold_pct_fall : 48;
  output_threshold_pct_rise : 52;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P75V_40C) {
    process : 1;
    temperature : 40;
    voltage : 0.75;
  }
  default_operating_conditions : PVT_0P75V_40C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
    index_2 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
  }
  lu_table_template (pulse_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 1");
  }
  power_lut_template (energy_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.64");
    index_2 ("0.001, 0.064");
  }
  lu_table_template (ramp_waveform) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1");
    index_2 ("0, 0.5, 1");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.75;
  }
  normalized_driver_waveform (ramp_waveform) {
    driver_waveform_name : "ramp:rise";
    index_1 ("0.01, 0.64");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 0.005, 0.01", \
      "0, 0.32, 0.64" \
    );
  }
  cell (intime7_case_x2) {
    area : 0.1
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.02");
          index_2 ("0.003, 0.006");
          values ("1, 2", \
                  "3, 4");
        }
        cell_rise (delay_template_7x7) {
          index_1 ("0.01, 0.02");
          index_2 ("0.002, 0.004");
          values ("1, 2", \
                  "3, 4");
        }
      }
    }
  }
}

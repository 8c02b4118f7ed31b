/* recovery table of the asynchronous reset for the lookup of the recovery sweep, every entry distinct */
library (recovery_table) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_voltage : 0.7;
  lu_table_template (constraint_template_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40");
    index_2 ("5, 10, 20, 40");
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    area : 0.37908;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
    }
    pin (RESETN) {
      direction : input;
      capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        when : "D & SETN";
        rise_constraint (constraint_template_4x4) {
          index_1 ("5, 10, 20, 40");
          index_2 ("5, 10, 20, 40");
          values ( \
            "3.5, 3.25, 3, 2.75", \
            "5.5, 5.25, 5, 4.75", \
            "8.75, 8.5, 8.25, 8", \
            "11.5, 11.25, 11, 10.75" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        when : "D & SETN";
        rise_constraint (constraint_template_4x4) {
          index_1 ("5, 10, 20, 40");
          index_2 ("5, 10, 20, 40");
          values ( \
            "-1.5, -1.25, -1, -0.75", \
            "-2.5, -2.25, -2, -1.75", \
            "-4.75, -4.5, -4.25, -4", \
            "-7.5, -7.25, -7, -6.75" \
          );
        }
      }
    }
  }
}

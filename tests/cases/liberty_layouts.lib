/* reader input with the layouts that Liberty allows */
library (layouts) {
  delay_model : table_lookup ;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_voltage : 0.7
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2, 4");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20");
  }
  cell (LATCHx1) {
    area : 0.2;
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    statetable ("CLK D", "IQ") { \
      table : "H L : - : L , \
               H H : - : H , \
               L - : - : N "; }
    pin (CLK, CLKB) {
      direction : input;
      clock : true;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("30, 31.5, 33");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!D";
        cell_rise (delay_2x3) {
          values ("10, 11, 13", \
                  "12, 13.5, 16");
        }
        cell_fall (delay_2x3) {
          index_1 ("6, 12");
          values ( "9, 10, 12", "11, 12, 14.5e0" );
        }
        rise_transition (scalar) {
          values ("7.5");
        }
      }
      timing () {
        related_pin : "D";
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}

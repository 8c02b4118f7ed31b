/* DFFASRHQNx1 at tt as the unseen-point check reads it: the groups, whens and templates of the cell's view on
   3-point indices, with made-up values that no simulation gave */
library (DFFASRHQNx1_ASAP7_75t_R_tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 40, 320");
    index_2 ("5, 40, 320");
  }
  lu_table_template (mpw_constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 40, 320");
  }
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 40, 320");
    index_2 ("0.72, 5.76, 46.08");
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    area : 0.37908;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESETN";
      preset : "!SETN";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.52;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D & RESETN & SETN";
        sdf_cond : "D & RESETN & SETN";
        rise_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("41.25, 50, 120");
        }
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("31.25, 40, 110");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D & RESETN & SETN";
        sdf_cond : "~D & RESETN & SETN";
        rise_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("42.25, 51, 121");
        }
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("32.25, 41, 111");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("42.25, 51, 121");
        }
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("32.25, 41, 111");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.61;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "RESETN & SETN";
        sdf_cond : "RESETN & SETN";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "10.375, 11.25, 18.25", \
            "12.125, 13, 20", \
            "26.125, 27, 34" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "12.35, 13.4, 21.8", \
            "13.75, 14.8, 23.2", \
            "24.95, 26, 34.4" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "RESETN & SETN";
        sdf_cond : "RESETN & SETN";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "-4.05, -4.75, -10.35", \
            "-3.7, -4.4, -10", \
            "-0.9, -1.6, -7.2" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "-3, -2.65, 0.15", \
            "-3.35, -3, -0.2", \
            "-6.15, -5.8, -3" \
          );
        }
      }
    }
    pin (RESETN) {
      direction : input;
      capacitance : 0.45;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        when : "D & SETN";
        sdf_cond : "D & SETN";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "8.15, 8.5, 11.3", \
            "8.85, 9.2, 12", \
            "14.45, 14.8, 17.6" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        when : "D & SETN";
        sdf_cond : "D & SETN";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "-6.025, -5.5, -1.3", \
            "-6.725, -6.2, -2", \
            "-12.325, -11.8, -7.6" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        when : "!CLK & !D & SETN";
        sdf_cond : "~CLK & ~D & SETN";
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("20.625, 25, 60");
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        when : "!CLK & D & SETN";
        sdf_cond : "~CLK & D & SETN";
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("22.625, 27, 62");
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        when : "CLK & !D & SETN";
        sdf_cond : "CLK & ~D & SETN";
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("24.625, 29, 64");
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        when : "CLK & D & SETN";
        sdf_cond : "CLK & D & SETN";
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("26.625, 31, 66");
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("26.625, 31, 66");
        }
      }
    }
    pin (SETN) {
      direction : input;
      capacitance : 0.45;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        when : "!D & RESETN";
        sdf_cond : "~D & RESETN";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "10.15, 10.5, 13.3", \
            "10.85, 11.2, 14", \
            "16.45, 16.8, 19.6" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        when : "!D & RESETN";
        sdf_cond : "~D & RESETN";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "-8.025, -7.5, -3.3", \
            "-8.725, -8.2, -4", \
            "-14.325, -13.8, -9.6" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        when : "!CLK & !D & RESETN";
        sdf_cond : "~CLK & ~D & RESETN";
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("22.625, 27, 62");
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        when : "!CLK & D & RESETN";
        sdf_cond : "~CLK & D & RESETN";
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("24.625, 29, 64");
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        when : "CLK & !D & RESETN";
        sdf_cond : "CLK & ~D & RESETN";
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("26.625, 31, 66");
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        when : "CLK & D & RESETN";
        sdf_cond : "CLK & D & RESETN";
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("28.625, 33, 68");
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_3x3) {
          index_1 ("5, 40, 320");
          values ("28.625, 33, 68");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "33.05, 45.65, 146.45", \
            "41.8, 54.4, 155.2", \
            "111.8, 124.4, 225.2" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "10.66, 25.78, 146.74", \
            "14.16, 29.28, 150.24", \
            "42.16, 57.28, 178.24" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "30.69, 40.77, 121.41", \
            "39.44, 49.52, 130.16", \
            "109.44, 119.52, 200.16" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "9.3, 21.9, 122.7", \
            "12.8, 25.4, 126.2", \
            "40.8, 53.4, 154.2" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "23.3036, 35.9288, 136.93", \
            "33.8288, 46.6304, 149.043", \
            "118.03, 132.243, 245.946" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "10.41, 25.53, 146.49", \
            "12.16, 27.28, 148.24", \
            "26.16, 41.28, 162.24" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "21.1936, 31.2988, 112.14", \
            "33.4688, 43.7504, 126.003", \
            "131.67, 143.363, 236.906" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "9.05, 21.65, 122.45", \
            "10.8, 23.4, 124.2", \
            "24.8, 37.4, 138.2" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : preset;
        when : "!RESETN";
        sdf_cond : "~RESETN";
        cell_rise (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "28.3036, 40.9288, 141.93", \
            "38.8288, 51.6304, 154.043", \
            "123.03, 137.243, 250.946" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "10.41, 25.53, 146.49", \
            "12.16, 27.28, 148.24", \
            "26.16, 41.28, 162.24" \
          );
        }
      }
    }
  }
}

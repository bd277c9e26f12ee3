library (afpg_stdcell_slow_1p08V_125C) {
  comment : "AFPG four-phase dynamic gates for IHP SG13G2, characterized with ngspice (see afpg/charz)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : 0.640800;
  default_max_capacitance : 0.064800;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (afpg_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : afpg_stdcell_slow_1p08V_125C;
  lu_table_template (afpg_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.018600, 0.174000, 0.640800");
    index_2 ("0.001000, 0.023400, 0.064800");
  }
  lu_table_template (afpg_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.018600, 0.174000, 0.640800");
    index_2 ("0.018600, 0.174000, 0.640800");
  }
  cell (afpg_nand3_v2t3_1) {
    area : 29.0304;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ, IQN) {
      clocked_on : "PH3N";
      next_state : "!(A1&A2&A3)";
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.001857;
      rise_capacitance : 0.001948;
      fall_capacitance : 0.001767;
      max_transition : 0.640800;
      timing () {
        related_pin : "PH3N";
        timing_type : setup_rising;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "1.237793, 1.149902, 1.062012", \
            "1.330078, 1.242188, 1.154297", \
            "1.606934, 1.519043, 1.431152" \
          );
        }
      }
      timing () {
        related_pin : "PH34";
        timing_type : hold_falling;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.500000, -0.500000, -0.500000", \
            "-0.500000, -0.500000, -0.500000", \
            "-0.500000, -0.500000, -0.500000" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : hold_rising;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "1.605469, 1.664062, 1.699219", \
            "1.634766, 1.687500, 1.728516", \
            "1.816406, 1.869141, 1.904297" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : setup_falling;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "-1.127930, -1.185059, -0.978516", \
            "-1.250977, -1.308105, -1.097168", \
            "-1.602539, -1.659668, -1.448730" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002015;
      rise_capacitance : 0.002079;
      fall_capacitance : 0.001952;
      max_transition : 0.640800;
      timing () {
        related_pin : "PH3N";
        timing_type : setup_rising;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "1.404785, 1.321289, 1.233398", \
            "1.483887, 1.400391, 1.312500", \
            "1.756348, 1.672852, 1.584961" \
          );
        }
      }
      timing () {
        related_pin : "PH34";
        timing_type : hold_falling;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.500000, -0.500000, -0.500000", \
            "-0.500000, -0.500000, -0.500000", \
            "-0.500000, -0.500000, -0.500000" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : hold_rising;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "1.529297, 1.582031, 1.617188", \
            "1.529297, 1.582031, 1.617188", \
            "1.640625, 1.693359, 1.728516" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : setup_falling;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.345703, -0.394043, -0.407227", \
            "-0.455566, -0.503906, -0.517090", \
            "-0.785156, -0.833496, -0.842285" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.001862;
      rise_capacitance : 0.002017;
      fall_capacitance : 0.001708;
      max_transition : 0.640800;
      timing () {
        related_pin : "PH3N";
        timing_type : setup_rising;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "1.426758, 1.343262, 1.255371", \
            "1.501465, 1.417969, 1.330078", \
            "1.773926, 1.690430, 1.602539" \
          );
        }
      }
      timing () {
        related_pin : "PH34";
        timing_type : hold_falling;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.500000, -0.500000, -0.500000", \
            "-0.500000, -0.500000, -0.500000", \
            "-0.500000, -0.500000, -0.500000" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : hold_rising;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "1.359375, 1.417969, 1.447266", \
            "1.335938, 1.394531, 1.423828", \
            "1.347656, 1.412109, 1.435547" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : setup_falling;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.205078, -0.257812, -0.336914", \
            "-0.310547, -0.363281, -0.437988", \
            "-0.626953, -0.679688, -0.745605" \
          );
        }
      }
    }
    pin (PH3N) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.004730;
      rise_capacitance : 0.004543;
      fall_capacitance : 0.004916;
      max_transition : 0.640800;
    }
    pin (PH12) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.001611;
      rise_capacitance : 0.001730;
      fall_capacitance : 0.001493;
      max_transition : 0.640800;
    }
    pin (PH34) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.001476;
      rise_capacitance : 0.001356;
      fall_capacitance : 0.001595;
      max_transition : 0.640800;
    }
    pin (X) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001000;
      max_capacitance : 0.064800;
      timing () {
        related_pin : "PH3N";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (afpg_delay_3x3) {
          values ( \
            "0.275734, 1.449554, 3.276189", \
            "0.313673, 1.496180, 3.335626", \
            "0.387504, 1.556627, 3.372274" \
          );
        }
        fall_transition (afpg_delay_3x3) {
          values ( \
            "0.344422, 1.988774, 4.396224", \
            "0.345914, 1.996929, 4.414232", \
            "0.386897, 1.986230, 4.389919" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (afpg_delay_3x3) {
          values ( \
            "0.031382, 0.129168, 0.296583", \
            "0.085959, 0.201224, 0.366610", \
            "0.135319, 0.386746, 0.580769" \
          );
        }
        rise_transition (afpg_delay_3x3) {
          values ( \
            "0.021032, 0.159753, 0.416227", \
            "0.044899, 0.161196, 0.416210", \
            "0.109820, 0.256600, 0.454060" \
          );
        }
      }
    }
  }
}

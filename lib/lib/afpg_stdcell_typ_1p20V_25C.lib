library (afpg_stdcell_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (afpg_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : afpg_stdcell_typ_1p20V_25C;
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
      capacitance : 0.001963;
      rise_capacitance : 0.002066;
      fall_capacitance : 0.001861;
      max_transition : 0.640800;
      timing () {
        related_pin : "PH3N";
        timing_type : setup_rising;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "0.996094, 0.921387, 0.697266", \
            "1.083984, 1.013672, 0.789551", \
            "1.374023, 1.299316, 1.070801" \
          );
        }
      }
      timing () {
        related_pin : "PH34";
        timing_type : hold_falling;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.304688, -0.275391, -0.261719", \
            "-0.394531, -0.367188, -0.351562", \
            "-0.500000, -0.500000, -0.500000" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : hold_rising;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "0.814453, 0.843750, 0.884766", \
            "0.849609, 0.878906, 0.919922", \
            "1.101562, 1.125000, 1.160156" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : setup_falling;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.323730, -0.310547, -0.235840", \
            "-0.442383, -0.424805, -0.332520", \
            "-0.776367, -0.745605, -0.591797" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002182;
      rise_capacitance : 0.002317;
      fall_capacitance : 0.002048;
      max_transition : 0.640800;
      timing () {
        related_pin : "PH3N";
        timing_type : setup_rising;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "1.119141, 1.048828, 0.824707", \
            "1.202637, 1.127930, 0.908203", \
            "1.488281, 1.413574, 1.193848" \
          );
        }
      }
      timing () {
        related_pin : "PH34";
        timing_type : hold_falling;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.447266, -0.435547, -0.421875", \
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
            "0.767578, 0.796875, 0.837891", \
            "0.779297, 0.808594, 0.843750", \
            "0.978516, 1.001953, 1.025391" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : setup_falling;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.121582, -0.161133, -0.200684", \
            "-0.227051, -0.262207, -0.297363", \
            "-0.534668, -0.561035, -0.561035" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002028;
      rise_capacitance : 0.002254;
      fall_capacitance : 0.001802;
      max_transition : 0.640800;
      timing () {
        related_pin : "PH3N";
        timing_type : setup_rising;
        rise_constraint (afpg_constraint_3x3) {
          values ( \
            "1.136719, 1.062012, 0.842285", \
            "1.215820, 1.145508, 0.921387", \
            "1.505859, 1.435547, 1.215820" \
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
            "0.673828, 0.703125, 0.738281", \
            "0.662109, 0.685547, 0.714844", \
            "0.720703, 0.744141, 0.744141" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_type : setup_falling;
        fall_constraint (afpg_constraint_3x3) {
          values ( \
            "-0.090820, -0.139160, -0.187500", \
            "-0.191895, -0.235840, -0.279785", \
            "-0.481934, -0.512695, -0.530273" \
          );
        }
      }
    }
    pin (PH3N) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.005037;
      rise_capacitance : 0.004841;
      fall_capacitance : 0.005234;
      max_transition : 0.640800;
    }
    pin (PH12) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.001708;
      rise_capacitance : 0.001845;
      fall_capacitance : 0.001571;
      max_transition : 0.640800;
    }
    pin (PH34) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.001520;
      rise_capacitance : 0.001367;
      fall_capacitance : 0.001673;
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
            "0.146425, 0.769746, 1.770647", \
            "0.179271, 0.799876, 1.804247", \
            "0.225009, 0.856162, 1.831697" \
          );
        }
        fall_transition (afpg_delay_3x3) {
          values ( \
            "0.166608, 1.021524, 2.339396", \
            "0.173084, 1.022534, 2.342346", \
            "0.207035, 1.023931, 2.318117" \
          );
        }
      }
      timing () {
        related_pin : "PH3N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (afpg_delay_3x3) {
          values ( \
            "0.023107, 0.085957, 0.200138", \
            "0.060445, 0.153894, 0.268199", \
            "0.066471, 0.287883, 0.465362" \
          );
        }
        rise_transition (afpg_delay_3x3) {
          values ( \
            "0.014654, 0.103269, 0.269625", \
            "0.039227, 0.112689, 0.269923", \
            "0.094620, 0.222141, 0.340191" \
          );
        }
      }
    }
  }
}

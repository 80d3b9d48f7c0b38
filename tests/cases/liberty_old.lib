/* Test case of tests/compare.test, written for it in the form that lintel::liberty writes; not from any run. */
library (demo_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.20;
  operating_conditions (demo_tt) {
    process : 1;
    voltage : 1.20;
    temperature : 25;
  }
  default_operating_conditions : demo_tt;
  lu_table_template (demo_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0102516, 0.256289");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (demo_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0102516, 0.256289");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (demo_clock_energy) {
    variable_1 : input_transition_time;
    index_1 ("0.0102516, 0.256289");
  }
  lu_table_template (demo_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0102516, 0.256289");
  }
  lu_table_template (spare_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0102516, 0.256289");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (spare_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0102516, 0.256289");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (spare_clock_energy) {
    variable_1 : input_transition_time;
    index_1 ("0.0102516, 0.256289");
  }
  lu_table_template (spare_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0102516, 0.256289");
  }
  cell (demo) {
    area : 21.7728;
    cell_leakage_power : 340.706;
    leakage_power () {
      when : "!CLK&!Q";
      value : 384.991;
    }
    leakage_power () {
      when : "CLK&Q";
      value : 296.421;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00315981;
      rise_capacitance : 0.00315955;
      fall_capacitance : 0.00316008;
      max_transition : 0.256289;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (demo_pulse) {
          index_1 ("0.0102516, 0.256289");
          values ("0.128536, 0.218366");
        }
        fall_constraint (demo_pulse) {
          index_1 ("0.0102516, 0.256289");
          values ("0.100712, 0.212359");
        }
      }
      internal_power () {
        rise_power (demo_clock_energy) {
          index_1 ("0.0102516, 0.256289");
          values ("0, 0");
        }
        fall_power (demo_clock_energy) {
          index_1 ("0.0102516, 0.256289");
          values ("0.0239776, 0.0237127");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (demo_delay) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.172086, 0.41254", \
            "0.262854, 0.503342" \
          );
        }
        rise_transition (demo_delay) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0280802, 0.318061", \
            "0.028108, 0.318062" \
          );
        }
        cell_fall (demo_delay) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.166803, 0.443561", \
            "0.255383, 0.532061" \
          );
        }
        fall_transition (demo_delay) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0372418, 0.327516", \
            "0.0372811, 0.327515" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (demo_energy) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0219461, 0.0223448", \
            "0.0218085, 0.0222061" \
          );
        }
        fall_power (demo_energy) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.020455, 0.0208432", \
            "0.0201204, 0.020494" \
          );
        }
      }
    }
  }
  cell (spare) {
    area : 36.288;
    cell_leakage_power : 387.832;
    leakage_power () {
      when : "!CLK&!Q";
      value : 429.624;
    }
    leakage_power () {
      when : "CLK&Q";
      value : 361.619;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00235291;
      rise_capacitance : 0.002316;
      fall_capacitance : 0.00238982;
      max_transition : 0.256289;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (spare_pulse) {
          index_1 ("0.0102516, 0.256289");
          values ("0.134028, 0.221937");
        }
        fall_constraint (spare_pulse) {
          index_1 ("0.0102516, 0.256289");
          values ("0.104417, 0.215603");
        }
      }
      internal_power () {
        rise_power (spare_clock_energy) {
          index_1 ("0.0102516, 0.256289");
          values ("0, 0");
        }
        fall_power (spare_clock_energy) {
          index_1 ("0.0102516, 0.256289");
          values ("0.0251833, 0.0249716");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (spare_delay) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.166958, 0.406627", \
            "0.257913, 0.497728" \
          );
        }
        rise_transition (spare_delay) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.028322, 0.318774", \
            "0.0283547, 0.318779" \
          );
        }
        cell_fall (spare_delay) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.161427, 0.437294", \
            "0.249862, 0.526318" \
          );
        }
        fall_transition (spare_delay) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0368231, 0.326843", \
            "0.0368717, 0.326849" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (spare_energy) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0226342, 0.0230127", \
            "0.0224868, 0.0228733" \
          );
        }
        fall_power (spare_energy) {
          index_1 ("0.0102516, 0.256289");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0211593, 0.0215318", \
            "0.0208247, 0.0211936" \
          );
        }
      }
    }
  }
}

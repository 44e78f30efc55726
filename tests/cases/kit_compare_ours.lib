/* Test case of tests/test_kit_comparison.py: linear tables, so that each figure can be worked out by hand. */
library (kit_compare_ours) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 3.3;
  default_operating_conditions : tt;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (hv_small) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.05, 0.13", \
            "0.07, 0.15" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1, 0.3", \
            "0.1, 0.3" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.03, 0.07", \
            "0.05, 0.09" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.28", \
            "0.08, 0.28" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.0025, 0.0045", \
            "0.0045, 0.0065" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.002, 0.002", \
            "0.002, 0.002" \
          );
        }
      }
    }
  }
  cell (hv_large) {
    area : 8;
    cell_leakage_power : 50;
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.2, 0.4", \
            "0.4, 0.6" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.15, 0.35", \
            "0.15, 0.35" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.15, 0.35", \
            "0.35, 0.55" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.15, 0.35", \
            "0.15, 0.35" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.01, 0.01", \
            "0.01, 0.01" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.006, 0.006", \
            "0.006, 0.006" \
          );
        }
      }
    }
  }
  cell (hv_pair_a) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.16", \
            "0.1, 0.18" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1, 0.3", \
            "0.1, 0.3" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.16", \
            "0.1, 0.18" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.28", \
            "0.08, 0.28" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.05, 0.13", \
            "0.07, 0.15" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1, 0.3", \
            "0.1, 0.3" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.05, 0.13", \
            "0.07, 0.15" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.28", \
            "0.08, 0.28" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.003, 0.003", \
            "0.003, 0.003" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.003, 0.003", \
            "0.003, 0.003" \
          );
        }
      }
    }
  }
  cell (hv_pair_b) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.05, 0.13", \
            "0.07, 0.15" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1, 0.3", \
            "0.1, 0.3" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.05, 0.13", \
            "0.07, 0.15" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.28", \
            "0.08, 0.28" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.16", \
            "0.1, 0.18" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1, 0.3", \
            "0.1, 0.3" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.16", \
            "0.1, 0.18" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.08, 0.28", \
            "0.08, 0.28" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.003, 0.003", \
            "0.003, 0.003" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.003, 0.003", \
            "0.003, 0.003" \
          );
        }
      }
    }
  }
  cell (hv_converge) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.15, 0.35", \
            "0.55, 0.75" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.15, 0.15", \
            "0.35, 0.35" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.15, 0.35", \
            "0.55, 0.75" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.15, 0.15", \
            "0.35, 0.35" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
    }
  }
  cell (hv_oscillate) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.15, 0.35", \
            "0.55, 0.75" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.6, 0.6", \
            "0.2, 0.2" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.15, 0.35", \
            "0.55, 0.75" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.6, 0.6", \
            "0.2, 0.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
    }
  }
  cell (hv_far) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.013;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.11, 0.15", \
            "0.11, 0.15" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.2, 0.2", \
            "0.2, 0.2" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.11, 0.15", \
            "0.11, 0.15" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.2, 0.2", \
            "0.2, 0.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
    }
  }
  cell (hv_near) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0124;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.11, 0.15", \
            "0.11, 0.15" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.2, 0.2", \
            "0.2, 0.2" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.11, 0.15", \
            "0.11, 0.15" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.2, 0.2", \
            "0.2, 0.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
    }
  }
}

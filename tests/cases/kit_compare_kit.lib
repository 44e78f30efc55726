/* Test case of tests/test_kit_comparison.py: linear tables, so that each figure can be worked out by hand. */
library (kit_compare_kit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : typ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (kit_inv) {
    area : 4;
    cell_leakage_power : 20;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ( \
            "0.1, 0.2", \
            "0.18, 0.28" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ( \
            "0.2, 0.4", \
            "0.2, 0.4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ( \
            "0.08, 0.18", \
            "0.16, 0.26" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ( \
            "0.2, 0.4", \
            "0.2, 0.4" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ( \
            "0.004, 0.004", \
            "0.004, 0.004" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ( \
            "0.002, 0.002", \
            "0.002, 0.002" \
          );
        }
      }
    }
  }
}

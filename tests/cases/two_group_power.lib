/* ============================================================================
   two_group_power.lib : made-up cell with VDD and VSS power groups
   ============================================================================
   Every event is given twice, once under VDD and once under VSS, as the kit's
   NLDM does. The cell name and all values are made up. */
library (two_group_power) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  power_lut_template (passive_power_template_2x1) {
    variable_1 : input_transition_time;
    index_1 ("10, 40");
  }
  power_lut_template (power_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  cell (TWOGROUP_nokit) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          values ( \
            "0.412, 0.431", \
            "0.447, 0.468" \
          );
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "0.396, 0.405", \
            "0.421, 0.437" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (power_template_2x2) {
          values ( \
            "0.503, 0.522", \
            "0.539, 0.561" \
          );
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "0.488, 0.494", \
            "0.512, 0.530" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "(!CLK * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          values ( \
            "-0.041, -0.043" \
          );
        }
        fall_power (passive_power_template_2x1) {
          values ( \
            "0.046, 0.044" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_2x1) {
          values ( \
            "0.072, 0.069" \
          );
        }
        fall_power (passive_power_template_2x1) {
          values ( \
            "-0.066, -0.068" \
          );
        }
      }
    }
  }
}

/* charge_ledger_tt: written by charge-ledger from its own ngspice runs; do not edit. */
library (charge_ledger_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_max_transition : 320;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 40, 320");
    index_2 ("5, 40, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 166.9767;
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 163.1077;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 189.9359;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 187.1842;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 174.7865;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 146.3000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 170.5641;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 159.6308;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !QN";
      value : 144.3043;
      related_pg_pin : VDD;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.89851, 53.96690, 62.19315, 75.85599, 100.13650, 147.07890, 240.42360", \
            "50.37982, 55.44836, 63.67430, 77.33765, 101.61770, 148.56010, 241.90510", \
            "53.37949, 58.44809, 66.67420, 80.33720, 104.61730, 151.55960, 244.90430", \
            "59.02626, 64.09592, 72.32228, 85.98530, 110.26450, 157.20690, 250.55180", \
            "67.81093, 72.87884, 81.10563, 94.77139, 119.04850, 165.99030, 259.33350", \
            "80.29696, 85.34871, 93.57355, 107.24850, 131.51830, 178.44490, 271.78620", \
            "97.41172, 102.48550, 110.70890, 124.39030, 148.66180, 195.59400, 288.93290" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.47693, 25.54411, 38.12835, 62.20439, 110.98300, 210.62170, 413.03350", \
            "18.47351, 25.54765, 38.12684, 62.20583, 110.97930, 210.62170, 413.03440", \
            "18.47213, 25.53937, 38.12939, 62.20252, 110.98260, 210.62220, 413.03390", \
            "18.46748, 25.54418, 38.12923, 62.20416, 110.98190, 210.62280, 413.03440", \
            "18.57756, 25.62402, 38.20264, 62.24758, 110.99870, 210.63200, 413.03490", \
            "18.89948, 25.87931, 38.36906, 62.36591, 111.05790, 210.64280, 413.03020", \
            "19.30336, 25.99072, 38.46932, 62.38853, 111.10950, 210.66320, 413.04020" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.16529, 53.69194, 62.41064, 75.38469, 96.97389, 137.04940, 215.83670", \
            "49.66749, 55.19169, 63.91161, 76.88555, 98.47503, 138.55050, 217.33760", \
            "52.68516, 58.21092, 66.93125, 79.90553, 101.49580, 141.57130, 220.35910", \
            "58.42391, 63.94902, 72.67122, 85.64923, 107.24170, 147.31920, 226.10830", \
            "67.39276, 72.91380, 81.62360, 94.61415, 116.21710, 156.29380, 235.08410", \
            "80.13593, 85.66826, 94.37121, 107.38540, 129.00860, 169.09190, 247.87940", \
            "97.99992, 103.46640, 112.14390, 125.18710, 146.80990, 186.90160, 265.70240" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.65749, 26.07912, 36.40542, 55.19813, 92.32457, 168.84810, 326.33770", \
            "19.67300, 26.05595, 36.40698, 55.20440, 92.32448, 168.84830, 326.33730", \
            "19.66246, 26.08037, 36.41503, 55.20622, 92.32600, 168.84740, 326.33740", \
            "19.70910, 26.09127, 36.43395, 55.22166, 92.33316, 168.85160, 326.33830", \
            "19.77000, 26.22178, 36.49130, 55.25185, 92.37261, 168.87030, 326.33430", \
            "20.15426, 26.56719, 36.88093, 55.50455, 92.52830, 168.93460, 326.37090", \
            "20.63063, 26.69823, 36.72693, 55.53202, 92.42899, 168.92290, 326.37230" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.00600, 1.00929, 1.01477, 1.02184, 1.02869, 1.03377, 1.02456", \
            "0.99987, 1.00320, 1.00874, 1.01575, 1.02257, 1.02761, 1.01917", \
            "0.99036, 0.99369, 0.99924, 1.00622, 1.01304, 1.01815, 1.01104", \
            "0.98275, 0.98608, 0.99162, 0.99861, 1.00541, 1.01038, 1.00565", \
            "0.98462, 0.98827, 0.99395, 1.00163, 1.00762, 1.01316, 1.01109", \
            "1.00388, 1.00619, 1.00816, 1.01661, 1.02543, 1.02720, 1.02996", \
            "1.05359, 1.05954, 1.06453, 1.07226, 1.07423, 1.08188, 1.08422" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.96184, 0.96570, 0.97272, 0.97952, 0.98420, 0.98700, 0.98867", \
            "0.95663, 0.96049, 0.96726, 0.97405, 0.97876, 0.98163, 0.98329", \
            "0.94796, 0.95171, 0.95854, 0.96533, 0.97006, 0.97286, 0.97453", \
            "0.93737, 0.94095, 0.94782, 0.95474, 0.95952, 0.96233, 0.96400", \
            "0.93383, 0.93675, 0.94347, 0.95050, 0.95565, 0.95867, 0.96044", \
            "0.94623, 0.94860, 0.95556, 0.96442, 0.96993, 0.97209, 0.97443", \
            "0.99004, 0.99449, 1.00016, 1.00505, 1.01147, 1.01646, 1.01832" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46982;
      rise_capacitance : 0.46982;
      fall_capacitance : 0.46977;
      internal_power () {
        when : "!D & QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.48452, 0.47874, 0.46967, 0.46103, 0.46039, 0.47650, 0.52079" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.72129, 0.71471, 0.70616, 0.69860, 0.70006, 0.71758, 0.76974" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.49214, 0.48681, 0.47870, 0.47007, 0.46933, 0.48479, 0.52883" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.73874, 0.73250, 0.72416, 0.71703, 0.71861, 0.73675, 0.78820" \
          );
        }
      }
      internal_power () {
        when : "D & QN";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.98384, 0.97725, 0.96709, 0.95654, 0.95552, 0.97870, 1.03195" \
          );
        }
      }
      internal_power () {
        when : "!D & !QN";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.13330, 1.12695, 1.11822, 1.11025, 1.10849, 1.12210, 1.17581" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55020;
      rise_capacitance : 0.54798;
      fall_capacitance : 0.55020;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "9.4593, 2.8709, -13.3138", \
            "16.6124, 9.3338, -7.2793", \
            "41.0327, 31.1766, 9.4829" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "1.3790, -9.2939, -47.7759", \
            "9.0846, -1.5461, -41.3152", \
            "41.6752, 30.0906, -15.1721" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "-3.9369, 1.3136, 15.7365", \
            "-10.1583, -4.6081, 9.9291", \
            "-28.1806, -21.2542, -4.8475" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "11.3187, 21.2222, 55.4498", \
            "5.2005, 15.3461, 50.4161", \
            "-10.5259, -1.1968, 42.4217" \
          );
        }
      }
      internal_power () {
        when : "!CLK & QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.27647, 0.27355, 0.27046, 0.26820, 0.27065, 0.28923, 0.34979" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.46390, 0.46165, 0.45797, 0.45581, 0.45940, 0.48343, 0.55414" \
          );
        }
      }
      internal_power () {
        when : "CLK & QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.04987, -0.04935, -0.04941, -0.04967, -0.04989, -0.05051, -0.05074" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.08644, 0.08590, 0.08523, 0.08488, 0.08478, 0.08477, 0.08470" \
          );
        }
      }
      internal_power () {
        when : "CLK & !QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.08195, -0.08233, -0.08270, -0.08293, -0.08300, -0.08306, -0.08311" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.09811, 0.09891, 0.09773, 0.09726, 0.09683, 0.09718, 0.09698" \
          );
        }
      }
      internal_power () {
        when : "!CLK & !QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.26719, 0.26431, 0.26120, 0.25912, 0.26201, 0.28170, 0.34379" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.50550, 0.50342, 0.49955, 0.49758, 0.50221, 0.52325, 0.59729" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 138.1246;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 133.9093;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 147.6531;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 147.2723;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 121.3527;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 140.9541;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 137.6060;
      related_pg_pin : VDD;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.93853, 40.68790, 47.31644, 59.43603, 82.95627, 129.74310, 223.17930", \
            "38.42234, 42.17424, 48.79936, 60.92007, 84.44042, 131.22760, 224.66350", \
            "41.45226, 45.20311, 51.82983, 63.94845, 87.46891, 134.25600, 227.69240", \
            "47.10087, 50.85484, 57.48140, 69.59975, 93.11795, 139.90500, 233.34240", \
            "55.57348, 59.32229, 65.95005, 78.06230, 101.57120, 148.35600, 241.79350", \
            "67.62159, 71.33392, 77.89069, 89.98581, 113.48620, 160.26630, 253.69780", \
            "83.44489, 87.15404, 93.72529, 105.85630, 129.32760, 176.10360, 269.53560" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.62975, 18.90710, 31.22158, 56.08207, 106.51350, 208.32540, 412.87470", \
            "12.61675, 18.93173, 31.23194, 56.08944, 106.51190, 208.32430, 412.87400", \
            "12.62406, 18.91408, 31.22597, 56.08612, 106.51310, 208.32500, 412.87460", \
            "12.61387, 18.92535, 31.22890, 56.08837, 106.51200, 208.32430, 412.87430", \
            "12.68531, 19.00132, 31.26557, 56.11662, 106.52670, 208.32600, 412.87390", \
            "13.23959, 19.25455, 31.55444, 56.19757, 106.56920, 208.33110, 412.87980", \
            "13.23478, 19.15801, 31.56743, 56.15035, 106.57960, 208.33140, 412.88180" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.47468, 38.17546, 44.28444, 54.91525, 74.84577, 114.21500, 192.77850", \
            "35.96431, 39.66540, 45.77328, 56.40459, 76.33526, 115.70400, 194.26790", \
            "38.96109, 42.66007, 48.76908, 59.40098, 79.33173, 118.70070, 197.26400", \
            "44.49937, 48.19497, 54.30461, 64.94009, 84.87335, 124.24320, 202.80660", \
            "53.21892, 56.93001, 63.05436, 73.70547, 93.64438, 133.01260, 211.57690", \
            "65.88002, 69.60705, 75.78569, 86.45899, 106.39660, 145.77530, 224.33690", \
            "83.57241, 87.41996, 93.67127, 104.42570, 124.40580, 163.79300, 242.36330" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.89163, 16.90687, 26.42625, 45.39097, 84.02165, 162.62440, 321.25610", \
            "11.91010, 16.90088, 26.43330, 45.39345, 84.02136, 162.62610, 321.25690", \
            "11.88100, 16.91122, 26.43129, 45.39184, 84.01900, 162.62490, 321.25640", \
            "11.88961, 16.92366, 26.44078, 45.39502, 84.01885, 162.62560, 321.25680", \
            "12.18824, 17.17531, 26.58485, 45.49642, 84.05437, 162.64270, 321.25970", \
            "13.50826, 17.97624, 27.01693, 45.81383, 84.24316, 162.71160, 321.28200", \
            "13.92998, 18.56330, 27.75450, 46.11239, 84.31540, 162.77060, 321.31500" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.98702, 25.78275, 32.44191, 44.55813, 68.06933, 114.85010, 208.29470", \
            "23.21155, 26.99653, 33.65625, 45.77491, 69.28872, 116.07200, 209.52000", \
            "25.34661, 29.12708, 35.78801, 47.91174, 71.43080, 118.21830, 211.67000", \
            "29.40967, 33.20346, 39.87619, 52.01400, 75.54357, 122.34030, 215.79730", \
            "36.11770, 40.03985, 46.82963, 59.05617, 82.61806, 129.42980, 222.89480", \
            "45.98750, 50.15393, 57.15713, 69.47070, 93.11821, 139.98760, 233.45610", \
            "59.29806, 64.01080, 71.46992, 84.05163, 107.71470, 154.61060, 248.17360" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.63276, 18.88674, 31.19423, 56.06516, 106.48840, 208.31970, 412.87470", \
            "12.62788, 18.89785, 31.19855, 56.06726, 106.48780, 208.31930, 412.87460", \
            "12.64367, 18.89390, 31.19928, 56.06634, 106.48850, 208.31970, 412.87470", \
            "12.81541, 19.05938, 31.29031, 56.10867, 106.50300, 208.32420, 412.87610", \
            "13.83167, 19.86476, 31.94405, 56.52321, 106.72040, 208.40000, 412.89370", \
            "15.64526, 21.79093, 33.30666, 57.44810, 107.28140, 208.66260, 413.04810", \
            "19.19709, 24.92550, 35.73979, 59.10212, 108.09630, 209.09990, 413.27560" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.74321, 29.43805, 35.60081, 46.17921, 66.10484, 105.48660, 183.95320", \
            "26.94002, 30.63471, 36.79753, 47.37712, 67.30403, 106.68680, 185.16570", \
            "29.13662, 32.82658, 38.99003, 49.57347, 69.50380, 108.88940, 187.38890", \
            "33.47254, 37.15968, 43.32931, 53.92377, 73.86398, 113.25650, 191.78740", \
            "40.92118, 44.76729, 51.09561, 61.78459, 81.76052, 121.16410, 199.73310", \
            "51.87917, 56.07072, 62.77119, 73.73099, 93.85777, 133.33730, 211.92820", \
            "67.53381, 72.27687, 79.57309, 90.98618, 111.27440, 150.78920, 229.49620" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.84327, 16.92553, 26.43059, 45.38889, 83.97142, 162.58560, 321.25250", \
            "11.85609, 16.92209, 26.43141, 45.39085, 83.97321, 162.58580, 321.25260", \
            "11.85496, 16.93607, 26.43836, 45.39196, 83.97234, 162.58560, 321.25240", \
            "11.90850, 17.00538, 26.47597, 45.41098, 83.97569, 162.58680, 321.25290", \
            "13.05702, 18.03612, 27.27194, 45.93598, 84.24233, 162.68580, 321.28100", \
            "15.72860, 19.90173, 29.13098, 47.30499, 85.17595, 163.16980, 321.50590", \
            "18.42180, 23.35467, 31.97615, 49.50015, 86.51901, 163.91900, 321.86460" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.85326, 0.85935, 0.86558, 0.87141, 0.87642, 0.87999, 0.87057", \
            "0.84750, 0.85354, 0.85977, 0.86555, 0.87056, 0.87411, 0.86539", \
            "0.83991, 0.84598, 0.85219, 0.85794, 0.86290, 0.86654, 0.85908", \
            "0.83543, 0.84164, 0.84796, 0.85361, 0.85864, 0.86199, 0.85677", \
            "0.83838, 0.84480, 0.85127, 0.85704, 0.86138, 0.86484, 0.86277", \
            "0.85665, 0.86113, 0.86918, 0.87526, 0.87796, 0.88126, 0.88207", \
            "0.92320, 0.92789, 0.93427, 0.94367, 0.94335, 0.94610, 0.94795" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.93731, 0.94539, 0.95391, 0.96007, 0.96378, 0.96608, 0.96810", \
            "0.93164, 0.93967, 0.94809, 0.95423, 0.95792, 0.96034, 0.96228", \
            "0.92167, 0.92964, 0.93808, 0.94429, 0.94795, 0.95027, 0.95216", \
            "0.91076, 0.91848, 0.92692, 0.93336, 0.93721, 0.93956, 0.94140", \
            "0.90657, 0.91384, 0.92247, 0.92956, 0.93388, 0.93667, 0.93861", \
            "0.92013, 0.92782, 0.93636, 0.95035, 0.94900, 0.95218, 0.95425", \
            "0.97478, 0.97949, 0.98667, 0.99130, 1.00010, 1.00379, 1.00618" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.48692, 0.49490, 0.50304, 0.50923, 0.51314, 0.51543, 0.50636", \
            "0.48517, 0.49273, 0.50095, 0.50710, 0.51129, 0.51347, 0.50503", \
            "0.48173, 0.48905, 0.49719, 0.50374, 0.50803, 0.51052, 0.50348", \
            "0.47675, 0.48344, 0.49138, 0.49846, 0.50355, 0.50660, 0.50180", \
            "0.47613, 0.48154, 0.48860, 0.49587, 0.50227, 0.50560, 0.50430", \
            "0.48522, 0.49134, 0.49709, 0.50536, 0.51012, 0.51579, 0.51695", \
            "0.54785, 0.54627, 0.54867, 0.55408, 0.56224, 0.56565, 0.57233" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.69587, 0.70350, 0.71119, 0.71737, 0.72159, 0.72454, 0.72898", \
            "0.69424, 0.70156, 0.70939, 0.71560, 0.71982, 0.72284, 0.72743", \
            "0.69019, 0.69721, 0.70498, 0.71140, 0.71584, 0.71898, 0.72382", \
            "0.68565, 0.69200, 0.69970, 0.70665, 0.71168, 0.71531, 0.72046", \
            "0.68679, 0.69165, 0.69870, 0.70609, 0.71191, 0.71618, 0.72129", \
            "0.70819, 0.71169, 0.71736, 0.72439, 0.73100, 0.73612, 0.74074", \
            "0.77425, 0.77385, 0.77659, 0.78185, 0.78820, 0.79391, 0.79845" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46860;
      rise_capacitance : 0.46860;
      fall_capacitance : 0.46860;
      internal_power () {
        when : "!D & !Q";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.37159, 0.36583, 0.35722, 0.35018, 0.35189, 0.36796, 0.42155" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.56549, 0.55973, 0.55289, 0.54732, 0.55063, 0.57194, 0.62411" \
          );
        }
      }
      internal_power () {
        when : "D & Q";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.34066, 0.33496, 0.32700, 0.32003, 0.32165, 0.33804, 0.38899" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.61850, 0.61235, 0.60475, 0.59946, 0.60327, 0.62429, 0.67698" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46258;
      rise_capacitance : 0.46258;
      fall_capacitance : 0.42949;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "1.7693, -8.2870, -47.1293", \
            "9.6702, -1.1085, -41.4061", \
            "43.2128, 31.9030, -13.7199" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "15.7471, 11.7765, 21.2744", \
            "23.3606, 18.4303, 20.9833", \
            "55.2610, 47.3351, 32.0795" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "2.2459, 12.7330, 51.1041", \
            "-5.2842, 5.4833, 45.2394", \
            "-35.5694, -24.2267, 21.0261" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "-9.8695, -5.6061, 8.5830", \
            "-17.4306, -12.2469, 1.6958", \
            "-45.5412, -37.5817, -18.8097" \
          );
        }
      }
      internal_power () {
        when : "!CLK & !Q";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.04582, -0.04548, -0.04561, -0.04588, -0.04608, -0.04651, -0.04682" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.08247, 0.08191, 0.08122, 0.08086, 0.08075, 0.08072, 0.08067" \
          );
        }
      }
      internal_power () {
        when : "!CLK & Q";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.07802, -0.07844, -0.07882, -0.07905, -0.07912, -0.07914, -0.07922" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.09387, 0.09470, 0.09348, 0.09299, 0.09266, 0.09151, 0.09127" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}

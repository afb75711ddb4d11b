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
    cell_leakage_power : 166.9927;
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 163.1483;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 190.0710;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 187.2507;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 174.7032;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 146.2104;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 170.5606;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 159.6889;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !QN";
      value : 144.3085;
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
            "48.8986, 53.9681, 62.1939, 75.8572, 100.1398, 147.0845, 240.3644", \
            "50.3799, 55.4485, 63.6750, 77.3389, 101.6202, 148.5659, 241.8564", \
            "53.3796, 58.4483, 66.6749, 80.3384, 104.6205, 151.5654, 244.8725", \
            "59.0263, 64.0961, 72.3230, 85.9865, 110.2678, 157.2126, 250.5405", \
            "67.8110, 72.8790, 81.1063, 94.7725, 119.0505, 165.9956, 259.3373", \
            "80.2970, 85.3489, 93.5740, 107.2493, 131.5201, 178.4480, 271.7960", \
            "97.4118, 102.4855, 110.7093, 124.3818, 148.6576, 195.5960, 288.9368" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4770, 25.5443, 38.1287, 62.2050, 110.9847, 210.6234, 413.0396", \
            "18.4735, 25.5479, 38.1272, 62.2064, 110.9808, 210.6236, 413.0402", \
            "18.4721, 25.5396, 38.1297, 62.2031, 110.9842, 210.6241, 413.0393", \
            "18.4675, 25.5444, 38.1296, 62.2047, 110.9836, 210.6247, 413.0393", \
            "18.5776, 25.6242, 38.2029, 62.2480, 110.9993, 210.6331, 413.0398", \
            "18.8995, 25.8795, 38.3694, 62.3773, 111.0586, 210.6424, 413.0337", \
            "19.3034, 25.9908, 38.4695, 62.3585, 111.0836, 210.6629, 413.0415" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1656, 53.6927, 62.4123, 75.3883, 96.9844, 137.0659, 215.7807", \
            "49.6678, 55.1922, 63.9132, 76.8885, 98.4851, 138.5666, 217.2961", \
            "52.6854, 58.2115, 66.9328, 79.9083, 101.5056, 141.5873, 220.3383", \
            "58.4242, 63.9496, 72.6725, 85.6516, 107.2507, 147.3331, 226.1088", \
            "67.3929, 72.9141, 81.6244, 94.6156, 116.2199, 156.3034, 235.0936", \
            "80.1590, 85.6575, 94.3460, 107.3858, 129.0097, 169.0939, 247.8889", \
            "97.9999, 103.4663, 112.1438, 125.1873, 146.8074, 186.9007, 265.7029" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6576, 26.0794, 36.4058, 55.1986, 92.3294, 168.8583, 326.3521", \
            "19.6732, 26.0562, 36.4072, 55.2047, 92.3291, 168.8585, 326.3506", \
            "19.6626, 26.0805, 36.4153, 55.2066, 92.3307, 168.8577, 326.3492", \
            "19.7092, 26.0915, 36.4342, 55.2219, 92.3378, 168.8619, 326.3483", \
            "19.7701, 26.2220, 36.4916, 55.2522, 92.3723, 168.8742, 326.3498", \
            "20.5874, 26.6448, 36.8557, 55.5232, 92.5283, 168.9344, 326.3767", \
            "20.6306, 26.6983, 36.7270, 55.5332, 92.4579, 168.9228, 326.3743" \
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
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55025;
      rise_capacitance : 0.54729;
      fall_capacitance : 0.55025;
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
    cell_leakage_power : 138.1365;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 133.9121;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 147.6601;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 147.2688;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 121.4038;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 140.9555;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 137.6186;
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
            "36.9388, 40.6884, 47.3175, 59.4380, 82.9602, 129.7507, 223.1923", \
            "38.4218, 42.1747, 48.8004, 60.9220, 84.4434, 131.2350, 224.6757", \
            "41.4525, 45.2036, 51.8309, 63.9503, 87.4726, 134.2632, 227.7049", \
            "47.1010, 50.8552, 57.4822, 69.6012, 93.1210, 139.9106, 233.3525", \
            "55.5737, 59.3240, 65.9504, 78.0629, 101.5723, 148.3580, 241.7985", \
            "67.6215, 71.3338, 77.8904, 89.9875, 113.4611, 160.2641, 253.6773", \
            "83.4447, 87.1536, 93.7299, 105.8273, 129.3244, 176.0973, 269.5240" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6298, 18.9071, 31.2216, 56.0821, 106.5134, 208.3267, 412.8785", \
            "12.6168, 18.9318, 31.2319, 56.0894, 106.5118, 208.3256, 412.8780", \
            "12.6241, 18.9141, 31.2260, 56.0862, 106.5130, 208.3262, 412.8785", \
            "12.6139, 18.9254, 31.2289, 56.0884, 106.5118, 208.3255, 412.8782", \
            "12.6853, 19.0002, 31.2656, 56.1166, 106.5265, 208.3259, 412.8782", \
            "13.2396, 19.2545, 31.5545, 56.2389, 106.5705, 208.3310, 412.8823", \
            "13.2348, 19.1578, 31.5832, 56.2470, 106.5796, 208.3312, 412.8840" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.4748, 38.1756, 44.2852, 54.9176, 74.8498, 114.2218, 192.7126", \
            "35.9644, 39.6657, 45.7740, 56.4059, 76.3387, 115.7108, 194.2159", \
            "38.9612, 42.6603, 48.7698, 59.4023, 79.3356, 118.7076, 197.2332", \
            "44.4995, 48.1954, 54.3054, 64.9416, 84.8774, 124.2504, 202.7995", \
            "53.2190, 56.9308, 63.0553, 73.7071, 93.6476, 133.0215, 211.5878", \
            "65.8798, 69.6080, 75.7898, 86.4640, 106.4003, 145.7827, 224.3544", \
            "83.6089, 87.4205, 93.6724, 104.4222, 124.4019, 163.8010, 242.3838" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.8916, 16.9070, 26.4263, 45.3912, 84.0229, 162.6276, 321.2623", \
            "11.9101, 16.9010, 26.4334, 45.3936, 84.0227, 162.6294, 321.2632", \
            "11.8810, 16.9113, 26.4314, 45.3920, 84.0202, 162.6282, 321.2627", \
            "11.8896, 16.9237, 26.4409, 45.3952, 84.0200, 162.6290, 321.2629", \
            "12.1883, 17.1660, 26.5850, 45.4966, 84.0546, 162.6448, 321.2668", \
            "13.5083, 17.9764, 26.9530, 45.8239, 84.2433, 162.7113, 321.2863", \
            "14.1041, 18.5633, 27.7543, 46.1272, 84.3929, 162.7760, 321.3158" \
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
            "21.9947, 25.7806, 32.4378, 44.5500, 68.0540, 114.8224, 208.1302", \
            "23.2103, 26.9952, 33.6514, 45.7654, 69.2709, 116.0398, 209.3640", \
            "25.3453, 29.1245, 35.7829, 47.9018, 71.4118, 118.1840, 211.5358", \
            "29.4084, 33.2009, 39.8711, 52.0041, 75.5246, 122.3063, 215.6961", \
            "36.1164, 40.0373, 46.8246, 59.0461, 82.5991, 129.3946, 222.8214", \
            "45.9863, 50.1516, 57.1401, 69.4622, 93.1017, 139.9565, 233.3994", \
            "59.2975, 64.0097, 71.4799, 84.0473, 107.7062, 154.5943, 248.1440" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6325, 18.8865, 31.1941, 56.0650, 106.4884, 208.3211, 412.8789", \
            "12.6280, 18.8977, 31.1984, 56.0671, 106.4878, 208.3208, 412.8788", \
            "12.6437, 18.8940, 31.1990, 56.0661, 106.4884, 208.3211, 412.8788", \
            "12.8156, 19.0596, 31.2907, 56.1090, 106.5029, 208.3254, 412.8800", \
            "13.8317, 19.8648, 31.9439, 56.5237, 106.7213, 208.4002, 412.8980", \
            "15.6455, 21.7917, 33.3948, 57.4480, 107.2817, 208.6627, 413.0507", \
            "19.1975, 24.9258, 35.7859, 59.1022, 108.0958, 209.1005, 413.2776" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.7426, 29.4374, 35.5986, 46.1748, 66.0978, 105.4309, 174.7854", \
            "26.9394, 30.6335, 36.7951, 47.3723, 67.2960, 106.6370, 176.8437", \
            "29.1360, 32.8253, 38.9875, 49.5685, 69.4955, 108.8501, 180.5336", \
            "33.4719, 37.1585, 43.3269, 53.9190, 73.8562, 113.2308, 187.1218", \
            "40.9204, 44.7662, 51.0935, 61.7804, 81.7525, 121.1493, 197.5612", \
            "51.8787, 56.0700, 62.7699, 73.7285, 93.8531, 133.3286, 211.4581", \
            "67.5336, 72.2768, 79.5730, 90.9859, 111.2738, 150.7881, 229.4743" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.8432, 16.9256, 26.4306, 45.3889, 83.9723, 162.5913, 321.3764", \
            "11.8561, 16.9222, 26.4315, 45.3908, 83.9740, 162.5913, 321.3579", \
            "11.8549, 16.9362, 26.4384, 45.3919, 83.9732, 162.5905, 321.3321", \
            "11.9086, 17.0054, 26.4760, 45.4110, 83.9770, 162.5911, 321.3021", \
            "13.0570, 18.0362, 27.2721, 45.9361, 84.2421, 162.6884, 321.3100", \
            "15.7286, 19.9023, 29.1315, 47.3054, 85.1758, 163.1697, 321.5199", \
            "18.4222, 23.3548, 31.9763, 49.5002, 86.5189, 163.9190, 321.8652" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46862;
      rise_capacitance : 0.46860;
      fall_capacitance : 0.46862;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46280;
      rise_capacitance : 0.46280;
      fall_capacitance : 0.43011;
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}

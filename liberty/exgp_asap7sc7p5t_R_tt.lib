library (exgp_asap7sc7p5t_R_tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (exgp_INVx2_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
  }
  lu_table_template (exgp_NAND3xp33_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  cell (INVx2_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.173838;
      rise_capacitance : 1.173806;
      fall_capacitance : 1.173870;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exgp_INVx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.3354, 7.8601, 9.3431, 12.2898, 15.2385, 21.1410, 27.0351, 38.7835, 50.4933, 73.8526, 97.1842, 190.7510", \
            "8.5440, 10.0106, 11.4397, 14.3015, 17.1867, 22.9953, 28.8192, 40.4643, 52.0961, 75.3385, 98.5827, 191.8578", \
            "10.6896, 12.3521, 13.9362, 17.0135, 20.0314, 25.9746, 31.8517, 43.5287, 55.1773, 78.4870, 101.8414, 195.6170", \
            "14.0612, 16.5150, 18.7233, 22.6345, 26.1289, 32.5025, 38.5088, 50.1786, 61.7551, 84.9941, 108.3846, 202.4831", \
            "20.5864, 24.3671, 27.5760, 32.9019, 37.3055, 44.6496, 51.0698, 62.9916, 74.6190, 97.9285, 121.4033, 215.0880", \
            "25.2753, 29.9497, 33.8776, 40.4737, 45.9120, 54.7233, 62.1046, 75.1888, 87.5042, 111.5964, 135.3705, 227.9609", \
            "28.0880, 33.5386, 38.1880, 46.0753, 52.6160, 63.2046, 71.9553, 86.9412, 100.4400, 125.7349, 149.8433, 241.0660", \
            "32.2121, 38.9873, 44.9695, 55.0080, 63.3802, 77.2528, 88.7829, 107.9262, 124.1278, 152.1002, 177.0526, 267.1469", \
            "38.0170, 45.5320, 52.3300, 63.7366, 73.3000, 89.3538, 102.7860, 124.9240, 143.2580, 173.8242, 200.2238, 293.0620" \
          );
        }
        rise_transition (exgp_INVx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "8.0574, 11.2311, 14.4026, 20.7931, 27.2258, 40.1251, 53.0137, 78.7631, 104.5566, 156.3037, 208.0913, 412.7162", \
            "9.0744, 12.0348, 15.0407, 21.1907, 27.4614, 40.1712, 52.9808, 78.7467, 104.6458, 156.6496, 208.6542, 413.4720", \
            "10.7335, 13.4227, 16.1933, 21.9657, 27.9588, 40.2901, 52.8504, 78.3131, 104.0433, 155.8994, 207.8857, 412.7151", \
            "14.5932, 17.3024, 19.9905, 25.4485, 31.0779, 42.7492, 54.7654, 79.3809, 104.4798, 155.4673, 206.8816, 410.4510", \
            "22.8264, 26.3234, 29.3698, 34.9042, 40.2628, 51.0742, 62.0693, 84.7129, 108.2717, 157.4950, 208.3152, 412.7000", \
            "29.3496, 33.8321, 37.5965, 44.0640, 49.8850, 60.7542, 71.2137, 92.2108, 114.2054, 161.3865, 211.1229, 413.9703", \
            "33.7430, 39.1751, 43.8490, 51.6558, 58.3510, 70.1344, 80.8074, 101.1766, 122.1070, 167.3015, 215.3628, 413.7790", \
            "40.7392, 47.6757, 54.0198, 64.2489, 72.6908, 87.0413, 99.1834, 120.2464, 140.5153, 183.0637, 228.0168, 416.3893", \
            "50.0180, 57.5761, 64.7530, 76.3049, 85.8220, 101.9933, 115.4490, 137.8787, 158.6210, 200.8717, 244.7896, 429.3290" \
          );
        }
        cell_fall (exgp_INVx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.6756, 6.9653, 8.2134, 10.6869, 13.1596, 18.1097, 23.0552, 32.9188, 42.7549, 62.3849, 81.9993, 160.7280", \
            "7.7443, 9.0186, 10.2394, 12.6545, 15.0718, 19.9219, 24.7818, 34.5106, 44.2463, 63.7405, 83.2709, 161.7969", \
            "9.7106, 11.2279, 12.6354, 15.2980, 17.8551, 22.8236, 27.7097, 37.4239, 47.1490, 66.6989, 86.3580, 165.4750", \
            "12.6954, 14.9905, 17.0177, 20.5220, 23.5708, 28.9991, 34.0389, 43.7907, 53.4913, 73.0671, 92.8385, 172.2529", \
            "18.3830, 21.8710, 24.8152, 29.6848, 33.6827, 40.2660, 45.9407, 56.3394, 66.3770, 86.3214, 106.2240, 184.4750", \
            "22.4618, 26.7162, 30.2749, 36.2792, 41.2621, 49.3740, 56.1641, 68.0695, 79.0580, 100.0163, 120.2213, 196.8791", \
            "24.9300, 29.8675, 34.0490, 41.1782, 47.1460, 56.9097, 65.0312, 78.8850, 91.1520, 113.4822, 134.1570, 209.8320", \
            "28.4957, 34.6487, 40.0214, 49.0546, 56.6259, 69.2471, 79.8157, 97.4476, 112.3022, 137.5057, 159.4516, 235.7883", \
            "33.3270, 40.2125, 46.3590, 56.6592, 65.2980, 79.8195, 92.0370, 112.3167, 129.1330, 156.9209, 180.5135, 260.6160" \
          );
        }
        fall_transition (exgp_INVx2_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.2829, 8.7371, 11.2069, 16.1950, 21.2218, 31.3193, 41.4324, 61.6671, 81.9152, 122.4187, 162.8460, 322.6772", \
            "7.3925, 9.6065, 11.8888, 16.6207, 21.4903, 31.4205, 41.4621, 61.6772, 81.9738, 122.6369, 163.2334, 323.4551", \
            "9.0178, 11.0249, 13.1279, 17.5756, 22.2334, 31.8500, 41.6516, 61.5136, 81.5708, 121.9664, 162.4617, 322.6753", \
            "12.3370, 14.5743, 16.8103, 21.2822, 25.7739, 34.8583, 44.0909, 62.9628, 82.2640, 121.6665, 161.5862, 320.9514", \
            "19.3671, 22.3577, 25.0561, 29.9219, 34.3986, 42.8901, 51.2592, 68.4228, 86.3897, 124.2201, 163.4858, 322.6710", \
            "25.1704, 28.8476, 32.0496, 37.6466, 42.5494, 51.2685, 59.4237, 75.7061, 92.7488, 129.1867, 167.5035, 324.1908", \
            "29.3900, 33.7396, 37.5520, 44.1041, 49.6930, 59.2727, 67.8445, 84.1924, 100.8240, 136.0416, 172.9869, 324.8660", \
            "36.4966, 42.0229, 47.0133, 55.2508, 62.1378, 73.8939, 84.0280, 101.9322, 118.8177, 152.6025, 187.0806, 329.3452", \
            "45.2560, 51.3390, 56.9630, 66.1794, 73.9020, 87.2144, 98.6180, 118.1614, 135.8700, 169.9183, 203.7961, 343.0420" \
          );
        }
      }
    }
  }
  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.508354;
      rise_capacitance : 0.508324;
      fall_capacitance : 0.508384;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.457923;
      rise_capacitance : 0.463134;
      fall_capacitance : 0.452711;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.470934;
      rise_capacitance : 0.476916;
      fall_capacitance : 0.464953;
    }
    pin (Y) {
      direction : output;
      function : "!A + !B + !C";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.6577, 10.1840, 12.4359, 14.6358, 18.9920, 23.3210, 31.9493, 40.5860, 57.9318, 75.3661, 145.7620", \
            "9.7502, 12.2382, 14.4388, 16.5795, 20.8333, 25.0936, 33.6563, 42.2717, 59.6189, 77.0677, 147.3403", \
            "11.9671, 14.6977, 17.0468, 19.2540, 23.5394, 27.7961, 36.3587, 45.0058, 62.4773, 80.0731, 150.6450", \
            "15.9061, 19.5307, 22.4737, 25.0362, 29.6628, 34.0404, 42.6590, 51.3252, 68.8662, 86.5331, 156.9332", \
            "19.6986, 24.1791, 27.6959, 30.6545, 35.7599, 40.3958, 49.2770, 58.0889, 75.8008, 93.5244, 163.4706", \
            "23.0882, 28.2436, 32.2843, 35.6640, 41.3583, 46.3818, 55.7539, 64.8660, 82.8879, 100.6862, 170.0780", \
            "28.2795, 34.4582, 39.5111, 43.7908, 50.8776, 56.9603, 67.8375, 77.8958, 96.8263, 114.8130, 183.1485", \
            "31.7340, 38.8990, 44.9209, 50.0620, 58.6216, 65.9442, 78.6883, 89.9300, 109.9594, 128.1988, 196.0100", \
            "37.0907, 46.1073, 53.6992, 60.1952, 71.3034, 80.8946, 97.2011, 110.7911, 133.1318, 152.2767, 221.6930", \
            "43.5080, 53.6590, 62.3082, 69.7360, 82.5982, 93.7510, 112.5779, 127.9930, 152.6692, 173.3985, 247.9290" \
          );
        }
        rise_transition (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.5864, 14.3600, 19.0872, 23.8543, 33.4317, 43.0061, 62.1209, 81.2434, 119.5532, 157.8890, 310.4228", \
            "9.9600, 14.5581, 19.1740, 23.8381, 33.2593, 42.7455, 61.7963, 80.8840, 119.0575, 157.1517, 308.2555", \
            "11.3893, 15.6563, 20.0221, 24.4967, 33.6954, 43.0981, 62.1555, 81.3464, 119.8503, 158.3410, 310.4212", \
            "15.5984, 19.8228, 24.0338, 28.2971, 36.9921, 45.8705, 63.9976, 82.4288, 119.7166, 157.1851, 306.1194", \
            "20.0178, 24.3772, 28.4619, 32.4856, 40.5895, 48.8846, 66.0905, 83.9526, 120.8195, 158.3382, 308.0849", \
            "24.2323, 28.9491, 33.0981, 37.0259, 44.7254, 52.5474, 68.9379, 86.2622, 122.6883, 160.1729, 310.4020", \
            "31.2321, 37.0989, 41.9946, 46.2688, 53.9291, 61.3206, 76.6775, 93.0879, 128.0905, 164.4778, 311.5240", \
            "36.0650, 43.2010, 49.2578, 54.3480, 62.8640, 70.5724, 85.8499, 101.8060, 135.6591, 170.8022, 313.5270", \
            "43.3626, 52.7875, 60.7745, 67.4940, 78.8678, 88.6161, 105.8673, 122.1343, 154.4494, 187.1506, 321.0853", \
            "53.8690, 64.2250, 72.9415, 80.3860, 93.3598, 104.3910, 122.9930, 139.7140, 171.7833, 203.6534, 334.1120" \
          );
        }
        cell_fall (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.7482, 13.1198, 16.2779, 19.4079, 25.6421, 31.8478, 44.2085, 56.5569, 81.2954, 106.1062, 206.0370", \
            "11.5413, 14.8509, 17.9673, 21.0539, 27.2184, 33.3840, 45.7187, 58.0635, 82.7971, 107.5900, 207.2543", \
            "13.3590, 16.8469, 20.0967, 23.2545, 29.4823, 35.6817, 48.0734, 60.4787, 85.3414, 110.2572, 210.1650", \
            "16.8254, 21.1375, 24.9273, 28.3991, 34.9075, 41.1839, 53.5659, 65.9353, 90.7799, 115.7208, 215.6233", \
            "20.2766, 25.4355, 29.7534, 33.5529, 40.3920, 46.7927, 59.2329, 71.6108, 96.4794, 121.4427, 221.1696", \
            "23.3807, 29.2319, 34.0441, 38.2035, 45.4761, 52.1072, 64.7844, 77.2980, 102.3299, 127.3553, 226.7920", \
            "27.9714, 34.8798, 40.6987, 45.7055, 54.1811, 61.6444, 75.4188, 88.6039, 114.3165, 139.4972, 238.0191", \
            "30.6760, 38.6010, 45.4206, 51.3010, 61.2320, 69.8878, 85.3971, 99.6400, 126.2736, 151.5667, 249.0730", \
            "34.5122, 44.3322, 52.7402, 60.0036, 72.6116, 83.6713, 102.8942, 119.4732, 148.0883, 173.8146, 271.1232", \
            "39.8790, 50.7470, 60.1417, 68.3020, 82.6775, 95.3430, 117.1349, 135.4950, 166.1507, 193.0669, 293.9300" \
          );
        }
        fall_transition (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.4722, 20.9555, 27.4278, 33.9393, 46.9965, 60.0422, 86.0902, 112.1476, 164.3441, 216.5816, 424.6838", \
            "14.7415, 21.0737, 27.4373, 33.8493, 46.7618, 59.7357, 85.7630, 111.8379, 164.0201, 216.1490, 423.3258", \
            "15.9241, 21.9887, 28.1373, 34.3720, 47.0495, 59.9066, 85.8622, 111.9640, 164.3396, 216.7506, 424.6819", \
            "19.6053, 25.5893, 31.5351, 37.5274, 49.6817, 62.0309, 87.1472, 112.6261, 164.1248, 215.8739, 421.8250", \
            "23.5112, 29.6181, 35.4455, 41.2174, 52.8216, 64.6155, 88.8326, 113.7451, 164.8127, 216.5910, 423.2357", \
            "27.2068, 33.6356, 39.5378, 45.2362, 56.4756, 67.8183, 91.2310, 115.5947, 166.1695, 217.8432, 424.6740", \
            "33.3499, 40.7432, 47.3342, 53.3662, 64.5659, 75.4858, 97.8740, 121.3362, 170.5422, 221.1681, 424.8537", \
            "37.8130, 46.2400, 53.8027, 60.5240, 72.4602, 83.6562, 105.9398, 128.9360, 176.9736, 226.3347, 425.7000", \
            "45.2027, 55.4738, 64.5218, 72.4977, 86.7332, 99.5828, 123.3883, 146.4975, 192.9135, 239.9094, 430.9725", \
            "55.1530, 66.1230, 75.7115, 84.2420, 99.7685, 113.6760, 138.5885, 162.0220, 208.0090, 254.0351, 441.2060" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.5203, 10.9394, 13.1454, 15.3309, 19.6948, 24.0468, 32.7237, 41.3976, 58.7845, 76.2312, 146.5770", \
            "10.7157, 13.0381, 15.1975, 17.3405, 21.6352, 25.9423, 34.5778, 43.2355, 60.6074, 78.0386, 148.1470", \
            "13.0577, 15.5056, 17.7790, 19.9824, 24.3233, 28.6456, 37.3041, 46.0002, 63.4856, 81.0446, 151.4410", \
            "17.4732, 20.6730, 23.4428, 25.9367, 30.5377, 34.9336, 43.5916, 52.2673, 69.7665, 87.3704, 157.7019", \
            "21.7602, 25.7372, 29.0059, 31.8277, 36.8015, 41.3815, 50.2057, 58.9677, 76.5807, 94.2355, 164.2669", \
            "25.6203, 30.2189, 33.9460, 37.1274, 42.5956, 47.4938, 56.7135, 65.7180, 83.5928, 101.3237, 170.9140", \
            "31.6148, 37.1368, 41.7709, 45.7656, 52.5004, 58.3576, 68.9372, 78.8051, 97.5296, 115.4560, 184.0385", \
            "35.6650, 42.0770, 47.6169, 52.4290, 60.5712, 67.6146, 79.9824, 90.9940, 110.8001, 128.9780, 196.9070", \
            "41.9853, 50.0944, 57.1122, 63.2131, 73.8081, 83.0603, 98.9237, 112.2570, 134.3606, 153.4008, 222.5494", \
            "49.4900, 58.5840, 66.5465, 73.4900, 85.6949, 96.4050, 114.6639, 129.7610, 154.1539, 174.7562, 248.9000" \
          );
        }
        rise_transition (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.0071, 15.8032, 20.5501, 25.3334, 34.9373, 44.5342, 63.6893, 82.8520, 121.2519, 159.6925, 312.7289", \
            "11.2730, 15.9151, 20.5680, 25.2572, 34.7044, 44.1990, 63.2461, 82.3218, 120.4733, 158.5602, 309.8219", \
            "12.6749, 16.9996, 21.4264, 25.9565, 35.2392, 44.6886, 63.7873, 83.0023, 121.5648, 160.1411, 312.7293", \
            "16.8191, 21.0765, 25.3448, 29.6672, 38.4616, 47.4090, 65.6054, 84.0490, 121.2878, 158.6815, 307.4998", \
            "21.2102, 25.5052, 29.5993, 33.6674, 41.8895, 50.2951, 67.6556, 85.5981, 122.5126, 160.0318, 309.9031", \
            "25.4519, 30.0189, 34.1301, 38.0842, 45.9108, 53.8737, 70.4828, 87.9413, 124.5049, 162.0722, 312.7160", \
            "32.6492, 38.2940, 43.0851, 47.3376, 55.0821, 62.6082, 78.2055, 94.7702, 129.9123, 166.3640, 313.7860", \
            "37.7750, 44.6220, 50.5122, 55.5220, 64.0105, 71.7660, 87.1879, 103.2710, 137.2985, 172.5801, 315.9030", \
            "45.3974, 54.4208, 62.1843, 68.7815, 80.0354, 89.7566, 107.0757, 123.4546, 155.9985, 188.9137, 323.5526", \
            "56.1380, 66.1000, 74.5810, 81.8840, 94.6917, 105.6400, 124.1885, 140.9400, 173.2001, 205.3002, 336.4620" \
          );
        }
        cell_fall (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.7174, 13.9972, 17.1323, 20.2449, 26.4557, 32.6573, 45.0475, 57.4380, 82.2427, 107.0834, 206.8050", \
            "12.3959, 15.6090, 18.7071, 21.7909, 27.9616, 34.1404, 46.5106, 58.8904, 83.6703, 108.4746, 207.9142", \
            "14.0441, 17.3357, 20.5124, 23.6540, 29.9060, 36.1444, 48.6051, 61.0564, 85.9512, 110.8447, 210.4340", \
            "17.0167, 20.8576, 24.4019, 27.7725, 34.2646, 40.6096, 53.1506, 65.6307, 90.5570, 115.4751, 215.0478", \
            "20.0317, 24.4984, 28.4078, 31.9996, 38.7196, 45.1599, 57.7613, 70.2566, 95.2006, 120.1356, 219.6379", \
            "22.7978, 27.8308, 32.0911, 35.9252, 42.9329, 49.5219, 62.2642, 74.8330, 99.8716, 124.8615, 224.2770", \
            "26.9154, 32.9295, 37.9810, 42.4558, 50.3549, 57.5204, 70.9579, 83.9340, 109.4186, 134.5735, 233.5892", \
            "29.2720, 36.2840, 42.2354, 47.4680, 56.5585, 64.6215, 79.2699, 92.9610, 119.1020, 144.3897, 242.7540", \
            "32.4300, 41.2865, 48.7881, 55.3209, 66.6983, 76.6585, 94.0617, 109.4455, 137.0935, 162.7662, 260.9209", \
            "36.9770, 46.8490, 55.2844, 62.6270, 75.4697, 86.6840, 106.0219, 122.7510, 152.0274, 178.7002, 279.7680" \
          );
        }
        fall_transition (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.4813, 20.9750, 27.4869, 34.0079, 47.0409, 60.0422, 85.9929, 111.9677, 164.0639, 216.2825, 424.6840", \
            "14.5499, 20.9567, 27.3827, 33.8227, 46.7276, 59.6527, 85.5478, 111.4931, 163.4776, 215.4937, 422.7580", \
            "15.4002, 21.6769, 27.9811, 34.3196, 47.0885, 59.9403, 85.7822, 111.7486, 163.9256, 216.2682, 424.6819", \
            "18.0428, 24.1727, 30.2965, 36.4638, 48.9113, 61.4703, 86.8211, 112.3879, 163.8797, 215.5557, 421.5156", \
            "21.0967, 27.1326, 33.0671, 39.0403, 51.1172, 63.3331, 88.1317, 113.3585, 164.6437, 216.4229, 423.0246", \
            "24.1808, 30.2925, 36.1698, 42.0269, 53.7984, 65.6832, 89.9108, 114.7669, 165.7917, 217.6063, 424.6740", \
            "29.8190, 36.4688, 42.6674, 48.6055, 60.0874, 71.4836, 94.7583, 118.8819, 168.9442, 220.0883, 425.0050", \
            "34.5480, 41.8120, 48.5594, 54.8410, 66.5697, 77.9347, 100.8134, 124.4300, 173.5899, 223.8660, 425.8360", \
            "42.8017, 51.2154, 58.9241, 65.9688, 79.0274, 91.2677, 114.7582, 138.1524, 185.7859, 234.1780, 429.7932", \
            "52.6220, 61.4920, 69.5539, 76.9370, 90.7590, 103.5830, 127.5207, 150.8730, 197.7975, 245.1704, 436.8970" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.2460, 11.6976, 13.9245, 16.1298, 20.5244, 24.8943, 33.5828, 42.2550, 59.6311, 77.0714, 147.5020", \
            "11.4776, 13.8257, 16.0256, 18.2045, 22.5500, 26.8873, 35.5486, 44.2088, 61.5586, 78.9586, 149.0256", \
            "13.8940, 16.2898, 18.5825, 20.8175, 25.2176, 29.5849, 38.2984, 47.0170, 64.4965, 82.0224, 152.3460", \
            "18.7338, 21.7306, 24.4174, 26.8804, 31.4786, 35.8955, 44.5943, 53.2880, 70.7726, 88.3387, 158.6743", \
            "23.4452, 27.1293, 30.2393, 32.9701, 37.8591, 42.4090, 51.2124, 59.9541, 77.5076, 95.1083, 165.2319", \
            "27.7095, 31.9612, 35.4732, 38.5122, 43.8174, 48.6299, 57.7532, 66.6880, 84.4467, 102.1015, 171.8470", \
            "34.4059, 39.4995, 43.8391, 47.6204, 54.0773, 59.7578, 70.1105, 79.8243, 98.3395, 116.1557, 184.9532", \
            "38.9760, 44.8880, 50.0880, 54.6500, 62.4516, 69.2672, 81.3334, 92.1430, 111.6909, 129.7405, 197.8800", \
            "46.1324, 53.6314, 60.2371, 66.0302, 76.2027, 85.1777, 100.6808, 113.7700, 135.5505, 154.4090, 223.6171", \
            "54.6180, 62.9870, 70.4442, 77.0040, 88.6669, 99.0120, 116.7943, 131.5700, 155.5366, 175.8932, 249.9310" \
          );
        }
        rise_transition (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.5318, 17.2945, 22.0171, 26.7850, 36.3690, 45.9504, 65.0788, 84.2217, 122.6013, 161.0407, 314.1584", \
            "12.6423, 17.2912, 21.9437, 26.6258, 36.0484, 45.5128, 64.4944, 83.5033, 121.5250, 159.4934, 310.4479", \
            "14.0241, 18.3914, 22.8402, 27.3803, 36.6652, 46.1093, 65.1931, 84.3939, 122.9390, 161.5138, 314.1606", \
            "18.0871, 22.3683, 26.6635, 31.0108, 39.8426, 48.8111, 67.0106, 85.4209, 122.5339, 159.7696, 308.0281", \
            "22.4606, 26.6899, 30.7628, 34.8365, 43.0975, 51.5466, 68.9716, 86.9452, 123.8521, 161.3123, 310.8532", \
            "26.7215, 31.1386, 35.1833, 39.1235, 46.9874, 55.0111, 71.7320, 89.2747, 125.9453, 163.5584, 314.1480", \
            "34.0560, 39.4860, 44.1675, 48.3751, 56.1316, 63.7253, 79.4806, 96.1670, 131.4195, 167.8732, 315.0620", \
            "39.4840, 46.0370, 51.7618, 56.6730, 65.0636, 72.7995, 88.2808, 104.4530, 138.6179, 173.9709, 317.3360", \
            "47.4709, 56.0596, 63.5714, 70.0176, 81.1018, 90.7430, 108.0260, 124.4374, 157.1051, 190.1576, 325.2232", \
            "58.4400, 67.9890, 76.2055, 83.3430, 95.9599, 106.7810, 125.1401, 141.7930, 174.0457, 206.2417, 337.8120" \
          );
        }
        cell_fall (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.1735, 14.4236, 17.5665, 20.6859, 26.9033, 33.1095, 45.5112, 57.9138, 82.7377, 107.5888, 207.2560", \
            "12.6829, 15.8927, 19.0137, 22.1153, 28.3063, 34.4955, 46.8784, 59.2681, 84.0648, 108.8812, 208.3174", \
            "14.1217, 17.3820, 20.5595, 23.7074, 29.9699, 36.2142, 48.6816, 61.1363, 86.0316, 110.9204, 210.4860", \
            "16.5329, 20.1396, 23.5642, 26.8762, 33.3297, 39.6762, 52.2476, 64.7568, 89.7137, 114.6373, 214.2028", \
            "19.0053, 22.9908, 26.6354, 30.0809, 36.6771, 43.0925, 55.7261, 68.2641, 93.2502, 118.1854, 217.6717", \
            "21.3537, 25.6739, 29.5031, 33.0745, 39.8289, 46.3375, 59.0763, 71.6750, 96.7310, 121.6979, 221.1000", \
            "24.9355, 29.8972, 34.1827, 38.1312, 45.4437, 52.3326, 65.5466, 78.4281, 103.7890, 128.8735, 228.0389", \
            "26.9030, 32.6840, 37.6492, 42.1510, 50.3031, 57.7992, 71.8100, 85.1610, 110.9717, 136.1796, 235.0070", \
            "29.2135, 36.7195, 43.0635, 48.6358, 58.4717, 67.2596, 83.0704, 97.5192, 124.3676, 149.9106, 248.8233", \
            "32.7020, 41.1690, 48.3221, 54.5370, 65.4134, 75.0300, 92.0824, 107.4030, 135.3748, 161.6728, 262.9050" \
          );
        }
        fall_transition (exgp_NAND3xp33_ASAP7_75t_R) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.4815, 21.1458, 27.7293, 34.2207, 47.1261, 60.0422, 85.9791, 111.9814, 164.0800, 216.2607, 424.6840", \
            "14.4232, 20.9478, 27.4517, 33.9165, 46.8116, 59.7153, 85.5959, 111.5564, 163.6348, 215.8249, 424.1053", \
            "14.9862, 21.3910, 27.7913, 34.2033, 47.0388, 59.8910, 85.6813, 111.5804, 163.6306, 215.8988, 424.6819", \
            "16.6659, 22.9258, 29.1601, 35.4432, 48.1125, 60.8485, 86.4416, 112.1765, 163.9653, 215.9886, 423.6496", \
            "18.7630, 24.9399, 31.0275, 37.1858, 49.6736, 62.2406, 87.5196, 113.0264, 164.5864, 216.5417, 424.1280", \
            "21.0069, 27.1884, 33.2099, 39.2873, 51.5994, 63.9550, 88.8170, 114.0308, 165.3416, 217.2344, 424.6760", \
            "25.4727, 31.8389, 37.9550, 44.0356, 56.1261, 68.1165, 92.1510, 116.7380, 167.5127, 219.1057, 425.0503", \
            "29.6850, 36.3490, 42.6983, 48.9060, 61.0424, 72.9218, 96.5189, 120.6650, 170.8699, 221.9453, 425.8660", \
            "37.8697, 45.1501, 51.9677, 58.4773, 71.0364, 83.1298, 106.7171, 130.5637, 179.6076, 229.4224, 429.1865", \
            "46.7360, 54.2510, 61.2603, 67.9090, 80.7148, 92.9950, 116.7009, 140.4270, 188.7128, 237.5845, 434.0640" \
          );
        }
      }
    }
  }
}

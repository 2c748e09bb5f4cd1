/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v40 format 2 n_index 11
 * tool char.py b406f57f21ad218cc390c2566c29d6bfd094cd408da726c3ea4d2785828d4ee5
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec a0dc8eb9eb2a8c937e7d9cd6a8b1fa30d8888e65d441575b404a86cdee5fb7b1
 * tool spice.py f53d8938f8c02338a280079aaccaafb999fe5f96d7c2d4f0f0111bf505cd17a0
 * cell ostrack_t272__lssa_1 spec 127b79bcba5d575388ff73a28d611fdd669497fe0adc11a18403076ff240daee pex 3280a227105893f1f015a6fffb49f9b74fb6e65da5eed302f70359ca6677fef5
 * all e8daad7d06f3c8e9068ceddfd3f4c5394cb5ed6a4145485350c27bb508a4015a
 * output library 0ff5fc8d8c6cb80f910e86766549e022713f06f2ff6ad8a4ecf830e1ab6e5e7f
 * output cell ostrack_t272__lssa_1 dfea8b557e72af1099d4993c6f191886407ad36479c17b2a7910cb328a3425e7
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v40: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.4 V
 * slew index (ns, 20-80 %, input ramp linear): 5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000
 * load index (pF): 0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05
 * grids (spec.yaml liberty): slews geometric from max_transition/10000 to max_transition, loads from 0.0005 pF to max_capacitance;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 50000 ns (library default and every pin), max_capacitance 0.05 pF, max_fanout 10 (library defaults);
 *   an output's max_capacitance is the largest load, up to that, at which each of its transition
 *   tables stays within max_transition at every input slew (3 significant digits, rounded down).
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * each edge starts from the DC operating point of the state before it;
 * internal_power = supply energy from the start of the input ramp to the end of the settled window
 *   - the old state's DC power up to the output's 50 % crossing - the new state's after it
 *   - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-7 method=gear itl1=10000; max step = (ramp + window)/500; settled = output within 0.5 % of VDD
 *   of the rail or flat over the last half window, and the last half window adds < 0.5 % of the
 *   larger of |energy| and C_load*VDD^2;
 * leakage: op per state, each supply's current with that supply at 0 V, gmin 1e-21 S (and 1000x
 *   lower: within 1 %); values below (gmin/1000)*VDD^2 are written as 0.
 */
library ("ostrack_t272__tt_027C_1v80_l0v40") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1, \
    "pf" \
  );
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 50000;
  default_max_capacitance : 0.05;
  default_max_fanout : 10;
  default_operating_conditions : "tt_027C_1v80_l0v40";
  voltage_map (VDDL, 0.4);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions ("tt_027C_1v80_l0v40") {
    process : 1;
    temperature : 27;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  lu_table_template (ostrack_del_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
  }
  power_lut_template (ostrack_pwr_11x11) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
  }
  cell ("ostrack_t272__lssa_1") {
    area : 57.5552;
    cell_leakage_power : 0.0197318;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0290938;
      when : "!A";
    }
    leakage_power () {
      value : 0.0103698;
      when : "A";
    }
    pg_pin ("VDDL") {
      pg_type : primary_power;
      voltage_name : "VDDL";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0201979;
      rise_capacitance : 0.0212126;
      fall_capacitance : 0.0191831;
      max_transition : 50000;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      input_signal_level : "VDDL";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + !VDDL + VGND)";
      max_capacitance : 0.05;
      max_transition : 50000;
      max_fanout : 10;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.0871132, 0.0875922, 0.0883601, 0.0895548, 0.0914519, 0.0944748, 0.0992379, 0.106858, 0.118725, 0.137559, 0.167568", \
            "0.0871102, 0.0875893, 0.0883584, 0.089553, 0.0914495, 0.0944723, 0.0992354, 0.106855, 0.118723, 0.137556, 0.167566", \
            "0.0870944, 0.0875722, 0.0883408, 0.0895358, 0.0914332, 0.0944537, 0.0992182, 0.106838, 0.118706, 0.137539, 0.167548", \
            "0.0870272, 0.0875054, 0.0882731, 0.0894673, 0.0913651, 0.0943885, 0.0991511, 0.106771, 0.118638, 0.137471, 0.167481", \
            "0.0869768, 0.0874555, 0.0882228, 0.0894187, 0.0913151, 0.0943376, 0.0990999, 0.106721, 0.118587, 0.137421, 0.167429", \
            "0.0847676, 0.0852436, 0.0860073, 0.0871989, 0.0890913, 0.092107, 0.0968615, 0.104473, 0.116332, 0.135155, 0.165157", \
            "0.0791682, 0.0796348, 0.0803842, 0.081559, 0.083431, 0.0864236, 0.091152, 0.0987431, 0.110583, 0.129392, 0.159375", \
            "0.0760861, 0.0764943, 0.0771798, 0.0782736, 0.0800633, 0.0829613, 0.0875971, 0.0950861, 0.106824, 0.125533, 0.155401", \
            "0.0833447, 0.0835119, 0.0838386, 0.0844536, 0.0856336, 0.0878129, 0.091659, 0.098323, 0.10926, 0.127197, 0.156348", \
            "0.158462, 0.158427, 0.158391, 0.158346, 0.158363, 0.158592, 0.159439, 0.161813, 0.167425, 0.179467, 0.20298", \
            "0.294898, 0.294875, 0.294842, 0.294834, 0.294907, 0.295287, 0.296442, 0.299393, 0.305822, 0.318702, 0.342572" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.136518, 0.135961, 0.135088, 0.133756, 0.131686, 0.128469, 0.123482, 0.115619, 0.103498, 0.0844086, 0.0541502", \
            "0.136301, 0.135742, 0.134871, 0.133537, 0.131471, 0.128251, 0.123265, 0.115401, 0.103282, 0.0841911, 0.0539348", \
            "0.136023, 0.135467, 0.134591, 0.133259, 0.131194, 0.127972, 0.122987, 0.115123, 0.103002, 0.0839148, 0.0536556", \
            "0.135751, 0.135195, 0.134322, 0.132989, 0.130919, 0.127702, 0.122715, 0.11485, 0.102729, 0.0836409, 0.0533832", \
            "0.135517, 0.13496, 0.134087, 0.132755, 0.130685, 0.127466, 0.122479, 0.114615, 0.102497, 0.0834066, 0.0531447", \
            "0.135322, 0.134767, 0.133893, 0.132561, 0.130492, 0.127273, 0.122285, 0.11442, 0.102301, 0.0832093, 0.05295", \
            "0.135164, 0.134608, 0.133734, 0.132401, 0.130331, 0.127113, 0.122124, 0.114258, 0.10214, 0.0830461, 0.0527885", \
            "0.134343, 0.133766, 0.132862, 0.131493, 0.129375, 0.126093, 0.121038, 0.113098, 0.100896, 0.081721, 0.0513663", \
            "0.133825, 0.133207, 0.132236, 0.130761, 0.128499, 0.125026, 0.119742, 0.111546, 0.099089, 0.0796607, 0.049074", \
            "0.136952, 0.136322, 0.135335, 0.133835, 0.131526, 0.127973, 0.122563, 0.114172, 0.101444, 0.0816703, 0.050683", \
            "0.151486, 0.150852, 0.149857, 0.148344, 0.14602, 0.142444, 0.137003, 0.128567, 0.115774, 0.095895, 0.0647337" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "91.1151, 92.3316, 94.032, 96.2816, 99.2656, 103.236, 108.568, 116.104, 126.973, 143.622, 169.815", \
            "96.2254, 97.4431, 99.1429, 101.392, 104.377, 108.348, 113.679, 121.215, 132.084, 148.742, 174.93", \
            "108.94, 110.158, 111.858, 114.106, 117.091, 121.062, 126.394, 133.93, 144.799, 161.451, 187.64", \
            "141.046, 142.263, 143.964, 146.213, 149.197, 153.168, 158.499, 166.036, 176.905, 193.561, 219.75", \
            "221.995, 223.214, 224.912, 227.161, 230.145, 234.115, 239.446, 246.981, 257.849, 274.5, 300.692", \
            "425.354, 426.59, 428.307, 430.571, 433.565, 437.538, 442.863, 450.381, 461.221, 477.83, 503.956", \
            "873.004, 875.832, 879.757, 884.891, 891.566, 900.159, 911.157, 925.734, 945.043, 971.463, 1007.18", \
            "1717.85, 1723.4, 1731.49, 1742.63, 1757.79, 1778.07, 1804.72, 1840.55, 1888.19, 1953.1, 2039.94", \
            "3263.63, 3271.7, 3284.28, 3303.06, 3331.05, 3372.06, 3430.55, 3514.18, 3629.42, 3788.31, 4000.19", \
            "6662.63, 6672.24, 6687.87, 6711.13, 6747.68, 6804.96, 6893.45, 7028.84, 7224.84, 7502.77, 7874.06", \
            "14435.8, 14442.7, 14453.4, 14469.6, 14493.4, 14529.2, 14580.6, 14652.9, 14746.8, 14862.4, 14992.2" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "695.477, 699.561, 705.4, 713.202, 723.391, 736.194, 751.552, 769.637, 789.927, 812.739, 838.142", \
            "692.518, 696.61, 702.45, 710.249, 720.439, 733.254, 748.608, 766.696, 786.975, 809.785, 835.202", \
            "694.196, 698.287, 704.125, 711.928, 722.12, 734.932, 750.284, 768.379, 788.66, 811.467, 836.872", \
            "712.246, 716.338, 722.179, 729.981, 740.176, 752.992, 768.349, 786.439, 806.723, 829.53, 854.938", \
            "772.146, 776.236, 782.076, 789.879, 800.074, 812.894, 828.248, 846.342, 866.63, 889.436, 914.844", \
            "935.935, 940.028, 945.869, 953.672, 963.866, 976.685, 992.046, 1010.14, 1030.42, 1053.24, 1078.65", \
            "1359.89, 1363.98, 1369.83, 1377.63, 1387.84, 1400.66, 1416.02, 1434.13, 1454.42, 1477.24, 1502.65", \
            "2191.53, 2195.89, 2202.2, 2210.72, 2221.94, 2236.09, 2253.1, 2273.09, 2295.38, 2320.26, 2347.67", \
            "3399.33, 3404.38, 3411.78, 3422.02, 3435.88, 3454.04, 3476.61, 3504.03, 3535.25, 3570.44, 3609.13", \
            "5149.72, 5154.77, 5162.23, 5172.56, 5186.63, 5205.24, 5228.8, 5258.32, 5293.67, 5336.18, 5386.79", \
            "7947.13, 7952.22, 7959.71, 7970.13, 7984.38, 8003.25, 8027.2, 8057.24, 8093.25, 8136.65, 8188.63" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "11.797, 12.3583, 13.2148, 14.4907, 16.4735, 19.6241, 24.7053, 33.2281, 47.2061, 70.3029, 107.58", \
            "11.7949, 12.3624, 13.2117, 14.5022, 16.4744, 19.6237, 24.7047, 33.2263, 47.2115, 70.2984, 107.589", \
            "11.8005, 12.3625, 13.2126, 14.5023, 16.4751, 19.6218, 24.7036, 33.2256, 47.2044, 70.3038, 107.589", \
            "11.7919, 12.3581, 13.2154, 14.5004, 16.4734, 19.6239, 24.7052, 33.2279, 47.206, 70.3036, 107.591", \
            "11.7914, 12.3598, 13.2114, 14.4929, 16.4707, 19.621, 24.7017, 33.218, 47.1996, 70.2982, 107.58", \
            "12.1243, 12.6356, 13.4357, 14.653, 16.5795, 19.6633, 24.6943, 33.1658, 47.1013, 70.1273, 107.17", \
            "28.1385, 29.3731, 31.1803, 33.6699, 37.2837, 42.6431, 50.6723, 63.0069, 80.7821, 105.119, 135.404", \
            "60.1348, 64.0321, 69.7013, 77.602, 88.5784, 104.008, 125.916, 157.894, 202.367, 261.397, 329.361", \
            "159.986, 166.416, 176.97, 193.481, 219.334, 258.913, 317.279, 401.818, 515.744, 660.709, 807.57", \
            "1044.56, 1050.12, 1059.38, 1073.58, 1096.17, 1132.41, 1189.64, 1279.32, 1406.81, 1552.35, 1575.33", \
            "788.808, 790.044, 791.968, 794.798, 798.465, 802.839, 806.825, 807.513, 799.01, 772.562, 721.47" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "66.2089, 67.8952, 70.3548, 73.6448, 77.9177, 83.0935, 89.013, 95.5983, 102.499, 109.96, 118.04", \
            "66.2192, 67.8987, 70.3646, 73.6576, 77.9363, 83.0935, 89.0203, 95.5743, 102.503, 110.008, 118.05", \
            "66.2415, 67.9103, 70.3681, 73.6855, 77.9365, 83.1181, 89.0154, 95.5877, 102.537, 110.003, 118.054", \
            "66.2671, 67.9421, 70.3987, 73.6838, 77.9571, 83.1431, 89.0478, 95.6265, 102.539, 110.017, 118.061", \
            "66.2785, 67.9496, 70.4126, 73.7148, 77.9668, 83.1303, 89.0347, 95.6244, 102.555, 110.004, 118.059", \
            "66.265, 67.958, 70.4216, 73.7141, 77.9846, 83.1514, 89.0625, 95.6067, 102.537, 110.036, 118.076", \
            "66.3605, 68.032, 70.488, 73.7871, 78.0391, 83.1982, 89.0933, 95.6952, 102.605, 110.05, 118.061", \
            "78.6874, 80.157, 82.4449, 85.6458, 89.8255, 94.9568, 100.74, 107.033, 113.581, 120.455, 127.764", \
            "109.37, 111.003, 113.686, 117.806, 123.772, 131.73, 141.287, 151.913, 162.481, 172.399, 181.347", \
            "112.023, 114.078, 117.189, 122.094, 129.468, 139.843, 153.492, 170.86, 191.653, 215.962, 243.042", \
            "115.444, 117.285, 120.46, 125.344, 132.764, 143.203, 157.034, 174.758, 196.332, 222.623, 254.561" \
          );
        }
      }
    }
  }
}

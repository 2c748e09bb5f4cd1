/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v40 format 2 n_index 11
 * tool char.py 12c9a67c64e9148c3945b27f8734df651ecb29c908135221e164b14fc4cb3074
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 8e711ee47892e1a3465d5ee6de5511e669532bdceed8c94b0efc5c8960d19af0
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t408__lssa_1 spec f4895f02d83925552c26e69e9605059cde730ce42b7cf43c905d06312e48b168 pex 790b4e672349569ea4b235819a93f674561bd90c6ef185da9501b9d1e4e31990
 * all 6788f033d07ec7fddbe46e9b3fe9d0551b8ac592a6eba22133b39be133a3de23
 * output library 70fd1a845099d4729e1de32e3916a7d449d372a53ff805ee109558796b3e043f
 * output cell ostrack_t408__lssa_1 557acad1f45b9518121095f27ab3bae85d54e24e3ad01069c505f30055853a89
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v40: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.4 V
 * slew index (ns, 20-80 %, input ramp linear): 5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000
 * load index (pF): 0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05
 * grids (spec.yaml liberty): slews geometric from max_transition/10000 to max_transition, loads from 0.0005 pF to max_capacitance;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 50000 ns, max_capacitance 0.05 pF, max_fanout 10 (library defaults and every pin).
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * internal_power = supply energy over the edge window - leakage - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear; max step = window/500; settled = within 0.5 % of VDD of the rail or flat over the last half window.
 */
library ("ostrack_t408__tt_027C_1v80_l0v40") {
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
  cell ("ostrack_t408__lssa_1") {
    area : 86.3328;
    cell_leakage_power : 0.0198784;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0292734;
      when : "!A";
    }
    leakage_power () {
      value : 0.0104834;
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
      capacitance : 0.0235143;
      rise_capacitance : 0.0244961;
      fall_capacitance : 0.0225326;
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
            "0.0848163, 0.0852935, 0.0860684, 0.0872657, 0.0891706, 0.0921826, 0.0969439, 0.104555, 0.116416, 0.135234, 0.165238", \
            "0.0848144, 0.0852979, 0.0860597, 0.0872574, 0.0891624, 0.0921766, 0.0969381, 0.104551, 0.116406, 0.135225, 0.165232", \
            "0.0847854, 0.0852624, 0.0860359, 0.0872284, 0.0891325, 0.0921523, 0.0969106, 0.104524, 0.116379, 0.135202, 0.165205", \
            "0.0847016, 0.0851785, 0.0859539, 0.0871512, 0.089047, 0.0920685, 0.0968277, 0.104448, 0.116303, 0.135117, 0.165128", \
            "0.0846222, 0.0850985, 0.0858715, 0.0870645, 0.0889592, 0.091988, 0.0967458, 0.104359, 0.116214, 0.135035, 0.165044", \
            "0.0822758, 0.0827609, 0.0835231, 0.0847147, 0.0866046, 0.089623, 0.0943719, 0.101984, 0.113822, 0.132633, 0.162644", \
            "0.0763085, 0.0767722, 0.0775221, 0.0786978, 0.0805696, 0.0835657, 0.0882919, 0.0958801, 0.107714, 0.126517, 0.1565", \
            "0.0727413, 0.0731649, 0.0738582, 0.0749679, 0.0767635, 0.0796716, 0.0843074, 0.0917904, 0.103517, 0.122213, 0.152083", \
            "0.0800167, 0.0802126, 0.080576, 0.0812388, 0.0824638, 0.084689, 0.0885757, 0.0952684, 0.106221, 0.124177, 0.153354", \
            "0.156575, 0.156538, 0.156494, 0.15646, 0.156493, 0.156755, 0.157641, 0.160071, 0.165736, 0.177814, 0.201316", \
            "0.299508, 0.29947, 0.299428, 0.29941, 0.29949, 0.29987, 0.301008, 0.303896, 0.310195, 0.322858, 0.346441" \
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
            "0.117067, 0.116509, 0.115634, 0.114293, 0.112216, 0.108976, 0.103969, 0.0960808, 0.0839297, 0.0648073, 0.0345134", \
            "0.116937, 0.116379, 0.115503, 0.114162, 0.112084, 0.10885, 0.103843, 0.0959539, 0.0838042, 0.0646781, 0.0343912", \
            "0.116781, 0.116226, 0.115348, 0.114011, 0.111933, 0.108692, 0.10369, 0.0957964, 0.0836494, 0.0645286, 0.0342331", \
            "0.116639, 0.116082, 0.115206, 0.113867, 0.11179, 0.108552, 0.103546, 0.0956571, 0.083508, 0.0643882, 0.034094", \
            "0.116546, 0.11599, 0.115112, 0.113775, 0.111698, 0.108461, 0.103457, 0.0955697, 0.0834212, 0.0643007, 0.034008", \
            "0.116573, 0.116014, 0.115138, 0.113802, 0.111726, 0.108493, 0.103489, 0.0956028, 0.0834579, 0.0643363, 0.0340457", \
            "0.116848, 0.116291, 0.115417, 0.114082, 0.112007, 0.108774, 0.103773, 0.0958884, 0.0837464, 0.0646309, 0.0343417", \
            "0.117698, 0.117123, 0.11622, 0.114845, 0.112721, 0.10943, 0.104362, 0.0964054, 0.0841878, 0.0649897, 0.034615", \
            "0.120557, 0.119942, 0.118975, 0.117505, 0.115243, 0.111761, 0.10646, 0.0982371, 0.0857446, 0.0662785, 0.0356535", \
            "0.126159, 0.125538, 0.124562, 0.123075, 0.120782, 0.117244, 0.111845, 0.103457, 0.090723, 0.0709306, 0.0399084", \
            "0.141518, 0.140892, 0.139906, 0.138407, 0.136097, 0.132535, 0.127106, 0.118679, 0.105891, 0.0860118, 0.0548426" \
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
            "92.2498, 93.3606, 94.9307, 97.0531, 99.9201, 103.8, 109.066, 116.562, 127.418, 144.065, 170.249", \
            "97.3533, 98.4561, 100.024, 102.148, 105.02, 108.9, 114.165, 121.662, 132.515, 149.163, 175.349", \
            "110.03, 111.133, 112.707, 114.829, 117.698, 121.58, 126.845, 134.34, 145.191, 161.844, 188.033", \
            "142.13, 143.238, 144.81, 146.931, 149.799, 153.678, 158.944, 166.443, 177.296, 193.942, 220.127", \
            "223.204, 224.307, 225.881, 228.002, 230.871, 234.752, 240.017, 247.511, 258.361, 275.01, 301.194", \
            "426.624, 427.749, 429.33, 431.466, 434.339, 438.227, 443.476, 450.956, 461.774, 478.384, 504.514", \
            "876.126, 878.692, 882.281, 887.091, 893.453, 901.772, 912.558, 926.964, 946.135, 972.417, 1008", \
            "1724.62, 1729.8, 1737.4, 1747.99, 1762.56, 1782.28, 1808.43, 1843.83, 1891.1, 1955.63, 2042.12", \
            "3276.24, 3284.17, 3296.5, 3314.9, 3342.37, 3382.74, 3440.48, 3523.29, 3637.62, 3795.52, 4006.54", \
            "6676.31, 6685.61, 6700.47, 6723.56, 6759.98, 6817.31, 6905.67, 7041.17, 7237.46, 7516.45, 7892.48", \
            "14606.6, 14613.1, 14623.4, 14639.1, 14663.1, 14699.2, 14751.7, 14826, 14922.9, 15041.8, 15174.8" \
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
            "718.823, 722.616, 728.057, 735.454, 745.269, 757.646, 772.807, 790.733, 810.877, 833.667, 859.133", \
            "715.603, 719.415, 724.932, 732.198, 741.97, 754.584, 769.692, 787.634, 807.76, 830.463, 855.959", \
            "717.341, 721.139, 726.603, 734.003, 743.771, 756.237, 771.34, 789.257, 809.485, 832.27, 857.678", \
            "735.834, 739.624, 745.091, 752.487, 762.291, 774.758, 789.861, 807.793, 827.991, 850.781, 876.202", \
            "795.748, 799.537, 805.002, 812.409, 822.202, 834.682, 849.78, 867.713, 887.912, 910.705, 936.125", \
            "959.724, 963.506, 968.974, 976.383, 986.175, 998.652, 1013.75, 1031.68, 1051.89, 1074.67, 1100.1", \
            "1385.44, 1389.22, 1394.69, 1402.1, 1411.89, 1424.37, 1439.48, 1457.41, 1477.62, 1500.41, 1525.83", \
            "2248.41, 2252.51, 2258.49, 2266.66, 2277.59, 2291.57, 2308.53, 2328.61, 2351.06, 2376.14, 2403.79", \
            "3511.44, 3516.18, 3523.2, 3533, 3546.47, 3564.35, 3586.97, 3614.93, 3647.29, 3684.07, 3724.62", \
            "5348.91, 5353.67, 5360.7, 5370.54, 5384.09, 5402.16, 5425.24, 5454.36, 5489.39, 5531.71, 5582.37", \
            "8264.38, 8269.17, 8276.28, 8286.23, 8299.98, 8318.34, 8341.83, 8371.48, 8407.18, 8450.35, 8502.14" \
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
            "12.5138, 12.998, 13.8234, 15.0683, 17.0089, 20.1525, 25.2384, 33.7761, 47.7626, 70.8869, 108.242", \
            "12.5048, 12.9749, 13.7918, 15.0596, 17.0497, 20.1493, 25.2437, 33.7816, 47.7825, 70.8867, 108.237", \
            "12.4791, 12.9798, 13.7977, 15.0401, 17.0151, 20.156, 25.2492, 33.7821, 47.7822, 70.8867, 108.237", \
            "12.5158, 12.9913, 13.8225, 15.0696, 17.0066, 20.1525, 25.2354, 33.7971, 47.765, 70.8866, 108.242", \
            "12.4741, 12.979, 13.7971, 15.0362, 17.0104, 20.1536, 25.2462, 33.7788, 47.778, 70.8634, 108.231", \
            "12.7388, 13.2404, 14.003, 15.1866, 17.1278, 20.1776, 25.2221, 33.7395, 47.6734, 70.714, 107.858", \
            "29.5412, 30.5784, 32.32, 34.7099, 38.2204, 43.4664, 51.4269, 63.6634, 81.322, 105.541, 135.928", \
            "63.6961, 67.3196, 72.6799, 80.1847, 90.8312, 105.953, 127.624, 159.333, 203.493, 262.23, 330.775", \
            "164.942, 171.496, 182.067, 198.512, 224.135, 263.3, 321.043, 404.792, 517.833, 662.327, 813.785", \
            "1046.04, 1051.78, 1060.98, 1075.36, 1098.26, 1134.98, 1193.13, 1284.79, 1416.73, 1575.87, 1628.13", \
            "864.784, 865.986, 867.799, 870.334, 873.705, 877.543, 880.422, 878.901, 866.346, 832.65, 769.483" \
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
            "69.0859, 70.6743, 72.9654, 76.0539, 80.037, 84.9328, 90.6119, 96.9548, 103.689, 110.979, 118.857", \
            "69.1043, 70.6993, 72.9757, 76.0486, 80.0714, 84.9815, 90.6302, 96.9639, 103.699, 110.981, 118.845", \
            "69.1678, 70.7268, 73.0357, 76.088, 80.1013, 84.9822, 90.6625, 96.969, 103.728, 110.999, 118.876", \
            "69.1738, 70.7464, 73.0169, 76.1036, 80.1392, 85.0376, 90.68, 96.9887, 103.742, 111.019, 118.882", \
            "69.1878, 70.789, 73.0788, 76.1232, 80.1569, 85.0511, 90.7093, 96.9997, 103.768, 111.026, 118.888", \
            "69.2105, 70.7871, 73.0721, 76.1156, 80.1545, 85.063, 90.6973, 97.0283, 103.765, 111.021, 118.88", \
            "69.2396, 70.8167, 73.0874, 76.1399, 80.1714, 85.0656, 90.7247, 97.0205, 103.78, 111.037, 118.897", \
            "83.9191, 85.3043, 87.4147, 90.3259, 94.1594, 98.879, 104.277, 110.166, 116.258, 122.672, 129.589", \
            "112.706, 114.511, 117.438, 121.816, 128.099, 136.563, 146.855, 158.525, 170.221, 181.131, 190.537", \
            "113.912, 115.881, 119.093, 123.962, 131.194, 141.344, 154.735, 171.922, 192.71, 217.555, 246.084", \
            "117.755, 119.667, 122.837, 127.698, 134.906, 145.093, 158.615, 176.054, 197.332, 223.354, 255.023" \
          );
        }
      }
    }
  }
}

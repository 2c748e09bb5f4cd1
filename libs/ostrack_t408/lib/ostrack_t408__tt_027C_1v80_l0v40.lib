/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v40 format 1 n_index 11
 * tool char.py b2ff3373c3dfc1aa30c9cdecfc62fd747be3d6747463e8ad2801936f3f285be9
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t408__lssa_1 spec d21c56a1504539a61c4b8e8865f6d15ecab4e4d7c185d3cd674f205817a67857 pex 65c54f07736d2785a23082c85fd099ec851ce1660225a7a603dc8aaec9c4ba18
 * all 71752f2328b188816a477af1f676b1961641b762aa4c11a3c8ae5296d7c53ac0
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v40: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.4 V
 * slew index (ns, 20-80 %, input ramp linear): 5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000
 * load index (pF): 0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05
 * grids: 1.8 V = kit hd tt_025C_1v80 grid; sub-threshold = 5 ns..5 us x corner time scale
 *   (reference-inverter speed vs tt_027C_0v40, half-decade steps), loads 0.5..50 fF.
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
    area : 82.5792;
    cell_leakage_power : 0.076701;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.11352;
      when : "!A";
    }
    leakage_power () {
      value : 0.0398821;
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
      capacitance : 0.017505;
      rise_capacitance : 0.0190826;
      fall_capacitance : 0.0159275;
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
            "0.0495914, 0.0500608, 0.050813, 0.0519905, 0.0538615, 0.0568537, 0.0615781, 0.0691596, 0.0809887, 0.0997928, 0.129742", \
            "0.0495868, 0.0500543, 0.0508085, 0.051987, 0.0538581, 0.0568485, 0.0615726, 0.0691548, 0.080987, 0.0997851, 0.129735", \
            "0.0495677, 0.0500351, 0.0507906, 0.0519637, 0.0538385, 0.0568287, 0.0615538, 0.0691329, 0.0809637, 0.0997677, 0.129714", \
            "0.049522, 0.0499913, 0.0507436, 0.0519211, 0.053792, 0.0567842, 0.0615087, 0.0690901, 0.0809192, 0.0997209, 0.129671", \
            "0.0493452, 0.0498145, 0.0505667, 0.0517442, 0.0536152, 0.0566074, 0.0613318, 0.0689133, 0.0807421, 0.0995441, 0.129491", \
            "0.0487114, 0.0491807, 0.0499344, 0.0511109, 0.0529841, 0.0559738, 0.0606988, 0.0682806, 0.0801124, 0.0989159, 0.128862", \
            "0.0486434, 0.049097, 0.0498295, 0.0509804, 0.0528192, 0.0557786, 0.0604689, 0.0680162, 0.0798032, 0.0985645, 0.128472", \
            "0.0525232, 0.0528923, 0.0535091, 0.0545272, 0.0562233, 0.0590248, 0.0635555, 0.0709337, 0.0825557, 0.101131, 0.130869", \
            "0.0740903, 0.0742362, 0.0745234, 0.0750785, 0.0761598, 0.0782204, 0.0819476, 0.0885039, 0.0993534, 0.117186, 0.146224", \
            "0.147639, 0.147628, 0.147633, 0.14769, 0.147898, 0.148504, 0.150024, 0.153511, 0.160571, 0.174055, 0.198736", \
            "0.334453, 0.334382, 0.334276, 0.33413, 0.333945, 0.333767, 0.33376, 0.334383, 0.336709, 0.343183, 0.358658" \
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
            "0.0657687, 0.0652067, 0.0643239, 0.0629845, 0.0609115, 0.0576852, 0.0526959, 0.0448212, 0.0326708, 0.0135157, -0.0168531", \
            "0.0657252, 0.0651599, 0.0642789, 0.0629396, 0.0608669, 0.0576418, 0.0526509, 0.0447751, 0.0326237, 0.0134697, -0.0168956", \
            "0.065634, 0.0650715, 0.0641879, 0.0628477, 0.0607754, 0.0575507, 0.0525605, 0.044684, 0.0325331, 0.013379, -0.0169885", \
            "0.0654793, 0.0649144, 0.0640324, 0.0626922, 0.0606204, 0.0573944, 0.0524051, 0.0445275, 0.0323765, 0.0132224, -0.0171442", \
            "0.065291, 0.0647272, 0.0638451, 0.0625049, 0.060433, 0.0572081, 0.0522176, 0.0443418, 0.0321907, 0.013035, -0.0173331", \
            "0.0651245, 0.0645608, 0.0636785, 0.0623382, 0.0602651, 0.0570398, 0.0520508, 0.0441739, 0.0320226, 0.0128671, -0.0174999", \
            "0.0650565, 0.0644917, 0.0636094, 0.0622689, 0.0601959, 0.0569703, 0.0519806, 0.0441039, 0.0319522, 0.0127964, -0.0175714", \
            "0.0676354, 0.0670499, 0.0661372, 0.0647566, 0.0626333, 0.0593479, 0.0542895, 0.0463325, 0.0340862, 0.0148134, -0.0157", \
            "0.0833407, 0.0826272, 0.0815104, 0.0798268, 0.077272, 0.0734224, 0.0677049, 0.0590382, 0.0460949, 0.0261371, -0.00506961", \
            "0.119896, 0.11914, 0.117941, 0.116097, 0.113229, 0.108788, 0.102052, 0.0917914, 0.0767229, 0.0542628, 0.0204923", \
            "0.191526, 0.190785, 0.189607, 0.187796, 0.184972, 0.180585, 0.173896, 0.163612, 0.148295, 0.125069, 0.089614" \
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
            "156.442, 158.65, 161.754, 165.814, 171.002, 177.499, 185.433, 195.321, 207.624, 223.922, 246.728", \
            "161.451, 163.642, 166.767, 170.838, 176.021, 182.511, 190.446, 200.33, 212.636, 228.914, 251.72", \
            "173.881, 176.084, 179.214, 183.271, 188.464, 194.958, 202.893, 212.772, 225.076, 241.361, 264.169", \
            "205.535, 207.729, 210.839, 214.899, 220.086, 226.582, 234.516, 244.402, 256.704, 272.985, 295.792", \
            "284.069, 286.282, 289.381, 293.438, 298.623, 305.117, 313.047, 322.933, 335.232, 351.513, 374.317", \
            "478.772, 480.959, 484.004, 487.979, 493.069, 499.458, 507.289, 517.083, 529.31, 545.538, 568.312", \
            "950.862, 954.031, 958.479, 964.31, 971.702, 980.857, 991.754, 1004.84, 1020.34, 1039.61, 1064.5", \
            "1842.11, 1847.22, 1854.76, 1865.23, 1879.49, 1898.23, 1921.74, 1951.07, 1986.61, 2031.12, 2088.46", \
            "3450.97, 3456.76, 3465.76, 3479.14, 3498.94, 3527.5, 3567.1, 3621.35, 3692.44, 3786.78, 3913.09", \
            "6178.62, 6184.27, 6193.31, 6207.41, 6229.67, 6264.61, 6317.86, 6398.33, 6514.17, 6681.59, 6921.83", \
            "11185.8, 11191.7, 11201.3, 11216.2, 11239.9, 11277.4, 11335.8, 11427, 11560.3, 11741.4, 11960.5" \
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
            "914.825, 918.353, 923.449, 930.117, 938.69, 949.147, 961.071, 974.31, 988.428, 1003.56, 1019.62", \
            "917.434, 920.983, 926.101, 932.658, 941.23, 951.619, 963.639, 976.98, 991.106, 1006.2, 1022.19", \
            "925.946, 929.528, 934.592, 941.314, 949.855, 960.316, 972.218, 985.533, 999.652, 1014.74, 1030.76", \
            "948.639, 952.219, 957.289, 963.984, 972.555, 982.965, 994.907, 1008.24, 1022.38, 1037.44, 1053.47", \
            "1010.6, 1014.18, 1019.24, 1025.94, 1034.52, 1044.92, 1056.86, 1070.19, 1084.34, 1099.41, 1115.42", \
            "1174.79, 1178.36, 1183.44, 1190.13, 1198.7, 1209.13, 1221.06, 1234.39, 1248.53, 1263.61, 1279.62", \
            "1596.56, 1600.14, 1605.21, 1611.91, 1620.5, 1630.92, 1642.85, 1656.18, 1670.33, 1685.4, 1701.43", \
            "2452.89, 2456.72, 2462.19, 2469.51, 2478.95, 2490.48, 2503.67, 2518.32, 2533.69, 2549.89, 2566.91", \
            "3676.7, 3680.9, 3687.4, 3696.91, 3710.61, 3729.39, 3753.2, 3781.4, 3811.09, 3840.76, 3869.44", \
            "4901.93, 4906.77, 4914.44, 4926.14, 4943.91, 4970.05, 5006.52, 5056.04, 5119.19, 5198.64, 5294.72", \
            "5834.53, 5839.41, 5847.16, 5859.04, 5877.21, 5904.2, 5942.24, 5994.42, 6061.74, 6147.97, 6256.67" \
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
            "25.3731, 26.1362, 27.1788, 28.5724, 30.5865, 33.3615, 37.361, 43.434, 52.9159, 68.4658, 94.4275", \
            "25.388, 26.0987, 27.1956, 28.6182, 30.5757, 33.34, 37.3666, 43.4355, 52.9136, 68.4668, 94.4273", \
            "25.3828, 26.0653, 27.1738, 28.6099, 30.5602, 33.3285, 37.3606, 43.4475, 52.9153, 68.4643, 94.4224", \
            "25.3761, 26.1264, 27.1811, 28.5805, 30.5879, 33.3545, 37.3607, 43.4511, 52.9173, 68.4655, 94.4257", \
            "25.3512, 26.1214, 27.1566, 28.5469, 30.5665, 33.3484, 37.3448, 43.4547, 52.9068, 68.4601, 94.4224", \
            "24.6746, 25.4719, 26.5751, 28.0161, 29.9816, 32.8258, 36.8546, 43.0632, 52.5879, 68.2213, 94.1937", \
            "37.2214, 38.4091, 39.9472, 41.9122, 44.3461, 47.3665, 51.4433, 57.2831, 65.9222, 79.2971, 101.677", \
            "70.0002, 73.16, 77.7117, 83.9073, 92.0501, 102.402, 115.282, 132.025, 154.349, 186.165, 230.694", \
            "142.409, 146.069, 152.028, 161.311, 175.693, 197.304, 228.191, 271.698, 330.781, 413.008, 521.607", \
            "411.54, 415.113, 420.999, 430.553, 446.567, 473.741, 518.977, 593.381, 708.016, 878.628, 1073.13", \
            "1744.51, 1745.88, 1747.96, 1750.93, 1755.05, 1760.27, 1765.88, 1770.6, 1772.35, 1767.55, 1744.92" \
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
            "60.8045, 61.7704, 63.0683, 64.6393, 66.2901, 67.8083, 69.1152, 70.1401, 71.0559, 72.0986, 73.5578", \
            "60.8021, 61.7639, 63.1102, 64.6521, 66.2683, 67.8282, 69.087, 70.1079, 71.0449, 72.111, 73.5304", \
            "60.8252, 61.8024, 63.1115, 64.6553, 66.3012, 67.8232, 69.1226, 70.1185, 71.0473, 72.1177, 73.562", \
            "60.8346, 61.7983, 63.1262, 64.6268, 66.2807, 67.8519, 69.1222, 70.11, 71.0217, 72.1144, 73.5456", \
            "60.8235, 61.7926, 63.1366, 64.6507, 66.3038, 67.8361, 69.1066, 70.1347, 71.0409, 72.1046, 73.5698", \
            "60.8194, 61.8265, 63.1406, 64.6392, 66.3263, 67.8482, 69.1388, 70.1595, 71.077, 72.1066, 73.5659", \
            "60.8851, 61.8566, 63.1656, 64.6777, 66.3317, 67.8765, 69.1736, 70.1792, 71.058, 72.1435, 73.5337", \
            "70.6941, 71.6534, 72.9143, 74.4366, 75.9708, 77.2296, 77.9788, 78.2254, 78.1777, 78.2373, 78.7535", \
            "178.541, 178.454, 178.457, 178.636, 179.042, 179.34, 178.449, 174.57, 166.549, 154.578, 141.106", \
            "360.9, 360.639, 360.591, 361.272, 363.793, 370.133, 382.608, 402.997, 429.684, 458.138, 477.849", \
            "398.761, 398.572, 398.623, 399.474, 402.352, 409.557, 424.336, 450.468, 489.937, 545.424, 619.397" \
          );
        }
      }
    }
  }
}

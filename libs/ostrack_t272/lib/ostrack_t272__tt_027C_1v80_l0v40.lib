/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v40 format 1 n_index 11
 * tool char.py b2ff3373c3dfc1aa30c9cdecfc62fd747be3d6747463e8ad2801936f3f285be9
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t272__lssa_1 spec 127b79bcba5d575388ff73a28d611fdd669497fe0adc11a18403076ff240daee pex 4f1ab46724f10c0ed9befa96e43b5fff87b420e2e43678e6773144307c2e52b4
 * all 79531f1b804a8528a8035c7468d8d9b958621b99244dae7d27d6f18f672ad1dc
 * output library a33c8d8eeaf793373bee3e555d7d4c06ce8c50f7af597100a45bc2a01ac3467c
 * output cell ostrack_t272__lssa_1 bcf5a3895db3196b2f365a41ecd20f8c115288fad47b629620f56fbe87e9719c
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
    cell_leakage_power : 0.0198768;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0292734;
      when : "!A";
    }
    leakage_power () {
      value : 0.0104802;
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
      capacitance : 0.020209;
      rise_capacitance : 0.0211833;
      fall_capacitance : 0.0192348;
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
            "0.0815511, 0.0820321, 0.0828032, 0.0839992, 0.0858974, 0.0889191, 0.0936801, 0.101297, 0.113152, 0.131969, 0.161983", \
            "0.0815509, 0.0820358, 0.0828071, 0.0839992, 0.0858976, 0.0889165, 0.0936763, 0.101297, 0.113154, 0.131969, 0.161977", \
            "0.0815217, 0.082011, 0.082777, 0.0839694, 0.0858709, 0.088895, 0.0936479, 0.101262, 0.113122, 0.131943, 0.161951", \
            "0.0814325, 0.0819201, 0.0826923, 0.0838834, 0.0857815, 0.0888005, 0.0935601, 0.101182, 0.113033, 0.131853, 0.161864", \
            "0.0813577, 0.0818403, 0.0826022, 0.0837977, 0.0857034, 0.0887277, 0.0934838, 0.101102, 0.112949, 0.131774, 0.161786", \
            "0.0790757, 0.0795526, 0.0803215, 0.0815097, 0.0834016, 0.0864167, 0.0911668, 0.0987748, 0.11062, 0.129435, 0.159444", \
            "0.0733406, 0.0738058, 0.0745536, 0.0757294, 0.0776011, 0.0805906, 0.0853233, 0.0929083, 0.104742, 0.123544, 0.153518", \
            "0.0700177, 0.0704303, 0.0711117, 0.0722104, 0.0739987, 0.0768992, 0.0815315, 0.0890113, 0.100739, 0.119426, 0.149279", \
            "0.0775803, 0.0777471, 0.0780712, 0.078687, 0.0798604, 0.082036, 0.0858795, 0.0925373, 0.103464, 0.121402, 0.15056", \
            "0.153939, 0.153895, 0.15384, 0.153789, 0.153796, 0.154019, 0.154851, 0.157216, 0.16282, 0.174873, 0.198385", \
            "0.29199, 0.291944, 0.291891, 0.291857, 0.29192, 0.292286, 0.29343, 0.296371, 0.302799, 0.315679, 0.339552" \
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
            "0.117658, 0.117093, 0.11621, 0.114861, 0.112771, 0.109532, 0.10452, 0.0966312, 0.0844864, 0.0653646, 0.0350847", \
            "0.117515, 0.116952, 0.11606, 0.114717, 0.112627, 0.109388, 0.104374, 0.0964887, 0.0843435, 0.0652274, 0.0349371", \
            "0.117336, 0.116769, 0.115884, 0.114535, 0.112451, 0.10921, 0.104198, 0.0963096, 0.0841636, 0.0650502, 0.0347634", \
            "0.117167, 0.116599, 0.115712, 0.114364, 0.112279, 0.109035, 0.104027, 0.0961393, 0.0839957, 0.0648799, 0.0345933", \
            "0.11704, 0.116476, 0.115586, 0.114244, 0.112155, 0.108915, 0.103909, 0.0960194, 0.0838766, 0.064761, 0.0344757", \
            "0.117011, 0.116447, 0.115563, 0.114217, 0.112132, 0.108892, 0.103885, 0.0959983, 0.0838558, 0.0647413, 0.0344574", \
            "0.1172, 0.116636, 0.115752, 0.114406, 0.112324, 0.109084, 0.104079, 0.0961935, 0.084052, 0.0649393, 0.0346567", \
            "0.118019, 0.117433, 0.116515, 0.115127, 0.112984, 0.109678, 0.104596, 0.0966307, 0.0844046, 0.065201, 0.0348223", \
            "0.120774, 0.120148, 0.119167, 0.117682, 0.115401, 0.111903, 0.106587, 0.0983524, 0.0858524, 0.0663814, 0.0357534", \
            "0.126433, 0.125802, 0.124812, 0.123309, 0.120997, 0.11744, 0.112023, 0.103621, 0.0908771, 0.0710811, 0.0400617", \
            "0.14214, 0.141503, 0.140504, 0.138989, 0.13666, 0.133081, 0.127634, 0.119194, 0.106395, 0.0865083, 0.055335" \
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
            "90.9221, 92.1647, 93.8674, 96.1282, 99.1247, 103.103, 108.438, 115.977, 126.849, 143.493, 169.679", \
            "96.0423, 97.2779, 98.9895, 101.252, 104.243, 108.222, 113.558, 121.095, 131.967, 148.604, 174.792", \
            "108.717, 109.956, 111.668, 113.925, 116.917, 120.897, 126.232, 133.77, 144.64, 161.28, 187.475", \
            "140.787, 142.024, 143.736, 145.999, 148.99, 152.968, 158.303, 165.841, 176.713, 193.356, 219.539", \
            "221.887, 223.116, 224.833, 227.093, 230.086, 234.064, 239.397, 246.934, 257.801, 274.454, 300.633", \
            "425.278, 426.525, 428.262, 430.532, 433.535, 437.517, 442.844, 450.367, 461.206, 477.81, 503.927", \
            "872.892, 875.728, 879.702, 884.855, 891.559, 900.163, 911.172, 925.75, 945.059, 971.472, 1007.18", \
            "1717.66, 1723.25, 1731.39, 1742.56, 1757.75, 1778.06, 1804.73, 1840.56, 1888.2, 1953.11, 2039.96", \
            "3262.95, 3271.07, 3283.71, 3302.55, 3330.59, 3371.66, 3430.2, 3513.89, 3629.18, 3788.13, 4000.09", \
            "6663.82, 6673.12, 6687.98, 6711.06, 6747.45, 6804.73, 6893, 7028.38, 7224.41, 7502.42, 7873.95", \
            "14442.1, 14448.5, 14458.6, 14474, 14497.4, 14532.7, 14583.8, 14655.9, 14749.6, 14864.9, 14994.5" \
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
            "670.951, 675.079, 680.977, 688.811, 699.049, 711.932, 727.324, 745.493, 765.781, 788.61, 814.099", \
            "667.493, 671.708, 677.56, 685.442, 695.626, 708.486, 723.728, 742.073, 762.397, 785.304, 810.72", \
            "669.392, 673.512, 679.394, 687.221, 697.472, 710.355, 725.771, 743.928, 764.257, 787.117, 812.567", \
            "688.235, 692.353, 698.227, 706.065, 716.31, 729.198, 744.607, 762.762, 783.099, 805.969, 831.413", \
            "748.59, 752.718, 758.587, 766.441, 776.68, 789.558, 804.978, 823.139, 843.475, 866.339, 891.785", \
            "913.2, 917.322, 923.204, 931.05, 941.296, 954.177, 969.592, 987.754, 1008.09, 1030.96, 1056.4", \
            "1338.48, 1342.6, 1348.48, 1356.34, 1366.59, 1379.47, 1394.9, 1413.06, 1433.41, 1456.28, 1481.73", \
            "2160.69, 2165.13, 2171.55, 2180.24, 2191.72, 2206.27, 2223.75, 2244.28, 2267.12, 2292.51, 2320.41", \
            "3350.34, 3355.41, 3362.85, 3373.14, 3387.14, 3405.54, 3428.61, 3456.88, 3489.43, 3526.29, 3566.87", \
            "5093.8, 5098.88, 5106.34, 5116.68, 5130.78, 5149.4, 5172.99, 5202.55, 5237.93, 5280.53, 5331.36", \
            "7897.64, 7902.74, 7910.27, 7920.73, 7935.02, 7953.93, 7977.93, 8008.02, 8044.07, 8087.51, 8139.54" \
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
            "11.93, 12.413, 13.2465, 14.5372, 16.5327, 19.6384, 24.7049, 33.2148, 47.1707, 70.2653, 107.543", \
            "11.9319, 12.4443, 13.2847, 14.5529, 16.4933, 19.6336, 24.7064, 33.2335, 47.1765, 70.2592, 107.546", \
            "11.914, 12.4399, 13.2814, 14.5534, 16.5064, 19.634, 24.7112, 33.2301, 47.1855, 70.2581, 107.551", \
            "11.9309, 12.4437, 13.2842, 14.5544, 16.4952, 19.6331, 24.7053, 33.2331, 47.1774, 70.2634, 107.542", \
            "11.8635, 12.437, 13.2746, 14.5426, 16.5314, 19.6258, 24.7091, 33.2112, 47.1877, 70.2556, 107.537", \
            "12.2006, 12.6975, 13.4818, 14.7131, 16.6234, 19.6769, 24.6935, 33.1734, 47.086, 70.0899, 107.13", \
            "28.2306, 29.5706, 31.3436, 33.8002, 37.3835, 42.6819, 50.7396, 63.001, 80.7571, 105.085, 135.38", \
            "59.9345, 63.8646, 69.5737, 77.4789, 88.4556, 103.897, 125.8, 157.757, 202.226, 261.262, 329.315", \
            "159.636, 166.104, 176.631, 193.147, 219, 258.601, 316.974, 401.547, 515.504, 660.562, 807.779", \
            "1044.82, 1050.51, 1059.63, 1073.87, 1096.51, 1132.71, 1189.87, 1279.58, 1407.16, 1553.07, 1576.51", \
            "790.317, 791.531, 793.379, 796.017, 799.593, 803.909, 807.787, 808.311, 799.63, 772.993, 721.621" \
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
            "66.598, 68.2992, 70.7739, 74.084, 78.3356, 83.501, 89.3441, 95.8961, 102.79, 110.2, 118.204", \
            "66.618, 68.2829, 70.7808, 74.1012, 78.3669, 83.5211, 89.3872, 95.9122, 102.804, 110.194, 118.208", \
            "66.6442, 68.338, 70.8172, 74.1144, 78.3794, 83.5375, 89.3992, 95.9303, 102.82, 110.232, 118.223", \
            "66.6673, 68.33, 70.8238, 74.1496, 78.3899, 83.5578, 89.4164, 95.9387, 102.835, 110.24, 118.233", \
            "66.6839, 68.3663, 70.8496, 74.1681, 78.4156, 83.5774, 89.4199, 95.9429, 102.85, 110.248, 118.239", \
            "66.6709, 68.4012, 70.8531, 74.1645, 78.4192, 83.5769, 89.447, 95.9472, 102.85, 110.232, 118.233", \
            "66.7566, 68.4855, 70.9333, 74.2314, 78.4893, 83.6376, 89.51, 95.9793, 102.871, 110.276, 118.245", \
            "82.4968, 83.9605, 86.1896, 89.288, 93.3883, 98.4019, 104.057, 110.166, 116.425, 122.986, 129.93", \
            "110.606, 112.352, 115.238, 119.676, 126.099, 134.712, 145.2, 157.036, 168.882, 179.987, 189.669", \
            "111.944, 113.842, 117.039, 121.989, 129.372, 139.774, 153.441, 170.891, 191.868, 216.752, 245.003", \
            "115.585, 117.471, 120.614, 125.516, 132.909, 143.364, 157.173, 174.905, 196.467, 222.743, 254.649" \
          );
        }
      }
    }
  }
}

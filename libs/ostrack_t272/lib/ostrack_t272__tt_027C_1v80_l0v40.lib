/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v40 format 1 n_index 9
 * tool char.py 87df15ce7e84c39bc92cd26aa6d96eb37aada9638a10e9100be5705e918c2aad
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t272__lssa_1 spec 5cfc420bcf8c76379bc4dc0618ab333ba81bc2b53202bff3cc4ea92635d3a084 pex 1f6c239743413ec621ab67a5fac3694d3d0c4b7c141100a64c2ea669e5869744
 * all 7ab30070a5c511943c9917ce0096a8be70bfc2a056f1a98173f2d48380a08908
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v40: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.4 V
 * slew index (ns, 20-80 %, input ramp linear): 5, 11.9, 28.1, 66.7, 158, 375, 889, 2110, 5000
 * load index (pF): 0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05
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
  default_max_transition : 5000;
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
  lu_table_template (ostrack_del_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  power_lut_template (ostrack_pwr_9x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  cell ("ostrack_t272__lssa_1") {
    area : 55.0528;
    cell_leakage_power : 0.0760267;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.11288;
      when : "!A";
    }
    leakage_power () {
      value : 0.0391734;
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
      capacitance : 0.0137813;
      rise_capacitance : 0.0146049;
      fall_capacitance : 0.0129576;
      max_transition : 5000;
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
      max_transition : 5000;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_9x9) {
          index_1 ( \
            "5, 11.9, 28.1, 66.7, 158, 375, 889, 2110, 5000" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "0.048079, 0.0487046, 0.0498157, 0.0517973, 0.0553356, 0.0616301, 0.0728256, 0.0927659, 0.128223", \
            "0.0480743, 0.0486997, 0.0498085, 0.0517924, 0.0553282, 0.0616253, 0.072821, 0.0927584, 0.128219", \
            "0.0480556, 0.0486804, 0.0497918, 0.0517735, 0.0553126, 0.0616069, 0.0728007, 0.0927427, 0.128202", \
            "0.0480129, 0.048638, 0.0497497, 0.0517311, 0.0552706, 0.0615655, 0.0727615, 0.0926954, 0.128159", \
            "0.0479207, 0.0485444, 0.0496558, 0.0516368, 0.0551766, 0.0614678, 0.0726653, 0.0926092, 0.128065", \
            "0.0473876, 0.0480125, 0.0491227, 0.0511056, 0.0546444, 0.0609395, 0.0721354, 0.0920737, 0.127533", \
            "0.0469046, 0.0475159, 0.0486164, 0.0505859, 0.0541084, 0.0603858, 0.0715641, 0.0914806, 0.126913", \
            "0.0480752, 0.0486227, 0.0496418, 0.0515164, 0.0549392, 0.0611115, 0.0721706, 0.0919577, 0.127258", \
            "0.0579099, 0.0582331, 0.0589173, 0.0603648, 0.0633129, 0.0690153, 0.0796333, 0.0989934, 0.133908" \
          );
        }
        fall_power (ostrack_pwr_9x9) {
          index_1 ( \
            "5, 11.9, 28.1, 66.7, 158, 375, 889, 2110, 5000" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "0.0663617, 0.0656005, 0.0642958, 0.0620665, 0.0582326, 0.0515981, 0.0400265, 0.0196699, -0.0162868", \
            "0.0663175, 0.0655568, 0.0642551, 0.0620249, 0.0581908, 0.0515558, 0.0399845, 0.0196289, -0.01633", \
            "0.0662359, 0.0654754, 0.0641719, 0.0619436, 0.0581076, 0.0514738, 0.0399017, 0.0195464, -0.0164106", \
            "0.066096, 0.0653346, 0.0640319, 0.0618016, 0.0579665, 0.0513336, 0.0397606, 0.0194029, -0.0165552", \
            "0.0659152, 0.0651531, 0.0638506, 0.061621, 0.0577846, 0.0511513, 0.0395794, 0.0192209, -0.0167347", \
            "0.0657335, 0.0649725, 0.0636695, 0.0614388, 0.0576039, 0.0509704, 0.0393976, 0.0190402, -0.0169174", \
            "0.0655953, 0.0648345, 0.063531, 0.0613004, 0.0574655, 0.050832, 0.0392591, 0.0189017, -0.0170554", \
            "0.0660954, 0.0653284, 0.0640173, 0.0617757, 0.057927, 0.0512764, 0.0396815, 0.0192939, -0.016704", \
            "0.0739773, 0.0731123, 0.0716444, 0.0691797, 0.06505, 0.0580814, 0.046139, 0.0253567, -0.0111179" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_9x9) {
          index_1 ( \
            "5, 11.9, 28.1, 66.7, 158, 375, 889, 2110, 5000" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "154.888, 158.154, 162.849, 169.209, 177.435, 187.887, 201.409, 219.886, 247.294", \
            "159.472, 162.689, 167.396, 173.743, 181.97, 192.423, 205.944, 224.423, 251.841", \
            "170.088, 173.377, 178.06, 184.399, 192.632, 203.086, 216.603, 235.085, 262.502", \
            "195.63, 198.924, 203.604, 209.936, 218.178, 228.625, 242.142, 260.622, 288.037", \
            "255.975, 259.222, 263.924, 270.262, 278.494, 288.95, 302.466, 320.949, 348.364", \
            "395.938, 399.132, 403.776, 410.071, 418.235, 428.63, 442.099, 460.546, 487.943", \
            "729.937, 733.46, 738.521, 745.306, 753.822, 764.421, 777.974, 796.447, 823.83", \
            "1382.11, 1388.34, 1397.77, 1411.17, 1428.99, 1451.58, 1479.79, 1515.88, 1564.17", \
            "2527.78, 2535.56, 2548.3, 2568.28, 2598.04, 2639.98, 2696.87, 2773.43, 2878.56" \
          );
        }
        cell_fall (ostrack_del_9x9) {
          index_1 ( \
            "5, 11.9, 28.1, 66.7, 158, 375, 889, 2110, 5000" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "879.58, 884.75, 892.33, 902.766, 915.992, 931.525, 948.802, 967.482, 987.479", \
            "881.844, 886.762, 894.568, 904.81, 918.179, 933.723, 951, 969.522, 989.702", \
            "889.031, 894.122, 901.729, 912.129, 925.402, 940.918, 958.183, 976.896, 996.864", \
            "907.031, 912.152, 919.736, 930.177, 943.395, 958.918, 976.221, 994.908, 1014.89", \
            "953.492, 958.615, 966.207, 976.639, 989.869, 1005.39, 1022.68, 1041.37, 1061.36", \
            "1070.78, 1075.9, 1083.5, 1093.91, 1107.14, 1122.68, 1139.96, 1158.66, 1178.65", \
            "1356.34, 1361.46, 1369.04, 1379.49, 1392.71, 1408.25, 1425.54, 1444.22, 1464.22", \
            "1975.47, 1980.65, 1988.34, 1998.94, 2012.39, 2028.14, 2045.64, 2064.49, 2084.63", \
            "2940.97, 2946.76, 2955.89, 2969.34, 2987.38, 3009.06, 3032.88, 3057.6, 3082.76" \
          );
        }
        rise_transition (ostrack_del_9x9) {
          index_1 ( \
            "5, 11.9, 28.1, 66.7, 158, 375, 889, 2110, 5000" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "24.6251, 25.7797, 27.3939, 29.7066, 33.071, 38.4137, 47.3799, 63.6088, 94.1281", \
            "24.6665, 25.6986, 27.3664, 29.6591, 33.0805, 38.3823, 47.3816, 63.6074, 94.1222", \
            "24.6592, 25.7909, 27.3717, 29.675, 33.0895, 38.4205, 47.3958, 63.6059, 94.1275", \
            "24.666, 25.79, 27.3579, 29.6828, 33.0929, 38.4178, 47.3616, 63.5981, 94.1267", \
            "24.6789, 25.7325, 27.3159, 29.6994, 33.0987, 38.4083, 47.3731, 63.6008, 94.1245", \
            "24.3602, 25.4489, 27.1024, 29.4057, 32.8549, 38.174, 47.2124, 63.4872, 94.0208", \
            "27.4474, 28.535, 29.877, 31.6937, 34.4755, 39.1104, 47.6562, 63.6157, 93.7717", \
            "51.6263, 54.9798, 59.7678, 66.0281, 73.9414, 84.1762, 98.8277, 121.908, 158.234", \
            "94.2615, 99.2474, 107.69, 121.225, 141.415, 169.759, 209.259, 266.89, 350.701" \
          );
        }
        fall_transition (ostrack_del_9x9) {
          index_1 ( \
            "5, 11.9, 28.1, 66.7, 158, 375, 889, 2110, 5000" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "59.1696, 60.6466, 62.6199, 64.9552, 67.1532, 68.9002, 70.2641, 71.6606, 73.5324", \
            "59.1637, 60.651, 62.6465, 64.9459, 67.1378, 68.9023, 70.2775, 71.6534, 73.5331", \
            "59.1613, 60.6361, 62.6326, 64.9629, 67.1213, 68.8737, 70.2819, 71.6436, 73.5544", \
            "59.177, 60.6627, 62.6239, 64.9562, 67.1588, 68.8769, 70.277, 71.6439, 73.5511", \
            "59.158, 60.6307, 62.6376, 64.9552, 67.1562, 68.8834, 70.2923, 71.6428, 73.5529", \
            "59.204, 60.637, 62.6645, 64.9662, 67.1779, 68.909, 70.2942, 71.6642, 73.5217", \
            "59.1609, 60.6328, 62.669, 64.9879, 67.1492, 68.9247, 70.285, 71.6854, 73.5291", \
            "60.8255, 62.2722, 64.2297, 66.4944, 68.6099, 70.147, 71.2847, 72.4645, 74.1331", \
            "97.2009, 98.3418, 100.05, 102.215, 103.915, 103.811, 101.37, 97.656, 94.4732" \
          );
        }
      }
    }
  }
}

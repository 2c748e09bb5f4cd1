/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v40 format 1 n_index 11
 * tool char.py b2ff3373c3dfc1aa30c9cdecfc62fd747be3d6747463e8ad2801936f3f285be9
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t408__lssa_1 spec f4895f02d83925552c26e69e9605059cde730ce42b7cf43c905d06312e48b168 pex bdbc5c1a88c399ad61e7c0270a58462e779242284b488897f7345c9774825976
 * all bf85999cf02546bb9daa2e21ae7d92db53c7b6db25f2c87816dc737a05abe1a7
 * output library ae7954644c6a81f292f0a954dc29d5dd6c35d0e75486c75ed94d45cf194bb934
 * output cell ostrack_t408__lssa_1 938d0b2e8aeef62075b37f2258c9dd2b337cde801e50f9aaa28afb62e94b1b90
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
      capacitance : 0.0234882;
      rise_capacitance : 0.0244718;
      fall_capacitance : 0.0225047;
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
            "0.0847876, 0.0852648, 0.0860399, 0.0872371, 0.089133, 0.0921544, 0.0969159, 0.104527, 0.116389, 0.135206, 0.165215", \
            "0.0847857, 0.0852698, 0.086031, 0.0872289, 0.0891339, 0.0921462, 0.0969096, 0.104523, 0.116377, 0.135198, 0.165204", \
            "0.0847602, 0.0852361, 0.0860061, 0.0872026, 0.0890992, 0.0921227, 0.096884, 0.104497, 0.116351, 0.135174, 0.165178", \
            "0.0846695, 0.0851514, 0.0859236, 0.087122, 0.0890236, 0.0920445, 0.0968008, 0.104411, 0.11627, 0.135091, 0.165097", \
            "0.0845936, 0.0850695, 0.0858432, 0.0870359, 0.0889362, 0.0919596, 0.0967176, 0.10433, 0.116185, 0.13501, 0.165013", \
            "0.0822468, 0.0827283, 0.083496, 0.0846851, 0.0865766, 0.0895959, 0.0943404, 0.101946, 0.113793, 0.132604, 0.162616", \
            "0.0762801, 0.0767425, 0.0774954, 0.0786697, 0.0805418, 0.0835359, 0.0882652, 0.095853, 0.107687, 0.126487, 0.156472", \
            "0.0727156, 0.0731387, 0.0738319, 0.0749407, 0.0767359, 0.0796437, 0.0842794, 0.0917634, 0.103491, 0.122182, 0.152055", \
            "0.0800061, 0.0802007, 0.0805625, 0.0812233, 0.082446, 0.0846695, 0.088554, 0.0952451, 0.106197, 0.124152, 0.153316", \
            "0.156589, 0.156551, 0.156506, 0.156472, 0.156504, 0.156764, 0.157647, 0.160074, 0.165735, 0.177809, 0.201305", \
            "0.299511, 0.299472, 0.29943, 0.29941, 0.299489, 0.299867, 0.301002, 0.303887, 0.310184, 0.322845, 0.346427" \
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
            "0.117026, 0.116463, 0.115589, 0.114252, 0.112171, 0.10893, 0.103926, 0.0960334, 0.0838817, 0.0647589, 0.0344654", \
            "0.116894, 0.116336, 0.115455, 0.114119, 0.112037, 0.108804, 0.103794, 0.0959088, 0.0837552, 0.0646318, 0.034339", \
            "0.116738, 0.116177, 0.115302, 0.113961, 0.111885, 0.108644, 0.103641, 0.0957503, 0.0836024, 0.0644782, 0.0341868", \
            "0.116594, 0.116034, 0.115158, 0.113819, 0.111743, 0.108504, 0.103499, 0.0956083, 0.0834628, 0.0643413, 0.0340447", \
            "0.1165, 0.115944, 0.115065, 0.113727, 0.111652, 0.108413, 0.103409, 0.0955208, 0.0833727, 0.0642514, 0.0339598", \
            "0.116525, 0.115968, 0.115094, 0.113754, 0.11168, 0.108445, 0.103439, 0.0955541, 0.0834069, 0.0642895, 0.0339976", \
            "0.116801, 0.116244, 0.115369, 0.114033, 0.111959, 0.108725, 0.103723, 0.0958395, 0.0836963, 0.0645799, 0.0342922", \
            "0.11765, 0.117076, 0.11617, 0.114797, 0.112673, 0.109379, 0.104312, 0.0963546, 0.0841371, 0.0649401, 0.0345634", \
            "0.120511, 0.119895, 0.118927, 0.117457, 0.115194, 0.111711, 0.10641, 0.0981857, 0.0856927, 0.0662264, 0.0356011", \
            "0.126112, 0.125491, 0.124514, 0.123027, 0.120733, 0.117194, 0.111794, 0.103406, 0.0906713, 0.0708786, 0.0398564", \
            "0.141472, 0.140844, 0.139858, 0.138359, 0.136047, 0.132485, 0.127055, 0.118628, 0.105839, 0.0859598, 0.0547905" \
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
            "92.1762, 93.2898, 94.8666, 96.9943, 99.8665, 103.75, 109.019, 116.519, 127.373, 144.02, 170.198", \
            "97.2781, 98.3869, 99.9602, 102.089, 104.966, 108.849, 114.118, 121.617, 132.47, 149.115, 175.306", \
            "109.962, 111.065, 112.641, 114.769, 117.648, 121.531, 126.798, 134.297, 145.149, 161.8, 187.988", \
            "142.052, 143.173, 144.744, 146.873, 149.745, 153.629, 158.898, 166.396, 177.252, 193.9, 220.097", \
            "223.129, 224.237, 225.818, 227.945, 230.821, 234.703, 239.971, 247.466, 258.316, 274.968, 301.153", \
            "426.546, 427.673, 429.27, 431.402, 434.285, 438.168, 443.429, 450.915, 461.729, 478.345, 504.475", \
            "875.955, 878.522, 882.133, 886.958, 893.335, 901.669, 912.466, 926.881, 946.059, 972.351, 1007.95", \
            "1724.26, 1729.45, 1737.08, 1747.68, 1762.29, 1782.03, 1808.21, 1843.63, 1890.92, 1955.47, 2041.99", \
            "3275.62, 3283.56, 3295.91, 3314.33, 3341.82, 3382.22, 3440, 3522.84, 3637.21, 3795.17, 4006.24", \
            "6675.78, 6685.08, 6699.95, 6723.04, 6759.46, 6816.8, 6905.16, 7040.68, 7236.99, 7516.02, 7892.1", \
            "14605.8, 14612.3, 14622.6, 14638.3, 14662.3, 14698.5, 14751, 14825.4, 14922.2, 15041.2, 15174.2" \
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
            "718.568, 722.381, 727.85, 735.266, 745.11, 757.531, 772.686, 790.618, 810.772, 833.62, 859.04", \
            "715.488, 719.279, 724.595, 732.157, 741.798, 754.475, 769.491, 787.541, 807.739, 830.462, 855.913", \
            "717.106, 720.892, 726.39, 733.828, 743.628, 756.1, 771.244, 789.186, 809.36, 832.15, 857.606", \
            "735.61, 739.396, 744.886, 752.31, 762.129, 774.623, 789.738, 807.677, 827.898, 850.686, 876.103", \
            "795.519, 799.321, 804.8, 812.221, 822.055, 834.535, 849.669, 867.601, 887.816, 910.602, 936.037", \
            "959.488, 963.291, 968.777, 976.196, 986.022, 998.516, 1013.63, 1031.58, 1051.79, 1074.58, 1100.01", \
            "1385.2, 1389.01, 1394.49, 1401.91, 1411.73, 1424.23, 1439.35, 1457.3, 1477.52, 1500.31, 1525.74", \
            "2248.15, 2252.26, 2258.26, 2266.46, 2277.4, 2291.41, 2308.39, 2328.49, 2350.95, 2376.03, 2403.69", \
            "3511.12, 3515.88, 3522.91, 3532.73, 3546.23, 3564.13, 3586.77, 3614.75, 3647.13, 3683.92, 3724.47", \
            "5348.56, 5353.32, 5360.38, 5370.24, 5383.82, 5401.9, 5425.01, 5454.14, 5489.18, 5531.51, 5582.17", \
            "8263.97, 8268.77, 8275.89, 8285.88, 8299.64, 8318.03, 8341.53, 8371.2, 8406.91, 8450.08, 8501.88" \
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
            "12.4872, 12.9648, 13.7966, 15.0435, 16.9825, 20.1273, 25.2113, 33.759, 47.7366, 70.8593, 108.214", \
            "12.4771, 12.9487, 13.7665, 15.0348, 17.0238, 20.1346, 25.2171, 33.7576, 47.7553, 70.8456, 108.212", \
            "12.4691, 12.9363, 13.7552, 15.0284, 17.0267, 20.1238, 25.2201, 33.7442, 47.7559, 70.8592, 108.217", \
            "12.4638, 12.9802, 13.7973, 15.0376, 16.9873, 20.1272, 25.2166, 33.7634, 47.733, 70.8591, 108.216", \
            "12.4394, 12.9566, 13.7752, 15.0166, 17.0235, 20.1284, 25.2205, 33.7524, 47.7504, 70.8396, 108.205", \
            "12.7178, 13.2171, 13.9779, 15.1673, 17.1037, 20.1525, 25.2032, 33.7104, 47.6465, 70.6864, 107.831", \
            "29.4863, 30.5623, 32.2646, 34.6704, 38.1849, 43.445, 51.4222, 63.6394, 81.3015, 105.532, 135.926", \
            "63.5221, 67.1492, 72.5473, 80.0524, 90.707, 105.858, 127.547, 159.27, 203.45, 262.211, 330.784", \
            "164.678, 171.227, 181.797, 198.25, 223.885, 263.07, 320.844, 404.636, 517.73, 662.281, 813.817", \
            "1045.95, 1051.69, 1060.89, 1075.27, 1098.17, 1134.88, 1193.02, 1284.68, 1416.62, 1575.8, 1628.15", \
            "864.543, 865.749, 867.562, 870.108, 873.478, 877.334, 880.228, 878.725, 866.187, 832.508, 769.354" \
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
            "68.9966, 70.5976, 72.8697, 75.9756, 79.9802, 84.8921, 90.5884, 96.9228, 103.661, 110.931, 118.826", \
            "69.0464, 70.6224, 72.911, 75.9835, 80.017, 84.952, 90.6047, 96.9105, 103.669, 110.956, 118.839", \
            "69.0947, 70.6563, 72.9428, 76.0315, 80.0582, 84.9414, 90.6235, 96.9457, 103.677, 110.969, 118.842", \
            "69.1013, 70.6894, 72.9755, 76.0417, 80.0549, 84.9758, 90.6472, 96.9543, 103.709, 110.985, 118.843", \
            "69.1481, 70.6906, 72.9937, 76.0583, 80.103, 84.9883, 90.6714, 96.9969, 103.726, 110.995, 118.855", \
            "69.1158, 70.712, 72.998, 76.0575, 80.0789, 85.0175, 90.658, 96.9964, 103.724, 111.002, 118.85", \
            "69.149, 70.7287, 73.0307, 76.0955, 80.1247, 85.0256, 90.689, 96.9935, 103.743, 110.999, 118.887", \
            "83.8707, 85.2461, 87.3433, 90.24, 94.1258, 98.8654, 104.257, 110.143, 116.223, 122.669, 129.564", \
            "112.61, 114.421, 117.338, 121.72, 128.034, 136.486, 146.811, 158.475, 170.18, 181.104, 190.525", \
            "113.798, 115.788, 118.965, 123.876, 131.084, 141.254, 154.638, 171.848, 192.644, 217.51, 246.033", \
            "117.647, 119.589, 122.73, 127.581, 134.802, 145, 158.529, 175.984, 197.255, 223.287, 254.959" \
          );
        }
      }
    }
  }
}

/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v40 format 1 n_index 9
 * tool char.py 87df15ce7e84c39bc92cd26aa6d96eb37aada9638a10e9100be5705e918c2aad
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t408__lssa_1 spec d21c56a1504539a61c4b8e8865f6d15ecab4e4d7c185d3cd674f205817a67857 pex 65c54f07736d2785a23082c85fd099ec851ce1660225a7a603dc8aaec9c4ba18
 * all 20d48776ed0e60416ada05c0639d6cd7a9dabc9160f1cd2477fae50f3a6dbdd7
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
      capacitance : 0.016309;
      rise_capacitance : 0.0171265;
      fall_capacitance : 0.0154914;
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
            "0.0495914, 0.0502152, 0.0513301, 0.0533129, 0.0568537, 0.0631502, 0.0743426, 0.0942865, 0.129742", \
            "0.0495873, 0.0502118, 0.0513257, 0.0533088, 0.0568482, 0.0631431, 0.0743407, 0.0942803, 0.129738", \
            "0.0495703, 0.0501952, 0.0513085, 0.0532918, 0.0568331, 0.0631278, 0.0743224, 0.0942644, 0.129722", \
            "0.04953, 0.0501549, 0.0512683, 0.0532516, 0.0567918, 0.0630876, 0.0742822, 0.0942242, 0.129677", \
            "0.049435, 0.0500603, 0.0511728, 0.053158, 0.0566952, 0.0629928, 0.0741891, 0.0941303, 0.129587", \
            "0.0489116, 0.0495372, 0.0506486, 0.0526349, 0.0561713, 0.0624702, 0.0736664, 0.0936074, 0.129063", \
            "0.0484727, 0.0490868, 0.0501907, 0.0521634, 0.0556881, 0.0619663, 0.073145, 0.0930663, 0.128501", \
            "0.0497908, 0.0503526, 0.0513843, 0.0532722, 0.0567014, 0.0628779, 0.073943, 0.0937351, 0.129039", \
            "0.0597834, 0.0601399, 0.060872, 0.0623709, 0.0653618, 0.0710946, 0.0817337, 0.101108, 0.136031" \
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
            "0.0657687, 0.0650211, 0.0637309, 0.0615136, 0.0576852, 0.0510554, 0.039479, 0.0191148, -0.0168531", \
            "0.0657285, 0.0649809, 0.0636893, 0.0614708, 0.0576454, 0.0510137, 0.0394378, 0.0190746, -0.0168941", \
            "0.0656484, 0.0649007, 0.0636107, 0.0613915, 0.057566, 0.0509333, 0.0393592, 0.0189945, -0.0169734", \
            "0.065512, 0.0647612, 0.0634715, 0.0612529, 0.0574255, 0.0507967, 0.0392206, 0.0188558, -0.0171125", \
            "0.0653392, 0.0645901, 0.0632991, 0.0610814, 0.0572529, 0.0506226, 0.0390472, 0.018684, -0.0172864", \
            "0.0651723, 0.0644233, 0.0631336, 0.0609145, 0.0570873, 0.0504558, 0.0388803, 0.0185161, -0.0174524", \
            "0.0650585, 0.0643103, 0.0630209, 0.0608013, 0.0569738, 0.050343, 0.0387676, 0.0184031, -0.0175658", \
            "0.0654981, 0.064745, 0.0634486, 0.0612208, 0.0573816, 0.0507359, 0.0391414, 0.0187509, -0.0172529", \
            "0.0732291, 0.0723835, 0.0709417, 0.0685053, 0.0644012, 0.0574508, 0.0455195, 0.0247432, -0.0117285" \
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
            "156.442, 159.34, 163.651, 169.599, 177.499, 187.699, 201.027, 219.394, 246.728", \
            "160.975, 163.896, 168.186, 174.158, 182.053, 192.245, 205.579, 223.93, 251.26", \
            "171.659, 174.576, 178.86, 184.817, 192.726, 202.911, 216.241, 234.594, 261.929", \
            "197.199, 200.114, 204.399, 210.355, 218.253, 228.448, 241.777, 260.131, 287.465", \
            "257.491, 260.405, 264.725, 270.684, 278.579, 288.772, 302.105, 320.456, 347.785", \
            "397.384, 400.264, 404.535, 410.441, 418.274, 428.41, 441.692, 460.007, 487.319", \
            "731.683, 734.83, 739.432, 745.767, 753.937, 764.267, 777.631, 795.966, 823.262", \
            "1385.92, 1391.67, 1400.46, 1413.12, 1430.23, 1452.22, 1480, 1515.78, 1563.89", \
            "2535.9, 2543.35, 2555.6, 2574.92, 2603.86, 2644.9, 2700.89, 2776.61, 2881" \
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
            "914.825, 919.517, 926.558, 936.374, 949.147, 964.268, 981.284, 999.787, 1019.62", \
            "917.168, 921.63, 928.877, 938.748, 951.258, 966.444, 983.62, 1002.12, 1021.92", \
            "924.411, 929.086, 936.157, 946.018, 958.723, 973.89, 990.843, 1009.38, 1029.24", \
            "942.533, 947.206, 954.266, 964.132, 976.847, 991.992, 1009, 1027.51, 1047.34", \
            "988.924, 993.61, 1000.66, 1010.55, 1023.26, 1038.4, 1055.41, 1073.91, 1093.76", \
            "1105.94, 1110.63, 1117.69, 1127.57, 1140.28, 1155.41, 1172.43, 1190.93, 1210.78", \
            "1391.12, 1395.82, 1402.87, 1412.76, 1425.48, 1440.61, 1457.62, 1476.12, 1495.96", \
            "2023.66, 2028.4, 2035.54, 2045.55, 2058.45, 2073.79, 2090.98, 2109.64, 2129.6", \
            "3033.19, 3038.64, 3047.27, 3060.04, 3077.31, 3098.29, 3121.48, 3145.74, 3170.51" \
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
            "25.3731, 26.3703, 27.8061, 30.0317, 33.3615, 38.6482, 47.6144, 63.8352, 94.4275", \
            "25.3838, 26.3676, 27.8445, 30.0466, 33.3299, 38.628, 47.5965, 63.8331, 94.4275", \
            "25.3871, 26.3756, 27.8328, 29.9997, 33.358, 38.6409, 47.6, 63.8342, 94.4272", \
            "25.385, 26.374, 27.8298, 29.9996, 33.3397, 38.6401, 47.5988, 63.8332, 94.419", \
            "25.2841, 26.2693, 27.793, 29.9882, 33.3402, 38.6079, 47.586, 63.8328, 94.4252", \
            "24.9803, 25.9898, 27.4896, 29.7276, 33.0824, 38.3848, 47.4129, 63.7093, 94.315", \
            "28.1477, 29.0077, 30.2709, 31.9681, 34.7151, 39.3225, 47.8734, 63.8416, 94.1015", \
            "53.7393, 56.7206, 61.0144, 66.9052, 74.4891, 84.5231, 99.0865, 122.186, 158.756", \
            "96.9088, 101.786, 109.978, 123.093, 142.681, 170.399, 209.368, 266.666, 350.985" \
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
            "60.8045, 62.0574, 63.8326, 65.8735, 67.8083, 69.3876, 70.5609, 71.8003, 73.5578", \
            "60.8192, 62.0912, 63.8507, 65.8824, 67.8381, 69.3808, 70.5595, 71.8253, 73.5577", \
            "60.8247, 62.0989, 63.8296, 65.8833, 67.822, 69.3845, 70.5918, 71.828, 73.533", \
            "60.8038, 62.104, 63.853, 65.8977, 67.8379, 69.3835, 70.6032, 71.7944, 73.5338", \
            "60.8441, 62.1188, 63.8444, 65.8988, 67.8585, 69.3908, 70.5889, 71.8361, 73.5582", \
            "60.849, 62.1137, 63.8828, 65.9028, 67.8293, 69.4048, 70.6073, 71.8318, 73.5579", \
            "60.8257, 62.1273, 63.8502, 65.9032, 67.8503, 69.4077, 70.6161, 71.8122, 73.5663", \
            "62.2786, 63.5515, 65.2599, 67.2739, 69.1365, 70.5284, 71.5302, 72.5345, 74.0887", \
            "98.0336, 99.0643, 100.603, 102.463, 103.801, 103.412, 100.76, 96.9499, 93.7249" \
          );
        }
      }
    }
  }
}

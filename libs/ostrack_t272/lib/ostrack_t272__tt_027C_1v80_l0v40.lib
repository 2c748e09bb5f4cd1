/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v40 format 2 n_index 11
 * tool char.py 12c9a67c64e9148c3945b27f8734df651ecb29c908135221e164b14fc4cb3074
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 8e711ee47892e1a3465d5ee6de5511e669532bdceed8c94b0efc5c8960d19af0
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t272__lssa_1 spec 127b79bcba5d575388ff73a28d611fdd669497fe0adc11a18403076ff240daee pex 3280a227105893f1f015a6fffb49f9b74fb6e65da5eed302f70359ca6677fef5
 * all 289a13f756a316fbbb82b5b2ac29b829562996df4e8dec0eca5b1d05ebbc4010
 * output library 322e71651077cefe6cec419c46c94841d1f9f8f7f703c74e1132ea1a53ee2ddb
 * output cell ostrack_t272__lssa_1 d6b190411f2a04b6e2d5868fc5319f5759b9e7f763600cdc15dcbad7d1299ca4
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
      capacitance : 0.0202385;
      rise_capacitance : 0.0212155;
      fall_capacitance : 0.0192615;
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
            "0.081588, 0.0820722, 0.0828396, 0.0840354, 0.0859352, 0.0889607, 0.0937137, 0.101336, 0.113191, 0.132005, 0.162023", \
            "0.0815841, 0.0820638, 0.0828354, 0.0840317, 0.0859317, 0.0889515, 0.0937125, 0.101329, 0.113182, 0.132003, 0.162023", \
            "0.0815584, 0.082035, 0.0828095, 0.084006, 0.0859061, 0.0889256, 0.093684, 0.101305, 0.113152, 0.131973, 0.16199", \
            "0.0814693, 0.0819547, 0.0827254, 0.083918, 0.0858162, 0.0888351, 0.0935949, 0.101217, 0.113072, 0.131886, 0.161897", \
            "0.0813927, 0.081875, 0.0826372, 0.0838408, 0.0857373, 0.0887588, 0.0935185, 0.101136, 0.112984, 0.131808, 0.161826", \
            "0.0791097, 0.0795893, 0.0803542, 0.0815455, 0.0834373, 0.0864517, 0.0912112, 0.09881, 0.11066, 0.129471, 0.159479", \
            "0.0733737, 0.0738404, 0.0745884, 0.0757633, 0.0776357, 0.0806258, 0.0853554, 0.0929425, 0.104778, 0.123576, 0.153555", \
            "0.0700482, 0.0704617, 0.0711438, 0.072243, 0.074031, 0.0769316, 0.0815646, 0.0890462, 0.100772, 0.119456, 0.14931", \
            "0.0775924, 0.0777606, 0.0780867, 0.0787048, 0.0798807, 0.0820586, 0.0859045, 0.0925642, 0.103492, 0.121432, 0.150586", \
            "0.153923, 0.15388, 0.153825, 0.153774, 0.153783, 0.154008, 0.154843, 0.157211, 0.162819, 0.174876, 0.198388", \
            "0.292003, 0.291957, 0.291905, 0.291872, 0.291936, 0.292304, 0.293451, 0.296395, 0.302824, 0.315703, 0.339575" \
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
            "0.117718, 0.117152, 0.116265, 0.114923, 0.112839, 0.109594, 0.104581, 0.0966955, 0.0845504, 0.0654357, 0.035146", \
            "0.117576, 0.117013, 0.116128, 0.114779, 0.112692, 0.109452, 0.104442, 0.0965511, 0.0844045, 0.0652935, 0.0350037", \
            "0.117399, 0.116834, 0.115946, 0.114599, 0.112513, 0.109274, 0.104266, 0.0963734, 0.0842305, 0.0651149, 0.0348296", \
            "0.117226, 0.11666, 0.115775, 0.114427, 0.112342, 0.1091, 0.104091, 0.0962027, 0.0840587, 0.0649429, 0.0346579", \
            "0.117105, 0.116539, 0.115649, 0.114303, 0.112223, 0.108981, 0.103969, 0.0960819, 0.0839382, 0.064826, 0.0345415", \
            "0.117074, 0.116512, 0.115627, 0.114279, 0.112198, 0.108957, 0.103951, 0.0960641, 0.0839218, 0.0648043, 0.0345232", \
            "0.117264, 0.1167, 0.115817, 0.114472, 0.112389, 0.10915, 0.104145, 0.0962603, 0.0841193, 0.0650063, 0.0347238", \
            "0.118085, 0.1175, 0.116583, 0.115194, 0.113054, 0.109746, 0.104665, 0.0966992, 0.0844738, 0.0652715, 0.0348922", \
            "0.120839, 0.120213, 0.119233, 0.117748, 0.115469, 0.111971, 0.106656, 0.0984223, 0.0859225, 0.0664519, 0.0358239", \
            "0.126498, 0.125868, 0.124878, 0.123376, 0.121065, 0.117509, 0.112092, 0.103691, 0.0909473, 0.0711513, 0.040132", \
            "0.142205, 0.141569, 0.140571, 0.139056, 0.136728, 0.133149, 0.127704, 0.119263, 0.106465, 0.0865782, 0.0554048" \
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
            "91.017, 92.2437, 93.9493, 96.2045, 99.1919, 103.166, 108.499, 116.035, 126.906, 143.551, 169.748", \
            "96.1309, 97.3645, 99.0658, 101.322, 104.309, 108.282, 113.617, 121.151, 132.024, 148.664, 174.849", \
            "108.806, 110.04, 111.741, 113.998, 116.984, 120.958, 126.284, 133.827, 144.692, 161.348, 187.528", \
            "140.879, 142.109, 143.813, 146.07, 149.055, 153.03, 158.362, 165.898, 176.77, 193.415, 219.593", \
            "221.977, 223.2, 224.91, 227.162, 230.151, 234.125, 239.456, 246.991, 257.857, 274.509, 300.684", \
            "425.365, 426.61, 428.338, 430.603, 433.601, 437.581, 442.903, 450.425, 461.261, 477.868, 503.987", \
            "873.098, 875.922, 879.882, 885.016, 891.701, 900.292, 911.288, 925.857, 945.156, 971.557, 1007.26", \
            "1718.1, 1723.67, 1731.78, 1742.92, 1758.08, 1778.37, 1805.01, 1840.82, 1888.43, 1953.31, 2040.12", \
            "3263.69, 3271.81, 3284.44, 3303.25, 3331.27, 3372.31, 3430.81, 3514.45, 3629.69, 3788.58, 4000.47", \
            "6664.37, 6673.67, 6688.53, 6711.6, 6748, 6805.27, 6893.55, 7028.91, 7224.92, 7502.91, 7874.42", \
            "14443.4, 14449.8, 14459.9, 14475.3, 14498.8, 14534.1, 14585.1, 14657.2, 14750.9, 14866.2, 14995.8" \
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
            "671.211, 675.29, 681.191, 689.014, 699.22, 712.105, 727.47, 745.606, 765.968, 788.802, 814.205", \
            "667.848, 671.974, 677.77, 685.555, 695.81, 708.719, 724.019, 742.163, 762.528, 785.448, 810.802", \
            "669.634, 673.781, 679.627, 687.432, 697.645, 710.524, 725.878, 744.06, 764.381, 787.266, 812.665", \
            "688.502, 692.594, 698.454, 706.27, 716.505, 729.358, 744.75, 762.902, 783.24, 806.101, 831.548", \
            "748.858, 752.969, 758.812, 766.643, 776.871, 789.727, 805.125, 823.265, 843.6, 866.472, 891.92", \
            "913.468, 917.577, 923.433, 931.251, 941.487, 954.341, 969.741, 987.894, 1008.23, 1031.08, 1056.54", \
            "1338.75, 1342.85, 1348.71, 1356.55, 1366.77, 1379.63, 1395.05, 1413.2, 1433.55, 1456.41, 1481.87", \
            "2160.98, 2165.41, 2171.81, 2180.47, 2191.94, 2206.46, 2223.93, 2244.44, 2267.27, 2292.65, 2320.55", \
            "3350.72, 3355.76, 3363.18, 3373.45, 3387.43, 3405.8, 3428.85, 3457.11, 3489.63, 3526.48, 3567.06", \
            "5094.23, 5099.28, 5106.72, 5117.05, 5131.12, 5149.72, 5173.29, 5202.83, 5238.21, 5280.8, 5331.64", \
            "7898.16, 7903.25, 7910.76, 7921.19, 7935.46, 7954.35, 7978.32, 8008.4, 8044.44, 8087.89, 8139.91" \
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
            "11.9595, 12.4802, 13.3134, 14.5749, 16.521, 19.6598, 24.7327, 33.26, 47.2039, 70.2919, 107.575", \
            "11.9564, 12.4568, 13.3135, 14.571, 16.5303, 19.6605, 24.7357, 33.2523, 47.1972, 70.2806, 107.573", \
            "11.9557, 12.4584, 13.3135, 14.5702, 16.5317, 19.6614, 24.7309, 33.257, 47.2182, 70.2949, 107.573", \
            "11.9639, 12.473, 13.312, 14.5798, 16.5195, 19.6592, 24.7322, 33.2599, 47.2034, 70.2923, 107.571", \
            "11.8963, 12.464, 13.3005, 14.5536, 16.5572, 19.6523, 24.7351, 33.2355, 47.2149, 70.2813, 107.562", \
            "12.2381, 12.7269, 13.5087, 14.737, 16.6497, 19.7014, 24.7188, 33.2023, 47.1136, 70.1184, 107.159", \
            "28.2814, 29.6227, 31.3876, 33.8291, 37.4231, 42.7162, 50.7368, 63.0179, 80.7604, 105.085, 135.371", \
            "60.1196, 64.0243, 69.7222, 77.5922, 88.5719, 103.982, 125.857, 157.801, 202.251, 261.263, 329.285", \
            "159.863, 166.331, 176.867, 193.382, 219.223, 258.804, 317.138, 401.665, 515.562, 660.555, 807.708", \
            "1044.84, 1050.53, 1059.65, 1073.89, 1096.53, 1132.74, 1189.91, 1279.64, 1407.24, 1553.17, 1576.66", \
            "790.802, 792.017, 793.866, 796.494, 800.066, 804.367, 808.234, 808.74, 800.035, 773.362, 721.943" \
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
            "66.705, 68.368, 70.8482, 74.1499, 78.4094, 83.557, 89.4067, 95.9375, 102.825, 110.237, 118.244", \
            "66.6962, 68.4277, 70.8718, 74.1726, 78.4282, 83.5752, 89.4403, 95.9527, 102.852, 110.242, 118.253", \
            "66.7333, 68.4054, 70.8797, 74.1931, 78.4397, 83.5897, 89.4551, 95.9641, 102.861, 110.271, 118.266", \
            "66.7709, 68.434, 70.9277, 74.2291, 78.4554, 83.6105, 89.4622, 95.9872, 102.877, 110.276, 118.275", \
            "66.7791, 68.4466, 70.9262, 74.241, 78.4788, 83.6223, 89.4591, 95.9992, 102.885, 110.28, 118.279", \
            "66.7797, 68.4843, 70.9328, 74.2416, 78.4847, 83.6295, 89.4941, 95.986, 102.89, 110.283, 118.274", \
            "66.8704, 68.5733, 71.0168, 74.3023, 78.5464, 83.6867, 89.542, 96.0181, 102.927, 110.322, 118.287", \
            "82.5792, 84.0249, 86.2449, 89.3494, 93.4261, 98.448, 104.095, 110.211, 116.465, 123.011, 129.965", \
            "110.722, 112.458, 115.346, 119.764, 126.187, 134.797, 145.276, 157.082, 168.909, 180.009, 189.688", \
            "112.052, 113.971, 117.156, 122.101, 129.494, 139.885, 153.541, 170.968, 191.94, 216.81, 245.069", \
            "115.703, 117.58, 120.711, 125.637, 133.002, 143.462, 157.278, 175.005, 196.543, 222.815, 254.72" \
          );
        }
      }
    }
  }
}

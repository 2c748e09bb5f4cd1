/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v40 format 2 n_index 11
 * tool char.py a455e051e9abae7f8b335dd3daa8ec8b3e2b3193442069697e3ad11331439c4a
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec a0dc8eb9eb2a8c937e7d9cd6a8b1fa30d8888e65d441575b404a86cdee5fb7b1
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t408__lssa_1 spec f4895f02d83925552c26e69e9605059cde730ce42b7cf43c905d06312e48b168 pex 790b4e672349569ea4b235819a93f674561bd90c6ef185da9501b9d1e4e31990
 * all 1fc9ba8a8de80148538800eb212a108ae2080f129d7f8094271e21c5eada3a21
 * output library 2f31324a9eeb68eba1582dd05a19d4aac001d92358bf56d0487e3d8bff60d3e3
 * output cell ostrack_t408__lssa_1 5c5f32d599e99c143bb6f6434e654a55faf0df4c16c5a50f17e2e03d31daef18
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
 * each edge starts from the DC operating point of the state before it;
 * internal_power = supply energy from the start of the input ramp to the end of the settled window
 *   - the old state's DC power up to the output's 50 % crossing - the new state's after it
 *   - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear itl1=10000; max step = (ramp + window)/500; settled = output within 0.5 % of VDD
 *   of the rail or flat over the last half window, and the last half window adds < 0.5 % of the
 *   larger of |energy| and C_load*VDD^2;
 * leakage: op per state, each supply's current with that supply at 0 V, gmin 1e-21 S (and 1000x
 *   lower: within 1 %); values below (gmin/1000)*VDD^2 are written as 0.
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
      capacitance : 0.0234553;
      rise_capacitance : 0.024477;
      fall_capacitance : 0.0224335;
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
            "0.0904667, 0.0909465, 0.091723, 0.0929118, 0.0947893, 0.0978431, 0.102607, 0.110243, 0.122132, 0.140978, 0.170992", \
            "0.0904664, 0.0909475, 0.0917044, 0.0929068, 0.0948081, 0.0978404, 0.102608, 0.110227, 0.122119, 0.140974, 0.170992", \
            "0.090445, 0.0909246, 0.0916948, 0.0928881, 0.0947794, 0.0978192, 0.102601, 0.110223, 0.122127, 0.14095, 0.170973", \
            "0.0903817, 0.0908618, 0.0916372, 0.0928252, 0.0947039, 0.0977569, 0.102522, 0.110159, 0.122047, 0.140894, 0.170909", \
            "0.0903397, 0.090816, 0.0915678, 0.0927763, 0.0946721, 0.097712, 0.102487, 0.110097, 0.121984, 0.140841, 0.170859", \
            "0.0880808, 0.0885482, 0.0893164, 0.0904855, 0.0923906, 0.0954172, 0.10018, 0.107796, 0.119661, 0.138498, 0.168508", \
            "0.0822513, 0.0827255, 0.0834751, 0.0846385, 0.0865221, 0.0895109, 0.0942575, 0.101857, 0.113721, 0.132556, 0.162534", \
            "0.0789887, 0.0793787, 0.0801039, 0.0812059, 0.0830076, 0.0859243, 0.090559, 0.0980786, 0.109829, 0.128567, 0.158365", \
            "0.0860765, 0.0862668, 0.0866268, 0.0872995, 0.0885186, 0.0907548, 0.0946448, 0.101371, 0.112344, 0.130299, 0.159376", \
            "0.161143, 0.16113, 0.161109, 0.16113, 0.161195, 0.161506, 0.162435, 0.164901, 0.170577, 0.182609, 0.206074", \
            "0.302055, 0.302119, 0.302184, 0.302202, 0.302338, 0.302744, 0.30392, 0.306848, 0.313146, 0.325777, 0.34936" \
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
            "0.136205, 0.135678, 0.134817, 0.133497, 0.131411, 0.128229, 0.123261, 0.115444, 0.103344, 0.0842581, 0.0540031", \
            "0.135995, 0.135451, 0.134597, 0.133278, 0.131209, 0.128025, 0.123064, 0.115224, 0.103114, 0.0840496, 0.0537832", \
            "0.135693, 0.135165, 0.134311, 0.132995, 0.130928, 0.127718, 0.122787, 0.114937, 0.102834, 0.0837589, 0.053493", \
            "0.135432, 0.134887, 0.134036, 0.13272, 0.130646, 0.127454, 0.122515, 0.114638, 0.102545, 0.0834451, 0.0532009", \
            "0.135197, 0.134653, 0.133772, 0.13248, 0.1304, 0.127212, 0.122279, 0.114429, 0.102315, 0.0832544, 0.0529838", \
            "0.135002, 0.134473, 0.133616, 0.132289, 0.130197, 0.127024, 0.122086, 0.11424, 0.102133, 0.083058, 0.0527847", \
            "0.134845, 0.13432, 0.133433, 0.132143, 0.130075, 0.126895, 0.121936, 0.114084, 0.10197, 0.0828615, 0.0526322", \
            "0.134152, 0.133561, 0.132706, 0.131364, 0.129281, 0.126006, 0.120955, 0.112989, 0.100793, 0.0816102, 0.051303", \
            "0.133575, 0.132996, 0.132021, 0.130573, 0.128352, 0.124908, 0.119635, 0.111449, 0.0989711, 0.0795566, 0.0489826", \
            "0.136484, 0.13589, 0.134913, 0.133439, 0.131153, 0.127614, 0.122235, 0.113852, 0.101172, 0.0813863, 0.0503935", \
            "0.150507, 0.149856, 0.148877, 0.147377, 0.145089, 0.141482, 0.136127, 0.127704, 0.114943, 0.0950751, 0.0639251" \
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
            "92.2522, 93.3558, 94.9312, 97.0516, 99.921, 103.8, 109.066, 116.564, 127.417, 144.083, 170.259", \
            "97.3523, 98.4689, 100.025, 102.149, 105.019, 108.899, 114.166, 121.662, 132.516, 149.183, 175.361", \
            "110.029, 111.135, 112.708, 114.826, 117.697, 121.577, 126.845, 134.341, 145.195, 161.838, 188.028", \
            "142.112, 143.215, 144.791, 146.911, 149.78, 153.66, 158.925, 166.423, 177.276, 193.942, 220.12", \
            "223.076, 224.181, 225.749, 227.871, 230.742, 234.622, 239.887, 247.381, 258.236, 274.897, 301.088", \
            "426.478, 427.599, 429.182, 431.316, 434.193, 438.072, 443.329, 450.807, 461.633, 478.235, 504.372", \
            "875.69, 878.219, 881.817, 886.625, 893.008, 901.347, 912.155, 926.591, 945.791, 972.112, 1007.73", \
            "1723.87, 1728.97, 1736.52, 1747.09, 1761.68, 1781.42, 1807.57, 1843, 1890.32, 1954.94, 2041.51", \
            "3276.28, 3284, 3296.13, 3314.42, 3341.74, 3381.93, 3439.57, 3522.37, 3636.67, 3794.51, 4005.25", \
            "6671.05, 6680.44, 6697.12, 6720.28, 6758.16, 6816.58, 6905.47, 7040.83, 7237.23, 7515.87, 7891.25", \
            "14576.9, 14587.1, 14600.1, 14617.5, 14642.8, 14679.8, 14733.6, 14808.2, 14906.4, 15026.5, 15161" \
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
            "742.554, 746.249, 751.689, 759.038, 768.785, 781.214, 796.225, 814.072, 834.196, 856.888, 882.224", \
            "739.59, 743.342, 748.747, 756.108, 765.866, 778.289, 793.307, 811.151, 831.269, 853.973, 879.312", \
            "740.54, 744.283, 749.701, 757.055, 766.81, 779.235, 794.257, 812.103, 832.219, 854.935, 880.268", \
            "757.953, 761.696, 767.106, 774.476, 784.227, 796.647, 811.674, 829.529, 849.656, 872.344, 897.699", \
            "817.438, 821.19, 826.606, 833.963, 843.73, 856.151, 871.177, 889.028, 909.127, 931.861, 957.208", \
            "980.494, 984.231, 989.662, 997.032, 1006.8, 1019.22, 1034.24, 1052.09, 1072.22, 1094.93, 1120.27", \
            "1404.85, 1408.6, 1414.03, 1421.39, 1431.15, 1443.58, 1458.62, 1476.47, 1496.6, 1519.33, 1544.67", \
            "2276.2, 2280.23, 2286.16, 2294.19, 2305.02, 2318.71, 2335.21, 2354.74, 2376.64, 2401.06, 2428.34", \
            "3558.62, 3563.42, 3570.37, 3580.22, 3593.64, 3611.29, 3633.41, 3660.42, 3691.34, 3726.25, 3764.77", \
            "5403.3, 5408.11, 5415.15, 5424.98, 5438.59, 5456.65, 5479.67, 5508.69, 5543.57, 5585.63, 5635.99", \
            "8312.36, 8317.13, 8324.2, 8334.11, 8347.82, 8366.09, 8389.51, 8419.15, 8454.76, 8497.81, 8549.47" \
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
            "12.4469, 12.981, 13.8038, 15.0419, 17.0183, 20.1521, 25.2356, 33.7976, 47.7554, 70.8548, 108.259", \
            "12.4881, 13.0007, 13.797, 15.0683, 17.0214, 20.1517, 25.2391, 33.7938, 47.8146, 70.8744, 108.268", \
            "12.4653, 13.0039, 13.821, 15.0722, 17.0257, 20.1516, 25.2464, 33.8015, 47.8482, 70.9145, 108.248", \
            "12.4482, 12.983, 13.8055, 15.046, 17.0145, 20.1525, 25.2349, 33.7972, 47.7554, 70.8563, 108.261", \
            "12.472, 12.9667, 13.7884, 15.0595, 17.037, 20.1471, 25.2462, 33.7772, 47.7976, 70.8585, 108.251", \
            "12.7443, 13.2453, 14.0074, 15.2031, 17.1315, 20.183, 25.2243, 33.7324, 47.6974, 70.7266, 107.805", \
            "29.6846, 30.7544, 32.4002, 34.775, 38.2286, 43.5866, 51.5202, 63.7894, 81.4721, 105.729, 136.092", \
            "64.0658, 67.5951, 73.0046, 80.5129, 91.1253, 106.27, 127.979, 159.751, 203.951, 262.713, 330.99", \
            "165.335, 171.889, 182.371, 198.935, 224.594, 263.798, 321.574, 405.46, 518.571, 663.005, 813.307", \
            "1043.56, 1048.95, 1058.7, 1073.11, 1096.31, 1133.52, 1191.96, 1283.76, 1415.32, 1573.05, 1623.26", \
            "852.838, 855.167, 858.856, 862.737, 865.697, 870.121, 874.235, 872.927, 861.359, 828.722, 767.202" \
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
            "69.0108, 70.404, 72.8136, 75.8773, 79.8105, 84.6954, 90.3881, 96.6556, 103.457, 110.869, 118.798", \
            "69.0263, 70.5336, 72.6693, 75.7962, 79.7596, 84.7937, 90.3435, 96.7981, 103.496, 110.869, 118.852", \
            "69.0498, 70.5961, 72.7798, 75.847, 79.794, 84.7829, 90.3187, 96.8091, 103.57, 110.927, 118.875", \
            "69.008, 70.5343, 72.7365, 75.8278, 79.716, 84.8676, 90.4562, 96.7797, 103.525, 110.909, 118.762", \
            "69.0648, 70.5901, 72.7034, 75.8106, 79.7826, 84.8577, 90.4218, 96.8363, 103.626, 110.845, 118.858", \
            "68.8785, 70.6093, 72.8645, 75.9105, 79.9978, 84.7313, 90.4227, 96.7686, 103.555, 110.935, 118.861", \
            "69.0806, 70.6858, 72.8619, 75.9463, 79.892, 84.8783, 90.4082, 96.8882, 103.644, 110.987, 118.908", \
            "80.8674, 82.0217, 84.2065, 87.2026, 90.9741, 95.8686, 101.385, 107.411, 113.867, 120.669, 127.883", \
            "111.382, 113.343, 116.024, 120.046, 125.903, 133.599, 143.036, 153.443, 164.05, 173.931, 182.663", \
            "113.922, 116.091, 119.283, 124.073, 131.347, 141.394, 154.804, 171.881, 192.467, 216.955, 244.448", \
            "117.743, 119.409, 122.824, 127.524, 134.829, 144.97, 158.494, 175.908, 197.239, 223.278, 254.962" \
          );
        }
      }
    }
  }
}

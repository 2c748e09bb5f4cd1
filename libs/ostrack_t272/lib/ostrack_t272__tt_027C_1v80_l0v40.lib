/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v40 format 2 n_index 11
 * tool char.py a455e051e9abae7f8b335dd3daa8ec8b3e2b3193442069697e3ad11331439c4a
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec a0dc8eb9eb2a8c937e7d9cd6a8b1fa30d8888e65d441575b404a86cdee5fb7b1
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t272__lssa_1 spec 127b79bcba5d575388ff73a28d611fdd669497fe0adc11a18403076ff240daee pex 3280a227105893f1f015a6fffb49f9b74fb6e65da5eed302f70359ca6677fef5
 * all b64c2d7359038fc4d0b0c58c5901d251339e688d9373f5222032cc427100ed32
 * output library 64635c7f0f40c6a661cb650fb3d8fe68cc48249b62b3af18a05f353b50731855
 * output cell ostrack_t272__lssa_1 1e3446b4dcb8ee8b92e7a07e4b7b1cad1ba1a86808c6746e0d8de566c0979de4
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
      capacitance : 0.0201761;
      rise_capacitance : 0.0211945;
      fall_capacitance : 0.0191578;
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
            "0.0868335, 0.0873121, 0.0881099, 0.0892839, 0.0911905, 0.0942317, 0.0989951, 0.106615, 0.118533, 0.137364, 0.167377", \
            "0.0868319, 0.0873288, 0.0880956, 0.0892828, 0.0911897, 0.0942313, 0.098992, 0.106633, 0.118525, 0.137358, 0.167374", \
            "0.0868126, 0.0873063, 0.0880686, 0.0892533, 0.091165, 0.0942106, 0.0989739, 0.10662, 0.118481, 0.137347, 0.167355", \
            "0.0867436, 0.0872377, 0.0879974, 0.0891844, 0.0910999, 0.0941417, 0.0989053, 0.106545, 0.118417, 0.137278, 0.167283", \
            "0.0866976, 0.0871763, 0.0879678, 0.089159, 0.0910545, 0.0940894, 0.0988563, 0.106495, 0.118388, 0.137229, 0.167236", \
            "0.0845097, 0.0849824, 0.0857543, 0.0869242, 0.0888254, 0.0918471, 0.0965986, 0.104227, 0.116114, 0.134927, 0.164939", \
            "0.0789, 0.0793667, 0.0801145, 0.0813014, 0.0831564, 0.0861474, 0.0909168, 0.0985024, 0.110378, 0.129218, 0.159172", \
            "0.0758544, 0.0762648, 0.0769416, 0.0780283, 0.0798296, 0.0827391, 0.0873863, 0.0948948, 0.106643, 0.125375, 0.155173", \
            "0.0831904, 0.0833674, 0.0836752, 0.0843198, 0.0854981, 0.0876727, 0.0915248, 0.0982074, 0.109166, 0.127097, 0.156159", \
            "0.158074, 0.158067, 0.158052, 0.15804, 0.158085, 0.158337, 0.159229, 0.161622, 0.167267, 0.179271, 0.202744", \
            "0.294268, 0.294292, 0.294308, 0.294318, 0.294421, 0.294829, 0.295999, 0.298982, 0.305426, 0.318287, 0.342153" \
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
            "0.136066, 0.135519, 0.134646, 0.133279, 0.13126, 0.128091, 0.123114, 0.115267, 0.103165, 0.0840946, 0.053841", \
            "0.135829, 0.135294, 0.134426, 0.133095, 0.13104, 0.127863, 0.122888, 0.115031, 0.102941, 0.0838645, 0.0535964", \
            "0.135537, 0.134998, 0.134139, 0.132795, 0.130744, 0.127559, 0.122591, 0.114718, 0.102643, 0.0835324, 0.0532938", \
            "0.135269, 0.134724, 0.133862, 0.132531, 0.130439, 0.127291, 0.122322, 0.114469, 0.102364, 0.0832934, 0.053036", \
            "0.135041, 0.134499, 0.133634, 0.132311, 0.130245, 0.127067, 0.122093, 0.114245, 0.102145, 0.0830615, 0.0527929", \
            "0.134856, 0.134316, 0.133457, 0.13213, 0.130062, 0.126852, 0.121886, 0.114062, 0.101961, 0.082882, 0.0526233", \
            "0.13471, 0.134159, 0.133281, 0.131957, 0.129876, 0.126692, 0.121747, 0.113901, 0.101798, 0.0827126, 0.0524278", \
            "0.134013, 0.133442, 0.132551, 0.131183, 0.129061, 0.125813, 0.120733, 0.112789, 0.100621, 0.0814054, 0.051066", \
            "0.133526, 0.132906, 0.131945, 0.130472, 0.12823, 0.124763, 0.119484, 0.111265, 0.0987775, 0.0793696, 0.0487852", \
            "0.136646, 0.136033, 0.135046, 0.13355, 0.131242, 0.127698, 0.122302, 0.113924, 0.101212, 0.0814365, 0.0504524", \
            "0.151078, 0.150447, 0.149447, 0.147932, 0.145628, 0.142057, 0.13662, 0.128184, 0.115402, 0.095515, 0.0643493" \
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
            "91.021, 92.2433, 93.9534, 96.2068, 99.1926, 103.167, 108.5, 116.036, 126.905, 143.572, 169.755", \
            "96.1374, 97.3655, 99.0711, 101.321, 104.31, 108.285, 113.619, 121.155, 132.027, 148.689, 174.873", \
            "108.808, 110.034, 111.74, 113.993, 116.98, 120.955, 126.288, 133.825, 144.696, 161.354, 187.528", \
            "140.884, 142.111, 143.816, 146.07, 149.056, 153.031, 158.365, 165.901, 176.772, 193.429, 219.617", \
            "221.839, 223.061, 224.77, 227.023, 230.01, 233.983, 239.315, 246.851, 257.717, 274.387, 300.561", \
            "425.206, 426.453, 428.18, 430.444, 433.442, 437.418, 442.743, 450.261, 461.105, 477.718, 503.82", \
            "872.657, 875.483, 879.418, 884.566, 891.258, 899.873, 910.893, 925.488, 944.819, 971.26, 1007", \
            "1717.29, 1722.86, 1730.92, 1742.05, 1757.19, 1777.44, 1804.1, 1839.95, 1887.64, 1952.61, 2039.48", \
            "3263.41, 3271.34, 3283.86, 3302.5, 3330.35, 3371.3, 3429.78, 3513.29, 3628.49, 3787.42, 3999.07", \
            "6658.72, 6668.64, 6684.14, 6709.54, 6746.14, 6804.31, 6893.22, 7028.59, 7224.54, 7502.29, 7872.79", \
            "14412.9, 14421.6, 14434.4, 14450.8, 14475.8, 14512.4, 14564.2, 14637.4, 14731.3, 14848.9, 14979.8" \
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
            "693.726, 697.793, 703.611, 711.398, 721.578, 734.394, 749.735, 767.81, 788.072, 810.852, 836.234", \
            "690.397, 694.455, 700.281, 708.067, 718.259, 731.075, 746.412, 764.489, 784.754, 807.527, 832.919", \
            "691.313, 695.374, 701.189, 708.979, 719.174, 731.988, 747.318, 765.408, 785.678, 808.467, 833.824", \
            "708.48, 712.545, 718.382, 726.178, 736.352, 749.182, 764.524, 782.596, 802.872, 825.664, 851.047", \
            "768.726, 772.795, 778.619, 786.406, 796.597, 809.419, 824.761, 842.842, 863.112, 885.892, 911.295", \
            "932.625, 936.686, 942.518, 950.304, 960.499, 973.322, 988.662, 1006.75, 1027.02, 1049.79, 1075.19", \
            "1357.19, 1361.27, 1367.1, 1374.89, 1385.08, 1397.91, 1413.26, 1431.36, 1451.63, 1474.43, 1499.83", \
            "2188.13, 2192.5, 2198.85, 2207.36, 2218.74, 2232.97, 2249.97, 2269.95, 2292.22, 2316.92, 2344.47", \
            "3395.97, 3401.05, 3408.39, 3418.71, 3432.64, 3450.79, 3473.33, 3500.68, 3531.82, 3566.85, 3605.64", \
            "5144.68, 5149.8, 5157.29, 5167.59, 5181.7, 5200.3, 5223.81, 5253.25, 5288.47, 5330.78, 5381.27", \
            "7939.81, 7944.85, 7952.33, 7962.72, 7976.96, 7995.76, 8019.68, 8049.73, 8085.69, 8129.02, 8180.9" \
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
            "11.8945, 12.4616, 13.2998, 14.5657, 16.5205, 19.6589, 24.7281, 33.2504, 47.2552, 70.2702, 107.595", \
            "11.9292, 12.4766, 13.3001, 14.5725, 16.5333, 19.6596, 24.73, 33.2622, 47.2879, 70.2926, 107.578", \
            "11.9234, 12.4753, 13.3115, 14.5796, 16.5394, 19.6598, 24.7275, 33.2557, 47.2012, 70.2889, 107.535", \
            "11.9237, 12.4756, 13.3112, 14.5794, 16.54, 19.6597, 24.7275, 33.2561, 47.2068, 70.2896, 107.596", \
            "11.9038, 12.4639, 13.3055, 14.5711, 16.52, 19.655, 24.7239, 33.2414, 47.2656, 70.2567, 107.526", \
            "12.2281, 12.7222, 13.5082, 14.7413, 16.6425, 19.7027, 24.7177, 33.1916, 47.1494, 70.111, 107.135", \
            "28.4908, 29.6908, 31.4242, 33.8729, 37.4753, 42.7787, 50.8197, 63.1469, 80.9244, 105.261, 135.52", \
            "60.4488, 64.3326, 70.0162, 77.8357, 88.8439, 104.317, 126.24, 158.186, 202.712, 261.742, 329.488", \
            "160.363, 166.82, 177.379, 193.837, 219.743, 259.386, 317.749, 402.429, 516.343, 661.261, 807.11", \
            "1042.2, 1048.11, 1057.61, 1072, 1094.86, 1131.08, 1188.54, 1278.24, 1405.3, 1550, 1571.25", \
            "780.946, 783.813, 785.172, 788.686, 792.36, 797.84, 801.971, 803.239, 795.02, 769.907, 719.857" \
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
            "66.7358, 68.2993, 70.7277, 73.9841, 78.2068, 83.4859, 89.1794, 95.8644, 102.796, 110.173, 118.295", \
            "66.7607, 68.2695, 70.6472, 73.9545, 78.2077, 83.5232, 89.2698, 95.8812, 102.8, 110.183, 118.318", \
            "66.7796, 68.2997, 70.6442, 73.9411, 78.3745, 83.4951, 89.344, 95.8629, 102.787, 110.153, 118.273", \
            "66.7122, 68.3738, 70.7913, 73.9958, 78.2365, 83.3803, 89.3186, 95.8923, 102.808, 110.269, 118.248", \
            "66.8071, 68.3608, 70.7659, 74.0225, 78.2568, 83.5632, 89.3072, 95.9143, 102.822, 110.198, 118.345", \
            "66.8195, 68.3457, 70.757, 74.0211, 78.2598, 83.5727, 89.3247, 95.9228, 102.827, 110.228, 118.333", \
            "66.8822, 68.469, 70.8946, 74.1546, 78.3149, 83.4191, 89.3552, 95.9386, 102.897, 110.348, 118.388", \
            "79.3752, 80.8688, 83.1891, 86.3924, 90.3927, 95.5448, 101.307, 107.547, 114.138, 121.052, 128.296", \
            "109.483, 111.301, 113.89, 117.973, 124.074, 131.999, 141.673, 152.359, 163.236, 173.431, 182.43", \
            "112.182, 114.308, 117.418, 122.313, 129.65, 139.983, 153.58, 170.945, 191.721, 216.108, 243.359", \
            "116.024, 117.591, 120.658, 125.472, 132.978, 143.308, 157.161, 174.88, 196.468, 222.758, 254.687" \
          );
        }
      }
    }
  }
}

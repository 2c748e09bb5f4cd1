/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v40 format 1 n_index 11
 * tool char.py b2ff3373c3dfc1aa30c9cdecfc62fd747be3d6747463e8ad2801936f3f285be9
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t272__lssa_1 spec 5cfc420bcf8c76379bc4dc0618ab333ba81bc2b53202bff3cc4ea92635d3a084 pex 1f6c239743413ec621ab67a5fac3694d3d0c4b7c141100a64c2ea669e5869744
 * all daa8886bdae6e5d1be09b07bda910d64d51fc6784062553a33dbe71bf00cdc7f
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
      capacitance : 0.0150038;
      rise_capacitance : 0.0165931;
      fall_capacitance : 0.0134145;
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
            "0.048079, 0.0485472, 0.0493009, 0.0504727, 0.0523463, 0.0553356, 0.0600593, 0.0676408, 0.0794704, 0.0982704, 0.128223", \
            "0.0480729, 0.0485411, 0.0492948, 0.0504668, 0.0523401, 0.0553294, 0.0600532, 0.0676319, 0.079465, 0.0982638, 0.128219", \
            "0.0480522, 0.0485216, 0.0492713, 0.0504471, 0.0523184, 0.0553064, 0.060033, 0.0676129, 0.0794437, 0.0982456, 0.128194", \
            "0.0480045, 0.0484728, 0.0492264, 0.0503986, 0.0522718, 0.0552608, 0.0599855, 0.0675632, 0.0793948, 0.0981979, 0.128153", \
            "0.0478287, 0.0482993, 0.0490502, 0.0502254, 0.0520952, 0.0550864, 0.0598102, 0.0673915, 0.0792208, 0.0980231, 0.127967", \
            "0.0471789, 0.0476475, 0.0484005, 0.0495727, 0.0514464, 0.0544362, 0.0591601, 0.0667391, 0.0785715, 0.0973719, 0.127319", \
            "0.0470283, 0.0474787, 0.0482076, 0.0493535, 0.0511912, 0.0541487, 0.0588362, 0.0663812, 0.0781668, 0.0969284, 0.126834", \
            "0.0507161, 0.0510628, 0.051661, 0.0526583, 0.0543343, 0.0571205, 0.0616425, 0.0690112, 0.0806281, 0.0991999, 0.128936", \
            "0.0722473, 0.0723659, 0.0726157, 0.0731216, 0.0741459, 0.0761471, 0.0798194, 0.0863343, 0.0971478, 0.114954, 0.143971", \
            "0.146111, 0.146091, 0.146079, 0.14611, 0.146278, 0.146822, 0.148255, 0.151626, 0.158552, 0.171908, 0.196507", \
            "0.331267, 0.331193, 0.331082, 0.330929, 0.330735, 0.330545, 0.33053, 0.331159, 0.333521, 0.340078, 0.355689" \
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
            "0.0663617, 0.0657891, 0.064893, 0.0635454, 0.0614629, 0.0582326, 0.053242, 0.0453654, 0.0332182, 0.014071, -0.0162868", \
            "0.0663158, 0.065744, 0.0648503, 0.0634989, 0.0614156, 0.0581852, 0.0531945, 0.0453216, 0.0331741, 0.0140237, -0.0163353", \
            "0.0662231, 0.0656507, 0.0647584, 0.0634063, 0.0613253, 0.0580942, 0.0531022, 0.045227, 0.03308, 0.0139324, -0.0164253", \
            "0.0660608, 0.0654877, 0.0645943, 0.0632445, 0.0611625, 0.0579326, 0.0529399, 0.0450644, 0.032917, 0.0137677, -0.0165875", \
            "0.0658652, 0.0652919, 0.0643976, 0.063047, 0.0609655, 0.057735, 0.0527424, 0.0448674, 0.0327212, 0.0135713, -0.0167859", \
            "0.0656786, 0.0651057, 0.064212, 0.0628618, 0.0607807, 0.0575493, 0.0525576, 0.0446823, 0.0325344, 0.0133857, -0.0169718", \
            "0.0655779, 0.0650046, 0.0641109, 0.0627603, 0.0606787, 0.0574475, 0.0524552, 0.0445792, 0.0324311, 0.013282, -0.0170765", \
            "0.0683427, 0.0677443, 0.0668149, 0.0654179, 0.0632792, 0.0599807, 0.0549127, 0.0469492, 0.0346989, 0.0154236, -0.0150909", \
            "0.0840494, 0.0833247, 0.0821917, 0.0804871, 0.0779077, 0.0740335, 0.0682958, 0.059616, 0.0466662, 0.0267059, -0.00450216", \
            "0.120556, 0.119793, 0.118584, 0.116727, 0.11384, 0.109373, 0.102607, 0.0923184, 0.0772358, 0.0547857, 0.0210489", \
            "0.193233, 0.192485, 0.191299, 0.189475, 0.186633, 0.182221, 0.175497, 0.165167, 0.149794, 0.126497, 0.0909585" \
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
            "154.888, 157.389, 160.817, 165.187, 170.681, 177.435, 185.582, 195.632, 208.062, 224.432, 247.294", \
            "159.883, 162.384, 165.811, 170.181, 175.675, 182.43, 190.577, 200.625, 213.053, 229.425, 252.298", \
            "172.368, 174.866, 178.255, 182.628, 188.119, 194.87, 203.016, 213.071, 225.498, 241.874, 264.743", \
            "203.947, 206.447, 209.871, 214.236, 219.731, 226.489, 234.632, 244.679, 257.107, 273.483, 296.355", \
            "282.522, 285.018, 288.45, 292.805, 298.297, 305.05, 313.188, 323.241, 335.663, 352.039, 374.904", \
            "477.31, 479.753, 483.107, 487.39, 492.781, 499.422, 507.469, 517.421, 529.779, 546.102, 568.936", \
            "948.449, 952.016, 956.861, 963.124, 970.971, 980.51, 991.715, 1005.03, 1020.7, 1040.07, 1065", \
            "1836.66, 1842.13, 1850.13, 1861.15, 1876.05, 1895.43, 1919.58, 1949.47, 1985.46, 2030.35, 2087.98", \
            "3439.18, 3445.09, 3454.29, 3467.98, 3488.21, 3517.34, 3557.62, 3612.69, 3684.65, 3779.93, 3907.17", \
            "6154.02, 6159.66, 6168.72, 6182.84, 6205.19, 6240.32, 6293.96, 6375.08, 6491.86, 6660.54, 6902.21", \
            "11148.7, 11154.6, 11164, 11178.5, 11201.5, 11237.7, 11293.7, 11380.1, 11504.5, 11672.2, 11878" \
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
            "879.58, 883.456, 889.012, 896.086, 905.158, 915.992, 928.138, 941.827, 956.139, 971.333, 987.479", \
            "882.17, 886.018, 891.419, 898.57, 907.751, 918.524, 930.779, 944.3, 958.555, 973.83, 989.95", \
            "890.557, 894.469, 899.977, 907.082, 916.068, 926.913, 939.164, 952.752, 967.06, 982.276, 998.407", \
            "913.147, 917.063, 922.54, 929.688, 938.703, 949.515, 961.76, 975.35, 989.662, 1004.87, 1021.01", \
            "975.217, 979.128, 984.604, 991.755, 1000.77, 1011.58, 1023.84, 1037.42, 1051.73, 1066.95, 1083.08", \
            "1139.76, 1143.67, 1149.16, 1156.3, 1165.32, 1176.13, 1188.39, 1201.96, 1216.29, 1231.5, 1247.63", \
            "1560.58, 1564.49, 1569.97, 1577.12, 1586.15, 1596.95, 1609.22, 1622.81, 1637.13, 1652.35, 1668.48", \
            "2387.2, 2391.37, 2397.31, 2405.14, 2415.13, 2427.2, 2440.87, 2455.92, 2471.61, 2488.1, 2505.34", \
            "3552.4, 3556.73, 3563.43, 3573.23, 3587.31, 3606.56, 3630.87, 3659.51, 3689.59, 3719.6, 3748.6", \
            "4704.41, 4709.29, 4717.04, 4728.9, 4746.98, 4773.61, 4810.75, 4861.08, 4925.07, 5005.23, 5101.41", \
            "5551.51, 5556.43, 5564.26, 5576.3, 5594.77, 5622.26, 5661.01, 5714.09, 5782.45, 5869.89, 5980.01" \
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
            "24.6251, 25.4336, 26.6683, 28.2107, 30.249, 33.071, 37.1343, 43.2198, 52.699, 68.2242, 94.1281", \
            "24.6183, 25.4375, 26.671, 28.2075, 30.2457, 33.0672, 37.1334, 43.2411, 52.7043, 68.2256, 94.1212", \
            "24.6737, 25.5249, 26.6314, 28.1963, 30.2741, 33.0864, 37.0945, 43.2604, 52.6974, 68.2232, 94.1223", \
            "24.5883, 25.4645, 26.6773, 28.1922, 30.2303, 33.0654, 37.1259, 43.2232, 52.6999, 68.227, 94.1259", \
            "24.6591, 25.5011, 26.5981, 28.1468, 30.2432, 33.0863, 37.1072, 43.2566, 52.7016, 68.2249, 94.1228", \
            "24.0171, 24.854, 26.0479, 27.6333, 29.7018, 32.5616, 36.6368, 42.8262, 52.3848, 67.9944, 93.9041", \
            "36.1058, 37.4165, 39.2388, 41.3251, 43.9523, 47.0708, 51.1857, 57.0417, 65.6576, 78.9748, 101.248", \
            "67.3343, 70.7262, 75.6149, 82.21, 90.7774, 101.567, 114.765, 131.731, 154.202, 186.046, 230.23", \
            "140.568, 144.174, 150.071, 159.396, 173.949, 195.874, 227.252, 271.345, 331.025, 413.73, 521.301", \
            "415.632, 419.144, 424.934, 434.337, 450.138, 477.066, 522.135, 596.579, 711.456, 881.628, 1066.88", \
            "1696.93, 1698.28, 1700.32, 1703.24, 1707.3, 1712.43, 1717.86, 1722.11, 1722.85, 1716.28, 1691.19" \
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
            "59.1696, 60.2851, 61.7949, 63.5621, 65.3983, 67.1532, 68.5441, 69.7571, 70.776, 71.974, 73.5324", \
            "59.1572, 60.3078, 61.7968, 63.5596, 65.3994, 67.1328, 68.5855, 69.7648, 70.8072, 71.9826, 73.5326", \
            "59.1827, 60.2899, 61.771, 63.538, 65.4162, 67.1287, 68.5716, 69.7546, 70.7657, 71.9793, 73.5439", \
            "59.1869, 60.2947, 61.7953, 63.5749, 65.4143, 67.1608, 68.5545, 69.7527, 70.8164, 71.9939, 73.552", \
            "59.199, 60.2974, 61.8219, 63.5498, 65.3985, 67.172, 68.5749, 69.7744, 70.8172, 71.9613, 73.5549", \
            "59.1806, 60.2906, 61.796, 63.5777, 65.4213, 67.1632, 68.5902, 69.7576, 70.7871, 72.0038, 73.5438", \
            "59.2508, 60.358, 61.8598, 63.6289, 65.4773, 67.2219, 68.612, 69.7724, 70.8403, 72.0224, 73.5815", \
            "69.8106, 70.9, 72.3881, 74.0895, 75.8555, 77.3697, 78.2676, 78.5931, 78.6131, 78.7129, 79.2839", \
            "176.488, 176.377, 176.348, 176.549, 177.07, 177.589, 177.027, 173.533, 165.926, 154.389, 141.378", \
            "364.472, 364.006, 363.663, 363.944, 365.966, 371.738, 383.629, 403.351, 429.083, 456.004, 473.508", \
            "403.7, 403.329, 403.121, 403.633, 406.111, 412.938, 427.512, 453.768, 493.72, 550.029, 625.132" \
          );
        }
      }
    }
  }
}

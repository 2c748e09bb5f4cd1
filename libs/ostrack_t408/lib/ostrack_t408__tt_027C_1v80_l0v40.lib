/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v40 format 2 n_index 11
 * tool char.py b406f57f21ad218cc390c2566c29d6bfd094cd408da726c3ea4d2785828d4ee5
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec a0dc8eb9eb2a8c937e7d9cd6a8b1fa30d8888e65d441575b404a86cdee5fb7b1
 * tool spice.py f53d8938f8c02338a280079aaccaafb999fe5f96d7c2d4f0f0111bf505cd17a0
 * cell ostrack_t408__lssa_1 spec f4895f02d83925552c26e69e9605059cde730ce42b7cf43c905d06312e48b168 pex 790b4e672349569ea4b235819a93f674561bd90c6ef185da9501b9d1e4e31990
 * all f6e707055b72dd0b0546010e123eb48a311dc20586e88fae725c98354e3629c9
 * output library 5e6b5254a5e38a4f76d33d166a9cf09dab1e91a489372fbfa5ea4bfb58e12a28
 * output cell ostrack_t408__lssa_1 b7f15d7442125fdd6153bf3d555adf7b84c888f6d970b1cf4294b78b2635fb11
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v40: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.4 V
 * slew index (ns, 20-80 %, input ramp linear): 5, 12.6, 31.5, 79.2, 199, 500, 1260, 3150, 7920, 19900, 50000
 * load index (pF): 0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05
 * grids (spec.yaml liberty): slews geometric from max_transition/10000 to max_transition, loads from 0.0005 pF to max_capacitance;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 50000 ns (library default and every pin), max_capacitance 0.05 pF, max_fanout 10 (library defaults);
 *   an output's max_capacitance is the largest load, up to that, at which each of its transition
 *   tables stays within max_transition at every input slew (3 significant digits, rounded down).
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * each edge starts from the DC operating point of the state before it;
 * internal_power = supply energy from the start of the input ramp to the end of the settled window
 *   - the old state's DC power up to the output's 50 % crossing - the new state's after it
 *   - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-7 method=gear itl1=10000; max step = (ramp + window)/500; settled = output within 0.5 % of VDD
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
      capacitance : 0.0234746;
      rise_capacitance : 0.0244947;
      fall_capacitance : 0.0224545;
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
            "0.0907366, 0.0912158, 0.0919832, 0.0931778, 0.0950757, 0.0980974, 0.10286, 0.11048, 0.122347, 0.141181, 0.171191", \
            "0.0907336, 0.0912133, 0.0919809, 0.0931748, 0.0950711, 0.0980934, 0.102857, 0.110477, 0.122345, 0.141177, 0.171188", \
            "0.0907177, 0.0911982, 0.0919655, 0.0931604, 0.095057, 0.0980779, 0.102842, 0.110461, 0.122329, 0.141162, 0.171173", \
            "0.090657, 0.0911371, 0.0919042, 0.0930984, 0.0949953, 0.0980175, 0.102779, 0.110401, 0.122269, 0.141101, 0.171113", \
            "0.0906079, 0.0910866, 0.0918538, 0.0930477, 0.0949446, 0.0979667, 0.10273, 0.110349, 0.122214, 0.14105, 0.171059", \
            "0.0883404, 0.088818, 0.0895818, 0.0907739, 0.0926657, 0.0956806, 0.100435, 0.108046, 0.119905, 0.138729, 0.168733", \
            "0.082514, 0.0829818, 0.0837347, 0.0849104, 0.0867818, 0.0897756, 0.0945067, 0.102096, 0.113937, 0.132747, 0.162736", \
            "0.0792188, 0.0796398, 0.0803357, 0.0814422, 0.0832381, 0.0861454, 0.0907864, 0.0982751, 0.110015, 0.128727, 0.1586", \
            "0.0862042, 0.0864025, 0.0867634, 0.0874257, 0.0886531, 0.0908809, 0.0947683, 0.101465, 0.112427, 0.13038, 0.159548", \
            "0.161498, 0.161475, 0.161442, 0.161413, 0.161456, 0.161719, 0.16262, 0.165059, 0.170725, 0.182787, 0.206283", \
            "0.302708, 0.302691, 0.302674, 0.30267, 0.302764, 0.303155, 0.304297, 0.307194, 0.313496, 0.326159, 0.349743" \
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
            "0.136644, 0.136097, 0.135232, 0.133909, 0.13185, 0.128636, 0.123655, 0.115792, 0.103674, 0.0845842, 0.054322", \
            "0.136433, 0.135884, 0.135019, 0.133698, 0.131638, 0.128423, 0.123443, 0.11558, 0.103461, 0.0843719, 0.0541097", \
            "0.136157, 0.135607, 0.134744, 0.133419, 0.131362, 0.128148, 0.123166, 0.115304, 0.103184, 0.0840944, 0.0538322", \
            "0.135883, 0.135335, 0.134471, 0.133147, 0.131088, 0.127873, 0.122893, 0.115028, 0.102911, 0.0838211, 0.0535583", \
            "0.135647, 0.135097, 0.134233, 0.132911, 0.130848, 0.127635, 0.122655, 0.114792, 0.102675, 0.0835824, 0.053319", \
            "0.135448, 0.134899, 0.134037, 0.132713, 0.130654, 0.127439, 0.122458, 0.114594, 0.102474, 0.0833837, 0.0531206", \
            "0.135293, 0.134744, 0.133881, 0.132557, 0.130497, 0.127282, 0.122299, 0.114434, 0.102316, 0.0832253, 0.0529623", \
            "0.134504, 0.133937, 0.133045, 0.131691, 0.129588, 0.126319, 0.121277, 0.113346, 0.10115, 0.0819798, 0.0516303", \
            "0.133894, 0.133284, 0.132329, 0.130871, 0.128624, 0.125172, 0.119904, 0.111717, 0.0992717, 0.0798526, 0.0492678", \
            "0.136801, 0.136182, 0.135208, 0.133723, 0.131432, 0.127897, 0.122504, 0.114127, 0.101407, 0.081637, 0.0506482", \
            "0.150908, 0.150285, 0.1493, 0.147805, 0.145498, 0.141941, 0.136516, 0.128094, 0.11531, 0.0954401, 0.0642834" \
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
            "92.3346, 93.4347, 94.9997, 97.1156, 99.9819, 103.859, 109.124, 116.62, 127.473, 144.131, 170.32", \
            "97.446, 98.5466, 100.111, 102.228, 105.094, 108.97, 114.235, 121.732, 132.584, 149.238, 175.431", \
            "110.162, 111.26, 112.827, 114.944, 117.809, 121.686, 126.951, 134.448, 145.3, 161.948, 188.148", \
            "142.274, 143.373, 144.939, 147.056, 149.921, 153.798, 159.063, 166.56, 177.411, 194.068, 220.258", \
            "223.219, 224.316, 225.881, 227.998, 230.863, 234.739, 240.003, 247.499, 258.351, 274.999, 301.196", \
            "426.622, 427.731, 429.31, 431.438, 434.311, 438.188, 443.444, 450.922, 461.746, 478.363, 504.494", \
            "876.039, 878.572, 882.163, 886.962, 893.32, 901.643, 912.429, 926.843, 946.025, 972.326, 1007.93", \
            "1724.37, 1729.54, 1737.12, 1747.69, 1762.27, 1781.98, 1808.14, 1843.56, 1890.85, 1955.41, 2041.94", \
            "3276.21, 3284.09, 3296.38, 3314.75, 3342.19, 3382.52, 3440.25, 3523.04, 3637.38, 3795.29, 4006.31", \
            "6674.96, 6684.71, 6699.88, 6722.83, 6759.66, 6817.02, 6905.56, 7041.12, 7237.45, 7516.36, 7892.22", \
            "14599.4, 14606.6, 14617.5, 14633.6, 14658.2, 14694.7, 14747.4, 14822, 14919.1, 15038.3, 15171.5" \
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
            "744.46, 748.225, 753.668, 761.035, 770.789, 783.206, 798.225, 816.08, 836.206, 858.926, 884.286", \
            "741.74, 745.509, 750.953, 758.32, 768.073, 780.496, 795.524, 813.399, 833.524, 856.257, 881.622", \
            "743.383, 747.15, 752.594, 759.964, 769.719, 782.136, 797.162, 815.027, 835.16, 857.88, 883.233", \
            "761.134, 764.899, 770.344, 777.714, 787.472, 799.892, 814.927, 832.8, 852.934, 875.657, 901.022", \
            "820.588, 824.359, 829.799, 837.171, 846.93, 859.34, 874.383, 892.249, 912.388, 935.111, 960.479", \
            "983.583, 987.35, 992.795, 1000.17, 1009.92, 1022.35, 1037.4, 1055.25, 1075.39, 1098.12, 1123.49", \
            "1407.69, 1411.45, 1416.9, 1424.28, 1434.04, 1446.46, 1461.5, 1479.38, 1499.52, 1522.25, 1547.62", \
            "2279.32, 2283.35, 2289.21, 2297.24, 2307.88, 2321.52, 2338.02, 2357.59, 2379.48, 2404.06, 2431.22", \
            "3561.62, 3566.36, 3573.38, 3583.11, 3596.49, 3614.18, 3636.33, 3663.37, 3694.38, 3729.36, 3767.9", \
            "5407.1, 5411.86, 5418.91, 5428.75, 5442.3, 5460.37, 5483.45, 5512.54, 5547.55, 5589.81, 5640.28", \
            "8316.96, 8321.74, 8328.82, 8338.76, 8352.49, 8370.83, 8394.29, 8423.91, 8459.57, 8502.69, 8554.42" \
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
            "12.3441, 12.8861, 13.7247, 14.9954, 16.9612, 20.1148, 25.2147, 33.7646, 47.7614, 70.8888, 108.253", \
            "12.3463, 12.889, 13.7241, 14.9925, 16.9612, 20.1146, 25.2169, 33.7642, 47.7738, 70.8922, 108.252", \
            "12.3485, 12.8875, 13.7202, 14.9898, 16.9613, 20.115, 25.2151, 33.7657, 47.7754, 70.8951, 108.252", \
            "12.3468, 12.888, 13.7241, 14.9896, 16.962, 20.1157, 25.2153, 33.7613, 47.7748, 70.8917, 108.257", \
            "12.3466, 12.8852, 13.7215, 14.9797, 16.957, 20.113, 25.2124, 33.757, 47.7702, 70.8889, 108.249", \
            "12.6189, 13.1196, 13.9086, 15.1242, 17.0475, 20.1478, 25.1985, 33.6987, 47.6576, 70.7124, 107.869", \
            "29.3277, 30.4515, 32.1334, 34.5426, 38.0755, 43.3642, 51.3775, 63.6535, 81.3412, 105.575, 135.97", \
            "63.7192, 67.3333, 72.69, 80.211, 90.8391, 105.987, 127.672, 159.418, 203.608, 262.37, 330.863", \
            "165.072, 171.584, 182.151, 198.613, 224.224, 263.408, 321.158, 404.953, 517.999, 662.493, 813.682", \
            "1045.77, 1051.43, 1060.69, 1075.05, 1097.92, 1134.66, 1192.9, 1284.57, 1416.37, 1575.17, 1627.05", \
            "862.221, 863.767, 865.753, 868.432, 872.016, 875.957, 878.878, 877.601, 865.207, 831.719, 768.876" \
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
            "68.4488, 70.032, 72.3028, 75.4082, 79.426, 84.3742, 90.059, 96.4756, 103.285, 110.648, 118.55", \
            "68.5005, 70.05, 72.3303, 75.403, 79.438, 84.3864, 90.0689, 96.4788, 103.315, 110.653, 118.567", \
            "68.4997, 70.0583, 72.3326, 75.4253, 79.4547, 84.4041, 90.0959, 96.4961, 103.327, 110.64, 118.569", \
            "68.5132, 70.0907, 72.3604, 75.4574, 79.4814, 84.4213, 90.1311, 96.5168, 103.337, 110.641, 118.587", \
            "68.5534, 70.1046, 72.3736, 75.4763, 79.4779, 84.436, 90.1306, 96.5456, 103.337, 110.681, 118.613", \
            "68.5632, 70.1278, 72.3997, 75.4754, 79.5114, 84.4512, 90.1374, 96.5565, 103.355, 110.661, 118.59", \
            "68.5853, 70.1651, 72.4377, 75.5347, 79.5556, 84.4821, 90.1875, 96.5768, 103.39, 110.717, 118.613", \
            "79.9097, 81.3528, 83.5131, 86.4972, 90.4347, 95.248, 100.81, 106.9, 113.344, 120.104, 127.358", \
            "111.336, 113.031, 115.681, 119.771, 125.594, 133.332, 142.65, 153.042, 163.334, 172.983, 181.543", \
            "113.966, 115.929, 119.112, 123.961, 131.165, 141.297, 154.691, 171.825, 192.469, 216.819, 244.163", \
            "117.419, 119.427, 122.551, 127.375, 134.594, 144.81, 158.326, 175.79, 197.079, 223.134, 254.819" \
          );
        }
      }
    }
  }
}

/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v90 format 2 n_index 11
 * tool char.py 12c9a67c64e9148c3945b27f8734df651ecb29c908135221e164b14fc4cb3074
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 7ffd2ab101f9e1921b0fc82a611c73f1b21d00e286173c4b8fab2ebfd1255233
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t272__lsdcvs_1 spec 2cc54d66d57eeabe58d1f82c3dd21955a00a224c12fdae768bdcb1604e1838d5 pex 7371bb9cd23a07814976ab4f16b26e0d1ea2e36d3b90d6340fb949b8a13cb26d
 * all 1669683d62de9279ee80aed141d427c27675c489e39c870b81d51ea3e7d58b3f
 * output library 5ef9bd94c4f6d26a02830f7ecfa1e163dabd91edd70392e20e8e072ae345e832
 * output cell ostrack_t272__lsdcvs_1 7fd3c2fc0803a2ef0688df60f8fc52e4a80617076b040a0a174e5b945c2296c1
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v90: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.9 V
 * slew index (ns, 20-80 %, input ramp linear): 0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50
 * load index (pF): 0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05
 * grids (spec.yaml liberty): slews geometric from max_transition/10000 to max_transition, loads from 0.0005 pF to max_capacitance;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 50 ns, max_capacitance 0.05 pF, max_fanout 10 (library defaults and every pin).
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * internal_power = supply energy over the edge window - leakage - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear; max step = window/500; settled = within 0.5 % of VDD of the rail or flat over the last half window.
 */
library ("ostrack_t272__tt_027C_1v80_l0v90") {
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
  default_max_transition : 50;
  default_max_capacitance : 0.05;
  default_max_fanout : 10;
  default_operating_conditions : "tt_027C_1v80_l0v90";
  voltage_map (VDDL, 0.9);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions ("tt_027C_1v80_l0v90") {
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
  cell ("ostrack_t272__lsdcvs_1") {
    area : 57.5552;
    cell_leakage_power : 0.0404989;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.031472;
      when : "!A";
    }
    leakage_power () {
      value : 0.0495258;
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
      capacitance : 0.0138843;
      rise_capacitance : 0.0151317;
      fall_capacitance : 0.0126368;
      max_transition : 50;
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
      max_transition : 50;
      max_fanout : 10;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.0860568, 0.0865459, 0.0873249, 0.088536, 0.0904471, 0.0934639, 0.098186, 0.105723, 0.117463, 0.136146, 0.166003", \
            "0.0861813, 0.0866701, 0.0874484, 0.0886599, 0.0905692, 0.0935855, 0.0983067, 0.105839, 0.117579, 0.136258, 0.166113", \
            "0.0861698, 0.0866582, 0.0874371, 0.0886473, 0.0905567, 0.0935731, 0.0982952, 0.10583, 0.117572, 0.136251, 0.166105", \
            "0.0852752, 0.0857651, 0.0865459, 0.0877591, 0.0896723, 0.0926957, 0.0974305, 0.104984, 0.116746, 0.135441, 0.165314", \
            "0.0830335, 0.0835223, 0.0843031, 0.0855169, 0.0874319, 0.0904623, 0.0952142, 0.102798, 0.114602, 0.133343, 0.163248", \
            "0.0803449, 0.0808255, 0.081595, 0.0827974, 0.0847034, 0.087731, 0.0924891, 0.100092, 0.111926, 0.130706, 0.16065", \
            "0.0784993, 0.0789669, 0.0797197, 0.0809001, 0.0827804, 0.0857905, 0.0905309, 0.0981191, 0.109941, 0.128728, 0.158689", \
            "0.0788736, 0.0793242, 0.0800541, 0.0812002, 0.0830379, 0.085994, 0.0906832, 0.0982245, 0.110014, 0.128772, 0.158717", \
            "0.0843462, 0.0847558, 0.0854348, 0.0865205, 0.0882854, 0.09115, 0.0957399, 0.103162, 0.114831, 0.133468, 0.163297", \
            "0.101836, 0.102153, 0.102701, 0.103627, 0.105207, 0.107874, 0.112249, 0.119446, 0.130864, 0.14922, 0.178788", \
            "0.147579, 0.147767, 0.148118, 0.148763, 0.149962, 0.152159, 0.156018, 0.162686, 0.173589, 0.191434, 0.220393" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.110352, 0.109674, 0.108613, 0.107014, 0.104576, 0.100858, 0.0952634, 0.0866856, 0.0738077, 0.0539373, 0.0229131", \
            "0.110058, 0.10938, 0.10832, 0.10672, 0.104284, 0.100568, 0.0949695, 0.0863975, 0.0735169, 0.0536473, 0.022626", \
            "0.109575, 0.108901, 0.107842, 0.106243, 0.103804, 0.100085, 0.0944939, 0.0859137, 0.0730389, 0.0531664, 0.0221468", \
            "0.10892, 0.108237, 0.107177, 0.10558, 0.103136, 0.0994261, 0.0938212, 0.0852497, 0.0723714, 0.0525051, 0.0214803", \
            "0.108166, 0.107491, 0.106428, 0.104831, 0.102389, 0.0986728, 0.0930769, 0.084497, 0.0716187, 0.0517416, 0.0207218", \
            "0.10752, 0.106839, 0.10578, 0.10418, 0.10174, 0.0980225, 0.0924267, 0.0838466, 0.0709671, 0.0510947, 0.0200695", \
            "0.107097, 0.106418, 0.105358, 0.103759, 0.101319, 0.0976016, 0.0920046, 0.0834252, 0.0705443, 0.0506721, 0.0196466", \
            "0.106792, 0.106113, 0.105052, 0.103452, 0.101012, 0.0972969, 0.091699, 0.0831192, 0.070239, 0.0503664, 0.0193414", \
            "0.108201, 0.107521, 0.10646, 0.104861, 0.102421, 0.0987038, 0.0931071, 0.0845276, 0.0716467, 0.0517753, 0.0207507", \
            "0.113602, 0.112922, 0.111861, 0.110262, 0.107822, 0.104104, 0.098507, 0.0899271, 0.077046, 0.057175, 0.0261516", \
            "0.124437, 0.123757, 0.122695, 0.121095, 0.118653, 0.114933, 0.109333, 0.100749, 0.0878626, 0.0679862, 0.0369579" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.104103, 0.10826, 0.114422, 0.123244, 0.136133, 0.155291, 0.18415, 0.229333, 0.299184, 0.409818, 0.585899", \
            "0.108498, 0.112654, 0.118818, 0.127643, 0.140535, 0.159697, 0.188563, 0.23375, 0.303604, 0.414244, 0.5903", \
            "0.119904, 0.124062, 0.130231, 0.139057, 0.151946, 0.171121, 0.199993, 0.245185, 0.315042, 0.425688, 0.601739", \
            "0.148802, 0.152959, 0.159126, 0.167946, 0.180832, 0.199982, 0.228845, 0.274045, 0.343909, 0.45453, 0.630665", \
            "0.221705, 0.22585, 0.231986, 0.240761, 0.253589, 0.27269, 0.30151, 0.346685, 0.416554, 0.527218, 0.703279", \
            "0.400395, 0.405012, 0.411648, 0.420893, 0.434042, 0.453331, 0.482202, 0.527367, 0.597256, 0.707953, 0.88401", \
            "0.775357, 0.782271, 0.792226, 0.805606, 0.823459, 0.847176, 0.879074, 0.925585, 0.99577, 1.10646, 1.2826", \
            "1.52682, 1.53782, 1.5535, 1.57467, 1.60293, 1.63976, 1.68624, 1.7455, 1.82225, 1.93467, 2.11136", \
            "3.06352, 3.08021, 3.10451, 3.13802, 3.18354, 3.24386, 3.32058, 3.41719, 3.53441, 3.67984, 3.87022", \
            "6.29563, 6.31981, 6.35577, 6.40527, 6.47468, 6.56914, 6.69265, 6.85238, 7.04856, 7.29026, 7.58596", \
            "13.6473, 13.6807, 13.7304, 13.8011, 13.9005, 14.0381, 14.2224, 14.4675, 14.7789, 15.1727, 15.6612" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "10.6511, 10.68, 10.7226, 10.7822, 10.8647, 10.9759, 11.1214, 11.3103, 11.5458, 11.841, 12.2084", \
            "10.6297, 10.6588, 10.7016, 10.761, 10.8435, 10.955, 11.1003, 11.2895, 11.5248, 11.8201, 12.1875", \
            "10.5998, 10.6294, 10.672, 10.7315, 10.814, 10.9249, 11.0708, 11.2597, 11.4953, 11.7901, 12.158", \
            "10.5716, 10.6002, 10.6432, 10.7027, 10.7846, 10.8964, 11.0412, 11.2306, 11.4661, 11.7616, 12.129", \
            "10.5764, 10.6059, 10.6481, 10.708, 10.7903, 10.9014, 11.0467, 11.2357, 11.4713, 11.7659, 12.1337", \
            "10.7015, 10.7304, 10.773, 10.8325, 10.9149, 11.0261, 11.1715, 11.3604, 11.5958, 11.8911, 12.2584", \
            "11.13, 11.1589, 11.2014, 11.261, 11.3433, 11.4546, 11.6, 11.7889, 12.0243, 12.3194, 12.6868", \
            "12.2903, 12.3192, 12.3618, 12.4212, 12.5035, 12.615, 12.7602, 12.9491, 13.1845, 13.4796, 13.8471", \
            "15.223, 15.2518, 15.2944, 15.354, 15.4364, 15.5475, 15.693, 15.8818, 16.1172, 16.4123, 16.7797", \
            "21.3117, 21.3408, 21.3834, 21.4427, 21.5251, 21.6365, 21.7817, 21.9706, 22.206, 22.5011, 22.8685", \
            "33.2013, 33.2303, 33.273, 33.3326, 33.4151, 33.5267, 33.6723, 33.8617, 34.0977, 34.3936, 34.7619" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.0333223, 0.0369206, 0.042711, 0.0517159, 0.0661768, 0.0897328, 0.128183, 0.191293, 0.291174, 0.450817, 0.705285", \
            "0.0332964, 0.0369162, 0.0426877, 0.0517294, 0.0661876, 0.0897425, 0.12819, 0.191301, 0.291232, 0.45071, 0.705398", \
            "0.0333287, 0.0369341, 0.0427125, 0.0517351, 0.0661323, 0.0898066, 0.128183, 0.191327, 0.291166, 0.450637, 0.705407", \
            "0.0333117, 0.0369896, 0.0427966, 0.0517533, 0.0661882, 0.0897916, 0.128166, 0.191235, 0.291054, 0.450743, 0.705397", \
            "0.033335, 0.0370011, 0.0428093, 0.0517486, 0.0661974, 0.0898247, 0.128172, 0.191272, 0.291097, 0.450645, 0.705424", \
            "0.0382201, 0.0416695, 0.0468781, 0.0551571, 0.0685867, 0.0912559, 0.128854, 0.191397, 0.290839, 0.450236, 0.704962", \
            "0.0582587, 0.0625439, 0.0686007, 0.0773661, 0.0897096, 0.109067, 0.141444, 0.198464, 0.293844, 0.451473, 0.704838", \
            "0.0938769, 0.100804, 0.110301, 0.123295, 0.140027, 0.162622, 0.193113, 0.240217, 0.3205, 0.463935, 0.709312", \
            "0.157341, 0.168022, 0.18359, 0.205063, 0.234406, 0.270154, 0.3158, 0.373795, 0.449317, 0.564051, 0.769176", \
            "0.272355, 0.28868, 0.312, 0.345093, 0.391915, 0.453592, 0.532751, 0.631103, 0.747999, 0.892732, 1.08222", \
            "0.500643, 0.521247, 0.551995, 0.597519, 0.663442, 0.755739, 0.879593, 1.04231, 1.24191, 1.48349, 1.77291" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.491413, 0.508827, 0.534768, 0.571596, 0.622226, 0.690498, 0.77763, 0.888025, 1.02182, 1.18661, 1.39381", \
            "0.491241, 0.508766, 0.534681, 0.571372, 0.622419, 0.690165, 0.777264, 0.88783, 1.02189, 1.18667, 1.39374", \
            "0.491429, 0.508838, 0.534901, 0.571449, 0.622482, 0.690504, 0.777645, 0.887768, 1.02174, 1.18671, 1.39383", \
            "0.491443, 0.508656, 0.534425, 0.571626, 0.622472, 0.690369, 0.777651, 0.887966, 1.02165, 1.18673, 1.39367", \
            "0.49103, 0.508909, 0.534711, 0.571598, 0.622299, 0.690296, 0.777505, 0.887687, 1.02189, 1.18657, 1.39365", \
            "0.491431, 0.508285, 0.534863, 0.571557, 0.622504, 0.69041, 0.77749, 0.888014, 1.02174, 1.18656, 1.39379", \
            "0.491396, 0.508602, 0.534774, 0.571611, 0.622127, 0.690513, 0.777625, 0.88793, 1.02179, 1.18672, 1.39381", \
            "0.491414, 0.508868, 0.534354, 0.571315, 0.622405, 0.69043, 0.777316, 0.887841, 1.02191, 1.18673, 1.39373", \
            "0.491442, 0.508162, 0.534901, 0.571638, 0.622443, 0.690496, 0.777661, 0.887991, 1.02169, 1.18668, 1.39381", \
            "0.490866, 0.508892, 0.534385, 0.571344, 0.622234, 0.690347, 0.777402, 0.887905, 1.02191, 1.18663, 1.39365", \
            "0.492959, 0.510696, 0.536459, 0.573531, 0.624188, 0.692751, 0.78005, 0.890804, 1.02511, 1.19023, 1.39776" \
          );
        }
      }
    }
  }
}

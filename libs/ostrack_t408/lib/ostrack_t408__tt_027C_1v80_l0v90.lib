/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v90 format 2 n_index 11
 * tool char.py 12c9a67c64e9148c3945b27f8734df651ecb29c908135221e164b14fc4cb3074
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 7ffd2ab101f9e1921b0fc82a611c73f1b21d00e286173c4b8fab2ebfd1255233
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t408__lsdcvs_1 spec c93b487aff8a6ccfa01e3c54989893f27ce7edc1e9fdec344b6be22b242ead00 pex f660f23b648b39531b1bcf5eb31d26a7111949f402394f5e3450b21e1e697679
 * all d00f04375650caf8b43e5ee5bbc88ed5b0ec7dccddeeed2d0e6f5e713974e9ca
 * output library 66422fd58becc7f7e35f18fb8028d7c0db8d810aa9751ac12aaab0f41140b8ed
 * output cell ostrack_t408__lsdcvs_1 b83d614f218b45973528293b9878d7c71e84b27b5e425d8320584888ffe67990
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
library ("ostrack_t408__tt_027C_1v80_l0v90") {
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
  cell ("ostrack_t408__lsdcvs_1") {
    area : 86.3328;
    cell_leakage_power : 0.0405021;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0314784;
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
      capacitance : 0.0166558;
      rise_capacitance : 0.0178737;
      fall_capacitance : 0.015438;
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
            "0.0868073, 0.087293, 0.0880687, 0.0892778, 0.0911833, 0.0941967, 0.0989178, 0.106449, 0.118191, 0.136871, 0.166732", \
            "0.0869191, 0.0874045, 0.0881808, 0.0893907, 0.0912953, 0.094309, 0.0990275, 0.106558, 0.118298, 0.136977, 0.166832", \
            "0.086893, 0.0873789, 0.0881541, 0.0893634, 0.0912695, 0.0942842, 0.0990051, 0.106538, 0.11828, 0.136956, 0.166815", \
            "0.0860195, 0.0865071, 0.0872836, 0.0884953, 0.090405, 0.0934269, 0.0981602, 0.105712, 0.117474, 0.136171, 0.166039", \
            "0.0837254, 0.084212, 0.0849892, 0.0862012, 0.088112, 0.091141, 0.0958919, 0.103475, 0.115278, 0.134018, 0.163921", \
            "0.0809291, 0.0814099, 0.0821784, 0.0833806, 0.0852869, 0.0883128, 0.0930714, 0.100674, 0.112505, 0.131286, 0.16123", \
            "0.0789487, 0.0794157, 0.0801711, 0.0813522, 0.0832346, 0.0862438, 0.0909858, 0.0985758, 0.110399, 0.129185, 0.159147", \
            "0.0792122, 0.079666, 0.0803996, 0.0815505, 0.0833927, 0.0863515, 0.0910437, 0.0985888, 0.110381, 0.129143, 0.159086", \
            "0.0845247, 0.084948, 0.085636, 0.0867327, 0.0885066, 0.091381, 0.0959765, 0.103406, 0.115081, 0.133721, 0.163556", \
            "0.101711, 0.102047, 0.10262, 0.103573, 0.105178, 0.107863, 0.112252, 0.119459, 0.130886, 0.149249, 0.178819", \
            "0.146987, 0.1472, 0.147582, 0.148265, 0.149507, 0.151743, 0.155635, 0.162326, 0.173247, 0.191101, 0.220064" \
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
            "0.111685, 0.11102, 0.109976, 0.108398, 0.105981, 0.102289, 0.0967133, 0.0881515, 0.0752815, 0.0554153, 0.0243878", \
            "0.1114, 0.110732, 0.109688, 0.108111, 0.105695, 0.102002, 0.0964301, 0.087868, 0.074997, 0.0551285, 0.024103", \
            "0.110921, 0.110253, 0.109213, 0.107633, 0.105221, 0.101528, 0.0959521, 0.0873879, 0.0745164, 0.0546532, 0.0236271", \
            "0.110261, 0.109595, 0.10855, 0.106969, 0.10455, 0.100863, 0.0952895, 0.0867113, 0.0738508, 0.0539903, 0.0229556", \
            "0.109514, 0.108848, 0.107811, 0.10623, 0.103812, 0.100115, 0.0945396, 0.0859819, 0.0731102, 0.0532359, 0.0222153", \
            "0.108872, 0.108204, 0.107162, 0.105582, 0.103166, 0.099472, 0.0938927, 0.0853297, 0.0724573, 0.0525885, 0.0215602", \
            "0.108456, 0.107789, 0.106747, 0.105168, 0.102751, 0.0990561, 0.0934778, 0.0849132, 0.0720418, 0.0521722, 0.0211436", \
            "0.108168, 0.107502, 0.10646, 0.104881, 0.102463, 0.0987681, 0.0931908, 0.0846262, 0.0717519, 0.0518839, 0.0208558", \
            "0.10946, 0.108794, 0.10775, 0.106171, 0.103754, 0.100059, 0.094482, 0.0859172, 0.0730444, 0.0531753, 0.0221489", \
            "0.114915, 0.114248, 0.113205, 0.111627, 0.109209, 0.105514, 0.0999363, 0.0913712, 0.0784983, 0.0586295, 0.0276037", \
            "0.125694, 0.125027, 0.123983, 0.122404, 0.119985, 0.116287, 0.110706, 0.102137, 0.0892594, 0.0693853, 0.0383545" \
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
            "0.108572, 0.112458, 0.118314, 0.126829, 0.139444, 0.158391, 0.187111, 0.232208, 0.301996, 0.412663, 0.588836", \
            "0.112903, 0.11679, 0.122648, 0.131167, 0.143786, 0.162738, 0.191465, 0.236558, 0.306376, 0.417046, 0.593219", \
            "0.124192, 0.128077, 0.133934, 0.142456, 0.155075, 0.174041, 0.202785, 0.247907, 0.317721, 0.42833, 0.604602", \
            "0.152954, 0.156842, 0.162696, 0.171211, 0.183823, 0.202776, 0.231512, 0.27663, 0.34646, 0.457127, 0.633252", \
            "0.225702, 0.229569, 0.235394, 0.243868, 0.25643, 0.275329, 0.304029, 0.349144, 0.419006, 0.529707, 0.705874", \
            "0.404477, 0.408694, 0.414909, 0.423742, 0.436588, 0.455647, 0.484409, 0.529549, 0.599434, 0.710162, 0.886419", \
            "0.781189, 0.787531, 0.796749, 0.809256, 0.8263, 0.849295, 0.880744, 0.927079, 0.997209, 1.10793, 1.28421", \
            "1.53654, 1.54663, 1.56117, 1.58104, 1.608, 1.64354, 1.68889, 1.74728, 1.82359, 1.93594, 2.11272", \
            "3.07931, 3.09457, 3.11736, 3.14912, 3.19276, 3.25119, 3.32617, 3.42129, 3.53733, 3.68191, 3.87193", \
            "6.31357, 6.33629, 6.37017, 6.41776, 6.48481, 6.57677, 6.69827, 6.85594, 7.05041, 7.29075, 7.58541", \
            "13.6565, 13.688, 13.7355, 13.8033, 13.8998, 14.0344, 14.2157, 14.4581, 14.767, 15.1587, 15.6454" \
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
            "10.8063, 10.8337, 10.8742, 10.9312, 11.0111, 11.1201, 11.2634, 11.4509, 11.6855, 11.9807, 12.3489", \
            "10.7853, 10.8126, 10.8529, 10.9103, 10.9902, 11.099, 11.2424, 11.4299, 11.6646, 11.9596, 12.3279", \
            "10.7552, 10.7825, 10.8231, 10.88, 10.9602, 11.0691, 11.2125, 11.3999, 11.6344, 11.9299, 12.298", \
            "10.7257, 10.753, 10.7934, 10.85, 10.9297, 11.0392, 11.1828, 11.3689, 11.6045, 11.9002, 12.2677", \
            "10.7305, 10.7577, 10.7987, 10.8554, 10.9351, 11.0437, 11.1873, 11.3753, 11.6099, 11.9045, 12.2733", \
            "10.8539, 10.881, 10.9215, 10.9785, 11.0583, 11.1672, 11.3104, 11.4979, 11.7324, 12.0276, 12.3959", \
            "11.2813, 11.3084, 11.3489, 11.4059, 11.4857, 11.5946, 11.7378, 11.9253, 12.1598, 12.455, 12.8232", \
            "12.4388, 12.466, 12.5065, 12.5634, 12.6433, 12.7521, 12.8955, 13.0828, 13.3173, 13.6125, 13.9808", \
            "15.3918, 15.4192, 15.4596, 15.5166, 15.5964, 15.7052, 15.8486, 16.0358, 16.2705, 16.5656, 16.9338", \
            "21.574, 21.6011, 21.6416, 21.6987, 21.7784, 21.8874, 22.0306, 22.218, 22.4525, 22.7477, 23.1159", \
            "33.6835, 33.7108, 33.7513, 33.8085, 33.8884, 33.9976, 34.1411, 34.329, 34.5641, 34.86, 35.2292" \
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
            "0.0366839, 0.040327, 0.0461147, 0.0551566, 0.0697216, 0.0934516, 0.132109, 0.195284, 0.295675, 0.455811, 0.710871", \
            "0.0367099, 0.0403138, 0.0460655, 0.055156, 0.0697235, 0.0934212, 0.132109, 0.195376, 0.295684, 0.455619, 0.710904", \
            "0.0367643, 0.0403209, 0.0460888, 0.055173, 0.0696825, 0.0935195, 0.132122, 0.195402, 0.295589, 0.455453, 0.710861", \
            "0.0367325, 0.0403574, 0.0461328, 0.055174, 0.06974, 0.0934386, 0.132087, 0.195363, 0.295656, 0.455628, 0.71079", \
            "0.0367334, 0.0403722, 0.046147, 0.0552003, 0.0697681, 0.0934333, 0.132067, 0.195304, 0.29556, 0.45545, 0.710637", \
            "0.0413538, 0.0447123, 0.0499388, 0.0582748, 0.0719765, 0.0947869, 0.132723, 0.195544, 0.295344, 0.455243, 0.710359", \
            "0.0621527, 0.0659845, 0.071826, 0.0801717, 0.0924573, 0.111943, 0.144687, 0.202108, 0.297787, 0.455961, 0.710058", \
            "0.0999711, 0.10615, 0.115096, 0.126752, 0.143269, 0.16536, 0.195669, 0.243089, 0.324053, 0.468163, 0.714267", \
            "0.167407, 0.177489, 0.192252, 0.212228, 0.240091, 0.274886, 0.319499, 0.376845, 0.452272, 0.5675, 0.773313", \
            "0.288866, 0.303953, 0.326455, 0.357946, 0.402651, 0.463341, 0.540242, 0.637026, 0.752828, 0.896877, 1.08621", \
            "0.521169, 0.541054, 0.571066, 0.615123, 0.679299, 0.769613, 0.891347, 1.05206, 1.24972, 1.48983, 1.77844" \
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
            "0.511498, 0.528409, 0.552942, 0.588469, 0.637824, 0.70441, 0.790154, 0.899646, 1.03313, 1.19794, 1.4057", \
            "0.511946, 0.528282, 0.553432, 0.588575, 0.637992, 0.704234, 0.790226, 0.899507, 1.03305, 1.19812, 1.40584", \
            "0.511473, 0.528323, 0.55281, 0.588378, 0.637567, 0.704356, 0.790168, 0.899682, 1.03294, 1.19809, 1.40581", \
            "0.51161, 0.528324, 0.553285, 0.588746, 0.637917, 0.704374, 0.790221, 0.899541, 1.033, 1.19809, 1.40584", \
            "0.51192, 0.528385, 0.553373, 0.588395, 0.637921, 0.704078, 0.78989, 0.8995, 1.03316, 1.19811, 1.40577", \
            "0.511796, 0.528368, 0.553104, 0.588186, 0.637745, 0.704409, 0.789987, 0.899676, 1.03318, 1.19801, 1.40581", \
            "0.511957, 0.528412, 0.553281, 0.58855, 0.637853, 0.70416, 0.789906, 0.899403, 1.03317, 1.19809, 1.40582", \
            "0.511954, 0.528134, 0.55338, 0.588492, 0.637874, 0.70419, 0.790198, 0.899582, 1.03313, 1.19801, 1.40569", \
            "0.511172, 0.528179, 0.553346, 0.588747, 0.637919, 0.704351, 0.790216, 0.899637, 1.03293, 1.19813, 1.40584", \
            "0.511393, 0.528411, 0.552853, 0.588391, 0.637502, 0.70437, 0.790093, 0.899646, 1.03314, 1.19793, 1.40573", \
            "0.513113, 0.530385, 0.554862, 0.590637, 0.639751, 0.706748, 0.792722, 0.902536, 1.03635, 1.20164, 1.4099" \
          );
        }
      }
    }
  }
}

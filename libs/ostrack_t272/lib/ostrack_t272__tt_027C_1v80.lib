/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80 format 1 n_index 11
 * tool char.py b2ff3373c3dfc1aa30c9cdecfc62fd747be3d6747463e8ad2801936f3f285be9
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t272__buf_1 spec d6688e43733498698231693e424dc47fab963a228b32d4291a83f7bed80e6b52 pex 77d78956599c6cc4754f81472a1e109cd0d899841a9ca587fbf9294d5bc0a8ca
 * cell ostrack_t272__buf_2 spec 30f0a9163dd2bc4cb39d790a81635810355a76a27d4f8b9c1e183faf7bfc2e4c pex e6b1ff76c66c7bf9983d30fcf4dee15dcccfb7d3780b6ca93943658bf845a785
 * cell ostrack_t272__buf_4 spec 67268b00bda05002a7785f8dcb4ea6729e399128fd4f8118afa919ca5f9b09ce pex da982cac2bb24fd5987f8730629ed8193e3e63c3fcbe1521ac56870414193c5e
 * cell ostrack_t272__fill_1 spec 8ca810cc24defd36457ada968ecc2b9df0060ee11b00d84a52ce70849c0bb20b pex d4241ddc6d6b770654dc86ff6be7bff25ba4198c7accda25971ae570d26001e5
 * cell ostrack_t272__fill_2 spec 10805f5b6e7b57fc09feb8c39ed8123a8aa6b6d6b100c0fed7aeac4027920c80 pex 2d4b29bf2da1d81f8df8bdbc8b09dbc1605d2d6f6f440e26902a3c5afc747e6b
 * cell ostrack_t272__fill_4 spec 9181a96719f1fda3a6e10cee75ca61bc2ecb63ec4b0ddb9645c5bd221e80065a pex c38fc66485b39f806ae384dcac3b3d597f4ef73381efaf3192ac10113237cdcb
 * cell ostrack_t272__tap_1 spec 186db4a424cc86c2de31764faa712d01782964536f7346065e237e28a1c724db pex d70c55931c4d71cb34b6a496dd55053e2f9f25f93aeb1f5e02be595b58c5e461
 * cell ostrack_t272__tiehi_1 spec 99ee9281073d660b3d3ba9f8ebf04eaa7260f6a790154bab96738d355fab05d2 pex 2cffe7bd9f8b091838cde2b595fb61b80adb5c7a73f24ea704e881dba2019d56
 * cell ostrack_t272__tielo_1 spec 35273b1d9cedc1b200c1d3ce180d68eaf51820f51bb68be546896568526b633a pex 16e3417552decff15cd29e400f9508a93c1382a7d7021f165303de31048be7e3
 * all a53cbcb0c7a52d8f03522ebcc3e635cb46a35fff1f20cc2b7bcc28c0c489ba34
 * output library d6490a63c9496c3451895e99d79cbdbcbe69e58018192a7c15a5039d08146837
 * output cell ostrack_t272__buf_1 27264b0303c18f95727a2474615257c0b5db701556bfa42c1b4c902622493143
 * output cell ostrack_t272__buf_2 6c0ed67c00c053902ef1dc3ffb81782fa02e9b972de04e2da26c45c14a7393af
 * output cell ostrack_t272__buf_4 7c1248c742e247537fe5e357fe50884e8969f093c3daf3cc566f92a09a882844
 * output cell ostrack_t272__fill_1 ecc2a7b516945d28930b25f804c115f605e25e3738e6eae981d9d40fc12bdfd3
 * output cell ostrack_t272__fill_2 a6cf2170900ae269cd7bbed73c6cd2c2649140b105b5bb7383c1433b92d2ecdf
 * output cell ostrack_t272__fill_4 9b79e4068c45f16faebd64ca217be0a450c75c8050d766d044337cfb0b9ddfeb
 * output cell ostrack_t272__tap_1 1458ed1c8dec6630f694a3a6b1b23e5ed5aed2c672cae38c83ba496c35819343
 * output cell ostrack_t272__tiehi_1 4e20977decc89a8e12a9e4fb4d238e7688e9087f62136a7705b414952c00324a
 * output cell ostrack_t272__tielo_1 0e77db7ec971ed4873f233986cde53d445049e9442669491be178d2d804fa404
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V
 * slew index (ns, 20-80 %, input ramp linear): 0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5
 * load index (pF): 0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167
 * grids: 1.8 V = kit hd tt_025C_1v80 grid; sub-threshold = 5 ns..5 us x corner time scale
 *   (reference-inverter speed vs tt_027C_0v40, half-decade steps), loads 0.5..50 fF.
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * internal_power = supply energy over the edge window - leakage - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear; max step = window/500; settled = within 0.5 % of VDD of the rail or flat over the last half window.
 */
library ("ostrack_t272__tt_027C_1v80") {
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
  default_max_transition : 1.5;
  default_max_capacitance : 0.167;
  default_operating_conditions : "tt_027C_1v80";
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions ("tt_027C_1v80") {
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
  cell ("ostrack_t272__buf_1") {
    area : 6.256;
    cell_leakage_power : 0.00124953;
    leakage_power () {
      value : 0.00125031;
      when : "!A";
    }
    leakage_power () {
      value : 0.00124874;
      when : "A";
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
      capacitance : 0.00333988;
      rise_capacitance : 0.00344759;
      fall_capacitance : 0.00323217;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      max_capacitance : 0.167;
      max_transition : 1.5;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.00770095, 0.00844928, 0.00976443, 0.0120394, 0.0159202, 0.0226961, 0.0344769, 0.055402, 0.0926287, 0.159237, 0.27499", \
            "0.00760776, 0.00835539, 0.00966962, 0.0119455, 0.0158296, 0.0226017, 0.034385, 0.0553113, 0.0925361, 0.159143, 0.274905", \
            "0.00747378, 0.00821895, 0.00952976, 0.0118021, 0.0156881, 0.0224626, 0.0342521, 0.0551845, 0.0924086, 0.159016, 0.274794", \
            "0.00729475, 0.00803313, 0.00933238, 0.0115915, 0.0154755, 0.0214419, 0.0340567, 0.0550055, 0.0922383, 0.158851, 0.274656", \
            "0.00705654, 0.00778171, 0.00906338, 0.0113021, 0.0151812, 0.0212834, 0.0338, 0.0547859, 0.0920385, 0.158666, 0.27452", \
            "0.00684111, 0.00755221, 0.0088131, 0.0110288, 0.0148977, 0.0211884, 0.0335429, 0.0545737, 0.0918475, 0.158496, 0.274438", \
            "0.00672766, 0.0074241, 0.00866411, 0.0108539, 0.0147043, 0.0212243, 0.0333517, 0.0544293, 0.0917288, 0.158406, 0.274516", \
            "0.00681402, 0.007496, 0.00871446, 0.0108766, 0.0147005, 0.0213827, 0.0333269, 0.0544464, 0.0876466, 0.158476, 0.274884", \
            "0.00723195, 0.00790009, 0.0090973, 0.0112304, 0.0150215, 0.0217348, 0.0328492, 0.0547541, 0.0895055, 0.158827, 0.275716", \
            "0.00820145, 0.00885603, 0.0100323, 0.0121357, 0.0158899, 0.0225717, 0.0343595, 0.0555658, 0.091811, 0.159681, 0.277254", \
            "0.010108, 0.0107491, 0.0119041, 0.0139762, 0.0176898, 0.0243272, 0.0361295, 0.0569363, 0.094373, 0.161405, 0.279811" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0175993, 0.0170448, 0.0160293, 0.0141501, 0.0106475, 0.00428942, -0.00723867, -0.028151, -0.0651774, -0.131752, -0.254437", \
            "0.017385, 0.0168318, 0.015815, 0.013936, 0.0104376, 0.00407919, -0.00744934, -0.028359, -0.0653868, -0.13196, -0.254633", \
            "0.0171426, 0.0165877, 0.0155688, 0.0136892, 0.0101932, 0.00383224, -0.00769441, -0.0286007, -0.065627, -0.132203, -0.254856", \
            "0.0168941, 0.0163354, 0.0153115, 0.0134275, 0.00993396, 0.00299364, -0.0079508, -0.0288505, -0.0658769, -0.13245, -0.255069", \
            "0.0166725, 0.0161073, 0.0150751, 0.013183, 0.00969296, 0.002848, -0.00817897, -0.0290625, -0.0660859, -0.132654, -0.255221", \
            "0.016495, 0.015921, 0.0148779, 0.0129773, 0.00949391, 0.00278943, -0.00833858, -0.0291942, -0.0662101, -0.132769, -0.255241", \
            "0.0164557, 0.0158697, 0.0148111, 0.0128962, 0.00941234, 0.00288626, -0.00838518, -0.0292035, -0.0662083, -0.132751, -0.255059", \
            "0.0166609, 0.0160622, 0.014986, 0.0130511, 0.00955452, 0.00316515, -0.00822599, -0.0290058, -0.0688316, -0.132525, -0.254563", \
            "0.0172389, 0.0166272, 0.0155322, 0.0135739, 0.0100553, 0.00370204, -0.00831775, -0.0284829, -0.0672737, -0.131977, -0.253611", \
            "0.0184105, 0.0177855, 0.0166706, 0.0146861, 0.0111386, 0.0047671, -0.00672544, -0.0274153, -0.0651881, -0.130879, -0.251973", \
            "0.0205526, 0.0199129, 0.0187761, 0.0167619, 0.0131794, 0.00677507, -0.00469469, -0.0256962, -0.0625692, -0.128862, -0.249335" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.081335, 0.085652, 0.0930079, 0.105379, 0.126236, 0.161992, 0.224269, 0.335221, 0.531514, 0.88335, 1.51489", \
            "0.0833351, 0.0876502, 0.0950044, 0.107377, 0.128245, 0.163993, 0.226283, 0.337236, 0.533529, 0.885356, 1.51689", \
            "0.0867088, 0.0910132, 0.0983506, 0.110706, 0.131573, 0.167321, 0.229638, 0.340612, 0.536906, 0.888741, 1.52027", \
            "0.0924252, 0.0966984, 0.103987, 0.116284, 0.137121, 0.17292, 0.235281, 0.346323, 0.542662, 0.894523, 1.52607", \
            "0.101693, 0.10591, 0.113119, 0.125329, 0.146123, 0.181983, 0.244502, 0.3557, 0.552154, 0.904079, 1.53567", \
            "0.114438, 0.118672, 0.125876, 0.138051, 0.158806, 0.194699, 0.257386, 0.36878, 0.565378, 0.917411, 1.54907", \
            "0.127689, 0.132045, 0.139442, 0.151902, 0.173108, 0.20924, 0.272014, 0.383576, 0.58034, 0.932508, 1.56426", \
            "0.139854, 0.144331, 0.151867, 0.164426, 0.185573, 0.221972, 0.28563, 0.39744, 0.594367, 0.946653, 1.5785", \
            "0.147137, 0.15184, 0.159666, 0.172518, 0.193829, 0.230141, 0.293501, 0.406219, 0.603848, 0.956223, 1.58818", \
            "0.143168, 0.148243, 0.156565, 0.169971, 0.191732, 0.228181, 0.291364, 0.40381, 0.602027, 0.955371, 1.58743", \
            "0.116869, 0.122553, 0.131701, 0.146078, 0.168766, 0.205807, 0.269101, 0.381392, 0.579422, 0.933239, 1.56642" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0912762, 0.0945692, 0.0999608, 0.108532, 0.122022, 0.143687, 0.179608, 0.242266, 0.352757, 0.550671, 0.904129", \
            "0.0932957, 0.0965871, 0.101978, 0.110551, 0.124049, 0.145694, 0.181616, 0.244278, 0.354769, 0.552697, 0.90617", \
            "0.097167, 0.100452, 0.105836, 0.114403, 0.127904, 0.149538, 0.185467, 0.248135, 0.358624, 0.556543, 0.910057", \
            "0.104389, 0.107662, 0.113029, 0.121583, 0.135084, 0.156611, 0.192644, 0.255318, 0.365843, 0.563745, 0.917318", \
            "0.117184, 0.120437, 0.125781, 0.134317, 0.14782, 0.16944, 0.205466, 0.268182, 0.378686, 0.576604, 0.930273", \
            "0.13894, 0.142176, 0.147502, 0.156033, 0.169567, 0.191293, 0.227373, 0.290163, 0.40066, 0.598619, 0.95244", \
            "0.173578, 0.176937, 0.182417, 0.191128, 0.204857, 0.226787, 0.263005, 0.325898, 0.436406, 0.634398, 0.98845", \
            "0.220912, 0.224601, 0.230565, 0.239933, 0.254489, 0.27735, 0.314324, 0.377452, 0.487563, 0.685981, 1.04031", \
            "0.285264, 0.289517, 0.296265, 0.306572, 0.32214, 0.345997, 0.383906, 0.448107, 0.559098, 0.757114, 1.11175", \
            "0.375193, 0.380162, 0.388022, 0.399838, 0.417052, 0.442422, 0.481537, 0.546295, 0.658006, 0.856738, 1.21171", \
            "0.505663, 0.511411, 0.52053, 0.534244, 0.553935, 0.581728, 0.62273, 0.688559, 0.800451, 0.999362, 1.35573" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0294708, 0.0339857, 0.0421436, 0.056905, 0.0836935, 0.132132, 0.21893, 0.375262, 0.652909, 1.15088, 2.04513", \
            "0.0294702, 0.0339852, 0.0421429, 0.0569065, 0.083694, 0.132122, 0.218932, 0.375262, 0.652908, 1.15086, 2.04513", \
            "0.0294752, 0.0339895, 0.0421493, 0.0569113, 0.0836967, 0.132129, 0.218929, 0.375262, 0.652908, 1.15088, 2.04513", \
            "0.029495, 0.0340124, 0.0421704, 0.0569299, 0.0837078, 0.132115, 0.218927, 0.375261, 0.652903, 1.15089, 2.04513", \
            "0.0295922, 0.0341071, 0.0422559, 0.0569946, 0.0837399, 0.132124, 0.21893, 0.375259, 0.652855, 1.15089, 2.04513", \
            "0.0305533, 0.0349502, 0.0428916, 0.0573956, 0.0839341, 0.132183, 0.21894, 0.375261, 0.652845, 1.15089, 2.04513", \
            "0.0319842, 0.03645, 0.0445101, 0.059195, 0.0854401, 0.13312, 0.219174, 0.375271, 0.652889, 1.15089, 2.04513", \
            "0.033898, 0.0382765, 0.0461304, 0.0603593, 0.0864852, 0.134549, 0.220641, 0.376166, 0.652792, 1.15088, 2.04513", \
            "0.0368024, 0.0410808, 0.0487254, 0.0625297, 0.0879412, 0.135086, 0.221373, 0.377493, 0.654193, 1.15104, 2.04512", \
            "0.0411312, 0.0453082, 0.052706, 0.0660062, 0.0905556, 0.136565, 0.221806, 0.377887, 0.655469, 1.15268, 2.04553", \
            "0.04743, 0.0516247, 0.0588533, 0.0716031, 0.0951029, 0.139633, 0.223378, 0.378368, 0.655834, 1.15398, 2.04716" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0225964, 0.0252847, 0.0299663, 0.038054, 0.0521322, 0.077143, 0.122169, 0.204752, 0.353509, 0.621065, 1.10184", \
            "0.0225984, 0.0252934, 0.0299674, 0.0380514, 0.0521309, 0.0771711, 0.122148, 0.204753, 0.353485, 0.621112, 1.10182", \
            "0.0226037, 0.0252935, 0.0299754, 0.0380583, 0.0521342, 0.077174, 0.122164, 0.204753, 0.353511, 0.621077, 1.10185", \
            "0.0226186, 0.0253169, 0.0300045, 0.0380804, 0.0521526, 0.0771099, 0.122156, 0.204747, 0.353535, 0.621072, 1.10184", \
            "0.0226645, 0.0253709, 0.0300617, 0.0381428, 0.0521947, 0.0771276, 0.12218, 0.204755, 0.353436, 0.621091, 1.10185", \
            "0.0228437, 0.0255573, 0.0302416, 0.038303, 0.052321, 0.0771931, 0.122201, 0.204751, 0.353454, 0.62111, 1.10184", \
            "0.024475, 0.0270943, 0.0316249, 0.0394391, 0.0531465, 0.0777073, 0.122458, 0.204845, 0.353548, 0.621067, 1.10185", \
            "0.0278441, 0.0304396, 0.0349227, 0.0426758, 0.0562774, 0.0804192, 0.124249, 0.205546, 0.35342, 0.621114, 1.10184", \
            "0.0328599, 0.0355155, 0.0399359, 0.0473854, 0.0603885, 0.0838748, 0.127167, 0.207927, 0.35469, 0.621284, 1.10185", \
            "0.0389954, 0.0420052, 0.0467789, 0.0542863, 0.0667617, 0.0890803, 0.130796, 0.210184, 0.356567, 0.622814, 1.10232", \
            "0.0460248, 0.0495241, 0.0550085, 0.0632535, 0.0758242, 0.097068, 0.136631, 0.213469, 0.357938, 0.624246, 1.10392" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__buf_2") {
    area : 8.7584;
    cell_leakage_power : 0.00178135;
    leakage_power () {
      value : 0.00161552;
      when : "!A";
    }
    leakage_power () {
      value : 0.00194718;
      when : "A";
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
      capacitance : 0.00306425;
      rise_capacitance : 0.00314333;
      fall_capacitance : 0.00298517;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      max_capacitance : 0.167;
      max_transition : 1.5;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0132208, 0.0139418, 0.0152286, 0.01751, 0.0215227, 0.0284932, 0.0394418, 0.0619652, 0.0992886, 0.166111, 0.285772", \
            "0.0131596, 0.0138797, 0.0151664, 0.0174466, 0.0214602, 0.0284323, 0.0394292, 0.0619072, 0.0992326, 0.166053, 0.285712", \
            "0.0130679, 0.0137877, 0.0150735, 0.0173517, 0.0213609, 0.0283341, 0.0394021, 0.0618109, 0.0991423, 0.165962, 0.285622", \
            "0.0129442, 0.013663, 0.0149457, 0.0172175, 0.0212129, 0.0281726, 0.0393448, 0.0616474, 0.098998, 0.165828, 0.285495", \
            "0.0127823, 0.0134951, 0.0147672, 0.017018, 0.0209814, 0.0279097, 0.0392256, 0.0613821, 0.09877, 0.16563, 0.285318", \
            "0.0126, 0.0132972, 0.0145438, 0.0167558, 0.0206697, 0.0275549, 0.0390671, 0.0610227, 0.0984723, 0.158339, 0.285108", \
            "0.0125041, 0.0131842, 0.0144028, 0.0165739, 0.0204329, 0.0272643, 0.0390108, 0.060685, 0.0981893, 0.158899, 0.284928", \
            "0.0126042, 0.0132672, 0.014458, 0.0165874, 0.0203892, 0.0271565, 0.0390612, 0.0604896, 0.0980299, 0.160133, 0.284867", \
            "0.0130474, 0.013694, 0.0148578, 0.0169454, 0.0206885, 0.027384, 0.0392871, 0.059535, 0.0981373, 0.162104, 0.285053", \
            "0.0140619, 0.0146922, 0.0158293, 0.0178753, 0.0215581, 0.0281755, 0.0399991, 0.0611583, 0.098741, 0.164495, 0.285698", \
            "0.0160441, 0.0166568, 0.017766, 0.0197691, 0.0233886, 0.0299209, 0.041645, 0.0627741, 0.0998047, 0.166963, 0.287179" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0234685, 0.022897, 0.0218695, 0.0200237, 0.0166701, 0.0104944, -0.00164828, -0.0213567, -0.0583285, -0.124767, -0.244265", \
            "0.0233177, 0.0227453, 0.0217191, 0.0198736, 0.016522, 0.01035, -0.00175469, -0.0215026, -0.0584734, -0.124914, -0.244411", \
            "0.0231314, 0.0225579, 0.0215305, 0.019684, 0.0163314, 0.0101614, -0.00188411, -0.0216912, -0.0586605, -0.125101, -0.2446", \
            "0.0229215, 0.0223463, 0.0213155, 0.0194644, 0.0161057, 0.0099363, -0.00202617, -0.0219204, -0.0588837, -0.125321, -0.244819", \
            "0.022721, 0.0221432, 0.0211073, 0.0192465, 0.0158741, 0.00969768, -0.00215202, -0.0221569, -0.0591026, -0.125543, -0.245036", \
            "0.0225583, 0.0219745, 0.0209269, 0.0190477, 0.0156515, 0.00946042, -0.00223692, -0.02238, -0.0592957, -0.130732, -0.245204", \
            "0.0224947, 0.0218962, 0.0208257, 0.0189141, 0.0154775, 0.00925997, -0.00223845, -0.0225584, -0.0594212, -0.130188, -0.245269", \
            "0.0227211, 0.0221028, 0.0210015, 0.0190439, 0.0155523, 0.00928364, -0.00207308, -0.0225536, -0.0593663, -0.129141, -0.245143", \
            "0.0233692, 0.0227289, 0.0215928, 0.0195868, 0.016032, 0.00969513, -0.00165546, -0.023052, -0.0589989, -0.127507, -0.24471", \
            "0.0246785, 0.024011, 0.0228353, 0.0207742, 0.0171486, 0.0107305, -0.0006911, -0.0213637, -0.0580925, -0.125349, -0.243754", \
            "0.0270395, 0.0263391, 0.0251143, 0.0229872, 0.0192802, 0.0127678, 0.00125017, -0.0194436, -0.0566091, -0.122776, -0.2419" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0852054, 0.0877934, 0.0921595, 0.0993698, 0.111172, 0.130596, 0.163192, 0.219944, 0.319204, 0.496404, 0.813861", \
            "0.0873032, 0.0898912, 0.0942568, 0.101466, 0.113269, 0.132695, 0.1653, 0.222041, 0.321301, 0.4985, 0.815953", \
            "0.0907987, 0.0933859, 0.0977497, 0.104954, 0.116747, 0.136167, 0.168775, 0.225501, 0.324773, 0.501976, 0.81944", \
            "0.096688, 0.0992722, 0.103629, 0.110818, 0.122579, 0.141961, 0.174556, 0.23128, 0.330594, 0.507823, 0.825306", \
            "0.106445, 0.109016, 0.113346, 0.120486, 0.132171, 0.151468, 0.184025, 0.24082, 0.340212, 0.517507, 0.835034", \
            "0.121552, 0.124103, 0.128399, 0.135482, 0.147087, 0.166298, 0.198815, 0.255681, 0.355212, 0.532621, 0.850257", \
            "0.139763, 0.142441, 0.14692, 0.154244, 0.166134, 0.185622, 0.218189, 0.275075, 0.374711, 0.552274, 0.870019", \
            "0.158146, 0.160997, 0.165725, 0.173363, 0.185578, 0.205331, 0.238277, 0.295699, 0.39543, 0.57309, 0.890931", \
            "0.173084, 0.176218, 0.181361, 0.189542, 0.202361, 0.222634, 0.255804, 0.313087, 0.413383, 0.591498, 0.90939", \
            "0.178089, 0.181653, 0.18744, 0.196481, 0.210296, 0.231509, 0.265277, 0.322617, 0.422648, 0.601061, 0.91965", \
            "0.162117, 0.166221, 0.172887, 0.183213, 0.198609, 0.22141, 0.256376, 0.314177, 0.414045, 0.592203, 0.910989" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.107072, 0.109408, 0.113241, 0.119286, 0.128515, 0.142337, 0.16294, 0.195861, 0.249233, 0.341882, 0.506758", \
            "0.109386, 0.111722, 0.115554, 0.121599, 0.130832, 0.144661, 0.165303, 0.198167, 0.251544, 0.344193, 0.509069", \
            "0.113512, 0.115845, 0.119672, 0.125712, 0.134941, 0.148773, 0.169461, 0.202252, 0.255639, 0.348282, 0.513163", \
            "0.120885, 0.123213, 0.127032, 0.133061, 0.142275, 0.156099, 0.176837, 0.209553, 0.262937, 0.355598, 0.520486", \
            "0.13371, 0.136034, 0.139842, 0.145852, 0.155043, 0.168848, 0.189627, 0.222338, 0.275738, 0.368358, 0.533227", \
            "0.155597, 0.15791, 0.161701, 0.167684, 0.17684, 0.190622, 0.211434, 0.244185, 0.297625, 0.389319, 0.555178", \
            "0.192728, 0.195032, 0.198809, 0.204774, 0.213918, 0.22771, 0.248582, 0.281415, 0.334929, 0.427045, 0.592487", \
            "0.247508, 0.250092, 0.254289, 0.260811, 0.270604, 0.285086, 0.306521, 0.33975, 0.393476, 0.48599, 0.651079", \
            "0.321043, 0.324055, 0.328948, 0.336514, 0.347676, 0.363661, 0.386692, 0.421458, 0.476439, 0.569514, 0.734368", \
            "0.421944, 0.425422, 0.431096, 0.439921, 0.452974, 0.471376, 0.496817, 0.533665, 0.590121, 0.68437, 0.849961", \
            "0.565183, 0.569137, 0.57561, 0.585739, 0.600849, 0.622263, 0.651354, 0.691456, 0.750227, 0.845586, 1.01155" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0236733, 0.0260344, 0.0301845, 0.0375178, 0.050603, 0.0743429, 0.117579, 0.196543, 0.337497, 0.590853, 1.04545", \
            "0.0236746, 0.0260338, 0.030188, 0.0375174, 0.0506048, 0.0743412, 0.117579, 0.196543, 0.337496, 0.590851, 1.04545", \
            "0.0236761, 0.0260359, 0.0301872, 0.0375195, 0.0506055, 0.0743453, 0.117579, 0.196543, 0.337497, 0.59083, 1.04548", \
            "0.0236769, 0.026031, 0.0301901, 0.0375241, 0.0506173, 0.0743562, 0.117586, 0.196535, 0.337494, 0.59087, 1.04547", \
            "0.0236907, 0.026059, 0.0302207, 0.0375649, 0.0506625, 0.0743918, 0.117604, 0.196545, 0.337498, 0.590842, 1.04548", \
            "0.0241039, 0.0264468, 0.030582, 0.0378771, 0.0509075, 0.0745505, 0.117674, 0.196565, 0.337497, 0.590727, 1.04548", \
            "0.0260099, 0.0283605, 0.0324888, 0.039786, 0.0526261, 0.0758126, 0.118341, 0.196722, 0.337515, 0.590726, 1.04548", \
            "0.0286211, 0.030965, 0.0350612, 0.0421697, 0.0547677, 0.0776982, 0.120081, 0.197982, 0.338114, 0.590749, 1.04548", \
            "0.032518, 0.0348953, 0.0389705, 0.0459469, 0.0581743, 0.080368, 0.121669, 0.199125, 0.339279, 0.591771, 1.04563", \
            "0.0378736, 0.0403946, 0.0445923, 0.0515467, 0.0633925, 0.0846894, 0.124592, 0.200513, 0.339958, 0.59282, 1.04688", \
            "0.0445461, 0.0474195, 0.0520704, 0.0593948, 0.0711663, 0.0915334, 0.129611, 0.203347, 0.341059, 0.593309, 1.04794" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0212614, 0.022833, 0.0254865, 0.029855, 0.0370928, 0.0492557, 0.0701235, 0.107208, 0.174033, 0.297069, 0.521129", \
            "0.0212533, 0.0228382, 0.0254812, 0.029851, 0.0370972, 0.049255, 0.0701155, 0.107232, 0.174031, 0.297147, 0.521084", \
            "0.021258, 0.0228382, 0.0254872, 0.029859, 0.0370958, 0.0492561, 0.0701055, 0.107226, 0.174023, 0.297038, 0.52111", \
            "0.0212642, 0.0228408, 0.0254922, 0.0298689, 0.0371039, 0.0492658, 0.0701043, 0.107226, 0.17403, 0.297055, 0.521129", \
            "0.0212703, 0.0228495, 0.0255027, 0.0298831, 0.037135, 0.0492945, 0.0701215, 0.107224, 0.174035, 0.297152, 0.521121", \
            "0.0213002, 0.0228888, 0.0255533, 0.0299558, 0.0372179, 0.0493701, 0.0701741, 0.107251, 0.174041, 0.296954, 0.521108", \
            "0.0217403, 0.0233188, 0.0259839, 0.0303702, 0.0375993, 0.049688, 0.0703992, 0.107402, 0.174094, 0.296951, 0.521133", \
            "0.0254947, 0.027117, 0.0297678, 0.0340366, 0.0409717, 0.0524902, 0.0724371, 0.108617, 0.174651, 0.297116, 0.521172", \
            "0.0308208, 0.0326905, 0.0356817, 0.040269, 0.0472679, 0.0584983, 0.0778292, 0.113076, 0.177727, 0.298498, 0.521417", \
            "0.0372033, 0.0393899, 0.0428981, 0.0482406, 0.0560132, 0.0674266, 0.0859225, 0.119492, 0.182445, 0.301687, 0.523102", \
            "0.0444707, 0.0469922, 0.0510668, 0.0573086, 0.0663655, 0.0790304, 0.0975666, 0.129381, 0.189286, 0.305521, 0.525463" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__buf_4") {
    area : 11.2608;
    cell_leakage_power : 0.00296948;
    leakage_power () {
      value : 0.00247636;
      when : "!A";
    }
    leakage_power () {
      value : 0.00346261;
      when : "A";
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
      capacitance : 0.00297664;
      rise_capacitance : 0.00299915;
      fall_capacitance : 0.00295414;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      max_capacitance : 0.167;
      max_transition : 1.5;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0270449, 0.0277216, 0.0289365, 0.0311096, 0.0349957, 0.0419245, 0.0540491, 0.0761399, 0.11427, 0.181659, 0.290336", \
            "0.02701, 0.0276865, 0.0289013, 0.0310741, 0.0349605, 0.0418901, 0.0540258, 0.0761056, 0.11424, 0.181632, 0.290398", \
            "0.0269548, 0.0276314, 0.0288462, 0.031019, 0.0349051, 0.0418368, 0.0539863, 0.0760442, 0.114179, 0.181578, 0.290495", \
            "0.0268756, 0.0275521, 0.0287667, 0.0309394, 0.0348249, 0.041755, 0.053922, 0.0726635, 0.11407, 0.18148, 0.290646", \
            "0.0267683, 0.0274448, 0.0286591, 0.0308313, 0.0347146, 0.0416379, 0.0538128, 0.0730272, 0.11387, 0.181296, 0.290875", \
            "0.0266397, 0.0273141, 0.0285246, 0.0306884, 0.0345541, 0.0414431, 0.0535921, 0.0734139, 0.113491, 0.180951, 0.291204", \
            "0.0266144, 0.0272755, 0.0284626, 0.0305871, 0.0343904, 0.0411896, 0.0532579, 0.07378, 0.112932, 0.180433, 0.291792", \
            "0.0268206, 0.0274651, 0.0286239, 0.0307015, 0.0344311, 0.0411247, 0.0530791, 0.0741944, 0.112464, 0.179961, 0.293139", \
            "0.0274231, 0.0280499, 0.0291788, 0.0312073, 0.0348592, 0.0414382, 0.0532467, 0.0745085, 0.108966, 0.179726, 0.295513", \
            "0.028694, 0.0293008, 0.0303966, 0.0323721, 0.0359421, 0.0423997, 0.0540424, 0.0751399, 0.112451, 0.17998, 0.298414", \
            "0.0310632, 0.0316447, 0.0327, 0.0346139, 0.0380935, 0.0444208, 0.0558834, 0.0767534, 0.114051, 0.180064, 0.301029" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0382027, 0.0375701, 0.036444, 0.0344527, 0.0309319, 0.0246603, 0.0132779, -0.00540169, -0.0417997, -0.107881, -0.235713", \
            "0.0381296, 0.0374956, 0.0363701, 0.0343805, 0.0308605, 0.0245922, 0.0132241, -0.00549355, -0.0418906, -0.107969, -0.235699", \
            "0.0380344, 0.0374007, 0.0362747, 0.0342851, 0.0307662, 0.0245017, 0.0131533, -0.0056276, -0.0420212, -0.108097, -0.235664", \
            "0.0379213, 0.0372877, 0.0361616, 0.0341717, 0.0306541, 0.0243914, 0.0130683, -0.00973987, -0.0422049, -0.108275, -0.235584", \
            "0.037814, 0.0371805, 0.0360543, 0.0340647, 0.0305455, 0.0242843, 0.0129875, -0.00945501, -0.0424312, -0.10849, -0.235408", \
            "0.0377567, 0.037123, 0.0359965, 0.0340059, 0.0304834, 0.0242165, 0.0129405, -0.00901619, -0.0426942, -0.10873, -0.235077", \
            "0.037806, 0.0371704, 0.0360395, 0.0340411, 0.0305033, 0.0242123, 0.0129377, -0.0084162, -0.0430031, -0.108995, -0.234497", \
            "0.0381704, 0.0375226, 0.0363721, 0.0343398, 0.0307501, 0.0243873, 0.0130591, -0.00772912, -0.0432799, -0.109215, -0.233416", \
            "0.0392967, 0.0386201, 0.0374221, 0.0353183, 0.0316277, 0.025136, 0.0136719, -0.00693589, -0.0463196, -0.109139, -0.231533", \
            "0.0412822, 0.0405635, 0.0392977, 0.0370919, 0.033263, 0.0266009, 0.0149463, -0.00580155, -0.0427465, -0.108492, -0.228987", \
            "0.0445677, 0.0437999, 0.0424513, 0.0401152, 0.0361018, 0.0292135, 0.0173083, -0.00370028, -0.0406615, -0.10776, -0.226222" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.12115, 0.122803, 0.125633, 0.130354, 0.138047, 0.150362, 0.16998, 0.202044, 0.255387, 0.348343, 0.513453", \
            "0.123326, 0.124979, 0.127809, 0.13253, 0.140223, 0.152539, 0.172157, 0.204212, 0.257558, 0.350514, 0.515624", \
            "0.126923, 0.128576, 0.131406, 0.136126, 0.143818, 0.156134, 0.175751, 0.207776, 0.261127, 0.35409, 0.519203", \
            "0.132929, 0.134581, 0.13741, 0.14213, 0.149821, 0.162133, 0.181739, 0.213762, 0.267076, 0.36005, 0.525175", \
            "0.142841, 0.144492, 0.147321, 0.15204, 0.159726, 0.172024, 0.1916, 0.223579, 0.276886, 0.369871, 0.535026", \
            "0.159158, 0.160807, 0.163631, 0.168337, 0.176, 0.188249, 0.207744, 0.239633, 0.292916, 0.385935, 0.551167", \
            "0.185182, 0.186831, 0.189652, 0.194347, 0.20198, 0.214171, 0.233578, 0.265366, 0.3186, 0.411658, 0.577016", \
            "0.216369, 0.218144, 0.221168, 0.22617, 0.23422, 0.24691, 0.266821, 0.299016, 0.352332, 0.44536, 0.610787", \
            "0.248064, 0.250021, 0.253343, 0.258804, 0.2675, 0.280992, 0.301738, 0.334613, 0.388474, 0.482006, 0.647437", \
            "0.274403, 0.27661, 0.280356, 0.286494, 0.296181, 0.310946, 0.333081, 0.367171, 0.421677, 0.515165, 0.681025", \
            "0.284915, 0.287401, 0.291637, 0.298613, 0.309641, 0.326289, 0.350603, 0.386725, 0.442557, 0.536319, 0.701848" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.157868, 0.159512, 0.162315, 0.166924, 0.174242, 0.185385, 0.201716, 0.225722, 0.260787, 0.314999, 0.402562", \
            "0.160429, 0.162074, 0.164875, 0.169486, 0.176805, 0.187954, 0.204299, 0.228284, 0.263353, 0.317565, 0.405186", \
            "0.164808, 0.166451, 0.169251, 0.173861, 0.181179, 0.192328, 0.208688, 0.23263, 0.267707, 0.321922, 0.409624", \
            "0.172351, 0.173993, 0.176789, 0.181395, 0.188709, 0.199853, 0.216221, 0.239857, 0.275178, 0.329399, 0.417232", \
            "0.185164, 0.186805, 0.189599, 0.1942, 0.201506, 0.212642, 0.229005, 0.252782, 0.287965, 0.342192, 0.430207", \
            "0.206827, 0.208467, 0.211259, 0.215857, 0.223154, 0.234272, 0.250617, 0.274479, 0.309578, 0.363816, 0.452069", \
            "0.244049, 0.245685, 0.248472, 0.253061, 0.26034, 0.271427, 0.287733, 0.311613, 0.346693, 0.400962, 0.489503", \
            "0.306057, 0.30769, 0.310468, 0.315039, 0.322293, 0.33335, 0.349636, 0.373532, 0.408667, 0.463013, 0.551843", \
            "0.397131, 0.398965, 0.402079, 0.40719, 0.415246, 0.427372, 0.444858, 0.469876, 0.505796, 0.560646, 0.649833", \
            "0.520194, 0.522294, 0.525865, 0.53174, 0.54104, 0.555095, 0.57525, 0.603332, 0.642253, 0.699638, 0.790494", \
            "0.689524, 0.691912, 0.695977, 0.70268, 0.713335, 0.729555, 0.753031, 0.785625, 0.829219, 0.890532, 0.984129" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0293098, 0.0306607, 0.0330194, 0.0370839, 0.0440686, 0.0561669, 0.0774995, 0.116462, 0.187277, 0.316901, 0.551625", \
            "0.0293079, 0.0306569, 0.0330189, 0.0370828, 0.0440712, 0.0561654, 0.0774995, 0.116448, 0.187274, 0.316907, 0.551627", \
            "0.0293075, 0.030655, 0.0330168, 0.0370841, 0.0440683, 0.056167, 0.0775025, 0.116463, 0.187277, 0.316906, 0.551627", \
            "0.0293105, 0.0306564, 0.0330189, 0.037083, 0.0440707, 0.0561653, 0.0775056, 0.116417, 0.187276, 0.316908, 0.551628", \
            "0.0293098, 0.0306591, 0.033019, 0.0370825, 0.0440738, 0.0561756, 0.0775182, 0.116433, 0.187288, 0.316904, 0.551627", \
            "0.0293159, 0.0306681, 0.0330298, 0.0370995, 0.0441018, 0.0562169, 0.0775722, 0.116481, 0.187312, 0.316914, 0.551627", \
            "0.0300825, 0.0314126, 0.0337377, 0.0377566, 0.0446929, 0.056717, 0.0779591, 0.116724, 0.187422, 0.316941, 0.55163", \
            "0.0333042, 0.0346796, 0.0370508, 0.0411136, 0.0480083, 0.0598441, 0.0806655, 0.118614, 0.188385, 0.317191, 0.551652", \
            "0.0379166, 0.0393522, 0.0418222, 0.0459776, 0.0529047, 0.0645683, 0.0848684, 0.122057, 0.190964, 0.318759, 0.552295", \
            "0.0441482, 0.0457393, 0.0484325, 0.0528723, 0.0600431, 0.0716903, 0.0914174, 0.127289, 0.194279, 0.320735, 0.553668", \
            "0.0518298, 0.053645, 0.056723, 0.0617442, 0.0696191, 0.0817613, 0.101205, 0.135555, 0.199976, 0.323636, 0.554982" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0300928, 0.0311908, 0.0330524, 0.0361141, 0.0409948, 0.0486401, 0.0607428, 0.0808648, 0.114845, 0.175324, 0.286341", \
            "0.0300913, 0.0311907, 0.0330524, 0.0361149, 0.0409993, 0.0486398, 0.0607375, 0.0808609, 0.11484, 0.175313, 0.286338", \
            "0.0300931, 0.0311923, 0.033053, 0.0361194, 0.0409943, 0.0486434, 0.060741, 0.0808742, 0.114838, 0.175322, 0.286323", \
            "0.0300952, 0.0311918, 0.0330549, 0.0361187, 0.0409946, 0.0486433, 0.0607388, 0.0807728, 0.114845, 0.175313, 0.286306", \
            "0.0300926, 0.0311874, 0.0330541, 0.0361185, 0.041002, 0.0486495, 0.0607538, 0.0807749, 0.114843, 0.175324, 0.286286", \
            "0.0300955, 0.0311923, 0.0330565, 0.036124, 0.041011, 0.0486702, 0.0607837, 0.0808042, 0.11487, 0.175333, 0.28626", \
            "0.0301075, 0.0312076, 0.0330767, 0.0361467, 0.0410531, 0.0487335, 0.0608742, 0.0808948, 0.114945, 0.175371, 0.286243", \
            "0.0306569, 0.0317629, 0.0336287, 0.0367067, 0.0416083, 0.0492837, 0.0613812, 0.0813105, 0.115231, 0.175536, 0.286292", \
            "0.036525, 0.0376969, 0.0396642, 0.0428637, 0.0478616, 0.0554262, 0.0669697, 0.0857628, 0.118182, 0.177263, 0.287068", \
            "0.0445627, 0.0458958, 0.0481605, 0.0518487, 0.0575943, 0.0660872, 0.0782759, 0.0968262, 0.127885, 0.18477, 0.291586", \
            "0.0543138, 0.0558359, 0.0584277, 0.0626701, 0.0693281, 0.0792471, 0.0932002, 0.112757, 0.142807, 0.196689, 0.299967" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__fill_1") {
    area : 1.2512;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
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
  }
  cell ("ostrack_t272__fill_2") {
    area : 2.5024;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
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
  }
  cell ("ostrack_t272__fill_4") {
    area : 5.0048;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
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
  }
  cell ("ostrack_t272__tap_1") {
    area : 1.2512;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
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
  }
  cell ("ostrack_t272__tiehi_1") {
    area : 3.7536;
    cell_leakage_power : 1.07726e-07;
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
    pin ("HI") {
      direction : output;
      function : "1";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
    }
  }
  cell ("ostrack_t272__tielo_1") {
    area : 3.7536;
    cell_leakage_power : 3.27863e-08;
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
    pin ("LO") {
      direction : output;
      function : "0";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
    }
  }
}

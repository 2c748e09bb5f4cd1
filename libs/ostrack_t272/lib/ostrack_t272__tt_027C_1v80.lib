/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80 format 2 n_index 11
 * tool char.py b406f57f21ad218cc390c2566c29d6bfd094cd408da726c3ea4d2785828d4ee5
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec a2708aba45b59dc653d5688b9478269da1b2902c37aa0939410878477f85d63f
 * tool spice.py f53d8938f8c02338a280079aaccaafb999fe5f96d7c2d4f0f0111bf505cd17a0
 * cell ostrack_t272__buf_1 spec d6688e43733498698231693e424dc47fab963a228b32d4291a83f7bed80e6b52 pex a9ee8d6994bd089efc508687667a2d1ecb2ce12c0a011d6e2af80552805d8be9
 * cell ostrack_t272__buf_2 spec 30f0a9163dd2bc4cb39d790a81635810355a76a27d4f8b9c1e183faf7bfc2e4c pex 23f88e44c37425fb18bbdb5f719f1667925f52c6ad498b4e069f157b89240625
 * cell ostrack_t272__buf_4 spec 67268b00bda05002a7785f8dcb4ea6729e399128fd4f8118afa919ca5f9b09ce pex 4ec75014a50067ca59a8450fd33f64d38b718adc676c5ae5a32790a736417793
 * cell ostrack_t272__fill_1 spec 8ca810cc24defd36457ada968ecc2b9df0060ee11b00d84a52ce70849c0bb20b pex d4241ddc6d6b770654dc86ff6be7bff25ba4198c7accda25971ae570d26001e5
 * cell ostrack_t272__fill_2 spec 10805f5b6e7b57fc09feb8c39ed8123a8aa6b6d6b100c0fed7aeac4027920c80 pex 2d4b29bf2da1d81f8df8bdbc8b09dbc1605d2d6f6f440e26902a3c5afc747e6b
 * cell ostrack_t272__fill_4 spec 9181a96719f1fda3a6e10cee75ca61bc2ecb63ec4b0ddb9645c5bd221e80065a pex c38fc66485b39f806ae384dcac3b3d597f4ef73381efaf3192ac10113237cdcb
 * cell ostrack_t272__tap_1 spec 186db4a424cc86c2de31764faa712d01782964536f7346065e237e28a1c724db pex d70c55931c4d71cb34b6a496dd55053e2f9f25f93aeb1f5e02be595b58c5e461
 * cell ostrack_t272__tiehi_1 spec 99ee9281073d660b3d3ba9f8ebf04eaa7260f6a790154bab96738d355fab05d2 pex b3180b8db1954ee44cc98fc669dc8b33731101a3e446c911e44be46b00e06fcf
 * cell ostrack_t272__tielo_1 spec 35273b1d9cedc1b200c1d3ce180d68eaf51820f51bb68be546896568526b633a pex bb49e0a85bfb122ad88142b2c257f1a4cec4a46a8d795d32b1eac5d7b2e8332a
 * all 93e5847032635cb2469420f2133d35b689e071ac2c5e80be151fcc1ea0c2818c
 * output library 4373142dd82b6b360374265e0ec831715e4347692eff2dc38ba97b7b99720dc3
 * output cell ostrack_t272__buf_1 3b69976f34468b9241331f721bf52b2056b2365aec34d4286c0b51bba00e0809
 * output cell ostrack_t272__buf_2 3029dd6b04ae65534cef83b8b30c6d69a2611371065aa78c59ee81dc0838ba20
 * output cell ostrack_t272__buf_4 06491b465ca5c85619f53f20f4d8b7cdb6250da0fc18d46bb2f849bf2ca9deb6
 * output cell ostrack_t272__fill_1 470222a2bd83dc2da0b88a7491194f2adc70dec4021dd854c64085b81383268b
 * output cell ostrack_t272__fill_2 df7fb4a7f0a450d301cee9fde50201611b67b77e2cfd54fe222445d8fe5866d8
 * output cell ostrack_t272__fill_4 71d71f4de1b36550da2b1af94dce51b5ec5a014afbcafd003908a80dac4f5ed8
 * output cell ostrack_t272__tap_1 b8862b9be6331b70f3c8ed9d9273574781e6420ceb3fd1916df741498a1c3cb1
 * output cell ostrack_t272__tiehi_1 6d16ebcb8ef4dcad6abf32197edb1f08e24ab7ae485d572c6ea67e3f84617782
 * output cell ostrack_t272__tielo_1 cb7d7f8510f547c47899581869094b3c5d09e4b3ff66648ec2556122dee58138
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V
 * slew index (ns, 20-80 %, input ramp linear): 0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5
 * load index (pF): 0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167
 * grids (spec.yaml liberty): the kit hd tt_025C_1v80 grid, slews 0.01..1.5 ns, loads 0.0005..0.166636 pF, geometric;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 1.5 ns (library default and every pin), max_capacitance 0.167 pF, max_fanout 10 (library defaults);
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
  default_max_fanout : 10;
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
    cell_leakage_power : 0.00124247;
    leakage_power () {
      value : 0.00124247;
      when : "!A";
    }
    leakage_power () {
      value : 0.00124247;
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
      capacitance : 0.00334562;
      rise_capacitance : 0.00345324;
      fall_capacitance : 0.00323799;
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
      max_capacitance : 0.121;
      max_transition : 1.5;
      max_fanout : 10;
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
            "0.00771122, 0.0084594, 0.00977434, 0.0120469, 0.0159562, 0.0227022, 0.0344851, 0.0554732, 0.0926344, 0.159252, 0.278781", \
            "0.00761404, 0.00836169, 0.00967606, 0.0119489, 0.0158606, 0.0226097, 0.0343948, 0.0553832, 0.0925434, 0.159159, 0.278688", \
            "0.00748009, 0.00822524, 0.00953577, 0.0118077, 0.0157159, 0.0224696, 0.0342609, 0.055253, 0.0924147, 0.159031, 0.278559", \
            "0.00730047, 0.00803873, 0.00933842, 0.0115978, 0.0154994, 0.0222598, 0.0340666, 0.055073, 0.0922438, 0.158865, 0.278395", \
            "0.00706213, 0.00778735, 0.0090686, 0.011308, 0.0152, 0.0219721, 0.0338094, 0.054848, 0.0920422, 0.158678, 0.278217", \
            "0.00684689, 0.00755776, 0.00881865, 0.0110349, 0.0149095, 0.0216855, 0.0335504, 0.0546267, 0.0918526, 0.15851, 0.278061", \
            "0.00673338, 0.00742958, 0.00866927, 0.010859, 0.0147126, 0.021477, 0.0333581, 0.0544692, 0.0917311, 0.158417, 0.277985", \
            "0.00681833, 0.00749994, 0.00871815, 0.0108803, 0.014706, 0.0214501, 0.0333314, 0.0544685, 0.091766, 0.158485, 0.278074", \
            "0.00723571, 0.00790361, 0.00910042, 0.0112338, 0.0150248, 0.021745, 0.03361, 0.0547689, 0.0920834, 0.158838, 0.27845", \
            "0.00820534, 0.00885956, 0.0100357, 0.0121389, 0.015893, 0.0225741, 0.0344139, 0.0555721, 0.0929005, 0.159688, 0.279327", \
            "0.0101126, 0.010753, 0.011907, 0.0139791, 0.0176924, 0.0243284, 0.0361319, 0.0572386, 0.0945892, 0.161413, 0.281084" \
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
            "0.0176058, 0.0170532, 0.016037, 0.0141581, 0.0106795, 0.00430002, -0.00723002, -0.0280808, -0.0651532, -0.131723, -0.251271", \
            "0.0173939, 0.0168408, 0.0158243, 0.0139459, 0.0104687, 0.00409122, -0.00743769, -0.0282883, -0.0653606, -0.13193, -0.251479", \
            "0.0171502, 0.0165953, 0.0155765, 0.0136968, 0.0102205, 0.00384536, -0.0076814, -0.0285308, -0.065603, -0.132173, -0.251722", \
            "0.0169012, 0.0163426, 0.0153188, 0.0134346, 0.0099576, 0.00358611, -0.00793548, -0.028781, -0.0658509, -0.13242, -0.251968", \
            "0.0166791, 0.016114, 0.0150819, 0.0131903, 0.00971241, 0.00334805, -0.00816089, -0.0289953, -0.066058, -0.132622, -0.252168", \
            "0.0165014, 0.0159275, 0.0148845, 0.0129843, 0.00950773, 0.00316065, -0.00832568, -0.0291378, -0.0661842, -0.132738, -0.252278", \
            "0.0164617, 0.0158759, 0.0148174, 0.0129026, 0.00942138, 0.00308551, -0.00837556, -0.0291598, -0.0661846, -0.132723, -0.252255", \
            "0.0166672, 0.0160684, 0.0149925, 0.0130579, 0.00956173, 0.00322563, -0.00821985, -0.0289793, -0.0659815, -0.132522, -0.252023", \
            "0.0172444, 0.0166332, 0.0155386, 0.0135811, 0.0100628, 0.00371402, -0.00772663, -0.0284904, -0.0654512, -0.131968, -0.251463", \
            "0.0184156, 0.0177907, 0.0166765, 0.0146927, 0.0111457, 0.00477457, -0.00667342, -0.0274103, -0.0643734, -0.130865, -0.250353", \
            "0.0205578, 0.0199184, 0.0187814, 0.0167672, 0.0131856, 0.00678237, -0.00468614, -0.0254234, -0.0623889, -0.128849, -0.248325" \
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
            "0.0813895, 0.0857054, 0.0930586, 0.105435, 0.126293, 0.162021, 0.2243, 0.335273, 0.531531, 0.883332, 1.51497", \
            "0.0833828, 0.0876958, 0.0950476, 0.107425, 0.128292, 0.164039, 0.226325, 0.3373, 0.533554, 0.885352, 1.51698", \
            "0.0867478, 0.0910499, 0.0983851, 0.110739, 0.131612, 0.167379, 0.229694, 0.340686, 0.536949, 0.888741, 1.52039", \
            "0.0924631, 0.0967339, 0.10402, 0.116315, 0.137154, 0.172954, 0.235343, 0.346404, 0.542699, 0.894532, 1.52619", \
            "0.101732, 0.105947, 0.113153, 0.12536, 0.146151, 0.182013, 0.24455, 0.355763, 0.55219, 0.90409, 1.53578", \
            "0.11448, 0.118712, 0.125913, 0.138086, 0.158834, 0.194725, 0.257409, 0.368822, 0.5654, 0.917425, 1.54918", \
            "0.127739, 0.132092, 0.139484, 0.15194, 0.17314, 0.209263, 0.272031, 0.383598, 0.580378, 0.93253, 1.56438", \
            "0.139907, 0.144379, 0.151909, 0.164464, 0.185605, 0.221995, 0.285636, 0.397453, 0.594387, 0.946688, 1.57859", \
            "0.147189, 0.151889, 0.15971, 0.172557, 0.193863, 0.230171, 0.293517, 0.406204, 0.603853, 0.956281, 1.58832", \
            "0.143219, 0.148293, 0.156611, 0.170014, 0.191771, 0.228216, 0.291392, 0.403793, 0.602031, 0.955428, 1.58755", \
            "0.116909, 0.122595, 0.131741, 0.146117, 0.168803, 0.205841, 0.269131, 0.38141, 0.579394, 0.933287, 1.56655" \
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
            "0.0913255, 0.0946159, 0.100005, 0.108572, 0.122064, 0.143693, 0.179626, 0.242309, 0.352731, 0.55066, 0.905887", \
            "0.0933373, 0.0966258, 0.102014, 0.110583, 0.124081, 0.145716, 0.181652, 0.244337, 0.35476, 0.552689, 0.907917", \
            "0.0971985, 0.100481, 0.105861, 0.114425, 0.127924, 0.149566, 0.18551, 0.248199, 0.358621, 0.556553, 0.911777", \
            "0.104419, 0.107689, 0.113052, 0.121602, 0.1351, 0.156746, 0.192704, 0.255404, 0.365831, 0.563765, 0.918988", \
            "0.117214, 0.120464, 0.125805, 0.134336, 0.147837, 0.169504, 0.205499, 0.268228, 0.378676, 0.576624, 0.931852", \
            "0.138971, 0.142203, 0.147526, 0.156054, 0.169584, 0.191322, 0.227384, 0.290179, 0.400669, 0.598642, 0.953891", \
            "0.173608, 0.176962, 0.18244, 0.191147, 0.204873, 0.226801, 0.263013, 0.325908, 0.436461, 0.63447, 0.989742", \
            "0.220944, 0.224632, 0.230593, 0.239958, 0.254509, 0.277368, 0.314317, 0.377429, 0.488038, 0.686053, 1.04137", \
            "0.285294, 0.289543, 0.296291, 0.306594, 0.322163, 0.346016, 0.383928, 0.448099, 0.559196, 0.757214, 1.11253", \
            "0.375229, 0.38019, 0.38804, 0.399855, 0.417068, 0.442438, 0.481557, 0.546292, 0.657986, 0.856887, 1.21215", \
            "0.505689, 0.511421, 0.520545, 0.534253, 0.553942, 0.581732, 0.622741, 0.688574, 0.800437, 0.99948, 1.35591" \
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
            "0.0295115, 0.034027, 0.0421814, 0.0569593, 0.0837432, 0.132161, 0.218931, 0.375296, 0.652756, 1.15068, 2.04521", \
            "0.0295127, 0.0340261, 0.0421816, 0.05696, 0.0837464, 0.13216, 0.218932, 0.375276, 0.652778, 1.15067, 2.0452", \
            "0.0295227, 0.0340309, 0.0421861, 0.0569481, 0.0837405, 0.13216, 0.218932, 0.375267, 0.652796, 1.15068, 2.04513", \
            "0.0295366, 0.034055, 0.042215, 0.0569683, 0.0837603, 0.132166, 0.218934, 0.375271, 0.652783, 1.15065, 2.04496", \
            "0.0296404, 0.0341502, 0.0422991, 0.057031, 0.083792, 0.132172, 0.218937, 0.375329, 0.652783, 1.15068, 2.04515", \
            "0.0306004, 0.035, 0.0429397, 0.0574386, 0.0839851, 0.132235, 0.218946, 0.375281, 0.652775, 1.15068, 2.04508", \
            "0.0320397, 0.0365089, 0.0445705, 0.059243, 0.0854769, 0.133154, 0.219175, 0.375344, 0.652788, 1.15069, 2.0451", \
            "0.033971, 0.0383463, 0.0461877, 0.0604115, 0.0865233, 0.134586, 0.220647, 0.376213, 0.652774, 1.15066, 2.0453", \
            "0.0368767, 0.0411618, 0.0487978, 0.0625883, 0.0879947, 0.135118, 0.221417, 0.377467, 0.654228, 1.15088, 2.04528", \
            "0.0412287, 0.0454116, 0.052778, 0.0660875, 0.0906184, 0.136621, 0.221824, 0.377884, 0.655466, 1.15246, 2.04573", \
            "0.0475565, 0.0517598, 0.0589572, 0.071698, 0.0951825, 0.139699, 0.223425, 0.37837, 0.655772, 1.15378, 2.04718" \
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
            "0.0226115, 0.025304, 0.0299879, 0.0380688, 0.0521363, 0.0770913, 0.122104, 0.204681, 0.35314, 0.620789, 1.10133", \
            "0.0226057, 0.025307, 0.0299919, 0.0380683, 0.0521392, 0.0770973, 0.122099, 0.204674, 0.353135, 0.62079, 1.10131", \
            "0.022616, 0.0253159, 0.0300006, 0.0380804, 0.0521452, 0.0770959, 0.122109, 0.204681, 0.353138, 0.620796, 1.10132", \
            "0.0226376, 0.0253383, 0.0300255, 0.0381024, 0.0521617, 0.0771062, 0.122112, 0.204673, 0.353141, 0.620796, 1.10134", \
            "0.0226885, 0.0253916, 0.0300852, 0.0381653, 0.0522106, 0.0771331, 0.122109, 0.204678, 0.353139, 0.620794, 1.10132", \
            "0.0228745, 0.0255716, 0.0302665, 0.0383221, 0.0523352, 0.0771922, 0.122144, 0.204692, 0.353137, 0.620798, 1.10134", \
            "0.0245043, 0.0271174, 0.0316514, 0.0394568, 0.0531685, 0.0777139, 0.122402, 0.204782, 0.353159, 0.620751, 1.10135", \
            "0.02788, 0.0304745, 0.0349713, 0.0427221, 0.0563008, 0.0804363, 0.124176, 0.205476, 0.353279, 0.620683, 1.10135", \
            "0.0329255, 0.0355821, 0.039998, 0.0474301, 0.0604446, 0.0839035, 0.127171, 0.207838, 0.354567, 0.620859, 1.10134", \
            "0.0390754, 0.0420723, 0.0468673, 0.0543576, 0.066833, 0.0891465, 0.13082, 0.210107, 0.35646, 0.622418, 1.10187", \
            "0.0461085, 0.0495979, 0.0550973, 0.063344, 0.0758876, 0.0971482, 0.136669, 0.213462, 0.357822, 0.623869, 1.10347" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__buf_2") {
    area : 8.7584;
    cell_leakage_power : 0.00176556;
    leakage_power () {
      value : 0.00160331;
      when : "!A";
    }
    leakage_power () {
      value : 0.0019278;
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
      capacitance : 0.00306354;
      rise_capacitance : 0.00314248;
      fall_capacitance : 0.0029846;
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
      max_fanout : 10;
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
            "0.0132824, 0.0140023, 0.015289, 0.0175699, 0.0215802, 0.0285767, 0.0406989, 0.0620265, 0.0993937, 0.166166, 0.285841", \
            "0.0132187, 0.0139386, 0.0152247, 0.0175053, 0.021519, 0.028513, 0.0406387, 0.0619693, 0.0993369, 0.166107, 0.285782", \
            "0.0131272, 0.0138466, 0.0151317, 0.0174102, 0.0214202, 0.0284107, 0.0405378, 0.0618737, 0.0992456, 0.166018, 0.285692", \
            "0.0130031, 0.0137213, 0.0150039, 0.0172753, 0.0212717, 0.0282458, 0.0403669, 0.0617125, 0.0990985, 0.165881, 0.285562", \
            "0.0128405, 0.0135531, 0.0148247, 0.0170754, 0.0210394, 0.0279767, 0.0400817, 0.0614452, 0.0988673, 0.165682, 0.285385", \
            "0.0126583, 0.0133549, 0.0146007, 0.0168129, 0.0207273, 0.0276154, 0.0396971, 0.0610829, 0.0985606, 0.165431, 0.285177", \
            "0.0125617, 0.0132411, 0.0144586, 0.0166296, 0.0204883, 0.0273232, 0.0393573, 0.0607422, 0.0982642, 0.165195, 0.284995", \
            "0.0126602, 0.0133223, 0.0145129, 0.0166422, 0.0204444, 0.0272117, 0.0391872, 0.0605422, 0.0981089, 0.16507, 0.28493", \
            "0.0131021, 0.0137473, 0.0149119, 0.0169998, 0.020743, 0.027437, 0.0393474, 0.0606428, 0.0982026, 0.165193, 0.285114", \
            "0.0141144, 0.0147441, 0.0158816, 0.0179286, 0.0216118, 0.0282273, 0.0400491, 0.0612769, 0.0987972, 0.165787, 0.285757", \
            "0.0160955, 0.0167082, 0.0178178, 0.019821, 0.0234411, 0.0299714, 0.0416923, 0.0628205, 0.10024, 0.167251, 0.287233" \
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
            "0.023482, 0.0229098, 0.021884, 0.0200403, 0.01669, 0.0105408, -0.00072293, -0.0213469, -0.0582659, -0.124739, -0.244249", \
            "0.0233318, 0.0227595, 0.0217334, 0.0198898, 0.0165408, 0.0103939, -0.00086714, -0.0214897, -0.0584089, -0.124883, -0.244394", \
            "0.0231441, 0.022571, 0.0215435, 0.0196984, 0.0163479, 0.0102016, -0.00105682, -0.021677, -0.0585952, -0.12507, -0.244581", \
            "0.0229329, 0.0223584, 0.0213278, 0.0194777, 0.016121, 0.00997088, -0.00128618, -0.021902, -0.0588166, -0.125289, -0.244799", \
            "0.0227306, 0.0221535, 0.0211174, 0.0192576, 0.0158865, 0.00972468, -0.00153308, -0.0221396, -0.0590431, -0.125507, -0.245011", \
            "0.0225648, 0.0219808, 0.0209338, 0.0190553, 0.0156603, 0.0094786, -0.00178012, -0.0223669, -0.059244, -0.125687, -0.245175", \
            "0.0224997, 0.0219013, 0.0208306, 0.0189189, 0.015484, 0.00927103, -0.00199062, -0.0225477, -0.0593803, -0.125783, -0.245241", \
            "0.0227244, 0.0221062, 0.0210049, 0.019048, 0.0155574, 0.00929073, -0.00199962, -0.0225472, -0.0593421, -0.125701, -0.245122", \
            "0.0233728, 0.0227328, 0.0215965, 0.0195905, 0.0160364, 0.0097011, -0.00164258, -0.0222089, -0.0589861, -0.12531, -0.244692", \
            "0.0246816, 0.0240144, 0.022838, 0.0207766, 0.0171515, 0.0107351, -0.00068414, -0.0212984, -0.0580844, -0.124388, -0.243737", \
            "0.0270419, 0.0263425, 0.0251176, 0.02299, 0.0192824, 0.0127712, 0.00125622, -0.0194348, -0.0562596, -0.122564, -0.24189" \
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
            "0.0853508, 0.0879324, 0.0922899, 0.0994901, 0.111287, 0.130706, 0.163299, 0.220019, 0.319289, 0.496439, 0.813844", \
            "0.0874404, 0.0900216, 0.0943784, 0.101578, 0.113371, 0.132797, 0.165398, 0.222128, 0.321399, 0.498537, 0.815937", \
            "0.0909271, 0.0935075, 0.0978621, 0.105057, 0.116841, 0.136258, 0.168863, 0.225606, 0.324887, 0.502034, 0.819434", \
            "0.0968156, 0.0993932, 0.103742, 0.11092, 0.122673, 0.142045, 0.174636, 0.231402, 0.330717, 0.50789, 0.825312", \
            "0.106574, 0.109138, 0.113459, 0.120589, 0.132266, 0.151549, 0.1841, 0.240909, 0.340303, 0.517548, 0.835037", \
            "0.121685, 0.12423, 0.128516, 0.135588, 0.147182, 0.166373, 0.198884, 0.255754, 0.355288, 0.532694, 0.85027", \
            "0.139907, 0.142576, 0.147043, 0.154355, 0.166234, 0.185712, 0.218259, 0.275138, 0.374775, 0.552327, 0.87004", \
            "0.158304, 0.161145, 0.16586, 0.173484, 0.185684, 0.205427, 0.238351, 0.295756, 0.395471, 0.57313, 0.890965", \
            "0.173258, 0.17638, 0.181512, 0.189677, 0.20248, 0.22274, 0.2559, 0.313156, 0.413421, 0.591525, 0.909442", \
            "0.178281, 0.181836, 0.187605, 0.19663, 0.210428, 0.231627, 0.265384, 0.322713, 0.422688, 0.601082, 0.919723", \
            "0.162337, 0.16643, 0.173072, 0.183374, 0.198752, 0.221538, 0.25649, 0.314278, 0.414128, 0.59222, 0.911005" \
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
            "0.107219, 0.109548, 0.113368, 0.119399, 0.128614, 0.142428, 0.163226, 0.195909, 0.249288, 0.341833, 0.506698", \
            "0.109523, 0.111849, 0.115667, 0.1217, 0.130918, 0.144738, 0.165543, 0.198231, 0.25161, 0.344157, 0.509025", \
            "0.113638, 0.115956, 0.119774, 0.1258, 0.135016, 0.148837, 0.169646, 0.202339, 0.25572, 0.348268, 0.513136", \
            "0.120996, 0.123317, 0.127121, 0.133138, 0.142338, 0.15615, 0.17696, 0.209658, 0.263047, 0.355594, 0.520464", \
            "0.133816, 0.13613, 0.139929, 0.145924, 0.155098, 0.168891, 0.189699, 0.22241, 0.275812, 0.36837, 0.533244", \
            "0.155701, 0.158003, 0.161785, 0.16775, 0.176892, 0.190662, 0.211477, 0.244218, 0.297656, 0.390242, 0.555137", \
            "0.192834, 0.195125, 0.198891, 0.204843, 0.213973, 0.227754, 0.248619, 0.281438, 0.334949, 0.427589, 0.592513", \
            "0.247615, 0.2502, 0.254382, 0.260889, 0.270668, 0.285133, 0.306559, 0.339758, 0.393477, 0.486197, 0.651156", \
            "0.321186, 0.324177, 0.329064, 0.336606, 0.347752, 0.363719, 0.386742, 0.421501, 0.476447, 0.569553, 0.734511", \
            "0.422113, 0.425573, 0.431234, 0.440034, 0.453065, 0.471444, 0.496871, 0.533713, 0.590146, 0.684378, 0.850034", \
            "0.565366, 0.569312, 0.575773, 0.585874, 0.600952, 0.622338, 0.651408, 0.691503, 0.750277, 0.845608, 1.01154" \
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
            "0.0237802, 0.0261335, 0.0302883, 0.0376122, 0.0506994, 0.0744275, 0.117654, 0.196546, 0.337519, 0.59062, 1.04496", \
            "0.0237762, 0.0261333, 0.0302886, 0.0376104, 0.050691, 0.0744229, 0.117654, 0.196552, 0.337498, 0.590623, 1.04499", \
            "0.0237848, 0.0261309, 0.0302896, 0.0376096, 0.0506928, 0.0744283, 0.117653, 0.196544, 0.337501, 0.590625, 1.045", \
            "0.0237881, 0.026141, 0.0302963, 0.0376221, 0.0507046, 0.0744446, 0.117651, 0.196556, 0.337507, 0.590625, 1.04496", \
            "0.0237988, 0.0261644, 0.0303238, 0.0376612, 0.0507532, 0.0744789, 0.11766, 0.196551, 0.337523, 0.590579, 1.04499", \
            "0.0242143, 0.0265552, 0.0306868, 0.0379756, 0.0509987, 0.0746373, 0.117739, 0.196569, 0.337465, 0.59063, 1.04497", \
            "0.0261285, 0.0284741, 0.0325934, 0.0398814, 0.0527169, 0.0758895, 0.118417, 0.19674, 0.337535, 0.590609, 1.04499", \
            "0.0287588, 0.031091, 0.0351773, 0.0422751, 0.0548574, 0.077783, 0.12016, 0.198003, 0.338043, 0.59064, 1.04497", \
            "0.0326719, 0.0350219, 0.0391117, 0.0460717, 0.0582743, 0.0804509, 0.12174, 0.199161, 0.339218, 0.591678, 1.04514", \
            "0.0380297, 0.0405525, 0.0447266, 0.051668, 0.0635266, 0.0847865, 0.124675, 0.200543, 0.339919, 0.592721, 1.04639", \
            "0.0447383, 0.0476062, 0.0522301, 0.0595446, 0.0712933, 0.091645, 0.129688, 0.203381, 0.341004, 0.59313, 1.0475" \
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
            "0.0213239, 0.0229054, 0.0255493, 0.0299094, 0.0371435, 0.0492919, 0.0700927, 0.107109, 0.173869, 0.296591, 0.520356", \
            "0.0213304, 0.0229041, 0.0255507, 0.0299084, 0.037141, 0.0492868, 0.0700905, 0.107115, 0.173866, 0.296596, 0.520357", \
            "0.021331, 0.022909, 0.0255515, 0.0299165, 0.0371377, 0.0492881, 0.0700966, 0.107111, 0.17386, 0.296591, 0.520358", \
            "0.0213376, 0.0229084, 0.0255483, 0.0299159, 0.0371531, 0.0493046, 0.0701016, 0.107117, 0.173874, 0.296593, 0.520355", \
            "0.0213381, 0.0229224, 0.0255697, 0.0299467, 0.037183, 0.0493252, 0.0701245, 0.107121, 0.17387, 0.296592, 0.520354", \
            "0.0213643, 0.0229589, 0.0256196, 0.0300057, 0.0372551, 0.0494023, 0.0701795, 0.107156, 0.173869, 0.296599, 0.520357", \
            "0.0218146, 0.0234024, 0.0260448, 0.0304282, 0.0376437, 0.0497153, 0.0704103, 0.107281, 0.17393, 0.296614, 0.520364", \
            "0.0255865, 0.0272092, 0.0298504, 0.0341183, 0.0410208, 0.0525304, 0.0724519, 0.108488, 0.174494, 0.296801, 0.520387", \
            "0.0309467, 0.0328036, 0.0357691, 0.0403565, 0.0473711, 0.0585487, 0.0778664, 0.113049, 0.177564, 0.29819, 0.520634", \
            "0.0373542, 0.0395273, 0.0430186, 0.0483279, 0.056123, 0.0674834, 0.0859764, 0.119486, 0.182291, 0.301415, 0.52236", \
            "0.0446407, 0.0471572, 0.0512138, 0.0574449, 0.0664827, 0.0790859, 0.0976175, 0.129441, 0.18923, 0.305244, 0.524688" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__buf_4") {
    area : 11.2608;
    cell_leakage_power : 0.00294186;
    leakage_power () {
      value : 0.00245542;
      when : "!A";
    }
    leakage_power () {
      value : 0.0034283;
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
      capacitance : 0.00298319;
      rise_capacitance : 0.00300561;
      fall_capacitance : 0.00296078;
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
      max_fanout : 10;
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
            "0.0270598, 0.0277359, 0.0289507, 0.0311251, 0.0350155, 0.0419606, 0.0542763, 0.0761382, 0.114283, 0.181715, 0.30192", \
            "0.0270234, 0.0276992, 0.0289135, 0.0310879, 0.0349781, 0.0419232, 0.0542393, 0.076103, 0.114251, 0.181685, 0.30189", \
            "0.0269677, 0.0276433, 0.0288581, 0.0310317, 0.0349216, 0.0418659, 0.0541802, 0.0760434, 0.114194, 0.181632, 0.301837", \
            "0.026887, 0.0275624, 0.0287769, 0.0309505, 0.0348393, 0.0417804, 0.0540866, 0.0759391, 0.114087, 0.181531, 0.301746", \
            "0.0267789, 0.0274545, 0.0286684, 0.0308414, 0.0347269, 0.0416577, 0.0539384, 0.0757554, 0.113885, 0.181342, 0.30158", \
            "0.0266469, 0.0273205, 0.0285313, 0.0306958, 0.0345629, 0.0414557, 0.0536712, 0.0754111, 0.1135, 0.180986, 0.301285", \
            "0.0266222, 0.0272817, 0.0284686, 0.0305929, 0.0343968, 0.0411963, 0.0532927, 0.0749126, 0.112935, 0.180452, 0.300847", \
            "0.0268311, 0.0274734, 0.0286297, 0.0307068, 0.034437, 0.0411286, 0.0530852, 0.0745553, 0.112462, 0.180003, 0.300422", \
            "0.0274324, 0.0280567, 0.0291844, 0.0312127, 0.034865, 0.0414423, 0.053247, 0.074542, 0.112285, 0.179747, 0.300171", \
            "0.0286997, 0.0293066, 0.0304022, 0.0323772, 0.0359473, 0.0424033, 0.0540417, 0.075134, 0.112677, 0.179988, 0.300358", \
            "0.0310681, 0.0316509, 0.0327052, 0.0346182, 0.0380978, 0.0444235, 0.0558823, 0.0767451, 0.114038, 0.181118, 0.301406" \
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
            "0.0393013, 0.0386716, 0.037553, 0.0355777, 0.0320875, 0.0258915, 0.0148066, -0.00539091, -0.041786, -0.107798, -0.22696", \
            "0.0392029, 0.0385731, 0.0374546, 0.0354793, 0.0319897, 0.0257946, 0.014712, -0.005482, -0.0418746, -0.107887, -0.227049", \
            "0.0390683, 0.0384382, 0.0373189, 0.0353432, 0.0318532, 0.025658, 0.014577, -0.00561391, -0.0420035, -0.108014, -0.227177", \
            "0.038895, 0.0382649, 0.0371445, 0.0351676, 0.0316758, 0.0254782, 0.0143945, -0.00579614, -0.0421824, -0.10819, -0.227352", \
            "0.0386975, 0.0380671, 0.0369462, 0.0349675, 0.0314723, 0.0252678, 0.0141733, -0.00602457, -0.0424098, -0.108411, -0.227566", \
            "0.0385101, 0.0378787, 0.0367569, 0.0347753, 0.0312722, 0.0250521, 0.0139316, -0.00629029, -0.0426789, -0.108664, -0.227801", \
            "0.0383789, 0.0377454, 0.0366183, 0.0346266, 0.0311036, 0.0248462, 0.0136738, -0.006594, -0.0429893, -0.108941, -0.228029", \
            "0.0385289, 0.0378827, 0.0367331, 0.0347045, 0.0311233, 0.0247811, 0.0135059, -0.00684859, -0.0432691, -0.109177, -0.228188", \
            "0.0394515, 0.0387754, 0.037577, 0.0354735, 0.0317861, 0.0253027, 0.0138592, -0.00666092, -0.0431897, -0.109116, -0.228077", \
            "0.0413241, 0.0406055, 0.0393382, 0.0371317, 0.0333014, 0.0266405, 0.0149906, -0.00574825, -0.0424554, -0.108476, -0.227442", \
            "0.0445829, 0.0438157, 0.042466, 0.0401291, 0.0361137, 0.0292248, 0.0173212, -0.00368449, -0.0406394, -0.106839, -0.225883" \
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
            "0.121217, 0.122866, 0.125689, 0.130403, 0.13809, 0.150399, 0.170012, 0.202041, 0.255387, 0.348334, 0.513422", \
            "0.123387, 0.125035, 0.127858, 0.132573, 0.140259, 0.152569, 0.172182, 0.204214, 0.257563, 0.350514, 0.515605", \
            "0.126973, 0.128621, 0.131445, 0.136159, 0.143845, 0.156154, 0.175765, 0.207796, 0.26115, 0.354105, 0.519201", \
            "0.132969, 0.134617, 0.13744, 0.142154, 0.149839, 0.162143, 0.181745, 0.213765, 0.267118, 0.360086, 0.525176", \
            "0.142874, 0.144521, 0.147345, 0.152057, 0.159737, 0.172029, 0.191599, 0.223576, 0.276908, 0.36989, 0.535029", \
            "0.159188, 0.160832, 0.163651, 0.168352, 0.176006, 0.188249, 0.207739, 0.239625, 0.292909, 0.385924, 0.551137", \
            "0.185213, 0.186858, 0.189673, 0.194363, 0.201989, 0.214174, 0.233575, 0.265357, 0.318583, 0.411635, 0.576972", \
            "0.216412, 0.218182, 0.221198, 0.226192, 0.234237, 0.24692, 0.266824, 0.29901, 0.352303, 0.445315, 0.610727", \
            "0.248102, 0.250058, 0.253375, 0.258833, 0.267523, 0.281009, 0.301748, 0.334615, 0.388465, 0.481957, 0.647354", \
            "0.274453, 0.27665, 0.280397, 0.286531, 0.296213, 0.310972, 0.333103, 0.367185, 0.421678, 0.515127, 0.680927", \
            "0.284974, 0.287459, 0.29168, 0.298652, 0.309674, 0.32632, 0.350631, 0.386747, 0.442568, 0.536307, 0.701774" \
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
            "0.157934, 0.159578, 0.162369, 0.16698, 0.174293, 0.185437, 0.201815, 0.225742, 0.260797, 0.315, 0.403828", \
            "0.160479, 0.162131, 0.164924, 0.169533, 0.17685, 0.187996, 0.204379, 0.228313, 0.263373, 0.317578, 0.406406", \
            "0.164845, 0.166494, 0.169287, 0.173894, 0.181208, 0.192356, 0.20874, 0.232679, 0.267745, 0.321953, 0.410781", \
            "0.172378, 0.174023, 0.176815, 0.181414, 0.188724, 0.199865, 0.216245, 0.240184, 0.275253, 0.329466, 0.418296", \
            "0.185177, 0.186822, 0.189607, 0.194207, 0.201509, 0.212638, 0.229002, 0.252933, 0.288002, 0.342221, 0.431055", \
            "0.206833, 0.208472, 0.211259, 0.215857, 0.223144, 0.234257, 0.250597, 0.274507, 0.309574, 0.363804, 0.452651", \
            "0.244059, 0.245699, 0.24848, 0.253067, 0.26034, 0.271421, 0.287723, 0.311607, 0.34668, 0.40094, 0.489823", \
            "0.306074, 0.307706, 0.31048, 0.315052, 0.322298, 0.333349, 0.349629, 0.373521, 0.408644, 0.462981, 0.551937", \
            "0.397151, 0.398984, 0.402096, 0.407204, 0.415262, 0.427379, 0.444858, 0.469872, 0.505786, 0.560609, 0.649809", \
            "0.520235, 0.522332, 0.525894, 0.531764, 0.541061, 0.555108, 0.575254, 0.603328, 0.642249, 0.699619, 0.790451", \
            "0.68956, 0.691953, 0.696019, 0.702714, 0.713364, 0.729573, 0.753042, 0.785616, 0.829208, 0.890524, 0.984098" \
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
            "0.0293488, 0.0306859, 0.0330371, 0.0370981, 0.0440849, 0.0561638, 0.0774894, 0.116376, 0.187143, 0.316732, 0.551302", \
            "0.0293569, 0.0306852, 0.0330462, 0.0371006, 0.0440756, 0.056164, 0.0774909, 0.11637, 0.187151, 0.316735, 0.551277", \
            "0.029352, 0.0306956, 0.0330366, 0.0370967, 0.0440847, 0.0561654, 0.0774926, 0.116373, 0.187142, 0.316734, 0.551296", \
            "0.0293572, 0.0306956, 0.0330339, 0.037105, 0.0440834, 0.0561673, 0.0774931, 0.116382, 0.187145, 0.316751, 0.551303", \
            "0.0293555, 0.0306915, 0.0330461, 0.0370952, 0.044079, 0.0561757, 0.0775082, 0.116393, 0.187163, 0.316719, 0.55126", \
            "0.029354, 0.0307034, 0.0330566, 0.0371205, 0.0441115, 0.0562182, 0.0775652, 0.116443, 0.18719, 0.316762, 0.551304", \
            "0.030114, 0.0314368, 0.0337579, 0.0377767, 0.0447, 0.0567151, 0.0779486, 0.116684, 0.187305, 0.316755, 0.551254", \
            "0.0333597, 0.0347181, 0.03709, 0.041132, 0.0480227, 0.0598472, 0.080655, 0.11858, 0.188256, 0.31696, 0.551339", \
            "0.0379818, 0.0394032, 0.0418626, 0.0460099, 0.0529243, 0.0645797, 0.0848723, 0.122028, 0.190888, 0.318534, 0.551973", \
            "0.0442393, 0.0458105, 0.0484844, 0.0529151, 0.0600812, 0.0717095, 0.0914251, 0.127276, 0.194186, 0.320536, 0.553265", \
            "0.0519338, 0.0537359, 0.056796, 0.061794, 0.0696706, 0.0818124, 0.10129, 0.135569, 0.199925, 0.323439, 0.554577" \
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
            "0.0301294, 0.0312266, 0.0330733, 0.0361397, 0.0410068, 0.0486424, 0.0607382, 0.080733, 0.114667, 0.175067, 0.285722", \
            "0.0301307, 0.0312265, 0.0330827, 0.0361344, 0.0410103, 0.0486453, 0.0607381, 0.0807308, 0.11466, 0.175066, 0.285721", \
            "0.0301306, 0.0312242, 0.033083, 0.0361399, 0.0410069, 0.0486519, 0.0607414, 0.080732, 0.114657, 0.175071, 0.285721", \
            "0.0301356, 0.0312239, 0.0330831, 0.0361308, 0.041013, 0.0486411, 0.0607441, 0.0807266, 0.114658, 0.175063, 0.285719", \
            "0.0301356, 0.0312243, 0.0330831, 0.0361314, 0.0410134, 0.0486513, 0.0607547, 0.0807386, 0.114672, 0.175057, 0.28573", \
            "0.0301315, 0.0312258, 0.0330795, 0.0361447, 0.0410235, 0.0486806, 0.0607859, 0.0807801, 0.11469, 0.175063, 0.285727", \
            "0.030144, 0.0312414, 0.0330983, 0.0361623, 0.0410623, 0.0487417, 0.0608698, 0.0808761, 0.114748, 0.175104, 0.285749", \
            "0.0307095, 0.0317989, 0.033658, 0.036728, 0.041623, 0.0492897, 0.061379, 0.0812833, 0.115045, 0.175268, 0.285815", \
            "0.0365892, 0.037741, 0.0397059, 0.042888, 0.0478914, 0.0554528, 0.0669825, 0.0857736, 0.11811, 0.177003, 0.286618", \
            "0.0446238, 0.0459598, 0.0482172, 0.0518753, 0.0576284, 0.0661249, 0.0783547, 0.0968408, 0.127861, 0.184543, 0.291174", \
            "0.054403, 0.0559329, 0.0584835, 0.0627361, 0.0693718, 0.0793067, 0.0932754, 0.112779, 0.142828, 0.196576, 0.299586" \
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
    cell_leakage_power : 0;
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
    cell_leakage_power : 0;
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

/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80 format 2 n_index 11
 * tool char.py a455e051e9abae7f8b335dd3daa8ec8b3e2b3193442069697e3ad11331439c4a
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec a2708aba45b59dc653d5688b9478269da1b2902c37aa0939410878477f85d63f
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t272__buf_1 spec d6688e43733498698231693e424dc47fab963a228b32d4291a83f7bed80e6b52 pex a9ee8d6994bd089efc508687667a2d1ecb2ce12c0a011d6e2af80552805d8be9
 * cell ostrack_t272__buf_2 spec 30f0a9163dd2bc4cb39d790a81635810355a76a27d4f8b9c1e183faf7bfc2e4c pex 23f88e44c37425fb18bbdb5f719f1667925f52c6ad498b4e069f157b89240625
 * cell ostrack_t272__buf_4 spec 67268b00bda05002a7785f8dcb4ea6729e399128fd4f8118afa919ca5f9b09ce pex 4ec75014a50067ca59a8450fd33f64d38b718adc676c5ae5a32790a736417793
 * cell ostrack_t272__fill_1 spec 8ca810cc24defd36457ada968ecc2b9df0060ee11b00d84a52ce70849c0bb20b pex d4241ddc6d6b770654dc86ff6be7bff25ba4198c7accda25971ae570d26001e5
 * cell ostrack_t272__fill_2 spec 10805f5b6e7b57fc09feb8c39ed8123a8aa6b6d6b100c0fed7aeac4027920c80 pex 2d4b29bf2da1d81f8df8bdbc8b09dbc1605d2d6f6f440e26902a3c5afc747e6b
 * cell ostrack_t272__fill_4 spec 9181a96719f1fda3a6e10cee75ca61bc2ecb63ec4b0ddb9645c5bd221e80065a pex c38fc66485b39f806ae384dcac3b3d597f4ef73381efaf3192ac10113237cdcb
 * cell ostrack_t272__tap_1 spec 186db4a424cc86c2de31764faa712d01782964536f7346065e237e28a1c724db pex d70c55931c4d71cb34b6a496dd55053e2f9f25f93aeb1f5e02be595b58c5e461
 * cell ostrack_t272__tiehi_1 spec 99ee9281073d660b3d3ba9f8ebf04eaa7260f6a790154bab96738d355fab05d2 pex b3180b8db1954ee44cc98fc669dc8b33731101a3e446c911e44be46b00e06fcf
 * cell ostrack_t272__tielo_1 spec 35273b1d9cedc1b200c1d3ce180d68eaf51820f51bb68be546896568526b633a pex bb49e0a85bfb122ad88142b2c257f1a4cec4a46a8d795d32b1eac5d7b2e8332a
 * all 2c8eb8a7503e93aed50199e659493087c3c243bd1c340cbcea3c64476f762b37
 * output library 34e566141e2f7dc70713c3f3718f6aae08bb7aebbfe268f6f8ddf8cfce56e103
 * output cell ostrack_t272__buf_1 04ffdf6a840530a2ca7aac9a2a7d6378e88ee06ec153c375a4ab043b8e9a9dea
 * output cell ostrack_t272__buf_2 dfe2f19d4fb36d8f3beccdb60b0e06b6613e4596548820ec669041a15357f0b7
 * output cell ostrack_t272__buf_4 0efab658b1695ec300f285368690ff579a20ebd4895a0948b08a25de99482cb0
 * output cell ostrack_t272__fill_1 b6620d43135770a690f8b634de9ec18bdbf0afedf82914e31e94d42eb3ff1dec
 * output cell ostrack_t272__fill_2 066c80f8edfdccc0d40ee949ed0ee994d9b4c337e2458347684582585012d5c8
 * output cell ostrack_t272__fill_4 a2be7baffcc36d1c2f1cabdb06ce197314abe21bd92e572b6daa76eea948c5f4
 * output cell ostrack_t272__tap_1 f0c0c93a60dcda7719f29f917f2f40ea9a94848819b772861b96457173531fd2
 * output cell ostrack_t272__tiehi_1 0ceaa284044f38bfc293be2a709779ac72013646b84cc8d701ae63a66441f802
 * output cell ostrack_t272__tielo_1 ba6bcbdb6bf09939e4d592d6b8e7040dd1c35ea0d761b28725fe6017d3bf609f
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V
 * slew index (ns, 20-80 %, input ramp linear): 0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5
 * load index (pF): 0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167
 * grids (spec.yaml liberty): the kit hd tt_025C_1v80 grid, slews 0.01..1.5 ns, loads 0.0005..0.166636 pF, geometric;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 1.5 ns, max_capacitance 0.167 pF, max_fanout 10 (library defaults and every pin).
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
      capacitance : 0.00334624;
      rise_capacitance : 0.00345396;
      fall_capacitance : 0.00323851;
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
            "0.00770896, 0.00845718, 0.00977201, 0.0120438, 0.0159566, 0.022703, 0.0344847, 0.055479, 0.0926371, 0.159252, 0.27881", \
            "0.00761244, 0.00836099, 0.00967539, 0.0119443, 0.015859, 0.0226087, 0.0343925, 0.0553869, 0.0925441, 0.159158, 0.278715", \
            "0.0074801, 0.00822517, 0.00953591, 0.0118068, 0.0157159, 0.0224693, 0.0342591, 0.0552576, 0.0924165, 0.159031, 0.278588", \
            "0.00730082, 0.00803904, 0.00933871, 0.0115984, 0.0154982, 0.02226, 0.0340646, 0.0550778, 0.0922462, 0.158865, 0.278426", \
            "0.00706272, 0.00778809, 0.00906931, 0.0113089, 0.0151995, 0.0219725, 0.0338077, 0.054855, 0.0920462, 0.15868, 0.278248", \
            "0.00684692, 0.00755813, 0.00881927, 0.0110349, 0.0149099, 0.0216873, 0.03355, 0.0546328, 0.0918557, 0.158511, 0.278095", \
            "0.00673397, 0.00743083, 0.00867068, 0.0108598, 0.0147134, 0.0214782, 0.033358, 0.0544762, 0.0917362, 0.15842, 0.278018", \
            "0.00682031, 0.00750256, 0.00872088, 0.0108832, 0.0147072, 0.0214506, 0.0333331, 0.0544756, 0.0917728, 0.158488, 0.278112", \
            "0.00723992, 0.00790713, 0.00910489, 0.0112379, 0.0150283, 0.0217467, 0.0336118, 0.0547686, 0.0920902, 0.158838, 0.278494", \
            "0.0082066, 0.00886128, 0.0100363, 0.0121415, 0.0158987, 0.0225795, 0.0344161, 0.0555719, 0.0929045, 0.159686, 0.279377", \
            "0.0101091, 0.0107478, 0.011905, 0.0139755, 0.0176868, 0.0243311, 0.0361346, 0.0572381, 0.094589, 0.16141, 0.281134" \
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
            "0.0176064, 0.0170535, 0.0160372, 0.0141581, 0.0106795, 0.00429712, -0.0072324, -0.0280812, -0.0651538, -0.131737, -0.251285", \
            "0.017393, 0.0168398, 0.0158229, 0.0139441, 0.0104669, 0.00408686, -0.00744196, -0.0282902, -0.0653627, -0.131946, -0.251495", \
            "0.0171503, 0.0165952, 0.0155763, 0.0136966, 0.0102203, 0.00383952, -0.00768722, -0.0285346, -0.0656069, -0.13219, -0.251739", \
            "0.0169015, 0.0163426, 0.0153188, 0.0134344, 0.00995751, 0.0035803, -0.00794199, -0.0287855, -0.0658555, -0.132438, -0.251986", \
            "0.0166793, 0.0161141, 0.0150817, 0.01319, 0.00971207, 0.00333644, -0.0081738, -0.0290065, -0.0660688, -0.132642, -0.252188", \
            "0.016502, 0.015928, 0.0148846, 0.0129842, 0.00950778, 0.00316058, -0.00833508, -0.0291444, -0.0661912, -0.132756, -0.252296", \
            "0.0164624, 0.0158766, 0.0148177, 0.0129027, 0.00942155, 0.00308604, -0.00838157, -0.029163, -0.0661883, -0.132737, -0.252269", \
            "0.0166675, 0.0160694, 0.0149931, 0.0130588, 0.00956209, 0.00322604, -0.00821939, -0.0289771, -0.0659771, -0.132519, -0.252035", \
            "0.0172439, 0.0166331, 0.0155386, 0.0135812, 0.010063, 0.00371403, -0.00772606, -0.0284895, -0.065449, -0.131965, -0.251475", \
            "0.0184142, 0.0177896, 0.0166757, 0.0146924, 0.0111461, 0.00477516, -0.00667304, -0.0274089, -0.06437, -0.130862, -0.250363", \
            "0.0205568, 0.0199169, 0.0187804, 0.0167664, 0.0131856, 0.00678341, -0.0046851, -0.0254224, -0.0623867, -0.128847, -0.248333" \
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
            "0.0813752, 0.0856904, 0.0930438, 0.10546, 0.126306, 0.162023, 0.224295, 0.335271, 0.53152, 0.883327, 1.51493", \
            "0.083374, 0.0876865, 0.0950383, 0.10744, 0.128294, 0.164026, 0.22631, 0.337287, 0.533538, 0.885337, 1.51699", \
            "0.0867477, 0.0910498, 0.0983848, 0.110738, 0.131592, 0.167349, 0.229663, 0.34067, 0.536919, 0.888723, 1.52038", \
            "0.0924653, 0.0967358, 0.104021, 0.116316, 0.137133, 0.172922, 0.235306, 0.346404, 0.54268, 0.894507, 1.52617", \
            "0.101735, 0.10595, 0.113154, 0.125363, 0.146137, 0.181988, 0.244524, 0.355754, 0.55216, 0.904059, 1.53578", \
            "0.114484, 0.118716, 0.125916, 0.138088, 0.158856, 0.194732, 0.257407, 0.368826, 0.565387, 0.917398, 1.54916", \
            "0.127743, 0.132097, 0.139489, 0.151945, 0.173146, 0.209275, 0.272036, 0.383606, 0.580333, 0.932496, 1.56433", \
            "0.139913, 0.144389, 0.151921, 0.164479, 0.185616, 0.221994, 0.285647, 0.397431, 0.594324, 0.94663, 1.57861", \
            "0.147205, 0.151908, 0.159736, 0.172586, 0.193887, 0.23019, 0.293524, 0.406214, 0.603782, 0.956215, 1.58824", \
            "0.143226, 0.148309, 0.156644, 0.170061, 0.191821, 0.228255, 0.291421, 0.40381, 0.601916, 0.955345, 1.58749", \
            "0.116875, 0.122588, 0.131764, 0.146173, 0.168873, 0.205914, 0.269177, 0.381443, 0.579418, 0.933171, 1.56646" \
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
            "0.0913068, 0.0945965, 0.0999852, 0.108552, 0.122044, 0.143701, 0.179618, 0.242291, 0.35271, 0.55066, 0.90588", \
            "0.0933239, 0.0966131, 0.102001, 0.11057, 0.124068, 0.145713, 0.181632, 0.244303, 0.354725, 0.552674, 0.907896", \
            "0.0971952, 0.100478, 0.105858, 0.114422, 0.127922, 0.149552, 0.185479, 0.248153, 0.358577, 0.556522, 0.911749", \
            "0.104418, 0.107688, 0.113052, 0.121602, 0.1351, 0.156715, 0.192657, 0.255339, 0.36577, 0.563727, 0.918953", \
            "0.117214, 0.120464, 0.125804, 0.134336, 0.147837, 0.169488, 0.205473, 0.268187, 0.378638, 0.57659, 0.931817", \
            "0.138971, 0.142204, 0.147526, 0.156055, 0.169585, 0.191322, 0.227383, 0.290165, 0.400661, 0.59859, 0.953841", \
            "0.173607, 0.176965, 0.182443, 0.191151, 0.204877, 0.226805, 0.263001, 0.325888, 0.436445, 0.634385, 0.989642", \
            "0.220939, 0.22463, 0.230591, 0.23996, 0.254515, 0.277374, 0.314321, 0.37745, 0.488068, 0.686088, 1.04119", \
            "0.285282, 0.289526, 0.296274, 0.306592, 0.322166, 0.346026, 0.383933, 0.448103, 0.559234, 0.757266, 1.11234", \
            "0.375183, 0.380165, 0.388013, 0.399842, 0.417069, 0.442454, 0.481575, 0.546305, 0.658043, 0.856953, 1.21194", \
            "0.505617, 0.511377, 0.520472, 0.534196, 0.553907, 0.581735, 0.622782, 0.688611, 0.800469, 0.999553, 1.35564" \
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
            "0.0295086, 0.0340264, 0.0421799, 0.0570256, 0.0837643, 0.13216, 0.218924, 0.375432, 0.65279, 1.15068, 2.04541", \
            "0.0295158, 0.0340289, 0.0421832, 0.057026, 0.0837554, 0.13216, 0.218931, 0.375427, 0.652802, 1.15068, 2.04535", \
            "0.0295207, 0.0340334, 0.042186, 0.0569467, 0.0837792, 0.132162, 0.218932, 0.375376, 0.652811, 1.15069, 2.04529", \
            "0.0295418, 0.0340554, 0.0422079, 0.0569673, 0.0837745, 0.132166, 0.218924, 0.37546, 0.6528, 1.15069, 2.04539", \
            "0.0296345, 0.0341525, 0.0422973, 0.057028, 0.0838037, 0.132177, 0.218935, 0.375392, 0.65279, 1.15068, 2.04529", \
            "0.0306066, 0.0349991, 0.0429315, 0.0574385, 0.0840047, 0.132239, 0.218941, 0.375479, 0.652811, 1.15066, 2.04514", \
            "0.0320529, 0.0365108, 0.0445717, 0.05924, 0.0854767, 0.133188, 0.21918, 0.37546, 0.652813, 1.15066, 2.04518", \
            "0.034021, 0.03837, 0.0462183, 0.060426, 0.0865303, 0.134626, 0.220647, 0.376277, 0.652794, 1.1507, 2.04546", \
            "0.0370003, 0.0412607, 0.0488923, 0.062643, 0.0880225, 0.135118, 0.221423, 0.377465, 0.654222, 1.15085, 2.04528", \
            "0.0413698, 0.0455789, 0.0529906, 0.0662167, 0.0907191, 0.136644, 0.221818, 0.377873, 0.655519, 1.15251, 2.04585", \
            "0.047848, 0.0519987, 0.059243, 0.071882, 0.0954222, 0.139826, 0.22343, 0.378356, 0.655772, 1.15383, 2.04756" \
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
            "0.0226155, 0.0253104, 0.0299942, 0.0380666, 0.0521365, 0.0771642, 0.122121, 0.20468, 0.353139, 0.620803, 1.10133", \
            "0.0226256, 0.0253132, 0.0299961, 0.03807, 0.0521385, 0.0771735, 0.122119, 0.204683, 0.35314, 0.620832, 1.10134", \
            "0.022629, 0.0253236, 0.0300044, 0.0380764, 0.0521432, 0.0771679, 0.122132, 0.204678, 0.35314, 0.620829, 1.10132", \
            "0.022641, 0.0253458, 0.0300271, 0.038105, 0.0521637, 0.0771804, 0.122143, 0.204674, 0.353133, 0.620795, 1.10131", \
            "0.0227064, 0.0254104, 0.0300949, 0.0381654, 0.0522095, 0.0772063, 0.122148, 0.204685, 0.353136, 0.620789, 1.10131", \
            "0.0228958, 0.0256011, 0.0302845, 0.0383327, 0.0523397, 0.0771923, 0.122184, 0.204682, 0.353139, 0.620845, 1.10134", \
            "0.0245529, 0.0271658, 0.0316885, 0.0394892, 0.0531813, 0.077711, 0.12245, 0.204782, 0.35316, 0.62085, 1.10131", \
            "0.0279402, 0.0305499, 0.0350245, 0.0427713, 0.0563401, 0.0804487, 0.124178, 0.205506, 0.353282, 0.620683, 1.10135", \
            "0.033009, 0.0356704, 0.040062, 0.0475042, 0.0605084, 0.0839368, 0.127184, 0.207838, 0.354559, 0.620858, 1.10135", \
            "0.039176, 0.0421466, 0.0469608, 0.0544562, 0.0669542, 0.0892372, 0.130884, 0.21012, 0.35646, 0.622421, 1.10188", \
            "0.0462628, 0.0497653, 0.0552599, 0.0634733, 0.0760648, 0.0973508, 0.136835, 0.213548, 0.357816, 0.623881, 1.10345" \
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
      capacitance : 0.0030639;
      rise_capacitance : 0.00314323;
      fall_capacitance : 0.00298456;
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
            "0.0132797, 0.014, 0.0152869, 0.0175678, 0.0215713, 0.0285735, 0.0407048, 0.062028, 0.0994049, 0.166177, 0.285843", \
            "0.0132189, 0.0139394, 0.0152258, 0.0175059, 0.0215196, 0.0285095, 0.040644, 0.06197, 0.0993479, 0.166119, 0.285784", \
            "0.0131279, 0.0138481, 0.0151339, 0.0174118, 0.0214209, 0.0284059, 0.0405426, 0.0618738, 0.0992555, 0.166028, 0.285694", \
            "0.0130048, 0.0137231, 0.015006, 0.0172773, 0.0212733, 0.0282418, 0.0403721, 0.0617132, 0.0991102, 0.165894, 0.285566", \
            "0.0128418, 0.0135551, 0.0148271, 0.0170778, 0.0210407, 0.0279683, 0.0400848, 0.0614444, 0.0988798, 0.165696, 0.285389", \
            "0.0126592, 0.0133569, 0.0146033, 0.0168151, 0.0207287, 0.0276087, 0.0397018, 0.0610829, 0.098568, 0.165444, 0.285179", \
            "0.0125644, 0.0132445, 0.0144632, 0.016634, 0.0204911, 0.0273255, 0.0393631, 0.0607445, 0.0982681, 0.165209, 0.284998", \
            "0.0126638, 0.0133261, 0.0145161, 0.016646, 0.0204486, 0.027216, 0.0391927, 0.0605466, 0.09811, 0.165087, 0.284934", \
            "0.0131045, 0.01375, 0.0149111, 0.0169988, 0.0207453, 0.0274431, 0.0393517, 0.0606519, 0.0982041, 0.165211, 0.285115", \
            "0.0141155, 0.0147417, 0.0158776, 0.0179239, 0.0216074, 0.0282259, 0.0400594, 0.0612791, 0.0987981, 0.165808, 0.285758", \
            "0.0160918, 0.0167004, 0.0178082, 0.0198122, 0.0234312, 0.0299572, 0.0416886, 0.0628326, 0.100242, 0.167254, 0.287234" \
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
            "0.0234741, 0.0229017, 0.0218779, 0.020036, 0.0166872, 0.0105387, -0.00072447, -0.0213492, -0.0582661, -0.124737, -0.244247", \
            "0.0233251, 0.0227525, 0.0217255, 0.0198851, 0.0165361, 0.0103906, -0.00087075, -0.0214945, -0.0584115, -0.124883, -0.244393", \
            "0.0231372, 0.0225638, 0.0215383, 0.0196931, 0.0163419, 0.0101954, -0.00106299, -0.0216846, -0.0586009, -0.125073, -0.244583", \
            "0.0229226, 0.0223494, 0.0213229, 0.0194724, 0.0161152, 0.00996307, -0.00129415, -0.0219123, -0.058825, -0.125295, -0.244803", \
            "0.0227227, 0.0221449, 0.0211133, 0.019253, 0.0158803, 0.00971724, -0.00154107, -0.0221499, -0.0590518, -0.125514, -0.245016", \
            "0.022559, 0.0219751, 0.0209289, 0.0190522, 0.0156567, 0.00947241, -0.00178674, -0.0223743, -0.05925, -0.125691, -0.245178", \
            "0.0224956, 0.0218973, 0.0208296, 0.0189211, 0.0154842, 0.00927077, -0.00199148, -0.0225529, -0.0593845, -0.125785, -0.245241", \
            "0.0227241, 0.0221071, 0.0210061, 0.0190519, 0.0155607, 0.00929331, -0.00199739, -0.022547, -0.0593406, -0.125697, -0.245116", \
            "0.0233717, 0.0227322, 0.0215973, 0.0195925, 0.0160406, 0.00970505, -0.00163766, -0.0222065, -0.0589829, -0.125305, -0.244686", \
            "0.0246841, 0.0240167, 0.0228381, 0.0207779, 0.0171545, 0.010738, -0.00067929, -0.0212916, -0.0580823, -0.124384, -0.243732", \
            "0.0270454, 0.0263454, 0.0251218, 0.0229934, 0.0192859, 0.0127746, 0.00126029, -0.0194288, -0.0562543, -0.12256, -0.241885" \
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
            "0.0853336, 0.0879153, 0.0922727, 0.0994728, 0.111307, 0.130722, 0.163308, 0.220019, 0.319315, 0.49642, 0.813834", \
            "0.0874298, 0.0900111, 0.094368, 0.101568, 0.11336, 0.132809, 0.165394, 0.222116, 0.321416, 0.498519, 0.815925", \
            "0.0909258, 0.0935064, 0.0978612, 0.105056, 0.11684, 0.136249, 0.168845, 0.225576, 0.324899, 0.502006, 0.819408", \
            "0.096816, 0.0993937, 0.103742, 0.110921, 0.122673, 0.142031, 0.174608, 0.231356, 0.330723, 0.507849, 0.825282", \
            "0.106575, 0.109138, 0.11346, 0.12059, 0.132266, 0.151548, 0.184095, 0.240888, 0.340318, 0.517531, 0.835", \
            "0.121685, 0.124231, 0.128518, 0.135591, 0.147185, 0.166391, 0.198895, 0.255746, 0.355293, 0.532655, 0.850225", \
            "0.139909, 0.14258, 0.14705, 0.154364, 0.166242, 0.185719, 0.21828, 0.275146, 0.374773, 0.552273, 0.869995", \
            "0.158305, 0.161151, 0.165868, 0.173497, 0.1857, 0.205441, 0.238381, 0.295768, 0.395483, 0.573053, 0.890902", \
            "0.173256, 0.17638, 0.181517, 0.189687, 0.2025, 0.222765, 0.25592, 0.313182, 0.413434, 0.591439, 0.909346", \
            "0.178254, 0.181807, 0.187597, 0.196632, 0.210447, 0.231663, 0.265424, 0.322738, 0.422703, 0.600958, 0.919605", \
            "0.162294, 0.166379, 0.17305, 0.183372, 0.198764, 0.221568, 0.256542, 0.314327, 0.414154, 0.592244, 0.910914" \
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
            "0.107203, 0.109521, 0.11334, 0.119379, 0.128599, 0.142416, 0.163221, 0.1959, 0.249269, 0.341815, 0.506685", \
            "0.109493, 0.111806, 0.115622, 0.121666, 0.130889, 0.144714, 0.165525, 0.198207, 0.251578, 0.344125, 0.508995", \
            "0.113553, 0.115886, 0.11971, 0.125746, 0.13496, 0.148785, 0.169602, 0.202288, 0.255661, 0.34821, 0.51308", \
            "0.120917, 0.123246, 0.127046, 0.133067, 0.142272, 0.156085, 0.176905, 0.209596, 0.262974, 0.355526, 0.520397", \
            "0.133747, 0.136062, 0.139868, 0.145879, 0.155051, 0.168843, 0.189661, 0.222364, 0.275758, 0.368316, 0.533196", \
            "0.155658, 0.157975, 0.161758, 0.167734, 0.176879, 0.190654, 0.211484, 0.244226, 0.29765, 0.390234, 0.555129", \
            "0.192803, 0.195108, 0.198883, 0.204836, 0.213973, 0.227755, 0.248628, 0.281452, 0.334951, 0.427592, 0.592523", \
            "0.247616, 0.250145, 0.254367, 0.260883, 0.27067, 0.285136, 0.306573, 0.339793, 0.393506, 0.486227, 0.651193", \
            "0.321114, 0.324117, 0.328997, 0.336585, 0.347741, 0.363716, 0.386765, 0.421557, 0.476496, 0.569596, 0.734559", \
            "0.422032, 0.425522, 0.431168, 0.439983, 0.453042, 0.471421, 0.496869, 0.533756, 0.590211, 0.684426, 0.85009", \
            "0.56532, 0.569234, 0.575758, 0.58583, 0.600907, 0.622305, 0.651377, 0.691513, 0.750357, 0.845677, 1.0116" \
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
            "0.0237798, 0.0261286, 0.0302885, 0.0376136, 0.0507349, 0.0744596, 0.11766, 0.196546, 0.337643, 0.590647, 1.04495", \
            "0.0237758, 0.0261375, 0.0302887, 0.0376145, 0.0506921, 0.0744614, 0.117667, 0.19654, 0.337652, 0.590644, 1.04497", \
            "0.0237816, 0.0261386, 0.0302885, 0.0376163, 0.0506928, 0.0744554, 0.117664, 0.196534, 0.337603, 0.590629, 1.04497", \
            "0.0237925, 0.0261439, 0.0302975, 0.0376222, 0.0507083, 0.0744811, 0.117668, 0.196538, 0.337673, 0.590633, 1.04496", \
            "0.0238146, 0.0261671, 0.0303284, 0.0376608, 0.0507537, 0.0744921, 0.117696, 0.196546, 0.337677, 0.590641, 1.04497", \
            "0.0242402, 0.0265603, 0.0306855, 0.0379859, 0.0509957, 0.0746729, 0.117756, 0.196561, 0.337623, 0.590641, 1.04496", \
            "0.0261544, 0.0285166, 0.0326328, 0.0399112, 0.0527294, 0.0758929, 0.118432, 0.19673, 0.337678, 0.590652, 1.045", \
            "0.0288259, 0.0311564, 0.0352323, 0.0423173, 0.0548868, 0.0777954, 0.12021, 0.198013, 0.338045, 0.590612, 1.045", \
            "0.0327862, 0.0351527, 0.039181, 0.0461594, 0.0583685, 0.080506, 0.121741, 0.199187, 0.339218, 0.591675, 1.04516", \
            "0.038255, 0.0406801, 0.0448615, 0.0517671, 0.0636539, 0.084905, 0.124723, 0.200545, 0.339919, 0.592789, 1.04642", \
            "0.0450296, 0.0477713, 0.0523982, 0.0597389, 0.071454, 0.0918353, 0.129839, 0.203442, 0.341016, 0.593125, 1.04752" \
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
            "0.0214391, 0.0230014, 0.0256413, 0.0300033, 0.0372098, 0.0493545, 0.0701713, 0.107161, 0.173879, 0.296594, 0.520357", \
            "0.0214376, 0.0229922, 0.0256378, 0.0300058, 0.0372098, 0.0493499, 0.0701645, 0.107179, 0.17388, 0.296592, 0.520357", \
            "0.0214617, 0.0229862, 0.0256387, 0.0299989, 0.0372136, 0.0493472, 0.0701927, 0.107175, 0.173878, 0.296593, 0.520358", \
            "0.0214107, 0.0230125, 0.0256286, 0.0300106, 0.0372398, 0.0493975, 0.0701968, 0.10719, 0.173875, 0.296596, 0.520357", \
            "0.0214297, 0.0230143, 0.0256619, 0.0300247, 0.0372777, 0.0494253, 0.0702202, 0.107183, 0.173875, 0.296594, 0.520357", \
            "0.0215017, 0.0230381, 0.025707, 0.0301038, 0.0373308, 0.0494959, 0.0702958, 0.107237, 0.173902, 0.296591, 0.52036", \
            "0.0219267, 0.0235171, 0.0261255, 0.0305346, 0.0377497, 0.0498144, 0.0705148, 0.107346, 0.173957, 0.296619, 0.520363", \
            "0.0257168, 0.0273335, 0.0299722, 0.0342327, 0.0411757, 0.0526472, 0.0726012, 0.108607, 0.174513, 0.296804, 0.520392", \
            "0.0310626, 0.0328858, 0.0358492, 0.0404484, 0.0474945, 0.0586796, 0.078024, 0.113208, 0.177653, 0.298203, 0.520635", \
            "0.0375033, 0.039689, 0.043155, 0.0484981, 0.0562529, 0.0676517, 0.0861368, 0.119706, 0.182456, 0.301446, 0.522365", \
            "0.0448949, 0.0472781, 0.0513389, 0.0576143, 0.0665341, 0.0793214, 0.0978129, 0.129691, 0.189507, 0.305387, 0.524706" \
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
      capacitance : 0.00298298;
      rise_capacitance : 0.00300521;
      fall_capacitance : 0.00296076;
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
            "0.0270539, 0.0277253, 0.0289382, 0.0311152, 0.0350076, 0.041949, 0.0542715, 0.0761551, 0.114291, 0.18173, 0.301962", \
            "0.0270194, 0.0276921, 0.0289042, 0.0310785, 0.0349719, 0.0419132, 0.0542354, 0.0761212, 0.114261, 0.181702, 0.301933", \
            "0.0269641, 0.0276329, 0.0288464, 0.0310219, 0.0349131, 0.0418541, 0.0541741, 0.0760588, 0.114201, 0.181645, 0.301879", \
            "0.0268767, 0.0275497, 0.0287643, 0.0309387, 0.0348306, 0.0417669, 0.0540773, 0.0759518, 0.114091, 0.181544, 0.301787", \
            "0.026775, 0.027444, 0.0286578, 0.0308338, 0.0347182, 0.0416453, 0.0539285, 0.0757689, 0.113891, 0.181353, 0.301622", \
            "0.0266442, 0.0273092, 0.0285221, 0.0306865, 0.0345557, 0.041444, 0.0536609, 0.0754267, 0.11351, 0.180994, 0.301326", \
            "0.0266105, 0.0272693, 0.0284561, 0.0305814, 0.0343887, 0.0411837, 0.0532773, 0.0749294, 0.112948, 0.180457, 0.300888", \
            "0.0268289, 0.0274698, 0.0286232, 0.0307007, 0.0344309, 0.0411193, 0.0530635, 0.0745616, 0.112479, 0.180007, 0.300466", \
            "0.0274245, 0.0280471, 0.0291728, 0.0312022, 0.0348567, 0.0414291, 0.0532296, 0.0745457, 0.112313, 0.179756, 0.300229", \
            "0.028695, 0.0292954, 0.0303901, 0.0323653, 0.0359341, 0.0423861, 0.0540209, 0.0751192, 0.112711, 0.180007, 0.300404", \
            "0.0310647, 0.0316423, 0.0326954, 0.034607, 0.0380857, 0.0444067, 0.0558585, 0.0767156, 0.114052, 0.181162, 0.301427" \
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
            "0.0392977, 0.038666, 0.0375469, 0.0355736, 0.0320854, 0.0258893, 0.0148065, -0.00538926, -0.0417849, -0.107797, -0.226957", \
            "0.0391974, 0.0385673, 0.0374475, 0.0354756, 0.0319866, 0.0257917, 0.0147095, -0.00548305, -0.0418763, -0.107888, -0.227049", \
            "0.0390613, 0.0384315, 0.0373141, 0.0353381, 0.0318505, 0.0256548, 0.0145746, -0.00561555, -0.0420078, -0.108018, -0.227181", \
            "0.0388874, 0.0382571, 0.0371395, 0.0351634, 0.0316724, 0.0254734, 0.0143893, -0.00580323, -0.0421898, -0.108198, -0.227359", \
            "0.0386919, 0.038059, 0.0369398, 0.0349628, 0.0314708, 0.0252641, 0.0141686, -0.00603195, -0.042418, -0.10842, -0.227574", \
            "0.0385049, 0.0378751, 0.0367543, 0.0347744, 0.0312736, 0.0250524, 0.0139315, -0.00629263, -0.0426817, -0.108666, -0.227801", \
            "0.038377, 0.0377431, 0.0366171, 0.0346249, 0.0311047, 0.0248478, 0.0136741, -0.00659515, -0.0429898, -0.108943, -0.228029", \
            "0.0385282, 0.0378825, 0.0367327, 0.0347059, 0.0311287, 0.0247844, 0.0135088, -0.00684608, -0.0432659, -0.109176, -0.228186", \
            "0.0394501, 0.0387746, 0.0375789, 0.0354765, 0.0317895, 0.025305, 0.0138626, -0.00665685, -0.0431855, -0.109114, -0.228073", \
            "0.0413243, 0.040606, 0.0393427, 0.0371358, 0.0333051, 0.0266443, 0.0149921, -0.00574277, -0.0424495, -0.108474, -0.227439", \
            "0.0445857, 0.0438183, 0.0424702, 0.0401362, 0.0361225, 0.0292322, 0.0173241, -0.00368263, -0.0406321, -0.106835, -0.225881" \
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
            "0.121235, 0.122879, 0.125709, 0.130419, 0.138104, 0.150411, 0.170025, 0.20205, 0.255385, 0.34838, 0.513437", \
            "0.1234, 0.125045, 0.127873, 0.132582, 0.140265, 0.152572, 0.172187, 0.204217, 0.257556, 0.350564, 0.515607", \
            "0.126972, 0.128614, 0.131437, 0.136152, 0.143835, 0.156141, 0.175753, 0.20778, 0.261123, 0.354138, 0.519175", \
            "0.132938, 0.13459, 0.137416, 0.142128, 0.149809, 0.162111, 0.181713, 0.213731, 0.267072, 0.360098, 0.525161", \
            "0.142881, 0.144519, 0.147342, 0.152053, 0.15973, 0.172018, 0.191588, 0.223562, 0.276878, 0.369901, 0.534993", \
            "0.159217, 0.16085, 0.163672, 0.168374, 0.176025, 0.188266, 0.207756, 0.239641, 0.292906, 0.385936, 0.551106", \
            "0.185223, 0.186879, 0.189693, 0.194384, 0.20201, 0.214195, 0.233598, 0.265382, 0.31859, 0.411621, 0.57692", \
            "0.216429, 0.218204, 0.221224, 0.226218, 0.23426, 0.246943, 0.26685, 0.299039, 0.352321, 0.445327, 0.610662", \
            "0.248082, 0.250061, 0.253384, 0.258843, 0.267547, 0.281035, 0.30178, 0.334655, 0.388499, 0.481978, 0.647278", \
            "0.274437, 0.276663, 0.280389, 0.286537, 0.296222, 0.310987, 0.333135, 0.367238, 0.421727, 0.515155, 0.680866", \
            "0.284966, 0.287448, 0.291683, 0.298645, 0.309689, 0.32633, 0.350655, 0.38681, 0.442654, 0.536368, 0.70181" \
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
            "0.157889, 0.159554, 0.162336, 0.166966, 0.174266, 0.185414, 0.201794, 0.225726, 0.26078, 0.314979, 0.403808", \
            "0.160454, 0.162093, 0.164877, 0.169503, 0.176813, 0.187967, 0.204352, 0.228289, 0.263347, 0.317548, 0.406378", \
            "0.164805, 0.166439, 0.169248, 0.173847, 0.181151, 0.192304, 0.208692, 0.232638, 0.267702, 0.321906, 0.410738", \
            "0.17229, 0.17392, 0.176721, 0.181328, 0.188652, 0.199787, 0.216171, 0.240108, 0.275177, 0.329384, 0.418218", \
            "0.185114, 0.186757, 0.189537, 0.194144, 0.201449, 0.212578, 0.228942, 0.252877, 0.28795, 0.342163, 0.431", \
            "0.206795, 0.208432, 0.211243, 0.215829, 0.223128, 0.234236, 0.250583, 0.274499, 0.309566, 0.363789, 0.452638", \
            "0.244037, 0.245678, 0.248458, 0.253056, 0.260333, 0.271415, 0.287722, 0.31161, 0.346685, 0.400939, 0.489819", \
            "0.306074, 0.307717, 0.310472, 0.315056, 0.322304, 0.333349, 0.349641, 0.373538, 0.408664, 0.462995, 0.551945", \
            "0.3971, 0.39896, 0.402057, 0.407213, 0.415241, 0.427366, 0.444854, 0.469872, 0.505806, 0.56064, 0.649828", \
            "0.520213, 0.52231, 0.525855, 0.531736, 0.541046, 0.555084, 0.575221, 0.60332, 0.642262, 0.699653, 0.790478", \
            "0.689522, 0.691891, 0.696023, 0.702721, 0.713329, 0.729541, 0.753001, 0.785565, 0.829191, 0.890558, 0.984145" \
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
            "0.0294757, 0.0308487, 0.033131, 0.0371747, 0.0441393, 0.0562315, 0.0775557, 0.116384, 0.187136, 0.31692, 0.551316", \
            "0.029496, 0.0308366, 0.0331262, 0.0371712, 0.0441349, 0.0562308, 0.0775526, 0.116403, 0.187148, 0.3169, 0.551312", \
            "0.0294986, 0.0308547, 0.0331449, 0.0371726, 0.0441499, 0.0562277, 0.0775428, 0.116396, 0.187138, 0.31692, 0.551291", \
            "0.0295214, 0.0308524, 0.0331348, 0.0371697, 0.0441392, 0.0562198, 0.0775526, 0.116411, 0.187154, 0.316926, 0.551324", \
            "0.0295072, 0.0308391, 0.0331355, 0.0371762, 0.0441404, 0.0562307, 0.0775669, 0.116423, 0.187147, 0.31693, 0.551322", \
            "0.0295068, 0.0308165, 0.0331418, 0.03719, 0.0441766, 0.0562757, 0.0776087, 0.116461, 0.187192, 0.316941, 0.551302", \
            "0.0302625, 0.0315478, 0.033837, 0.0378403, 0.0447816, 0.0567711, 0.0779969, 0.116704, 0.187305, 0.316923, 0.551282", \
            "0.0335539, 0.0348411, 0.037238, 0.0412662, 0.0481149, 0.0599232, 0.0807601, 0.118629, 0.188258, 0.316956, 0.551363", \
            "0.0382227, 0.0396027, 0.0420285, 0.046185, 0.0530607, 0.0647154, 0.0850001, 0.122126, 0.190898, 0.318527, 0.552024", \
            "0.0445543, 0.0459539, 0.0486434, 0.0530695, 0.060265, 0.0719135, 0.0916065, 0.127428, 0.194269, 0.32054, 0.553361", \
            "0.052305, 0.0540038, 0.0569302, 0.0619175, 0.0698044, 0.0819934, 0.101471, 0.135795, 0.200061, 0.323512, 0.554566" \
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
            "0.0302479, 0.0313333, 0.0331608, 0.0362131, 0.0410867, 0.0487335, 0.0607736, 0.0808027, 0.114727, 0.175072, 0.285721", \
            "0.0302476, 0.0313368, 0.0331644, 0.0362176, 0.0410884, 0.0486891, 0.0608028, 0.0807859, 0.114737, 0.175085, 0.28572", \
            "0.0302398, 0.0313293, 0.033161, 0.0362158, 0.0410982, 0.0487291, 0.0608015, 0.0807956, 0.114734, 0.175085, 0.285728", \
            "0.0302459, 0.0313098, 0.0331351, 0.0362185, 0.0410809, 0.0486883, 0.060816, 0.0808165, 0.114733, 0.175072, 0.285727", \
            "0.0302529, 0.0313294, 0.0331432, 0.036207, 0.0410687, 0.0487408, 0.060837, 0.0808278, 0.114747, 0.175074, 0.285731", \
            "0.0302543, 0.0313331, 0.0331761, 0.0362202, 0.0411054, 0.0487516, 0.0608508, 0.0808587, 0.114777, 0.175095, 0.285728", \
            "0.03028, 0.0313349, 0.0331812, 0.0362471, 0.0411479, 0.048838, 0.0609657, 0.0809611, 0.114839, 0.175147, 0.285752", \
            "0.0308191, 0.0319273, 0.0337456, 0.0367873, 0.0417176, 0.049392, 0.0614844, 0.0813767, 0.115153, 0.175312, 0.285815", \
            "0.0367581, 0.0378608, 0.039813, 0.0430066, 0.0479999, 0.0555147, 0.0671128, 0.0858857, 0.118263, 0.177104, 0.286631", \
            "0.0448208, 0.0460728, 0.0483851, 0.0520101, 0.0577306, 0.0662608, 0.078445, 0.0969981, 0.12806, 0.184685, 0.291192", \
            "0.0547108, 0.0561733, 0.0586917, 0.0629218, 0.0695448, 0.079498, 0.0934153, 0.112958, 0.143025, 0.196858, 0.29973" \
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

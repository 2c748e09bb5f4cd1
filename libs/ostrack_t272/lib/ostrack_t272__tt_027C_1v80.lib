/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80 format 2 n_index 11
 * tool char.py 12c9a67c64e9148c3945b27f8734df651ecb29c908135221e164b14fc4cb3074
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 7b8e81c3c900fec8be2c1ec583465405d9240502036351ec8fc1dcd84e3607c2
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
 * all 495a1ebe7936fe0b899eadc29d6b4640e73e9587b894fac47e41b9c617aa1d0f
 * output library ffae6ed1d126822d5f929d2619863e5128a02463f41a2a2d9bfed8ccbffe1c35
 * output cell ostrack_t272__buf_1 028183f92563e0f26c04b3743f482e89cbe98828585a4e449960fb9ffe08b587
 * output cell ostrack_t272__buf_2 86e96e44d90dd2f0887a061b76efcdfe2a718b5823c60be5f78772bbbef4f04f
 * output cell ostrack_t272__buf_4 ca08f22cbc5c37b470f36960cc009e6228d6b128fc45e37da520327a9f8a796b
 * output cell ostrack_t272__fill_1 57d6e3f0567f865aa09cb4db514740756fbe2a4727464170edba880875a69d03
 * output cell ostrack_t272__fill_2 47a12b6d7f01211ca324ab85c39452850a7091b84a010e4cf4b0207ec3ecc837
 * output cell ostrack_t272__fill_4 8c278580ff4ab6fc2ce9a16034bfb44db9245efd7ce3d4daaa133265af7ac4e8
 * output cell ostrack_t272__tap_1 e2bc8dabf89e7fe78d72b3704ee2696684a1c1462e32cc55568377f03a4eb96a
 * output cell ostrack_t272__tiehi_1 39d16848027ed73854c4a2a7a988848a2d359e25a1b9a54109f6468989c3fd1e
 * output cell ostrack_t272__tielo_1 ffeb397e559ae826ce1189e975234c008cdb9a5e4781d11a9f1a47e5aac226af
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
    cell_leakage_power : 0.00125032;
    leakage_power () {
      value : 0.00125032;
      when : "!A";
    }
    leakage_power () {
      value : 0.00125032;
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
      capacitance : 0.0033463;
      rise_capacitance : 0.00345401;
      fall_capacitance : 0.00323859;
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
            "0.00770737, 0.00845563, 0.00977073, 0.0120457, 0.0159266, 0.022703, 0.0344846, 0.0554104, 0.0926371, 0.159245, 0.275011", \
            "0.0076143, 0.00836186, 0.00967606, 0.0119516, 0.0158362, 0.0226087, 0.0343924, 0.0553194, 0.0925441, 0.159151, 0.274926", \
            "0.00748027, 0.00822539, 0.00953612, 0.0118084, 0.0156947, 0.0224697, 0.0342596, 0.0551926, 0.0924166, 0.159024, 0.274815", \
            "0.00730119, 0.00803953, 0.00933869, 0.0115978, 0.015482, 0.0214484, 0.0340641, 0.0550136, 0.0922463, 0.158859, 0.274677", \
            "0.00706287, 0.00778799, 0.00906963, 0.0113083, 0.0151875, 0.0212899, 0.0338072, 0.0547937, 0.0920463, 0.158674, 0.274541", \
            "0.00684728, 0.00755835, 0.0088192, 0.0110349, 0.0149039, 0.0211947, 0.0335497, 0.0545812, 0.0918552, 0.158504, 0.274459", \
            "0.00673368, 0.0074301, 0.00867008, 0.0108599, 0.0147102, 0.0212305, 0.0333582, 0.0544365, 0.0917362, 0.158414, 0.274537", \
            "0.00681989, 0.00750187, 0.0087203, 0.0108824, 0.0147064, 0.0213887, 0.0333333, 0.0544532, 0.087662, 0.158483, 0.274903", \
            "0.00723768, 0.00790578, 0.00910302, 0.0112362, 0.0150272, 0.0217406, 0.0328561, 0.0547606, 0.0895185, 0.158835, 0.275733", \
            "0.00820702, 0.00886162, 0.0100379, 0.0121413, 0.0158955, 0.0225773, 0.0343654, 0.0555719, 0.0918209, 0.159687, 0.277269", \
            "0.0101134, 0.0107546, 0.0119095, 0.0139817, 0.0176953, 0.0243326, 0.0361351, 0.056943, 0.0943801, 0.161412, 0.279823" \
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
            "0.0176055, 0.0170525, 0.0160368, 0.0141574, 0.010655, 0.00429664, -0.00723176, -0.0281426, -0.0651679, -0.131743, -0.254419", \
            "0.0173927, 0.0168408, 0.0158225, 0.0139434, 0.0104449, 0.00408795, -0.00744089, -0.0283516, -0.0653772, -0.131953, -0.254615", \
            "0.0171503, 0.0165955, 0.0155763, 0.0136967, 0.0102005, 0.00384044, -0.00768697, -0.028593, -0.0656195, -0.132195, -0.254838", \
            "0.0169015, 0.016343, 0.015319, 0.0134344, 0.00994127, 0.00300082, -0.00794189, -0.0288426, -0.0658687, -0.132443, -0.255051", \
            "0.01668, 0.0161148, 0.0150825, 0.0131903, 0.00970025, 0.00285515, -0.00817103, -0.0290552, -0.0660785, -0.132648, -0.255203", \
            "0.0165024, 0.0159284, 0.0148852, 0.0129846, 0.00950115, 0.00279661, -0.00833102, -0.0291864, -0.0662024, -0.132762, -0.255223", \
            "0.016463, 0.015877, 0.0148184, 0.0129034, 0.00941951, 0.00289344, -0.00837779, -0.0291961, -0.0661988, -0.132744, -0.255043", \
            "0.0166681, 0.0160694, 0.0149932, 0.0130583, 0.00956169, 0.00317225, -0.00821882, -0.0289984, -0.0688191, -0.132518, -0.254546", \
            "0.0172459, 0.0166343, 0.0155393, 0.0135809, 0.0100623, 0.00370902, -0.0083101, -0.0284758, -0.0672626, -0.13197, -0.253595", \
            "0.0184174, 0.0177925, 0.0166776, 0.014693, 0.0111456, 0.00477398, -0.00671844, -0.0274084, -0.0651785, -0.130871, -0.25196", \
            "0.0205593, 0.0199197, 0.0187829, 0.0167687, 0.0131862, 0.00678186, -0.00468791, -0.0256886, -0.0625616, -0.128855, -0.249324" \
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
            "0.0813747, 0.0856895, 0.0930427, 0.105412, 0.126267, 0.162022, 0.224296, 0.335241, 0.531522, 0.883325, 1.51483", \
            "0.0833748, 0.0876877, 0.0950392, 0.107409, 0.128276, 0.164024, 0.226311, 0.337257, 0.533536, 0.885339, 1.51683", \
            "0.0867484, 0.0910506, 0.0983854, 0.110739, 0.131604, 0.167352, 0.229666, 0.340632, 0.536912, 0.888724, 1.52021", \
            "0.0924646, 0.0967355, 0.104021, 0.116317, 0.137152, 0.17295, 0.235308, 0.346344, 0.542668, 0.894505, 1.52601", \
            "0.101732, 0.105947, 0.113153, 0.125361, 0.146153, 0.182011, 0.244528, 0.35572, 0.552162, 0.904063, 1.5356", \
            "0.114477, 0.118709, 0.12591, 0.138083, 0.158836, 0.194727, 0.257411, 0.368799, 0.565384, 0.917393, 1.54901", \
            "0.127731, 0.132084, 0.139478, 0.151935, 0.173138, 0.209268, 0.272037, 0.383595, 0.580346, 0.932488, 1.5642", \
            "0.139898, 0.144372, 0.151905, 0.16446, 0.185604, 0.222, 0.285657, 0.397458, 0.594373, 0.946635, 1.57844", \
            "0.147185, 0.151884, 0.159706, 0.172554, 0.193861, 0.23017, 0.293526, 0.406238, 0.603854, 0.956206, 1.58812", \
            "0.143222, 0.148292, 0.156609, 0.17001, 0.191766, 0.228211, 0.29139, 0.403829, 0.602034, 0.955354, 1.58736", \
            "0.11693, 0.122609, 0.131751, 0.146121, 0.168803, 0.205839, 0.269128, 0.381412, 0.579429, 0.933222, 1.56636" \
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
            "0.091307, 0.0945972, 0.0999851, 0.108552, 0.122039, 0.143703, 0.179617, 0.242268, 0.35277, 0.550655, 0.904083", \
            "0.0933263, 0.0966152, 0.102003, 0.110572, 0.124066, 0.145711, 0.181633, 0.244282, 0.354782, 0.552665, 0.906118", \
            "0.0971976, 0.10048, 0.10586, 0.114424, 0.127921, 0.149544, 0.185471, 0.248138, 0.358638, 0.556517, 0.910011", \
            "0.104419, 0.10769, 0.113054, 0.121604, 0.135101, 0.156624, 0.192656, 0.255328, 0.365824, 0.563724, 0.917267", \
            "0.117214, 0.120465, 0.125805, 0.134337, 0.147837, 0.169454, 0.205476, 0.268185, 0.378677, 0.576587, 0.93023", \
            "0.13897, 0.142203, 0.147526, 0.156054, 0.169584, 0.191306, 0.227383, 0.290168, 0.400653, 0.598594, 0.952394", \
            "0.17361, 0.176966, 0.182442, 0.191149, 0.204874, 0.2268, 0.263014, 0.325902, 0.436433, 0.634378, 0.988405", \
            "0.220948, 0.224634, 0.230594, 0.239957, 0.254508, 0.277365, 0.314334, 0.377456, 0.48756, 0.685969, 1.04027", \
            "0.285307, 0.289555, 0.296297, 0.306599, 0.322162, 0.346014, 0.383918, 0.448114, 0.559094, 0.757096, 1.11172", \
            "0.375244, 0.380208, 0.388061, 0.39987, 0.417077, 0.442441, 0.48155, 0.546302, 0.658003, 0.856729, 1.21166", \
            "0.505723, 0.511466, 0.520577, 0.534282, 0.553965, 0.58175, 0.622745, 0.688568, 0.80045, 0.999343, 1.35569" \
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
            "0.0295107, 0.0340251, 0.0421812, 0.05694, 0.0837229, 0.132148, 0.218931, 0.375227, 0.652769, 1.15068, 2.04472", \
            "0.0295085, 0.0340251, 0.042179, 0.0569403, 0.0837233, 0.132143, 0.21893, 0.375227, 0.652812, 1.15066, 2.04472", \
            "0.0295152, 0.0340287, 0.0421868, 0.0569452, 0.083726, 0.132151, 0.218931, 0.375227, 0.65281, 1.15067, 2.04472", \
            "0.0295336, 0.0340522, 0.0422081, 0.0569644, 0.083737, 0.132133, 0.21893, 0.375227, 0.652805, 1.15068, 2.04472", \
            "0.0296311, 0.0341453, 0.0422924, 0.0570287, 0.0837692, 0.132143, 0.218929, 0.375223, 0.652755, 1.15068, 2.04472", \
            "0.0305905, 0.0349881, 0.0429273, 0.0574292, 0.083963, 0.132202, 0.218939, 0.375226, 0.652748, 1.15068, 2.04472", \
            "0.0320232, 0.0364872, 0.0445462, 0.0592291, 0.0854688, 0.133138, 0.219171, 0.375235, 0.652785, 1.15068, 2.04472", \
            "0.0339373, 0.0383145, 0.0461666, 0.060393, 0.0865141, 0.134568, 0.220645, 0.37613, 0.652695, 1.15066, 2.04472", \
            "0.0368405, 0.0411162, 0.0487613, 0.0625626, 0.0879695, 0.135105, 0.221373, 0.377463, 0.654096, 1.15084, 2.04472", \
            "0.0411687, 0.0453441, 0.0527395, 0.0660378, 0.090583, 0.136583, 0.221806, 0.377852, 0.655373, 1.15246, 2.04512", \
            "0.0474673, 0.0516608, 0.0588863, 0.0716341, 0.0951295, 0.13965, 0.223378, 0.378333, 0.655737, 1.15377, 2.04675" \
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
            "0.0226117, 0.0253065, 0.0299868, 0.0380699, 0.0521395, 0.0771431, 0.122128, 0.204682, 0.353274, 0.620823, 1.1013", \
            "0.0226216, 0.0253137, 0.0299871, 0.0380675, 0.0521373, 0.0771461, 0.12212, 0.204679, 0.353392, 0.62082, 1.10133", \
            "0.0226261, 0.0253158, 0.0299952, 0.0380726, 0.0521421, 0.077172, 0.122136, 0.204683, 0.353391, 0.620786, 1.10134", \
            "0.0226374, 0.0253367, 0.0300235, 0.0380956, 0.0521593, 0.0771049, 0.122139, 0.204683, 0.353346, 0.620827, 1.10134", \
            "0.0226878, 0.0253922, 0.0300814, 0.0381573, 0.0522014, 0.0771214, 0.122147, 0.204685, 0.3533, 0.620813, 1.10134", \
            "0.0228693, 0.0255792, 0.0302566, 0.0383175, 0.0523281, 0.0771866, 0.122174, 0.204682, 0.353314, 0.620829, 1.10133", \
            "0.0244985, 0.0271156, 0.0316426, 0.0394527, 0.053153, 0.0777009, 0.122428, 0.204768, 0.353407, 0.620809, 1.10134", \
            "0.0278668, 0.0304607, 0.0349412, 0.042689, 0.0562864, 0.0804128, 0.124219, 0.205475, 0.353276, 0.620839, 1.10131", \
            "0.0328843, 0.0355382, 0.0399558, 0.0473994, 0.0603951, 0.083869, 0.127138, 0.20785, 0.354547, 0.62101, 1.10134", \
            "0.0390223, 0.0420296, 0.0467991, 0.0543008, 0.0667683, 0.0890747, 0.130767, 0.210114, 0.356423, 0.62253, 1.10182", \
            "0.0460585, 0.0495518, 0.055032, 0.0632701, 0.0758321, 0.0970626, 0.136603, 0.2134, 0.357795, 0.623969, 1.1034" \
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
      value : 0.00194717;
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
      capacitance : 0.00306421;
      rise_capacitance : 0.00314327;
      fall_capacitance : 0.00298515;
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
            "0.013281, 0.0140017, 0.0152883, 0.0175693, 0.021582, 0.0285522, 0.0395008, 0.062028, 0.0993544, 0.166177, 0.285839", \
            "0.0132197, 0.0139397, 0.0152263, 0.0175062, 0.0215197, 0.0284919, 0.0394884, 0.0619701, 0.0992984, 0.166119, 0.285779", \
            "0.013128, 0.0138477, 0.0151336, 0.0174113, 0.0214202, 0.028393, 0.0394613, 0.0618737, 0.0992081, 0.166028, 0.285689", \
            "0.0130042, 0.0137228, 0.0150054, 0.0172769, 0.0212722, 0.028232, 0.0394041, 0.0617102, 0.0990633, 0.165894, 0.285562", \
            "0.0128421, 0.0135548, 0.014827, 0.0170773, 0.0210406, 0.0279689, 0.0392847, 0.0614441, 0.0988352, 0.165696, 0.285385", \
            "0.0126591, 0.0133563, 0.0146028, 0.0168146, 0.0207284, 0.0276136, 0.0391258, 0.0610839, 0.0985361, 0.158437, 0.285175", \
            "0.0125625, 0.0132425, 0.014461, 0.0166324, 0.0204909, 0.0273224, 0.0390691, 0.0607448, 0.0982518, 0.158993, 0.284995", \
            "0.0126617, 0.0133248, 0.0145156, 0.016645, 0.0204468, 0.027214, 0.0391189, 0.0605483, 0.0980895, 0.160222, 0.284931", \
            "0.0131042, 0.0137508, 0.0149147, 0.0170024, 0.0207456, 0.027441, 0.0393442, 0.0595953, 0.0981965, 0.162184, 0.285116", \
            "0.0141178, 0.0147482, 0.0158855, 0.0179317, 0.0216146, 0.0282319, 0.0400555, 0.0612154, 0.0987986, 0.164564, 0.28576", \
            "0.0160991, 0.016712, 0.0178215, 0.0198248, 0.0234445, 0.0299768, 0.0417009, 0.06283, 0.0998641, 0.167023, 0.287239" \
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
            "0.023477, 0.0229057, 0.0218785, 0.0200339, 0.0166794, 0.0105031, -0.00164198, -0.0213482, -0.0583204, -0.124756, -0.244254", \
            "0.0233269, 0.0227544, 0.0217283, 0.0198825, 0.0165302, 0.0103575, -0.00174822, -0.0214936, -0.0584635, -0.124904, -0.244402", \
            "0.0231406, 0.0225672, 0.0215385, 0.0196927, 0.0163393, 0.0101697, -0.00187754, -0.0216831, -0.0586512, -0.125093, -0.244591", \
            "0.0229306, 0.0223555, 0.0213244, 0.0194731, 0.0161139, 0.00994409, -0.00201947, -0.0219131, -0.0588719, -0.125312, -0.244809", \
            "0.02273, 0.0221523, 0.0211161, 0.019255, 0.0158823, 0.00970546, -0.00214514, -0.0221474, -0.0590949, -0.125532, -0.245025", \
            "0.022567, 0.0219831, 0.0209354, 0.0190562, 0.0156595, 0.00946808, -0.00222984, -0.0223718, -0.0592865, -0.130702, -0.245193", \
            "0.0225027, 0.0219042, 0.0208337, 0.018922, 0.0154852, 0.00926715, -0.00223135, -0.0225507, -0.0594125, -0.130159, -0.245261", \
            "0.0227278, 0.0221099, 0.0210085, 0.0190512, 0.0155594, 0.00929057, -0.00206626, -0.0225466, -0.0593581, -0.129116, -0.245135", \
            "0.0233751, 0.022735, 0.0215993, 0.0195934, 0.0160386, 0.00970162, -0.0016491, -0.0230436, -0.0589919, -0.127487, -0.244702", \
            "0.0246831, 0.0240161, 0.0228409, 0.0207801, 0.0171547, 0.0107366, -0.00068524, -0.0213575, -0.0580864, -0.125335, -0.243748", \
            "0.0270425, 0.0263428, 0.0251187, 0.0229923, 0.0192857, 0.0127734, 0.00125557, -0.0194383, -0.0566015, -0.122768, -0.241895" \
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
            "0.0853328, 0.0879144, 0.0922719, 0.0994722, 0.111265, 0.130682, 0.163273, 0.220018, 0.319265, 0.496417, 0.813837", \
            "0.0874309, 0.0900123, 0.0943692, 0.101569, 0.113362, 0.132781, 0.165381, 0.222116, 0.321362, 0.498514, 0.815929", \
            "0.0909264, 0.093507, 0.0978621, 0.105057, 0.116841, 0.136252, 0.168856, 0.225575, 0.324834, 0.502009, 0.81941", \
            "0.0968156, 0.0993931, 0.103742, 0.11092, 0.122672, 0.142047, 0.174637, 0.231353, 0.330654, 0.507855, 0.825275", \
            "0.106572, 0.109136, 0.113458, 0.120588, 0.132264, 0.151553, 0.184104, 0.24089, 0.340271, 0.517536, 0.835006", \
            "0.12168, 0.124225, 0.128512, 0.135585, 0.14718, 0.166383, 0.198894, 0.255751, 0.355269, 0.532649, 0.850226", \
            "0.139901, 0.142571, 0.147041, 0.154354, 0.166233, 0.185711, 0.21827, 0.275147, 0.374769, 0.552302, 0.869992", \
            "0.158298, 0.161139, 0.165856, 0.173481, 0.185683, 0.205425, 0.238363, 0.295774, 0.39549, 0.57312, 0.890904", \
            "0.173256, 0.176378, 0.181508, 0.189672, 0.202476, 0.222737, 0.255896, 0.313168, 0.413447, 0.591533, 0.909365", \
            "0.178289, 0.181839, 0.187609, 0.196631, 0.210425, 0.231623, 0.265377, 0.322705, 0.422718, 0.6011, 0.919635", \
            "0.162352, 0.166441, 0.173086, 0.183387, 0.198759, 0.221539, 0.256488, 0.314275, 0.414123, 0.592249, 0.910987" \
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
            "0.107193, 0.109521, 0.113342, 0.119375, 0.128589, 0.142399, 0.162991, 0.195898, 0.249257, 0.341866, 0.506711", \
            "0.109506, 0.111835, 0.115655, 0.121687, 0.130906, 0.144723, 0.165353, 0.198205, 0.251568, 0.344206, 0.509033", \
            "0.113633, 0.115958, 0.119773, 0.1258, 0.135016, 0.148835, 0.169512, 0.202297, 0.255654, 0.348287, 0.513116", \
            "0.121006, 0.123325, 0.127133, 0.133148, 0.14235, 0.156161, 0.176887, 0.209589, 0.262968, 0.355592, 0.520432", \
            "0.133831, 0.136145, 0.139942, 0.14594, 0.155117, 0.16891, 0.189678, 0.222375, 0.275764, 0.368342, 0.533198", \
            "0.155716, 0.158021, 0.161801, 0.167771, 0.176914, 0.190683, 0.211484, 0.244226, 0.297648, 0.38932, 0.555121", \
            "0.192847, 0.195142, 0.198909, 0.204861, 0.213992, 0.227772, 0.248633, 0.281456, 0.334953, 0.427049, 0.592444", \
            "0.247645, 0.25022, 0.254403, 0.260909, 0.270686, 0.285153, 0.306574, 0.339791, 0.3935, 0.485993, 0.651028", \
            "0.321207, 0.324208, 0.329085, 0.336631, 0.347773, 0.363739, 0.386755, 0.421507, 0.476471, 0.569521, 0.734367", \
            "0.422135, 0.425601, 0.431258, 0.440062, 0.453091, 0.47147, 0.496891, 0.533724, 0.590163, 0.684385, 0.849918", \
            "0.565405, 0.569346, 0.5758, 0.585905, 0.600989, 0.622377, 0.651444, 0.691527, 0.750278, 0.845611, 1.01152" \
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
            "0.023776, 0.0261311, 0.0302869, 0.0376103, 0.0506894, 0.0744155, 0.117628, 0.19654, 0.337419, 0.590645, 1.04498", \
            "0.023782, 0.0261381, 0.0302878, 0.0376122, 0.0506907, 0.0744151, 0.117628, 0.196542, 0.337419, 0.590646, 1.04497", \
            "0.0237822, 0.0261379, 0.0302875, 0.0376136, 0.0506937, 0.0744172, 0.117629, 0.196541, 0.337419, 0.590579, 1.04499", \
            "0.0237796, 0.0261342, 0.030292, 0.0376199, 0.0507045, 0.0744297, 0.117636, 0.196537, 0.337416, 0.590628, 1.04498", \
            "0.0238001, 0.0261607, 0.0303207, 0.0376583, 0.0507485, 0.0744652, 0.117653, 0.196538, 0.337413, 0.590597, 1.04499", \
            "0.0242108, 0.0265476, 0.0306776, 0.0379702, 0.0509933, 0.0746236, 0.117723, 0.196569, 0.337415, 0.590498, 1.04498", \
            "0.0261154, 0.0284587, 0.0325837, 0.0398789, 0.0527115, 0.0758838, 0.118389, 0.196724, 0.337432, 0.590501, 1.04499", \
            "0.0287223, 0.0310701, 0.0351564, 0.0422627, 0.0548523, 0.0777697, 0.120129, 0.197986, 0.338035, 0.590523, 1.04499", \
            "0.0326184, 0.034998, 0.0390667, 0.0460374, 0.0582547, 0.0804378, 0.121717, 0.199129, 0.3392, 0.591545, 1.04512", \
            "0.0379923, 0.0405047, 0.0446888, 0.0516342, 0.06347, 0.0847586, 0.124638, 0.200517, 0.339881, 0.592594, 1.04639", \
            "0.0446767, 0.0475436, 0.0521737, 0.0594853, 0.0712454, 0.0915988, 0.129656, 0.203351, 0.340981, 0.593085, 1.04744" \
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
            "0.0213353, 0.0229044, 0.0255483, 0.0299138, 0.037136, 0.0492814, 0.0701179, 0.107184, 0.173879, 0.296827, 0.520473", \
            "0.0213288, 0.0229064, 0.0255464, 0.0299106, 0.0371396, 0.0492792, 0.0701072, 0.107179, 0.173878, 0.296835, 0.520528", \
            "0.0213306, 0.0229064, 0.0255503, 0.0299095, 0.0371366, 0.0492807, 0.070102, 0.10715, 0.173878, 0.296704, 0.52053", \
            "0.0213337, 0.022909, 0.0255546, 0.0299232, 0.0371515, 0.0492904, 0.0700981, 0.107169, 0.173878, 0.296778, 0.520528", \
            "0.0213417, 0.0229173, 0.0255675, 0.0299403, 0.0371755, 0.0493213, 0.0701159, 0.107196, 0.173882, 0.296835, 0.520524", \
            "0.0213759, 0.0229563, 0.0256133, 0.0300094, 0.0372606, 0.0493976, 0.0701682, 0.107204, 0.173889, 0.296625, 0.52051", \
            "0.0218109, 0.0233853, 0.0260443, 0.0304226, 0.037641, 0.049712, 0.0703937, 0.107341, 0.17394, 0.296634, 0.520519", \
            "0.0255723, 0.0271782, 0.0298283, 0.0340867, 0.0410092, 0.0525131, 0.0724299, 0.108557, 0.174511, 0.296797, 0.520557", \
            "0.0309143, 0.0327735, 0.0357457, 0.040326, 0.0473068, 0.058521, 0.0778239, 0.113019, 0.177576, 0.298175, 0.520803", \
            "0.0373011, 0.0394844, 0.042983, 0.0483082, 0.0560572, 0.0674518, 0.0859187, 0.119437, 0.182294, 0.301371, 0.522519", \
            "0.0445922, 0.0471015, 0.0511632, 0.0573874, 0.0664228, 0.0790623, 0.0975683, 0.12933, 0.18914, 0.305205, 0.524843" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__buf_4") {
    area : 11.2608;
    cell_leakage_power : 0.00296949;
    leakage_power () {
      value : 0.00247637;
      when : "!A";
    }
    leakage_power () {
      value : 0.00346262;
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
      capacitance : 0.0029837;
      rise_capacitance : 0.0030062;
      fall_capacitance : 0.0029612;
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
            "0.0270577, 0.0277344, 0.0289494, 0.0311223, 0.0350082, 0.0419371, 0.054063, 0.076155, 0.11429, 0.181687, 0.290472", \
            "0.0270223, 0.0276988, 0.0289136, 0.0310863, 0.0349725, 0.0419022, 0.054039, 0.076121, 0.11426, 0.181661, 0.290535", \
            "0.026967, 0.0276437, 0.0288584, 0.0310311, 0.0349171, 0.0418484, 0.0539996, 0.0760594, 0.1142, 0.181606, 0.29063", \
            "0.0268879, 0.0275644, 0.028779, 0.0309516, 0.0348369, 0.041767, 0.0539353, 0.0726936, 0.11409, 0.181509, 0.290781", \
            "0.0267807, 0.027457, 0.0286714, 0.0308435, 0.0347266, 0.0416502, 0.0538258, 0.0730557, 0.113891, 0.181323, 0.291006", \
            "0.026652, 0.0273264, 0.0285368, 0.0307004, 0.0345662, 0.0414552, 0.0536049, 0.0734395, 0.11351, 0.180978, 0.29133", \
            "0.0266265, 0.0272876, 0.0284747, 0.0305991, 0.0344023, 0.0412015, 0.0532702, 0.0738007, 0.112949, 0.180455, 0.291909", \
            "0.0268325, 0.027477, 0.0286358, 0.0307134, 0.0344429, 0.0411362, 0.0530905, 0.0742094, 0.112478, 0.179981, 0.29324", \
            "0.0274349, 0.0280617, 0.0291905, 0.0312189, 0.0348707, 0.0414494, 0.0532576, 0.0745197, 0.109005, 0.179741, 0.295588", \
            "0.0287055, 0.0293123, 0.030408, 0.0323835, 0.0359534, 0.0424107, 0.0540528, 0.0751497, 0.112464, 0.179991, 0.298458", \
            "0.0310744, 0.0316558, 0.0327112, 0.0346252, 0.0381046, 0.0444315, 0.0558934, 0.0767623, 0.114059, 0.180087, 0.301047" \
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
            "0.0382143, 0.0375802, 0.0364546, 0.0344634, 0.0309423, 0.0246705, 0.0132888, -0.00538989, -0.0417866, -0.107862, -0.235622", \
            "0.0381404, 0.0375065, 0.0363813, 0.0343911, 0.0308702, 0.0246018, 0.0132344, -0.00548062, -0.041875, -0.107951, -0.23561", \
            "0.0380453, 0.0374115, 0.0362855, 0.0342957, 0.0307767, 0.0245118, 0.0131637, -0.00561515, -0.0420065, -0.108079, -0.235576", \
            "0.0379323, 0.0372986, 0.0361725, 0.0341827, 0.0306645, 0.0244016, 0.0130787, -0.00971937, -0.04219, -0.108258, -0.235498", \
            "0.037825, 0.0371913, 0.0360653, 0.0340752, 0.0305562, 0.0242948, 0.0129979, -0.00943514, -0.0424157, -0.108472, -0.235323", \
            "0.0377679, 0.0371342, 0.0360077, 0.0340169, 0.0304938, 0.024227, 0.012951, -0.00899758, -0.0426808, -0.108714, -0.234996", \
            "0.0378174, 0.0371815, 0.0360509, 0.0340524, 0.0305144, 0.024223, 0.0129483, -0.00839967, -0.0429899, -0.108979, -0.234422", \
            "0.0381816, 0.037534, 0.0363835, 0.0343512, 0.0307613, 0.0243982, 0.0130697, -0.00771607, -0.0432676, -0.109201, -0.23335", \
            "0.0393081, 0.0386315, 0.0374335, 0.0353298, 0.031639, 0.0251469, 0.0136823, -0.00692552, -0.046288, -0.109127, -0.231482", \
            "0.0412933, 0.0405747, 0.0393089, 0.0371032, 0.0332742, 0.0266118, 0.0149565, -0.00579216, -0.0427346, -0.108483, -0.228955", \
            "0.0445782, 0.0438105, 0.0424622, 0.0401261, 0.0361127, 0.0292241, 0.0173182, -0.00369157, -0.0406539, -0.107741, -0.226208" \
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
            "0.121185, 0.122836, 0.125664, 0.130381, 0.138069, 0.150379, 0.169991, 0.202048, 0.255383, 0.348318, 0.51339", \
            "0.12336, 0.125011, 0.127838, 0.132555, 0.140244, 0.152554, 0.172167, 0.204216, 0.257552, 0.350491, 0.51556", \
            "0.126957, 0.128608, 0.131435, 0.136152, 0.14384, 0.156149, 0.175761, 0.20778, 0.261124, 0.354066, 0.51914", \
            "0.132962, 0.134613, 0.13744, 0.142156, 0.149843, 0.162149, 0.18175, 0.213766, 0.26707, 0.360027, 0.525113", \
            "0.142875, 0.144525, 0.147351, 0.152066, 0.159748, 0.17204, 0.19161, 0.223583, 0.276879, 0.369847, 0.534961", \
            "0.159192, 0.160839, 0.16366, 0.168363, 0.176021, 0.188265, 0.207755, 0.239636, 0.292911, 0.385907, 0.551101", \
            "0.185217, 0.186865, 0.189683, 0.194375, 0.202003, 0.214188, 0.23359, 0.26537, 0.318591, 0.411627, 0.576947", \
            "0.216412, 0.218185, 0.221206, 0.226204, 0.234249, 0.246933, 0.266837, 0.299022, 0.352325, 0.445333, 0.610717", \
            "0.248116, 0.250071, 0.253391, 0.258846, 0.267537, 0.281022, 0.301761, 0.334626, 0.388472, 0.481981, 0.647368", \
            "0.274467, 0.276672, 0.280415, 0.286548, 0.296229, 0.310986, 0.333113, 0.367192, 0.421682, 0.515144, 0.680961", \
            "0.284994, 0.287477, 0.29171, 0.298681, 0.309702, 0.326343, 0.350647, 0.386758, 0.442573, 0.536306, 0.701789" \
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
            "0.157905, 0.15955, 0.162348, 0.166954, 0.174266, 0.185404, 0.201729, 0.225729, 0.260781, 0.314974, 0.402524", \
            "0.160467, 0.16211, 0.164908, 0.169515, 0.17683, 0.187972, 0.204311, 0.228288, 0.263348, 0.317545, 0.405147", \
            "0.164846, 0.166488, 0.169285, 0.17389, 0.181203, 0.192347, 0.2087, 0.232635, 0.267702, 0.321901, 0.409586", \
            "0.172389, 0.174029, 0.176823, 0.181425, 0.188733, 0.199872, 0.216234, 0.239864, 0.275176, 0.329375, 0.417192", \
            "0.185202, 0.186842, 0.189633, 0.19423, 0.201531, 0.21266, 0.229017, 0.252788, 0.287961, 0.342171, 0.430163", \
            "0.206865, 0.208503, 0.211293, 0.215886, 0.223179, 0.234291, 0.250629, 0.274484, 0.309573, 0.363795, 0.452025", \
            "0.244086, 0.245721, 0.248506, 0.25309, 0.260365, 0.271445, 0.287745, 0.311618, 0.346688, 0.40094, 0.489456", \
            "0.306095, 0.307727, 0.310502, 0.315069, 0.322318, 0.333369, 0.349648, 0.373536, 0.408661, 0.46299, 0.55179", \
            "0.397178, 0.39901, 0.402121, 0.407228, 0.415278, 0.427397, 0.444875, 0.469885, 0.505792, 0.560624, 0.649781", \
            "0.520253, 0.522351, 0.525919, 0.531789, 0.541083, 0.55513, 0.575276, 0.603348, 0.642257, 0.699623, 0.790446", \
            "0.689597, 0.691982, 0.696044, 0.702742, 0.71339, 0.729602, 0.753069, 0.785652, 0.829233, 0.890526, 0.98409" \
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
            "0.0293256, 0.0306724, 0.0330318, 0.0370964, 0.0440755, 0.0561622, 0.0774774, 0.1164, 0.187149, 0.316661, 0.55117", \
            "0.0293254, 0.0306747, 0.0330341, 0.0370936, 0.0440793, 0.0561598, 0.0774755, 0.116382, 0.187148, 0.31666, 0.551171", \
            "0.0293255, 0.0306699, 0.0330308, 0.0370964, 0.0440757, 0.0561634, 0.0774782, 0.116401, 0.187144, 0.316661, 0.551173", \
            "0.0293278, 0.0306766, 0.0330324, 0.037094, 0.0440761, 0.0561623, 0.0774814, 0.116355, 0.18715, 0.316662, 0.551169", \
            "0.0293251, 0.0306762, 0.0330327, 0.0370972, 0.0440806, 0.0561705, 0.077494, 0.116371, 0.187159, 0.316665, 0.551172", \
            "0.0293334, 0.0306853, 0.0330448, 0.037111, 0.0441086, 0.0562127, 0.0775479, 0.11642, 0.187184, 0.316671, 0.551171", \
            "0.0300975, 0.0314284, 0.0337512, 0.0377685, 0.0446989, 0.0567125, 0.0779349, 0.116663, 0.187295, 0.316698, 0.551175", \
            "0.03332, 0.0346957, 0.0370665, 0.0411244, 0.0480146, 0.0598401, 0.0806414, 0.118552, 0.188258, 0.316942, 0.551199", \
            "0.0379344, 0.0393703, 0.0418387, 0.0459905, 0.0529111, 0.0645652, 0.0848461, 0.121998, 0.190838, 0.318509, 0.55184", \
            "0.0441684, 0.0457584, 0.048448, 0.0528852, 0.0600505, 0.0716885, 0.091397, 0.127232, 0.194156, 0.320494, 0.553215", \
            "0.0518516, 0.0536666, 0.0567427, 0.0617588, 0.0696294, 0.0817622, 0.101188, 0.135502, 0.199856, 0.323396, 0.554529" \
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
            "0.0301079, 0.031205, 0.0330668, 0.036125, 0.0410018, 0.0486377, 0.0607238, 0.0807976, 0.114728, 0.175069, 0.285875", \
            "0.0301072, 0.031206, 0.0330678, 0.0361282, 0.0410016, 0.0486416, 0.0607222, 0.0807974, 0.114715, 0.175084, 0.285866", \
            "0.0301083, 0.0312064, 0.0330681, 0.0361251, 0.0409995, 0.0486386, 0.0607217, 0.0808193, 0.114721, 0.175082, 0.285857", \
            "0.0301106, 0.0312065, 0.0330687, 0.0361266, 0.0410067, 0.0486412, 0.0607194, 0.0807187, 0.114724, 0.175074, 0.285842", \
            "0.0301062, 0.0312046, 0.0330651, 0.0361278, 0.041009, 0.0486474, 0.0607345, 0.0807207, 0.114734, 0.175071, 0.285822", \
            "0.0301104, 0.0312074, 0.0330707, 0.0361351, 0.0410174, 0.0486681, 0.0607651, 0.0807505, 0.11476, 0.175081, 0.285793", \
            "0.0301228, 0.0312219, 0.0330903, 0.0361586, 0.0410596, 0.0487324, 0.0608546, 0.0808408, 0.114825, 0.17512, 0.285778", \
            "0.0306716, 0.0317778, 0.0336424, 0.0367169, 0.0416138, 0.0492809, 0.0613618, 0.0812571, 0.11511, 0.175273, 0.285822", \
            "0.0365409, 0.0377106, 0.0396757, 0.0428724, 0.0478661, 0.055423, 0.0669501, 0.0857096, 0.118063, 0.177022, 0.286603", \
            "0.0445804, 0.0459126, 0.0481744, 0.0518603, 0.0576018, 0.0660869, 0.0782606, 0.096779, 0.127773, 0.18453, 0.291119", \
            "0.054333, 0.0558549, 0.0584446, 0.062685, 0.0693396, 0.0792517, 0.0931901, 0.112717, 0.142705, 0.196462, 0.299516" \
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
    cell_leakage_power : 2.91954e-07;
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
    cell_leakage_power : -1.48319e-08;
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

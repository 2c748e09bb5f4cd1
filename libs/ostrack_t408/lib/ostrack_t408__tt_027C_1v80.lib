/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80 format 2 n_index 11
 * tool char.py 12c9a67c64e9148c3945b27f8734df651ecb29c908135221e164b14fc4cb3074
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 7b8e81c3c900fec8be2c1ec583465405d9240502036351ec8fc1dcd84e3607c2
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t408__buf_1 spec 518f3802ab08115c067fff86476b2f91f22b179585b1964f327a49bb3b73da5f pex 00775d41e0246b8aa24a2ac161ac22804fa4eb129f6602de94699126196b6761
 * cell ostrack_t408__buf_2 spec 3281f95b54f0939129d9582e927755f2a0e077a32c0483f0a68e0543434c81c7 pex c5f4b3ff3716b135f6431364ee38bc4b2453d7be2bc382c49db2fc58515e2a9d
 * cell ostrack_t408__buf_4 spec bcda68cfd5ff2d55230c545b849fc19a4c05eca23486300b79b18f99c8ebfe7f pex 0ee3dcf9b7f517b759b6e726ea389f861d0b12aafa8cede6c936ec66aba794bf
 * cell ostrack_t408__fill_1 spec 4a0d3c9080339f59fac72b621a33962df542530bfffc0a2158071d2ac6bff72f pex d5bf50ac8f00aff7a97b9d3bab3cb42ad685b24a0a021b42cc31e9e092d01afa
 * cell ostrack_t408__fill_2 spec 08258061516406a1974061428ea264217e860e4075c9577d222efaffa87f8fcd pex 56ded1b5c6bf4e75aa3496455767ea6d2542dad11d04d5a8c27a02126210626a
 * cell ostrack_t408__fill_4 spec fb210ac3c8c5fe4e063d1baef54f667bdf8a4f7cd516ece3bef41968ced8c086 pex 20fbbbbe306664719106512fa48c321db11cfeebcfdf521066f23f3ce1b516e2
 * cell ostrack_t408__tap_1 spec d0ba390c52aca900cae99e2c4dc4efb8d862de650971147e4f1958ecce44e536 pex 3c359b522fe5e8d703c636542534ec033866385f66cef0e5727433032c91936d
 * cell ostrack_t408__tiehi_1 spec 417f142fbc648f2528c21094543df9ea9d5e783f1a0b6d4bdedaea6fc677e67a pex 5b6307b46a4aac9aabdfae6a96562756bafc3b80d52a317810956caa008fbfce
 * cell ostrack_t408__tielo_1 spec 4a499aaa9fdaf6fc3d1ff97d06e047dd747b5922584bd3746aa29a543c1fcfbd pex bd56046e1660ef9b6aa0410401e43c8be6626c81ab8487e8347c632c593f542a
 * all 141b37ed5c0915e09ad4771e31caa7cd0f8db996d95d7f151f43ae3bd028eef1
 * output library 12a958a49418afdf25a2ef50694561e88118692ba486ee9bee98e63a93632f1f
 * output cell ostrack_t408__buf_1 550d794b6a534343cf3fa7556dac8287b7aeb8a9dcbbd893ece19e097eb63da8
 * output cell ostrack_t408__buf_2 30d7bc74042b56f9b7fee88a913475b0f12f3be10c19c9ff373e32ee5b1400ac
 * output cell ostrack_t408__buf_4 271033effb683a38e25ff61644592710150da31e8f5de7aa5ec1684412b45370
 * output cell ostrack_t408__fill_1 b2ef087a51498f27a64e6ed6aabbb356b1bfcf2e11fdbc43532f92f7b1fa592a
 * output cell ostrack_t408__fill_2 af96d10100acb06a1724f9ee1f9498a9eeeb2cc1f5e63cb8cb9d77e74810a4cf
 * output cell ostrack_t408__fill_4 c49f886262ce3345d5b0e5b92f78564c355b57fb3d2f1960433c4262b739727c
 * output cell ostrack_t408__tap_1 cde9057149a459be73dba460145e99adbd9f03192d0d720e223d46e9dc67cf3b
 * output cell ostrack_t408__tiehi_1 b351ef680b2dffa8d73d370b7af1f06c842a5252488963343e49f0531a96f432
 * output cell ostrack_t408__tielo_1 7463ebe016d55ac1b15badfb268a4840572f3f27efa9c82cb6d9c016673248a5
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
library ("ostrack_t408__tt_027C_1v80") {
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
  cell ("ostrack_t408__buf_1") {
    area : 9.384;
    cell_leakage_power : 0.00123759;
    leakage_power () {
      value : 0.0012312;
      when : "!A";
    }
    leakage_power () {
      value : 0.00124399;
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
      capacitance : 0.0035576;
      rise_capacitance : 0.00366162;
      fall_capacitance : 0.00345357;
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
            "0.00810152, 0.00884371, 0.01015, 0.0124145, 0.0162793, 0.0230579, 0.0348389, 0.0557618, 0.0929944, 0.159604, 0.275335", \
            "0.00800765, 0.0087503, 0.0100565, 0.0123211, 0.0161905, 0.0229665, 0.0347497, 0.055674, 0.0929048, 0.159513, 0.275254", \
            "0.00787776, 0.00861764, 0.00992044, 0.0121819, 0.0160544, 0.0228302, 0.0346189, 0.055549, 0.0927788, 0.159387, 0.275144", \
            "0.00769924, 0.00843276, 0.00972523, 0.0119755, 0.0158469, 0.0217209, 0.0344275, 0.0553746, 0.0926126, 0.159226, 0.27501", \
            "0.00746038, 0.00818198, 0.00945771, 0.0116893, 0.0155578, 0.0215775, 0.0341725, 0.0551549, 0.0924128, 0.159041, 0.274873", \
            "0.00723908, 0.00794756, 0.00920411, 0.0114143, 0.0152747, 0.0215003, 0.0339153, 0.0549411, 0.09222, 0.15887, 0.274791", \
            "0.00711815, 0.00781266, 0.00904947, 0.011235, 0.0150795, 0.0215597, 0.0337208, 0.0547953, 0.0920987, 0.158777, 0.274866", \
            "0.00719535, 0.00787608, 0.00909256, 0.0112515, 0.0150711, 0.021738, 0.0336905, 0.0548083, 0.0879083, 0.158839, 0.275228", \
            "0.00760283, 0.00827046, 0.00946666, 0.0115977, 0.0153856, 0.0220942, 0.0331369, 0.0551089, 0.0897898, 0.159185, 0.276053", \
            "0.00856039, 0.0092151, 0.0103912, 0.0124935, 0.0162456, 0.0229245, 0.034703, 0.055914, 0.0921234, 0.16003, 0.277586", \
            "0.0104529, 0.0110948, 0.0122502, 0.0143223, 0.0180348, 0.02467, 0.0364697, 0.057252, 0.0947014, 0.161744, 0.280137" \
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
            "0.0181037, 0.0175464, 0.0165231, 0.0146341, 0.0111213, 0.00476567, -0.00676428, -0.027679, -0.0646993, -0.131273, -0.253976", \
            "0.0178955, 0.0173376, 0.0163143, 0.0144262, 0.0109168, 0.00455907, -0.00696924, -0.0278811, -0.0649037, -0.131478, -0.254169", \
            "0.017654, 0.0170945, 0.0160698, 0.0141816, 0.0106756, 0.00431638, -0.00721004, -0.0281193, -0.0651439, -0.131718, -0.254389", \
            "0.017404, 0.0168413, 0.0158119, 0.01392, 0.010417, 0.00341283, -0.00746788, -0.0283694, -0.0653933, -0.131966, -0.254603", \
            "0.0171792, 0.0166106, 0.0155733, 0.0136751, 0.0101765, 0.00327501, -0.00769578, -0.0285836, -0.0656035, -0.132172, -0.254755", \
            "0.0169972, 0.0164208, 0.0153738, 0.0134681, 0.00997742, 0.00322638, -0.00785942, -0.0287174, -0.0657307, -0.13229, -0.25478", \
            "0.0169492, 0.0163617, 0.0153004, 0.0133818, 0.00989295, 0.00333688, -0.00790906, -0.0287288, -0.0657336, -0.132278, -0.254598", \
            "0.0171451, 0.0165457, 0.015468, 0.0135308, 0.0100308, 0.00362911, -0.00775486, -0.0285362, -0.0684299, -0.132055, -0.254107", \
            "0.0177139, 0.0171022, 0.0160067, 0.014047, 0.0105259, 0.00416888, -0.00790476, -0.0280182, -0.0668579, -0.131513, -0.25316", \
            "0.0188759, 0.0182517, 0.0171371, 0.0151521, 0.0116031, 0.00522939, -0.0062704, -0.026956, -0.0647547, -0.130419, -0.251525", \
            "0.0210075, 0.0203693, 0.0192338, 0.0172202, 0.0136371, 0.00723118, -0.00424044, -0.025261, -0.0621237, -0.128408, -0.24889" \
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
            "0.0842656, 0.0885238, 0.0958092, 0.10811, 0.128915, 0.164643, 0.226917, 0.337861, 0.534152, 0.885948, 1.51742", \
            "0.0862602, 0.0905177, 0.0978019, 0.110105, 0.13092, 0.166643, 0.228923, 0.339873, 0.536155, 0.887944, 1.51942", \
            "0.0896313, 0.0938788, 0.101148, 0.113437, 0.134252, 0.169968, 0.232278, 0.343245, 0.539533, 0.891328, 1.5228", \
            "0.095346, 0.0995632, 0.106787, 0.119023, 0.139812, 0.175584, 0.237935, 0.348968, 0.545303, 0.897122, 1.5286", \
            "0.104632, 0.108797, 0.115947, 0.128102, 0.148851, 0.184679, 0.247174, 0.358362, 0.554806, 0.906694, 1.53822", \
            "0.117564, 0.121735, 0.128871, 0.140987, 0.161699, 0.197561, 0.260226, 0.371607, 0.568173, 0.920184, 1.55178", \
            "0.131191, 0.135486, 0.142817, 0.155217, 0.176372, 0.212426, 0.275181, 0.386725, 0.583468, 0.935601, 1.56729", \
            "0.143804, 0.148212, 0.155674, 0.168168, 0.18927, 0.22564, 0.289265, 0.401031, 0.59794, 0.950187, 1.58197", \
            "0.151675, 0.156296, 0.164033, 0.17681, 0.198076, 0.234363, 0.2977, 0.410391, 0.607977, 0.960313, 1.59221", \
            "0.148451, 0.153422, 0.161632, 0.174945, 0.196654, 0.233083, 0.296247, 0.40867, 0.606862, 0.960145, 1.59215", \
            "0.123112, 0.128654, 0.137649, 0.1519, 0.174517, 0.211535, 0.274811, 0.387073, 0.585074, 0.938855, 1.57196" \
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
            "0.0941033, 0.0973371, 0.102664, 0.11118, 0.124649, 0.146337, 0.182297, 0.244973, 0.355489, 0.553363, 0.906764", \
            "0.096131, 0.0993645, 0.10469, 0.113209, 0.126688, 0.148358, 0.184318, 0.247002, 0.35751, 0.555391, 0.908807", \
            "0.100001, 0.103229, 0.10855, 0.117066, 0.130549, 0.152206, 0.188173, 0.25086, 0.361365, 0.559246, 0.912697", \
            "0.107213, 0.110429, 0.115736, 0.124241, 0.137726, 0.15926, 0.195341, 0.258047, 0.368549, 0.566443, 0.919956", \
            "0.119988, 0.123188, 0.128473, 0.136961, 0.150451, 0.172086, 0.208157, 0.270887, 0.381398, 0.579287, 0.932904", \
            "0.14174, 0.144923, 0.150192, 0.158677, 0.172196, 0.193939, 0.230063, 0.292867, 0.403378, 0.601278, 0.955053", \
            "0.176609, 0.179893, 0.185293, 0.193937, 0.207634, 0.229574, 0.265826, 0.328738, 0.439273, 0.637184, 0.991211", \
            "0.224453, 0.228057, 0.233928, 0.243218, 0.257729, 0.280588, 0.317554, 0.380696, 0.490784, 0.689185, 1.04348", \
            "0.28949, 0.293626, 0.30024, 0.310437, 0.325949, 0.349806, 0.387751, 0.451979, 0.562932, 0.760936, 1.11554", \
            "0.380223, 0.385054, 0.392748, 0.404409, 0.421537, 0.446912, 0.486085, 0.550898, 0.662614, 0.861316, 1.21625", \
            "0.511582, 0.517175, 0.526105, 0.539635, 0.559204, 0.58699, 0.628077, 0.693999, 0.805921, 1.00484, 1.36113" \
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
            "0.0312636, 0.0357844, 0.0439478, 0.0587132, 0.0854887, 0.133905, 0.220667, 0.376969, 0.654545, 1.15241, 2.04649", \
            "0.0312638, 0.0357845, 0.0439466, 0.0587109, 0.0854881, 0.133894, 0.220671, 0.376964, 0.654538, 1.15243, 2.04648", \
            "0.031269, 0.0357905, 0.0439514, 0.058716, 0.0854906, 0.133909, 0.220665, 0.376969, 0.654497, 1.15244, 2.04649", \
            "0.0312872, 0.0358117, 0.0439757, 0.0587379, 0.085502, 0.133884, 0.220671, 0.376969, 0.654548, 1.15243, 2.04649", \
            "0.0313788, 0.0359005, 0.0440582, 0.0587959, 0.0855345, 0.133895, 0.220667, 0.376969, 0.654541, 1.15242, 2.04649", \
            "0.0322568, 0.0366534, 0.0446317, 0.0591687, 0.0857161, 0.133951, 0.220681, 0.37697, 0.654527, 1.15244, 2.04649", \
            "0.0337645, 0.0382429, 0.046308, 0.0609716, 0.0871886, 0.13485, 0.220884, 0.376977, 0.65453, 1.15244, 2.04649", \
            "0.0356841, 0.040064, 0.0479239, 0.062165, 0.0882953, 0.136318, 0.222354, 0.377842, 0.654442, 1.15243, 2.04649", \
            "0.0385984, 0.0428772, 0.0505275, 0.06434, 0.0897634, 0.136886, 0.223128, 0.37918, 0.655816, 1.1526, 2.04649", \
            "0.0429342, 0.0471065, 0.0545112, 0.0678297, 0.0923967, 0.138387, 0.223572, 0.379585, 0.657097, 1.1542, 2.04687", \
            "0.0492924, 0.0534462, 0.0606602, 0.0734389, 0.0969651, 0.141479, 0.225154, 0.380064, 0.657464, 1.15548, 2.04849" \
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
            "0.0238341, 0.0265078, 0.0311679, 0.0392266, 0.0532796, 0.0782915, 0.123201, 0.205661, 0.354305, 0.621689, 1.1022", \
            "0.0238343, 0.0265131, 0.0311659, 0.0392302, 0.0532821, 0.0782814, 0.123206, 0.205669, 0.354206, 0.62171, 1.1022", \
            "0.0238404, 0.0265176, 0.031176, 0.0392364, 0.0532856, 0.0782788, 0.123189, 0.205656, 0.35418, 0.621699, 1.1022", \
            "0.0238589, 0.0265344, 0.0311993, 0.0392549, 0.0533016, 0.0782235, 0.123183, 0.205661, 0.354226, 0.621722, 1.1022", \
            "0.0239069, 0.0265933, 0.0312567, 0.0393148, 0.053345, 0.078238, 0.123199, 0.205662, 0.354209, 0.621669, 1.1022", \
            "0.0240763, 0.0267677, 0.0314298, 0.0394658, 0.0534639, 0.0783026, 0.123219, 0.205675, 0.354204, 0.621718, 1.10219", \
            "0.02561, 0.0282059, 0.0327191, 0.0405193, 0.054234, 0.0787882, 0.123481, 0.20576, 0.354324, 0.621711, 1.10218", \
            "0.0290015, 0.0315849, 0.0360553, 0.0437959, 0.0573917, 0.0814668, 0.125242, 0.206432, 0.354199, 0.621679, 1.10219", \
            "0.0340933, 0.0367005, 0.0410882, 0.0485201, 0.0615318, 0.0850013, 0.128234, 0.208841, 0.355449, 0.621892, 1.1022", \
            "0.0404103, 0.0433331, 0.0480208, 0.0554864, 0.0679632, 0.0902869, 0.131947, 0.2112, 0.357366, 0.623375, 1.10266", \
            "0.0476635, 0.0510585, 0.0564193, 0.0645696, 0.0771107, 0.0983732, 0.137898, 0.214579, 0.358813, 0.624876, 1.10423" \
          );
        }
      }
    }
  }
  cell ("ostrack_t408__buf_2") {
    area : 13.1376;
    cell_leakage_power : 0.00178458;
    leakage_power () {
      value : 0.00162834;
      when : "!A";
    }
    leakage_power () {
      value : 0.00194082;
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
      capacitance : 0.00327112;
      rise_capacitance : 0.00334596;
      fall_capacitance : 0.00319628;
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
            "0.0136405, 0.0143586, 0.0156412, 0.0179154, 0.0219187, 0.0288748, 0.0397301, 0.0623507, 0.0996782, 0.166506, 0.28617", \
            "0.0135811, 0.014299, 0.0155813, 0.0178549, 0.0218581, 0.0288177, 0.0397236, 0.0622937, 0.0996223, 0.166448, 0.286111", \
            "0.0134918, 0.0142095, 0.0154917, 0.0177635, 0.0217636, 0.0287223, 0.0397045, 0.0621999, 0.0995347, 0.166361, 0.286024", \
            "0.0133697, 0.0140859, 0.0153647, 0.0176299, 0.0216169, 0.0285652, 0.0396585, 0.0620394, 0.0993908, 0.166228, 0.285897", \
            "0.0132087, 0.0139195, 0.0151881, 0.0174333, 0.0213895, 0.028308, 0.0395556, 0.0617773, 0.0991667, 0.166031, 0.285721", \
            "0.0130231, 0.0137189, 0.0149623, 0.0171709, 0.0210797, 0.0279567, 0.0394153, 0.0614204, 0.0988692, 0.158662, 0.285513", \
            "0.0129203, 0.0135996, 0.0148168, 0.0169854, 0.0208403, 0.027666, 0.0393797, 0.0610802, 0.0985841, 0.159222, 0.285332", \
            "0.0130113, 0.0136742, 0.0148647, 0.0169928, 0.0207919, 0.0275553, 0.039447, 0.0608825, 0.098419, 0.160461, 0.285264", \
            "0.0134438, 0.0140909, 0.0152553, 0.0173429, 0.0210847, 0.0277774, 0.0396759, 0.0598553, 0.0985225, 0.162444, 0.285442", \
            "0.014446, 0.0150775, 0.016216, 0.0182631, 0.0219459, 0.0285617, 0.0403822, 0.0615328, 0.0991192, 0.164851, 0.28608", \
            "0.0164133, 0.0170281, 0.0181396, 0.0201449, 0.0237657, 0.0302977, 0.0420196, 0.0631453, 0.100155, 0.167325, 0.287549" \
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
            "0.0240381, 0.0234644, 0.0224354, 0.0205847, 0.0172246, 0.0110362, -0.00117851, -0.0208131, -0.057785, -0.124219, -0.243716", \
            "0.0238902, 0.0233181, 0.0222868, 0.0204378, 0.017079, 0.0108943, -0.00127784, -0.0209552, -0.0579248, -0.124361, -0.243858", \
            "0.0237065, 0.0231318, 0.0221014, 0.0202504, 0.0168913, 0.0107107, -0.00139899, -0.0211411, -0.0581088, -0.124547, -0.244045", \
            "0.0234966, 0.022921, 0.0218878, 0.0200319, 0.0166676, 0.0104882, -0.00153259, -0.0213677, -0.058329, -0.124765, -0.244264", \
            "0.0232954, 0.0227171, 0.021679, 0.0198142, 0.0164366, 0.0102519, -0.00164935, -0.0216003, -0.0585484, -0.124984, -0.244478", \
            "0.0231306, 0.0225463, 0.0214974, 0.0196155, 0.0162145, 0.0100165, -0.00172188, -0.0218253, -0.058742, -0.130232, -0.244647", \
            "0.0230588, 0.022461, 0.0213913, 0.0194772, 0.016038, 0.00981616, -0.00170857, -0.0220051, -0.0588688, -0.129685, -0.244714", \
            "0.0232742, 0.0226573, 0.0215566, 0.0195995, 0.016107, 0.00983604, -0.00153128, -0.0220062, -0.0588191, -0.128638, -0.244597", \
            "0.0239094, 0.0232716, 0.0221383, 0.0201343, 0.01658, 0.0102423, -0.00111159, -0.0225614, -0.0584569, -0.126998, -0.244167", \
            "0.0252042, 0.0245408, 0.0233697, 0.0213126, 0.0176894, 0.0112715, -0.00015174, -0.0208309, -0.0575566, -0.124829, -0.243217", \
            "0.027548, 0.0268537, 0.0256359, 0.0235155, 0.0198131, 0.0133023, 0.00178384, -0.018912, -0.0560942, -0.12225, -0.241369" \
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
            "0.0875421, 0.0900926, 0.0944126, 0.101576, 0.113342, 0.132745, 0.165333, 0.222076, 0.321322, 0.498477, 0.815851", \
            "0.0896309, 0.0921811, 0.0965009, 0.103664, 0.115429, 0.134836, 0.167432, 0.224164, 0.323409, 0.500566, 0.817934", \
            "0.0931219, 0.0956714, 0.0999893, 0.107148, 0.118905, 0.138304, 0.170905, 0.22762, 0.326879, 0.504035, 0.821407", \
            "0.09901, 0.101557, 0.105868, 0.113011, 0.124738, 0.144101, 0.176688, 0.233403, 0.332693, 0.509883, 0.827279", \
            "0.108768, 0.111301, 0.115587, 0.122683, 0.134338, 0.153619, 0.186168, 0.24295, 0.342321, 0.519565, 0.837001", \
            "0.123949, 0.126462, 0.130712, 0.137752, 0.149325, 0.168521, 0.201029, 0.257877, 0.357384, 0.534749, 0.852293", \
            "0.142473, 0.145106, 0.149531, 0.156802, 0.168652, 0.188101, 0.220648, 0.277517, 0.377127, 0.554644, 0.872296", \
            "0.161263, 0.16406, 0.168725, 0.176301, 0.188471, 0.208205, 0.241144, 0.29854, 0.39823, 0.575846, 0.893589", \
            "0.17675, 0.179817, 0.184879, 0.192982, 0.205747, 0.226, 0.25917, 0.316444, 0.416711, 0.594764, 0.912561", \
            "0.18247, 0.185946, 0.191627, 0.200563, 0.214305, 0.235494, 0.269271, 0.326615, 0.42662, 0.604982, 0.923474", \
            "0.167381, 0.171384, 0.177919, 0.188102, 0.20339, 0.226152, 0.261135, 0.318957, 0.418805, 0.59691, 0.915613" \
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
            "0.109539, 0.111834, 0.115616, 0.121615, 0.130822, 0.144659, 0.16531, 0.198335, 0.251784, 0.344443, 0.509264", \
            "0.111856, 0.114151, 0.117934, 0.123934, 0.133144, 0.14699, 0.167681, 0.200649, 0.254102, 0.346748, 0.51158", \
            "0.115985, 0.118278, 0.122057, 0.128053, 0.13726, 0.151109, 0.17185, 0.204738, 0.258204, 0.350867, 0.515674", \
            "0.123356, 0.125644, 0.129416, 0.135401, 0.144596, 0.158439, 0.179233, 0.212047, 0.265508, 0.358191, 0.522984", \
            "0.136175, 0.138458, 0.142219, 0.148187, 0.157359, 0.171184, 0.192024, 0.224828, 0.278304, 0.370914, 0.535756", \
            "0.158049, 0.160321, 0.164065, 0.170007, 0.179146, 0.192949, 0.213823, 0.246667, 0.300176, 0.391867, 0.557655", \
            "0.195206, 0.197467, 0.201198, 0.207118, 0.216242, 0.230054, 0.250987, 0.283905, 0.337493, 0.42961, 0.595004", \
            "0.250403, 0.252928, 0.257046, 0.263489, 0.273227, 0.28769, 0.30915, 0.342451, 0.396245, 0.488767, 0.653789", \
            "0.324546, 0.327485, 0.332283, 0.339744, 0.350821, 0.366776, 0.389842, 0.424684, 0.479726, 0.572803, 0.737626", \
            "0.426152, 0.429553, 0.435124, 0.443833, 0.456781, 0.47513, 0.500601, 0.537549, 0.594112, 0.688404, 0.85392", \
            "0.570167, 0.574039, 0.580402, 0.590408, 0.605406, 0.626757, 0.655875, 0.696104, 0.755034, 0.850488, 1.01641" \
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
            "0.0247555, 0.0270996, 0.0312552, 0.0385738, 0.0516463, 0.0753538, 0.118532, 0.197415, 0.338267, 0.591469, 1.04582", \
            "0.0247552, 0.0271061, 0.0312544, 0.0385735, 0.0516453, 0.0753531, 0.118531, 0.197415, 0.338269, 0.591424, 1.04583", \
            "0.0247516, 0.0271084, 0.0312533, 0.0385731, 0.0516493, 0.0753564, 0.118533, 0.197415, 0.338265, 0.591467, 1.04583", \
            "0.0247541, 0.0271064, 0.0312588, 0.0385812, 0.0516591, 0.0753679, 0.118539, 0.197417, 0.338268, 0.591487, 1.04582", \
            "0.0247701, 0.0271269, 0.0312848, 0.0386198, 0.0517035, 0.0754025, 0.118557, 0.197415, 0.338266, 0.591482, 1.04579", \
            "0.0251427, 0.0274893, 0.0316218, 0.0389121, 0.0519362, 0.0755534, 0.118626, 0.197437, 0.338269, 0.591344, 1.04581", \
            "0.0270662, 0.0294089, 0.0335294, 0.0408192, 0.0536274, 0.0767852, 0.119266, 0.197599, 0.338287, 0.591342, 1.0458", \
            "0.0296922, 0.0320278, 0.0361085, 0.0432126, 0.0558026, 0.078713, 0.121035, 0.198843, 0.338868, 0.591365, 1.0458", \
            "0.0336096, 0.0359652, 0.0400242, 0.0469956, 0.0592204, 0.0814067, 0.122662, 0.200025, 0.340041, 0.592371, 1.04594", \
            "0.039034, 0.0415136, 0.045672, 0.0526063, 0.0644588, 0.0857601, 0.125625, 0.201443, 0.340747, 0.593425, 1.0472", \
            "0.045847, 0.0486542, 0.053228, 0.0604941, 0.0722526, 0.0926355, 0.130698, 0.204324, 0.341866, 0.593924, 1.04827" \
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
            "0.0220997, 0.0236575, 0.0262836, 0.0306385, 0.0378574, 0.0499973, 0.0708284, 0.107833, 0.174458, 0.29715, 0.520765", \
            "0.0220954, 0.0236587, 0.0262796, 0.0306346, 0.0378567, 0.0499956, 0.070823, 0.107847, 0.174459, 0.297266, 0.52079", \
            "0.0220959, 0.0236575, 0.0262812, 0.0306343, 0.0378595, 0.0499962, 0.0708147, 0.107855, 0.174462, 0.297185, 0.520843", \
            "0.0220976, 0.0236595, 0.0262915, 0.0306447, 0.0378699, 0.0500056, 0.0708108, 0.107841, 0.174462, 0.297195, 0.520828", \
            "0.022108, 0.0236684, 0.0262956, 0.0306676, 0.0378984, 0.0500346, 0.0708243, 0.107845, 0.17446, 0.297216, 0.520811", \
            "0.0221377, 0.023708, 0.0263474, 0.030729, 0.0379765, 0.0501114, 0.0708765, 0.107885, 0.174471, 0.297085, 0.520846", \
            "0.0225381, 0.0241055, 0.0267536, 0.0311208, 0.0383318, 0.0504144, 0.0710933, 0.108021, 0.174517, 0.297083, 0.520846", \
            "0.0262502, 0.0278431, 0.0304569, 0.0347006, 0.0416135, 0.0531237, 0.0730557, 0.109181, 0.175079, 0.297249, 0.520879", \
            "0.0316826, 0.0335004, 0.0364289, 0.0409574, 0.0479335, 0.0591618, 0.0784906, 0.113668, 0.178143, 0.298606, 0.521123", \
            "0.0381998, 0.0403287, 0.0437708, 0.0490334, 0.056743, 0.068134, 0.0866462, 0.120175, 0.18296, 0.301871, 0.522814", \
            "0.0456167, 0.0480821, 0.0520786, 0.0582363, 0.0672144, 0.0798391, 0.0983859, 0.130187, 0.189939, 0.305813, 0.525207" \
          );
        }
      }
    }
  }
  cell ("ostrack_t408__buf_4") {
    area : 16.8912;
    cell_leakage_power : 0.00298232;
    leakage_power () {
      value : 0.00249877;
      when : "!A";
    }
    leakage_power () {
      value : 0.00346586;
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
      capacitance : 0.00319202;
      rise_capacitance : 0.00321309;
      fall_capacitance : 0.00317096;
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
            "0.0275505, 0.0282266, 0.02944, 0.0316098, 0.0354898, 0.0424069, 0.0544991, 0.0766056, 0.114734, 0.182129, 0.290741", \
            "0.0275165, 0.0281924, 0.0294057, 0.0315755, 0.0354556, 0.0423739, 0.0544783, 0.0765712, 0.114703, 0.182099, 0.290803", \
            "0.0274636, 0.0281395, 0.0293528, 0.0315226, 0.0354029, 0.0423224, 0.0544436, 0.0765126, 0.114646, 0.182049, 0.290903", \
            "0.0273848, 0.0280606, 0.0292739, 0.0314438, 0.0353237, 0.0422431, 0.0543836, 0.0764058, 0.114539, 0.181954, 0.291057", \
            "0.0272791, 0.0279549, 0.0291681, 0.0313374, 0.0352152, 0.0421284, 0.0542806, 0.0733266, 0.11434, 0.18177, 0.29129", \
            "0.0271511, 0.0278249, 0.0290343, 0.0311957, 0.035057, 0.0419382, 0.0540708, 0.0737629, 0.11397, 0.181433, 0.291629", \
            "0.0271185, 0.0277797, 0.0289667, 0.0310905, 0.0348916, 0.0416862, 0.0537445, 0.0741842, 0.113413, 0.180915, 0.292221", \
            "0.0273152, 0.0279604, 0.02912, 0.0311982, 0.0349276, 0.041619, 0.0535681, 0.0746485, 0.112944, 0.180439, 0.293568", \
            "0.027905, 0.0285331, 0.0296637, 0.0316942, 0.0353478, 0.0419269, 0.053733, 0.0749862, 0.109283, 0.180199, 0.295947", \
            "0.0291604, 0.0297694, 0.0308681, 0.0328471, 0.0364206, 0.0428804, 0.0545227, 0.0756166, 0.112908, 0.180447, 0.298861", \
            "0.0315105, 0.0320954, 0.0331555, 0.0350751, 0.0385602, 0.0448916, 0.0563557, 0.0772235, 0.114516, 0.180487, 0.30148" \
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
            "0.0388293, 0.0381962, 0.0370708, 0.0350821, 0.0315571, 0.0252749, 0.013857, -0.00466379, -0.0410642, -0.107144, -0.235023", \
            "0.038759, 0.0381285, 0.0370036, 0.0350133, 0.0314901, 0.0252117, 0.0138093, -0.00475555, -0.0411521, -0.10723, -0.235008", \
            "0.0386696, 0.0380375, 0.0369128, 0.034923, 0.0314013, 0.0251265, 0.0137463, -0.0048858, -0.0412804, -0.107356, -0.234968", \
            "0.0385633, 0.0379314, 0.036806, 0.0348175, 0.0312959, 0.0250247, 0.0136719, -0.00507124, -0.0414628, -0.107532, -0.234886", \
            "0.0384644, 0.0378316, 0.0367071, 0.0347184, 0.0311973, 0.0249267, 0.0136047, -0.00898273, -0.041687, -0.107745, -0.234705", \
            "0.0384183, 0.0377862, 0.0366612, 0.0346713, 0.0311473, 0.0248726, 0.0135766, -0.00849877, -0.0419482, -0.107984, -0.234372", \
            "0.0384839, 0.03785, 0.0367215, 0.0347239, 0.0311854, 0.0248893, 0.0136007, -0.00783539, -0.0422554, -0.108247, -0.233788", \
            "0.038857, 0.038212, 0.037064, 0.0350352, 0.0314472, 0.025084, 0.0137491, -0.00707916, -0.0425342, -0.10847, -0.232709", \
            "0.0399878, 0.0393148, 0.0381225, 0.0360248, 0.0323401, 0.0258515, 0.0143864, -0.0062326, -0.0457646, -0.108401, -0.230825", \
            "0.0419659, 0.0412527, 0.0399949, 0.0377994, 0.033981, 0.0273268, 0.0156755, -0.00507371, -0.0420378, -0.10776, -0.228271", \
            "0.0452303, 0.0444689, 0.0431304, 0.0408079, 0.0368101, 0.0299347, 0.0180365, -0.00297091, -0.0399349, -0.107069, -0.225503" \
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
            "0.123496, 0.125129, 0.127932, 0.132621, 0.140286, 0.152587, 0.172209, 0.204291, 0.257641, 0.350569, 0.515607", \
            "0.125656, 0.127289, 0.130092, 0.134781, 0.142446, 0.154747, 0.17437, 0.206438, 0.259793, 0.352724, 0.51776", \
            "0.129241, 0.130874, 0.133677, 0.138366, 0.14603, 0.15833, 0.177952, 0.209992, 0.26335, 0.356287, 0.521327", \
            "0.135241, 0.136873, 0.139676, 0.144364, 0.152027, 0.164324, 0.183936, 0.215937, 0.269294, 0.362244, 0.527296", \
            "0.145151, 0.146783, 0.149585, 0.154272, 0.16193, 0.174214, 0.193796, 0.225794, 0.279107, 0.372063, 0.537144", \
            "0.161469, 0.163099, 0.165896, 0.170571, 0.178206, 0.190443, 0.209948, 0.241857, 0.295149, 0.388135, 0.55329", \
            "0.187591, 0.18922, 0.192012, 0.196674, 0.204276, 0.216453, 0.235868, 0.267675, 0.320914, 0.413938, 0.579217", \
            "0.219162, 0.220912, 0.223901, 0.22886, 0.23687, 0.249535, 0.269444, 0.301642, 0.354954, 0.44795, 0.613297", \
            "0.251373, 0.2533, 0.25658, 0.261989, 0.270634, 0.284093, 0.304838, 0.337735, 0.391608, 0.485104, 0.650449", \
            "0.278395, 0.28057, 0.284266, 0.290339, 0.299958, 0.314676, 0.336807, 0.370928, 0.425466, 0.518938, 0.684717", \
            "0.289752, 0.292204, 0.296388, 0.303293, 0.314237, 0.330818, 0.355115, 0.391279, 0.447168, 0.540938, 0.706392" \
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
            "0.160466, 0.162092, 0.164865, 0.169446, 0.176736, 0.187877, 0.204244, 0.228355, 0.263563, 0.317929, 0.405586", \
            "0.163025, 0.164651, 0.167426, 0.172007, 0.1793, 0.190446, 0.206828, 0.230914, 0.266128, 0.320497, 0.408209", \
            "0.167406, 0.169031, 0.171804, 0.176384, 0.183677, 0.194824, 0.211224, 0.235264, 0.270489, 0.324856, 0.412655", \
            "0.17495, 0.176574, 0.179346, 0.183921, 0.191211, 0.202355, 0.218763, 0.242738, 0.277962, 0.332345, 0.420263", \
            "0.187763, 0.189387, 0.192155, 0.196727, 0.204009, 0.215143, 0.231551, 0.255415, 0.290755, 0.345136, 0.433246", \
            "0.209421, 0.211043, 0.21381, 0.218379, 0.225653, 0.236771, 0.25316, 0.277117, 0.312365, 0.366757, 0.455108", \
            "0.246633, 0.248251, 0.251013, 0.255573, 0.262829, 0.273916, 0.290268, 0.314247, 0.34947, 0.403892, 0.49253", \
            "0.30867, 0.310283, 0.313034, 0.317576, 0.324804, 0.335861, 0.352189, 0.376182, 0.411456, 0.465954, 0.554879", \
            "0.400236, 0.402044, 0.40512, 0.410181, 0.418181, 0.430263, 0.447745, 0.472813, 0.508838, 0.563827, 0.653109", \
            "0.52398, 0.526052, 0.52958, 0.5354, 0.544638, 0.558639, 0.578775, 0.606904, 0.645941, 0.703472, 0.794423", \
            "0.69411, 0.696469, 0.700489, 0.707133, 0.717725, 0.733892, 0.757346, 0.789983, 0.83371, 0.895216, 0.988979" \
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
            "0.030105, 0.0314555, 0.0338087, 0.0378743, 0.0448578, 0.0569357, 0.0782406, 0.117127, 0.187811, 0.317259, 0.55172", \
            "0.0301061, 0.0314555, 0.0338087, 0.0378742, 0.0448578, 0.0569348, 0.0782412, 0.117129, 0.187811, 0.317251, 0.551722", \
            "0.0301122, 0.0314563, 0.033811, 0.0378752, 0.0448578, 0.0569378, 0.0782426, 0.11713, 0.187811, 0.317257, 0.551721", \
            "0.0301121, 0.0314571, 0.0338093, 0.0378756, 0.0448583, 0.0569405, 0.0782463, 0.117127, 0.187813, 0.317258, 0.551719", \
            "0.0301124, 0.0314565, 0.0338119, 0.0378767, 0.0448577, 0.0569471, 0.0782597, 0.117097, 0.187822, 0.317262, 0.551721", \
            "0.030119, 0.0314646, 0.0338223, 0.0378932, 0.0448861, 0.056988, 0.0783134, 0.117145, 0.187842, 0.317267, 0.551721", \
            "0.030822, 0.0321458, 0.03448, 0.0385049, 0.0454383, 0.0574649, 0.0786836, 0.117382, 0.187954, 0.317288, 0.551726", \
            "0.0340664, 0.0354284, 0.0378015, 0.0418479, 0.0487432, 0.0605756, 0.0813625, 0.119246, 0.188901, 0.317539, 0.55175", \
            "0.0387019, 0.0401275, 0.0425831, 0.0467236, 0.0536452, 0.0653094, 0.0855991, 0.122735, 0.191515, 0.319107, 0.552378", \
            "0.0449977, 0.0465635, 0.0492391, 0.0536468, 0.060799, 0.0724423, 0.0921737, 0.128014, 0.194887, 0.321127, 0.553764", \
            "0.0527845, 0.0545811, 0.057624, 0.0625924, 0.0704189, 0.0825436, 0.101997, 0.136341, 0.200659, 0.324087, 0.555105" \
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
            "0.0307797, 0.0318782, 0.0337276, 0.0367673, 0.0416388, 0.0492855, 0.0613863, 0.0814777, 0.115406, 0.175726, 0.28638", \
            "0.0307881, 0.0318752, 0.033727, 0.0367695, 0.0416391, 0.049285, 0.0613857, 0.0815078, 0.115412, 0.175714, 0.286375", \
            "0.0307811, 0.0318762, 0.0337275, 0.0367697, 0.0416387, 0.0492816, 0.0613859, 0.0815016, 0.115412, 0.175703, 0.286357", \
            "0.030787, 0.0318776, 0.0337279, 0.0367709, 0.0416415, 0.0492867, 0.0613891, 0.0815088, 0.115398, 0.17572, 0.286347", \
            "0.0307866, 0.0318783, 0.0337283, 0.0367702, 0.041642, 0.04929, 0.0613993, 0.0814081, 0.115419, 0.175727, 0.286321", \
            "0.0307917, 0.0318778, 0.0337296, 0.0367752, 0.0416518, 0.0493094, 0.0614286, 0.0814361, 0.115445, 0.175736, 0.286296", \
            "0.0307967, 0.0318879, 0.0337445, 0.0368018, 0.0416929, 0.0493735, 0.0615174, 0.0815249, 0.115509, 0.175763, 0.28628", \
            "0.0313077, 0.0324022, 0.034257, 0.0373192, 0.042213, 0.0498928, 0.0620006, 0.0819248, 0.115787, 0.17592, 0.286315", \
            "0.0371154, 0.038267, 0.0402168, 0.0433876, 0.0483564, 0.0559018, 0.0674508, 0.0862518, 0.118649, 0.177606, 0.287087", \
            "0.0452144, 0.046537, 0.0487721, 0.0524261, 0.0581358, 0.0665976, 0.0787802, 0.0973497, 0.128392, 0.185138, 0.291609", \
            "0.0550457, 0.056558, 0.0591239, 0.0633329, 0.0699523, 0.0798393, 0.0937747, 0.113347, 0.143411, 0.197194, 0.300134" \
          );
        }
      }
    }
  }
  cell ("ostrack_t408__fill_1") {
    area : 1.8768;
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
  cell ("ostrack_t408__fill_2") {
    area : 3.7536;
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
  cell ("ostrack_t408__fill_4") {
    area : 7.5072;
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
  cell ("ostrack_t408__tap_1") {
    area : 1.8768;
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
  cell ("ostrack_t408__tiehi_1") {
    area : 5.6304;
    cell_leakage_power : 1.1241e-07;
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
  cell ("ostrack_t408__tielo_1") {
    area : 5.6304;
    cell_leakage_power : -1.28147e-05;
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
